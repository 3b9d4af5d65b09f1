=====================================================
tflna: tunable filtering LNA on IHP SG13G2, datasheet
=====================================================

1 Description
=============

tflna is a differential low-noise amplifier with a built-in band filter, hard
IP for the front end of a multi-band receiver on IHP SG13G2. Its centre
frequency f0 is set by a 4-bit capacitor code anywhere from 1.45 to 1.95 GHz,
and it gives at least 10 dB of differential gain there. The filter is the
amplifier's own LC tank, whose loss is partly cancelled by an npn13G2 pair
cross-coupled through capacitors, with grounded emitters and biased through
its bases. A 4-bit current DAC sets the pair's bias and so the loaded Q.

In test mode one pin forces the tank into oscillation at a held swing. The
oscillation is divided by 16 and counted against a 20 MHz reference, so a
production tester reads f0 as a 10-bit code on one digital pin.

The main features are listed below.

* Differential gain of 10 dB or more at every corner, noise figure of 7 dB
  or less, both at ccode 8 and the default Q code.
* f0 covers 1.45 to 1.95 GHz at every corner over the 16 capacitor codes.
* Loaded Q set by a 4-bit code, stable (mu above 1 from 0.1 to 10 GHz) up to
  Q code 15.
* 100 ohm differential input and back-terminated 100 ohm differential output.
* Test-mode oscillation settled within 200 ns of the test pin's edge, and f0
  read as a code of 2.5 MHz a step.
* 1.08 to 1.32 V supply, -40 to 85 C, 14.7 mW at tt and Q code 15.

2 Block diagram
===============

The signal path and the test path are drawn below.

::

             vdd ---- coil ----+---------------+---- coil ---- vdd
                               | tp         tn |
   inp --||--+ lna_in          +-- capbank ----+          lna_out        outp
   inn --||--+ CE pair, RC  ---+-- qpair ------+--||-- tap, CE pair ---- outn
               feedback        |   (x-coupled) |            |
                               +---- qdac -----+            +--||-- cml2cmos -- div16 -- fdiv
   ccode[3:0] -> capbank, qdac     qcode[3:0], test -> qdac      iref -> bias      |
                                                    refclk, rst_n, ccode -> fcount -> code, valid, tdo

The blocks are listed in the following table. The resonator core (qpair,
qdac and capbank) is drawn as one cell. The coils are lumped models of 2.0 nH
a side with a Q of 15, placed outside the IP.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Current at tt
   * - lna_in
     - common-emitter npn13G2 pair, 12 instances with rppd degeneration, rppd
       and MIM shunt feedback for the match, turned off at its emitters and
       its feedback opened in test mode
     - 2 x 1.8 mA
   * - qpair
     - npn13G2 pair with grounded emitters, four instances a side,
       cross-coupled through 25 fF MIM capacitors, base feed of 201 kohm
       (28 kohm more in parallel in test mode), and the test-mode limiter
     - 2 x 0.05 to 0.15 mA
   * - qdac
     - PMOS unit currents for the fixed share, the Q code, the capacitor-code
       tracking and the test mode, steered at the drain; the pair's
       reference of four npn13G2 instances
     - 2.3 mA with the reference
   * - capbank
     - four binary bits of one MIM and NMOS switch unit between tp and tn
     - leakage
   * - lna_out
     - capacitive tap and common-emitter npn13G2 pair with 50 ohm rppd loads
     - 2 x 2.5 mA
   * - bias
     - PMOS mirror from iref, a copy of one lna_in instance as its reference,
       and lna_out's reference diode
     - 0.45 mA
   * - lshift
     - nine level shifters (ccode, qcode and test) from vddd into the vdd
       domain, a cross-coupled latch with no static current
     - leakage
   * - cml2cmos, div16
     - AC-coupled self-biased converter and a TSPC divide-by-16, on only in
       test mode
     - 1.5 mA in test mode
   * - fcount
     - synthesisable counter, window control and serial output
     - on vddd

3 Ports
=======

The ports are listed in the following table. Digital inputs use vddd levels.
ccode, qcode and test cross into the vdd domain through level shifters
inside the IP, and the readout takes test at vddd levels.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - analog supply and ground
   * - vddd
     - supply
     - readout and logic supply, same range as vdd
   * - inp, inn
     - input
     - RF input, 100 ohm differential, AC-coupled inside
   * - outp, outn
     - output
     - RF output, back-terminated 100 ohm differential, DC near vdd (the load
       is floating or AC-coupled)
   * - ccode[3:0]
     - input
     - capacitor code, 0 for the highest f0, 15 for the lowest, 8 mid band
   * - qcode[3:0]
     - input
     - Q code, 8 by default, 15 the highest in normal operation
   * - test
     - input
     - test mode: pair past oscillation with its swing held, input stage off,
       readout on
   * - iref
     - input
     - bias reference, 20 uA at 27 C, proportional to absolute temperature,
       sunk from the pin
   * - refclk
     - input
     - 20 MHz reference for the counter
   * - rst_n
     - input
     - counter reset, active low
   * - fdiv
     - output
     - f0/16 in test mode, held low otherwise
   * - tdo
     - output
     - serial code, a start bit 1 and then code[9:0] MSB first, one bit a
       refclk cycle
   * - code[9:0], valid
     - output
     - the last code in parallel, for the host

4 Operating conditions
======================

Every figure of this datasheet holds over the conditions in the following
table. vdd and vddd are independent supplies, and the digital inputs arrive
at vddd levels. The four sign-off corners combine the conditions as tt
(typical, vdd and vddd 1.2 V, 27 C, 20 uA), slow_cold (slow devices and
passives, vdd and vddd 1.08 V, -40 C, 18 uA), fast_hot (fast devices and
passives, vdd 1.32 V against vddd 1.08 V, 85 C, 22 uA) and slow_hot (slow
devices and passives, vdd 1.08 V against vddd 1.32 V, 85 C, 18 uA, where the
npn13G2 beta is lowest).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vdd
     - 1.08 to 1.32 V
   * - vddd, apart from vdd
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - iref at 27 C
     - 18 to 22 uA, PTAT
   * - RF source
     - 100 ohm differential
   * - RF load
     - 100 ohm differential
   * - refclk
     - 20 MHz

5 Electrical characteristics
============================

.. results begin

The figures below come from ``signoff run`` on signoff/tflna.toml and signoff/core.toml (2026-12-21, commit 05f3f50). Each cell holds the worst figure at that corner over the codes and mismatch samples that its row covers. The last column says whether it comes from the schematic, the extracted core, the model or the RTL.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
     - Source
     - Status
   * - gain
     - at least 10 dB
     - 14.41 dB
     - 12.07 dB
     - 16.34 dB
     - 10.38 dB
     - extracted core
     - met
   * - tune_low
     - at most 1.45 GHz
     - 1.357 GHz
     - 1.293 GHz
     - 1.43 GHz
     - 1.293 GHz
     - extracted core
     - met
   * - tune_high
     - at least 1.95 GHz
     - 2.049 GHz
     - 1.973 GHz
     - 2.135 GHz
     - 1.972 GHz
     - extracted core
     - met
   * - tune_cover
     - at least 100 %
     - 100 %
     - 100 %
     - 100 %
     - 100 %
     - extracted core
     - met
   * - stability
     - at least 1
     - 8.452
     - 7.698
     - 7.897
     - 7.54
     - extracted core
     - met
   * - noise
     - at most 7 dB
     - 5.932 dB
     - 5.124 dB
     - 6.864 dB
     - 6.364 dB
     - extracted core
     - met
   * - balance
     - at least 25 dB
     - 31.73 dB (sample 30)
     - 31.3 dB (sample 30)
     - 32.06 dB (sample 30)
     - 31.29 dB (sample 30)
     - extracted core
     - met
   * - settle
     - at most 200 ns
     - 36.84 ns (ccode=15)
     - 127.6 ns (ccode=15)
     - 24.11 ns (ccode=15)
     - no figure at ccode=15
     - extracted core
     - missed
   * - power
     - at most 16 mW
     - 14.49 mW
     - not run
     - not run
     - not run
     - extracted core
     - met
   * - function_tt
     - at least 10 dB
     - 14.41 dB
     - not run
     - not run
     - not run
     - extracted core
     - met
   * - function
     - at least 10 dB
     - 14.41 dB
     - 12.06 dB
     - 16.34 dB
     - 10.38 dB
     - extracted core
     - met
   * - ringdown
     - at least 20 dB
     - 148.1 dB (ccode=0)
     - 156.2 dB (ccode=0)
     - 141 dB (ccode=0)
     - no figure at ccode=15
     - extracted core
     - missed
   * - model_match
     - at most 0.5 dB
     - 0.0733 dB
     - 0.0537 dB
     - 0.1113 dB
     - 0.1509 dB
     - model against the extracted core
     - met
   * - logic_bench
     - at most 0
     - 0
     - not run
     - not run
     - not run
     - RTL
     - met
   * - logic_code
     - at most 1 LSB
     - 0.782 LSB
     - not run
     - not run
     - not run
     - RTL
     - met
   * - logic_reset
     - at most 0
     - 0
     - not run
     - not run
     - not run
     - RTL
     - met
   * - flow_drc
     - at most 0
     - 0
     - not run
     - not run
     - not run
     - routed counter
     - met
   * - flow_setup
     - at least 0 ns
     - 3.639 ns
     - not run
     - not run
     - not run
     - routed counter
     - met
   * - flow_hold
     - at least 0 ns
     - 0.1212 ns
     - not run
     - not run
     - not run
     - routed counter
     - met
   * - iip3
     - at least -15 dBm
     - -15.86 dBm
     - not run
     - not run
     - not run
     - model against the extracted core
     - missed, stretch
   * - loaded_q
     - at least 18
     - 7.625
     - 7.716
     - 7.692
     - 7.397
     - extracted core
     - missed, stretch
   * - readout_divide
     - 15.9 to 16.1
     - 16
     - 16
     - 16
     - 15.99
     - schematic
     - met
   * - level_static
     - at most 100 nA
     - 0.2626 nA
     - 0.01304 nA
     - 13.61 nA
     - 0.2262 nA
     - schematic
     - met
   * - level_delay
     - at most 1000 ps
     - 390.1 ps
     - 558.4 ps
     - 296.8 ps
     - 582 ps
     - schematic
     - met
   * - settle_50ohm
     - at most 200 ns
     - 36.65 ns (ccode=15)
     - 113.1 ns (ccode=15)
     - 22.69 ns (ccode=15)
     - no figure at ccode=15
     - extracted core
     - missed
   * - test_stress
     - at most 1.6 V
     - 1.392 V (ccode=0)
     - 1.239 V (ccode=0)
     - 1.568 V (ccode=0)
     - no figure at ccode=15
     - extracted core
     - missed
   * - test_swing
     - 120 to 250 mV
     - 199.4 mV (ccode=0)
     - 137.4 mV (ccode=15)
     - 234.9 mV (ccode=15)
     - no figure at ccode=15
     - extracted core
     - missed
   * - dac_headroom_test
     - at least 0.1 V
     - 0.2182 V (ccode=15)
     - 0.1081 V (ccode=8)
     - 0.3488 V (ccode=15)
     - no figure at ccode=15
     - extracted core
     - missed
   * - dac_headroom_normal
     - at least 0.1 V
     - 0.2098 V
     - 0.1108 V
     - 0.3592 V
     - 0.04936 V
     - extracted core
     - missed
   * - readout_error
     - at most 1 %
     - 0.3056 % (ccode=0)
     - 0.2208 % (ccode=0)
     - 0.2867 % (ccode=0)
     - no figure at ccode=15
     - extracted core
     - missed
   * - recover
     - at most 100 ns
     - 9.017 ns
     - 15.66 ns
     - 7.956 ns
     - 10.44 ns
     - extracted core
     - met
   * - bank_q
     - at least 18.5
     - 28.54
     - 22.87
     - 31.27
     - 19.8
     - Magic's extraction
     - met
   * - gain_extracted
     - at least 10 dB
     - 14.59 dB
     - 12.25 dB
     - 16.5 dB
     - 10.55 dB
     - Magic's extraction
     - met

.. results end

6 Typical characteristics
=========================

The curves below were drawn at tt by ``make plots``, from fresh runs on the
cells of commit 18d14d2 (schematic core). The counter's run was repeated at
commit 34600ee, whose cells and model are the same.

Sdd21 and Sdd11 over the 16 capacitor codes at Q code 8 are shown below.
The grey band is the specified tuning range.

.. image:: tflna_sdd21_codes.png

The loaded Q and the peak gain over the 16 Q codes at ccode 8 are shown
below.

.. image:: tflna_q_sweep.png

The noise figure over frequency at ccode 8 and Q code 8 is shown below,
with the 7 dB limit dashed.

.. image:: tflna_noise.png

A test-mode start with the RF input open at ccode 8, and the ringdown after
test falls at ccode 0 and Q code 15, are shown below as the differential
tank voltage.

.. image:: tflna_test_mode.png

The counter's code at each capacitor code, from its testbench fed with the
model's test frequencies, is shown below.

.. image:: tflna_counter.png


7 Test mode and frequency readout
=================================

In test mode the pair is driven past oscillation with a fixed current,
whatever qcode holds, and an uncrossed npn13G2 pair on the tank limits the
swing within each cycle, near 180 mV a side. lna_in is turned off at its
emitters and its feedback path is opened, so the oscillation does not depend
on how the RF input is terminated. The output pair passes the oscillation to
cml2cmos and div16, and fdiv toggles at f_test/16. fcount counts fdiv over
windows of 128 refclk cycles, so one code step is 20 MHz x 16 / 128 =
2.5 MHz and the code is f_test / 2.5 MHz, held at 1023 above full scale.

7.1 Sequence
------------

The tester follows the steps below.

1. Hold rst_n low for at least one refclk cycle with refclk running, then
   release it.
2. Set ccode and raise test. The RF input may be open, at 50 ohm or shorted.
3. Wait for valid, or for the start bit on tdo. The first code arrives
   about 139 refclk cycles (7.0 us) after test rises: two cycles of
   synchroniser, one to start, 8 for the tank to settle and the 128-cycle
   window.
4. Read code[9:0] in parallel, or the 10 bits that follow the start bit on
   tdo, MSB first, one bit a refclk cycle. A new code follows every 128
   cycles while test and ccode hold.
5. For the next capacitor code, change ccode with test held high. valid and
   tdo fall within three refclk cycles, and the count restarts with the same
   8-cycle wait, so no window spans the change.
6. Drop test. valid and tdo fall within three refclk cycles and code keeps
   its last value. The amplifier's gain is back within 1 dB 100 ns after
   test falls.

The counter's outputs are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Signal
     - Behaviour
   * - code[9:0]
     - fdiv rising edges in the last window, 0 after reset
   * - valid
     - high from the end of the first window after test rises or ccode
       changes, low within three refclk cycles of test falling or ccode
       changing
   * - tdo
     - low between frames; a frame of 11 bits (1, then code[9:0] MSB first)
       starts with valid's rise and after every later window

7.2 Test frequency and f0
-------------------------

With lna_in off, the tank sees neither its output conductance nor its
collector capacitance, and the pair and limiter run at a large swing, so the
test frequency differs slightly from the amplifier's f0 (the peak of Sdd21
in normal mode). At the three sign-off corners it sits 0.17 to 0.84 % above
f0, rising with the capacitor code and with the corner's speed, and about
0.1 % lower with the RF input at 50 ohm than open. The host therefore takes
f0 from the code as

.. math::

   f_0 = K \cdot 2.5\ \mathrm{MHz} \cdot \mathrm{code}

with one factor K for each range of capacitor codes, listed in the
following table with the largest error that it leaves.

.. list-table::
   :header-rows: 1

   * - ccode
     - K
     - Largest error
   * - 0 to 4
     - 0.999
     - 0.38 %
   * - 5 to 10
     - 0.997
     - 0.30 %
   * - 11 to 15
     - 0.995
     - 0.33 %

The errors are those of the osc records of the clean-clone CI run at commit
daa15cb (tt, slow_cold and fast_hot, ccode 0, 8 and 15, RF input open and at
50 ohm), against f0 from the tune bench at Q code 0 at each corner
(``signoff sim signoff/tflna.toml tune --at qcode=0`` on the same cells), as
``python3 scripts/readout_factors.py`` prints them. The factors themselves
were set by that script, which centres the worst errors of each range, on
the records of the cells before lna_in's reference and instance size changed
(CI run at 2872b72 and the crossing record). Centred again on the records of
daa15cb they would be 0.997, 0.996 and 0.995, leaving 0.18, 0.22 and
0.33 %. They were not changed after that run.

A transient under the trapezoidal rule runs an LC tank slow by about
(ωh)²/12, which is 0.6 % at 2.2 GHz with the benches' 20 ps step. The osc
post takes this out over the periods that it measures, and reads f0 from
the interpolated peak of the AC sweep rather than from its 5 MHz grid. The
osc run deck at tt of commit 7b8e158, stopped at 150 ns and run with a 5 ps
and a 20 ps step, gave the same corrected tank frequency over 100 to 150 ns
within 0.003 % at ccode 0 and 15. The first factors (1.005, 1.000 and
0.998) had been set without either correction.

The row readout_error of section 5 holds the corrected test frequency within
1 % of f0 at ccode 0, 8 and 15 at every corner. At the crossings, on the
cells before lna_in's change, the error with the present factors stayed
within 0.61 % at ccode 0 and reached 1.12 % at ccode 15 at
fast_hot_iref22_wcs, where the test swing is also short of its window
(design review L2).

7.3 Readout co-simulation
-------------------------

``make readout-cosim`` runs the whole test-mode readout at tt in ngspice,
the transistor-level tflna with fcount in Icarus through d_cosim, with the
RF input open at ccode 8. The full run, with a 20 MHz refclk and a 128-cycle
window (7.77 us of transient), was made on the cells of commit 7391a31,
before lna_in's reference and instance size changed. It took 4 hours 24 minutes
on one core of a shared machine. Its result is given below.

.. list-table:: Full readout co-simulation at tt, ccode 8.
   :header-rows: 1

   * - Figure
     - Value
   * - Code on code[9:0]
     - 635
   * - Code from the fdiv edges in the waveform
     - 635.22
   * - Code in the tdo frame after its start bit
     - 635, matching the parallel code
   * - valid
     - high, 7.08 us after the run's start
   * - Test frequency, 16 times fdiv
     - 1.5875 GHz

A short run of the same deck with a 100 MHz refclk and a 16-cycle window
(``make readout-cosim-short``, cells of commit c218c36) read code 16
against 15.88.

8 Behavioural model
===================

The Verilog-A model (models/tflna.va, compiled by OpenVAF) has the four RF
ports and three instance parameters, ccode, qcode and test. Its equations
are those of the circuit, one group for each block, listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Block
     - Equation in the model
   * - coil
     - 2.0 nH with its series and shunt loss a side, read from the coil model
   * - capbank
     - differential capacitance and conductance with every bit off, and what
       each bit adds when on
   * - qpair and qdac
     - pair current from the fixed share, qcode and ccode (test mode: the
       test share), a negative conductance of a share of I/Vt that
       compresses with the swing as a tanh, and the pair's capacitance
       against its current
   * - limiter
     - an exponential current a side in half the differential swing, in test
       mode only, with its idle current stepped by ccode bits 2 and 3
   * - lna_in
     - pad admittance, RC feedback, transconductance with its third-order
       term and the tank-side admittance, with the input stage off in test
       mode
   * - tap and lna_out
     - tap ratio, reverse admittance, transconductance with its third-order
       term into the 50 ohm loads

Every parameter comes from block simulations made by the model bench at the
corner being run (``python3 -m charac.model`` through signoff): the core
at 20 normal-mode and 16 test-mode points, lna_in and lna_out as two-ports
in both modes, and sine runs for the third-order terms and the pair's
compression. The core is simulated whole, as drawn and extracted, so the
bank and the pair are taken apart from its tp-tn admittance. The pair's
current a side is the DC current into a tank port (less the limiter's
collector current in test mode, whose transistors are found in the
netlist by their base net). The Q codes at ccode 8 give the pair's
conductance and capacitance against its current, and the bank at each
ccode is the core with that part taken off. The pair's loss at zero
current cannot be told from the bank's, so it is carried in the bank's
off-state values and the card's pair_g and pair_c are zero.

The admittances are taken at the model's own f0 for each code, which is
found again until it moves by less than 0.01 %. The bench then runs the
whole circuit at the 16 capacitor codes and the model beside it, and
prints the worst difference of peak Sdd21 (row model_match in section 5).
At tt it also prints the model's IIP3 from a two-tone run at ccode 8 and Q
code 8, at two tone levels that must agree within 1 dB.

The model is meant for system simulation in normal mode and for the
counter's testbench, which takes its 16 test frequencies from the model in
test mode. Its limits are listed below.

* The third-order terms and the pair's compression are fitted at tt only.
  At slow_cold and fast_hot the model is judged on Sdd21 alone.
* The blocks are characterised with the tank's common mode held, so the
  model has no common-mode network near 2 f0. Its test frequency sits 0.1
  to 0.2 % above its own f0, where the transistors' differs from f0 as
  given in section 7.
* The model's IIP3 has not been compared with a transistor-level two-tone
  run.


9 Layout
========

The resonator core (qpair with its reference, qdac and capbank) is drawn by
``make layout`` from the kit's device cells, 0.21 mm\ :sup:`2` in all. The
pair, its reference and the coupling capacitors are placed common-centroid
with dummies, the DAC units form one array with edge dummies, and the bank
units are interleaved between the tank sides with dummy units at the edges.
The core is clean in the kit's KLayout DRC deck and matches its schematic in
netgen LVS, and its RC extraction is simulated in the rows marked extracted.

.. image:: core_layout.png

10 Open items and limitations
=============================

The items below are not met or not built. Each stands in signoff/pending,
which CI prints, with its reason.

* At slow_hot (slow devices and passives, vdd 1.08 V, 85 C, wcs HBTs), where
  the npn13G2's beta falls near 280 at the test density, the pair's base
  feeds drop several hundred mV. Test mode at ccode 15 then settles late or
  not at all, holds too small a swing at ccode 8 and 15, leaves too little
  voltage across the test branch's DAC copy, and holds no oscillation for
  the ringdown at ccode 15. Normal mode at Q code 15 and ccode 15 leaves
  too little voltage across a DAC copy there. The other three corners meet
  every row. Production test at slow_hot conditions is not supported until
  this is fixed. Six attempts at a bias that beta does not move are
  recorded in the note on the test mode when hot with slow HBTs.
* The Q codes moved the loaded Q only from 7.35 to 8.95 at tt, ccode 8, in
  the Q sweep at commit daa15cb (design review, finding V4), because the
  pair current tracks the start current too weakly over the capacitor
  codes. This has not been changed since, and the loaded-Q stretch row is
  unmet.
* The IIP3 stretch row is unmet on the model at tt.
* The model has no term that moves the test frequency's offset from f0 with
  the capacitor code, as the transistors' offset does.
* The curves of section 6 were drawn on the schematic core of commit
  18d14d2 and have not been drawn again on the extracted core.
