Q code 15 on the mismatch samples
=================================

1 Purpose
---------

Q code 15 places the pair current closest to the start current of any
normal-mode code. The pair's current is a copy of its four-instance
reference, so the kit's per-instance area mismatch moves the pair current
against the start current on each part. The stability and ringdown rows are
judged at nominal only, so this record runs both at Q code 15 on the
mismatch samples that the balance row uses at fast_hot (seeds 1 to 30).

Sections 2 to 6 record the runs on earlier circuits. Section 7 holds the
whole record on the present cells, and its figures are the ones that
stand.

The capacitor code is ccode 0, the highest f0, where the coil's loss is
least and the pair current sits closest to the start current at fast_hot.
The RF input is at 50 ohm and shorted. lna_in loads each tank node by about
3.3 mS with a 50 ohm source and 1.4 mS with the input shorted (design
review, C11), so the shorted input leaves the least damping.

2 Conditions
------------

The runs were made on 2026-12-20 at commit 5c39189, with a working tree in
which cells/capbank.spice carried no estimated wire loads on the bank (40 fF
a side and 3 fF a unit node). The later commit c8bc365 changed the pair's
test-mode base feed and the limiter bias. Both are switched off in normal
mode, so they act on the held test-mode swing before each ringdown more
than on mu, but the record was not repeated on that commit.

.. list-table:: Benches of the record.
   :header-rows: 1
   :widths: 20 40 40

   * - Bench
     - Deck
     - Conditions
   * - stab_code
     - crossings/stab_code.sp, the stab bench at one capacitor code
     - fast_hot, ccode 0, Q code 15, four 50 ohm ports, 0.1 to 10 GHz
   * - ring_source
     - crossings/ring_source.sp, the ring bench with the RF source as a
       parameter, released at 152 ns
     - fast_hot, ccode 0, Q code 15, RF source 50 ohm or 1 mohm a side

mu covers every passive source and load, so the stab run at 50 ohm ports
also stands for the shorted input. The ring bench is a large-signal run and
depends on the termination, so it is run at both.

The ring_source bench holds test for 150 ns instead of 250 ns. At fast_hot
ccode 0 the held envelope strayed at most 0.14 % from its mean over the
20 ns before the edge in every run below, inside the 5 % that the post
allows.

3 Stability
-----------

``make mismatch`` ran the stab_code bench on all 30 samples. The least mu
is listed below for the ten samples with the least margin.

.. list-table:: Least mu at fast_hot, ccode 0, Q code 15.
   :header-rows: 1
   :widths: 20 20 20

   * - Sample
     - mu
     - At
   * - 23
     - 1.098
     - 2.19 GHz
   * - 3
     - 1.790
     - 2.19 GHz
   * - 26
     - 1.864
     - 2.19 GHz
   * - 8
     - 2.490
     - 2.19 GHz
   * - 2
     - 2.581
     - 2.19 GHz
   * - 10
     - 2.934
     - 2.21 GHz
   * - 6
     - 3.204
     - 2.21 GHz
   * - 24
     - 3.257
     - 2.19 GHz
   * - 7
     - 3.261
     - 2.21 GHz
   * - 12
     - 3.332
     - 2.21 GHz

Every sample meets the specification's limit of 1. The other 20 samples
lie between 3.34 and 5.59. Sample 23 keeps only 10 % of margin, which is
just under the 1.1 that the architecture sets for Q code 15 at the worst
code and corner.

4 Ringdown
----------

The ring_source bench ran on the ten samples with the least mu, and on
sample 1, at both terminations: 22 runs in all. The other 19 samples were
not run. The limit is the ringdown row's 20 dB. Held is the differential
envelope over the 20 ns before test falls.

.. list-table:: Ringdown at fast_hot, ccode 0, Q code 15, 5 to 55 ns after test falls.
   :header-rows: 1
   :widths: 12 12 19 19 19 19

   * - Sample
     - mu
     - Decay, 50 ohm
     - Held, 50 ohm
     - Decay, shorted
     - Held, shorted
   * - 23
     - 1.098
     - 48.8 dB
     - 372 mV
     - 35.7 dB
     - 372 mV
   * - 3
     - 1.790
     - 47.9 dB
     - 376 mV
     - 39.3 dB
     - 376 mV
   * - 26
     - 1.864
     - 56.3 dB
     - 416 mV
     - 39.3 dB
     - 416 mV
   * - 8
     - 2.490
     - 57.2 dB
     - 413 mV
     - 46.7 dB
     - 413 mV
   * - 2
     - 2.581
     - 49.0 dB
     - 420 mV
     - 46.3 dB
     - 420 mV
   * - 10
     - 2.934
     - 46.6 dB
     - 397 mV
     - 50.0 dB
     - 397 mV
   * - 6
     - 3.204
     - 67.3 dB
     - 388 mV
     - 50.0 dB
     - 388 mV
   * - 24
     - 3.257
     - 64.3 dB
     - 407 mV
     - 55.3 dB
     - 408 mV
   * - 7
     - 3.261
     - 43.7 dB
     - 401 mV
     - 55.0 dB
     - 401 mV
   * - 12
     - 3.332
     - 61.5 dB
     - 413 mV
     - 55.7 dB
     - 413 mV
   * - 1
     - 3.342
     - 45.8 dB
     - 387 mV
     - 59.4 dB
     - 387 mV

Every run meets the limit. The least ringdown is 35.7 dB, on sample 23 with
the RF input shorted, which is also the sample with the least mu. With the
input at 50 ohm the least is 43.7 dB (sample 7). The shorted input gives the
smaller decay on the four samples with the least mu, as the lighter damping
of a shorted input predicts.

The table of figures that the record needs is given below.

.. list-table:: Worst figures at fast_hot, ccode 0, Q code 15.
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Worst
     - Sample
     - Limit
   * - Least mu, 30 samples
     - 1.098
     - 23
     - at least 1
   * - Least ringdown, 11 samples, RF input shorted
     - 35.7 dB
     - 23
     - at least 20 dB
   * - Least ringdown, 11 samples, RF input at 50 ohm
     - 43.7 dB
     - 7
     - at least 20 dB

5 Runs
------

The figures above come from these commands, run from the project's root.

.. list-table:: Runs of the record.
   :header-rows: 1
   :widths: 50 50

   * - Command
     - Made
   * - ``signoff sim crossings/mismatch.toml stab_code -j 2 --corner fast_hot
       --samples 30 --out build/crossings/stab_q15`` (the first line of
       ``make mismatch``)
     - mu of samples 1 to 30
   * - ``signoff sim crossings/mismatch.toml ring_source -j 2 --corner
       fast_hot --samples 2 --out build/crossings/ring_q15`` (the second
       line of ``make mismatch`` with ``RING_SAMPLES=2``)
     - ringdown of samples 1 and 2 at both terminations
   * - ngspice on the deck that the previous command wrote for sample 1,
       with its seed line set to the sample and its rsource parameter to the
       termination, then ``python3 -m meas.post ring --edge-ns 152``, in
       build/crossing_work/ring_hand/
     - ringdown of the other samples in section 4

6 Stability on the final circuit
--------------------------------

Commit 0302c94 cut the DAC's fixed branch from 23 to 15 units and raised
the pair's base feed to 201 kohm, which moves Q code 15 further from the
start current. The stability part was run again on that commit with
``signoff sim crossings/mismatch.toml stab_code --corner fast_hot --samples
30`` (2026-12-21, RF ports at 50 ohm, ccode 0). The least mu over the 30
samples was 6.95, at sample 23, and the greatest 8.17, against 1.098 for
the same sample on the earlier circuit. The ringdown part and the shorted
input were not run again.

7 Present circuit, every sample
-------------------------------

``make mismatch CROSS_JOBS=4`` was run on 2026-12-21 at commit 416638a,
whose cells are those of the clean-clone CI run at daa15cb (lna_in biased
from a copy of one instance, at Nx=4). stab_code now drives each port pair
differentially, once at the input and once at the output, which gives the
same differential two-port as the four single-ended drives. ring_source ran
on all 30 samples at both terminations, 60 runs. The held envelope strayed
at most 0.14 % from its mean over the 20 ns before test fell in every run.

.. list-table:: Worst figures at fast_hot, ccode 0, Q code 15, 30 samples.
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Worst
     - Sample
     - Limit
   * - Least mu
     - 5.832
     - 29
     - at least 1
   * - Least ringdown, RF input at 50 ohm
     - 35.4 dB
     - 2
     - at least 20 dB
   * - Least ringdown, RF input shorted
     - 56.9 dB
     - 2
     - at least 20 dB

mu lies between 5.83 and 8.19 over the samples. The median ringdown is
45.5 dB at 50 ohm and 67.3 dB shorted. The ten samples with the least mu
are listed below.

.. list-table:: The ten samples with the least mu.
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Sample
     - mu
     - Decay, 50 ohm
     - Held, 50 ohm
     - Decay, shorted
     - Held, shorted
   * - 29
     - 5.832
     - 41.2 dB
     - 359 mV
     - 62.8 dB
     - 360 mV
   * - 8
     - 6.100
     - 48.6 dB
     - 379 mV
     - 69.4 dB
     - 379 mV
   * - 24
     - 6.327
     - 39.4 dB
     - 408 mV
     - 60.3 dB
     - 409 mV
   * - 21
     - 6.460
     - 43.0 dB
     - 392 mV
     - 64.1 dB
     - 392 mV
   * - 7
     - 6.741
     - 44.6 dB
     - 370 mV
     - 65.8 dB
     - 370 mV
   * - 28
     - 6.775
     - 62.4 dB
     - 387 mV
     - 83.9 dB
     - 388 mV
   * - 18
     - 7.148
     - 41.4 dB
     - 386 mV
     - 62.1 dB
     - 386 mV
   * - 25
     - 7.172
     - 40.1 dB
     - 356 mV
     - 61.4 dB
     - 357 mV
   * - 13
     - 7.188
     - 38.7 dB
     - 349 mV
     - 60.5 dB
     - 350 mV
   * - 1
     - 7.339
     - 41.1 dB
     - 354 mV
     - 62.7 dB
     - 355 mV

Every run meets both limits. On the present circuit the shorted input gives
the larger decay in every sample, where the earlier circuit gave the smaller
decay shorted on its four samples with the least mu. The cause was not
separated in simulation.
The figures were taken from the post logs of build/crossings/stab_q15 and
build/crossings/ring_q15 (``python3 -m crossings.collect`` lists them all).

