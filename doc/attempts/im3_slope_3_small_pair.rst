IM3 slope, attempt 3: a 60 um auxiliary pair
============================================

A narrower auxiliary pair (60 um) was tried on the first circuit at codes 2
to 7, twotone bench at tt (``signoff sim`` on copies of the first circuit), so
that the pair stays nearer weak inversion, where its third-order term falls
fastest with level.

Result: IIP3 +1.09 dBm at code 2 with slopes of 0.99 and 1.91 for the two
products. The slope is in range from code 6 up, where IIP3 is -5.4 dBm or
lower, below the figure with the auxiliary tail off.

Why it failed: as in attempts 1 and 2, the slope came into range only where
the auxiliary pair no longer cancelled at -25 dBm.
