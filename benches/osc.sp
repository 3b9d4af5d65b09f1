tflna osc: test-mode start-up and settling of the divided output
* ============================================================================
* osc.sp  test mode from the pin's edge, RF input open
* ============================================================================
* Initial imbalance: a 1 fC charge step into tp at the test edge, through
* 1 fF from a 1 V step. Without it the symmetric tank never starts, because
* ngspice devices are silent in transient.

.param ccode=8 qcode=0 test=0 edge=2n
.include benches/fixture.spice

* ---------------------------------------------------------------- test pin and kick
Vtest  tests 0     pwl(0 0 {edge} 0 {edge+100p} {vdd})
Vkick  kick  0     pwl(0 0 {edge} 0 {edge+100p} 1)
Ckick  kick  xdut.tp 1f

* ---------------------------------------------------------------- source and tester load
* The source is there for the normal-mode f0 alone, and is opened to 1 Tohm
* before the transient.
Vsp    sp    0     dc 0 ac 0.5
Vsn    sn    0     dc 0 ac -0.5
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
echo "$&f0" > osc_f0.txt
alter rsp = 1e12
alter rsn = 1e12
save v(fdiv) v(xdut.tp) v(xdut.tn) v(outp) v(outn)
tran 10p 320n 0 10p
meas tran output_dc_v avg v(outp) from=270n to=320n
wrdata osc.dat v(fdiv) v(xdut.tp) v(xdut.tn)
.endc
.end
