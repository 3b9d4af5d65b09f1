tflna ring: oscillation dies after the test pin falls, Q code 15
* ============================================================================
* ring.sp  ringdown from a settled test-mode oscillation
* ============================================================================
* The kick starts the oscillation as in the osc benches. Test is released
* once the tank's envelope has settled, or at 300 ns, and the post refuses a
* ringdown whose envelope was not settled over the 20 ns before the fall.

.param ccode=0 qcode=15 test=0 edge=2n
.include benches/fixture.spice
.options klu

* ---------------------------------------------------------------- test pin and kick
Vtest  held  0     pwl(0 0 {edge} 0 {edge+100p} {vddd})
Vrel   tests held  pwl(0 0 1 0)
Vkick  kick  0     pwl(0 0 {edge} 0 {edge+100p} 1)
Ckick  kick  xdut.tp 1f

* ---------------------------------------------------------------- source and load
* The RF input sees its 50 ohm source as in use. With the input open, lna_in
* loads the tank less, and still Q code 15 holds no oscillation on its own:
* at fast_hot, ccode 0 the held 367 mV fell to 30 uV within 3 ns of the fall
* (design review, finding V6).
Cip    inp   xp    10n
Cin    inn   xn    10n
Rsp    xp    0     50
Rsn    xn    0     50
Cop    outp  lp    10n
Con    outn  ln    10n
Rlp    lp    0     50
Rln    ln    0     50

.control
set wr_singlescale
set wr_vecnames
save v(xdut.tp) v(xdut.tn) v(vddd)
set held_wave = "v(xdut.tp) - v(xdut.tn)"
set hold_limit = 300n
set after_release = 60n
stop when time > 40n
tran 20p 362n 0 20p
source $ROOT/benches/release.ctl
wrdata ring.dat v(xdut.tp) v(xdut.tn)
.endc
.end
