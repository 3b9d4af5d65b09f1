tflna stab_code: mu of the differential two-port at one capacitor code
* ============================================================================
* stab_code.sp  stability over 0.1 to 10 GHz at one capacitor code
* ============================================================================
* The stab bench sweeps all 16 codes. The mismatch record needs only the code
* nearest the start current, so this copy runs that one.

.param ccode=0 qcode=15 test=0
.include benches/fixture.spice
.include benches/ports.spice
Vtest  tests 0     {vddd*test}

.control
set wr_singlescale
set wr_vecnames
ac dec 200 0.1e9 10e9
wrdata ac_d1.dat v(p1) v(p2) v(p3) v(p4)
alter v1 acmag=0
alter v2 acmag=0
alter v3 acmag=0.5
alter v4 acmag=0.5
ac dec 200 0.1e9 10e9
wrdata ac_d2.dat v(p1) v(p2) v(p3) v(p4)
.endc
.end
