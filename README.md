# tflna: tunable filtering LNA on IHP SG13G2

tflna is a differential low-noise amplifier for the front end of a multi-band
receiver, hard IP on IHP SG13G2. It gives at least 10 dB of differential gain
at a centre frequency set by a 4-bit code anywhere from 1.45 to 1.95 GHz, and
filters in the same stage. A common-emitter npn13G2 input pair drives an LC
tank whose loss is partly cancelled by an npn13G2 pair cross-coupled through
capacitors, with grounded emitters and biased through its bases. A 4-bit MIM
bank tunes the tank, a 4-bit current DAC sets the pair's bias and so the
loaded Q, and a capacitive tap feeds a 50 ohm back-terminated output pair. In
test mode the pair is forced past oscillation, and the tank frequency is
divided by 16 for a counter on one digital pin. Supply is 1.08 to 1.32 V over
-40 to 85 C.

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
No results yet: run `make main`.
<!-- results end -->

The curves below come from the same runs: Sdd21 and Sdd11 over the 16
capacitor codes, and the loaded Q and peak gain over the 16 Q codes.

![Sdd21 and Sdd11 over ccode](doc/tflna_sdd21_codes.png)
![Q sweep](doc/tflna_q_sweep.png)

## Running it

The machine needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python
3.11 and `signoff`, the sign-off command that judges every figure against
the specification's limits. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

Set up and run the main job (every bench at tt, the plots and the results
table above):

    make setup && make main

Pass the tests (measurement and sizing tests, then `signoff run` over all
corners and mismatch), as CI does:

    make check

Other targets: `make tables` sweeps the device tables again, `make sizing`
compares the first-cut sizes with the cells, and `make tt-BENCH` runs one
bench at tt.

## Contents

The project is laid out as follows.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: lna_in, qpair, capbank, qdac, bias, lna_out, cml2cmos, div16, core and the top level tflna |
| models/ | the lumped coil model (2.0 nH a side, Q of 15) |
| benches/ | ngspice decks, one a group of rows, and their shared fixture |
| meas/ | S-parameters, peak, mu, coverage and transient measurements, with `python3 -m meas.post` |
| sizing/ | device sweeps, their tables and the first-cut sizing script |
| scripts/ | plots and the results table |
| signoff/ | the sign-off configuration, the locked limits and corners, and the pending list |
| doc/ | design review, notes on design failures, plots |
| tests/ | tests of the measurement code, and the test inputs in tests/cases/ |

## Status

The whole circuit is at transistor level and is judged at tt. Corners,
mismatch at the corners, the drawn core, the Verilog-A model, the counter and
its flow, and the planted faults are not done yet; `signoff/pending` lists
each of them with its reason, and CI prints it.
