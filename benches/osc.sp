tflna osc: test-mode start-up and settling, RF input open
* ============================================================================
* osc.sp  test mode from the pin's edge, RF input open
* ============================================================================
* The open input is 1 Tohm a side, as on a one-pin tester.

.param ccode=8 qcode=0 test=0 edge=2n rsource=1e12
.include benches/testmode.spice
.end
