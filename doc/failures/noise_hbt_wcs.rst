Noise figure when hot with slow HBTs
====================================

**Seen.** The crossing record (Corner crossings, sections 3.1 and 4) gave a
noise figure of 8.04 dB at fast_hot_hbt_wcs and 7.46 dB at
fast_hot_iref22_wcs against the 7 dB row, where fast_hot gives 6.74 dB. The
locked corners pair heat with bcs HBTs only. ``signoff sim
crossings/crossings.toml noise --corner
fast_hot,fast_hot_hbt_wcs,fast_hot_iref22_wcs,tt`` on commit 7391a31 gave
the same figures (6.744, 8.041, 7.464 and 6.115 dB). The same command at
hot_low_hbt_wcs, which the record had not run for the signal path, gave
7.42 dB, and the gain bench gave 9.52 dB there (``signoff sim
crossings/crossings.toml gain``, on an unchanged copy of 7391a31).

**Cause.** The share of each group of devices in F - 1 (the source's own
noise being 1) is given below. It was printed by ngspice's ``.noise`` with
one summary point (``noise v(lp,ln) Vin lin 1 f0 f0 1``) on the decks that
the command above wrote at 7391a31.

.. list-table:: Noise contributions as shares of F - 1.
   :header-rows: 1

   * - Source
     - fast_hot
     - fast_hot_hbt_wcs
   * - qpair transistors
     - 0.81
     - 1.50
   * - lna_in transistors
     - 0.74
     - 1.17
   * - lna_in feedback (rppd and switch)
     - 0.60
     - 0.74
   * - lna_in emitter resistors
     - 0.53
     - 0.56
   * - qpair 28 kohm test-mode feed, switched off
     - 0.51
     - 0.50
   * - lna_out
     - 0.17
     - 0.44
   * - coils and bank
     - 0.15
     - 0.25
   * - qpair 201 kohm base feed
     - 0.19
     - 0.19
   * - F - 1
     - 3.73
     - 5.37

Most of the rise comes from a fall of lna_in's current. At the stage's
density and 85 C the HBT's beta is 327 at wcs against 1141 at bcs. lna_in's
twelve bases draw their current from vref_in, which the 41 uA mirror shares
with the reference diode, so the bases took 9.8 uA of it against 4.0 uA with
bcs HBTs. The diode fell from 36.6 to 30.8 uA, and each stage instance from
0.383 to 0.265 mA (operating points of the same decks). The stage's
transconductance fell by 31 %, and the noise of the pair and the tank, which
is referred to the input through that transconductance, nearly doubled. The
rest is the wcs corner itself, which raises the base resistance by 12 %, the
emitter resistance by 27 % and the pair's base shot noise with 1/beta. A
copy of the fast_hot_hbt_wcs deck with the mirror 1.3 times wider, which
restores the stage's current, still gave 7.17 dB. lna_out's reference has
the same weakness (0.369 against 0.231 mA an instance), but lna_out adds
little to the figure.

**Attempt 1.** The reference was made a copy of one lna_in instance at that
instance's current: two Nx=1 devices, the stage's 89 ohm emitter resistor, a
twelfth of its emitter switch and a 30 kohm rppd base feed (six times a
stage side's feed), from a mirror 13 times the input. The stage's base
current is then about 4 % of the reference's current when hot with wcs
HBTs. The noise bench (``signoff sim crossings/crossings.toml noise``,
commit 7391a31 with the changes of this note as they stood for this attempt)
gave the figures below, with the stage current of an instance from the
operating point of each deck.

.. list-table:: Attempt 1 against the cells of 7391a31.
   :header-rows: 1

   * - Corner
     - Current, 7391a31
     - NF, 7391a31
     - Current, attempt 1
     - NF, attempt 1
   * - tt
     - 0.264 mA
     - 6.12 dB
     - 0.253 mA
     - 6.20 dB
   * - slow_cold
     - 0.170 mA
     - 5.48 dB
     - 0.164 mA
     - 5.55 dB
   * - fast_hot
     - 0.383 mA
     - 6.74 dB
     - 0.351 mA
     - 6.95 dB
   * - fast_hot_hbt_wcs
     - 0.265 mA
     - 8.04 dB
     - 0.336 mA
     - 7.43 dB
   * - fast_hot_iref22_wcs
     - 0.307 mA
     - 7.46 dB
     - 0.335 mA
     - 7.27 dB

The stage's current now holds within 5 % between fast_hot and
fast_hot_hbt_wcs, but the figure stays above 7 dB. The 1:1 copy gives the
bcs corners less current than the old diode did, and the wcs HBT's base and
emitter resistance still count. The attempt was not kept on its own.

**Attempt 2.** Attempt 1, with every lna_in instance at Nx=4 in place of
Nx=2, which halves its base and emitter resistance, and the reference at
Nx=4 (four Nx=1 devices) from a mirror 15 times the input, 0.3 mA an
instance at tt. The noise bench (the same command, commit 7391a31 with the
changes of this note) gave the figures below.

.. list-table:: Attempt 2 at the locked corners and the crossings that missed.
   :header-rows: 1

   * - Corner
     - Current an instance
     - NF
   * - tt
     - 0.292 mA
     - 5.53 dB
   * - slow_cold
     - 0.189 mA
     - 4.86 dB
   * - fast_hot
     - 0.405 mA
     - 6.27 dB
   * - fast_hot_hbt_wcs
     - 0.388 mA
     - 6.63 dB
   * - fast_hot_iref22_wcs
     - 0.388 mA
     - 6.50 dB

At fast_hot_hbt_wcs F - 1 fell from 5.37 to 3.60: the pair's transistors
from 1.50 to 0.89, lna_in's from 1.17 to 0.67 and lna_out from 0.44 to 0.34.
The same bench at the other crossings gave the figures below.

.. list-table:: Attempt 2 at the other crossings.
   :header-rows: 1

   * - Corner
     - NF
   * - tt_hbt_wcs
     - 5.74 dB
   * - hot_low_hbt_wcs
     - 6.14 dB
   * - fast_hot_low
     - 5.93 dB
   * - ff_passive_wcs
     - 5.93 dB
   * - ss_passive_bcs
     - 5.23 dB
   * - sf
     - 5.56 dB
   * - fs
     - 5.51 dB
   * - slow_cold_high
     - 5.00 dB
   * - slow_cold_iref18_bcs
     - 4.60 dB

The other rows were run one bench at a time on the same cells, with
``signoff sim signoff/tflna.toml BENCH --corner C`` (``--samples 2`` or
``--samples 30`` for balance). The figures before the change come from the
same commands on an unchanged copy of 7391a31, except stability and the
balance over 30 samples, which come from the sign-off run at 2872b72 in the
datasheet (section 5), on the same cells.

.. list-table:: Attempt 2 on the other rows.
   :header-rows: 1

   * - Row and corner
     - Before
     - Attempt 2
   * - gain, tt
     - 14.28 dB
     - 14.58 dB
   * - gain, slow_cold
     - 11.73 dB
     - 12.22 dB
   * - gain, fast_hot
     - 16.38 dB
     - 16.46 dB
   * - power, tt, Q code 15, ccode 15
     - 14.00 mW
     - 14.72 mW
   * - stability, tt
     - 8.453
     - 8.448
   * - stability, slow_cold
     - 7.700
     - 7.699
   * - stability, fast_hot
     - 7.907
     - 7.426
   * - balance, tt, worst of samples 1 and 2
     - 40.3 dB
     - 35.8 dB
   * - balance, slow_cold, worst of samples 1 and 2
     - not run
     - 34.9 dB
   * - balance, fast_hot, worst of samples 1 and 2
     - not run
     - 36.9 dB
   * - balance, tt, worst of 30 samples
     - 34.85 dB (sign-off run)
     - 32.48 dB (sample 20)

The balance samples do not pair up between the two circuits, because the
reference's new instances shift the order of the mismatch draws.

The test mode was run with the osc bench at tt and ccode 8 (``signoff sim
signoff/tflna.toml osc --corner tt --at ccode=8``), with the results below.
lna_in still turns off at its emitters, and the reference keeps flowing in
test mode.

.. list-table:: Test mode at tt and ccode 8.
   :header-rows: 1

   * - Figure
     - Before
     - Attempt 2
   * - settling
     - 28.9 ns
     - 33.4 ns
   * - swing a side
     - 200.0 mV
     - 198.2 mV
   * - stress peak
     - 1.362 V
     - 1.361 V
   * - DAC headroom
     - 0.241 V
     - 0.241 V
   * - test frequency against f0
     - +0.007 %
     - +0.092 %

**Fix.** Attempt 2 is kept. The gain bench (``signoff sim
crossings/crossings.toml gain``) also gave 11.78 dB at
fast_hot_hbt_wcs (10.70 dB before), 13.67 dB at fast_hot_iref22_wcs
(13.06 dB) and 10.83 dB at hot_low_hbt_wcs (9.52 dB). The higher
transconductance loads the tank more through the feedback path and moves the
match. At tt the loaded Q at ccode 8 fell from 8.17 to 7.72 and Sdd11 rose
from -13.7 to -11.3 dB, and at fast_hot Sdd11 rose from -10.5 to -8.8 dB. No
row holds either.

The pair's 28 kohm test-mode feed gives about 0.45 of F - 1 at fast_hot
although its switch is off. The switch side floats on the switch's junction
and the resistor's own capacitance, so at f0 the resistor loads the pair's
base through a series RC, and its noise reaches the tank through the pair's
gain. With that resistor removed from a copy of the attempt 2 decks the
figure fell from 6.27 to 5.83 dB at fast_hot and from 6.63 to 6.39 dB at
fast_hot_hbt_wcs, so a switch placed at the base side would add margin.
qpair was not changed here.

Not run on these cells: tune, qmax, ring, recover, chain, osc50, the model
bench, osc at other codes and corners, and balance over 30 samples at
slow_cold and fast_hot.
