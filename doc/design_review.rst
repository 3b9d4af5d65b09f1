Design review
=============

1 Findings
----------

The plan was reviewed twice before design work, by reading and hand
calculation against the requirements. Each finding below gives the failing
case, its severity, the fix or the reason for none, and the test or run that
covers it. Findings R1 to R11 come from the first review and S1 to S4 from
the second. D1 to D3 were found in simulation while the first circuit was
built, and the changes they caused to the architecture (the pair's coupling
ratio, the ccode-tracking pair current and the stage reference ratios) have
not yet been through an independent review.

.. list-table:: Review findings and their cover.
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Balance at every corner. One area factor is drawn per npn13G2
       instance (sigma 10 %), so a single lna_out instance a side gives 17 to
       24 dB of Sdd21 over Scd21 against 25 dB.
     - critical
     - Separate instances, never ``m``: 6 a side in lna_in (each with its own
       emitter resistor), 9 a side in lna_out, 4 a side in the pair.
     - balance row, mm bench, 30 samples at three corners
   * - R2
     - The default Q code oscillated at tt because the DAC range was not
       scaled from the start current.
     - critical
     - The DAC is placed in units of the measured start current: code 15 at
       0.65 of it at ccode 0 in the first cut.
     - gain, chain and ringdown rows, Q sweep plot
   * - R3
     - mu falls below 1 once the loaded Q passes 15 to 20, because the RC
       feedback makes lna_in's load on the tank depend on the source.
     - critical
     - Code 15 stays under a loaded Q of about 13. The stab bench also prints
       the largest Sdd11. The loaded-Q stretch row prints unmet.
     - stability row, loaded_q stretch row
   * - R4
     - Tank capacitance moves 9 to 11 % with the corners, so a fixed ceiling
       left no tuning margin.
     - critical
     - Unit cell of 0.30 pF (0.28 pF a side after the off state) and a
       trimmed 1.1 pF differential pad capacitor: f0 from 1.35 to 2.14 GHz
       at tt (``make main`` at commit 4cffd5f).
     - tune rows at three corners
   * - R5
     - The oscillation can hold after test falls, because a grounded-emitter
       pair's large-signal gain rises with swing under stiff base bias.
     - critical
     - The base feed drops about Vt at code 15, and the reference diode's
       base is fed through four times that resistor, so beta cancels.
     - ringdown row at ccode 0 and 15
   * - R6
     - With no amplitude limit the test swing reaches saturation.
     - major
     - The self-bias limits the swing, but with the RF input open it is
       400 to 630 mV a side at tt, with a collector peak up to 1.79 V (osc
       bench, ``make main`` at commit 4cffd5f), and up to 1090 mV and 2.17 V
       at fast_hot (``signoff run`` in CI at commit 8f8ae90). The readout is AC-coupled.
       The osc bench prints swing, collector peak and output DC. A limit
       that holds 150 to 200 mV whatever the input termination is still
       open and stands in the pending list.
     - settle row, osc bench figures
   * - R7
     - At fast_hot, ccode 0 and 3-sigma mismatch, code 15 reached the start
       current.
     - major
     - Code 15 sits near 0.42 of the start current at ccode 0 at tt, which
       leaves room for the corner and mismatch.
     - stability and ringdown rows at fast_hot; the 22 uA crossing run is
       not done yet and stands in the pending list
   * - R8
     - Gate-switched DAC branches disturb the shared mirror gate line.
     - major
     - Every DAC branch flows always and is steered at its drain, and the DAC
       has its own gate line through an NMOS copy.
     - settle row at slow_cold; the qcode-step transient is not built yet
   * - R9
     - The test branch added to the running code and started too slowly.
     - major
     - Test mode ignores qcode and forces fixed plus test plus ccode units.
       The osc bench runs at qcode 0.
     - settle row
   * - R10
     - With the RF input open, lna_in loads the tank too heavily for the
       test current.
     - major
     - Test clamps lna_in's reference to ground. The osc bench runs with the
       input open. The 50 ohm and shorted input cases outside CI are not
       done yet and stand in the pending list.
     - settle row
   * - R11
     - The gain budget gave 26 to 28 dB, and cutting lna_in's gm would raise
       the noise figure past 7 dB.
     - major
     - lna_in keeps 30 mS a side and a capacitive tap of 0.7 takes the excess
       off after the tank: 15.0 dB and a noise figure of 5.7 dB at tt
       (``make main`` at commit 4cffd5f).
     - gain, noise and chain rows; IIP3 stretch row (model not built)
   * - S1
     - Test mode measures the oscillation with lna_in off, so the test
       frequency can sit about 1 % from the amplifier's f0 and the tester
       misreads the band.
     - major
     - Held in simulation: the test frequency sits 1.05 to 1.26 % below the
       Sdd21 peak at tt (7 to 11 code steps; osc bench, ``make main`` at
       commit 4cffd5f). The osc bench finds the normal-mode f0 by AC first and
       prints the offset (``test_offset_pct``). The correction and a row on
       the corrected code wait for the counter and the model.
     - osc bench figure; pending until the counter lands
   * - S2
     - Swing limiting through the base feed runs the test oscillation in
       bursts.
     - critical
     - Held in simulation. Fixed by a coupling ratio near 0.5 and a pair
       current that tracks ccode (see D1).
     - osc and ring benches; the ring bench fails when no oscillation is
       held before the edge
   * - S3
     - The counter does not know when a valid window starts, so the first
       code after test rises can be badly wrong.
     - major
     - Not built yet. The counter must synchronise test, hold valid and tdo
       low while it is low, open its first window at least 8 refclk cycles
       after it rises, and restart after a ccode change.
     - pending until the counter lands
   * - S4
     - Capacitance-only extraction leaves out the bank's wiring resistance,
       about 1.5 dB of gain at ccode 8.
     - major
     - Not built yet. The extracted core must carry series resistance on the
       tank and bank nets, or resistors computed from the drawn wires.
     - pending until the core is drawn
   * - D1
     - Test-mode bursts held for the planned pair, and one fixed test current
       overdrove ccode 0 by about 80 %.
     - critical
     - 25 fF coupling capacitors, and ccode adds 1.5 units a step in both
       modes and 2.25 more in test mode.
     - osc and ring benches; note ``failures/test_bursts.rst``
   * - D2
     - Stage references at a tenth of the current through equal-area devices
       gave ratios of 2 to 2.6, not 10.
     - major
     - Reference emitter resistors drop Vt ln(M/k) more.
     - power row; note ``failures/reference_ratio.rst``
   * - D3
     - With the planned pair, the RF input open and Q code 15, the amplifier
       oscillated at ccode 0 after test fell.
     - major
     - Held with the final pair: with the input open the envelope falls only
       10.9 dB (ccode 0) and 16.4 dB (ccode 15) from 5 to 55 ns after test
       falls at tt (ring bench with the source removed, on a working copy
       with 45 test units). The suspected cause, not shown yet, is that
       lna_in's bases recover through 5 kohm, so its damping returns late. The ring bench drives the input from 50 ohm as
       in use, and the open-input case stands in the pending list.
     - pending list
