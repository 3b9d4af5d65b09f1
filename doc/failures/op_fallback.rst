Operating point falls back to a transient one
=============================================

**Seen.** The first AC run of the whole chain at tt printed "gmin stepping
failed" and "source stepping failed", then took a transient operating point.
The port DC blocks (10 nF) were left uncharged and ``outp`` read 0.64 V
instead of 1.13 V. A later attempt stopped with "Transient op failed,
timestep too small" and NaN on every node after the HBT model's temperature
limiter received NaN.

**Cause.** Many high-impedance bias nodes (base feeds of 0.1 to 1.4 Mohm,
bank nodes on 100 kohm) and the thermal nodes of the self-heating npn13G2
start from zero, and Newton iteration diverges before it reaches them.

**Fix.** Every bench includes ``benches/fixture.spice``, which sets nodesets
on the tank, the stage references, the pair reference and the outputs, and
raises ``itl1`` to 500. The operating point then converges directly at tt.

**Later.** On the extracted core plain Newton no longer converges within the
500 iterations, and every operating point ends in dynamic gmin stepping
(gain bench at tt, commit 774e774: 821 iterations in all). With ``itl1`` at
100 the same point takes 421 iterations and gives the same tank voltage to ten
digits. The gain bench then gives 14.248 dB at tt as with 500, and at
slow_cold, fast_hot and slow_hot the design review's figures on the same
extraction to their two decimals (``signoff sim signoff/tflna.toml gain``
at each corner, commit 774e774 with the change). The fixture now sets 100.
Dynamic gmin stepping in factors of three (``gminfactor=3``) took 258
iterations at tt where ten took 421, to the same tank voltage. The mm bench
at slow_hot then gave the same rejection for each of the 30 samples, in 152
instead of 268 CPU-seconds (``signoff sim signoff/tflna.toml mm --corner
slow_hot`` on the tree of commit 4c12990 with and without the option, on a
machine shared with other jobs).
