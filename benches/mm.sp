tflna mm: Scd21 against Sdd21 at f0, one mismatch sample
* ============================================================================
* mm.sp  mode conversion at mid code, before any Q trim
* ============================================================================

.param ccode=8 qcode=8 test=0
.include benches/fixture.spice
.include benches/ports.spice
Vtest  tests 0     {vddd*test}

.control
set wr_singlescale
set wr_vecnames
ac lin 301 1.0e9 2.5e9
wrdata ac_d1.dat v(p1) v(p2) v(p3) v(p4)
.endc
.end
