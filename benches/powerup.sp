Idle bias after a supply ramp
.include spice/lna_top.spice
.include spice/lumped.spice
.include spice/trim_table.spice

.param ramp = 100n

* supply ramp through bond wires
Vsup vsupply 0 pwl(0 0 {ramp} {vdd})
Lbondd vsupply vdd 1n
Lbonds vss 0 1n

* static pins follow the supply
Vtrim0 trim0 0 pwl(0 0 {ramp} {trim0_level})
Vtrim1 trim1 0 pwl(0 0 {ramp} {trim1_level})
Vtrim2 trim2 0 pwl(0 0 {ramp} {trim2_level})
Vauxen aux_en 0 pwl(0 0 {ramp} {vdd})

* 100 ohm differential source at rest, 100 ohm load
Rsp inp 0 50
Rsn inn 0 50
Xdut inp inn outp outn vdd vss trim0 trim1 trim2 aux_en lna_top
Rload outp outn 100

.control
save vsupply vdd vss xdut.xcore.auxs l.xdut.xlsp.l1#branch l.xdut.xlsn.l1#branch l.xdut.xldp.l1#branch l.xdut.xldn.l1#branch vsup#branch
tran 1n 4u 0 10n uic

* idle figures over the last microsecond
let tail_main = l.xdut.xlsp.l1#branch + l.xdut.xlsn.l1#branch
let tail_aux = -l.xdut.xldp.l1#branch - l.xdut.xldn.l1#branch - tail_main
let vds_aux = v(xdut.xcore.auxs) - v(vss)
let power = -v(vsupply)*vsup#branch
meas tran main_tail_ma avg tail_main from=3u to=4u
meas tran aux_tail_ua avg tail_aux from=3u to=4u
meas tran aux_tail_vds_mv avg vds_aux from=3u to=4u
meas tran supply_mw avg power from=3u to=4u
let main_tail_ma = main_tail_ma*1e3
let aux_tail_ua = aux_tail_ua*1e6
let aux_tail_vds_mv = aux_tail_vds_mv*1e3
let supply_mw = supply_mw*1e3
echo "main_tail_ma = $&main_tail_ma"
echo "aux_tail_ua = $&aux_tail_ua"
echo "aux_tail_vds_mv = $&aux_tail_vds_mv"
echo "supply_mw = $&supply_mw"
.endc
.end
