* ============================================================================
* fixture.spice  supplies, reference, codes and DUT for every bench
* ============================================================================
* A deck sets ccode, qcode and the test level before it includes this file.

* ---------------------------------------------------------------- supplies
Vdd    vdd   0     {vdd}
Vddd   vddd  0     {vddd}

* ---------------------------------------------------------------- reference
* PTAT current sunk from the pin, with a 10 Mohm source impedance beside it.
Bref   iref  0     I = iref27*(temper+273.15)/300.15
Rref   iref  0     10meg

* ---------------------------------------------------------------- codes
Vc0    c0s   0     {vddd*(floor(ccode/1)-2*floor(ccode/2))}
Vc1    c1s   0     {vddd*(floor(ccode/2)-2*floor(ccode/4))}
Vc2    c2s   0     {vddd*(floor(ccode/4)-2*floor(ccode/8))}
Vc3    c3s   0     {vddd*(floor(ccode/8)-2*floor(ccode/16))}
Vq0    q0s   0     {vddd*(floor(qcode/1)-2*floor(qcode/2))}
Vq1    q1s   0     {vddd*(floor(qcode/2)-2*floor(qcode/4))}
Vq2    q2s   0     {vddd*(floor(qcode/4)-2*floor(qcode/8))}
Vq3    q3s   0     {vddd*(floor(qcode/8)-2*floor(qcode/16))}
Rc0    c0s   c0    1k
Rc1    c1s   c1    1k
Rc2    c2s   c2    1k
Rc3    c3s   c3    1k
Rq0    q0s   q0    1k
Rq1    q1s   q1    1k
Rq2    q2s   q2    1k
Rq3    q3s   q3    1k
Rtest  tests test  1k

* ---------------------------------------------------------------- device
.include cells/tflna.spice
Xdut   inp inn outp outn c0 c1 c2 c3 q0 q1 q2 q3 test iref fdiv vdd vddd 0 tflna
Cfdiv  fdiv  0     50f

* ---------------------------------------------------------------- start-up
* Without the nodesets the operating point falls back to a transient one.
* Plain Newton never converges on the extracted core, so it gives up after
* 100 iterations, and gmin stepping in factors of three rather than ten finds
* the same point in about half the iterations.
.nodeset v(xdut.tp)=1.2 v(xdut.tn)=1.2 v(xdut.vref_in)=0.8 v(xdut.vref_out)=0.8
.nodeset v(xdut.xcore.vbq)=0.8 v(outp)=1.07 v(outn)=1.07
.options itl1=100 gminfactor=3

* Every deck keeps the sparse solver. KLU halves a transient's time, but it
* met a singular matrix at operating points that sparse solves (two of the
* 30 slow_hot mismatch samples, and the ring bench at tt on one extraction
* of the core), and it breaks .noise.
