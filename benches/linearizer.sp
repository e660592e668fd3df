Linearizer IIP3 gain, auxiliary tail on and off
.include spice/lna_top.spice
.include spice/lumped.spice
.include spice/trim_table.spice

.param pin = -25
.param amp = {sqrt(8*100*10**((pin-30)/10))}
.param aux_level = {vdd}

* supply through bond wires
Vsup vsupply 0 {vdd}
Lbondd vsupply vdd 1n
Lbonds vss 0 1n

* static pins
Vtrim0 trim0 0 {trim0_level}
Vtrim1 trim1 0 {trim1_level}
Vtrim2 trim2 0 {trim2_level}
Vauxen aux_en 0 {aux_level}

* 100 ohm differential source, two tones
Vp1 ep tp 0 ac 0.5 sin(0 {amp/2} 2.05e9)
Vp2 tp 0 0 sin(0 {amp/2} 2.15e9)
Vn1 en tn 0 ac 0.5 180 sin(0 {-amp/2} 2.05e9)
Vn2 tn 0 0 sin(0 {-amp/2} 2.15e9)
Rsp ep inp 50
Rsn en inn 50

Xdut inp inn outp outn vdd vss trim0 trim1 trim2 aux_en lna_top
Rload outp outn 100

* With the 8 ps step of the transients, IIP3 and IM3 move 0.1 dB or less
* at ten times tighter reltol or half the step (Two-tone tolerance)
.options reltol=1e-3
.control
set wr_singlescale
set wr_vecnames

* auxiliary tail on
ac lin 7 1.95e9 2.25e9
let gain = v(outp) - v(outn)
wrdata linearizer_on_ac.dat gain
tran 8p 30n 0 8p
let vout = v(outp) - v(outn)
wrdata linearizer_on_tran.dat vout

* auxiliary tail off
alterparam aux_level = 0
reset
ac lin 7 1.95e9 2.25e9
let gain = v(outp) - v(outn)
wrdata linearizer_off_ac.dat gain
tran 8p 30n 0 8p
let vout = v(outp) - v(outn)
wrdata linearizer_off_tran.dat vout
.endc
.end
