tflna stab: mu of the differential two-port at Q code 15
* ============================================================================
* stab.sp  stability over 0.1 to 10 GHz, every capacitor code
* ============================================================================

.param ccode=0 qcode=15 test=0
.include benches/fixture.spice
.include benches/ports.spice
Vtest  tests 0     {vddd*test}

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam ccode=$code
  reset
  ac dec 200 0.1e9 10e9
  wrdata ac_c{$code}_d1.dat v(p1) v(p2) v(p3) v(p4)
  alter v1 acmag=0
  alter v2 acmag=0
  alter v3 acmag=0.5
  alter v4 acmag=0.5
  ac dec 200 0.1e9 10e9
  wrdata ac_c{$code}_d2.dat v(p1) v(p2) v(p3) v(p4)
  alter v1 acmag=0.5
  alter v2 acmag=0.5
  alter v3 acmag=0
  alter v4 acmag=0
end
.endc
.end
