tflna qstep: Q code step while a tone runs through the whole chain
* ============================================================================
* qstep.sp  Q code step and return under a tone
* ============================================================================
* The fixture's Q code sources are DC, so its lines are copied here with a
* PWL on q0 to q3. Keep them in step with benches/fixture.spice.
*
* Each Q source holds the bits of qto as its DC value and steps from qfrom
* in transient. The first AC run alters the DC values to qfrom and gives f0,
* the second puts qto back, and the transient starts from the PWL's value at
* time zero, which is qfrom.

.param ccode=8 qfrom=8 qto=15 test=0
.param tone=1m step=60n back=220n stop=380n edge=100p
.func bit(code, weight) {vddd*(floor(code/weight)-2*floor(code/(2*weight)))}

* ---------------------------------------------------------------- control copies
.csparam tone={tone}
.csparam step={step}
.csparam back={back}
.csparam stop={stop}
.csparam from0={bit(qfrom, 1)}
.csparam from1={bit(qfrom, 2)}
.csparam from2={bit(qfrom, 4)}
.csparam from3={bit(qfrom, 8)}
.csparam to0={bit(qto, 1)}
.csparam to1={bit(qto, 2)}
.csparam to2={bit(qto, 4)}
.csparam to3={bit(qto, 8)}

* ---------------------------------------------------------------- supplies
Vdd    vdd   0     {vdd}
Vddd   vddd  0     {vddd}

* ---------------------------------------------------------------- reference
Bref   iref  0     I = iref27*(temper+273.15)/300.15
Rref   iref  0     10meg

* ---------------------------------------------------------------- codes
Vc0    c0s   0     {bit(ccode, 1)}
Vc1    c1s   0     {bit(ccode, 2)}
Vc2    c2s   0     {bit(ccode, 4)}
Vc3    c3s   0     {bit(ccode, 8)}
Vq0    q0s   0     dc {bit(qto, 1)} pwl(0 {bit(qfrom, 1)} {step} {bit(qfrom, 1)} {step+edge} {bit(qto, 1)} {back} {bit(qto, 1)} {back+edge} {bit(qfrom, 1)})
Vq1    q1s   0     dc {bit(qto, 2)} pwl(0 {bit(qfrom, 2)} {step} {bit(qfrom, 2)} {step+edge} {bit(qto, 2)} {back} {bit(qto, 2)} {back+edge} {bit(qfrom, 2)})
Vq2    q2s   0     dc {bit(qto, 4)} pwl(0 {bit(qfrom, 4)} {step} {bit(qfrom, 4)} {step+edge} {bit(qto, 4)} {back} {bit(qto, 4)} {back+edge} {bit(qfrom, 4)})
Vq3    q3s   0     dc {bit(qto, 8)} pwl(0 {bit(qfrom, 8)} {step} {bit(qfrom, 8)} {step+edge} {bit(qto, 8)} {back} {bit(qto, 8)} {back+edge} {bit(qfrom, 8)})
Vtest  tests 0     {vddd*test}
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
.nodeset v(xdut.tp)=1.2 v(xdut.tn)=1.2 v(xdut.vref_in)=0.8 v(xdut.vref_out)=0.8
.nodeset v(xdut.xcore.vbq)=0.8 v(outp)=1.07 v(outn)=1.07
.options itl1=100

* ---------------------------------------------------------------- source and load
* 2 mV differential, as in the recover bench, so the settled tone gives the
* small-signal gain.
Vsp    sp    0     dc 0 ac 0.5  sin(0  {tone} 1.6e9)
Vsn    sn    0     dc 0 ac -0.5 sin(0 {-tone} 1.6e9)
Rsp    sp    xp    50
Rsn    sn    xn    50
Cip    xp    inp   10n
Cin    xn    inn   10n
Cop    outp  lp    10n
Con    outn  ln    10n
Rlp    lp    0     50
Rln    ln    0     50

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- f0 and gain at qfrom
alter @vq0[dc] = from0
alter @vq1[dc] = from1
alter @vq2[dc] = from2
alter @vq3[dc] = from3
ac lin 321 1.0e9 2.6e9
let gain = abs(v(lp)-v(ln))
let top = vecmax(gain)
meas ac f0 when gain=top*0.999999 rise=1
meas ac gain_from find gain at=f0
set tonefreq = "$&f0"
set gainfrom = "$&gain_from"

* ---------------------------------------------------------------- gain at qto
alter @vq0[dc] = to0
alter @vq1[dc] = to1
alter @vq2[dc] = to2
alter @vq3[dc] = to3
ac lin 321 1.0e9 2.6e9
let gain = abs(v(lp)-v(ln))
meas ac gain_to find gain at=$tonefreq
set gainto = "$&gain_to"

* ---------------------------------------------------------------- set-up for the post
echo "f0 $tonefreq" > qstep.txt
echo "tone $&tone" >> qstep.txt
echo "step $&step" >> qstep.txt
echo "back $&back" >> qstep.txt
echo "gain_from $gainfrom" >> qstep.txt
echo "gain_to $gainto" >> qstep.txt

* ---------------------------------------------------------------- step and return
* The DC values go back to qfrom, although the transient starts from the
* PWL, so that no operating point is ever taken at qto by mistake.
alter @vq0[dc] = from0
alter @vq1[dc] = from1
alter @vq2[dc] = from2
alter @vq3[dc] = from3
alter @vsp[sin] = [ 0 $&tone $tonefreq ]
alter @vsn[sin] = [ 0 -$&tone $tonefreq ]

* Emitter resistors of one stage are all alike, so the sum of their drops
* follows the stage current. lna_in's emitters meet at es.
save v(lp) v(ln) v(xdut.tp) v(xdut.tn)
+    v(iref) v(xdut.xbias.dn) v(xdut.gdac) v(xdut.vref_in) v(xdut.vref_out)
+    v(xdut.xin.es)
+    v(xdut.xin.ep1) v(xdut.xin.ep2) v(xdut.xin.ep3) v(xdut.xin.ep4) v(xdut.xin.ep5) v(xdut.xin.ep6)
+    v(xdut.xin.en1) v(xdut.xin.en2) v(xdut.xin.en3) v(xdut.xin.en4) v(xdut.xin.en5) v(xdut.xin.en6)
+    v(xdut.xout.ep1) v(xdut.xout.ep2) v(xdut.xout.ep3) v(xdut.xout.ep4) v(xdut.xout.ep5)
+    v(xdut.xout.ep6) v(xdut.xout.ep7) v(xdut.xout.ep8) v(xdut.xout.ep9)
+    v(xdut.xout.en1) v(xdut.xout.en2) v(xdut.xout.en3) v(xdut.xout.en4) v(xdut.xout.en5)
+    v(xdut.xout.en6) v(xdut.xout.en7) v(xdut.xout.en8) v(xdut.xout.en9)
tran 20p $&stop 0 20p

* ---------------------------------------------------------------- stage currents
let in_emitters = v(xdut.xin.ep1) + v(xdut.xin.ep2) + v(xdut.xin.ep3)
+               + v(xdut.xin.ep4) + v(xdut.xin.ep5) + v(xdut.xin.ep6)
+               + v(xdut.xin.en1) + v(xdut.xin.en2) + v(xdut.xin.en3)
+               + v(xdut.xin.en4) + v(xdut.xin.en5) + v(xdut.xin.en6)
+               - 12 * v(xdut.xin.es)
let out_emitters = v(xdut.xout.ep1) + v(xdut.xout.ep2) + v(xdut.xout.ep3)
+                + v(xdut.xout.ep4) + v(xdut.xout.ep5) + v(xdut.xout.ep6)
+                + v(xdut.xout.ep7) + v(xdut.xout.ep8) + v(xdut.xout.ep9)
+                + v(xdut.xout.en1) + v(xdut.xout.en2) + v(xdut.xout.en3)
+                + v(xdut.xout.en4) + v(xdut.xout.en5) + v(xdut.xout.en6)
+                + v(xdut.xout.en7) + v(xdut.xout.en8) + v(xdut.xout.en9)

wrdata qstep.dat v(lp) v(ln) v(xdut.tp) v(xdut.tn) in_emitters out_emitters
+        v(iref) v(xdut.xbias.dn) v(xdut.gdac) v(xdut.vref_in) v(xdut.vref_out)
.endc
.end
