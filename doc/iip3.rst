Two-tone IIP3 of the transistor-level circuit
=============================================

1 Purpose
---------

The input third-order intercept of tflna is a stretch row of the
specification (at least -15 dBm at tt, ccode 8 and Q code 8). Until now it
was judged on the Verilog-A model alone, whose two-tone run gives -16.06 dBm.
This record measures the same figure on the schematic netlists of the whole
circuit with the model's method, so that the model can be compared with the
transistors.

2 Method
--------

The bench benches/iip3.sp finds f0 with the AC sweep of the chain and
recover benches (321 points from 1.0 to 2.6 GHz, so f0 falls on a 5 MHz
grid). The two tones are then placed on the 10 MHz grid just below and
just above f0, as the model bench places them. Each tone has the EMF that
gives the stated available power from the 100 ohm differential source. Two
transients run in one ngspice process, one for each level. The post script
scripts/iip3.py takes the amplitudes of the tones and of the two
third-order products (2 f1 - f2 and 2 f2 - f1) over the last 100 ns of each
record, which is one period of the tone spacing and holds whole cycles of
every product.

The bench conditions are listed below.

.. list-table:: Conditions of the iip3 bench.
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Corner
     - tt (1.2 V, 27 C), schematic netlists
   * - Codes
     - ccode 8, Q code 8, test low
   * - Source
     - 50 ohm a side through 10 nF, two ideal sine sources in series a side
   * - Load
     - 50 ohm a side through 10 nF
   * - Tones
     - 1.58 and 1.59 GHz, equal EMF
   * - Levels
     - -40 and -30 dBm available a tone
   * - Record
     - 140 ns a level (40 ns to settle and one 100 ns period)
   * - Solver
     - 20 ps maximum step, reltol 1e-4, only v(lp) and v(ln) saved

The records keep the solver's own time points. The post resamples them
onto a uniform grid with a cubic spline, because linear interpolation of
steps near 20 ps leaves errors about 45 dB under the tones, close to the
third-order products at -40 dBm. The intercept of each level is referred
to the available power of one tone, and the two third-order products are
averaged in amplitude, as in charac/behav.py.

The post gives no figure unless every check below holds.

.. list-table:: Checks of the post script.
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Rule
   * - Record
     - both files present, readable, finite, and at most 20 ps between
       solver points inside the window
   * - Settling
     - with the window moved 10 ns earlier, the tones and the intercept
       each move by at most 0.1 dB
   * - Floor
     - the third-order products at least 20 dB above the rms of the bins
       200 to 400 MHz beyond the tones, where no product of low order falls
   * - Levels
     - the intercepts of the two levels within 1 dB of each other

The model finds its own f0 by repeated AC runs (1.5880 GHz), while the
bench takes the transistors' f0 from the 5 MHz grid (1.585 GHz). Both give
tones at 1.58 and 1.59 GHz. The model's run also settles for 40 cycles of
f0 (about 25 ns) against 40 ns here, and runs at reltol 1e-6 with a
linearized record of 64 points a cycle of f2.

3 Results
---------

The figures of each level are given below. Output powers are those of the
differential output into the 100 ohm load.

.. list-table:: Two-tone figures at tt, ccode 8, Q code 8 (run of section 4).
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - -40 dBm a tone
     - -30 dBm a tone
     - Unit
   * - Tone output
     - -25.84
     - -16.58
     - dBm
   * - Third-order product output
     - -74.82
     - -47.25
     - dBm
   * - Floor
     - -154.4
     - -121.1
     - dBm
   * - IIP3
     - -15.51
     - -14.66
     - dBm

The mean of the two levels, printed as iip3_dbm, is -15.09 dBm. The spread
is 0.85 dB, inside the 1 dB that the post allows. The transducer gain at
the low level is 14.16 dB, against 14.27 dB for the chain bench at f0,
because the tones sit 5 MHz either side of f0. Moving the window 10 ns
earlier changes the intercept by 0.02 dB at both levels, so the records are
settled.

The third-order products rise by 2.76 dB for each dB of input, not 3. At
-30 dBm the fifth-order products (1.56 and 1.61 GHz) are at -71.5 dBm, only
24 dB under the third-order products, and they pull the intercept of that
level up. The -40 dBm level is therefore the better third-order figure.
The model bench also reports its -40 dBm level as iip3_dbm.

The model and the transistors are compared below. The model's figures are
those printed by the model bench at tt in
build/signoff/tflna.sim.model/spec/model/tt/command.log (iip3_dbm =
-16.057), from a run that ended at 04:39 on 2026-12-21.

.. list-table:: IIP3 of the model and of the transistors.
   :header-rows: 1
   :widths: 28 24 24 24

   * - Level
     - Model
     - Transistors
     - Difference
   * - -40 dBm a tone
     - -16.06 dBm
     - -15.51 dBm
     - +0.55 dB
   * - -30 dBm a tone
     - -15.93 dBm
     - -14.66 dBm
     - +0.73 dB
   * - Mean of both levels
     - -15.99 dBm
     - -15.09 dBm
     - +0.90 dB

Like for like at -40 dBm, the model is 0.55 dB pessimistic. Its own
intercept moves by 0.13 dB between the levels, against 0.85 dB for the
transistors, so the model has less of the transistors' fifth-order
behaviour. Note
that neither figure meets the stretch row's -15 dBm.

4 Run
-----

The run was made once at tt on 2026-12-21 with the command below, and took
3 min 27 s of wall time on one core of a loaded machine.

.. code-block:: sh

   signoff sim crossings/iip3.toml iip3 --corner tt --out build/iip3

The state of the working tree is given below. The bench, the post script
and the configuration were new, uncommitted files, so their Git object
hashes are listed.

.. list-table:: State of the run.
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Commit
     - 0840b34
   * - git status --short cells/
     - empty (cells as committed)
   * - benches/iip3.sp
     - 1985b7b3a999815e03d0a4553ed274e9c4e724b1
   * - scripts/iip3.py
     - 42efb830def3fc3e678eae314a3ae974206754dd
   * - crossings/iip3.toml
     - 4740d42e2c41f36d78d34b3f1ccdfe25a381cc55
   * - Output
     - build/iip3/spec/iip3/tt (post.log holds the figures)

5 Limits of the record
----------------------

* The slope of 2.76 dB/dB shows that -30 dBm lies at the edge of the
  third-order region. A pair at -50 and -40 dBm would confirm the -40 dBm
  figure and was not run.
* Only tt and the schematic netlists were run, at one capacitor code and
  the default Q code.
