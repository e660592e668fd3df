Crossings outside CI
====================

The locked corners pair slow MOS with low supply and fast MOS with high
supply. Before the corners were closed, the shortest bench of each block was
run once at the crossings that the specification's ranges allow. The whole
amplifier is judged by the sparam bench, and the gate bias, the two bias
cells and their start-up by the powerup bench. The core alone has its own
row at 1.62 and 1.98 V at every corner of signoff/lna_core.toml, and the
passive corners against the MOS corners are the corners of
signoff/crossings.toml, which CI runs whole.

Each line is one run at commit 4ccbfe5, extracted core, with the trim code
of the corner's process corner. The limits are the specification's and the
project rows' (S21 at least 10 dB, S11 at most -8 dB, K above 1, common-mode
mu at least 1, open-output common-mode resistance at least 0 ohm, auxiliary
tail VDS at least 100 mV).

.. list-table::
   :header-rows: 1

   * - Run
     - Crossing
     - S21 (dB)
     - S11 (dB)
     - K
     - CM mu
     - CM R open (ohm)
     - Main tail (mA)
     - Aux tail (uA)
     - Aux VDS (mV)
     - Start-up left on (%)
   * - ``signoff sim signoff/apd_lna.toml sparam powerup --corner ff_hot --at vdd=1.62``
     - ff, 85 C, 1.62 V
     - 11.86
     - -8.93
     - 6.06
     - 1.007
     - 11.5
     - 5.15
     - 256
     - 409
     - 9.4e-6
   * - ``signoff sim signoff/apd_lna.toml sparam powerup --corner ss_cold --at vdd=1.98``
     - ss, -40 C, 1.98 V
     - 11.03
     - -10.08
     - 16.3
     - 1.006
     - 7.1
     - 2.87
     - 442
     - 432
     - 9.8e-10
   * - ``signoff sim signoff/apd_lna.toml sparam powerup --corner tt --at temp=85 --at vdd=1.62``
     - tt, 85 C, 1.62 V
     - 10.70
     - -13.73
     - 14.7
     - 1.007
     - 10.2
     - 4.35
     - 854
     - 248
     - 7.0e-6
   * - ``signoff sim signoff/apd_lna.toml sparam powerup --corner tt --at temp=-40``
     - tt, -40 C, 1.8 V
     - 11.01
     - -14.02
     - 15.1
     - 1.007
     - 8.7
     - 3.35
     - 656
     - 342
     - 1.4e-9

Every block works at these crossings and every row holds. The narrowest is
S21 at tt, 85 C and 1.62 V, 0.70 dB over its limit. The sf and fs MOS
corners were not run. Neither configuration defines them.
