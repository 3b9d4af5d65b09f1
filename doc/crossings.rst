Corner crossings
================

1 Crossing corners
------------------

The locked corners move process, supply, temperature, the passives and the
bias reference together (tt, slow_cold and fast_hot). The crossings below
take the combinations that the specification's ranges allow but those
corners never make: slow and cold at high supply, fast and hot at low supply,
passives against transistors, skewed MOS, the reference against its
resistor, slow MOS with the low-capacitance MIM corner at the divider, and
heat with slow HBTs. They are defined in crossings/crossings.toml, which
includes the sign-off configuration and adds only corners, so every bench
and row is the one that CI runs. They are run by ``make crossings`` and
never by CI.

The crossing corners are listed below. iref27 is the bias reference at 27 C,
and res, cap and hbt are the PDK's rppd and rhigh, cap_cmim and npn13G2
corners (cap bcs is the 0.9 times capacitance corner).

.. list-table:: Crossing corners.
   :header-rows: 1
   :widths: 26 10 10 10 10 10 10 14

   * - Name
     - MOS
     - vdd
     - Temp
     - res
     - cap
     - hbt
     - iref27
   * - slow_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
     - wcs
     - wcs
     - 18 uA
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - bcs
     - bcs
     - 22 uA
   * - ff_passive_wcs
     - ff
     - 1.2 V
     - 27 C
     - wcs
     - wcs
     - wcs
     - 18 uA
   * - ss_passive_bcs
     - ss
     - 1.2 V
     - 27 C
     - bcs
     - bcs
     - bcs
     - 22 uA
   * - sf
     - sf
     - 1.2 V
     - 27 C
     - typ
     - typ
     - typ
     - 20 uA
   * - fs
     - fs
     - 1.2 V
     - 27 C
     - typ
     - typ
     - typ
     - 20 uA
   * - fast_hot_iref22_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - bcs
     - wcs
     - 22 uA
   * - slow_cold_iref18_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - wcs
     - bcs
     - 18 uA
   * - slow_cold_mim_bcs
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - bcs
     - wcs
     - 18 uA
   * - hot_low_hbt_wcs
     - tt
     - 1.08 V
     - 85 C
     - typ
     - typ
     - wcs
     - 20 uA

Each block's shortest bench is run once at each crossing: gain, tune and
noise for the signal path, readout for the divider, and osc for the test
mode at ccode 0 and 15 with the RF input open. The divider crossing
(slow_cold_mim_bcs) runs readout alone. Three more records are made at the
locked corners: the noise figure split by the HBT corner, the test mode with
the RF input shorted, and osc at every capacitor code at fast_hot.

2 Runs
------

The record was made by ``make crossings CROSS_JOBS=2``, started on
2026-12-21 at 03:31 UTC on the cells of commit c218c36 (the only change from
0499861 was the top level's estimated core wiring, written as a parameter
with the same value). The sweep over every capacitor code at fast_hot was
started by hand at 03:55 with the target's own command line, into
build/crossings/osc_fast_hot_all, and the target was stopped before its own
copy of that stage. The crossing hot_low_hbt_wcs was added after the design
review's finding L1 and was run by hand at commit 4f4f9aa, whose cells are
the same, at ccode 0, 8 and 15 only. Its signal-path and readout stages
were run by ``signoff sim crossings/crossings.toml gain tune noise readout
--corner hot_low_hbt_wcs`` at commit 7b8e158, whose cells are also the same.

The stages and their output folders are listed below. Every table in
section 3 was written by ``python3 -m crossings.collect --rst FOLDER`` (with
``--extra test_offset_pct`` for the osc stages) from these folders. A value
outside its row's limits is marked missed.

.. list-table:: Stages of the record.
   :header-rows: 1
   :widths: 30 40 30

   * - Stage
     - Corners and cases
     - Output
   * - gain, tune, noise
     - the eight crossings of the first run
     - build/crossings/signal
   * - noise
     - tt, fast_hot, tt_hbt_wcs, fast_hot_hbt_wcs
     - build/crossings/noise_hbt
   * - readout
     - the eight crossings and slow_cold_mim_bcs
     - build/crossings/readout
   * - osc, RF input open
     - the eight crossings, ccode 0 and 15
     - build/crossings/osc
   * - osc, RF input shorted (1 mohm a side)
     - tt, slow_cold and fast_hot, ccode 0, 8 and 15
     - build/crossings/osc_shorted
   * - osc, RF input open
     - fast_hot, every ccode
     - build/crossings/osc_fast_hot_all
   * - osc, RF input open
     - hot_low_hbt_wcs, ccode 0, 8 and 15
     - build/crossings/osc_hot_low
   * - gain, tune, noise, readout
     - hot_low_hbt_wcs
     - build/crossings/signal_hot_low
   * - gain, tune, noise, after design review N1 (commit a0f7e14)
     - the nine crossings
     - build/crossings/signal_n1
   * - noise, after design review N1 (commit a0f7e14)
     - tt, fast_hot, tt_hbt_wcs, fast_hot_hbt_wcs, fast_hot_iref22_wcs
     - build/crossings/noise_hbt_n1

3 Results
---------

The limits are the specification's, except the divide ratio, tank swing,
stress peak and DAC headroom, which are the project's own rows in the
sign-off configuration. test_offset_pct is the test frequency's offset from
the normal-mode f0, printed by the osc bench and judged by no row here.

3.1 Signal path
~~~~~~~~~~~~~~~

The gain, tuning and noise figures at the crossings are given below. They
were run again after lna_in's reference and instance size changed (design
review N1), by the target's signal-path command line into
build/crossings/signal_n1 at commit a0f7e14.

.. list-table::
   :header-rows: 1

   * - Case
     - gain (dB)
     - tune_low (GHz)
     - tune_high (GHz)
     - tune_cover (%)
     - noise (dB)
   * - fast_hot_iref22_wcs
     - 13.67
     - 1.41
     - 2.224
     - 100
     - 6.501
   * - fast_hot_low
     - 14.99
     - 1.411
     - 2.233
     - 100
     - 5.933
   * - ff_passive_wcs
     - 12.44
     - 1.276
     - 2.038
     - 100
     - 5.929
   * - fs
     - 14.69
     - 1.339
     - 2.13
     - 100
     - 5.507
   * - hot_low_hbt_wcs
     - 10.83
     - 1.337
     - 2.12
     - 100
     - 6.138
   * - sf
     - 14.42
     - 1.339
     - 2.128
     - 100
     - 5.56
   * - slow_cold_high
     - 14.12
     - 1.276
     - 2.038
     - 100
     - 5.002
   * - slow_cold_iref18_bcs
     - 13.07
     - 1.278
     - 2.046
     - 100
     - 4.601
   * - ss_passive_bcs
     - 16.18
     - 1.412
     - 2.233
     - 100
     - 5.23

The noise figure is split by the HBT corner below, at the locked corners'
other settings, from the same commit into build/crossings/noise_hbt_n1.

.. list-table::
   :header-rows: 1

   * - Case
     - noise (dB)
   * - fast_hot
     - 6.275
   * - fast_hot_hbt_wcs
     - 6.63
   * - fast_hot_iref22_wcs
     - 6.501
   * - tt
     - 5.528
   * - tt_hbt_wcs
     - 5.745

3.2 Divider
~~~~~~~~~~~

The readout's division ratio from a 60 mV sine at 2.3 GHz is given below.

.. list-table::
   :header-rows: 1

   * - Case
     - readout_divide
   * - fast_hot_iref22_wcs
     - 16
   * - fast_hot_low
     - 16
   * - ff_passive_wcs
     - 16
   * - fs
     - 16
   * - hot_low_hbt_wcs
     - 16
   * - sf
     - 16
   * - slow_cold_high
     - 16
   * - slow_cold_iref18_bcs
     - 16.01
   * - slow_cold_mim_bcs
     - 16.01
   * - ss_passive_bcs
     - 16

3.3 Test mode at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The osc bench at the crossings, RF input open, is given below.

.. list-table::
   :header-rows: 1

   * - Case
     - settle (ns)
     - test_stress (V)
     - test_swing (mV)
     - dac_headroom_test (V)
     - test_offset_pct
   * - fast_hot_iref22_wcs ccode=0
     - 25.42
     - 1.464
     - 178.9
     - 0.3341
     - -0.00695
   * - fast_hot_iref22_wcs ccode=15
     - 87.8
     - 1.425
     - 115.1 (missed)
     - 0.148
     - 1.22
   * - fast_hot_low ccode=0
     - 23.09
     - 1.233
     - 197.5
     - 0.191
     - -0.642
   * - fast_hot_low ccode=15
     - 32.88
     - 1.25
     - 204.6
     - 0.1668
     - 0.225
   * - ff_passive_wcs ccode=0
     - 27.39
     - 1.355
     - 201.9
     - 0.2481
     - -0.329
   * - ff_passive_wcs ccode=15
     - 60.91
     - 1.354
     - 175.5
     - 0.184
     - 0.682
   * - fs ccode=0
     - 24.61
     - 1.356
     - 206.3
     - 0.2614
     - -0.472
   * - fs ccode=15
     - 36.84
     - 1.375
     - 208
     - 0.2348
     - 0.434
   * - sf ccode=0
     - 25.08
     - 1.357
     - 207.1
     - 0.2636
     - -0.551
   * - sf ccode=15
     - 36.85
     - 1.37
     - 201.8
     - 0.2417
     - 0.459
   * - slow_cold_high ccode=0
     - 27.1
     - 1.475
     - 208.4
     - 0.3446
     - -0.598
   * - slow_cold_high ccode=15
     - 46.43
     - 1.486
     - 194.6
     - 0.3276
     - 0.00763
   * - slow_cold_iref18_bcs ccode=0
     - 31.2
     - 1.256
     - 244.6
     - 0.15
     - -1.02
   * - slow_cold_iref18_bcs ccode=15
     - 45.54
     - 1.252
     - 216.5
     - 0.1425
     - -0.417
   * - ss_passive_bcs ccode=0
     - 22.43
     - 1.359
     - 212.1
     - 0.2732
     - -0.808
   * - ss_passive_bcs ccode=15
     - 26.78
     - 1.383
     - 228.3
     - 0.2539
     - -0.143

The osc bench at hot_low_hbt_wcs is given below.

.. list-table::
   :header-rows: 1

   * - Case
     - settle (ns)
     - test_stress (V)
     - test_swing (mV)
     - dac_headroom_test (V)
     - test_offset_pct
   * - hot_low_hbt_wcs ccode=0
     - 39.91
     - 1.21
     - 157.5
     - 0.1628
     - -0.0177
   * - hot_low_hbt_wcs ccode=8
     - 104.6
     - 1.183
     - 112.9 (missed)
     - 0.1167
     - 0.731
   * - hot_low_hbt_wcs ccode=15
     - 265 (missed)
     - 1.144
     - 67.43 (missed)
     - 0.07818 (missed)
     - 0.884

3.4 Test mode with the RF input shorted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The osc bench with 1 mohm a side on the RF input is given below.

.. list-table::
   :header-rows: 1

   * - Case
     - settle (ns)
     - test_stress (V)
     - test_swing (mV)
     - dac_headroom_test (V)
     - test_offset_pct
   * - fast_hot ccode=0 rsource=0.001
     - 16.47
     - 1.527
     - 217.8
     - 0.3991
     - -0.608
   * - fast_hot ccode=8 rsource=0.001
     - 20.55
     - 1.497
     - 226.1
     - 0.3722
     - 0.135
   * - fast_hot ccode=15 rsource=0.001
     - 33.88
     - 1.512
     - 238.3
     - 0.3658
     - 0.567
   * - slow_cold ccode=0 rsource=0.001
     - 32.73
     - 1.225
     - 186.4
     - 0.128
     - -0.63
   * - slow_cold ccode=8 rsource=0.001
     - 69.36
     - 1.213
     - 155.4
     - 0.1158
     - -0.106
   * - slow_cold ccode=15 rsource=0.001
     - 91.73
     - 1.214
     - 151.3
     - 0.1182
     - -0.123
   * - tt ccode=0 rsource=0.001
     - 20.87
     - 1.37
     - 208.2
     - 0.2624
     - -0.554
   * - tt ccode=8 rsource=0.001
     - 27.01
     - 1.363
     - 200.8
     - 0.2414
     - -0.00989
   * - tt ccode=15 rsource=0.001
     - 30.15
     - 1.373
     - 205.8
     - 0.2382
     - 0.434

3.5 Test mode at every capacitor code at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The osc bench at fast_hot over every capacitor code is given below. The
collector and bank-switch peak stays between 1.489 and 1.512 V, so no
common-mode resonance near 2 f0 raises it at the middle codes.

.. list-table::
   :header-rows: 1

   * - Case
     - settle (ns)
     - test_stress (V)
     - test_swing (mV)
     - dac_headroom_test (V)
     - test_offset_pct
   * - fast_hot ccode=0
     - 18.69
     - 1.489
     - 216.4
     - 0.3991
     - -0.568
   * - fast_hot ccode=1
     - 19.1
     - 1.489
     - 220.1
     - 0.3962
     - -0.587
   * - fast_hot ccode=2
     - 19.41
     - 1.489
     - 224.6
     - 0.3926
     - -0.436
   * - fast_hot ccode=3
     - 20.16
     - 1.492
     - 228.8
     - 0.3902
     - -0.22
   * - fast_hot ccode=4
     - 20.35
     - 1.491
     - 225.1
     - 0.3836
     - -0.287
   * - fast_hot ccode=5
     - 20.49
     - 1.495
     - 229.4
     - 0.3819
     - -0.246
   * - fast_hot ccode=6
     - 21.12
     - 1.499
     - 232.9
     - 0.3795
     - -0.13
   * - fast_hot ccode=7
     - 21.16
     - 1.503
     - 236.9
     - 0.3781
     - 0.00764
   * - fast_hot ccode=8
     - 21.75
     - 1.496
     - 225.3
     - 0.3722
     - 0.151
   * - fast_hot ccode=9
     - 21.7
     - 1.5
     - 229.3
     - 0.3718
     - 0.209
   * - fast_hot ccode=10
     - 22.23
     - 1.504
     - 232.6
     - 0.3706
     - 0.171
   * - fast_hot ccode=11
     - 22.11
     - 1.507
     - 235.7
     - 0.3703
     - 0.323
   * - fast_hot ccode=12
     - 23.26
     - 1.503
     - 229.4
     - 0.3667
     - 0.344
   * - fast_hot ccode=13
     - 24.43
     - 1.506
     - 232.3
     - 0.3666
     - 0.507
   * - fast_hot ccode=14
     - 24.24
     - 1.509
     - 235.2
     - 0.3659
     - 0.477
   * - fast_hot ccode=15
     - 25.42
     - 1.512
     - 237.6
     - 0.3658
     - 0.578

4 Misses and open cases
-----------------------

Every row holds at the crossings except the cases below, which stand in the
pending list.

* Test mode when hot with slow HBTs (design review L1 and L2): at
  hot_low_hbt_wcs the oscillation settles only at 265 ns with 67 mV a side
  and 0.078 V of DAC headroom at ccode 15, and gives 113 mV a side at
  ccode 8. At fast_hot_iref22_wcs the swing is 115 mV a side at ccode 15.
  One attempt is recorded in doc/failures/test_start_hot_hbt_wcs.rst
  (test_start_hot_hbt_wcs).

The shorted RF input now keeps the swing within the window at every locked
corner (238 mV at fast_hot ccode 15), where the earlier circuit gave 255 mV.

Before lna_in's reference changed, the noise figure missed 7 dB when hot
with wcs HBTs (7.46 dB at fast_hot_iref22_wcs, 8.04 dB at fast_hot_hbt_wcs
and 7.42 dB at hot_low_hbt_wcs), and the gain was 9.52 dB at
hot_low_hbt_wcs. The signal-path stage above, run after the change, meets
every row at every crossing (note on the noise figure when hot with slow
HBTs).

Not run: hot_low_hbt_wcs at ccodes other than 0, 8 and 15, the crossings
with a 50 ohm or shorted RF input (the termination is run at the locked
corners, where the test mode's loading was shown not to depend on it), and
the ring and recover benches at any crossing. None of these is among the
cases that the crossing record was set to cover.
