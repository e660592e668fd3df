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
save vsupply vdd vss xdut.xcore.auxs l.xdut.xlsp.l1#branch l.xdut.xlsn.l1#branch l.xdut.xld.l1#branch l.xdut.xld.l2#branch vsup#branch
save @m.xdut.xcgm.xmsu1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcgm.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xptat.xmsu1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xptat.xm4.msky130_fd_pr__pfet_01v8_lvt[id]

* fast ramp, idle figures over the last microsecond
tran 1n 4u 0 10n uic
let tail_main = l.xdut.xlsp.l1#branch + l.xdut.xlsn.l1#branch
let tail_aux = -l.xdut.xld.l1#branch + l.xdut.xld.l2#branch - tail_main
let vds_aux = v(xdut.xcore.auxs) - v(vss)
let power = -v(vsupply)*vsup#branch
meas tran main_tail avg tail_main from=3u to=4u
meas tran aux_tail avg tail_aux from=3u to=4u
meas tran aux_tail_vds avg vds_aux from=3u to=4u
meas tran supply avg power from=3u to=4u
let main_tail_ma = main_tail*1e3
let aux_tail_ua = aux_tail*1e6
let aux_tail_vds_mv = aux_tail_vds*1e3
let supply_mw = supply*1e3

* start-up release, as a share of each cell's reference branch
let cgm_share = abs(@m.xdut.xcgm.xmsu1.msky130_fd_pr__nfet_01v8[id]/@m.xdut.xcgm.xm4.msky130_fd_pr__pfet_01v8_lvt[id])
let ptat_share = abs(@m.xdut.xptat.xmsu1.msky130_fd_pr__nfet_01v8[id]/@m.xdut.xptat.xm4.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran cgm_release max cgm_share from=3u to=4u
meas tran ptat_release max ptat_share from=3u to=4u
let release_fast_pct = 100*max(cgm_release, ptat_release)
echo "main_tail_ma = $&main_tail_ma"
echo "aux_tail_ua = $&aux_tail_ua"
echo "aux_tail_vds_mv = $&aux_tail_vds_mv"
echo "supply_mw = $&supply_mw"
echo "release_fast_pct = $&release_fast_pct"

* slow ramp, release and tail currents after settling
alterparam ramp = 1m
reset
save vsupply vdd vss l.xdut.xlsp.l1#branch l.xdut.xlsn.l1#branch l.xdut.xld.l1#branch l.xdut.xld.l2#branch
save @m.xdut.xcgm.xmsu1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcgm.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xptat.xmsu1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xptat.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1u 1.1m 0 2u uic
let tail_main = l.xdut.xlsp.l1#branch + l.xdut.xlsn.l1#branch
let tail_aux = -l.xdut.xld.l1#branch + l.xdut.xld.l2#branch - tail_main
let cgm_share = abs(@m.xdut.xcgm.xmsu1.msky130_fd_pr__nfet_01v8[id]/@m.xdut.xcgm.xm4.msky130_fd_pr__pfet_01v8_lvt[id])
let ptat_share = abs(@m.xdut.xptat.xmsu1.msky130_fd_pr__nfet_01v8[id]/@m.xdut.xptat.xm4.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran slow_main_tail avg tail_main from=1.05m to=1.1m
meas tran slow_aux_tail avg tail_aux from=1.05m to=1.1m
meas tran slow_cgm_release max cgm_share from=1.05m to=1.1m
meas tran slow_ptat_release max ptat_share from=1.05m to=1.1m
let slow_main_tail_ma = slow_main_tail*1e3
let slow_aux_tail_ua = slow_aux_tail*1e6
let release_slow_pct = 100*max(slow_cgm_release, slow_ptat_release)
echo "slow_main_tail_ma = $&slow_main_tail_ma"
echo "slow_aux_tail_ua = $&slow_aux_tail_ua"
echo "release_slow_pct = $&release_slow_pct"

* auxiliary tail at both supply ends, same code
* The trim levels follow vdd, so the code stays the corner's own.
alterparam ramp = 100n
alterparam vdd = 1.62
reset
save vsupply l.xdut.xlsp.l1#branch l.xdut.xlsn.l1#branch l.xdut.xld.l1#branch l.xdut.xld.l2#branch
tran 1n 3u 0 10n uic
let tail_aux = -l.xdut.xld.l1#branch + l.xdut.xld.l2#branch - l.xdut.xlsp.l1#branch - l.xdut.xlsn.l1#branch
meas tran aux_low_supply avg tail_aux from=2.5u to=3u
set aux_low = $&aux_low_supply
alterparam vdd = 1.98
reset
save vsupply l.xdut.xlsp.l1#branch l.xdut.xlsn.l1#branch l.xdut.xld.l1#branch l.xdut.xld.l2#branch
tran 1n 3u 0 10n uic
let tail_aux = -l.xdut.xld.l1#branch + l.xdut.xld.l2#branch - l.xdut.xlsp.l1#branch - l.xdut.xlsn.l1#branch
meas tran aux_high_supply avg tail_aux from=2.5u to=3u
let aux_supply_change_pct = 100*abs(aux_high_supply - $aux_low)/$aux_low
echo "aux_supply_change_pct = $&aux_supply_change_pct"
.endc
.end
