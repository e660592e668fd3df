Linear two-tone fixture
* Whatever IM3 the twotone measurement finds here is the floor of the
* simulator and the analysis, because the network is linear. The twotone
* bench must use exactly the transient settings below.

.param pin=-25
.param emf={sqrt(8*100*1e-3*pwr(10, pin/10))}

* Two tones, 100 ohm differential source
Vp1 sp1 0 dc 0 ac 0.5 sin(0 {emf/2} 2.05g)
Vp2 sp sp1 dc 0 sin(0 {emf/2} 2.15g)
Vn1 sn1 0 dc 0 ac 0.5 180 sin(0 {-emf/2} 2.05g)
Vn2 sn sn1 dc 0 sin(0 {-emf/2} 2.15g)
Rsp sp inp 50
Rsn sn inn 50

* L-section and 100 ohm load
Lp inp outp 3.8n
Ln inn outn 3.8n
Cd outp outn 0.38p
Rl outp outn 100

* Transient settings of the twotone bench
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Gain from the differential EMF, 50 MHz steps
ac lin 7 1.95g 2.25g
let gain = v(outp) - v(outn)
wrdata ac.txt gain

* Two-tone record, raw time points without linearize
tran 8p 30n 0 8p
let vout = v(outp) - v(outn)
wrdata tran.txt vout
.endc
.end
