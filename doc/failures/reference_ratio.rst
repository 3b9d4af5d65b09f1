Stage reference ratio
=====================

**Seen.** The lna_in and lna_out reference diodes were meant to carry a tenth
of one stage instance's current, through a device of the same area and ten
times the emitter resistor. The stage currents came out 2 to 2.6 times the
reference current instead of 10 (lna_out 52 uA an instance for 26 uA in the
reference), in the first operating point at tt.

**Cause.** At equal area a tenth of the current needs a base-emitter voltage
Vt ln 10 (60 mV) lower, which a scaled emitter resistor alone does not give.

**Fix.** The reference emitter resistor drops I Re + Vt ln(M/k), with M = 10
and k the ratio lost to the emitter resistance, ideality and mirror error,
read from the operating point (0.94 for lna_in, 0.70 for lna_out). The
values come from ``sizing/first_cut.py``. Because both the reference current
and the resistor follow the resistor corner, the drop and so the ratio hold
over corners.

**Later change.** lna_in's reference became a 1:1 copy of one instance at
that instance's current (note on the noise figure when hot with slow HBTs),
because its base current, drawn from the diode at a tenth of an instance's
current, took a quarter of that current when hot with wcs HBTs. The Vt ln M
drop now applies to lna_out's reference alone.
