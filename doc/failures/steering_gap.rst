DAC copy drains lifted at the test edge
=======================================

**Seen.** In the test-mode transient at slow_cold, the test branch's drain
rose to 1.064 V of 1.08 V about 1 ns after test rose, and the fixed branch's
drain to 0.973 V, so the copies lost their saturation for a few nanoseconds
(chain without the readout, 250 ns at a 20 ps step).

**Cause.** Each branch's two steering switches were driven from one edge
through one inverter, so the dump switch opened before the switch into vbq
closed. For that gap the copy's drain had nowhere to go.

**Fix.** Every steering gate now falls fast and rises slowly (a 2 to 4 um
pull-down against a 0.5 to 1 um pull-up), and the dump switches of the test
and limiter branches take a second, delayed inverse of test. A PMOS switch
therefore always closes before its partner opens. The least copy voltage over
the same record became 0.104 V at slow_cold ccode 8. The osc bench prints it
over the whole record, start-up included, and the dac_headroom_test row
holds it.
