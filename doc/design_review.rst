Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working failing cases through it by hand. A second reading
of the plan added case S1. The first circuit was then reviewed with runs at
the corners and at held-out crossings (cases D1 to D9), and the revised plan
with short runs on that circuit (cases E1 to E4). The drawn and modelled
design was reviewed with runs on copies (cases F1 to F7), and the plan that
answered it by hand against the kit's figures (cases G1 to G4). Each case below is a fault
that the review showed with numbers, its severity, what was done about it,
and the bench or run that now covers it. Figures in cases R1 to R14 and S1
are hand estimates; those in D1 to D9 and E1 to E4 are schematic runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At -25 dBm a tone the gates see Q_in times the source EMF. With a high
       input Q and a 3 mA tail the pair steers more current per tone than its
       tail holds, so IIP3 lands near -15 dBm.
     - serious
     - Budgets are taken at the two-tone envelope peak: per-tone drain current
       at most 0.3 of the tail, Q_in near 2, a 4.4 mA tail, and the gain made
       up by an output L-section that presents about 300 to 400 ohm a side.
     - iip3 row at every corner, project row im3_slope (-35 and -25 dBm),
       ``make sweep``
   * - R2
     - A weak cascode lets the cascode node swing far beyond the range in which
       the auxiliary pair is cubic, so the Volterra sizing does not cancel at
       the test level.
     - serious
     - M3 is sized for gm3 near 30 mS (cascode node under 30 mV a side a tone).
       The Volterra analysis gives the first cut only; the auxiliary current is
       set from two-tone runs at -25 dBm.
     - iip3_gain row, linearizer bench, ``make sweep`` with the auxiliary tail
       on and off
   * - R3
     - With an input Q of 3 to 4, a 5 % shift of the input resonance over
       process and MIM spread lifts S11 above -8 dB at the band edges.
     - serious
     - Q_in near 2, set by a MIM shunt from gate to source rather than by Cgs,
       so a 6 % shift still holds S11.
     - s11 row at every corner
   * - R4
     - In common mode the current-source tail makes each M1 a source follower
       into a capacitive node, and the input loop shows negative resistance
       between 2 and 4 GHz. K of the differential two-port cannot see it.
     - serious
     - The tail node is damped in common mode by a MIM in series with a poly
       resistor to vss. The differential path does not see it.
     - project row cm_stability (common-mode mu factor), function rows with a
       common-mode kick, cmrr row
   * - R5
     - A PTAT auxiliary current at a fixed code over-cancels at -40 C, because
       the weak-inversion a3 grows as 1/T^2 at fixed current while the main g3
       barely moves.
     - serious
     - An ideal-current search finds the best auxiliary current at -40, 27 and
       85 C for each process, and the PTAT cell's law is chosen from it. The
       search wants a steeper law than the PTAT cell gives (0.71 and 1.7 of
       the 27 C current at tt against 0.85 and 1.13), so this fix is still
       open and listed as pending.
     - iip3 row at the hot and cold corners, trim bench (IIP3 at -40 and 85 C
       with the table's code)
   * - R6
     - A cubic model of each pair folds back inside the two-tone swing and
       reports the small-signal IIP3.
     - serious
     - The model uses a tail-limited large-signal law for each pair, fitted
       over the full tail range, with the lumped parts kept in SPICE.
     - model_agreement row at every corner; the model bench fits the
       Verilog-A core at its corner from DC sweeps and an AC run of the
       extracted core
   * - R7
     - The DAC law I_unit (8 + code) spans 1.875 to 1, not the range the first
       budget assumed.
     - minor
     - One law, I_unit times the code with no base, so code 0 is off. A base
       cannot span the three to one that the slow and fast processes need.
       The best codes are 3 at tt, 6 at ss and 1 at ff.
     - trim bench (best code at each process), trim_table row
   * - R8
     - A trim search at all five corners repeats the three processes at 27 C.
     - minor
     - The trim bench runs at tt, ss_hot and ff_hot only.
     - trim rows
   * - R9
     - The start-up rows only ask for a minimum current after one ramp, so a
       start-up device that never lets go passes.
     - minor
     - Project rows hold each start-up device's current after settling below
       1 % of its cell's reference, at a 100 ns and a 1 ms ramp.
     - startup_release rows (powerup and startup benches)
   * - R10
     - DC-coupled 50 ohm ports on outputs that sit at vdd draw about 30 mA
       each.
     - minor
     - Every single-ended output port of a bench is DC blocked. The inputs are
       blocked by the match.
     - sparam bench
   * - R11
     - A noisy 100 ohm load adds about 0.35 dB to the noise figure.
     - minor
     - The noise bench's load is noiseless.
     - nf row
   * - R12
     - A 40 kohm gate resistor with a 10 pF block settles in about 0.4 us.
     - minor
     - Cb is 3.9 pF inside the match, and the function bench waits more than
       five time constants before the kick and the tone.
     - function rows
   * - R13
     - 1 nH of bond wire against 20 pF of decoupling resonates near 1.1 GHz
       on the node that feeds the cascode gates and the tanks.
     - minor
     - The decoupling has a series poly resistor near the bond-wire loop's
       characteristic impedance, and the cascode gates take vdd through an RC
       filter.
     - function rows (supply ramp and kick), stability row
   * - R14
     - The simulator's floor must sit below the IM3 being measured (about
       -56 dBc at +3 dBm IIP3).
     - minor
     - The two-tone step is 8 ps, and the measurement is tested on a linear
       fixture under the same settings, which must show IM3 below -90 dBc.
     - tests/test_twotone.py (linear fixture)
   * - S1
     - ngspice gives the source resistors the corner temperature, so at 85 C
       the bench divides by the noise of a 358 K source and reads the noise
       figure low, in the passing direction.
     - serious
     - The noise bench holds both source resistors at 290 K at every corner,
       and the noise figure is the total output noise over the source's part
       at 290 K.
     - nf row at every corner, tests/test_noise.py
   * - D1
     - Level sweep at tt: the IIP3 gain is 7.8 dB at -25 dBm a tone but
       1.9 dB at -45 dBm. At small signal the auxiliary IM3 is 1.6 to 1.8
       times what cancellation needs and shrinks with level until the two
       match near the test level.
     - serious
     - Three recorded attempts on the first circuit did not give an IM3 slope
       near 3 with the 6 dB gain at -25 dBm. The level sweep now splits each
       product into its main and auxiliary parts. On the present circuit the
       gain holds from -45 to -25 dBm at tt (slope 3.10), but not at ff_hot
       and ff_cold.
     - project row im3_slope (listed as unmet at ff_hot and ff_cold),
       ``make sweep`` on the extracted core, ``make model-sweep`` on the
       behavioural core at every corner. At tt the model's IIP3 peaks at
       -25 dBm (+2.80 dBm) where the transistors' peaks at -27 dBm
       (+3.04 dBm), and both fall to about +0.5 dBm near -20 dBm, so the
       model places the fall within about 1 dB of level. It reads the
       small-signal IIP3 0.8 dB low (+2.02 against +2.79 dBm at -45 dBm).
   * - D2
     - The common-mode two-port has a mu factor of 0.17 at 2.66 GHz, and with
       the output common mode open its input resistance is -29 ohm at
       1.26 GHz at tt. The cm_stability row only tried a 25 ohm load.
     - serious
     - The two drain inductors are one centre-tapped differential inductor
       with k = 0.7, so the common mode sees L(1 - k) with the same loss. No
       tap resistor is needed.
     - project rows cm_mu and cm_rin_open on the sparam bench, at every
       corner and crossing
   * - D3
     - Away from tt the IIP3 gain at -25 dBm with the 27 C code is 3.0 to
       4.4 dB, and the main pair alone gives -7.44 dBm at ss_cold.
     - minor
     - The iip3 row holds with at least 2 dB of margin at every corner and
       crossing on the extracted core. Three attempts at a steeper
       temperature law were not kept (ptat_law, listed).
     - iip3 row at every corner and crossing, trim bench at -40 and 85 C
   * - D4
     - At ss, -40 C and 1.62 V the auxiliary tail mirror has 131 mV of VDS
       against 165 mV of VDSAT and copies 3.0 to 1 instead of 4 to 1, so the
       tail follows the supply.
     - serious
     - XMAR and XMAT are 24 times as wide and 4 times as long (192 and 768 um
       at L = 2 um). The mirror copies within 10 % from 1.62 to 1.98 V.
     - project row aux_supply on the powerup bench, at every corner and
       crossing, and the aux_headroom row
   * - D5
     - 30 fF more on each drain moves IIP3 from +2.75 to +0.30 dBm at tt.
     - serious
     - A mirror-symmetric core layout with short drain wiring. The output
       section and the trim table are set again on the extracted core.
     - iip3 and iip3_gain rows on the extracted core
   * - D6
     - Fast MOS with high passives loses 6.67 dB of IIP3 at the slow table's
       code, and reaches -7.59 dBm at -40 C. I_unit goes as 1/R, so a table
       keyed by the MOS corner alone cannot hold.
     - serious
     - The trim table holds a code for each process corner, MOS and
       passives together (process_index 0 to 4). The failing crossings are
       the corners of a second configuration.
     - trim_table rows at the five process corners, every row at the
       crossings (signoff/crossings.toml)
   * - D7
     - An instance temp= on a resistor is an offset in this ngspice, so the
       noise bench's source sat at 317 K at 27 C and NF read 2.32 dB instead
       of 2.08 dB.
     - serious
     - The source resistors are noiseless and the measurement adds their
       noise at 290 K.
     - nf row at every corner, tests/test_noise.py (a 6 dB matched pad at
       -40 and 85 C within 0.05 dB)
   * - D8
     - The CMRR bench drove 0.5 V of common mode against 1 V differential and
       read 6 dB high.
     - minor
     - Both drives are 1 V.
     - cmrr row, tests/test_cmrr.py (a fixture of known 40 dB)
   * - D9
     - The 30 ns two-tone run is not settled. IIP3 rises by 0.26 dB at 200 ns.
     - minor
     - None, because the specification sets the 30 ns run. The settled
       figure is given beside it in the datasheet.
     - iip3 row (30 ns); ``make settled`` on the extracted core at tt gives
       +2.99 dBm at 30 ns and +3.16 dBm at 200 ns, with the same figure at
       half the step (Settled two-tone IIP3, make settled at 5c81181)
   * - E1
     - A tap resistor carries the whole drain current, and at ss with low
       passives, -40 C and 1.62 V only 10 ohm fits.
     - serious
     - No tap resistor. A coupling of 0.7 alone gives a mu factor of 1 or
       more at every corner and crossing.
     - cm_mu row
   * - E2
     - Fast MOS with high passives at 85 C and 1.62 V gives S11 of -7.49 dB
       at 2.2 GHz.
     - serious
     - That case is the crossing corner ffhi_hot, and the match is centred
       for it (-8.76 dB extracted). The 1 dB margin of the plan was not
       reached (design notes).
     - s11 row of the crossings configuration
   * - E3
     - The auxiliary mirror cannot hold a 200 mV budget at ss with low
       passives, -40 C and 1.62 V.
     - serious
     - No 200 mV budget. The mirror is made wide and long enough to copy
       within 10 % over the supply with the VDS it has there.
     - aux_supply and aux_headroom rows at sslo_cold
   * - E4
     - A centre-tapped inductor of 30 nH a half with k = 0.7 gives 51 nH a
       side and turns the drain phase by 13 to 17 degrees.
     - minor
     - The part is stated as 30 nH of differential inductance a side,
       L(1 + k), with its Q in that mode.
     - sparam bench: Sdd21 at tt was 12.389 dB with the centre-tapped part
       and with two separate 30 nH inductors (``signoff sim`` on commit
       a2e3633 with and without the part)

Drawn and modelled design
-------------------------

Figures in the fix column come from ``signoff run signoff/apd_lna.toml`` and
``signoff run signoff/crossings.toml`` at commit 6a80eda unless the entry names
another run. Figures in G1 to G4 are hand estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The main bias spread 37 % (one sigma) with mismatch, because the
       constant-gm pair was 1 um by 0.15 um. Two of eight fixed-seed samples
       at tt had S21 of 9.22 and 9.76 dB.
     - serious
     - The pair XM1 and XM2A..D is 7.2 um by 2 um, K stays 4, and the lvt
       cascodes are wider (XM5 96 um, XM6A..D 24 um). The cell alone spreads
       2.2 % over 30 seeds (``signoff sim signoff/bias_cgm.toml cgm_design
       --corner tt --samples 30 --schematic`` at commit 41288d2). The
       drawn cell has the pair in common centroid with dummies and the PMOS
       units interleaved. Over 30 samples at tt the main tail spreads 3.5 %
       and S21 lies from 11.23 to 11.55 dB, and over 10 samples IIP3 lies
       from +4.05 to +4.62 dBm (.ci/run at commit c133bad).
       The main tail mirror copies with 1.64 % of spread over the same 30
       seeds, above the 1.5 % aimed for (design notes, Main tail mirror over
       mismatch), and the PMOS mirror of the cell was not measured apart.
     - main_tail_spread, s21_mismatch and iip3_mismatch rows;
       signoff/bias_cgm.toml (DRC, LVS, imain_supply row)
   * - F2
     - The wiring resistance of the drawn core (25 ohm on each M1 gate, 47 ohm
       on each M2 gate, 12.5 ohm on the cascode-node path) took S21 at
       ffhi_hot from 10.33 to 9.26 dB. C-only extraction cannot see it.
     - serious
     - The core is redrawn with via arrays at every layer change, M1 as 24
       fingers of 2.5 um and M2 as 8 of 3.75 um, the M2 gates tapped on the
       M3 source bus. The layout script prints each RF net's resistance from
       its own geometry (M1 gate 10.9, M2 gate 18.6, M2 tap 0.43, M1 source
       1.97, M1 drain 4.76, M2 drain 3.83 ohm a side), and the residue at the
       core's ports is carried in the top level (11, 2 and 1.3 ohm). S21 at
       ffhi_hot is 10.68 dB.
     - every row at every corner and crossing with the port resistors;
       tests/test_layout_resistance.py
   * - F3
     - At ff_cold the default reltol moved the upper IM3 product by 1.9 dB
       against reltol 1e-5 or a longer run.
     - serious
     - Every two-tone deck runs at reltol 1e-3 with an 8 ps step. Ten times
       tighter moves IIP3 and each product by 0.1 dB or less at tt and
       ff_cold, at -25 and -35 dBm (Two-tone tolerance, make tolerance).
     - the tolerance record; twotone, twotone_level, linearizer, trim and
       model benches
   * - F4
     - The linearizer gives its IIP3 gain at tt only. The trim search at ss
       gained 3.2 dB, and the model gained 0.7 to 3.2 dB at the other corners.
     - serious
     - None yet. The specification sets the IIP3 gain at tt alone, and the
       iip3 row holds at every corner on the main pair's own linearity. The
       phasor split of each product at every corner is the tool for it.
     - not covered yet
   * - F5
     - The function bench held a 10 ps step over 1.3 us, 10 to 11.5 minutes
       a corner, the critical path of a 29-minute CI.
     - minor
     - A pulse train of breakpoints holds the step only while the tone runs.
     - CI time: .ci/run on a clean clone of commit c133bad with an empty
       HOME took 10 min 48 s on 8 cores
   * - F6
     - The im3_slope row's out_of_reach held three sentences, and signoff
       reported that there was no file for each.
     - minor
     - The three attempts are record files in doc/attempts/, which the row
       names.
     - im3_slope row
   * - F7
     - Power at ff_hot was 12.16 mW, which the specification does not limit.
     - minor
     - None, because power is limited at tt alone (10.2 mW). The constant-gm
       law raises the main current with temperature and low passives. The
       datasheet gives the supply power at every corner and crossing.
     - power row at tt; datasheet
   * - G1
     - Widening the constant-gm pair alone does not cut its spread, because
       its offset over the drop across XR1 goes as 1/(L sqrt(I)).
     - serious
     - The pair is 2 um long at K = 4. The XM2 group keeps 28 mV or more over
       VDSAT, least at ff_hot (cgm_design bench at tt, ss_cold and ff_hot,
       commit 41288d2). S21 and IIP3 with the cell are compared with an
       ideal main reference of the cell's tt current at the five corners and
       four crossings (Main bias tracking, make tracking).
     - main_tail_spread row; powerup rows for start-up and headroom; the
       tracking record
   * - G2
     - An S21 target of 11.5 dB at every corner is not paid for.
     - serious
     - The target is 11.0 dB with at least 10.5 dB. S21 is 11.40 dB at tt,
       10.66 dB or more at every crossing, and 10.34 and 10.44 dB at ss_hot
       and ss_cold, short of the 10.5 dB aim. More main current there would
       have taken the IIP3 gain at tt under 6 dB (design notes, More main
       current for S21 at ss).
     - s21 row (10 dB)
   * - G3
     - The resistance budgets aimed at harmless nets and missed the path from
       the M2 gate tap to the M3 sources, which sets the auxiliary drive.
     - serious
     - Budgets a side of 1 ohm on that path, 12 ohm on the M1 gate, 20 ohm on
       the M2 gate, 2 ohm on the M1 source strap and 5 ohm on the M1 and M2
       drain paths, all met by the printed estimates (F2).
     - tests/test_layout_resistance.py
   * - G4
     - The revised rows would take about 25 minutes of CI at the old
       tolerance and 43 at a tighter one.
     - serious
     - The twotone deck leaves out its -35 dBm run where only -25 dBm counts
       (slope_run = 0: trim searches and mismatch samples), the trim codes run
       in parallel workers, and the function bench's step is limited to the
       tone (F5). The 8 ps step of F3 is cheaper than the former 2 ps.
     - CI time: 10 min 48 s for the whole of .ci/run with the new rows
       (commit c133bad, clean clone, empty HOME, 8 cores)
   * - H8
     - The README's trim codes (4, 3, 1, 2, 1) differed from the shipped
       table (3, 4, 1, 3, 2).
     - minor
     - The README points to the datasheet's Trim table; the case's stale
       cell comments remain.
     - README read against spice/trim_table.spice
