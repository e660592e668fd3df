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
