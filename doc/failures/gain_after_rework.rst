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

**Fix.** The DAC's fixed branch sets the default code's current, which
trades the gain at slow_cold against the noise figure at fast_hot, because
the pair's shot noise is injected straight into the tank. The trade was run
on copies of the project (``signoff sim signoff/tflna.toml noise`` and
``gain``, schematic, 157 kohm feed):

.. list-table:: Fixed units against gain and noise figure.
   :header-rows: 1

   * - Fixed units
     - Gain at slow_cold
     - NF at tt
     - NF at fast_hot
   * - 11
     - 11.59 dB
     - 6.00 dB
     - 6.60 dB
   * - 15
     - 11.97 dB
     - 6.18 dB
     - 6.83 dB
   * - 19
     - 12.35 dB
     - 6.35 dB
     - 7.07 dB
   * - 23
     - 12.68 dB
     - 6.54 dB
     - 7.31 dB

Raising the limiter's feed from 5 kohm to 1 Mohm left the noise figure
within 0.01 dB, so the limiter is not a noise source. The design keeps 15
fixed units, with the test branch at 66 units so that the test current is
unchanged, and the base feed at 201 kohm, 2 r_pi at the lower code 15
current. That gives 11.74 dB at slow_cold, 14.28 dB at tt and 16.39 dB at
fast_hot, and a noise figure of 6.11 dB at tt and 6.74 dB at fast_hot (same
commands, on the cells as committed with this note). Q code 15 sits near
0.37 to 0.42 of the start current.
