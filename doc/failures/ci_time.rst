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

**Status after attempt 1.** Still over the aim. The test-mode transients
took about 70 % of the simulation time, and each cost about 16 ms a time
point at a 20 ps step, almost all of it in the device models.

**Attempt 2.** Every bench now simulates the reduced extraction of the core,
at four corners, which by itself costs about three times the schematic in a
transient. Each lever below was measured on one run at tt on a machine
shared with other jobs (``signoff sim signoff/tflna.toml BENCH --corner
tt``), against the same deck before the change.

.. list-table:: Levers of attempt 2.
   :header-rows: 1
   :widths: 30 35 35

   * - Lever
     - Time
     - Figures
   * - KLU in the decks with a long transient
     - 60 ns of test mode: 39.5 s of transient analysis against 72.8 s
     - the same tank swing to seven digits
   * - osc and osc50 stop once the last eight fdiv periods lie within
       0.2 % of their mean and the envelope has held within 1 % for 25 ns
     - ccode 15: 148 s against 355 s (KLU in both)
     - settling 35.66 ns as over 300 ns, test frequency 0.03 % apart
   * - ring and recover release test once the envelope has held
     - ring ccode 0: 86 s; recover: 137 s
     - ringdown held within 0.7 % before the edge
   * - plain Newton limited to 100 iterations before gmin stepping
     - 421 iterations an operating point against 821
     - the same tank voltage to ten digits
   * - gmin stepping in factors of three
     - mm at slow_hot: 152 CPU-s against 268
     - the same rejection for all 30 samples
   * - chain bench at a 10 ps step
     - 55 s against 125 s
     - gain within 0.001 dB

Two more were tried and not kept. Shorting the supply meshes of the core in
the reduction took another 20 % off a transient, but moved the test-mode
swing by 3.8 % and the DAC headroom by 8 mV, because the vdd mesh sets the
DAC copies' drops. KLU in the AC decks halved their time, but met a singular
matrix at the operating point of two of the 30 slow_hot mismatch samples,
which the sparse solver solves, so those decks keep it. Half as many points
a decade in the stab bench saved nothing, because its 16 operating points
take most of its time.

**Result of attempt 2.** The clean-clone run at commit b7925ff took 27.9
minutes of wall time and 177.9 CPU-minutes on 8 cores. In the next
clean-clone run (commit ca6f6dc) KLU met a singular matrix at the operating
point of the ring bench at tt, on rppd nodes in cml2cmos and lna_out, and the
run's pause loop then spun on the missing record until the run's time-out.
Magic's extraction, and so the reduced netlist, differs a little from run to
run, which moves KLU's pivots. Every deck now keeps the sparse solver, and
the pause loops of the osc, ring and recover benches stop after a fixed
count. The clean-clone run on the sparse solver (commit 05f3f50) then took
24.8 minutes of wall time and 166.0 CPU-minutes on 8 cores, within the 30
minutes that CI aims at and the 200 CPU-minutes that a 2-core machine can
hold. The two runs differ in more than the solver and shared the machine
with other short jobs, so their CPU figures do not measure KLU's effect.
