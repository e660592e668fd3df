apd_lna datasheet
=================

apd_lna is a fully differential low-noise amplifier for 2.1 GHz in SKY130. An
nfet_01v8 cascode pair sets the gain and noise, and its IIP3 is raised by
active post-distortion: an nfet_01v8_lvt auxiliary pair, driven from the
cascode nodes, adds a third-order drain current of opposite sign to that of the
main pair. A constant-gm cell biases the main pair, and a PTAT cell with a
3-bit DAC sets the auxiliary tail, whose code is trimmed once per process
corner. The input is matched to a 100 ohm differential source, and an
L-section presents 300 to 400 ohm to each drain from a 100 ohm differential
load.

Block diagram
-------------

::

              input match                lna_core                         output section
   inp --Cb--Lg--+-- gp   M1P --cp-- M3P (gate vcas) --dp--+-- Ld, centre tap to vdd
                 CE       |     M2P gate on cp, drain on dp +-- Lo -- outp
                 |       srcp --Ls--+                        Cd
                srcp                tail --Rt--Ct-- vss
   inn --Cb--Lg--+-- gn   (N side alike)
                         main tail mirror  <-- imain <-- bias_cgm (constant gm)
                         aux tail mirror   <-- iaux  <-- bias_ptat (PTAT, DAC trim2..0, aux_en)
                         gate_bias: replica of M1, 40 kohm poly to gp and gn

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - RF input, 100 ohm differential, DC blocked by the match
   * - outp, outn
     - output
     - RF output at vdd through the output section, 100 ohm differential load
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, each through a bond wire of about 1 nH
   * - trim2, trim1, trim0
     - input, static
     - Auxiliary tail code, binary, trim2 the MSB, full-swing levels; code 0 turns the tail off
   * - aux_en
     - input, static
     - High turns the auxiliary tail on; low turns it fully off

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Process
     - tt, ss and ff MOS, each with low or high passives (resistors and MIM together)
   * - Source and load
     - 100 ohm differential; any passive common-mode impedance
   * - Signal
     - 2.0 to 2.2 GHz; IIP3 specified with two tones of -25 dBm a tone

The gain can be below its specified value until the main pair's gate bias
has settled through the 3.9 pF input series capacitors and the 40 kohm gate
resistors, a time constant of about 0.16 us. The function bench ramps the
supply in 100 ns and applies its -30 dBm tone 1.1 us after the ramp ends,
more than five of these time constants, and the function rows of the results
are measured there. Allow as long after the supply is up before you rely on
the gain.

Results
-------

Every row of the specification is simulated at every corner that it names,
with the core and the constant-gm bias cell from their drawn and extracted
layouts (C only), the wiring resistance of the core's ports as estimated
resistors in the top level, and the PTAT cell, gate bias and lumped parts as
schematics. The model_agreement row compares the
Verilog-A core, fitted at each corner from runs of the extracted core, with the
transistors. The crossings (ff with high passives and ss with low passives at
the supply and temperature ends) hold the specification's limits as project
rows of their own configuration. Rows marked stretch are goals that gate
nothing.

.. include:: datasheet_results.rst

One row is open. The IM3 slope from -35 to -25 dBm is 2.33 at tt and 1.35 at
ff_cold against 2.5 to 3.5, and the three attempts to bring it into range are
recorded in doc/attempts. One part of the plan is also open: the PTAT law of
the auxiliary current is not steep enough to follow the best current at 85 C,
although the iip3 row holds at every corner and crossing.
CI prints both from
signoff/pending. The core alone passes its own sign-off (DRC, LVS, extraction
and the mirror-copy row at tt, ss_cold and ff_hot), and the three planted
faults (auxiliary drains crossed, auxiliary mirror short of fingers, and a
layout drain swap) are caught.

The Two-tone level sweep (extracted core and constant-gm
cell, make sweep at e39db15) reads the IM3 slope as 2.33 at tt and 1.35 at
ff_cold, both below 2.5. Its split of each IM3 product shows the cause. From
-35 to -25 dBm the main pair's part rises at 3.0 dB per dB. The auxiliary part
is 1.3 to 1.8 times larger at -35 dBm and rises at only 2.8 dB per dB at tt and
2.4 at ff_cold, as the auxiliary pair compresses. The cancellation therefore deepens
with level, and the sum rises more slowly than 3 dB per dB. At ff_cold the
auxiliary part of the upper product falls below the main part between -30 and
-25 dBm within 4 degrees of opposition, so that product passes close to a null
and its slope is 1.35. The lower product stays 32 to 37 degrees from opposition
and has a slope of 2.64. At tt the auxiliary part comes down to 1.03 and 1.09
times the main part at -25 dBm, and the slopes are 2.33 (upper) and 2.48
(lower).

Mismatch at tt
~~~~~~~~~~~~~~

Three rows sample device mismatch at tt with fixed seeds, and each holds in
every sample (.ci/run at commit c133bad):

.. list-table::
   :header-rows: 1

   * - Row
     - Samples
     - Mean
     - Least sample
     - Limit
   * - S21 at 2.1 GHz
     - 30
     - 11.39 dB
     - 11.23 dB
     - at least 10 dB
   * - IIP3 at -25 dBm a tone
     - 10
     - +4.46 dBm
     - +4.05 dBm
     - at least -7 dBm
   * - Main tail current, sigma over mean
     - 30
     - 4.96 mA
     - 3.5 %
     - at most 5 %

For the main tail the table gives the mean current and the spread. The CMRR
row is sampled the same way (30 samples, least 41.0 dB).

Supply power
~~~~~~~~~~~~

The specification limits supply power at tt alone. The constant-gm bias keeps
the main pair's transconductance, not its current, so the current rises with
temperature and with low-resistance passives. The powerup bench gives, after
power-up (.ci/run at commit c133bad):

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply power (mW)
   * - tt
     - 10.20
   * - ss_hot
     - 8.73
   * - ss_cold
     - 5.80
   * - ff_hot
     - 17.75
   * - ff_cold
     - 10.87
   * - ffhi_cold
     - 6.98
   * - ffhi_hot
     - 8.26
   * - sslo_cold
     - 9.03
   * - sslo_cold_hv
     - 11.64

IIP3 for a receiver budget
--------------------------

The IIP3 row is read at -25 dBm a tone, near the level at which the auxiliary
IM3 matches the main IM3 best. Use the small-signal figure for weaker signals.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 at -25 dBm, iip3 row
     - IIP3 at -25 dBm, level sweep
     - IIP3 at -45 dBm, level sweep
     - IIP3 at -45 dBm, model
     - IIP3 at -25 dBm, model
   * - tt
     - +4.56 dBm
     - +4.56 dBm
     - +1.47 dBm
     - +1.55 dBm
     - +4.73 dBm
   * - ss_hot
     - +0.50 dBm
     -
     -
     - +1.13 dBm
     - +0.58 dBm
   * - ss_cold
     - -3.81 dBm
     -
     -
     - -2.88 dBm
     - -3.79 dBm
   * - ff_hot
     - -0.05 dBm
     -
     -
     - +0.38 dBm
     - +0.87 dBm
   * - ff_cold
     - -0.00 dBm
     - -0.00 dBm
     - -2.28 dBm
     - -2.36 dBm
     - +0.48 dBm

The iip3 row is that of the sign-off named above the results, and the model
figures are the Sweeps on the behavioural core (make model-sweep at 0251d8e).
The level
sweep columns are the Two-tone level sweep of the retuned circuit (extracted
core and constant-gm cell, make sweep at e39db15), run at tt and ff_cold. The
auxiliary IM3 is matched to the main IM3 near the test level, so at -45 dBm
the linearizer gains only 3.2 dB at tt and nothing at ff_cold (-0.1 dB). For a
budget at small signal, take the -45 dBm figures of the level sweep.

The 30 ns two-tone run of the specification is not settled. On the retuned
circuit at tt the IIP3 is +4.56 dBm at 30 ns and +4.66 dBm at 200 ns, and
+4.65 dBm at 200 ns with reltol 1e-4 (extracted core and constant-gm cell,
Settled two-tone IIP3, make settled at a7263e6), so the 30 ns figure reads
0.10 dB low.

Typical curves
--------------

S21 and S11 against frequency at the five corners (ss_hot and ss_cold lie on
top of one another, as do ff_hot and ff_cold), and the noise figure at tt, on
the retuned circuit with the extracted core and constant-gm cell (make curves
at 89d3b25, which runs make touchstone first for its S-parameters):

.. image:: curves.png

Output tone and worse IM3 product against input level at tt and ff_cold, with
the auxiliary tail on and off (extracted core and constant-gm cell, Two-tone
level sweep, make sweep at e39db15):

.. image:: level_sweep.png

IIP3 against level and gain compression at every corner, on the behavioural
core (Sweeps on the behavioural core):

.. image:: model_sweep.png

Single-tone compression at tt on the retuned circuit gives an input P1dB of
-9.86 dBm and an output P1dB of +0.54 dBm from a small-signal gain of 11.40 dB
(extracted core and constant-gm cell, Single-tone compression, make
compression at a7263e6, reltol 1e-5). The model's -11.16 dBm (Sweeps on the
behavioural core) is from the circuit before the retune. The transistors'
curve at tt:

.. image:: compression.png

``make touchstone`` writes the four-port S-parameters of each corner to
build/touchstone (Touchstone files).

Common-mode stability
---------------------

The common-mode two-port has an Edwards-Sinsky mu of 1 or more from 0.1 to
10 GHz at every corner and crossing (cm_mu row, least 1.006), so no passive
common-mode termination at the input or output makes it oscillate. The
benches also terminate the output common mode in 25 ohm (cm_stability row) and
leave it open (cm_rin_open row); the common-mode input resistance stays
positive in both. The function bench adds a 50 mV common-mode step at the
input after power-up and then measures the gain of a -30 dBm tone. The
centre-tapped drain inductor must couple its halves by about 0.8. The
coupling damps the common mode and sets the even-order drain impedance on
which the balance of the two IM3 products depends.

Trim
----

The auxiliary tail current is the DAC unit (24 uA at tt, scaling as 1/R of
the poly resistor) times the code, copied 4 to 1 by the auxiliary tail mirror.
The code is chosen once per process corner, MOS and passives together, at
27 C and 1.8 V, by the trim bench's search over the eight codes, and it is
then held over supply and temperature. Measure or identify the process corner,
then set trim2..0 from this table (spice/trim_table.spice):

.. list-table::
   :header-rows: 1

   * - process_index
     - Process corner
     - Code
   * - 0
     - tt
     - 3
   * - 1
     - ss, passives high
     - 4
   * - 2
     - ff, passives low
     - 1
   * - 3
     - ff, passives high
     - 3
   * - 4
     - ss, passives low
     - 2

One code is not the best of its 27 C search: ss with high passives takes
code 4, 0.45 dB under its best code 6, because each code above 4 costs about
0.2 dB of S21 at 85 C. The trim_table row gives the IIP3 lost against the best code.

Lumped parts
------------

The amplifier was designed with these parts around the core. Inductors and
the input series capacitors are lumped models with the Q given at 2.1 GHz;
MIM capacitors and poly resistors are the kit's devices.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Q or device
   * - Cb (each input)
     - 3.9 pF
     - Q 50
   * - Lg (each gate)
     - 12.5 nH
     - Q 30
   * - CE (gate to source, each side)
     - 13 x 13 um MIM
     - sky130_fd_pr__cap_mim_m3_1
   * - Ls (each source)
     - 1.3 nH
     - Q 10
   * - Ld (drains, centre tap to vdd)
     - 30 nH a side, coupling 0.8
     - Q 10 in the differential mode
   * - Lo (each output)
     - 11.5 nH
     - Q 10
   * - Cd (each drain)
     - 9 x 9 um MIM
     - sky130_fd_pr__cap_mim_m3_1
   * - Tail damping
     - 8 x 1.5 um poly in series with a 210 x 210 um MIM
     - res_high_po, cap_mim_m3_1
   * - Cascode-gate filter
     - 1 x 30 um poly, 20 x 20 um MIM
     - res_high_po, cap_mim_m3_1
   * - Supply decoupling
     - 60 x 0.5 um poly in series with a 100 x 100 um MIM
     - res_high_po, cap_mim_m3_1

Layout
------

The core is drawn by layout/lna_core.py and measures 81.65 by 86.11 um
(7031 um²). The pairs are interdigitated with dummies at the row ends, the
mirrors interleave their reference and output fingers, every row is
mirror-symmetric about the centre line with P and N exchanged, and a
substrate ring and tap rails tie the cell to vss.

.. image:: layout.png

``make layout`` prints the script's estimate of each RF net's wiring
resistance, from the drawn finger counts and sizes, cut counts and strap
lengths with the kit's sheet and contact values (commit 6a80eda). The core's
inner nets stay inside the extracted cell, which carries no resistance, so
these figures are not in any simulation. The port residues are in the top
level as resistors beside the wire-load capacitors: 11 ohm between each CE
node and the M1 gates, 2 ohm between the M1 sources and Ls, and 1.3 ohm
between the drains and the output section.

.. list-table::
   :header-rows: 1

   * - Net, each side
     - Estimate (ohm)
     - Budget (ohm)
   * - M1 gate
     - 10.91
     - 12
   * - M2 gate
     - 18.56
     - 20
   * - M2 gate tap to the M3 sources
     - 0.43
     - 1
   * - M1 source strap
     - 1.97
     - 2
   * - M1 drains to the M3 sources
     - 4.78
     - 5
   * - M2 drain path
     - 3.83
     - 5
   * - Gate port residue
     - 10.91
     - in the top level
   * - Source port residue
     - 1.97
     - in the top level
   * - Drain port residue
     - 1.31
     - in the top level

The constant-gm bias cell is drawn by layout/bias_cgm.py and measures 53.93
by 60.88 um (3284 um²). XM1 sits between the two halves of the XM2 group in
one row of 7.2 um by 2 um fingers, with dummies at both ends, and the lvt
cascodes continue that row with XM6 split on both sides of XM5. The start-up
devices, XR1 and the start-up capacitors take the next row. An n-well with its
own tap rails holds the PMOS output units on both sides of XM3 and of XM4,
with dummies at the row ends. XR1 is a res_high_po of
1.41 by 14.3 um. A substrate ring with tap rails between the rows surrounds
the cell. ``signoff run signoff/bias_cgm.toml`` checks DRC, LVS and the
extraction, and its imain_supply row at tt, ss_cold and ff_hot (change of the
main reference from 1.62 to 1.98 V at most 5 %).

.. image:: layout_bias_cgm.png

Behavioural model
-----------------

model/lna_core.va is a drop-in for lna_core with the same ports, compiled by
OpenVAF (``make model``). Each device is an EKV law taken from its source,
with a linear body term, DIBL, channel-length modulation that grows as the
log of VDS, mobility loss and a fitted saturation knee, so each pair is
limited by its own tail current. The auxiliary pair's current depends on its
drain voltage as well as its gate. The capacitances are the 2.1 GHz
capacitance matrix of the extracted core at its bias, kept whole because Cdg
and Cgd differ, and a nonlinear charge on each cascode that rises as it nears
triode. The model bench fits the laws, the matrix and the cascode charge at
its corner from DC sweeps and AC runs of the extracted core, then runs the
-25 dBm two-tone on the model and on the transistors. Use the model card that
the bench writes (lna_core_fit.model in its run folder) with an ``N`` instance
in place of the core.

Not verified
------------

- The sf and fs MOS corners are not in CI. The crossings at tt and ff with
  1.62 V and 85 C, sf and fs at 1.8 V and ss at 1.98 V and -40 C were run
  outside CI on an earlier commit of the extracted core (Crossings outside
  CI).
- The PTAT cell, the gate bias and the parts outside the core are not drawn.
  The core and the constant-gm cell are extracted with capacitance only. The
  core's wiring resistance is an estimate from its layout script, carried at
  its ports as resistors in the top level; its inner nets' resistance (table
  under Layout) is in no simulation.
- The inductors are lumped models with an assumed Q, not extracted spirals.
- S21 keeps 0.34 dB of margin at ss_hot, short of the 0.5 dB aimed for, and
  S11 1.21 dB at ss with low passives, -40 C and 1.62 V.
- The model's capacitances are linear at the bias except the cascodes' drain
  charge, and it is checked against the transistors at the -25 dBm two-tone
  point only. At ff_hot it reads the IIP3 0.92 dB high, the least margin of the
  five corners (model bench at commit be73a89).
- Mismatch is run at tt only, with fixed seeds: 30 samples on the CMRR, S21
  and main tail rows and 10 on the IIP3 row.
- The model's compression runs (make model-sweep at 0251d8e) used ngspice's
  default reltol of 1e-3. On the transistors that tolerance lets the cascode
  gate drift above vdd near compression and reads the gain there about
  0.1 dB high (Single-tone compression), so the model's P1dB figures may read
  a little high.
