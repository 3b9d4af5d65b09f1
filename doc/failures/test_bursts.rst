Test-mode oscillation in bursts
===============================

**Seen.** With the planned pair (0.22 pF coupling, a coupling ratio near
0.9, 128 to 360 kohm base feed) the test-mode oscillation ran in bursts at
tt: the differential swing rose to 1 to 4 V peak to peak, collapsed to
nothing, and rose again every 75 to 100 ns. The divided output never
settles. The ring bench (``signoff sim signoff/tflna.toml ring --corner tt``)
showed it at ccode 0 and 15.

**Cause.** The swing is limited by rectified base current, which pulls the
pair's base bias down through the coupling capacitor and the base feed. That
loop's time constant, (R_B || r_pi)(C_c + C_base), was longer than the tank
envelope's, so the bias lagged the swing and relaxed (squegging). The start
current also rises by about 80 % from ccode 0 to 15, so one fixed test
current overdrove ccode 0, where the envelope is fastest.

**Attempts.** Each was one ring run at tt on a working copy with the change
applied, at ccode 0 and 15, with the RF input open, except the last, whose
input was driven from 50 ohm. Swings are differential amplitudes.

.. list-table:: The attempts are listed below in order.
   :header-rows: 1

   * - Change
     - ccode 0
     - ccode 15
   * - base feed cut to a third (40 kohm)
     - steady, 1.77 V, 2.04 V collector peak, no ringdown
     - steady, 1.58 V, no ringdown
   * - anti-parallel npn clamps across the tank
     - steady, 0.9 V, 1.77 V collector peak, rings down
     - bursts
   * - coupling 50 fF (ratio near 0.72)
     - bursts
     - steady, 0.41 V, rings down
   * - as above, ccode steers the DAC bits in test mode
     - bursts
     - steady, 0.41 V, rings down
   * - coupling 25 fF (ratio near 0.5), DAC unit 1.44 times
     - steady, 0.35 V, rings down
     - does not start
   * - as above, ccode-tracking branches in both modes
     - steady, 0.43 V, 1.41 V collector peak, rings down
     - steady, 0.43 V, 1.41 V collector peak, rings down

**Fix.** The last row is the design. The coupling capacitor is 25 fF, about
equal to the base node's own capacitance, which shortens the bias loop's
time constant below the envelope's. The pair current tracks the tank loss:
ccode adds 1.5 DAC units a step in both modes and 2.25 more in test mode, so
code 15 and the test current sit at similar fractions of the start current
at every ccode. The osc and ring benches cover it, and the ring bench now
fails when no oscillation is held before the test pin falls.
