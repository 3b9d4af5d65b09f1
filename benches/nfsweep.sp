tflna nfsweep: noise figure over frequency, ccode 8, default Q code
* ============================================================================
* nfsweep.sp  noise figure curve for the datasheet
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
set wr_singlescale
set wr_vecnames
noise v(lp,ln) Vin lin 71 1.3e9 2.0e9
setplot noise1
let kt0 = 1.380649e-23*290
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*kt0*100))
wrdata nf_sweep.dat nf_db
let nf_least_db = vecmin(nf_db)
print nf_least_db
.endc
.end
