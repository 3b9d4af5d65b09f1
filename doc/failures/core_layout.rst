Drawing and extracting the resonator core
=========================================

The core was drawn by layout/core.py and judged by ``signoff run
signoff/core.toml`` (DRC, LVS, RC extraction and the bank_q row on the
bank alone). Each failure below was met on the way, with its cause and fix.

**Bank Q on the first extraction.** The bank alone gave a Q of 21.2 at
1.95 GHz and ccode 15 against 29.7 on the schematic. Magic counts about
9 ohm a via, and the stacks from each switch to its capacitors held 24 vias a
level. Larger via arrays, a six-row TopVia1 array, a 12 um TopMetal tn bar
and one Metal5 plate a unit brought it to 24.3 at tt.

**A parallel path ignored by the extraction.** With one Metal5 sheet under
every tn-side capacitor, the extraction modelled tn through that sheet alone
and left out the TopMetal bar beside it. One Metal5 plate a unit forces the
current through the bar.

**Pair base nodes.** 130 um of base tracks at 0.4 um spacing gave each base
43 fF (14 fF of it to the other base) against the 10 fF estimated for the
schematic, which lowers the pair's coupling ratio. Tracks at a 1.5 um pitch,
same-phase neighbours and shorter runs brought it to 18 fF.

**DAC supply.** The DAC's 1.7 mA ran through 0.3 um tracks and cost 3 dB of
gain at tt (11.3 dB extracted against 15.0 dB with the supply resistance
zeroed). Wide supply tracks, a TopMetal1 vdd grid and supply ports at the
DAC recovered most of it. The extracted core still delivers about 0.18 mA
less, and the cause of the remaining drop was not found.

**Drop along vbq.** The DAC current flows about 500 um along vbq, so the
feeds saw about 30 mV of resistive drop. Every base feed now starts from a
current-free sense track tied to the reference collectors at one point, and
the DAC current comes in on a separate track.

**Netlist changes under the layout.** A longer test-mode feed resistor was
placed under fixed tracks and left an open, and a longer base feed put a
riser on a limiter base line and shorted them. Resistor chains are now
placed from the longest, and colliding slots are skipped.

**DRC.** The kit's ntap1 draws nBuLay, so taps 2.6 um apart broke NBL.b
(one long tap, or pieces 12.5 um apart). Long devices broke LU.a and LU.b,
so tap rows run under every device row. Via arrays over 3 by 3 need 0.29 um
in one direction (Vn.b1), and the npn13G2 collector pad needs wide-metal
spacing (M2.e) and more space to its vias (V1.b).

**LVS.** The kit's ``cparasitic`` wire loads are ideal elements, which LVS
refuses, so the drawn cells carry none. The bank's estimated tank loads
moved to the top level, tflna.
