Q code step while running
=========================

1 Design
--------

The pair current is the sum of the DAC branches that are steered into the
pair reference (vbq). Every branch flows all the time, and a Q code bit moves
its branch between vbq and a dump at the branch's drain, so the DAC's gate
line (gdac) carries the same load at every code. gdac is made from the
reference through an NMOS copy in bias (gate line dn), and the stage
references of lna_in and lna_out hang on the PMOS mirror line at iref. A Q
code step should therefore move the pair current and the loaded Q, and leave
the stage currents where they were.

Design review R8 found that with gate-switched branches on a shared mirror
line, a step lifted the line by about 0.12 V and cut every stage current for
about 120 ns at slow_cold. This record steps the Q code while a tone runs
through the whole circuit and measures the stage currents, the bias lines
and the gain across each step. It is run outside CI.

2 Testbench
-----------

benches/qstep.sp runs the whole circuit in normal mode at ccode 8. Its
supplies, reference, pin resistors and device are a copy of
benches/fixture.spice, with PWL sources on q0 to q3 in place of the
fixture's DC sources. A 2 mV differential tone (1 mV a side) is applied
through 50 ohm a side and 10 nF, and the output is loaded with 50 ohm a side
through 10 nF, as in the recover bench. The tone frequency is the peak of an
AC run at the starting code. A second AC run at the new code gives the gain
at the same frequency, against which the settled tone is compared.

Two cases are run at each corner. The default case steps from Q code 8 to 15
and back, and the second from Q code 0 to 15 and back. The timing is given
below. Each code source has 100 ps edges and drives its pin through the
fixture's 1 kohm resistor.

.. list-table:: Timing of one run.
   :header-rows: 1
   :widths: 20 80

   * - Time
     - Event
   * - 0
     - Tone starts at f0, Q code at qfrom (8 or 0).
   * - 60 ns
     - Q code steps from qfrom to 15 (the up step).
   * - 220 ns
     - Q code steps from 15 back to qfrom (the back step).
   * - 380 ns
     - End of the record, 20 ps largest time step.

Only the signals below are saved. The sum of a stage's emitter resistor
drops follows its current, because every emitter resistor of a stage has the
same geometry.

.. list-table:: Saved signals.
   :header-rows: 1
   :widths: 30 70

   * - Signal
     - Nodes
   * - Output
     - v(lp) and v(ln), across the 100 ohm load
   * - Tank
     - v(xdut.tp) and v(xdut.tn), saved and not judged
   * - lna_in current
     - sum of the 12 drops from xdut.xin.ep1 to ep6 and en1 to en6 to
       xdut.xin.es (in_emitters)
   * - lna_out current
     - sum of the 18 drops from xdut.xout.ep1 to ep9 and en1 to en9 to
       ground (out_emitters)
   * - Mirror line
     - v(iref)
   * - DAC copy line
     - v(xdut.xbias.dn)
   * - DAC gate line
     - v(xdut.gdac)
   * - Stage references
     - v(xdut.vref_in) and v(xdut.vref_out)

3 Figures
---------

scripts/qstep.py reads the record and the AC results that the deck writes
(qstep.dat and qstep.txt) and prints the figures below for the up step and
the back step. Each figure is taken from its step to the next step, or to
the end of the record. A reference level is the mean over the 10 ns before
the step.

.. list-table:: Figures printed for each step (prefix up or back).
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - in_worst_pct, out_worst_pct
     - Largest change of the stage current from its reference, with its
       sign. The current is first averaged over one tone period.
   * - in_beyond_ns, out_beyond_ns
     - Time from the step to the last instant at which the change is more
       than 1 %, or zero.
   * - in_final_pct, out_final_pct
     - Mean change over the last 20 ns of the segment.
   * - LINE_move_mv
     - Largest move of iref, dn, gdac, vref_in or vref_out from its
       reference, with its sign, unaveraged. gate_move_mv is the largest of
       the five.
   * - LINE_final_mv
     - Mean move over the last 20 ns of the segment.
   * - settle_ns
     - Time from the step until every half-cycle peak of the output stays
       within 1 dB of the settled tone, which is fitted over the last 20 ns
       of the segment.
   * - gain_db, gain_step_db
     - Transducer gain of the settled tone (100 ohm source and load), and
       its change from the segment before.
   * - ac_gain_db, gain_error_db, gain_match
     - Transducer gain from AC at the new code and the tone's frequency,
       the settled gain less that, and 1 if they agree within 0.5 dB.

before_gain_error_db compares the tone before the first step with AC at
qfrom, which checks the bench itself. The script exits non-zero and prints
nothing when a file is missing or cannot be parsed, a value is missing or
not finite, the record does not hold both steps with their windows, or the
envelope has not settled before the final fit. crossings/qstep.toml adds the
bench to the sign-off configuration, with rows that hold gain_error_db
within 0.5 dB for both steps.

4 Results
---------

All figures in this section come from the runs in section 5. The default
case is listed first.

.. list-table:: Q code 8 to 15 and back, ccode 8.
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt up
     - tt back
     - slow_cold up
     - slow_cold back
     - fast_hot up
     - fast_hot back
   * - f0 (GHz)
     - 1.585
     - 1.585
     - 1.510
     - 1.510
     - 1.675
     - 1.675
   * - lna_in, worst (%)
     - -0.022
     - +0.022
     - -0.015
     - +0.015
     - -0.031
     - +0.032
   * - lna_out, worst (%)
     - -0.036
     - +0.036
     - +0.025
     - +0.023
     - -0.054
     - +0.056
   * - Beyond 1 %, both stages (ns)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - iref, largest move (mV)
     - +0.0005
     - -0.0007
     - +0.0004
     - -0.0007
     - +0.0005
     - -0.0007
   * - dn, largest move (mV)
     - +0.036
     - -0.057
     - +0.031
     - -0.053
     - +0.037
     - -0.056
   * - vref_in, largest move (mV)
     - -0.008
     - +0.008
     - -0.004
     - +0.005
     - -0.013
     - +0.013
   * - vref_out, largest move (mV)
     - -0.010
     - +0.011
     - -0.005
     - +0.005
     - -0.019
     - +0.020
   * - gdac, largest move (mV)
     - +1.55
     - -1.56
     - +1.35
     - -1.35
     - +1.59
     - -1.58
   * - gdac, last 20 ns (mV)
     - +0.20
     - -0.36
     - +0.21
     - -0.37
     - +0.16
     - -0.29
   * - Gain step (dB)
     - +0.79
     - -0.77
     - +0.59
     - -0.58
     - +0.94
     - -0.94
   * - Settling within 1 dB (ns)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Settled gain (dB)
     - 15.05
     - 14.28
     - 12.32
     - 11.74
     - 17.30
     - 16.36
   * - AC gain at the new code (dB)
     - 15.07
     - 14.27
     - 12.33
     - 11.73
     - 17.34
     - 16.38
   * - Settled less AC (dB)
     - -0.021
     - +0.006
     - -0.017
     - +0.012
     - -0.037
     - -0.014

The second case steers fifteen units instead of seven, so it moves gdac and
the gain about twice as far.

.. list-table:: Q code 0 to 15 and back, ccode 8.
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt up
     - tt back
     - slow_cold up
     - slow_cold back
     - fast_hot up
     - fast_hot back
   * - f0 (GHz)
     - 1.585
     - 1.585
     - 1.510
     - 1.510
     - 1.670
     - 1.670
   * - lna_in, worst (%)
     - -0.047
     - +0.050
     - -0.032
     - +0.034
     - -0.066
     - +0.071
   * - lna_out, worst (%)
     - -0.071
     - +0.083
     - -0.047
     - +0.053
     - -0.108
     - +0.127
   * - Beyond 1 %, both stages (ns)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - iref, largest move (mV)
     - +0.0009
     - -0.0012
     - +0.0008
     - -0.0011
     - +0.0009
     - -0.0012
   * - dn, largest move (mV)
     - +0.065
     - -0.106
     - +0.056
     - -0.096
     - +0.067
     - -0.110
   * - vref_in, largest move (mV)
     - -0.017
     - +0.018
     - -0.009
     - +0.010
     - -0.028
     - +0.029
   * - vref_out, largest move (mV)
     - -0.022
     - +0.024
     - -0.011
     - +0.012
     - -0.041
     - +0.044
   * - gdac, largest move (mV)
     - +3.22
     - -3.19
     - +2.83
     - -2.79
     - +3.31
     - -3.22
   * - gdac, last 20 ns (mV)
     - +0.41
     - -0.72
     - +0.43
     - -0.75
     - +0.33
     - -0.59
   * - Gain step (dB)
     - +1.68
     - -1.66
     - +1.27
     - -1.25
     - +2.02
     - -2.01
   * - Settling within 1 dB (ns)
     - 4.7
     - 3.9
     - 4.4
     - 3.3
     - 4.4
     - 3.8
   * - Settled gain (dB)
     - 15.04
     - 13.38
     - 12.30
     - 11.04
     - 17.31
     - 15.30
   * - AC gain at the new code (dB)
     - 15.07
     - 13.36
     - 12.33
     - 11.03
     - 17.33
     - 15.29
   * - Settled less AC (dB)
     - -0.038
     - +0.011
     - -0.036
     - +0.018
     - -0.021
     - +0.011

The stage currents never leave the 1 % band. The largest change is 0.127 %
(lna_out, fast_hot, back step from Q code 15 to 0), against the cut of about
120 ns that R8 found with gate-switched branches. The mirror line at iref moves by at most 1.2 uV
and the stage references by at most 0.044 mV. The tone before the first
step agrees with AC at qfrom within 0.024 dB in all six runs, and every
settled gain agrees with AC at the new code within 0.04 dB.

The DAC gate line gdac does move, by 1.35 to 1.59 mV for a seven-unit step
and 2.79 to 3.31 mV for a fifteen-unit step, rising on the up step and
falling on the back step. It recovers slowly, and 0.16 to 0.75 mV are left
140 to 160 ns after the step. The output envelope creeps towards its new
level over the same time. Its mean over 10 ns moves by 0.04 to 0.06 dB from
40 to 160 ns after a seven-unit step and by 0.06 to 0.11 dB after a
fifteen-unit step (taken by hand from each run's qstep.dat). Every up step
ends 0.017 to 0.038 dB below AC, in line with this creep. The cause of the
move on gdac was not traced. gdac feeds only the DAC, so it does not reach the stage
currents.

The step from Q code 8 to 15 changes the gain at f0 by only 0.59 to 0.94 dB,
so the envelope is inside the 1 dB band from the step on and the settling
figure is zero. The step from Q code 0 to 15 changes the gain by 1.25 to
2.02 dB and settles within 1 dB in 3.3 to 4.7 ns.

5 Runs
------

Each corner was run on its own from the project's root, one ngspice process
at a time, on 2026-12-21. Both cases come from the rows of
crossings/qstep.toml, which carry qfrom 8 and 0. The run time covers both
cases and their posts. cells/ had no local changes at any of the runs
(``git status --short cells/`` printed nothing), and cells/ and
benches/fixture.spice are the same in the three commits. The bench, the
post and the configuration in the working tree were those of commit
34600ee at every run. Later edits to them changed comments only, and
removed one unused line from the post, which reproduces all six post logs
from the records.

.. list-table:: Runs of the record.
   :header-rows: 1
   :widths: 52 14 12 22

   * - Command
     - Commit
     - Run time
     - Records
   * - ``signoff sim crossings/qstep.toml qstep -j 1 --corner slow_cold
       --out build/qstep/slow_cold``
     - 0992e47
     - 510 s
     - build/qstep/slow_cold/spec
   * - ``signoff sim crossings/qstep.toml qstep -j 1 --corner tt
       --out build/qstep/tt``
     - 0840b34
     - 558 s
     - build/qstep/tt/spec
   * - ``signoff sim crossings/qstep.toml qstep -j 1 --corner fast_hot
       --out build/qstep/fast_hot``
     - 34600ee
     - 500 s
     - build/qstep/fast_hot/spec

A first slow_cold run at commit 0840b34, with a post that did not yet print
the LINE_final_mv figures, gave the same values for every other figure. The
make target qcode-step is meant to run the same command for all three
corners at once, with its records in build/crossings/qstep.

6 Not run
---------

The record covers ccode 8 and the two cases above at tt, slow_cold and
fast_hot only. The following were not run: other capacitor codes, other
code steps (for example a step down from Q code 8 to 0), the crossing
corners of crossings/crossings.toml, mismatch samples, the RF input open or
shorted, and the test pin's edge, which R8 also names and which the settle
rows cover. Every run used the schematics, with the core's wiring estimated
in cells/tflna.spice and not the extracted core.
