tflna chain: transducer gain of a small tone through the whole circuit
* ============================================================================
* chain.sp  whole-chain transient at f0 of ccode 8
* ============================================================================
* f0 is found by AC first, then a 2 mV differential tone at f0 is sent
* through 50 ohm a side, and the 100 ohm load's swing is fitted.

.param ccode=8 qcode=8 test=0
.include benches/fixture.spice
Vtest  tests 0     {vddd*test}

* ---------------------------------------------------------------- source and load
Vsp    sp    0     dc 0 ac 0.5  sin(0  1m 1.6e9)
Vsn    sn    0     dc 0 ac -0.5 sin(0 -1m 1.6e9)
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
ac lin 321 1.0e9 2.6e9
let gain = abs(v(lp)-v(ln))
let top = vecmax(gain)
meas ac f0 when gain=top*0.999999 rise=1
echo "$&f0" > chain_freq.txt
alter @vsp[sin] = [ 0  1m $&f0 ]
alter @vsn[sin] = [ 0 -1m $&f0 ]
* A 10 ps step gave the gain within 0.001 dB of a 5 ps step at tt.
save v(lp) v(ln)
tran 10p 40n 0 10p
wrdata chain.dat v(lp) v(ln)
.endc
.end
