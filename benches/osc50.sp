tflna osc50: test-mode start-up and settling, 50 ohm source
* ============================================================================
* osc50.sp  test mode from the pin's edge, 50 ohm source a side
* ============================================================================

.param ccode=8 qcode=0 test=0 edge=2n rsource=50
.include benches/testmode.spice
.end
