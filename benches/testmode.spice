* ============================================================================
* testmode.spice  test-mode start-up shared by the osc benches
* ============================================================================
* A deck sets ccode, qcode, edge and rsource (the RF source a side in test
* mode) before it includes this file.
*
* Initial imbalance: a 1 fC charge step into tp at the test edge, through
* 1 fF from a 1 V step. Without it the symmetric tank never starts, because
* ngspice devices are silent in transient.

.include benches/fixture.spice

* ---------------------------------------------------------------- test pin and kick
Vtest  tests 0     pwl(0 0 {edge} 0 {edge+100p} {vddd})
Vkick  kick  0     pwl(0 0 {edge} 0 {edge+100p} 1)
Ckick  kick  xdut.tp 1f

* ---------------------------------------------------------------- source and tester load
Vsp    sp    0     dc 0 ac 0.5
Vsn    sn    0     dc 0 ac -0.5
Rsp    sp    xp    {rsource}
Rsn    sn    xn    {rsource}
Cip    xp    inp   10n
Cin    xn    inn   10n
Cop    outp  lp    10n
Con    outn  ln    10n
Rlp    lp    0     50
Rln    ln    0     50

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- normal-mode f0
* f0 is always taken from a 50 ohm source, and the test-mode source is put
* back before the transient.
let rtest = @rsp[resistance]
alter rsp = 50
alter rsn = 50
ac lin 321 1.0e9 2.6e9
wrdata osc_ac.dat v(lp) v(ln)
alter rsp = $&rtest
alter rsn = $&rtest

* ---------------------------------------------------------------- probes
* Collectors and the divided output
set tank = ( v(fdiv) v(xdut.tp) v(xdut.tn) v(outp) v(outn) )

* Bank switches and DAC copies, named as in the extraction that is simulated
source $ROOT/build/extracted/core_probes.ctl

* ---------------------------------------------------------------- test mode
* A 20 ps step keeps 25 points a cycle at 2 GHz. The run pauses every 25 ns
* from 150 ns and stops once the record decides its figures: at least 17
* rising fdiv edges, the last eight periods within 0.2 % of their mean (the
* post allows 0.3 %), and the tank's envelope over the last 25 ns over 50 mV
* a side and within 1 % of that over the 25 ns before. Otherwise it goes on
* to 500 ns, which still holds the 16 fdiv periods that settling needs after
* a start 300 ns late.
save $tank $bank $dac
stop when time > 150n
tran 20p 500n 0 20p

* A run whose operating point failed has no time vector; the count ends the
* loop there, and the post then fails on the missing record.
let settled = 0
let checks = 0
while settled + (checks ge 20) eq 0
  let checks = checks + 1
  let record_end = time[length(time) - 1]
  if record_end gt 499n
    break
  end
  let tank_diff = v(xdut.tp) - v(xdut.tn)
  let late_from = record_end - 25n
  let early_from = record_end - 50n
  meas tran early_pp pp tank_diff from=$&early_from to=$&late_from
  meas tran late_pp  pp tank_diff from=$&late_from to=$&record_end
  let steady = (late_pp gt 0.2) * (abs(late_pp - early_pp) le 0.01 * late_pp)

  * fdiv edges, counted on the samples and timed by meas
  let rises = 0
  let half = vecmax(v(fdiv)) / 2
  if half gt 0.25
    let points = length(time)
    let high = v(fdiv) gt half
    let step_up = high[1, points - 1] - high[0, points - 2]
    let rises = mean(step_up gt 0.5) * (points - 1)
  end
  if steady * (rises ge 17) gt 0
    let count = 0
    let longest = 0
    let shortest = 1
    while count lt 9
      let which = rises - 8 + count
      meas tran stamp when v(fdiv)=$&half rise=$&which
      if count gt 0
        let period = stamp - previous
        if period gt longest
          let longest = period
        end
        if period lt shortest
          let shortest = period
        end
      else
        let first_stamp = stamp
      end
      let previous = stamp
      let count = count + 1
    end
    let average = (previous - first_stamp) / 8
    let settled = (longest - average le 0.002 * average) * (average - shortest le 0.002 * average)
  end
  * a stop condition holds at every later point, so it is replaced
  if settled eq 0
    delete all
    let pause = record_end + 25n
    if pause lt 490n
      stop when time > $&pause
    end
    resume
  end
end

let record_end = time[length(time) - 1]
let dc_from = record_end - 50n
meas tran output_dc_v avg v(outp) from=$&dc_from to=$&record_end
wrdata osc.dat $tank
wrdata osc_bank.dat $bank
wrdata osc_dac.dat $dac
.endc
