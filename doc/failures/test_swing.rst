Test-mode swing and start at the corners
========================================

**Seen.** With the RF input open, as on a one-pin tester, the test-mode
swing at tt is 626, 431 and 402 mV a side at ccode 0, 8 and 15, with
collector peaks of 1.79, 1.59 and 1.57 V (osc bench, ``make main`` at commit
4cffd5f). The design target is 150 to 200 mV and 1.6 V. In the ``signoff run``
of CI at commit 8f8ae90 the osc bench gave 820 to 1090 mV a side with
collector peaks of 2.06 to 2.17 V at fast_hot, and at slow_cold ccode 15 the
oscillation started too late to settle (15 fdiv periods in 320 ns). The ring
bench, whose input is driven from 50 ohm, held no oscillation at slow_cold
ccode 15 and fell only 18.4 dB at fast_hot ccode 15.

**Cause.** The test current was placed against the start current measured
with a 50 ohm source. With the input open, lna_in's feedback most likely
loads the tank less, so the overdrive and the swing grow (inferred from the
circuit, not separated in simulation). At slow_cold the pair's
reference sits at 0.99 V of a 1.08 V supply, because Vbe at 0.19 mA and the
beta-cancelling base drop add up, and the DAC copies leave saturation: the
pair gets 188 uA an instance where about 250 uA is needed (operating point
with test high at ccode 15).

**Attempt.** 45 test units and 1.5 more units a ccode step in test mode, on a
working copy (osc bench at tt and slow_cold): at tt the swing fell to 500,
342 and 326 mV a side (collector peaks 1.68, 1.51 and 1.50 V), and at
slow_cold ccode 0 settled in 75 ns while ccode 8 and 15 started too late to
settle.

**Fix.** The test mode was reworked. lna_in is turned off at its common
emitter node, its feedback path is opened at the tank and its bases are tied
to their decoupled reference, so the tank's test-mode loading no longer
depends on the RF termination (138 mV open against 139 mV at 50 ohm at
slow_cold ccode 15, in the runs of the note on the swing over corners). An
uncrossed npn pair on the tank limits the swing within each cycle, the
pair's base feed is switched to a lower value in test mode, and its
reference is four instances in rppd feeds, which leaves the DAC copies 0.1 V
or more at slow_cold in both modes. The swing over corners and codes, and
the attempts that led there, are in the note on the test-mode swing over
corners.
