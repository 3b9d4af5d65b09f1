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
the swing row's 120 mV. The locked corner slow_hot (design review V2) shows
the same failure in both modes, and normal mode at Q code 15 and ccode 15
leaves 0.054 V across a DAC copy there.

**Cause.** At the test density (about 0.55 mA an instance) the npn13G2's
beta falls to about 280 at 85 C with wcs HBTs, against 940 with bcs, so the
28 kohm test-mode feed drops 0.18 to 0.32 V where C10 budgets 40 mV. vbq
rises, the DAC copies lose their headroom and the pair compresses before it
starts. The 201 kohm normal-mode feed does the same at Q code 15 and ccode 15.
The reference cancels beta in the pair's current, but never in vbq, because
vbq is a Vbe plus the feed's drop.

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

**Attempt 2.** The test-mode switches became PMOS current sources from
vdd, one a pair side and one for the reference, still feeding the bases
through the 28 kohm resistors, with a servo in qdac (described under the
fix) that sets their current. A copy of the power deck with test high and
no kick, on the schematic at slow_hot and ccode 15, settled with vbq at
0.939 V and 130 mV across the reference's feed. The sources' drains sat at
1.011 V, 69 mV below vdd, because the base current drops 0.2 V across the
28 kohm, so the sources could not deliver it.

**Attempt 3.** As attempt 2 with 1 kohm in place of the 28 kohm. On the
schematic at slow_hot, ccode 15, the osc bench settled at 111.3 ns with
128.6 mV a side and 0.232 V of DAC headroom, and the ring bench fell
88.9 dB. On the extracted core the same case gave no settled period in
500 ns, 2.6 mV a side and 0.041 V of headroom, and slow_cold ccode 15 gave
5.1 mV and 0.021 V. The DAC drains moved between 0.57 and 1.0 V in a cycle
of about 100 ns. The servo's loop gain is its tail's transconductance
times the 201 kohm feed, over 20 in test mode, and the extracted vbq and
the reference's base carry about 0.6 and 0.19 pF of wiring, so the loop
has no phase margin.

**Attempt 4.** The 28 kohm test-mode feeds were put back from vbq, with
their switches, beside the sources of attempt 3, which cuts the loop gain
by eight in test mode. On the schematic at slow_hot, ccode 15, the DAC
headroom held at 0.235 V without a cycle, but the swing fell to 107.7 mV
a side and only 14 fdiv periods came in 300 ns, because a feed near r_pi
loads the 25 fF coupling as in attempt 1.

**Attempt 5.** Attempt 3 with a 1 pF capacitor across the reference's
feed (below) held the servo steady on the extracted core, with 0.17 V of
DAC headroom at slow_hot, ccode 15, but the tank never started there or
at ccode 8, and fast_hot, ccode 15 held only 126.3 mV a side against
239.3 mV on the schematic. Raising the test current by a fifth (76 test
units and 8 units a ccode step) left the envelope's decay at slow_hot,
ccode 15 unchanged, about 8 ns. The cause was the wiring of each source's
drain net. That track ran the width of the pair's block and carried
28.5 fF, which hung on the base through only 1 kohm and took most of the
cross-coupling's share of the swing. The tracks now run only from the
resistor to its source (6.4 to 8.1 fF). With the short tracks and the
raised test current, fast_hot, ccode 15 held 263.6 mV a side, over the
window, so the test current went back to its first placement.

**Attempt 6.** The pair's and the reference's bases each take their
DC current from a PMOS source (w=2u, l=0.13u) through 1 kohm, and the 201 kohm feeds
from vbq stay as they were. All three sources share one gate line, vbi. In
qdac an NMOS pair compares vbq with the reference's base and steers its tail
into the PMOS diode that sets vbi, so the sources carry the reference's base
current and its 201 kohm feed drops only tens of mV. vbq then sits near a
Vbe in both modes. The pair's bases see the same source current and the same
201 kohm from vbq as the reference, so beta still cancels in the pair's
current. The tail is a quarter of a DAC unit in normal mode and 1.75 units
in test mode (switched by test), more than twice the reference's base
current at slow_hot, ccode 15. A 1 pF MIM capacitor across the reference's
201 kohm feed (vbq to its base) is the servo's dominant pole, near 20 MHz
in test mode, because above that frequency it ties the reference's base to
its collector. The sources replace the test-mode switches, so the pair's
feed in test mode is 201 kohm and a current source in place of 24.6 kohm.
The large-signal compression that ends the oscillation when test falls
now comes from that feed's impedance alone: the source holds the average
base current, and the 201 kohm no longer carries it. Besides the base
currents, the servo draws about 5 uA in normal mode and 20 uA in test mode
at tt.

A copy of the power deck gave the operating points below at slow_hot,
ccode 15 and Q code 15, on the schematic of attempt 3, whose DC circuit the
fix keeps.

.. list-table:: Operating points at slow_hot, ccode 15, schematic.
   :header-rows: 1

   * - Mode
     - vbq
     - Reference base
     - vbi
   * - normal
     - 0.802 V
     - 0.756 V
     - 0.629 V
   * - test (no oscillation)
     - 0.821 V
     - 0.813 V
     - 0.530 V

Nothing is added on tp or tn. The wiring capacitance of tp and tn in the
reduced extraction is 105.14 and 219.90 fF, against 105.14 and 219.86 fF
before the change. Each base gains one 2 um PMOS drain and 6.4 to 8.1 fF
of wiring behind 1 kohm, in place of the 28 kohm resistor, its switch and
about 25 fF of wiring.

The extracted core gave the figures below (``signoff sim signoff/tflna.toml
osc --corner CORNER --at ccode=N`` after ``make extracted``, RF input open).
The slow_hot and slow_cold, ccode 15 figures were taken from the record
with the post's own swing and headroom functions, because the post stops
at the missing fdiv periods. slow_cold, ccode 15 held its swing by 300 ns,
where the bench stops, but with only 14 fdiv periods after the edge.

.. list-table:: Test mode on the extracted core.
   :header-rows: 1

   * - Corner, ccode
     - Settling
     - Swing a side
     - Stress peak
     - DAC headroom
   * - slow_hot, 15
     - none in 500 ns
     - 54.1 mV, still growing
     - 1.132 V
     - 0.167 V
   * - slow_hot, 8
     - 145.5 ns
     - 91.2 mV
     - 1.166 V
     - 0.198 V
   * - slow_cold, 15
     - none in 300 ns
     - 130.6 mV
     - 1.199 V
     - 0.169 V
   * - fast_hot, 15
     - 22.4 ns
     - 224.8 mV
     - 1.538 V
     - 0.459 V
   * - fast_hot, 0
     - 17.8 ns
     - 194.1 mV
     - 1.869 V
     - 0.467 V

Normal mode holds its headroom at every corner. The power bench (Q code 15,
ccode 15, extracted) gave the figures below.

.. list-table:: Power bench on the extracted core.
   :header-rows: 1

   * - Corner
     - Power
     - DAC headroom
   * - tt
     - 14.59 mW
     - 0.364 V
   * - slow_cold
     - 8.23 mW
     - 0.192 V
   * - fast_hot
     - 23.20 mW
     - 0.543 V
   * - slow_hot
     - 11.69 mW
     - 0.223 V

The gain bench on the extracted core gave 10.40 dB at slow_hot, 11.72 dB
at slow_cold, 14.04 dB at tt and 15.86 dB at fast_hot. The ring bench at
fast_hot, ccode 0 held 338.5 mV and fell 117.5 dB after test fell, so the
201 kohm feed with its source still ends the oscillation. At slow_hot,
ccode 15 the ring bench gives no figure, because only 0.435 mV is held
before the edge.

**Status.** Not fixed. Attempt 6 holds the DAC headroom in both modes on
the extracted core, but test mode at slow_hot and slow_cold and the stress
at fast_hot fail there. At slow_hot, ccode 15 the envelope first decays for
about 75 ns while the servo settles, then grows e-fold every 40 ns or so,
and ccode 8 settles below the swing window. At fast_hot, ccode 0 the swing
overshoots to 648 mV a side 10 ns after the edge and decays over about
30 ns, so a collector reaches 1.75 V and a bank switch 1.87 V. Its test-mode
feed is 201 kohm with a current source, so the bases follow the envelope far
more slowly than through the 24.6 kohm of the present cells. Attempts 2 to 6
were therefore not kept, and the cells keep the switched 28 kohm feed. On
the extracted core those cells settle at slow_cold, ccode 15 in 123 ns with
153 mV a side, but leave 0.092 V across the test branch's DAC copy
(``signoff sim signoff/tflna.toml osc --corner slow_cold --at ccode=15`` at
commit 3ba4f06), and slow_hot is the failure above. The next steps are a test-mode feed that
follows the envelope but loads the 25 fF coupling less than 28 kohm
(attempt 4), a faster servo than the 1 pF pole gives, and the test current
and limiter placed again on the extraction.

Not run on the cells of attempt 6: osc at tt, at ccode 0 and 8 of
slow_cold, at ccode 0 of slow_hot and ccode 8 of fast_hot, osc50, ring at
slow_cold, tt and the other codes, recover, noise, mm, stab, tune and the
crossings.
