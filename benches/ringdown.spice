* ============================================================================
* ringdown.spice  ringdown from a settled test-mode oscillation
* ============================================================================
* A deck sets ccode, qcode, edge and rsource (the RF source a side) before
* it includes this file. The kick starts the oscillation as in the osc
* benches. Test is released once the tank's envelope has settled, or at
* 300 ns, and the post refuses a ringdown whose envelope was not settled over
* the 20 ns before the fall.

.include benches/fixture.spice

* ---------------------------------------------------------------- test pin and kick
Vtest  held  0     pwl(0 0 {edge} 0 {edge+100p} {vddd})
Vrel   tests held  pwl(0 0 1 0)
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
save v(xdut.tp) v(xdut.tn) v(vddd)
set held_wave = "v(xdut.tp) - v(xdut.tn)"
set hold_limit = 300n
set after_release = 60n
stop when time > 40n
tran 20p 362n 0 20p
source $ROOT/benches/release.ctl
wrdata ring.dat v(xdut.tp) v(xdut.tn)
.endc
