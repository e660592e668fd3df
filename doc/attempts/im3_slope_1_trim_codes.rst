IM3 slope, attempt 1: trim code
===============================

The twotone bench was run with the trim code forced, and the worse product's
IM3 slope from -35 to -25 dBm read against the row's range of 2.5 to 3.5.

First circuit, tt (``signoff sim`` of the twotone bench on copies): the slope
reaches 2.47 to 2.74 only at code 7, where IIP3 is +0.30 dBm and the IIP3
gain 5.3 dB. At codes 3 and 2 IIP3 is +2.75 and +1.02 dBm with slopes of
1.70 and 2.10.

Present circuit, extracted core, reltol 1e-3 and 8 ps (twotone deck of
``signoff run signoff/apd_lna.toml`` at commit 6a80eda, run again on copies
with the code forced):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - IIP3 (dBm)
     - IM3 slope
   * - tt
     - 2
     - +3.48
     - 3.09
   * - tt
     - 3 (table)
     - +4.56
     - 2.33
   * - tt
     - 4
     - +3.32
     - 2.47
   * - tt
     - 5
     - +2.35
     - 2.60
   * - ff_cold
     - 0
     - -2.39
     - 3.04
   * - ff_cold
     - 1 (table)
     - -0.00
     - 1.35
   * - ff_cold
     - 2
     - -0.67
     - 2.00
   * - ff_cold
     - 3
     - -2.93
     - 2.34

Why it failed: the slope is in range only at codes where the auxiliary pair
cancels less at -25 dBm. At tt, code 2 puts the slope in range with 5.3 dB of
IIP3 gain, under the 6 dB of the specification, and at ff_cold only the
auxiliary tail off does.
