tflna recover: gain recovery after the test pin falls
* ============================================================================
* recover.sp  small tone at f0 through the whole chain across a test pulse
* ============================================================================
* f0 is found by AC first. The tone runs for 30 ns in normal mode, test is
* then held until the oscillation settles (at most 300 ns), and the record
* runs 150 ns past the fall.

.param ccode=8 qcode=8 test=0 edge=30n
.include benches/fixture.spice

* ---------------------------------------------------------------- test pin
Vtest  held  0     pwl(0 0 {edge} 0 {edge+100p} {vddd})
Vrel   tests held  pwl(0 0 1 0)

* ---------------------------------------------------------------- source and load
* 2 mV differential, -53 dBm available as in the chain bench. Its third-order
* products stay about 50 dB under the tone even at an IIP3 of -28 dBm, so the
* settled tone gives the small-signal gain.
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
echo "$&f0" > recover_freq.txt
alter @vsp[sin] = [ 0  1m $&f0 ]
alter @vsn[sin] = [ 0 -1m $&f0 ]
save v(lp) v(ln) v(xdut.tp) v(xdut.tn) v(vddd)
set held_wave = "v(xdut.tp) - v(xdut.tn)"
set hold_limit = 330n
set after_release = 150n
stop when time > 70n
tran 20p 482n 0 20p
source $ROOT/benches/release.ctl
wrdata recover.dat v(lp) v(ln)
.endc
.end
