* apd_lna core
.subckt lna_core gp gn srcp srcn tail cp cn dp dn imain iaux vcas vss

* main pair, 2.2 mA a side at gm/Id near 8 (gm1 about 18 mS)
XM1P cp gp srcp vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=24 ad=8.7 as=9.425 pd=66.96 ps=72.54
XM1N cn gn srcn vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=24 ad=8.7 as=9.425 pd=66.96 ps=72.54

* cascodes, gm3 above 30 mS so the cascode node swings 30 mV or less a tone
* The cascodes are lvt so the cascode node sits about 0.15 V higher. That keeps
* the auxiliary tail above 100 mV of VDS at ss_cold, 1.62 V.
XM3P dp vcas cp vss sky130_fd_pr__nfet_01v8_lvt w=280 l=0.15 nf=56 ad=40.6 as=41.3 pd=324.5 ps=330
XM3N dn vcas cn vss sky130_fd_pr__nfet_01v8_lvt w=280 l=0.15 nf=56 ad=40.6 as=41.3 pd=324.5 ps=330

* auxiliary pair, gate on its own side's cascode node, drain on its own side's drain
* Fingers of 3.75 um need about 10 mV less VGS than 2.5 um ones in the extracted
* core, and that VDS goes to the auxiliary tail at ss_cold.
XM2P dp cp auxs vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=8 ad=9.3 as=11.625 pd=34.96 ps=43.7 $ 30 um keeps the slow-process aux current within the DAC range
XM2N dn cn auxs vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=8 ad=9.3 as=11.625 pd=34.96 ps=43.7

* main tail mirror, 44 to 1 by width, about 40 to 1 at the tail's VDS
XMMR imain imain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
XMMT tail imain vss vss sky130_fd_pr__nfet_01v8 w=352 l=0.5 nf=88 ad=51 as=51.6 pd=406 ps=411

* auxiliary tail mirror, 4 to 1 from iaux
* Wide and long so the output copies within 10 % from 1.62 to 1.98 V. It has
* only about 110 mV of VDS at ss, -40 C and 1.62 V.
XMAR iaux iaux vss vss sky130_fd_pr__nfet_01v8 w=192 l=2 nf=24 ad=27.84 as=30.16 pd=199 ps=215.5
XMAT auxs iaux vss vss sky130_fd_pr__nfet_01v8 w=768 l=2 nf=96 ad=111.4 as=113.7 pd=795.8 ps=812.4

.ends lna_core
