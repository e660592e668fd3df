* apd_lna core
.subckt lna_core inp inn srcp srcn tail dp dn imain iaux vcas vdd vss

* main pair, 2.2 mA a side at gm/Id near 8 (gm1 about 18 mS)
XM1P cp inp srcp vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=69.5 ps=81 
XM1N cn inn srcn vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=69.5 ps=81

* cascodes, gm3 above 30 mS so the cascode node swings 30 mV or less a tone
* The cascodes are lvt so the cascode node sits about 0.15 V higher. That keeps
* the auxiliary tail above 100 mV of VDS at ss_cold, 1.62 V.
XM3P dp vcas cp vss sky130_fd_pr__nfet_01v8_lvt w=280 l=0.15 nf=56 ad=40.6 as=41.3 pd=324.5 ps=330
XM3N dn vcas cn vss sky130_fd_pr__nfet_01v8_lvt w=280 l=0.15 nf=56 ad=40.6 as=41.3 pd=324.5 ps=330

* auxiliary pair, gate on its own side's cascode node, drain on its own side's drain
XM2P dp cp auxs vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.05 pd=34.5 ps=40.5 $ 30 um keeps the slow-process aux current within the DAC range
XM2N dn cn auxs vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.05 pd=34.5 ps=40.5

* main tail mirror, 44 to 1 from imain
XMMR imain imain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
XMMT tail imain vss vss sky130_fd_pr__nfet_01v8 w=352 l=0.5 nf=88 ad=51 as=51.6 pd=406 ps=411

* auxiliary tail mirror, 4 to 1 from iaux
XMAR iaux iaux vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=10.3 ps=15.5 $ wide, so XMAT stays saturated near 250 mV at ss
XMAT auxs iaux vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=41.2 ps=46.4

* gate-bias replica
* One finger of M1 at M1's own current density over a kit poly resistor. The
* resistor drop is imain times a poly resistor, which tracks the overdrive of
* the constant-gm reference, so the main tail keeps about 0.3 V of VDS.
XMRS pbias imain vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
XMPS vg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
XM1R vg vg rep vss sky130_fd_pr__nfet_01v8 w=1.36 l=0.15 nf=1 ad=0.39 as=0.39 pd=3.3 ps=3.3
XRREP rep vss vss sky130_fd_pr__res_high_po w=1 l=17.3

* gate resistors, 40 kohm keeps their noise under 0.2 dB of NF
XRGP vg inp vss sky130_fd_pr__res_high_po w=0.5 l=62
XRGN vg inn vss sky130_fd_pr__res_high_po w=0.5 l=62

* wire-load estimates until the core is drawn
CWCP cp vss 20f
CWCN cn vss 20f
CWDP dp vss 30f
CWDN dn vss 30f
CWGP inp vss 15f
CWGN inn vss 15f
CWAS auxs vss 10f
CWTL tail vss 30f
.ends lna_core
