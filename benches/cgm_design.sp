Constant-gm headroom and start-up release, schematic only
.param ramp = 100n

* supply ramp
Vsup vdd 0 pwl(0 0 {ramp} {vdd})
Vgnd vss 0 0

* kit diode as the core's XMMR, fed through an ammeter
Vsense imain load 0
XMMR load load vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xdut imain vdd vss bias_cgm

.control
* The probes name schematic devices, so this bench needs --schematic.
save vsense#branch v(xdut.rs)
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm2c.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2c.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm2d.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2d.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xm6a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm6a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xm6b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm6b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xm6c.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm6c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xm6d.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm6d.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmoa.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmoa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmob.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmob.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmoc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmoc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmod.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmod.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmsu1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[id]

* fast ramp, then VDS - VDSAT of each device at the end
* BSIM4 reports a pfet's VDS and VDSAT as magnitudes, so both are taken as such.
tran 1n 4u 0 10n uic
let last = length(vsense#branch) - 1
let imain_ua = 1e6*vsense#branch[last]
let rs_mv = 1e3*v(xdut.rs)[last]
echo "imain_ua = $&imain_ua"
echo "rs_mv = $&rs_mv"
let margin_xm1_mv = 1e3*(abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds][last]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat][last]))
echo "margin_xm1_mv = $&margin_xm1_mv"
let margin_xm2a_mv = 1e3*(abs(@m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vds][last]) - abs(@m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vdsat][last]))
echo "margin_xm2a_mv = $&margin_xm2a_mv"
let margin_xm2b_mv = 1e3*(abs(@m.xdut.xm2b.msky130_fd_pr__nfet_01v8[vds][last]) - abs(@m.xdut.xm2b.msky130_fd_pr__nfet_01v8[vdsat][last]))
echo "margin_xm2b_mv = $&margin_xm2b_mv"
let margin_xm2c_mv = 1e3*(abs(@m.xdut.xm2c.msky130_fd_pr__nfet_01v8[vds][last]) - abs(@m.xdut.xm2c.msky130_fd_pr__nfet_01v8[vdsat][last]))
echo "margin_xm2c_mv = $&margin_xm2c_mv"
let margin_xm2d_mv = 1e3*(abs(@m.xdut.xm2d.msky130_fd_pr__nfet_01v8[vds][last]) - abs(@m.xdut.xm2d.msky130_fd_pr__nfet_01v8[vdsat][last]))
echo "margin_xm2d_mv = $&margin_xm2d_mv"
let margin_xm5_mv = 1e3*(abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vds][last]) - abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat][last]))
echo "margin_xm5_mv = $&margin_xm5_mv"
let margin_xm6a_mv = 1e3*(abs(@m.xdut.xm6a.msky130_fd_pr__nfet_01v8_lvt[vds][last]) - abs(@m.xdut.xm6a.msky130_fd_pr__nfet_01v8_lvt[vdsat][last]))
echo "margin_xm6a_mv = $&margin_xm6a_mv"
let margin_xm6b_mv = 1e3*(abs(@m.xdut.xm6b.msky130_fd_pr__nfet_01v8_lvt[vds][last]) - abs(@m.xdut.xm6b.msky130_fd_pr__nfet_01v8_lvt[vdsat][last]))
echo "margin_xm6b_mv = $&margin_xm6b_mv"
let margin_xm6c_mv = 1e3*(abs(@m.xdut.xm6c.msky130_fd_pr__nfet_01v8_lvt[vds][last]) - abs(@m.xdut.xm6c.msky130_fd_pr__nfet_01v8_lvt[vdsat][last]))
echo "margin_xm6c_mv = $&margin_xm6c_mv"
let margin_xm6d_mv = 1e3*(abs(@m.xdut.xm6d.msky130_fd_pr__nfet_01v8_lvt[vds][last]) - abs(@m.xdut.xm6d.msky130_fd_pr__nfet_01v8_lvt[vdsat][last]))
echo "margin_xm6d_mv = $&margin_xm6d_mv"
let margin_xm3_mv = 1e3*(abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vds][last]) - abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat][last]))
echo "margin_xm3_mv = $&margin_xm3_mv"
let margin_xm4_mv = 1e3*(abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vds][last]) - abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat][last]))
echo "margin_xm4_mv = $&margin_xm4_mv"
let margin_xmoa_mv = 1e3*(abs(@m.xdut.xmoa.msky130_fd_pr__pfet_01v8_lvt[vds][last]) - abs(@m.xdut.xmoa.msky130_fd_pr__pfet_01v8_lvt[vdsat][last]))
echo "margin_xmoa_mv = $&margin_xmoa_mv"
let margin_xmob_mv = 1e3*(abs(@m.xdut.xmob.msky130_fd_pr__pfet_01v8_lvt[vds][last]) - abs(@m.xdut.xmob.msky130_fd_pr__pfet_01v8_lvt[vdsat][last]))
echo "margin_xmob_mv = $&margin_xmob_mv"
let margin_xmoc_mv = 1e3*(abs(@m.xdut.xmoc.msky130_fd_pr__pfet_01v8_lvt[vds][last]) - abs(@m.xdut.xmoc.msky130_fd_pr__pfet_01v8_lvt[vdsat][last]))
echo "margin_xmoc_mv = $&margin_xmoc_mv"
let margin_xmod_mv = 1e3*(abs(@m.xdut.xmod.msky130_fd_pr__pfet_01v8_lvt[vds][last]) - abs(@m.xdut.xmod.msky130_fd_pr__pfet_01v8_lvt[vdsat][last]))
echo "margin_xmod_mv = $&margin_xmod_mv"
let share = abs(@m.xdut.xmsu1.msky130_fd_pr__nfet_01v8[id]/@m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran release max share from=3u to=4u
let release_fast_pct = 100*release
echo "release_fast_pct = $&release_fast_pct"

* slow ramp
alterparam ramp = 1m
reset
save vsense#branch @m.xdut.xmsu1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1u 1.1m 0 2u uic
let share = abs(@m.xdut.xmsu1.msky130_fd_pr__nfet_01v8[id]/@m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran release max share from=1.05m to=1.1m
meas tran imain_slow avg vsense#branch from=1.05m to=1.1m
let release_slow_pct = 100*release
let imain_slow_ua = 1e6*imain_slow
echo "release_slow_pct = $&release_slow_pct"
echo "imain_slow_ua = $&imain_slow_ua"
.endc
.end
