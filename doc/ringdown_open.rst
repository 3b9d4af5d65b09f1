Ringdown with the RF input open
===============================

1 Design
--------

When test falls, the oscillation must die out on its own. With the RF input
at 50 ohm the locked ringdown row holds this in CI. A one-pin tester leaves
the RF input open, where lna_in loads the tank least, so the same ringdown
is run with 1 Tohm a side on the input (benches/ring_open.sp, own row
ringdown_open, at least 20 dB from 5 to 55 ns after the fall). The bench
holds test until the envelope has settled, and the post counts only the
oscillating part of the tank voltage, so the slow tail that the tank
relaxes through once it has stopped does not read as swing. The eight runs
do not fit CI's time, so they are made by ``make ring-open``.

2 Results
---------

The table below gives the run of ``make ring-open`` at commit b7925ff, on
the extracted core at Q code 15. The decay is floored where the tank falls
under 1 nV.

.. list-table:: Ringdown with the RF input open.
   :header-rows: 1

   * - Corner
     - ccode
     - Held (mV, differential)
     - Released at (ns)
     - Decay (dB)
   * - tt
     - 0
     - 340.6
     - 61.0
     - 69.3
   * - tt
     - 15
     - 328.8
     - 81.0
     - 123.5
   * - slow_cold
     - 0
     - 293.6
     - 71.0
     - 123.6
   * - slow_cold
     - 15
     - 240.6
     - 151.0
     - 145.6
   * - fast_hot
     - 0
     - 370.9
     - 51.0
     - 33.8
   * - fast_hot
     - 15
     - 395.3
     - 51.0
     - 103.3
   * - slow_hot
     - 0
     - 255.9
     - 91.0
     - 115.4
   * - slow_hot
     - 15
     - no figure
     - 301.1
     - no figure

The row is met wherever the test mode holds an oscillation. At slow_hot,
ccode 15 the tank held 0.7 mV when test fell at the 300 ns limit, which is
the failure of the test mode when beta is low (tflna:spec:settle in the
pending list), so there was nothing to ring down. fast_hot, ccode 0 falls
least, 33.8 dB.
