Whole LNA from power-up, common-mode kick, then a 2.1 GHz tone
.include spice/lna_top.spice
.include spice/lumped.spice
.include spice/trim_table.spice

* -30 dBm available from 100 ohm
.param pin = -30
.param amp = {sqrt(8*100*10**((pin-30)/10))}

* supply ramp through bond wires
Vsup vsupply 0 pwl(0 0 100n {vdd})
Lbondd vsupply vdd 1n
Lbonds vss 0 1n

* static pins follow the supply
Vtrim0 trim0 0 pwl(0 0 100n {trim0_level})
Vtrim1 trim1 0 pwl(0 0 100n {trim1_level})
Vtrim2 trim2 0 pwl(0 0 100n {trim2_level})
Vauxen aux_en 0 pwl(0 0 100n {vdd})

* source: common-mode kick at 1.0 us, tone from 1.2 us
* The gate bias settles with Rg and Cb in about 0.16 us, so the kick and the
* tone come after five of its time constants.
Vkick kick 0 pwl(0 0 1.0u 0 1.0001u 50m 1.002u 50m 1.0021u 0)
Vp ep kick sin(0 {amp/2} 2.1e9 1.2u)
Vn en kick sin(0 {-amp/2} 2.1e9 1.2u)
Rsp ep inp 50
Rsn en inn 50

* Hold the step at 10 ps only while the tone runs: each corner of this
* repeating PWL is a breakpoint. Before the tone the simulator picks its own
* step, up to the 1 ns given to tran.
Vpace pace 0 pwl(0 0 1.2u 0 1.20001u 0 r=1.2u)
Rpace pace 0 1k

Xdut inp inn outp outn vdd vss trim0 trim1 trim2 aux_en lna_top
Rload outp outn 100

.control
tran 1n 1.3u 0 uic
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2

* quiet output after the kick, before the tone
meas tran quiet_pp pp vout from=1.1u to=1.2u
meas tran cm_quiet_pp pp vcm from=1.1u to=1.2u

* transducer gain of the tone, against the -30 dBm set by pin
meas tran tone_pp pp vout from=1.28u to=1.3u
let gain_db = 10*log10((tone_pp/2)^2/(2*100)/1e-6)
let quiet_mv = quiet_pp*1e3
let cm_quiet_mv = cm_quiet_pp*1e3
echo "gain_db = $&gain_db"
echo "quiet_mv = $&quiet_mv"
echo "cm_quiet_mv = $&cm_quiet_mv"
.endc
.end
