tflna power: supply power in normal mode at Q code 15
* ============================================================================
* power.sp  power from a transient, all supplies
* ============================================================================

.param ccode=8 qcode=15 test=0
.include benches/fixture.spice
.include benches/ports.spice
Vtest  tests 0     {vdd*test}

.control
save v(vdd) v(vddd) i(vdd) i(vddd)
tran 10p 20n
let supply = -(v(vdd)*i(vdd) + v(vddd)*i(vddd))
meas tran average avg supply from=10n to=20n
let power_mw = 1e3*average
print power_mw
.endc
.end
