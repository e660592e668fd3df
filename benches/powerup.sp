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

* sense copies of the constant-gm start-up device XMSU1 and reference diode XM4
* Devices inside the drawn cell are renumbered, so kit copies are driven from
* its labelled nets. The start-up copy has its drain and source at DC, so no
* junction charging current reaches its drain source. Its drain sits at the
* full supply, above pg, so DIBL can only raise the figure. The gate still
* couples supply ringing on su through the overlap capacitance, so the
* release figure is the copy's current averaged over the settled window,
* where a charging current cancels and a conduction current does not.
Ecgm_su_g cgm_su_g 0 xdut.xcgm.su vss 1
Vcgm_su_d cgm_su_d 0 {vdd}
XCGMSU cgm_su_d cgm_su_g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ecgm_ref_g cgm_ref_g 0 xdut.xcgm.pg 0 1
Ecgm_ref_d cgm_ref_d 0 xdut.xcgm.pg 0 1
Ecgm_ref_s cgm_ref_s 0 vdd 0 1
XCGMREF cgm_ref_d cgm_ref_g cgm_ref_s cgm_ref_s sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

.control
save vsupply vdd vss xdut.xcore.auxs l.xdut.xlsp.l1#branch l.xdut.xlsn.l1#branch l.xdut.xld.l1#branch l.xdut.xld.l2#branch vsup#branch
save vcgm_su_d#branch ecgm_ref_d#branch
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
let ptat_share = abs(@m.xdut.xptat.xmsu1.msky130_fd_pr__nfet_01v8[id]/@m.xdut.xptat.xm4.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran cgm_startup avg vcgm_su_d#branch from=3u to=4u
meas tran cgm_reference avg ecgm_ref_d#branch from=3u to=4u
let cgm_release = abs(cgm_startup/cgm_reference)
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
save vcgm_su_d#branch ecgm_ref_d#branch
save @m.xdut.xptat.xmsu1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xptat.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1u 1.1m 0 2u uic
let tail_main = l.xdut.xlsp.l1#branch + l.xdut.xlsn.l1#branch
let tail_aux = -l.xdut.xld.l1#branch + l.xdut.xld.l2#branch - tail_main
let ptat_share = abs(@m.xdut.xptat.xmsu1.msky130_fd_pr__nfet_01v8[id]/@m.xdut.xptat.xm4.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran slow_main_tail avg tail_main from=1.05m to=1.1m
meas tran slow_aux_tail avg tail_aux from=1.05m to=1.1m
meas tran slow_cgm_startup avg vcgm_su_d#branch from=1.05m to=1.1m
meas tran slow_cgm_reference avg ecgm_ref_d#branch from=1.05m to=1.1m
let slow_cgm_release = abs(slow_cgm_startup/slow_cgm_reference)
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
