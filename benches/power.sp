tflna power: supply power and DAC headroom in normal mode
* ============================================================================
* power.sp  power from a transient, Q code 15 and ccode 15
* ============================================================================
* ccode 15 steers the most DAC current into the pair, so it gives both the
* highest power and the least headroom across the DAC copies.

.param ccode=15 qcode=15 test=0
.include benches/fixture.spice
.include benches/ports.spice
Vtest  tests 0     {vddd*test}

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- probes
source $ROOT/build/extracted/core_probes.ctl
save v(vddd) i(vdd) i(vddd) $dac

* ---------------------------------------------------------------- power
tran 10p 20n
let supply = -(v(vdd)*i(vdd) + v(vddd)*i(vddd))
meas tran average avg supply from=10n to=20n
let power_mw = 1e3*average
print power_mw
wrdata power_dac.dat $dac
.endc
.end
