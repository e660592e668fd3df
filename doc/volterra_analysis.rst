Volterra sizing of the linearizer
=================================

The linearizer is an nfet_01v8_lvt pair (M2P/N) whose gates sit on the cascode
nodes of the main pair and whose drains join the main drains on the same side.
Each main device M1 turns its gate voltage into a drain current
g1 v + g2 v^2 + g3 v^3. The cascode M3 passes that current to the drain node
and leaves a voltage of opposite sign at its source, which drives M2. The
auxiliary pair then adds a third-order current that cancels the compression of
the main pair. The first cut of W1, W3, W2 and the auxiliary tail current
I_aux follows the power-series condition and the tail-resistance term of the
Volterra analysis in "Design and Analysis of a Highly Linear Fully
Differential LNA for SOC" (Jiang and Holburn), Sections II and III, evaluated
on DC sweeps of the kit models.

For both pairs each coefficient relates the differential drain current to
the differential gate voltage: G1 and G3 for the main pair, a1 and a3 for the
auxiliary pair. The cascode node is written as vc = -i/gs3 + h3 i^3, where i
is the differential current of the main pair and gs3 is the conductance seen
at the source of M3 with its drain held (gm + gmb + gds). The differential
output current is then

.. math::

   i_{out} = G_1 (1 - \alpha) v
           + \left[ G_3 (1 - \alpha) + a_1 h_3 G_1^3
                    - a_3 \left( \frac{G_1}{g_{s3}} \right)^3 \right] v^3,
   \qquad \alpha = \frac{a_1}{g_{s3}}

and the cancellation condition sets the bracket to zero. The paper treats the
cascode as linear (h3 = 0). The script keeps h3 because M3 runs in moderate
inversion, where its source voltage follows the logarithm of its current
closely enough to undo a large part of the expansion that M2 supplies. The
tables also give the solution without h3 for comparison.

Running the analysis
--------------------

Run the script from the repository root::

   python3 analysis/volterra.py

It needs ngspice and the sky130A kit under ``$PDK_ROOT`` (``/opt/pdk`` when
unset). It runs four ngspice decks one after another, each on one thread,
prints its progress and finishes in about two minutes. Each deck runs in the
kit's compatibility mode (``set ngbehavior=hsa``), without which the kit's
models give other figures. It then rewrites
``doc/volterra_table.rst``, which is included below. Use ``--workdir DIR`` to
keep the decks, logs and raw files, and ``--table FILE`` to write the table
elsewhere. The script exits non-zero when ngspice reports an error, when a
polynomial fit changes with its span, or when the series solution and the DC
curves disagree on the cancellation current.

All runs use the tt models with the cascode gate at 1.8 V. The table below
comes from ``python3 analysis/volterra.py`` at commit d775c2b.

.. list-table::
   :header-rows: 1

   * - Deck
     - Temperature
     - Contents
   * - cascode_grid
     - 27 C
     - M3 from 160 to 320 um, source swept from 0.6 to 1.3 V, drain at 1.5 V
   * - main_grid
     - 27 C
     - M1 from 40 to 100 um, gate swept, source 0.6 V below the cascode node
   * - aux_grid
     - 27 C
     - Main pair with a 4.4 mA tail swept over +/-0.4 V, twelve M2 widths from
       16 to 960 um swept over +/-0.12 V at tail currents of 0.1 to 1.5 mA
   * - design
     - 27, -40 and 85 C
     - The chosen devices: M1 alone, the main pair at tails of 2.4 to 6.4 mA
       and with a 150 ohm tail, M3 alone, and the auxiliary pair over
       +/-0.25 V at tail currents of 0.05 to 2.0 mA

Bias and fitting
----------------

The drains of M3 and M2 are held at 1.5 V. A replica of M3 at 2.2 mA sets the
cascode node, which is both the drain voltage of M1 and the common mode of the
auxiliary gates. The source of M1 sits 0.6 V below the cascode node. Both
tails are ideal current sources. The 150 ohm case stands for the common-mode
damping resistor of the main tail, which sets the tail impedance near the
second harmonic, where its series capacitor is almost a short. The resistor
returns to a replica of the tail voltage, so it carries no DC current and only
the signal sees it.

Pair coefficients come from an odd polynomial of degree 9 fitted over
+/-0.1 V (main pair) or +/-40 mV (auxiliary pair). Single-device coefficients
come from a polynomial of degree 8 around the bias point. Each fit is
repeated at half the span with a lower degree, and the two must agree.

The sizes are chosen by these rules:

- M3 is the narrowest even count of 5 um fingers with gm of at least 30 mS
  at 2.2 mA.
- M1 is the even count of 5 um fingers whose gm/Id at 2.2 mA is closest to 8.
- For each M2 width the condition is solved for I_aux. W2 is taken where alpha
  along that solution falls to 0.25, or to 0.30 when no width on the grid
  reaches 0.25, and is rounded to an even count of 4 um fingers.

IIP3 estimates
--------------

The series estimate takes the squared intercept amplitude at the gates as
4/3 of the magnitude of G1/G3 and refers it to the 100 ohm differential source
through the input Q (the gates see Q_in times the source EMF). Q_in is taken
at 1.5 and 2. With the auxiliary tail on, the residual third order vanishes
at the solution, so the table gives the series IIP3 with I_aux half a DAC step
off. The DAC gives I_unit times the code, so half a step is about 1/6 of the
current at the typical code of 3.

The second estimate drives two tones of -25 dBm each through the DC curves:
the per-side currents of the main pair, the source curve of M3 and the
differential curve of the auxiliary pair at each swept tail current. The
worse third-order product is referred to the input by the small-signal gain.
The null is the tail current at which that product changes sign. At -50 dBm
the same calculation must find its null within 3 % of the series solution,
which checks the algebra and the sign of h3 at each temperature.

The design run repeats at -40 and 85 C under two laws for the main tail. The
first holds 4.4 mA. The second sets the tail so that G1 keeps its 27 C value,
as the constant-gm bias does. The temperature law of the best current is a
least-squares fit of log I_aux against log T over the three temperatures.

Results
-------

.. include:: volterra_table.rst

The cascode node settles near 0.90 V, because M3 sees about 0.9 V of
source-to-body voltage, which raises its threshold. M1 keeps 0.6 V across it,
so the main tail node sits near 0.30 V.

Once h3 is kept, alpha reaches 0.25 only with an auxiliary pair about half a
millimetre wide. The linear-cascode solution needs less current at
the same width, but it leaves the third order of M3 uncancelled.

The series solution does not hold at the test level. At -25 dBm the null of
the DC curves lies about a quarter above it, and the auxiliary pair at the series current gains only a few dB
over the auxiliary tail off. This agrees with case R2 of the design review.
Both currents lie well above 0.6 mA, so the range of the auxiliary DAC must be
set from the two-tone runs on the transistors.

At a fixed tail current, a3 of the auxiliary pair grows faster than 1/T^2 on
cooling. With the main tail held at 4.4 mA the best current is close to PTAT.
With G1 held constant, the main tail falls on cooling, M1 moves toward weak
inversion and G3 of the main pair grows more than twice at -40 C. The best
current then moves far less than a PTAT current, and the -25 dBm null hardly
moves at all. At tt a PTAT auxiliary current would under-cancel at -40 C and
over-cancel at 85 C, which is the reverse of the drift expected in case R5 of
the design review. The ideal-current trim runs at each process must confirm
this before the law of the PTAT cell is chosen.

Limits
------

Note these limits before you use the figures:

- All figures are quasi-static. No capacitance, no source inductance and no
  input match enter, and the frequency terms of Section III appear only as the
  resistive tail.
- The drains are held at 1.5 V. With the 300 to 400 ohm drain load of the
  output section, the output conductance of M3 lowers the conductance seen at
  the cascode node (the coefficient table gives it at 350 ohm). The cascode
  node then swings harder than this analysis assumes, which raises alpha and
  the drive on the auxiliary pair.
- Both tails are ideal. The auxiliary gates stay at the 2.2 mA replica node
  even when the constant-G1 law changes the main current.
- Only tt at 1.8 V was run, with M2 at L = 0.15 um. The ss and ff corners, the
  supply range, mismatch, noise and extracted parasitics were not run.
- No transient, AC or two-tone simulation of the circuit was run. The
  two-tone runs at -25 dBm a tone on the transistors decide alpha and I_aux.
