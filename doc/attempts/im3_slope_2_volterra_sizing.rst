IM3 slope, attempt 2: small-signal Volterra sizing
==================================================

The first circuit's auxiliary pair and tail were set from the small-signal
Volterra analysis (Volterra sizing of the linearizer): a
288 um auxiliary pair with 0.2 to 1.5 mA of tail, run with the twotone bench
at tt (``signoff sim`` on copies of the first circuit).

Result: IM3 slopes of 1.8 to 2.9, but the pair is overdriven at -25 dBm and
IIP3 falls to -2.9 dBm at the lowest tail current and -12.8 dBm at the
highest.

Why it failed: a pair sized to cancel at small signal is far from its cubic
range at the test level, so the slope could not be brought into range while
IIP3 held the specification's figure and the IIP3 gain.
