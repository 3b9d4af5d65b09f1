Gain after the test-mode rework
===============================

**Seen.** With the test mode reworked, peak Sdd21 at ccode 8 and Q code 8
fell from 14.97 to 14.05 dB at tt and to 11.55 dB at slow_cold, where the
extracted bank wiring may still take up to 1.5 dB (``signoff sim
signoff/tflna.toml gain`` at tt and slow_cold, on the schematic).

**Cause.** The Q sweep at ccode 8 put the default Q code at only 0.31 of the
start current and Q code 15 at 0.38, well under the 0.5 that the plan asks of
code 15. The rework adds some loss to the tank in normal mode (the limiter's
5 kohm feed, about 0.2 mS a side, and the switches' junctions). Which part
lowered the loaded Q most was not separated.

**Fix.** The DAC's fixed branch went from 11 to 23 units and the test branch
from 70 to 58, so the test current is unchanged. Q code 15 now sits at 0.47,
0.50 and 0.45 of the start current at ccode 0, 8 and 15 (Q sweep at tt, 1/Q
taken linearly to zero), and the gain is 15.55 dB at tt and 12.68 dB at
slow_cold. mu stayed at 3.84 or more over the 16 codes at fast_hot.
