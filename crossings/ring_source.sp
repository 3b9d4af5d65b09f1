tflna ring_source: ringdown at Q code 15 with a chosen RF source
* ============================================================================
* ring_source.sp  ringdown from a settled test-mode oscillation
* ============================================================================
* A copy of the ring bench with the RF source resistance as a parameter, so
* the mismatch record can run the input shorted (rsource=1e-3) as well as
* at 50 ohm. Test is released after 150 ns rather than 250 ns to save time
* over the samples. The post still refuses an envelope that has not settled.

.param ccode=0 qcode=15 test=0 edge=2n release=152n rsource=50
.include benches/fixture.spice

* ---------------------------------------------------------------- test pin and kick
Vtest  tests 0     pwl(0 0 {edge} 0 {edge+100p} {vddd} {release} {vddd} {release+100p} 0)
Vkick  kick  0     pwl(0 0 {edge} 0 {edge+100p} 1)
Ckick  kick  xdut.tp 1f

* ---------------------------------------------------------------- source and load
Cip    inp   xp    10n
Cin    inn   xn    10n
Rsp    xp    0     {rsource}
Rsn    xn    0     {rsource}
Cop    outp  lp    10n
Con    outn  ln    10n
Rlp    lp    0     50
Rln    ln    0     50

.control
set wr_singlescale
set wr_vecnames
save v(xdut.tp) v(xdut.tn)
tran 20p 212n 0 20p
wrdata ring.dat v(xdut.tp) v(xdut.tn)
.endc
.end
