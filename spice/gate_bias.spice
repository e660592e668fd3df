* Main pair gate bias
.subckt gate_bias gp gn imain vdd vss

* replica of one M1 finger
* The replica runs at M1's own current density over a kit poly resistor. The
* resistor drop is imain times a poly resistor, which tracks the overdrive of
* the constant-gm reference, so the main tail keeps about 0.3 V of VDS.
XMRS pbias imain vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
XMPS vg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
XM1R vg vg rep vss sky130_fd_pr__nfet_01v8 w=1.36 l=0.15 nf=1 ad=0.39 as=0.39 pd=3.3 ps=3.3
XRREP rep vss vss sky130_fd_pr__res_high_po w=1 l=17.3

* gate resistors
XRGP vg gp vss sky130_fd_pr__res_high_po w=0.5 l=62 $ 40 kohm keeps their noise under 0.2 dB of NF
XRGN vg gn vss sky130_fd_pr__res_high_po w=0.5 l=62

* wire-load estimates
CWVG vg vss 10f
.ends gate_bias
