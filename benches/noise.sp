Noise figure of the LNA at 2.1 GHz
.include spice/lna_top.spice
.include spice/lumped.spice
.include spice/trim_table.spice

* supply through bond wires
Vsup vsupply 0 {vdd}
Lbondd vsupply vdd 1n
Lbonds vss 0 1n

* static pins
Vtrim0 trim0 0 {trim0_level}
Vtrim1 trim1 0 {trim1_level}
Vtrim2 trim2 0 {trim2_level}
Vauxen aux_en 0 {vdd}

* 100 ohm differential source
* Keep the source resistors noiseless. Their 290 K noise is added in the
* measurement, because an instance temp= on a resistor is an offset from the
* corner temperature in this ngspice.
Vemf emf 0 dc 0 ac 1
Esplitp ep 0 emf 0 0.5
Esplitn en 0 emf 0 -0.5
Rsp ep inp 50 noisy=0
Rsn en inn 50 noisy=0

Xdut inp inn outp outn vdd vss trim0 trim1 trim2 aux_en lna_top

* noiseless load
Rload outp outn 100 noisy=0

.control
set wr_singlescale
set wr_vecnames

noise v(outp,outn) vemf lin 5 2.0e9 2.2e9
setplot noise1
wrdata noise.dat onoise_spectrum

ac lin 5 2.0e9 2.2e9
let gain = v(outp) - v(outn)
wrdata noise_ac.dat gain
.endc
.end
