tflna ring_open: ringdown with the RF input open, Q code 15
* ============================================================================
* ring_open.sp  ringdown with the RF input open
* ============================================================================
* The open input is 1 Tohm a side, as on a one-pin tester. lna_in then loads
* the tank less, and still Q code 15 must hold no oscillation on its own: at
* fast_hot, ccode 0 the held 367 mV fell to 30 uV within 3 ns of the fall
* (design review, finding V6).

.param ccode=0 qcode=15 test=0 edge=2n rsource=1e12
.include benches/ringdown.spice
.end
