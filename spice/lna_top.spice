* apd_lna top level
.subckt lna_top inp inn outp outn vdd vss trim0 trim1 trim2 aux_en

* core, gate bias and bias cells
XCORE gcorep gcoren scorep scoren tail cp cn dcorep dcoren imain iaux vcas vss lna_core
XGB gatep gaten imain vdd vss gate_bias
XCGM imain vdd vss bias_cgm
XPTAT iaux trim0 trim1 trim2 aux_en vdd vss bias_ptat

* input match, Q_in near 2
XCBP inp lgp capacitor_q c=3.9p q=50 $ large beside C_in to lower the match Q, yet Rg Cb settles in 0.16 us
XCBN inn lgn capacitor_q c=3.9p q=50
XLGP lgp gatep inductor_q l=12.5n q=30 $ resonance at 2.115 GHz, midway between the MIM corners
XLGN lgn gaten inductor_q l=12.5n q=30
* Shunt gate to source so a MIM, not Cgs, sets the input Q.
XCEP gatep srcp sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCEN gaten srcn sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* source degeneration
XLSP srcp tail inductor_q l=1.3n q=10 $ lifts Re(Zin) at low gm and high MIM, and more would cost S21 and the IM3 slope
XLSN srcn tail inductor_q l=1.3n q=10

* tail damping
* Damp the common mode of the tail, which otherwise lets each M1 run as a
* source follower into a capacitive node and oscillate near 3 GHz.
XRTD tail tdamp vss sky130_fd_pr__res_high_po w=8 l=1.5
XCTD tdamp vss sky130_fd_pr__cap_mim_m3_1 w=210 l=210 $ 170 um let the port resistors take the common-mode input resistance negative near 145 MHz

* output L-section, 300 to 400 ohm a side at the drains
* Tune the drain tank near 2.5 GHz, about 37 degrees inductive at 2.1 GHz.
* The detuning turns the aux pair's drain-driven IM3 so that it cancels both
* IM3 products; tuned to 2.1 GHz it leaves the upper product 50 degrees off.
* Couple Ld at 0.8, so the drains see only about 3 nH a side in common mode.
* The coupling sets the even-order drain impedance, which moves the lower
* and upper products apart: 0.9 leaves the lower one 1 dB short at tt.
XLD dp dn vdd inductor_ct l=30n k=0.8 q=10 $ large, so Lo sets the tank and Q stays low
XLOP dp outp inductor_q l=11.5n q=10 $ about 400 ohm a side at 2.1 GHz with the loss of Ld
XLON dn outn inductor_q l=11.5n q=10
XCDP dp vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ with the extracted drains, sets the detuning
XCDN dn vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* cascode-gate filter
* Keep XCCAS near 0.8 pF. A stiffer vcas lets the common-mode drain resonance
* near 2.65 GHz show as negative common-mode input resistance.
XRCAS vdd vcas vss sky130_fd_pr__res_high_po w=1 l=30
XCCAS vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* damped supply decoupling
* Series poly of about 10 ohm matches the bond-wire loop, so the supply
* resonance near 1.1 GHz stays low-Q.
XRDEC vdd vdec vss sky130_fd_pr__res_high_po w=60 l=0.5
XCDEC vdec vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* wire-load estimates, routes outside the core
CWGP gatep vss 40f
CWGN gaten vss 40f
CWSP srcp vss 20f
CWSN srcn vss 20f
CWDP dp vss 40f
CWDN dn vss 40f
CWOP outp vss 40f
CWON outn vss 40f

* wiring resistance estimates at the core's ports
* Residues the core's layout script prints beyond its inner nets.
RWGP gatep gcorep 11 $ after XCEP's node, where it costs S21 less than beside Lg
RWGN gaten gcoren 11
RWSP scorep srcp 2
RWSN scoren srcn 2
RWDP dcorep dp 1.3
RWDN dcoren dn 1.3
.ends lna_top
