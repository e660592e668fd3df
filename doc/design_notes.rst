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

Cancellation holds at the test level only
-----------------------------------------

The level sweep (``make sweep`` at commit 07e8bf3) shows that the IIP3 gain
of 7.8 dB is reached at -25 dBm a tone only. It is 1.9 dB at -45 dBm, 2.3 dB
at -35 dBm and 2.1 dB at -20 dBm, while the main pair alone stays near
-5 dBm from -45 to -20 dBm. At small signal the auxiliary pair's third-order
term is only about a fifth of what cancellation needs, and its IM3 grows
faster than the cube of the level up to -25 dBm, where it meets the main
IM3. The worse product's IM3 slope from -35 to -25 dBm is therefore 1.70 at
tt, against 2.5 to 3.5 in the project's row. Three attempts at a design that
meets both that row and the IIP3 gain of the specification, each a
``signoff sim`` of the twotone bench at tt on a copy:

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

In every case the slope is in range only where the auxiliary pair no longer
cancels at -25 dBm. The row stays open with its best figure, 1.70 at tt.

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

At tt the best current at -40 and 85 C is 0.71 and 1.7 times its 27 C value.
The PTAT cell gives 0.85 and 1.13, so its law is not within the 15 % that the
design review asks for, and a steeper law has not been tried yet. With the
table's code the trim bench reads IIP3
of 0.89 and 2.73 dBm at -40 and 85 C at tt, -1.85 and 0.64 dBm at ss and
-2.50 and 1.46 dBm at ff (``signoff run`` at commit 07e8bf3), so the iip3 row
holds at every corner, the worst being -4.44 dBm at ss_cold.
