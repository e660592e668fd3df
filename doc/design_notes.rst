Design notes
============

Each entry is a failure met while the design was built, its cause, and the
fix. Figures are schematic, tt, 27 C and 1.8 V unless an entry says otherwise.

S-parameter bench read 16.6 mA of supply current
------------------------------------------------

The first S-parameter deck put a 100 nF block in series with every port. The
input node between that block and the match's own Cb then had no DC path, the
operating point failed with a singular matrix, and ngspice fell back to a
transient operating point without stopping. That state left a block
capacitor passing 6 mA into each output port, so the supply current read
16.6 mA instead of 4.4 mA and every small-signal figure was wrong. The inputs
are now driven straight from their ports, because the match already blocks
DC, and only the outputs (which sit at vdd) are blocked. The deck prints the
supply current of its operating point so that such a state shows.

Negative common-mode input resistance below 300 MHz
---------------------------------------------------

With a 10 pF tail damping capacitor, the common-mode input resistance fell to
about -50 ohm between 100 and 300 MHz (schematic, sparam deck). Below a few
hundred megahertz the 10 pF turns the tail into a capacitive node again, and
each M1 works as a source follower into it, which is the mechanism the design
review found near 3 GHz. A larger damping resistor made it worse. With 30 pF
the low-frequency dip went away, but the resistance near 2.2 GHz sat at
about 0 ohm, because the 150 ohm damping resistor in parallel with the drain
capacitance of the wide tail mirror still looks capacitive there. The damping
is now about 60 ohm in series with 58 pF (a 170 um square MIM), which holds
the least common-mode input resistance at about +3 ohm over 0.1 to 10 GHz.
The common-mode two-port is still only conditionally stable (its mu factor
falls to about 0.2 near 2.2 GHz, where its common-mode gain approaches 1),
so a reactive common-mode termination on both sides could still make it
oscillate. The function bench's
common-mode kick shows no ringing with the bench's terminations.

Upper IM3 product barely cancelled
----------------------------------

With the drain tank tuned to 2.1 GHz, the auxiliary pair cancelled the lower
IM3 product (1.95 GHz) by 22 dB but the upper one (2.25 GHz) by only 2.3 dB,
so the IIP3 gain of the worse product was 1.9 dB against the 6 dB of the
specification. Seen at the output, the auxiliary IM3 lay 176 degrees from the
main IM3 at the lower product and 132 degrees at the upper one.

Two causes split the products. The main IM3 current of M1 is fed back through
the degenerated input before it reaches the drain, and the phase of that
transfer turns by 16 degrees from 1.95 to 2.25 GHz. The auxiliary current,
injected at the drain, does not see it. The larger part is in the auxiliary
pair itself: the drain nodes swing about 0.4 V a side, and about half of the
auxiliary IM3 is driven by that drain voltage, so its phase follows the drain
impedance at the two tones. With the tank centred on 2.1 GHz the drain phase
turns from +11 degrees at 2.05 GHz to -4 degrees at 2.15 GHz, which moves the
upper product by about 45 degrees away from cancellation. These shares were
found on copies of the linearizer deck in which ideal elements held the
auxiliary drains at a quiet DC node or shorted the common mode of single
nodes. Such elements are diagnostics only and never part of the product.

The drain tank is now tuned near 2.5 GHz (Ld 30 nH, Lo 12 nH, Cd a 10 um
square MIM), so the drain is about 37 degrees inductive at both tones and its
phase turns half as much between them. The L-section still presents about
400 ohm a side at 2.1 GHz, and the large Ld keeps the loaded Q low. Both
products now land about 10 degrees either side of 180 degrees. The larger Lo
raised the common-mode impedance at the drains and made the common-mode input
resistance negative (-0.6 ohm). A smaller cascode-gate capacitor (a 20 um
square MIM, about 0.8 pF) brought it back to +3 ohm.

Results (schematic, tt, ``signoff sim signoff/apd_lna.toml linearizer
--corner tt`` at commit 7c7b920): IIP3 gain 7.49 dB at the table's code 6,
IIP3 +2.52 dBm. The same run at 4a12f62 (code 4) gave 6.76 dB.

Three families of changes were tried first, each with its figure at tt:

- Input match and main tail (Lg, the gate-source MIM, Ls, Cb, the M1 size, the
  main tail current, the tail damping): 30 variants between 1.2 and 2.2 dB.
  Moving the input resonance far enough to matter (a 10 um square gate-source
  MIM, 4.6 dB) took S11 to -3.9 dB.
- Auxiliary pair and tail (M2 width from 5 to 160 um, auxiliary current, tail
  length, passive loads on the auxiliary source node): 0.1 to 2.9 dB. A tail
  whose gate follows its drain through two RC poles looks inductive at the
  100 MHz tone spacing and brought the two products into phase, for 3.7 dB.
  It was not kept, because it works at one tone spacing only and its
  transient runs were numerically fragile at ff_cold.
- Output network: tuning Cd alone moved the IIP3 gain between 0.9 and 3.9 dB,
  and the detuned, low-Q tank above gave the result.

Sweeps ran without the kit's compatibility mode
-----------------------------------------------

The level sweep and the auxiliary current search start ngspice themselves.
They ran it without ``set ngbehavior=hsa``, which the kit's models need, and
their figures did not agree with the sign-off benches. On the same deck at
tt, the lower IM3 product fell by 3.3 dB with the auxiliary tail on instead of
22 dB. Both scripts now write a ``.spiceinit`` with that setting and one
thread into each run folder, and the earlier search result was discarded.

Best trim codes at the ends of the DAC
--------------------------------------

With the DAC law I_unit (8 + code) and a 40 um auxiliary pair, the trim bench
put the best code at 6 for tt, at 7 and still rising for ss, and at 0 and
still rising towards lower codes for ff (27 C, 1.8 V, ``signoff sim
signoff/apd_lna.toml trim`` at commit 7c7b920). Runs with ideal reference
currents showed that the slow process needs about three times the fast
process's auxiliary current at 27 C. The PTAT cell moves the other way (its
poly resistor is at the high corner at ss), and a DAC with a base of eight
units spans only 1.875 to 1. The small 2 to 8 auxiliary mirror also went into
triode at ss, so 100 uA of reference gave 309 uA of tail instead of 400 uA.

The DAC now has no base: the tail reference is I_unit times the code, with
27 uA a unit, and code 0 leaves the auxiliary tail off. The auxiliary pair is
30 um wide, closer to moderate inversion, which lowers the slow process's
extra need to about 1.45 times the typical current, and the mirror is 8 to
32. The best codes are now 3 at tt, 6 at ss and 1 at ff (IIP3 2.75, 0.61 and
1.31 dBm; ``signoff run`` at commit 07e8bf3). The cost is a 33 % current step
at the typical code, where IIP3 falls to 1.02 and 0.78 dBm at codes 2 and 4.

Auxiliary tail headroom at ss_cold
----------------------------------

With more auxiliary current at the slow process, the auxiliary tail kept only
68 mV of VDS at ss_cold and 1.62 V, against the 100 mV of the specification.
The cascode node sat at 0.73 V there, one nfet_01v8 VGS below the cascode
gate, and the auxiliary pair's VGS took most of it. The cascodes are now
nfet_01v8_lvt, which lifts the cascode node by about 0.15 V. The auxiliary
tail keeps 133 mV at 375 uA (``signoff run`` at commit 07e8bf3). IIP3 gain at
tt is 7.8 dB with the lvt cascodes, against 8.2 dB with nfet_01v8 cascodes
(``signoff sim`` of the linearizer bench on the same circuit otherwise).

Wide auxiliary mirror lowered the IIP3 gain
-------------------------------------------

The auxiliary tail mirror was made 192 to 768 um wide and 2 um long, so that
its tail copies within 10 % from 1.62 to 1.98 V. The IIP3 gain at tt then fell
from 8.5 to 4.6 dB (IIP3 -0.56 dBm at code 3), and the trim search at tt peaked
at code 7, still rising. With an ideal reference current the best IIP3 at tt
was +0.76 dBm near 180 uA, and the upper product was always the worse one.

The mirror's drain puts several hundred femtofarads on the auxiliary source
node, which shorts the pair's common source at the second harmonic, so the
pair gives less IM3 for each microampere. On copies in which an ideal current
source fed that node, 10 fF left the lower product the worse one and 120 fF
or more the upper one, and the best current rose to about 2.4 times that of
the former 8 to 32 mirror. Such ideal sources are diagnostics only. A smaller
mirror is not an option, because 8 to 32 at L = 0.5 um copies only within 12
to 14 %.

Three changes bring the gain back. Each figure is the linearizer bench at tt
(``signoff sim signoff/apd_lna.toml linearizer --corner tt``):

.. list-table::
   :header-rows: 1

   * - Circuit
     - IIP3 gain (dB)
   * - Wide mirror, k 0.7, 27 uA a unit, code 3
     - 4.56
   * - Coupling of Ld raised to 0.9
     - 5.23
   * - Unit current raised to 49 uA (XR1 23 um long), code 4
     - 6.93
   * - Cd a 9.5 um square MIM and Lo 12.5 nH, code 3
     - 7.59

With k = 0.7 and the rest unchanged the gain is 6.3 dB, and 6.9 dB with
k = 0.8. The coupling of 0.9 is a figure that the drawn spiral must reach.
The higher auxiliary current costs gain and noise at tt: S21 falls from 12.35
to 11.38 dB, NF rises from 2.34 to 2.65 dB and supply power from 8.46 to
9.06 mW. A series inductor (2 to 9 nH) and MIM from the auxiliary source node
to vss was also tried on a copy. It moved the two products apart (upper
+10 dBm, lower -3 dBm at 3 nH) and was not kept.

Results at commit 79da18a (schematic, ``signoff sim`` of the twotone bench
with signoff/apd_lna.toml and signoff/crossings.toml, trim and powerup
benches as named):

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 (dBm)
     - Table code
     - Best code at 27 C
     - Table loss (dB)
   * - tt
     - 2.58
     - 3
     - 3
     - 0
   * - ss_hot
     - -3.20
     - 3
     - 3
     - 0
   * - ss_cold
     - -5.90
     - 3
     -
     -
   * - ff_hot
     - 1.06
     - 1
     - 1
     - 0
   * - ff_cold
     - -2.40
     - 1
     -
     -
   * - ffhi_cold
     - -4.93
     - 2
     - 4
     - 2.24
   * - ffhi_hot
     - -0.56
     - 2
     -
     -
   * - sslo_cold
     - -2.06
     - 1
     - 4
     - 0.22
   * - sslo_cold_hv
     - -0.16
     - 1
     -
     -

The auxiliary tail keeps 129.3 mV of VDS at ss_cold and 141.8 mV at
sslo_cold, and changes by 8.4 and 7.9 % from 1.62 to 1.98 V there.

Trim code of ff with passives high
----------------------------------

At ff with passives high the trim search puts the best code at 4 (IIP3
0.50 dBm at 27 C and 1.8 V), with 2.24 dB lost at code 2 and 0.61 dB at
code 3. Codes 3 and 4 take S21 at ffhi_hot (85 C, 1.62 V) to 9.50 and
8.93 dB, under the 10 dB of the specification, because the auxiliary pair
takes a share of the signal current that grows with its tail. The table
keeps code 2 (S21 10.15 dB) and the trim_table row at ffhi_cold is missed.
The conflict ends if the input match raises S21 at ffhi_hot by about 0.5 dB.

Parallel runs of one bench collide
----------------------------------

``signoff sim`` refuses a second run of the same configuration and bench while
one is running ("another run is using build/signoff/..."), and the figures of
the refused run are simply missing. Give each parallel run its own ``--out``
folder.

Cancellation holds at the test level only
-----------------------------------------

The level sweep (``make sweep`` at commit 07e8bf3, first circuit) showed
that the IIP3 gain of 7.8 dB was reached at -25 dBm a tone only. It was
1.9 dB at -45 dBm, 2.3 dB at -35 dBm and 2.1 dB at -20 dBm, while the main
pair alone stayed near -5 dBm. An earlier version of this note read that as
an auxiliary term too small at small signal and growing faster than the cube
of the level. That reading was the wrong way round. Splitting each output
product into its main part (auxiliary tail off) and its auxiliary part (on
less off) shows that at small signal the auxiliary IM3 is larger than
cancellation needs, and that it shrinks with level as the auxiliary pair
compresses, until the two match near the test level. Halving the auxiliary
reference raised IIP3 at -45 dBm and lowered it at -25 dBm, as that reading
predicts. The worse product's IM3 slope from -35 to -25 dBm was therefore
1.70 at tt, against 2.5 to 3.5 in the project's row.

The sweep now prints that split. On the present circuit with the extracted
core (``make sweep`` at commit 5a1a6ae, tt) the auxiliary part is 1.08 and
1.00 of the main part, at 169 and 173 degrees from it, from -45 to -30 dBm,
0.99 and 0.92 at -25 dBm, and 0.79 and 0.73 at -20 dBm. It still shrinks
with level, but it starts much nearer to 1, so the IIP3 gain is 6.6 to
7.0 dB from -45 to -25 dBm (IIP3 +2.8 to +3.0 dBm) and falls to 4.3 dB at
-20 dBm. The slope at tt is 3.10. The wide auxiliary mirror and the higher
auxiliary current that came with it moved the auxiliary pair away from the
weak inversion in which its third-order term fell fastest with level. At the
fast corners the slope is still 2.43 (ff_hot) and 1.57 (ff_cold), so the row
stays open there.

The ff_cold figure of 1.57, and the reading of it above, came from a run at
the default tolerance with the upper product deep in its notch, where the
design review later found 1.9 dB of integration error. On the retuned circuit,
at the converged tolerance (Two-tone tolerance), the level sweep (make sweep
at e39db15) gives 2.33 at tt and 1.35 at ff_cold. Its split shows that the
auxiliary part rises more slowly than the main part at both corners, so the
cancellation deepens with level. At ff_cold the upper product's auxiliary part
falls below its main part between -30 and -25 dBm within 4 degrees of
opposition and passes close to a null. The low slope is that null inside the
slope's range, at tt as well, not a property of the fast corners.

Three attempts on the first circuit at a design that met both that row and
the IIP3 gain of the specification, each a ``signoff sim`` of the twotone
bench at tt on a copy:

1. The trim code of the present circuit, 2 to 7. The slope reaches 2.47 to
   2.74 at code 7, where IIP3 is +0.30 dBm (5.3 dB of gain). At codes 3 and 2
   IIP3 is 2.75 and 1.02 dBm with slopes of 1.70 and 2.10.
2. The small-signal sizing of the Volterra analysis: a 288 um auxiliary pair
   and 0.2 to 1.5 mA of tail. The slopes are 1.8 to 2.9, but the pair is
   overdriven at -25 dBm and IIP3 falls to -2.9 dBm at the lowest current and
   -12.8 dBm at the highest.
3. A 60 um auxiliary pair at codes 2 to 7. IIP3 is +1.09 dBm at code 2 with
   slopes of 0.99 and 1.91. The slope is in range from code 6 up, where IIP3
   is -5.4 dBm or lower, below the figure with the auxiliary tail off.

In every case the slope was in range only where the auxiliary pair no longer
cancelled at -25 dBm.

The model's level sweep at every corner (Sweeps on the behavioural core, make
model-sweep at 229e057) shows how far the other corners are from tt. At
-45 dBm the linearizer gains 5.9 dB at tt but only 2.1 dB at ss_hot and
ss_cold, 0.7 dB at ff_hot and 0.1 dB at ff_cold. At ff_hot it gains 2.5 to
3.4 dB only from -27 to -20 dBm, and at ff_cold 2.7 dB only at -27 and
-25 dBm. The trim table's code is chosen
at the test level, so at the corners other than tt it buys IIP3 at -25 dBm,
not at small signal. A code chosen for small signal would be another table;
it was not tried.

Temperature law of the auxiliary current
----------------------------------------

Ideal reference currents into the 4 to 1 auxiliary mirror, with 100 uA into
the main mirror, give these best currents at -25 dBm a tone
(``analysis/aux_current_search.py`` at commit 07e8bf3, steps of 10 uA to
80 uA and of 20 uA above):

.. list-table::
   :header-rows: 1

   * - Process
     - -40 C (uA)
     - 27 C (uA)
     - 85 C (uA)
   * - tt
     - 50
     - 70
     - 120
   * - ss
     - 70
     - 140 or more
     - 140 or more
   * - ff
     - 50
     - 60
     - 70

At tt the best current at -40 and 85 C was 0.71 and 1.7 times its 27 C value.
The PTAT cell gives 0.85 and 1.13.

With the wide auxiliary mirror and the retuned output section (commit
79da18a) the best reference currents are different. They were found with
ideal reference currents on copies at the corner's own supply:

.. list-table::
   :header-rows: 1

   * - Case
     - Best reference current (uA)
     - IIP3 there (dBm)
   * - tt, -40 C, 1.8 V
     - 130 (100 to 160 tried)
     - 0.25
   * - tt, 27 C, 1.8 V
     - 146 (code 3 of the trim search)
     - 2.58
   * - tt, 85 C, 1.8 V
     - 200 (110 to 300 tried)
     - 2.03
   * - ss_cold
     - 80, flat within 0.3 dB from 60 to 130
     - -5.74
   * - ss_hot
     - 100 or less
     - -2.95
   * - ff_cold
     - 80 or more
     - -1.71
   * - ff_hot
     - 50
     - 1.45

At tt the best current at -40 and 85 C is now 0.89 and 1.37 times its 27 C
value. Every kit resistor that ngspice models with a temperature coefficient,
other than res_xhigh_po, has a positive one (res_high_po body +0.51e-3 /K and
its head none, res_generic_po +0.89e-3 /K, diffusion and well resistors +1.3e-3
to +1.5e-3 /K), so a mix of resistors can only flatten the law. The three
attempts at a steeper law change the cell instead. Each keeps the table codes
and the unit current at tt and 27 C within 4 %, and is judged by IIP3 with the
27 C code (``signoff sim`` on a copy of the twotone deck without its -35 dBm
run, the tt rows at 1.8 V):

.. list-table::
   :header-rows: 1

   * - Cell
     - Law at tt, -40 and 85 C
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - tt, -40 C
     - tt, 85 C
   * - Present cell
     - 0.85, 1.13
     - -5.90
     - -3.20
     - -2.40
     - 1.06
     - 0.21
     - 1.92
   * - 1. XM1 and XM2 1 um wide (strong inversion), XR1 52 um
     - 0.77, 1.17
     - -5.84
     - -3.23
     - -2.44
     - 0.51
     - 0.14
     - 1.97
   * - 2. XM1 and XM2 2 um wide, XR1 38 um
     - 0.81, 1.13
     - -5.87
     - -3.20
     - -2.31
     - 0.66
     - 0.20
     - 1.96
   * - 3. A 700 um res_high_po from nb to vss, XR1 19 um
     - 0.76, 1.19
     - -5.81
     - -3.27
     - -2.66
     - -2.75
     - 0.06
     - -2.34

None was kept. The worst corner, ss_cold, moves by 0.09 dB at most, because
its IIP3 hardly depends on the auxiliary current, and every attempt loses
0.4 to 3.8 dB at ff_hot. A strong-inversion cell (attempts 1 and 2) makes the
unit current go nearly as 1/R^2, so the passive corner moves it more. The
resistor of attempt 3 subtracts a current that falls with temperature, but it
gives the cell a second stable state: after a 1 ms ramp it settles at 125 uA
of auxiliary tail instead of 584 uA at 27 C. The trim bench reads IIP3 of 0.21
and 1.92 dBm at -40 and 85 C at tt, -4.30 and -1.76 dBm at ss and -2.17 and
1.25 dBm at ff with the table's codes (commit 79da18a), and the iip3 row holds
at every corner, the worst being -5.90 dBm at ss_cold.

Centre-tapped drain inductor wound the wrong way
------------------------------------------------

The first netlist of the centre-tapped inductor (``inductor_ct``) ran both
halves from the outer terminal to the tap with a positive coupling. A
differential current then flows through one half against its winding, so
the differential mode saw L(1 - k) and S21 at tt fell from 12.39 to 1.12 dB.
The halves are now wound in series, from one outer terminal through the tap
to the other, so a differential current aids in both. With k = 0.7 the
differential S-parameters at tt are then the same as with two 30 nH
inductors (Sdd21 12.389 dB), and the common mode sees L(1 - k) with the same
series loss. That loss alone takes the mu factor of the common-mode two-port
from 0.17 to 1.005 and the open-output common-mode input resistance from
-29 to +6 ohm at tt, with no tap resistor (``signoff sim`` of the sparam
bench at tt before commit b71ccf9).

Auxiliary mirror width did not hold the supply change
-----------------------------------------------------

Widening XMAR and XMAT 6 to 10 times at L = 0.5 um brought VDSAT down, but the
auxiliary tail still changed by 12 to 14 % from 1.62 to 1.98 V at ss_cold and
sslo_cold. Its VDS there is about 110 to 125 mV, and the rest of the change
is the device's own output conductance, which width does not help. A longer
and wider mirror does (powerup bench, ``signoff sim`` on copies of commit
b71ccf9 before the wide mirror went in):

.. list-table::
   :header-rows: 1

   * - XMAR and XMAT
     - Change at ss_cold (%)
     - Change at sslo_cold (%)
   * - 64 and 256 um, L 0.5 um
     - 12.4
     - 13.5
   * - 128 and 512 um, L 1 um
     - 10.7
     - 11.7
   * - 128 and 512 um, L 2 um
     - 9.6
     - 11.0
   * - 128 and 512 um, L 4 um
     - 11.6
     - 13.9
   * - 192 and 768 um, L 2 um
     - 8.8
     - 9.8

The last one is kept. Its capacitance on the auxiliary source node is what
lowered the IIP3 gain, as the entry above describes.

Noise source held at 290 K by an expression
-------------------------------------------

A source resistor with ``dtemp={16.85-temper}`` made no noise at all in this
ngspice, at 27 C as at -40 and 85 C, because ``temper`` is not known when
the instance line is read. The bench's source resistors are now noiseless
and the measurement adds their noise at 290 K. A 6 dB matched pad, run at
-40 and 85 C through the same measurement, gives the noise figure that its
loss and temperature predict (tests/test_noise.py).

CMRR fixture through the bench's bond wires
-------------------------------------------

The first fixture for the CMRR bench terminated its inputs on vss, which the
bench feeds through a 1 nH bond wire. The common-mode drive then saw that
wire and the fixture read 40.29 dB for a known 40 dB. The fixture now refers
its inputs and sources to the global ground, and reads 40.00 dB.

IIP3 gain on the extracted core
-------------------------------

The drawn core carries more wiring capacitance than the schematic's
estimates: 71 fF on each drain, 88 fF on each cascode node and 148 fF on the
auxiliary source, against 30, 20 and 10 fF (``signoff run
signoff/lna_core.toml``, P and N within 1 %). Most of the cascode-node figure
is coupling to the drain across the cascode's own strips. On the extracted
core the IIP3 gain at tt fell to 5.99 dB at code 3 and 6.15 dB at code 4,
under the 6 dB of the specification, while the main pair alone rose from
-5.0 to -3.9 dBm. Lowering Cd made it worse (4.3 dB with a 7.5 um square),
and raising it past 10 um turned the products apart (0.7 dB at 11.5 um). A
lower Lo with a slightly larger Cd brought the cancellation back
(linearizer bench at tt, extracted, code 4, ``signoff sim`` on copies of
commit 388da1f):

.. list-table::
   :header-rows: 1

   * - Cd (um square MIM)
     - Lo (nH)
     - IIP3 gain (dB)
   * - 9.5
     - 12.5
     - 6.15
   * - 9.75
     - 12.25
     - 6.37
   * - 10
     - 12
     - 6.63
   * - 10.25
     - 11.75
     - 6.91
   * - 10.25
     - 11.5
     - 6.98
   * - 10.5
     - 11.25
     - 6.72

Cd of 10.25 um and Lo of 11.5 nH are kept, with code 4 at tt. The trim
search on the extracted core then gives the table's codes a loss of 0, 0,
0.32, 0.95 and 0.88 dB at the five process corners (trim bench at commit
35b64db), so the conflict between the trim code and S21 at ff with passives
high no longer misses a row: code 2 is kept there and S21 at ffhi_hot is
10.33 dB.

Planted circuit fault hidden by the drawn core
----------------------------------------------

The planted fault that crosses the auxiliary drains was a patch on the core's
schematic. Once the models configuration simulates the extracted core, the
schematic is no longer simulated, so the patch would change nothing that a
row sees. The fault now crosses the drains in the schematic and in the
layout alike, as a designer who carried the slip through both views would.
LVS then matches, and only the linearizer row can catch it.

Input match margin
------------------

Centring the match (Cb 3.9 pF, Lg 12.85 nH, Ls 1.3 nH) brought the worst S11
from -7.55 to -8.83 dB (ff with passives high, 85 C, 1.62 V, schematic), so
every corner and crossing meets -8 dB, but not with 1 dB of margin. The cap
corner moves the resonance by about 5 %, and at ff with high passives the
real part of the input is only 69 ohm. A 20 pF Cb reaches -9.0 dB everywhere,
but the gate then settles through the 40 kohm gate resistors in about 4 us,
and the function bench would have to run for 5 us (about 4 minutes a corner).
A smaller gate resistor would cost noise figure and was not tried. Ls above
1.3 nH takes the IM3 slope at tt under 2.5.

Behavioural core five decibels pessimistic
-------------------------------------------

The first fit of the Verilog-A core gave an IIP3 of -2.48 dBm at tt against
+2.99 dBm on the transistors (model bench on the extracted core, run folder
of 15:00 UTC on 2026-12-23, before commit 80618d8). Two causes were found by
comparing the 2.1 GHz admittance matrix of the model with that of the
extracted core. The law was written from the body, so its source conductance
was n times its gm (28.6 mS where the transistors give 21.4 mS), which
changed the degeneration of M1 and of the cascodes. The law now works from
the source with its own linear body term, and the DC sweeps move each source
by 0.1 V so that term can be fitted. The capacitances were reciprocal
branches averaged from the matrix, which put a negative 1 pF on the auxiliary
source node and lost the 68 fF that carries the drain swing into the cascode
node (Cdg of M2 and M3 is not Cgd). The model now keeps the capacitance
matrix itself, a linear charge on each node. With both changes the tt
difference fell to -0.13 dB.

Behavioural core lost at ff_hot
-------------------------------

At ff_hot the auxiliary source sits at 0.73 V, above the mirror sweeps,
which then ended at 0.6 V, and the model read the auxiliary tail 5 % high.
The mirrors are now fitted within 0.2 V of their bias and at output voltages
within 0.15 V of their own, with the sweep at the bias counted four times.
That moved the ff_hot difference only from -1.27 to -1.17 dB. Its main part
is the main path itself: with the auxiliary tail off the model reads the lower
product 0.8 dB low at ff_hot, where M3's output conductance at its bias is
3.5 mS and couples the drain swing into the cascode node. Drain sweeps of M2
and M3 added to the fit improved ff_hot to -1.05 dB, but took tt to -0.80 dB,
drove the cascode's lambda negative and left the transient unable to start
(timestep too small) with a fit from the same data rounded differently. They
were taken out, lambda is bounded at zero, and ff_hot stays the corner with
the least margin (-1.17 dB against the 1.5 dB limit).

Cascodes near triode in the behavioural core
--------------------------------------------

After the core was redrawn, the model bench read IIP3 2.32 dB high at ff_hot
(+2.27 against -0.05 dBm, ``signoff run signoff/apd_lna.toml`` at 6a80eda),
with the upper product 4.6 dB better than on the transistors. The error stayed
with the auxiliary tail off and grew with the main current, so the main path
was at fault. Each group of the model's devices was then replaced by
transistors, with their capacitance taken out of the matrix. A transistor
tail mirror or main pair moved the model's IIP3 by less than 0.15 dB, but
transistor cascodes brought it to +0.22 dBm. The old cascode law in the
extracted core gave +1.97 dBm.

At ff_hot M3 has 0.55 V of VDS, and the -25 dBm drain swing takes it down to
0.24 V. There its gate-drain charge rises, and the drain's capacitance goes
from 203 fF at the bias to 228 fF with the drain 0.35 V lower and the cascode
node held. Its output
conductance also turns up steeply near 0.2 V, to 11.7 mS with the drain 0.4 V
lower and the cascode node following, where the old law gave 8.0 mS. The law's
threshold is fitted high (0.69 V) to follow the gate sweeps, so its knee sat
too low. The model now has three more parts, which the bench fits at every
corner:

- kappa divides VDS in each law's reverse term, so the knee is placed by the
  drain sweeps rather than by the threshold.
- vclm makes channel-length modulation grow as the log of VDS. The old linear
  term bent each cascode's drain current twice as much as the transistors do.
- Each cascode has a charge on its drain, its gate and the cascode node. The
  bench takes the drain column at 2.1 GHz with the drain moved up to 0.45 V
  either way at three cascode-node offsets, and fits each row with a linear
  term and a logistic step in V(dp) - alpha V(cp) - (1 - alpha) V(vcas). At
  ff_hot alpha is 0.59 and the largest error 2.7 fF.

In the extracted core with only the cascodes behavioural, the charge brought
IIP3 from 1.97 to 0.90 dBm, and with the new law it is 0.68 dBm while the
lower product moved from 2.53 to 3.79 dBm (3.51 on the transistors). A local
polynomial fit of the cascode's DC current gave 0.29 dBm, so most of what is
left is the law's drain dependence. The model bench, run at the five corners
on the code of this entry, then gave these differences:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (dB)
     - Now (dB)
   * - tt
     - -0.91
     - 0.20
   * - ss_hot
     - 0.38
     - 0.08
   * - ss_cold
     - 0.12
     - 0.02
   * - ff_hot
     - 2.32
     - 0.92
   * - ff_cold
     - 0.00
     - 0.47

Note that vclm lands on its 50 mV floor at most corners and the main mirror's
lambda on its ceiling of 10 at four, so the parameters are not device
physics. The op of the model deck at ff_hot now prints a singular-matrix
warning on cp before gmin stepping finds it. The level sweeps on the
behavioural core were recorded before this change.

M1 drain path over its budget
-----------------------------

The redrawn core's estimate of the M1 drain path (M1 drains to the M3 sources)
was 5.38 and 5.40 ohm, against the 5 ohm budget. The M1 strips and their
diffusion contacts take 2.5 ohm of it, and the link from the M3 row landed on
the 0.58 um drain bus of the M1 row, beside the row's end, through a single
row of ten via2 cuts. Each link now lands on a met2 pad that fills the M1
row's bus span beside the row. The pad holds 60 via2 cuts and widens the bus
between the link and the row, which brings the path to 4.76 and 4.78 ohm.

Auxiliary tail copy lost with narrow M2 fingers
-----------------------------------------------

Redrawing M2 as 12 fingers of 2.5 um took the aux_copy row of the drawn core
from 9.91 to 11.59 % at ss_cold and 1.62 V (``signoff run
signoff/lna_core.toml``), because the auxiliary tail's VDS fell from 118.8 to
102.9 mV. The extracted core simulates each finger as a device of its own
width, and narrow lvt fingers need more VGS. In a one-device deck at ss_cold,
one finger at L = 0.15 um, 6.45 uA/um, 1.5 V of VDS and 0.11 V on its source
needs 683.2 mV at 2.5 um, 673.2 mV at 3.75 um and 667.2 mV at 5 um. Note that
the schematic's single instance (w = 30, nf = 8) needs about 11 mV less than
its extracted fingers, so a schematic run reads the tail's VDS high.

M2 is now 8 fingers of 3.75 um. Fingers of 5 um are not an option, because
their poly alone would put the M2 gate at 22.3 ohm against its 20 ohm budget.
Even at 3.75 um the fingers take 12.6 ohm, so the M2 row draws four rows of
poly contacts on bars that reach over wide source strips, sits the bars
0.15 um from the diffusion, and feeds them from 1 um gate tracks through
2 um taps (18.6 ohm in all). The tail now keeps 112.3 mV and the row reads 10.50 %, so
it is still missed at ss_cold and 1.62 V. Every other corner and supply stays
under 4.2 %.

Other changes were run on copies of this core, with M2 as now (``signoff run
signoff/lna_core.toml --only spec,lvs``). M3 drawn as 40 fingers of 7 um gave
117.2 mV and 10.05 %, and 28 fingers of 10 um gave 117.8 mV and 9.998 %, with
the M1 drain path over its budget in both. An auxiliary mirror 1.5 um long
instead of 2 um made the row worse (10.70 %). A lasting fix needs a lower VGS
on M2 or M3, or a wider auxiliary mirror. Each of these moves the cascode
node's swing or the auxiliary source's capacitance, on which the IM3
cancellation depends.

The retune that followed (Linearizer lost on the redrawn core) halved the
DAC's unit and moved the tt code to 3, so the auxiliary reference at tt fell
from 108 to 72 uA. The mirror bench now feeds both references at their tt
values, 72 uA into iaux and the constant-gm cell's 123 uA into imain (it was
100 uA), and the row reads 9.73 % at ss_cold and 1.62 V (``signoff run
signoff/lna_core.toml`` in .ci/run at commit c133bad). Its margin is 0.27 %.

Constant-gm layout broken by the core's redraw
-----------------------------------------------

The constant-gm layout script imported its strap, track and trunk widths from
the core's script. The redrawn core dropped two of those names and widened its
gate track, so ``make layout`` stopped at the import. The constant-gm script
now keeps its own strap (0.26 um), track (0.42 um) and trunk (0.50 um) widths
and imports only the kit's layers and rule values from the core's script.

Common-mode input resistance with the port resistors
----------------------------------------------------

Adding the wiring estimates at the core's ports (11 ohm on each gate, 2 ohm on
each source, 1.3 ohm on each drain) took the common-mode input resistance
negative near 143 to 148 MHz at ss_cold and ffhi_cold (mu -0.3 to -1.6), in
sparam runs at 400 points a decade. The bench's own sweep of 40 points a
decade stepped over most of the dip. The gate and source resistors add loss
in series with the tail's source-follower loop and move its low-frequency
resonance against the tail damping network. A lower damping resistor made it
worse, and more source inductance cured it at a cost of 1 to 2 dB of S21. The
damping capacitor is now a 210 um square MIM instead of 170 um, which holds
cm_rin_open at 3.7 ohm or more and cm_mu at 1.004 or more at every corner and
crossing.

Linearizer lost on the redrawn core
-----------------------------------

With the redrawn core, the port resistors and 19 % more main current, the
IIP3 gain at tt fell to 0.68 dB at the table's code 4 (linearizer bench at
tt, ``signoff sim`` at commit 9297e48). The trim bench's search there gave
-1.79 dBm with the auxiliary tail off, +2.99 dBm at code 1 and +3.62 dBm at
code 7, with the tone gain falling from 13.0 to 9.9 dB across the codes. The
main pair alone had become 2.8 dB more linear (more current, the narrower M1
fingers' model bin), so the auxiliary pair needed about a quarter of its
former current, and the DAC's 49 uA unit was too coarse for it. Runs on
copies of the twotone deck with an ideal auxiliary reference at tt put the
best reference near 45 uA, with +3.1 dBm (4.9 dB of gain) as the best IIP3,
limited by the upper product.

The drain tank then set the balance of the two products. A smaller drain MIM
moved the upper product's notch towards the lower one's, and less coupling of
Ld raised the lower product (ideal reference, tt):

.. list-table::
   :header-rows: 1

   * - Cd (um square MIM)
     - Ld coupling
     - Best reference (uA)
     - IIP3 on (dBm)
     - IIP3 gain (dB)
   * - 10.25
     - 0.9
     - 40
     - +3.09
     - 4.87
   * - 9.5
     - 0.9
     - 60
     - +3.98
     - 5.73
   * - 9
     - 0.9
     - 75
     - +4.00
     - 5.75
   * - 9
     - 0.8
     - 73.5
     - +4.66
     - 6.50
   * - 9
     - 0.7
     - 73.5
     - +4.76
     - 6.58

Cd is now a 9 um square and Ld is coupled at 0.8. Each DAC unit is half as
wide (24 uA at tt), so code 3 sits at the tt optimum, and the trim search
(trim bench of ``signoff run`` at commit 6a80eda, both configurations) gives codes 3, 6, 1, 3
and 2 as the best of the five process corners. A larger Lo or Cd raises S21
by 0.3 to 0.4 dB per step, but every such tank put the tt optimum between two
codes and left the gain at 5.8 to 6.2 dB.

More main current for S21 at ss
-------------------------------

With the new table, S21 at ss_hot was 10.13 dB at code 5, under the 10.5 dB
aimed for at every corner. Each code above 3 costs about 0.2 dB of S21 there,
because the auxiliary pair's linear transconductance subtracts from the main
pair's current at the drain. A main current 12 % higher (an ideal main
reference of 137.6 uA on a copy) added 0.28 dB at ss_hot, but it made the main
pair alone more linear at tt (-0.77 dBm) and left 5.91 dB of IIP3 gain at the
best code, under the 6 dB of the specification. The main current was kept.
ss with passives high takes code 4, 0.45 dB under its best code, and S21 at
ss_hot is 10.34 dB, 0.16 dB short of the 10.5 dB aim and 0.34 dB over the
specification's 10 dB.

Main tail mirror over mismatch
------------------------------

The 30 fixed-seed samples of the bias bench at tt, run again on copies with an
ammeter in imain (the decks of .ci/run at commit c133bad), give a main
reference spread of 2.42 % and a main tail spread of 2.77 %, and the tail's
copy of its reference spreads 1.64 % (mean ratio 40.6). That is over the
1.5 % aimed for each mirror, although the tail's total spread holds the
main_tail_spread row (3.5 % in the CI run, limit 5 %). The reference device
XMMR is 8 by 0.5 um in two fingers, and its threshold mismatch sets most of the
error. A larger XMMR at the same ratio would need a tail device twice as wide,
or both devices longer at the cost of the tail's headroom at ff_hot, where the
tail sits at 0.46 V with 8.3 mA. Neither was drawn. The PMOS mirror of the
constant-gm cell was not measured apart from the cell.

