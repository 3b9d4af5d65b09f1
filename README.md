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
The figures below were made by `signoff run` on signoff/tflna.toml and signoff/core.toml (2026-12-21, commit daa15cb). Each is the worst over the corners, codes and mismatch samples that its row covers, with where it fell and whether it comes from the schematic, the extracted core, the model or the RTL.

| Row | Worst figure | Limit | Status | Bench |
|---|---|---|---|---|
| gain (binding) | 12.22 dB (slow_cold, schematic) | at least 10 dB | met | gain |
| tune_low (binding) | 1.413 GHz (fast_hot, schematic) | at most 1.45 GHz | met | tune |
| tune_high (binding) | 2.034 GHz (slow_cold, schematic) | at least 1.95 GHz | met | tune |
| tune_cover (binding) | 100 % (tt, schematic) | at least 100 % | met | tune |
| stability (binding) | 7.426  (fast_hot, schematic) | at least 1  | met | stab |
| noise (binding) | 6.275 dB (fast_hot, schematic) | at most 7 dB | met | noise |
| balance (binding) | 31.68 dB (slow_cold sample 20, schematic) | at least 25 dB | met | mm |
| settle (binding) | 109.9 ns (slow_cold ccode=15, schematic) | at most 200 ns | met | osc |
| power (binding) | 14.72 mW (tt, schematic) | at most 16 mW | met | power |
| function_tt (binding) | 14.58 dB (tt, schematic) | at least 10 dB | met | chain |
| function (binding) | 12.22 dB (slow_cold, schematic) | at least 10 dB | met | chain |
| ringdown (binding) | 86.63 dB (slow_cold ccode=0, schematic) | at least 20 dB | met | ring |
| model_match (binding) | 0.0969 dB (fast_hot, model against schematic) | at most 0.5 dB | met | model |
| logic_bench (binding) | 0  (tt, RTL) | at most 0  | met | logic |
| logic_code (binding) | 0.771 LSB (tt, RTL) | at most 1 LSB | met | logic |
| logic_reset (binding) | 0  (tt, RTL) | at most 0  | met | logic |
| flow_drc (binding) | 0  (tt, routed counter) | at most 0  | met | flow |
| flow_setup (binding) | 3.639 ns (tt, routed counter) | at least 0 ns | met | flow |
| flow_hold (binding) | 0.1212 ns (tt, routed counter) | at least 0 ns | met | flow |
| iip3 (stretch) | -15.91 dBm (tt, model against schematic) | at least -15 dBm | missed | model |
| loaded_q (stretch) | 7.596  (fast_hot, schematic) | at least 18  | missed | qmax |
| readout_divide (own) | 16  (tt, schematic) | 15.9 to 16.1  | met | readout |
| settle_50ohm (own) | 94.27 ns (slow_cold ccode=15, schematic) | at most 200 ns | met | osc50 |
| test_stress (own) | 1.511 V (fast_hot ccode=15, schematic) | at most 1.6 V | met | osc |
| test_swing (own) | 235.7 mV (fast_hot ccode=15, schematic) | 120 to 250 mV | met | osc |
| dac_headroom_test (own) | 0.1158 V (slow_cold ccode=8, schematic) | at least 0.1 V | met | osc |
| dac_headroom_normal (own) | 0.1226 V (slow_cold, schematic) | at least 0.1 V | met | power |
| readout_error (own) | 0.3867 % (fast_hot ccode=0, schematic) | at most 1 % | met | osc |
| recover (own) | 9.555 ns (fast_hot, schematic) | at most 100 ns | met | recover |
| bank_q (own) | 19.43  (slow_cold, extracted) | at least 18.5  | met | core_bank |
| gain_extracted (own) | 11.86 dB (slow_cold, extracted) | at least 10 dB | met | gain_drawn |
<!-- results end -->

The time that the clean-clone CI run took is given below, with each bench's
share.

<!-- ci time begin -->
<!-- ci time end -->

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
