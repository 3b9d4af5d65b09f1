tflna qsweep: Sdd21 over the 16 Q codes at ccode 8
* ============================================================================
* qsweep.sp  loaded Q and gain against the Q code
* ============================================================================

.param ccode=8 qcode=0 test=0
.include benches/fixture.spice
.include benches/ports.spice
Vtest  tests 0     {vddd*test}

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam qcode=$code
  reset
  ac lin 321 1.0e9 2.6e9
  wrdata ac_q{$code}_d1.dat v(p1) v(p2) v(p3) v(p4)
end
echo "qcodes = 16"
.endc
.end
