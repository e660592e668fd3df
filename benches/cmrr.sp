Common-mode to differential rejection at 2.1 GHz
.include spice/lna_top.spice
.include spice/lumped.spice
.include spice/trim_table.spice

* drive of each side: 1 V differential, then 1 V common mode
.param pdrive = 0.5
.param ndrive = -0.5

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
Vp ep 0 dc 0 ac {pdrive}
Vn en 0 dc 0 ac {ndrive}
Rsp ep inp 50
Rsn en inn 50

Xdut inp inn outp outn vdd vss trim0 trim1 trim2 aux_en lna_top
Rload outp outn 100

.control
* differential drive
ac lin 1 2.1e9 2.1e9
let gdiff = mag(v(outp) - v(outn))

* common-mode drive
alterparam pdrive = 1
alterparam ndrive = 1
reset
ac lin 1 2.1e9 2.1e9
let gcm = mag(v(outp) - v(outn))

let cmrr = 20*log10(ac1.gdiff/gcm)
echo "cmrr_db = $&cmrr"
.endc
.end
