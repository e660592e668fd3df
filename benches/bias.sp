Main tail current after a supply ramp
.include spice/lna_top.spice
.include spice/lumped.spice
.include spice/trim_table.spice

* supply ramp through bond wires
Vsup vsupply 0 pwl(0 0 100n {vdd})
Lbondd vsupply vdd 1n
Lbonds vss 0 1n

* static pins follow the supply
Vtrim0 trim0 0 pwl(0 0 100n {trim0_level})
Vtrim1 trim1 0 pwl(0 0 100n {trim1_level})
Vtrim2 trim2 0 pwl(0 0 100n {trim2_level})
Vauxen aux_en 0 pwl(0 0 100n {vdd})

* 100 ohm differential source at rest, 100 ohm load
Rsp inp 0 50
Rsn inn 0 50
Xdut inp inn outp outn vdd vss trim0 trim1 trim2 aux_en lna_top
Rload outp outn 100

.control
save vsupply vdd l.xdut.xlsp.l1#branch l.xdut.xlsn.l1#branch vsup#branch
tran 1n 2u 0 10n uic

* idle figures over the last half microsecond
let tail_main = l.xdut.xlsp.l1#branch + l.xdut.xlsn.l1#branch
meas tran main_tail avg tail_main from=1.5u to=2u
meas tran supply_current avg vsup#branch from=1.5u to=2u
let main_tail_ma = main_tail*1e3
let supply_ma = -supply_current*1e3
echo "main_tail_ma = $&main_tail_ma"
echo "supply_ma = $&supply_ma"
.endc
.end
