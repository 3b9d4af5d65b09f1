tflna gain_drawn: Sdd21 at ccode 8 with the extracted core
* ============================================================================
* gain_drawn.sp  whole-circuit gain around the drawn core
* ============================================================================

* ---------------------------------------------------------------- blocks
* The core comes from its extraction. The blocks around it are not drawn, so
* their schematics are read here.
.include models/coil.spice
.include cells/lshift.spice
.include cells/bias.spice
.include cells/lna_in.spice
.include cells/lna_out.spice
.include cells/cml2cmos.spice
.include cells/div16.spice
.include cells/tflna.spice

* ---------------------------------------------------------------- supplies and codes
Vdd    vdd   0     {vdd}
Vddd   vddd  0     {vddd}
Bref   iref  0     I = iref27*(temper+273.15)/300.15
Rref   iref  0     10meg
Rc0    0     c0    1k
Rc1    0     c1    1k
Rc2    0     c2    1k
Rc3    vddd  c3    1k
Rq0    0     q0    1k
Rq1    0     q1    1k
Rq2    0     q2    1k
Rq3    vddd  q3    1k
Rtest  0     test  1k

Xdut   inp inn outp outn c0 c1 c2 c3 q0 q1 q2 q3 test iref fdiv vdd vddd 0 tflna
Cfdiv  fdiv  0     50f

* ---------------------------------------------------------------- ports
* A differential drive of one volt a side behind 50 ohm gives Sdd21 as the
* difference of the two output port voltages.
V1     s1    0     dc 0 ac 1
V2     s2    0     dc 0 ac 1 180
R1     s1    p1    50
R2     s2    p2    50
R3     0     p3    50
R4     0     p4    50
C1     p1    inp   10n
C2     p2    inn   10n
C3     p3    outp  10n
C4     p4    outn  10n

.nodeset v(xdut.tp)=1.2 v(xdut.tn)=1.2 v(xdut.vref_in)=0.8 v(xdut.vref_out)=0.8
.nodeset v(outp)=1.07 v(outn)=1.07
.options itl1=100

.control
ac lin 401 1.3e9 2.1e9
let gain_db = db(v(p3) - v(p4))
meas ac sdd21_db max gain_db
meas ac f0_hz max_at gain_db
let f0_ghz = f0_hz / 1e9
print sdd21_db f0_ghz
.endc
.end
