*ng_script
* ============================================================================
* release.ctl  test pin released once the oscillation is settled
* ============================================================================
* The deck holds test through Vrel, a source in series with the test pin's
* PWL, pauses the transient at its first check, and sets the variables
* held_wave (the differential wave to watch), hold_limit and after_release.
* The check repeats every 10 ns until the wave's peak-to-peak over the last
* 10 ns is over 200 mV and within 1 % of that over the 10 ns before, or
* until hold_limit. Vrel then takes test down with a 100 ps edge 1 ns later,
* the release time goes to release.txt, and the run stops after_release
* past it.

.control
let released = 0
while released eq 0
  let record_end = time[length(time) - 1]
  let early_from = record_end - 20n
  let late_from = record_end - 10n
  let watched = $held_wave
  meas tran early_pp pp watched from=$&early_from to=$&late_from
  meas tran late_pp  pp watched from=$&late_from to=$&record_end
  let steady = (late_pp gt 0.2) * (abs(late_pp - early_pp) le 0.01 * late_pp)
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
