tflna ring: oscillation dies after the test pin falls, Q code 15
* ============================================================================
* ring.sp  ringdown with the RF input at 50 ohm
* ============================================================================
* The RF input sees its 50 ohm source as in use.

.param ccode=0 qcode=15 test=0 edge=2n rsource=50
.include benches/ringdown.spice
.end
