Corner crossings
================

1 Crossing corners
------------------

The locked corners move process, supply, temperature, the passives and the
bias reference together (tt, slow_cold and fast_hot). The crossings below
take the combinations that the specification's ranges allow but those
corners never make: slow and cold at high supply, fast and hot at low supply,
passives against transistors, skewed MOS, the reference against its
resistor, and slow MOS with the low-capacitance MIM corner at the divider.
They are defined in crossings/crossings.toml, which includes the sign-off
configuration and adds only corners, so every bench and row is the one that
CI runs. They are run by ``make crossings`` and never by CI.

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

Each block's shortest bench is run once at each crossing: gain, tune and
noise for the signal path, readout for the divider, and osc for the test
mode at ccode 0 and 15 with the RF input open. The divider crossing
(slow_cold_mim_bcs) runs readout alone. Two more records are made at the
locked corners: the test mode with the RF input shorted, and osc at every
capacitor code at fast_hot.

2 Runs
------

The record was made by ``make crossings CROSS_JOBS=1`` on 2026-12-20,
started at 23:29 UTC at commit 5c39189, with a working tree in which
cells/capbank.spice carried no estimated wire loads on the bank (40 fF a
side and 3 fF a unit node). signoff sim reads the cells when it starts, so
each stage ran on the tree of its own start. The signal-path and readout
stages ran before commit c8bc365, which changed the pair's test-mode base
feed and the limiter bias, both off in normal mode. The osc stages started
after commit 7f0d6d3 and ran on it.

The circuit changed after the record was made. Commit 0302c94 cut the
DAC's fixed branch from 23 to 15 units (and raised the test branch from 58
to 66), raised the pair's base feed from 157 to 201 kohm, and commit c8bc365
set the test-mode feed to 28 kohm and the limiter's share to 0.90. The
figures below are those of the earlier circuit, and the record stands open
until it is run again on the final one.

The osc stages did not all finish within the time given to the record, and
the test mode with the RF input shorted and the sweep over every capacitor
code at fast_hot were started by hand with the target's own command lines,
in parallel with the target. Section 6 lists every case that was not run.
The split of the noise figure by the HBT corner (section 3.10) was run
with the target's own command line at commit 7f0d6d3.

The stages and their output folders are listed below.

.. list-table:: Stages of the record.
   :header-rows: 1
   :widths: 30 40 30

   * - Stage
     - Corners and cases
     - Output
   * - gain, tune, noise
     - the eight crossings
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
     - build/crossings/osc_fast_hot

``python3 -m crossings.collect build/crossings`` lists every row, value and
printed figure of these folders.

3 Results at the crossings
--------------------------

The limits are the specification's, except the divide ratio, tank swing,
stress peak and DAC headroom, which are the project's own rows in the
sign-off configuration. A value marked not run had no result when the record
was closed.

3.1 slow_cold_high
~~~~~~~~~~~~~~~~~~

The figures at slow_cold_high are given below.

.. list-table:: Figures at slow_cold_high.
   :header-rows: 1
   :widths: 34 18 24 24

   * - Figure
     - Value
     - Limit
     - Status
   * - Peak Sdd21, ccode 8
     - 15.19 dB
     - at least 10 dB
     - met
   * - Lowest f0
     - 1.284 GHz
     - at most 1.45 GHz
     - met
   * - Highest f0
     - 2.070 GHz
     - at least 1.95 GHz
     - met
   * - Band coverage
     - 100.0 %
     - at least 100 %
     - met
   * - Noise figure, ccode 8
     - 5.85 dB
     - at most 7 dB
     - met
   * - Divide ratio
     - 15.999
     - 15.9 to 16.1
     - met
   * - Settling, ccode 0
     - 24.5 ns
     - at most 200 ns
     - met
   * - Tank swing, ccode 0
     - 218 mV
     - 120 to 250 mV
     - met
   * - Stress peak, ccode 0
     - 1.490 V
     - at most 1.6 V
     - met
   * - DAC headroom, ccode 0
     - 0.349 V
     - at least 0.1 V
     - met
   * - Settling, ccode 15
     - 42.4 ns
     - at most 200 ns
     - met
   * - Tank swing, ccode 15
     - 205 mV
     - 120 to 250 mV
     - met
   * - Stress peak, ccode 15
     - 1.494 V
     - at most 1.6 V
     - met
   * - DAC headroom, ccode 15
     - 0.330 V
     - at least 0.1 V
     - met

3.2 fast_hot_low
~~~~~~~~~~~~~~~~

The figures at fast_hot_low are given below.

.. list-table:: Figures at fast_hot_low.
   :header-rows: 1
   :widths: 34 18 24 24

   * - Figure
     - Value
     - Limit
     - Status
   * - Peak Sdd21, ccode 8
     - 15.94 dB
     - at least 10 dB
     - met
   * - Lowest f0
     - 1.421 GHz
     - at most 1.45 GHz
     - met
   * - Highest f0
     - 2.268 GHz
     - at least 1.95 GHz
     - met
   * - Band coverage
     - 100.0 %
     - at least 100 %
     - met
   * - Noise figure, ccode 8
     - 6.87 dB
     - at most 7 dB
     - met
   * - Divide ratio
     - 16.003
     - 15.9 to 16.1
     - met
   * - Settling, ccode 0
     - 20.7 ns
     - at most 200 ns
     - met
   * - Tank swing, ccode 0
     - 211 mV
     - 120 to 250 mV
     - met
   * - Stress peak, ccode 0
     - 1.242 V
     - at most 1.6 V
     - met
   * - DAC headroom, ccode 0
     - 0.199 V
     - at least 0.1 V
     - met
   * - Settling, ccode 15
     - 30.6 ns
     - at most 200 ns
     - met
   * - Tank swing, ccode 15
     - 220 mV
     - 120 to 250 mV
     - met
   * - Stress peak, ccode 15
     - 1.261 V
     - at most 1.6 V
     - met
   * - DAC headroom, ccode 15
     - 0.171 V
     - at least 0.1 V
     - met

3.3 ff_passive_wcs
~~~~~~~~~~~~~~~~~~

The figures at ff_passive_wcs are given below.

.. list-table:: Figures at ff_passive_wcs.
   :header-rows: 1
   :widths: 34 18 24 24

   * - Figure
     - Value
     - Limit
     - Status
   * - Peak Sdd21, ccode 8
     - 12.93 dB
     - at least 10 dB
     - met
   * - Lowest f0
     - 1.284 GHz
     - at most 1.45 GHz
     - met
   * - Highest f0
     - 2.070 GHz
     - at least 1.95 GHz
     - met
   * - Band coverage
     - 100.0 %
     - at least 100 %
     - met
   * - Noise figure, ccode 8
     - 7.24 dB
     - at most 7 dB
     - **missed**
   * - Divide ratio
     - 15.999
     - 15.9 to 16.1
     - met
   * - Settling, ccode 0
     - not run
     - at most 200 ns
     - open
   * - Tank swing, ccode 0
     - not run
     - 120 to 250 mV
     - open
   * - Stress peak, ccode 0
     - not run
     - at most 1.6 V
     - open
   * - DAC headroom, ccode 0
     - not run
     - at least 0.1 V
     - open
   * - Settling, ccode 15
     - not run
     - at most 200 ns
     - open
   * - Tank swing, ccode 15
     - not run
     - 120 to 250 mV
     - open
   * - Stress peak, ccode 15
     - not run
     - at most 1.6 V
     - open
   * - DAC headroom, ccode 15
     - not run
     - at least 0.1 V
     - open

3.4 ss_passive_bcs
~~~~~~~~~~~~~~~~~~

The figures at ss_passive_bcs are given below.

.. list-table:: Figures at ss_passive_bcs.
   :header-rows: 1
   :widths: 34 18 24 24

   * - Figure
     - Value
     - Limit
     - Status
   * - Peak Sdd21, ccode 8
     - 17.42 dB
     - at least 10 dB
     - met
   * - Lowest f0
     - 1.421 GHz
     - at most 1.45 GHz
     - met
   * - Highest f0
     - 2.269 GHz
     - at least 1.95 GHz
     - met
   * - Band coverage
     - 100.0 %
     - at least 100 %
     - met
   * - Noise figure, ccode 8
     - 5.98 dB
     - at most 7 dB
     - met
   * - Divide ratio
     - 16.003
     - 15.9 to 16.1
     - met
   * - Settling, ccode 0
     - not run
     - at most 200 ns
     - open
   * - Tank swing, ccode 0
     - not run
     - 120 to 250 mV
     - open
   * - Stress peak, ccode 0
     - not run
     - at most 1.6 V
     - open
   * - DAC headroom, ccode 0
     - not run
     - at least 0.1 V
     - open
   * - Settling, ccode 15
     - not run
     - at most 200 ns
     - open
   * - Tank swing, ccode 15
     - not run
     - 120 to 250 mV
     - open
   * - Stress peak, ccode 15
     - not run
     - at most 1.6 V
     - open
   * - DAC headroom, ccode 15
     - not run
     - at least 0.1 V
     - open

3.5 sf
~~~~~~

The figures at sf are given below.

.. list-table:: Figures at sf.
   :header-rows: 1
   :widths: 34 18 24 24

   * - Figure
     - Value
     - Limit
     - Status
   * - Peak Sdd21, ccode 8
     - 15.37 dB
     - at least 10 dB
     - met
   * - Lowest f0
     - 1.347 GHz
     - at most 1.45 GHz
     - met
   * - Highest f0
     - 2.161 GHz
     - at least 1.95 GHz
     - met
   * - Band coverage
     - 100.0 %
     - at least 100 %
     - met
   * - Noise figure, ccode 8
     - 6.51 dB
     - at most 7 dB
     - met
   * - Divide ratio
     - 16.002
     - 15.9 to 16.1
     - met
   * - Settling, ccode 0
     - not run
     - at most 200 ns
     - open
   * - Tank swing, ccode 0
     - not run
     - 120 to 250 mV
     - open
   * - Stress peak, ccode 0
     - not run
     - at most 1.6 V
     - open
   * - DAC headroom, ccode 0
     - not run
     - at least 0.1 V
     - open
   * - Settling, ccode 15
     - not run
     - at most 200 ns
     - open
   * - Tank swing, ccode 15
     - not run
     - 120 to 250 mV
     - open
   * - Stress peak, ccode 15
     - not run
     - at most 1.6 V
     - open
   * - DAC headroom, ccode 15
     - not run
     - at least 0.1 V
     - open

3.6 fs
~~~~~~

The figures at fs are given below.

.. list-table:: Figures at fs.
   :header-rows: 1
   :widths: 34 18 24 24

   * - Figure
     - Value
     - Limit
     - Status
   * - Peak Sdd21, ccode 8
     - 15.66 dB
     - at least 10 dB
     - met
   * - Lowest f0
     - 1.348 GHz
     - at most 1.45 GHz
     - met
   * - Highest f0
     - 2.163 GHz
     - at least 1.95 GHz
     - met
   * - Band coverage
     - 100.0 %
     - at least 100 %
     - met
   * - Noise figure, ccode 8
     - 6.48 dB
     - at most 7 dB
     - met
   * - Divide ratio
     - 16.001
     - 15.9 to 16.1
     - met
   * - Settling, ccode 0
     - not run
     - at most 200 ns
     - open
   * - Tank swing, ccode 0
     - not run
     - 120 to 250 mV
     - open
   * - Stress peak, ccode 0
     - not run
     - at most 1.6 V
     - open
   * - DAC headroom, ccode 0
     - not run
     - at least 0.1 V
     - open
   * - Settling, ccode 15
     - not run
     - at most 200 ns
     - open
   * - Tank swing, ccode 15
     - not run
     - 120 to 250 mV
     - open
   * - Stress peak, ccode 15
     - not run
     - at most 1.6 V
     - open
   * - DAC headroom, ccode 15
     - not run
     - at least 0.1 V
     - open

3.7 fast_hot_iref22_wcs
~~~~~~~~~~~~~~~~~~~~~~~

The figures at fast_hot_iref22_wcs are given below.

.. list-table:: Figures at fast_hot_iref22_wcs.
   :header-rows: 1
   :widths: 34 18 24 24

   * - Figure
     - Value
     - Limit
     - Status
   * - Peak Sdd21, ccode 8
     - 14.09 dB
     - at least 10 dB
     - met
   * - Lowest f0
     - 1.420 GHz
     - at most 1.45 GHz
     - met
   * - Highest f0
     - 2.263 GHz
     - at least 1.95 GHz
     - met
   * - Band coverage
     - 100.0 %
     - at least 100 %
     - met
   * - Noise figure, ccode 8
     - 8.01 dB
     - at most 7 dB
     - **missed**
   * - Divide ratio
     - 16.000
     - 15.9 to 16.1
     - met
   * - Settling, ccode 0
     - not run
     - at most 200 ns
     - open
   * - Tank swing, ccode 0
     - not run
     - 120 to 250 mV
     - open
   * - Stress peak, ccode 0
     - not run
     - at most 1.6 V
     - open
   * - DAC headroom, ccode 0
     - not run
     - at least 0.1 V
     - open
   * - Settling, ccode 15
     - not run
     - at most 200 ns
     - open
   * - Tank swing, ccode 15
     - not run
     - 120 to 250 mV
     - open
   * - Stress peak, ccode 15
     - not run
     - at most 1.6 V
     - open
   * - DAC headroom, ccode 15
     - not run
     - at least 0.1 V
     - open

3.8 slow_cold_iref18_bcs
~~~~~~~~~~~~~~~~~~~~~~~~

The figures at slow_cold_iref18_bcs are given below.

.. list-table:: Figures at slow_cold_iref18_bcs.
   :header-rows: 1
   :widths: 34 18 24 24

   * - Figure
     - Value
     - Limit
     - Status
   * - Peak Sdd21, ccode 8
     - 13.69 dB
     - at least 10 dB
     - met
   * - Lowest f0
     - 1.285 GHz
     - at most 1.45 GHz
     - met
   * - Highest f0
     - 2.074 GHz
     - at least 1.95 GHz
     - met
   * - Band coverage
     - 100.0 %
     - at least 100 %
     - met
   * - Noise figure, ccode 8
     - 5.53 dB
     - at most 7 dB
     - met
   * - Divide ratio
     - 16.010
     - 15.9 to 16.1
     - met
   * - Settling, ccode 0
     - not run
     - at most 200 ns
     - open
   * - Tank swing, ccode 0
     - not run
     - 120 to 250 mV
     - open
   * - Stress peak, ccode 0
     - not run
     - at most 1.6 V
     - open
   * - DAC headroom, ccode 0
     - not run
     - at least 0.1 V
     - open
   * - Settling, ccode 15
     - not run
     - at most 200 ns
     - open
   * - Tank swing, ccode 15
     - not run
     - 120 to 250 mV
     - open
   * - Stress peak, ccode 15
     - not run
     - at most 1.6 V
     - open
   * - DAC headroom, ccode 15
     - not run
     - at least 0.1 V
     - open

3.9 slow_cold_mim_bcs
~~~~~~~~~~~~~~~~~~~~~

The divider alone runs at this crossing, with the result below.

.. list-table:: Divider at slow_cold_mim_bcs.
   :header-rows: 1
   :widths: 34 18 24 24

   * - Figure
     - Value
     - Limit
     - Status
   * - Divide ratio
     - 16.011
     - 15.9 to 16.1
     - met

3.10 Noise figure against the HBT corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise bench was run once more with the HBT corner alone moved to wcs, at commit 7f0d6d3. The results are given below.

.. list-table:: Noise figure at ccode 8 against the HBT corner.
   :header-rows: 1
   :widths: 34 18 24 24

   * - Corner
     - Noise figure
     - Limit
     - Status
   * - tt
     - 6.54 dB
     - at most 7 dB
     - met
   * - tt_hbt_wcs
     - 7.16 dB
     - at most 7 dB
     - **missed**
   * - fast_hot
     - 7.31 dB
     - at most 7 dB
     - **missed**
   * - fast_hot_hbt_wcs
     - 8.70 dB
     - at most 7 dB
     - **missed**

4 Test mode with the RF input shorted
-------------------------------------

The test mode was run with the RF input shorted (1 mohm a side) at the
locked corners, on the osc bench with its rsource parameter set. The
results are given below.

.. list-table:: Test mode with the RF input shorted.
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner, code
     - Settling (at most 200 ns)
     - Tank swing (120 to 250 mV)
     - Stress peak (at most 1.6 V)
     - DAC headroom (at least 0.1 V)
   * - fast_hot ccode 0
     - 14.1 ns, met
     - 230 mV, met
     - 1.560 V, met
     - 0.409 V, met
   * - fast_hot ccode 8
     - 19.9 ns, met
     - 240 mV, met
     - 1.506 V, met
     - 0.379 V, met
   * - fast_hot ccode 15
     - 33.7 ns, met
     - 255 mV, **missed**
     - 1.524 V, met
     - 0.371 V, met
   * - slow_cold ccode 0
     - 29.6 ns, met
     - 196 mV, met
     - 1.231 V, met
     - 0.132 V, met
   * - slow_cold ccode 8
     - not run
     - not run
     - not run
     - not run
   * - slow_cold ccode 15
     - 79.7 ns, met
     - 162 mV, met
     - 1.222 V, met
     - 0.121 V, met
   * - tt ccode 0
     - not run
     - not run
     - not run
     - not run
   * - tt ccode 8
     - not run
     - not run
     - not run
     - not run
   * - tt ccode 15
     - not run
     - not run
     - not run
     - not run

At fast_hot ccode 15 the settled swing is 255 mV a side, above the 250 mV
of the project's swing row (which holds the open input). Every other
finished case meets the rows.

5 Test mode at every capacitor code at fast_hot
-----------------------------------------------

The osc bench was run at fast_hot over the capacitor codes in order from
ccode 0, to look for a raised collector peak at middle codes. The results
are given below.

.. list-table:: Test mode at fast_hot, RF input open.
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - ccode
     - Settling (at most 200 ns)
     - Tank swing (120 to 250 mV)
     - Stress peak (at most 1.6 V)
     - DAC headroom (at least 0.1 V)
   * - 0
     - 18.1 ns, met
     - 229 mV, met
     - 1.508 V, met
     - 0.409 V, met
   * - 1
     - 18.5 ns, met
     - 233 mV, met
     - 1.506 V, met
     - 0.405 V, met
   * - 2
     - not run
     - not run
     - not run
     - not run
   * - 3
     - 19.0 ns, met
     - 241 mV, met
     - 1.505 V, met
     - 0.398 V, met
   * - 4
     - not run
     - not run
     - not run
     - not run
   * - 5
     - not run
     - not run
     - not run
     - not run
   * - 6
     - not run
     - not run
     - not run
     - not run
   * - 7
     - not run
     - not run
     - not run
     - not run
   * - 8
     - not run
     - not run
     - not run
     - not run
   * - 9
     - not run
     - not run
     - not run
     - not run
   * - 10
     - not run
     - not run
     - not run
     - not run
   * - 11
     - not run
     - not run
     - not run
     - not run
   * - 12
     - not run
     - not run
     - not run
     - not run
   * - 13
     - not run
     - not run
     - not run
     - not run
   * - 14
     - not run
     - not run
     - not run
     - not run
   * - 15
     - not run
     - not run
     - not run
     - not run

Only ccode 0, 1 and 3 finished, and all three meet the rows with collector
and switch peaks near 1.51 V. The middle codes, where a common-mode
resonance near 2 f0 was suspected, are not covered yet.

6 Misses and open cases
-----------------------

The following rows miss at a crossing.

- Noise figure at fast_hot_iref22_wcs (8.01 dB) and ff_passive_wcs
  (7.24 dB), against 7 dB. Both take the HBT at its wcs corner at 27 C or
  above. The split in section 3.10 shows that the HBT corner alone moves the
  figure by +0.6 dB at tt and +1.4 dB at fast_hot, and that the locked
  fast_hot corner misses as well at commit 7f0d6d3 (7.31 dB). The locked
  corners pair the wcs HBT only with -40 C, where the thermal noise is
  lowest. The cause inside the HBT (base resistance or beta) was not
  separated.
- Tank swing at fast_hot ccode 15 with the RF input shorted (255 mV a
  side, against 250 mV).

The following cases were not run within the time given to the record, and
stand open:

- osc at ff_passive_wcs, ccode 0.
- osc at ff_passive_wcs, ccode 15.
- osc at ss_passive_bcs, ccode 0.
- osc at ss_passive_bcs, ccode 15.
- osc at sf, ccode 0.
- osc at sf, ccode 15.
- osc at fs, ccode 0.
- osc at fs, ccode 15.
- osc at fast_hot_iref22_wcs, ccode 0.
- osc at fast_hot_iref22_wcs, ccode 15.
- osc at slow_cold_iref18_bcs, ccode 0.
- osc at slow_cold_iref18_bcs, ccode 15.
- osc with the RF input shorted at slow_cold, ccode 8.
- osc with the RF input shorted at tt, ccode 0.
- osc with the RF input shorted at tt, ccode 8.
- osc with the RF input shorted at tt, ccode 15.
- osc at fast_hot, ccode 2, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14 and 15.
