Test mode fails to start when hot with slow HBTs
================================================

**Seen.** The review of the limiter and the switched base feed (finding L1)
ran the osc bench's case at 85 C and 1.08 V with wcs HBTs, tt MOS, typical
passives and 20 uA at ccode 15. The envelope was 2.4 mV at 200 ns, fdiv never
toggled, vbq sat at 0.982 V and the least DAC copy voltage was 0.078 V. The
osc bench over its full 500 ns at that corner (crossing hot_low_hbt_wcs,
doc/crossings.rst) settles at 265 ns with 67 mV a side at ccode 15, and
gives 113 mV a side at ccode 8. The
same cause leaves 115 mV a side at fast_hot_iref22_wcs ccode 15 (L2), below
the swing row's 120 mV. Neither case is a locked corner, because those pair
heat with bcs HBTs.

**Cause.** At the test density (about 0.55 mA an instance) the npn13G2's
beta falls to about 280 at 85 C with wcs HBTs, against 940 with bcs, so the
28 kohm test-mode feed drops 0.18 to 0.32 V where C10 budgets 40 mV. vbq
rises, the DAC copies lose their headroom and the pair compresses before it
starts.

**Attempt 1.** The test-mode feed was cut to 7 kohm (rppd 13.6 um) with
8 um switches, in the pair and in its reference, on a copy of commit
0992e47 (whose cells are those of c218c36). The osc bench at ccode 15 (``signoff sim crossings/crossings.toml
osc`` on that copy) gave the figures below, with the RF input open.

.. list-table:: Attempt 1 at ccode 15.
   :header-rows: 1

   * - Corner
     - Settling
     - Swing a side
     - DAC headroom
   * - hot_low_hbt_wcs
     - 249.6 ns
     - 73.1 mV
     - 0.078 V
   * - fast_hot_iref22_wcs
     - 104.2 ns
     - 88.7 mV
     - 0.148 V
   * - fast_hot
     - 47.9 ns
     - 226.1 mV
     - 0.438 V
   * - slow_cold
     - 100.9 ns
     - 152.4 mV
     - 0.152 V

At hot_low_hbt_wcs the attempt changed little (73 against 67 mV, settling
at 250 against 265 ns, the same headroom), and at fast_hot_iref22_wcs it
lowered the swing from 115 to 89 mV, so the feed's drop is not the only
loss. A feed near r_pi also loads the 25 fF
cross-coupling, which lowers the loop gain that the feed's drop was meant to
restore. The wider switches also broke the core's DRC (three Metal2 endcap
errors at Via2 in the switch row). The attempt was not kept.

**Status.** Not fixed. The case is kept as the crossing hot_low_hbt_wcs and
stands in the pending list as test_start_hot_hbt_wcs. A fix must raise the
overdrive at low beta without raising the swing at fast_hot ccode 15, which
already sits at 238 mV of the 250 mV window; a test-mode bias path that does
not pass through the base feed, or more instances a side at a lower density,
are the candidates.
