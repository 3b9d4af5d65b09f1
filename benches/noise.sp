tflna noise: noise figure at f0, ccode 8, default Q code
* ============================================================================
* noise.sp  noise figure from .noise against a 100 ohm source
* ============================================================================
* Source and load resistors are noiseless, and the source's own 290 K noise
* is added by formula, so the figure holds at every corner temperature.

.param ccode=8 qcode=8 test=0
.include benches/fixture.spice
Vtest  tests 0     {vddd*test}

* ---------------------------------------------------------------- source and load
Vin    sp    sn    dc 0 ac 1
Rcm    sn    0     1g    noisy=0
Rsp    sp    xp    50    noisy=0
Rsn    sn    xn    50    noisy=0
Cip    xp    inp   10n
Cin    xn    inn   10n
Cop    outp  lp    10n
Con    outn  ln    10n
Rlp    lp    0     50    noisy=0
Rln    ln    0     50    noisy=0

.control
ac lin 321 1.0e9 2.6e9
let gain = abs(v(lp)-v(ln))
let top = vecmax(gain)
meas ac f0 when gain=top*0.999999 rise=1
noise v(lp,ln) Vin lin 1 $&f0 $&f0
setplot noise1
let kt0 = 1.380649e-23*290
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*kt0*100))
print nf_db
.endc
.end
