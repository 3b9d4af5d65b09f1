tflna qmax: loaded Q at Q code 15
* ============================================================================
* qmax.sp  loaded Q near 1.8 GHz at the highest Q code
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
  ac lin 321 1.0e9 2.6e9
  wrdata ac_c{$code}_d1.dat v(p1) v(p2) v(p3) v(p4)
end
.endc
.end
