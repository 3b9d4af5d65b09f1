*ng_script
* ============================================================================
* release.ctl  test pin released once the oscillation is settled
* ============================================================================
* The deck holds test through Vrel, a source in series with the test pin's
* PWL, pauses the transient at its first check, and sets the variables
* held_wave (the differential wave to watch), hold_limit and after_release.
* The check repeats every 10 ns until the wave's peak-to-peak over the last
* 5 ns is over 200 mV and that of its slope in each 5 ns of the last 20 ns
* is within 2 % of the others, or until hold_limit. The slope leaves out the
* slow differential drift that follows the test edge, which the wave's own
* peak-to-peak would count as swing. Vrel then takes test down with a
* 100 ps edge 1 ns later, the release time goes to release.txt, and the run
* stops after_release past it.

.control
* A run whose operating point failed has no time vector; the count ends the
* loop there, and the post then fails on the missing record.
let released = 0
let checks = 0
while released + (checks ge 40) eq 0
  let checks = checks + 1
  let record_end = time[length(time) - 1]
  let watched = $held_wave
  let slope = deriv(watched)
  let from_1 = record_end - 20n
  let from_2 = record_end - 15n
  let from_3 = record_end - 10n
  let from_4 = record_end - 5n
  meas tran held_pp pp watched from=$&from_4 to=$&record_end
  meas tran pp_1 pp slope from=$&from_1 to=$&from_2
  meas tran pp_2 pp slope from=$&from_2 to=$&from_3
  meas tran pp_3 pp slope from=$&from_3 to=$&from_4
  meas tran pp_4 pp slope from=$&from_4 to=$&record_end
  let top = max(max(pp_1, pp_2), max(pp_3, pp_4))
  let bottom = min(min(pp_1, pp_2), min(pp_3, pp_4))
  let steady = (held_pp gt 0.2) * (top - bottom le 0.02 * top)
  delete all
  if steady + (record_end ge $hold_limit) gt 0
    let release = record_end + 1n
    let release_end = release + 100p
    let release_level = -v(vddd)[0]
    alter @vrel[pwl] = [ 0 0 $&release 0 $&release_end $&release_level ]
    echo "$&release" > release.txt
    let record_stop = release + $after_release
    stop when time > $&record_stop
    let released = 1
  else
    let pause = record_end + 10n
    stop when time > $&pause
  end
  resume
end
.endc
