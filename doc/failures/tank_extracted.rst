Tank on the extracted core
==========================

**Seen.** With every bench of signoff/tflna.toml on the reduced extraction
of the core (commit 76be945), f0 at ccode 0 was 1.900 GHz at slow_cold
against the 1.95 GHz limit (``signoff sim signoff/tflna.toml tune --corner
slow_cold``) and the noise figure was 7.18 dB at fast_hot against 7 dB
(``signoff sim signoff/tflna.toml noise --corner fast_hot``). ``signoff run
signoff/core.toml`` on the same commit gave a bank Q of 16.80 at slow_hot
against 18.5, and gain_extracted ran nowhere, because benches/gain_drawn.sp
still passed the core_wire parameter that cells/tflna.spice no longer has.

**Cause.** The drawn wiring. Magic's netlist puts 114 fF between tn and vss,
52 fF between tp and vss and 14 fF between the two, where the top level keeps
30 fF a side for the routing outside the core, and each unit's wiring raises
its off-state capacitance. The noise came from the test-mode base feeds
(XRtp and XRtn, 28 kohm). In normal mode their switches are off, so each
feed hangs from a pair base to a floating node (ftp, ftn), and any
capacitance on that node lets the feed's thermal noise into the base. The
drawn tracks gave each node about 25 fF, 11 fF of it to vbl and 10 fF to the
other side's node. The ``.noise`` contributions at fast_hot put the base
feeds' rppd at 33 % of the output noise on the extraction against 19 % on
the schematic. With the ftp and ftn wiring capacitance removed from the
reduced netlist the figure was 6.86 dB, with every wiring resistance removed
7.10 dB. The bank Q at slow_hot is set by the switches' on-resistance at ss
MOS and 1.08 V, a corner that the row did not hold before the lock added it.

**Fix.** The changes below were made in turn, each on a fresh ``make
extracted``.

.. list-table:: Changes to the core.
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Change
   * - Pad capacitor
     - XCpad from 27.3 to 25.2 um a side, which raises every code's f0 alike
   * - Bank switch
     - XMs from 24 um (8 fingers) to 30 um (10 fingers), for the bank Q at
       slow_hot
   * - Test feeds
     - no ftp, ftn or frt track; each test switch sits just under the lower
       end of its own feed, its drain strip rising straight into the
       feed's head, with two spare resistor slots each side for its well
   * - Pair capacitors
     - the drops from the limiter and coupling capacitors to the tank
       tracks hold 10 Via3, 20 Via4 and 8 TopVia1 (2, 6 and 2 before)
   * - Pair tank tracks
     - a Metal4 strap over each tank track as far as its last capacitor,
       broken where another net's Metal4 crosses
   * - Pair placement
     - the pair block is placed from the bank's right edge, so the tank
       links follow the pad's size
   * - gain_drawn
     - core_wire no longer passed

Each node ftp and ftn now carries about 0.75 fF of wiring, and the series
resistance from the tank ports to the limiter and coupling capacitors fell
from 15 to 19 ohm to 9 to 12 ohm. The figures at commit 1d7ee8e are given
below, each from one ``signoff sim signoff/tflna.toml BENCH --corner
CORNER`` on the extraction.

.. list-table:: Figures on the extracted core.
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
   * - f0 at ccode 0 (GHz)
     - 2.0486
     - 1.9731
     - 2.1350
     - 1.9715
   * - f0 at ccode 15 (GHz)
     - 1.3565
     - 1.2933
     - 1.4301
     - 1.2929
   * - Coverage (%)
     - 100
     - 100
     - 100
     - 100
   * - Noise figure (dB)
     - 5.93
     - 5.12
     - 6.86
     - 6.36
   * - Sdd21 at ccode 8 (dB)
     - 14.41
     - 12.06
     - 16.33
     - 10.37
   * - mu at Q code 15
     - 8.45
     - 7.70
     - 7.91
     - 7.54

``signoff run signoff/core.toml`` ends SIGNOFF PASS, with a bank Q of 19.80
and gain_extracted at 10.53 dB, both at slow_hot.

**Failures on the way.**

- With the pad at 25.8 um the pair's tn link, drawn from a fixed x of
  300 um, no longer reached the bank's tn bar, and LVS found the pair's
  collectors on a net of their own. The pair is now placed from the bank's
  edge.
- The TopVia2 array over the pad is centred in the plate, so a smaller
  plate left its outer vias closer to the edge of the kit's top-plate
  TopMetal1 than the 0.5 um enclosure (TV2.c). The array is now kept
  0.9 um inside the plate.
- Short ftp and ftn tracks alone, from 25 fF down to 5 fF, gave 7.06 dB at
  fast_hot, and the switches moved under the feeds but still below the
  bottom tracks (3.5 fF) gave 7.01 dB. The switches placed just under each
  feed's lower end (1.3 fF) gave 6.91 dB, and turned so that the drain
  rises straight into the feed, 6.86 dB.
- The wider bank switch raised every unit's off-state capacitance, and f0
  at ccode 0 fell from 1.974 to 1.947 GHz at slow_cold with the pad at
  25.8 um, so the pad went down to 25.2 um.
- The Metal4 straps took off only about 1 ohm of the path to the limiter
  capacitors, and with them and the turned switches Sdd21 at slow_hot went
  from 10.373 to 10.367 dB. Magic puts most of that path's resistance in
  the branch to the capacitor's own terminal. The straps stay, because
  Magic extracts no resistance in the same tracks' runs to the pair's
  collectors.

**Still open.** The test feed's own three rppd segments carry capacitance,
so its noise still reaches the base: with every capacitance on ftp and ftn
removed from the netlist the figure is 6.81 dB at fast_hot. The switch
belongs at the base end of the feed (base, switch, 28 kohm, vbq), where the
off switch isolates the resistor. That order, emulated on the reduced
netlist of commit 1f49dfc and a matching schematic and not drawn, gave
6.44 dB at fast_hot and 10.48 dB at slow_hot. It changes cells/qpair.spice
and the pair's layout, beside the rework of the pair's bias (design review,
finding V2). Gain at slow_hot stays under the 10.4 dB aim, and with every
tank-net resistance removed from the netlist of commit 1f49dfc it was
10.52 dB.

**DAC headroom in test mode.** On the extracted core at slow_cold, ccode 15
the test branch's DAC copy kept 0.092 V against the 0.1 V of the
dac_headroom_test row (``signoff sim signoff/tflna.toml osc --corner
slow_cold --at ccode=15`` at commit 3ba4f06), where the smallest branches
kept 0.14 V. Each branch's drain track joins its steering switches on Metal3
0.3 um wide, so the drop along it grew with the branch's current, up to
about 50 mV for the 66 test units. The drain tracks of the test branch and
of ccode bits 3 to 0 and the fixed share are now 1.5, 1.5, 1.0, 0.6, 0.6
and 0.6 um wide. The same case then kept 0.110 V, with settling (123 ns)
and swing (155 mV a side) as before, and ``signoff run signoff/core.toml``
ended SIGNOFF PASS.

**Test swing at fast_hot.** The whole sign-off run at commit f920742 gave
260.2 mV a side at fast_hot, ccode 15 against the 250 mV top of the
test_swing row (246.7 mV on the cells before the changes above, run on the
same extraction flow at commit f508632). The layout's lower tank loss and
lna_in's feedback switches, now fully off at fast_hot through the level
shifter, both load the tank less in test mode. At Q code 15 the same case
also held an envelope that strayed 28 % over 20 ns, so the ring bench had no
settled oscillation to release. The limiter's bias share was raised at the
high codes: 0.906 of the diode at ccode 0 to 3 (0.900 before), 0.926 at ccode
4 to 7, 0.930 at ccode 8 to 11 and 0.951 from ccode 12 (0.935 before), with
the divider at 3.7, 2 and 1.7 kohm above 71.6 kohm. The osc bench then gave
234.5 mV at fast_hot, ccode 15 and 137.2 mV at slow_cold, ccode 15, where
it settled in 128.4 ns (``signoff sim signoff/tflna.toml osc`` on a copy of
commit f920742 with the change). Shares of 0.957 and 0.946 from ccode 12 gave
223.8 and 242.1 mV at fast_hot against 129.7 and 142.7 mV at slow_cold, and
with either the ring bench at fast_hot, ccode 15 held its envelope within
0.52 % before the release.
