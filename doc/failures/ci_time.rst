CI over its 30-minute aim
=========================

**Seen.** The clean-clone run of ``.ci/run`` at commit 2872b72 took 4586 s
on 8 cores, against the 30 minutes that CI aims at.

**Cause.** The simulation time of each bench of signoff/tflna.toml, summed
over its runs, is given below. It was read from the first and last file
times of each run folder that the sign-off left in build/signoff/tflna/spec,
so it includes the time a run waited for a core. The test-mode transients
(osc, osc50, ring and recover) took two thirds of it, and each AC bench ran
four operating points a capacitor code, one for each single-ended port.

**Attempt 1.** The AC benches drive the input pair once, differentially,
and read Sdd21, Sdd11 and Scd21 from that one drive. stab drives each pair
once for the differential two-port. The osc benches pause at 300 ns and
stop there once the tank's envelope has settled, and go on to 500 ns
otherwise. ring and recover hold test for 150 ns instead of 250 ns. The
model and logic commands run three ngspice workers instead of two. The
clean-clone run at commit daa15cb then took 2851 s, with the faults at 183 s
instead of 698 s. That machine also ran four other single-thread ngspice
jobs during the run (a helper's osc runs and the readout co-simulation), so
the run times below are longer than on an idle machine.

.. list-table:: Bench time summed over runs, seconds.
   :header-rows: 1

   * - Bench
     - Runs
     - 2872b72
     - daa15cb
   * - osc
     - 9
     - 8097
     - 5132
   * - osc50
     - 9
     - 6806
     - 5139
   * - ring
     - 6
     - 3152
     - 2355
   * - mm
     - 90
     - 2499
     - 1336
   * - stab
     - 3
     - 1378
     - 1140
   * - recover
     - 3
     - 1718
     - 1036
   * - model
     - 3
     - 581
     - 789
   * - tune
     - 3
     - 1336
     - 640
   * - qmax
     - 3
     - 1442
     - 453
   * - gain, noise, power, readout, chain, logic, flow
     - 17
     - 1655
     - 1645

**Status.** Still over the aim. The test-mode transients take about 70 %
of the simulation time, and each costs about 16 ms a time point at a 20 ps
step, almost all of it in the device models.
