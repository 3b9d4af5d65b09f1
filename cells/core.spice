* ============================================================================
* core.spice  resonator core: pair, DAC and capacitor bank
* ============================================================================

.subckt core tp tn gdac c0 c1 c2 c3 q0 q1 q2 q3 test vdd vss
Xpair  tp tn vbq vbl testb vdd vss                                 qpair
Xdac   gdac q0 q1 q2 q3 c0 c1 c2 c3 test testb vbq vbl vdd vss     qdac
Xbank  tp tn c0 c1 c2 c3 vdd vss                                   capbank
.ends core
