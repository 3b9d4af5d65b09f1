Design review
=============

1 Findings
----------

The plan was reviewed twice before design work, by reading and hand
calculation against the requirements. Each finding below gives the failing
case, its severity, the fix or the reason for none, and the test or run that
covers it. Findings R1 to R11 come from the first review and S1 to S4 from
the second. D1 to D3 were found in simulation while the first circuit was
built. The first circuit, with the changes D1 to D3 caused (the pair's
coupling ratio, the ccode-tracking pair current and the stage reference
ratios), was then reviewed by hand calculation and one short simulation
(C1 to C8), and the revised test mode by hand calculation (C9 to C13).
The limiter circuit that answers C2 and C9 (an uncrossed npn pair on the
tank with a divider bias) and the switched base feed were chosen after
those reviews, and were then reviewed on their own by hand calculation and
15 short simulations (L1 and L2). N1 and N2 were found when the noise figure at the
crossings was split by device. V1 to V6 come from a review of the drawn core
and the closed corners, whose suspected faults were run on scratch copies of
the project.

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
     - The base feed is 2 r_pi at Q code 15, ccode 0 and fast_hot (157 kohm
       of rppd), and the pair's reference is a 1:1 copy of one side with the
       same feed, so beta cancels. Test mode adds 28 kohm in parallel on
       both. After release the envelope falls 29 dB or more from 5 to 55 ns
       in the runs of the working copy (chain without the readout, Q code
       15, input open, at 50 ohm and shorted, tt, slow_cold and fast_hot),
       and with the input open it is under 0.1 mV within 5 ns.
     - ringdown row at ccode 0 and 15
   * - R6
     - With no amplitude limit the test swing reaches saturation.
     - major
     - The first circuit's self-bias let the swing reach 400 to 630 mV a
       side at tt and 1090 mV at fast_hot with the RF input open. The
       reworked test mode holds it with a within-cycle limiter (C2, C9).
       The readout is AC-coupled. The osc bench prints swing, collector
       peak, bank switch peak and output DC.
     - settle row, osc bench figures
   * - R7
     - At fast_hot, ccode 0 and 3-sigma mismatch, code 15 reached the start
       current.
     - major
     - Code 15 sits at 0.47, 0.50 and 0.45 of the start current at ccode 0,
       8 and 15 at tt (Q sweep at tt, 1/Q taken linearly to zero; 23 fixed
       units plus 15 code units and 1.5 units a ccode step). The pair's
       reference is four instances, so the ratio carries four draws.
     - stability and ringdown rows at fast_hot; the 22 uA crossing in
       doc/crossings.rst; stab and ring on the fast_hot mismatch samples in
       doc/mismatch_q15.rst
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
     - Test opens lna_in's emitters and its feedback path and ties its
       bases to their reference (C1, C3, C13). The osc bench runs with the
       input open and at 50 ohm, and the shorted input is in
       doc/crossings.rst.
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
     - Held in simulation on the first circuit (1.05 to 1.26 % below the
       Sdd21 peak at tt, commit 4cffd5f). With lna_in off at its emitters
       and its feedback opened, the offset runs from about -0.1 % at ccode 0
       to +0.74 % at ccode 15 over the locked corners, once the osc post
       removes the trapezoidal rule's slowing of the simulated tank (note on
       the host correction). The host multiplies the code's frequency by a
       factor for its ccode range (0.999, 0.997, 0.995), and the model
       carries its own offset into the counter's testbench.
     - readout_error row (osc bench, ccode 0, 8 and 15, three corners);
       model_test_frequency in the pending list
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
     - fcount takes test and ccode through two-flop synchronisers, drops
       valid and tdo within three refclk cycles of test falling or ccode
       changing, waits 8 refclk cycles before its first window and restarts
       the wait after every ccode change. Its testbench checks each of these
       with fdiv running at twice its rate during the wait, so an early
       window reads high.
     - logic_bench and logic_code rows; fault fcount_gray_conversion
   * - S4
     - Capacitance-only extraction leaves out the bank's wiring resistance,
       about 1.5 dB of gain at ccode 8.
     - major
     - The core is drawn and extracted with resistance (``parasitics =
       "rc"``) in signoff/core.toml. The bank alone keeps a Q of 24.3 at
       1.95 GHz and ccode 15 at tt, against 29.7 on the schematic, and a
       trial gain run on the extracted core gave 13.92 dB at tt against
       14.28 dB (note on the core layout). The whole circuit's gain around
       the extracted core is a row of signoff/core.toml (13.92 dB at tt,
       11.35 dB at slow_cold, 16.11 dB at fast_hot; ``signoff sim`` at
       commit c218c36). The other benches still simulate the schematic
       core, because the extracted one runs too slowly for CI.
     - bank_q and gain_extracted rows in signoff/core.toml; core_extracted
       in the pending list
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
       oscillated at ccode 0 after test fell, and with the final first-cut
       pair the envelope fell only 10.9 to 16.4 dB in 50 ns at tt.
     - major
     - Superseded by the rework of C1 and C3: lna_in recovers at its
       emitters within nanoseconds and the test-mode loading no longer
       depends on the RF termination. With the input open the envelope was
       under 0.1 mV 5 ns after release at tt and fast_hot (working copy, see
       R5). The ring bench drives the input from 50 ohm as in use; the input
       shorted runs on the mismatch samples.
     - ringdown row; doc/mismatch_q15.rst
   * - C1
     - Test falls at tt with a 50 ohm source: lna_in's reference was
       clamped in test mode and took about 0.5 us to recover.
     - critical
     - lna_in is turned off at its common emitter node by one switch, and
       its reference flows in both modes, so its bases stay biased.
     - recover row (own), ringdown row
   * - C2
     - Test swing 1.09 V a side and 2.17 V collector peaks at fast_hot,
       with the bank switches past the MOS limit.
     - critical
     - A limiter acts within each cycle: an uncrossed npn pair on the tank
       whose bases follow their own side at a ratio near 0.9, biased near
       cut-off in test mode and off otherwise (note on the test-mode swing
       over corners).
     - test_stress and test_swing rows (own), osc bench
   * - C3
     - slow_cold ccode 15: no test oscillation with a 50 ohm source, and
       too late with the input open.
     - critical
     - The feedback path opens at the tank and the bases are tied to their
       reference in test mode, so the loading does not depend on the RF
       termination. The osc record runs to 500 ns unless the envelope has
       settled by 300 ns.
     - settle row (input open), settle_50ohm row (own), shorted input in
       doc/crossings.rst
   * - C4
     - A one-instance pair reference carried 10 % sigma, so a low draw could
       put Q code 15 at the start current.
     - major
     - The reference is four instances, a 1:1 copy of one pair side with its
       feed. Code 15 sits near 0.5 of the start current at tt (see R7).
     - stab and ring on the fast_hot mismatch samples, doc/mismatch_q15.rst
   * - C5
     - The base feed's drop at slow_cold ccode 15 in test mode was 119 mV
       and starved the DAC copies.
     - major
     - The feed is rppd, switched to a lower value in test mode, with the
       reference's feed switched alike. The steering switches are four
       times wider.
     - dac_headroom_test and dac_headroom_normal rows (own), settle row
   * - C6
     - The ring bench released test after a fixed time and accepted any
       held envelope.
     - major
     - The ring measurement fails unless the envelope was settled within
       5 % over the 20 ns before the release.
     - ringdown row
   * - C7
     - The power bench ran at ccode 8, not at the most DAC current.
     - minor
     - Power is taken at Q code 15 and ccode 15.
     - power row
   * - C8
     - The peak finder returned a negative Q for a descending sweep.
     - minor
     - An unsorted sweep is refused with an error, tested in both orders.
     - measurement tests
   * - C9
     - fast_hot ccode 0: the envelope grows e-fold every one or two cycles,
       so a limit over a few cycles overshoots 4 to 6 times.
     - critical
     - The limiter acts within each cycle and its bases follow their bias
       within about 1 ns of the edge. Its level tracks temperature and the
       ccode share of the test current.
     - test_stress row at three corners, osc at every ccode at fast_hot in
       doc/crossings.rst
   * - C10
     - A feed of 2 r_pi at Q code 15 dropped 130 to 155 mV at slow_cold and
       left the DAC copies too little headroom.
     - major
     - rppd instead of rhigh (157 kohm, 2 r_pi at fast_hot, Q code 15,
       ccode 0), and 28 kohm in parallel in test mode. At slow_cold ccode 15
       the drop is 66 mV at Q code 15 and 44 mV in test mode, and the
       copies keep 0.127 V in test mode (operating points of the working
       copy).
     - dac_headroom rows (own), settle row at slow_cold
   * - C11
     - With the RF input shorted, lna_in loads the tank least, so code 15
       must be bounded by the start current with the input shorted.
     - major
     - Code 15 near 0.5 of the start current at tt. The shorted-input case
       runs on the fast_hot mismatch samples.
     - stability row; doc/mismatch_q15.rst
   * - C12
     - A reference as large as a pair side carries a full side's current
       and raises the power.
     - minor
     - Counted. Power at Q code 15, ccode 15.
     - power row
   * - C13
     - Shorting the RF inputs inside in test mode would load each side by
       about 2.1 mS.
     - major
     - A series switch opens the feedback path at the tank instead, its
       on-resistance folded into R_F.
     - settle rows at 50 ohm and with the input open
   * - L1
     - 85 C, 1.08 V, wcs HBTs, ccode 15, RF input open: beta falls to about
       280 at the test density (858 cold), the test-mode feed drops 0.18 to
       0.32 V against the 40 mV of C10, vbq reaches 0.98 V, the DAC copies
       keep 0.078 V and the oscillation does not start within 200 ns. The
       locked corners never pair heat with wcs HBTs.
     - critical
     - Not fixed. A test-mode feed of 7 kohm with 8 um switches changed
       little (73 mV a side, settling at 250 ns, 0.078 V of headroom),
       lowered L2's swing to 89 mV, and its switches broke the core's DRC;
       note
       ``failures/test_start_hot_hbt_wcs.rst``. The case is a corner of
       doc/crossings.rst.
     - crossing hot_low_hbt_wcs; test_start_hot_hbt_wcs in the pending list
   * - L2
     - fast_hot_iref22_wcs (ff, 1.32 V, 85 C, res and hbt wcs, 22 uA),
       ccode 15: the settled swing is 115 mV a side against the 120 mV of
       the swing row, with the same cause as L1.
     - major
     - Not fixed, as L1.
     - crossing fast_hot_iref22_wcs; the crossings entry of the pending list
   * - N1
     - 85 C with wcs HBTs: lna_in's twelve bases drew their current from a
       reference diode at a tenth of an instance's current, which lost a
       quarter of it, so lna_in lost 31 % of its gm. The noise figure
       reached 8.04 dB at fast_hot_hbt_wcs and the gain 9.52 dB at
       hot_low_hbt_wcs.
     - major
     - Fixed. lna_in's reference is a copy of one instance at its current,
       and lna_in runs at Nx=4 (note on the noise figure when hot with slow
       HBTs).
     - noise and gain rows; signal stage of doc/crossings.rst
   * - N2
     - Normal mode: qpair's 28 kohm test-mode base feed, switched off, floats
       on its switch's capacitance and loads the pair's base through a
       series RC at f0. It adds 0.45 to 0.5 to F - 1, which removing it in
       a copy of the noise deck showed as 0.44 dB at fast_hot.
     - minor
     - Not fixed. A switch on the base side of the resistor was not tried.
     - noise row
   * - V1
     - Every bench but one simulated the core's schematic with 40 fF a side
       of estimated wiring. On the reduced extraction tune_high fell to
       1.900 GHz at slow_cold and the noise figure rose to 7.18 dB at
       fast_hot.
     - critical
     - Fixed. Every bench of signoff/tflna.toml simulates the reduced
       extraction, which ``make extracted`` builds from the layout before
       the sign-off, and the probes inside the core come from it. The pad
       capacitor went from 27.3 to 25.2 um, the bank switch from 24 to
       30 um, the test-mode feeds lost their tracks (their 25 fF let the
       28 kohm feeds' noise into the bases), and the DAC's drain tracks
       were widened (note on the tank on the extracted core).
     - every row of signoff/tflna.toml with the core drawn; gain_extracted
       and bank_q in signoff/core.toml
   * - V2
     - slow_hot (beta near 280 at the test density): test mode at ccode 15
       does not settle, ccode 8 holds 112 mV a side, and normal mode at Q
       code 15, ccode 15 leaves 0.054 V across a DAC copy.
     - critical
     - Not fixed. Six attempts at a bias that beta does not move are
       recorded in the note on the test mode when hot with slow HBTs, the
       last a servo that feeds the bases from PMOS sources. It held the DAC
       headroom at every corner but broke start-up and stress on the
       extracted core, so none was kept. The rows that fail at slow_hot are
       in the pending list.
     - settle, test_swing, dac_headroom rows and ringdown at slow_hot;
       pending list
   * - V3
     - vddd ranges apart from vdd, and the pins arrive at vddd levels. At
       vdd 1.32 V and vddd 1.08 V lna_in's feedback switches and every
       vdd-domain gate driven from a pin are under-driven by 0.24 V.
     - minor
     - Fixed. The locked corners set vddd apart (fast_hot 1.08 V against
       1.32 V, slow_hot 1.32 V against 1.08 V), every bench drives the pins
       at vddd levels, and ccode, qcode and test enter the vdd domain
       through a latch level shifter (lshift) with no static current. The
       readout stays on vddd and takes test from the pin.
     - every row at the four corners; level_static and level_delay rows
   * - V4
     - The Q codes move the loaded Q only from 7.35 to 8.95 at tt, ccode 8,
       because the pair current tracks the start current too weakly over
       the capacitor codes and ccode 0 binds every code.
     - major
     - Not fixed yet. The ccode share of the pair current has not been set
       again from the start current, so the Q range stands in the pending
       list with the loaded-Q stretch row.
     - stability row; loaded_q stretch row; pending list
   * - V5
     - The clean-clone CI run took 2851 s on 8 cores, and the extraction
       and a fourth corner would have brought it near the 120 minutes at
       which a submission no longer lands.
     - major
     - Fixed. The test-mode runs stop once their figures are decided, the
       ring and recover benches release test once the oscillation has
       settled, gmin stepping starts after 100 plain Newton iterations in
       factors of three, and the chain bench's step is 10 ps. KLU was tried
       and taken out after it failed an operating point. The clean-clone
       run at 05f3f50 took 24.8 minutes and 166.0 CPU-minutes on 8 cores
       (note on CI over its 30-minute aim).
     - CI time and bench time table in README
   * - V6
     - fast_hot, ccode 0, Q code 15, RF input open: the held 367 mV fell to
       30 uV within 3 ns, the tank then relaxed through a slow tail of a few
       uV, and the post read a decay of -3.95 dB.
     - minor
     - Fixed. The ring post takes out the slow part (the mean over one held
       period about each instant) before it reads the envelope, tested on
       tones that die into a slow tail of either sign and on one that does
       not die. The comment on the open input, now in ring_open.sp, follows
       the run, and ring_open repeats the ringdown with the RF input open
       as an own row outside CI, whose time has no room for it.
     - ringdown row; ringdown_open by ``make ring-open`` (record Ringdown
       with the RF input open); tests of meas.post ring and meas.timing
