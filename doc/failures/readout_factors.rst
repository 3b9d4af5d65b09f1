Host correction set from simulator error
========================================

**Seen.** The first host correction factors (1.005, 1.000 and 0.998 for
ccode 0 to 4, 5 to 10 and 11 to 15) held the readout_error row, but the
test frequency that they corrected read 0.5 % below f0 at ccode 0 in the osc
bench, while a 5 ps run of the same deck at tt put it 0.04 % above.

**Cause.** The trapezoidal rule advances a sine by 2 atan(ωh/2) a step
instead of ωh, so a simulated LC tank runs slow by about (ωh)²/12. With the
benches' 20 ps step this is 0.6 % at 2.2 GHz and 0.24 % at 1.34 GHz. The
normal-mode f0 was also read on the 5 MHz grid of the AC sweep, up to 0.2 %
off. Both errors went into the factors, which then described the simulator
rather than the circuit.

**Fix.** The osc post solves for the frequency whose trapezoidal steps give
the measured phase over the periods it reads, and takes f0 from the
interpolated AC peak. A 20 ps and a 5 ps run at tt agree within 0.003 %
after the correction. scripts/readout_factors.py sets the factors again
(0.999, 0.997 and 0.995) from the corrected records, which leaves at most
0.29 % of error at the three corners (datasheet, section 7.2).
