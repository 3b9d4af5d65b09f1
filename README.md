# tflna: tunable filtering LNA on IHP SG13G2

tflna is a differential low-noise amplifier for the front end of a multi-band
receiver, hard IP on IHP SG13G2. It gives at least 10 dB of differential gain
at a centre frequency set by a 4-bit code anywhere from 1.45 to 1.95 GHz, and
filters in the same stage. A common-emitter npn13G2 input pair drives an LC
tank whose loss is partly cancelled by an npn13G2 pair cross-coupled through
capacitors, with grounded emitters and biased through its bases. A 4-bit MIM
bank tunes the tank, a 4-bit current DAC sets the pair's bias and so the
loaded Q, and a capacitive tap feeds a 50 ohm back-terminated output pair. In
test mode the pair is forced past oscillation, lna_in is turned off at its
emitters with its feedback path opened, an uncrossed npn pair on the tank
holds the swing near 180 mV a side within each cycle, and the tank frequency
is divided by 16 for a counter on one digital pin. Supply is 1.08 to 1.32 V
over -40 to 85 C.

```
           vdd ---- coil ----+---------------+---- coil ---- vdd
                             | tp         tn |
 inp --||--+ lna_in          +-- capbank ----+          lna_out        outp
 inn --||--+ CE pair, RC  ---+-- qpair ------+--||-- tap, CE pair ---- outn
             feedback        |   (x-coupled) |            |
                             +---- qdac -----+            +--||-- cml2cmos -- div16 -- fdiv
 ccode[3:0] -> capbank, qdac     qcode[3:0], test -> qdac      iref -> bias
```

## Results

<!-- results begin -->
The figures below were made by `signoff run` on signoff/tflna.toml and signoff/core.toml (2026-12-21, commit 05f3f50). Each is the worst over the corners, codes and mismatch samples that its row covers, with where it fell and whether it comes from the schematic, the extracted core, the model or the RTL.

| Row | Worst figure | Limit | Status | Bench |
|---|---|---|---|---|
| gain (binding) | 10.38 dB (slow_hot, extracted core) | at least 10 dB | met | gain |
| tune_low (binding) | 1.43 GHz (fast_hot, extracted core) | at most 1.45 GHz | met | tune |
| tune_high (binding) | 1.972 GHz (slow_hot, extracted core) | at least 1.95 GHz | met | tune |
| tune_cover (binding) | 100 % (tt, extracted core) | at least 100 % | met | tune |
| stability (binding) | 7.54  (slow_hot, extracted core) | at least 1  | met | stab |
| noise (binding) | 6.864 dB (fast_hot, extracted core) | at most 7 dB | met | noise |
| balance (binding) | 31.29 dB (slow_hot sample 30, extracted core) | at least 25 dB | met | mm |
| settle (binding) | no figure at slow_hot ccode=15; elsewhere 168 ns (slow_hot ccode=8, extracted core) | at most 200 ns | missed | osc |
| power (binding) | 14.49 mW (tt, extracted core) | at most 16 mW | met | power |
| function_tt (binding) | 14.41 dB (tt, extracted core) | at least 10 dB | met | chain |
| function (binding) | 10.38 dB (slow_hot, extracted core) | at least 10 dB | met | chain |
| ringdown (binding) | no figure at slow_hot ccode=15; elsewhere 141 dB (fast_hot ccode=0, extracted core) | at least 20 dB | missed | ring |
| model_match (binding) | 0.1509 dB (slow_hot, model against the extracted core) | at most 0.5 dB | met | model |
| logic_bench (binding) | 0  (tt, RTL) | at most 0  | met | logic |
| logic_code (binding) | 0.782 LSB (tt, RTL) | at most 1 LSB | met | logic |
| logic_reset (binding) | 0  (tt, RTL) | at most 0  | met | logic |
| flow_drc (binding) | 0  (tt, routed counter) | at most 0  | met | flow |
| flow_setup (binding) | 3.639 ns (tt, routed counter) | at least 0 ns | met | flow |
| flow_hold (binding) | 0.1212 ns (tt, routed counter) | at least 0 ns | met | flow |
| iip3 (stretch) | -15.86 dBm (tt, model against the extracted core) | at least -15 dBm | missed | model |
| loaded_q (stretch) | 7.397  (slow_hot, extracted core) | at least 18  | missed | qmax |
| readout_divide (own) | 15.99  (slow_hot, schematic) | 15.9 to 16.1  | met | readout |
| level_static (own) | 13.61 nA (fast_hot, schematic) | at most 100 nA | met | lshift |
| level_delay (own) | 582 ps (slow_hot, schematic) | at most 1000 ps | met | lshift |
| settle_50ohm (own) | no figure at slow_hot ccode=15; elsewhere 147.3 ns (slow_hot ccode=8, extracted core) | at most 200 ns | missed | osc50 |
| test_stress (own) | no figure at slow_hot ccode=15; elsewhere 1.568 V (fast_hot ccode=0, extracted core) | at most 1.6 V | missed | osc |
| test_swing (own) | no figure at slow_hot ccode=15; elsewhere 101.3 mV (slow_hot ccode=8, extracted core) | 120 to 250 mV | missed | osc |
| dac_headroom_test (own) | no figure at slow_hot ccode=15; elsewhere 0.1026 V (slow_hot ccode=8, extracted core) | at least 0.1 V | missed | osc |
| dac_headroom_normal (own) | 0.04936 V (slow_hot, extracted core) | at least 0.1 V | missed | power |
| readout_error (own) | no figure at slow_hot ccode=15; elsewhere 0.6259 % (slow_hot ccode=8, extracted core) | at most 1 % | missed | osc |
| recover (own) | 15.66 ns (slow_cold, extracted core) | at most 100 ns | met | recover |
| bank_q (own) | 19.8  (slow_hot, Magic's extraction) | at least 18.5  | met | core_bank |
| gain_extracted (own) | 10.55 dB (slow_hot, Magic's extraction) | at least 10 dB | met | gain_drawn |
<!-- results end -->

The time that the clean-clone CI run took is given below, with each bench's
share.

<!-- ci time begin -->

The clean-clone run of `.ci/run` (2026-12-21, commit 05f3f50) took 24.8 minutes of wall time and 166.1 CPU-minutes (user and system time of all its processes). The table gives each bench's time summed over its runs, each run from its first to its last file. A run is one ngspice thread, so this is its CPU time where no other job shared the core.

| Bench | Runs | Minutes |
|---|---|---|
| osc | 12 | 38.7 |
| osc50 | 12 | 37.8 |
| ring | 8 | 17.0 |
| recover | 4 | 12.3 |
| stab | 4 | 9.0 |
| model | 4 | 7.7 |
| mm | 120 | 7.6 |
| gain_drawn | 4 | 6.1 |
| tune | 4 | 5.4 |
| qmax | 4 | 4.7 |
| logic | 1 | 3.8 |
| chain | 4 | 3.3 |
| flow | 1 | 1.5 |
| power | 4 | 1.4 |
| readout | 4 | 1.3 |
| noise | 4 | 0.5 |
| gain | 4 | 0.4 |
| lshift | 4 | 0.2 |
| core_bank | 4 | 0.1 |

<!-- ci time end -->

Every deck of that run keeps the sparse solver. An earlier clean-clone run
(commit b7925ff) with KLU in the decks with a long transient took 177.9
CPU-minutes, but KLU failed an operating point in the run after it, so KLU
was taken out.

The datasheet, doc/datasheet.rst, gives the ports, operating conditions,
the results at each corner, the main curves, the test-mode procedure and the
open items.

## Running it

The machine needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`,
OpenVAF, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3.11 with the packages in requirements.txt (gdstk draws
the core), KLayout's Python module as `$PYTHON_EXE`, and `signoff`, the
sign-off command that judges every figure against the specification's
limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

Set up, draw and extract the core and run every bench at tt:

    make setup && make extracted && make main

`make extracted` draws the core, extracts it with Magic through `signoff
extract`, reduces that netlist with layout/reduce.py and takes the benches'
probe lists from it. Every bench of signoff/tflna.toml simulates that
reduced netlist, so it must be made again after any change to a core cell
or to layout/core.py. It is never committed.

Pass the tests (measurement, model and counter tests, then `signoff run` on
signoff/core.toml and signoff/tflna.toml over all corners and mismatch), as
CI does, and write the results tables of this file and the datasheet from
that run:

    make check && make results

The datasheet's curves come from fresh runs at tt with `make plots`. Other
targets: `make flow` runs the counter through the OpenROAD flow, `make
tables` sweeps the device tables again, `make sizing` compares the first-cut
sizes with the cells, `make tt-BENCH` runs one bench at tt, and `make
crossings`, `make mismatch`, `make qcode-step`, `make ring-open` and `make
readout-cosim` run the records outside CI (doc/crossings.rst,
doc/mismatch_q15.rst, doc/qcode_step.rst, doc/ringdown_open.rst and the
readout co-simulation in doc/datasheet.rst). The osc and power benches
probe the core by the names in its extraction, so they cannot run with
`signoff sim --schematic`.

## Contents

The project is laid out as follows.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: lna_in, qpair, capbank, qdac, bias, lna_out, cml2cmos, div16, lshift, core and the top level tflna |
| models/ | the lumped coil model (2.0 nH a side, Q of 15) and the Verilog-A model of the whole amplifier |
| charac/ | block characterisation, the model's fit and its bench against the transistors |
| rtl/ | fcount, the test-mode counter in SystemVerilog, delivered beside the analog top level |
| verif/ | the counter's self-checking testbench, its reset test and the readout co-simulation |
| flow/ | the counter's OpenROAD flow settings, constraints and script |
| layout/ | the gdstk script that draws the resonator core from the kit's device cells into build/layout, the reduction of its extraction and the probe lists taken from it |
| benches/ | ngspice decks, one a group of rows, and their shared fixtures |
| meas/ | S-parameters, peak, mu, coverage, transient and stress measurements, with `python3 -m meas.post` |
| sizing/ | device sweeps, their tables and the first-cut sizing script |
| scripts/ | plots and the results table |
| signoff/ | the sign-off configurations (tflna and the drawn core), the locked limits and corners, and the pending list |
| crossings/ | the crossing corners and the mismatch record's benches, run outside CI |
| doc/ | datasheet, design review, crossing, mismatch and qcode-step records, notes on design failures, plots |
| tests/ | tests of the measurement code, test inputs in tests/cases/ and the planted faults in tests/faults/ |

## Status

The whole circuit is at transistor level, with the resonator core drawn,
extracted and reduced in every bench, and it is judged at the four locked
corners (tt, slow_cold, fast_hot and slow_hot, with vddd apart from vdd),
with mismatch on the balance row. ccode, qcode and test enter the vdd domain
through level shifters. The Verilog-A model, characterised on the extracted
core, the counter with its testbench, reset test and OpenROAD flow, and four
planted faults (two in circuits, one in the layout, one in the logic) are
in. Every binding row is met at tt, slow_cold and fast_hot. At slow_hot,
where the npn13G2's beta falls near 280, the test mode does not start in
time at ccode 15 and the DAC copies lose their headroom, because the pair's
base feeds drop with beta. Six attempts at a bias that beta does not move
are recorded, and none was kept. The Q range, the model's test-frequency
term and the two stretch rows are open. `signoff/pending` lists each with
its reason, and CI prints it.
