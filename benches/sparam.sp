S-parameters of the LNA, four 50 ohm ports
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

* ports, the outputs DC blocked because they sit at vdd
Vport1 inp 0 dc 0 ac 1 portnum 1 z0 50
Vport2 inn 0 dc 0 ac 1 portnum 2 z0 50
Vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
Vport4 port4 0 dc 0 ac 1 portnum 4 z0 50
Cblock3 port3 outp 100n
Cblock4 port4 outn 100n

Xdut inp inn outp outn vdd vss trim0 trim1 trim2 aux_en lna_top

.control
set wr_singlescale
set wr_vecnames

* check the bias before the small-signal runs
op
let supply_ma = -i(vsup)*1000
print supply_ma

sp dec 40 0.1e9 10e9
wrdata sparam_wide.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

sp lin 21 2.0e9 2.2e9
wrdata sparam_band.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
