* Constant-gm bias
.subckt bias_cgm imain vdd vss

* Set the core current with the beta-multiplier pair
XM1 n1 nb vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=2 ad=2.088 as=2.088 pd=15.02 ps=15.02 $ L = 2 um for a 2.4 % sigma of imain, W for 100 uA at tt
XM2A n2 nb rs vss sky130_fd_pr__nfet_01v8 w=7.2 l=2 ad=2.088 as=2.088 pd=15.02 ps=15.02 $ four copies of XM1 give K = 4
XM2B n2 nb rs vss sky130_fd_pr__nfet_01v8 w=7.2 l=2 ad=2.088 as=2.088 pd=15.02 ps=15.02
XM2C n2 nb rs vss sky130_fd_pr__nfet_01v8 w=7.2 l=2 ad=2.088 as=2.088 pd=15.02 ps=15.02
XM2D n2 nb rs vss sky130_fd_pr__nfet_01v8 w=7.2 l=2 ad=2.088 as=2.088 pd=15.02 ps=15.02
XR1 rs vss vss sky130_fd_pr__res_high_po w=1.41 l=14.3 $ about 4 kohm at the kit width of 1.41 um, gm of XM1 about 1/R, I_main scales as 1/R^2

* Hold both drains with lvt cascodes gated from nb
XM5 nb nb n1 vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ wide lvt diode, XM1 keeps 40 mV or more over VDSAT at every corner
XM6A pg nb n2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ XM5's density, XM2 keeps 35 mV or more over VDSAT
XM6B pg nb n2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM6C pg nb n2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM6D pg nb n2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Close the loop with the PMOS mirror
XM3 nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for headroom at 1.62 V, L = 4 for output resistance
XM4 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same unit as XM3

* Source I_main into imain
XMOA imain pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four units of 25 uA give 100 uA
XMOB imain pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOC imain pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOD imain pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Start the core
* The start-up is a latch, so it draws only leakage once released. Its lvt side
* conducts first on a slow ramp and XC1, XC2 tip it on a fast one, so it wakes up
* set whenever the core is dead. XMSU2 clears it, or keeps it clear, once nb rises.
XMSU1 pg su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls pg down while su is high
XMSU2 su nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 19 times XMSU3 or more once nb is up
XMSU3 su sub vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 0.6 to 2 uA
XMSU4 sub su vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak high-Vt side of the latch
XMSU5 sub su vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong lvt side of the latch
XC1 vdd su sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, holds su at vdd on a fast ramp
XC2 sub vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, holds sub at vss on a fast ramp

.ends bias_cgm
