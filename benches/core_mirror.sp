Auxiliary tail copy of the drawn core
.include spice/trim_table.spice

.param ramp = 100n

* supply ramp, cascode gate on the filtered supply
Vsup vdd 0 pwl(0 0 {ramp} {vdd})
Vcas vcas 0 pwl(0 0 {ramp} {vdd})
Vgnd vss 0 0

* drain and source ammeters
* The drain inductor and the source inductors are DC shorts.
Vdp vdd dp 0
Vdn vdd dn 0
Vsp srcp tail 0
Vsn srcn tail 0

* reference currents
* Hold the references at their tt values at every corner: the main bias
* cell's 123 uA and the DAC's unit of 24 uA a code step. Both move with
* temperature and the poly corner, which only the full circuit models, and
* the powerup bench's aux_supply row judges the tail at its real current.
Imain vdd imain pwl(0 0 {ramp} 123u)
Iaux vdd iref pwl(0 0 {ramp} {24u*trim_code_0})
Viaux iref iaux 0

* gate bias
* Servo the gates so the main tail keeps 0.3 V of VDS, as the gate-bias
* replica sets it in the full circuit.
Bgate gate 0 v = min(v(vdd), 1.0 + 20*(0.3 - v(tail)))
Rgp gate gp 1k
Rgn gate gn 1k

Xdut gp gn srcp srcn tail cp cn dp dn imain iaux vcas vss lna_core

.control
* XMAT over XMAR by width
set copy_ratio = 4
save vdd tail iaux xdut.auxs viaux#branch vdp#branch vdn#branch vsp#branch vsn#branch

* idle currents over the last microsecond after the ramp
tran 1n 3u 0 10n uic
let main_tail = vsp#branch + vsn#branch
let aux_tail = vdp#branch + vdn#branch - main_tail
meas tran main_avg avg main_tail from=2u to=3u
meas tran aux_avg avg aux_tail from=2u to=3u
meas tran aux_ref avg viaux#branch from=2u to=3u
meas tran aux_vds avg v(xdut.auxs) from=2u to=3u
let aux_ratio = aux_avg/aux_ref
let aux_copy_error_pct = 100*abs(aux_ratio/$copy_ratio - 1)
let main_tail_ma = main_avg*1e3
let aux_tail_ua = aux_avg*1e6
let aux_tail_vds_mv = aux_vds*1e3
echo "aux_copy_error_pct = $&aux_copy_error_pct"
echo "main_tail_ma = $&main_tail_ma"
echo "aux_tail_ua = $&aux_tail_ua"
echo "aux_tail_vds_mv = $&aux_tail_vds_mv"
.endc
.end
