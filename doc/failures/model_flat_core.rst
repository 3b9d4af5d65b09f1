Model bench on the extracted core
=================================

**Seen.** Once the core was simulated from its reduced extraction, the
model and logic benches stopped at their first block deck with "unknown
subckt: ... capbank". A first repair that kept the whole core as one block
stopped at every operating point with "singular matrix" on an extraction
net one level too high, and the tank currents it echoed were nonsense.

**Cause.** The benches cut cells/core.spice into a bank block (capbank)
and a pair block (qpair, qdac) and read the pair's current from its
devices by hierarchical name. The extraction holds the core as one flat
subcircuit with renumbered devices and no capbank, qpair or qdac. In the
first repair the block's own subcircuit was named core as well, so it
replaced the extracted core and instantiated itself.

**Fix.** The core is one block (charac/blocks.py), named core_part around
the extracted core. The pair's current is the DC current into the tank
ports, the pair's line comes from the Q codes at ccode 8, and the bank is
the core less that line at each ccode (charac/params.py). In test mode the
limiter's collector current is taken off the port current, from the
transistors whose base sits on the limiter's net in the corner's netlist.

**Seen next.** At slow_cold the core's block deck stopped on "singular
matrix" at a node inside the limiter's divider. The operating points
themselves converged and gave smooth tank currents over the codes.

**Cause.** The extraction splits the base feeds and the limiter's divider
into chains of rppd pieces. The first plain Newton pass of an operating
point failed there at some codes, and from a start with only vbq set,
dynamic gmin stepping failed too before source stepping found the point.
Every core point needed gmin stepping at every corner, tt included.

**Fix.** The core's block decks set the pair's and the reference's bases
to 0.8 V as a start and skip the plain Newton pass (``.options
noopiter``). Both give the same tank currents as before, to the printed
digits, at slow_cold ccode 5 and 7.

**Seen then.** At fast_hot the same decks met "singular matrix" inside
gmin stepping at nearly every point, on the inner nodes of the two
npn13G2 dummies that the extraction keeps with every terminal on vss and
of the limiter, which carries no current in normal mode. Every stepping
completed and the points were sound. Skipping the plain Newton pass made
no difference, a 1 Tohm shunt on every node did not help, source stepping
alone failed, and ending gmin stepping at 10 pS only moved the warnings
to other points.

**Fix.** charac/spice.py voided a run on any singular-matrix line, where
signoff voids none. A singular matrix now voids a run only when no gmin
or source stepping completes after it, so an operating point that ngspice
could not reach still stops the bench.

**Check.** On the core's schematic at tt (``--schematic``), the whole-core
characterisation and the earlier bank and pair blocks give a model_match
figure of 0.059 and 0.061 dB, an IIP3 of -15.99 and -15.94 dBm, and model
test frequencies within 0.07 % of each other at every ccode.
