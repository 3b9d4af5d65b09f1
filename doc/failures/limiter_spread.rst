Test-mode swing over corners and codes
======================================

**Seen.** The within-cycle limiter (an uncrossed npn pair on the tank, its
bases fed from each side's own swing at a ratio near 0.9) held the swing at
178 to 181 mV a side at tt, ccode 0 and 15, from an ideal 0.70 V bias. With
its bias taken from a diode at a PTAT current, the settled swing ran from
127 mV at slow_cold to 254 mV at fast_hot, the fast_hot start overshot to
491 mV a side (a 1.72 V tank peak), and slow_cold ccode 15 never started.

**Cause.** Three effects added up. A PTAT idle current moves the limiter's
threshold with Vt. The limiter's bias node charged for about 17 ns after the
edge, while the fast_hot oscillation grows e-fold within a cycle or two, so
the first cycles ran unlimited. And the test overdrive spreads from about
1.2 (slow_cold ccode 15, where the bank's switches are weakest) to 2.0
(fast_hot ccode 0), and the swing follows it, because the pair's own
large-signal gain also grows with swing under its stiff test-mode feed.

**Attempts.** Each row is one set of transients of the chain without the
readout (bias, lna_in, core, lna_out and coils; 250 ns at a 20 ps step, RF
input open), run on a working copy. Swings are settled amplitudes a side.

.. list-table:: The attempts are listed below in order.
   :header-rows: 1

   * - Change
     - slow_cold
     - fast_hot
   * - limiter idle current from a PTAT copy, 57 test units
     - 127 mV at ccode 0, ccode 15 never starts
     - 254 mV, 491 mV at the start, 1.72 V peak
   * - bias a 0.89 share of a diode at 98 uA, no slow capacitor on vbl
     - 197 mV, ccode 15 starts after 160 ns
     - 236 to 249 mV, 1.55 V peak
   * - 80 test units, 4 more a ccode step, share 0.875
     - 229 mV, ccode 15 starts after 140 ns
     - 276 to 298 mV, 1.59 V peak
   * - lna_in bases tied to vref in test mode, 200 fF limiter coupling,
       70 test units, share 0.885
     - 186 mV, ccode 15 starts after 180 ns (138 mV open, 139 mV at 50 ohm)
     - 220 to 231 mV, 1.58 V peak
   * - 47 kohm test-mode feed, 4.5 units a ccode step
     - 170 mV, ccode 15 starts after 160 ns
     - 206 to 243 mV
   * - 7 units a ccode step, share 0.895
     - 172 mV, ccode 15 starts after 70 ns
     - 208 to 290 mV, 1.60 V peak
   * - 5 kohm limiter feed, share raised by ccode bits 2 and 3, 6 units a
       ccode step
     - 146 to 166 mV, ccode 15 starts after 70 ns
     - 195 to 226 mV, 1.52 V peak
   * - 28 kohm test-mode feed, as the last row had raised the feed's drop
       to 63 mV at slow_cold ccode 15, share 0.90
     - 148 to 169 mV, ccode 15 starts after 60 ns, feed drop 44 mV
     - 196 to 225 mV, 1.52 V peak

**Fix.** The last row is the design. The limiter's bias is a fixed share of
a diode's Vbe at 98 uA, which shrinks its idle current when cold and grows it
when hot against Vt. Its feed is 5 kohm, so its bases follow the bias within
about 1 ns of the edge. ccode bits 2 and 3 raise the share, which offsets the
test current's ccode slope where the bank is not lossy. The same runs gave
187 mV at tt, ccode 8. The osc bench's test_swing and test_stress rows cover
it at every corner.
