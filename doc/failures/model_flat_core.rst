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
