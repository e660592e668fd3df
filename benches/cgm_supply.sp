Constant-gm reference into the main mirror diode
.param ramp = 100n

* supply ramp
Vsup vdd 0 pwl(0 0 {ramp} {vdd})
Vgnd vss 0 0

* kit diode as the core's XMMR, fed through an ammeter
Vsense imain load 0
XMMR load load vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xdut imain vdd vss bias_cgm

.control
save vdd load vsense#branch

* reference current after the ramp
tran 1n 3u 0 10n uic
meas tran imain_avg avg vsense#branch from=2.5u to=3u
let imain_ua = imain_avg*1e6
echo "imain_ua = $&imain_ua"
set nominal = $&imain_avg

* same at both ends of the supply
alterparam vdd = 1.62
reset
save vsense#branch
tran 1n 3u 0 10n uic
meas tran imain_low avg vsense#branch from=2.5u to=3u
set low = $&imain_low
alterparam vdd = 1.98
reset
save vsense#branch
tran 1n 3u 0 10n uic
meas tran imain_high avg vsense#branch from=2.5u to=3u
let supply_change_pct = 100*abs(imain_high - $low)/$nominal
echo "supply_change_pct = $&supply_change_pct"
.endc
.end
