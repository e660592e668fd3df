* PTAT bias with trim DAC
.subckt bias_ptat iaux trim0 trim1 trim2 aux_en vdd vss

* Set I_unit with the weak-inversion pair
XM1 n1 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/Id about 21 /V at 5 uA, L = 1 keeps DIBL low
XM2A n2 nb rs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ eight copies of XM1 give K = 8
XM2B n2 nb rs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2C n2 nb rs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2D n2 nb rs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2E n2 nb rs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2F n2 nb rs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2G n2 nb rs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2H n2 nb rs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* XR1 alone sets I_unit. It carries about 74 mV at 27 C, so I_unit scales as 1/R.
XR1 rs vss vss sky130_fd_pr__res_high_po w=1 l=23 $ about 7.9 kohm for I_unit = 9.7 uA

* Hold both drains with lvt cascodes gated from nb
XM5 nb nb n1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ its lower VGS leaves XM1 about 0.12 V of VDS, over 4 kT/q
XM6A pg nb n2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ copies of XM5 at XM2's density
XM6B pg nb n2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM6C pg nb n2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM6D pg nb n2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM6E pg nb n2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM6F pg nb n2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM6G pg nb n2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM6H pg nb n2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Close the loop with the PMOS mirror
* Every PMOS unit, in the core and in the DAC, has its own series switch so all units
* see the same source drop and copy XM4 exactly.
XMS3 s3 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ high-Vt switch, L = 0.35 for low leakage when off
XM3 nb pg s3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, lvt for headroom at 1.62 V, L = 4 for output resistance
XMS4 s4 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same switch as XMS3
XM4 pg pg s4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same unit as XM3

* DAC without a base
* Code 0 leaves the aux tail off. The slow process needs about three times the
* fast one's aux current at 27 C, and only a zero base spans that between codes
* 1 and 6 with the typical code near 3.

* Add 1 unit under trim0
XMST0 s0 t0b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 times XMS4, so the units see XM4's drop
XMUT0 iaux pg s0 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 times XM4, 24 uA a unit, fine enough for the tt optimum near 70 uA

* Add 2 units under trim1
XMST1A s1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMST1B s1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMUT1A iaux pg s1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMUT1B iaux pg s1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Add 4 units under trim2
XMST2A s2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMST2B s2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMST2C s2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMST2D s2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMUT2A iaux pg s2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMUT2B iaux pg s2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMUT2C iaux pg s2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMUT2D iaux pg s2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Decode the trim bits with aux_en
XMG0PA t0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, the trim pins are static
XMG0PB t0b aux_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG0NA t0b trim0 g0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG0NB g0 aux_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG1PA t1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG1PB t1b aux_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG1NA t1b trim1 g1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG1NB g1 aux_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2PA t2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2PB t2b aux_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2NA t2b trim2 g2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2NB g2 aux_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Invert aux_en
XMIEP en_b aux_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, aux_en is static
XMIEN en_b aux_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Power the core down while aux_en is low
XMPD1 pg aux_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, it only holds pg at vdd
XMPD2 nb en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Start the core
* The start-up is a latch, so it draws only leakage once released. Its lvt side
* conducts first on a slow ramp and XC1, XC2 tip it on a fast one, so it wakes up
* set whenever the core is dead. XMSU2 clears it, or keeps it clear, once nb rises.
XMSU1 pg su se vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls pg down while su is high, L = 4 limits the kick
XMSU6 se aux_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the kick off while powered down
XMSU7 su aux_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the latch while powered down, so enabling restarts the core
XMSU2 su nb vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt because nb is only about 0.6 V, 15 times XMSU3 or more
XMSU3 su sub vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 0.6 to 2 uA
XMSU4 sub su vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak high-Vt side of the latch
XMSU5 sub su vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong lvt side of the latch
XC1 vdd su sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, holds su at vdd on a fast ramp
XC2 sub vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, holds sub at vss on a fast ramp

.ends bias_ptat
