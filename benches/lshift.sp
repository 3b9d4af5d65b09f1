tflna lshift: static current and delay of one level shifter
* ============================================================================
* lshift.sp  one vddd to vdd level shifter with its gate load
* ============================================================================
* The pin comes through 1 kohm with a 100 ps edge, as at the top level. The
* load is the test shifter's, the largest: lna_in's two feedback switches and
* its test inverter, with four inverter inputs and 30 fF of wiring for the
* core's test inputs.

Vdd    vdd   0     {vdd}
Vddd   vddd  0     {vddd}
Vpin   pin   0     pwl(0 0 3n 0 3.1n {vddd} 13n {vddd} 13.1n 0)
Rpin   pin   in    1k

Xshift in    out   vddd  vdd   0     lshift

* ---------------------------------------------------------------- load
* The load has its own copy of vdd, so that i(vdd) is the shifter's alone.
Vload  vload 0     {vdd}
XMfp   vload out   vload vload sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.48p as=3.48p pd=25.7u ps=25.7u m=2
XMtp   lt    out   vload vload sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMtn   lt    out   0     0     sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMcp   lc    out   vload vload sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u m=4
XMcn   lc    out   0     0     sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u m=4
XWout  out   0     cparasitic c=30f

.control
set wr_singlescale
save v(in) v(out) i(vdd) v(vdd) v(vddd)
tran 2p 23n
let half_in = v(vddd)[0] / 2
let half_out = v(vdd)[0] / 2
meas tran rise_s trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran fall_s trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1
meas tran high_a avg i(vdd) from=11n to=13n
meas tran low_a  avg i(vdd) from=21n to=23n
let delay_ps = 1e12 * max(rise_s, fall_s)
let static_na = 1e9 * max(abs(high_a), abs(low_a))
print delay_ps static_na
.endc
.end
