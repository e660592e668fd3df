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

At -25 dBm a tone the auxiliary pair cancels the lower product (1.95 GHz)
deeply but moves the upper one (2.25 GHz) by only 3 to 4 dB at any auxiliary
current (schematic runs with ideal reference currents). The auxiliary
contribution lies about 175 degrees from the main IM3 at the lower product
and only 135 to 150 degrees at the upper one. Tail damping, a coupled source
inductor, the input Q, the cascode size and length, and a resistive drain
load each left this asymmetry in place.
