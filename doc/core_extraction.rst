Reduced extraction of the resonator core
========================================

1 Design
--------

The drawn core (qpair, qdac and capbank) is extracted by Magic with wiring
resistance, because the tank and bank wiring's series resistance sets part
of the tank loss (design review, finding S4). Magic's netlist holds 1,837
devices, about 6,100 resistors from 1 mohm to 1e15 ohm and 9,700
capacitors, and one operating point of the whole circuit around it costs
about 27 times that of the schematic core. layout/reduce.py reads Magic's
netlist and writes a reduced one, build/extracted/core_reduced.spice, that
keeps every device (as LVS counts them), every port and the wiring
resistance in the path of every current. It matches the schematic in
signoff's LVS and holds 95.5 % of Magic's capacitance. Both netlists are
build output and are never committed.

All figures in this note come from decks made on commit 7391a31 (whose
cells, layout and these benches are unchanged up to a0f7e14) with the
changes of this note: the run decks of ``signoff sim signoff/core.toml
gain_drawn --corner tt`` and ``signoff sim signoff/core.toml core_bank
--corner tt`` with their control sections replaced, and the Magic
extractions of those runs, reduced by layout/reduce.py. Each deck ran with
ngspice 45 on one thread. The machine was shared with other jobs, and the
same deck's time spread by up to 45 % between runs.

2 Where the time goes
---------------------

The operating point of gain_drawn takes 816 to 823 Newton iterations under
dynamic gmin stepping with every core netlist, so the whole difference is
the cost of one iteration. The table below gives ngspice's ``rusage all``
for that operating point.

.. list-table:: Operating point of gain_drawn at tt.
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Core netlist
     - Equations
     - Iterations
     - Load (s)
     - Factor (s)
     - Analysis (s)
   * - Schematic
     - 2,043
     - 816
     - 2.8
     - 0.21
     - 3.2
   * - Magic, Sparse solver
     - 9,711
     - 822
     - 31.3
     - 46.1
     - 85.3
   * - Magic, KLU solver
     - 9,711
     - 822
     - 18.8
     - 7.4
     - 27.4
   * - Reduced
     - 2,918
     - 823
     - 4.2
     - 3.2
     - 8.1
   * - Reduced, no finger merge
     - 8,134
     - 818
     - 21.5
     - 8.1
     - 33.1

Magic draws every finger as its own device, and the DAC alone has 1,511
PMOS fingers, 284 of them shorted dummies. Each finger brings the PSP
model's inner nodes, so about 6,800 of the 9,711 equations are inside
devices and only about 670 are wiring nodes that touch no device. Removing
those wiring nodes alone cannot approach the schematic's cost. KLU orders
the matrix far better than Sparse, but it breaks .noise, so it cannot serve
every bench. The resistors of 1e15 ohm tie 86 floating metal pieces to
ground. Without them ngspice reports a singular matrix and both kinds of
gmin stepping fail. They and Magic's resistors of several Gohm also spoil
Sparse's pivot order. In the 20 ns test-mode run of section 5 on an
intermediate reduced netlist, raising them to 1 Mohm cut the fill-in from
27,500 to 14,600 entries and the factor time from 21 to 8.4 s. Shorting
every resistor below 1 ohm in Magic's netlist removed only 220 equations.

3 Reduction
-----------

layout/reduce.py takes these steps in order.

1. Resistors below the short bound are shorted.
2. MOS devices with all four terminals on one net (shorted dummies) are
   dropped, as LVS drops them.
3. MOS fingers of one model and size, with the same net on each terminal,
   whose drain and source taps lie within the finger bound (effective
   resistance) of a seed finger, become one device with ``m`` copies of
   their mean junction areas. The kit scales the mismatch of delvto and
   factuo with ``1/sqrt(m w l)``, so the copies keep the fingers'
   combined mismatch. The merged device sits on the taps of the cluster's
   central finger, so that no resistance along a trunk is bypassed. Taps
   whose outside neighbours lie within the bar bound of each other (the
   strips of a bank switch to their bar) are joined instead, as the
   strips are in parallel.
4. Floating metal (nets with no port and no device terminal) is taken out
   of the capacitance matrix exactly, by its Schur complement, so that
   its couplings become series couplings between its neighbours and its
   1e15 ohm resistors go.
5. Ports, terminals that carry DC current and Magic's label points (the
   bare net names, which the benches probe) are kept. MOS gates and bulks
   and the substrate terminals of resistors and npn devices carry no DC
   current, so their taps are eliminated like wiring, and each such
   terminal goes onto the kept node of largest DC weight.
6. The other nodes are eliminated exactly at DC (Schur complement of the
   conductance matrix), fewest new resistors first. A node whose
   elimination would add more resistors than it removes is kept, because
   the fill-in would cost more than the node.
7. Resistors whose conductance is below the drop bound of the total at
   both of their ends are dropped.
8. On nets that carry a capacitor plate (tank, bank units, pair bases,
   limiter, vbq and vss), each capacitor is moved to the kept nodes by
   the DC weights of its ends, so the bank's current still runs through
   the wiring resistance. Weights under the weight bound are folded into
   the others. On every other net the capacitance is gathered at one hub
   (the port, else the label point). Capacitors under the floor are
   dropped.

The bounds are listed below. The tests in tests/test_reduce.py check an
exact ladder, the DC weights, floating metal, joined fingers and that a
malformed line stops the tool.

.. list-table:: Bounds of the reduction (defaults of layout/reduce.py).
   :header-rows: 1
   :widths: 18 14 68

   * - Bound
     - Value
     - Meaning
   * - short
     - 10 mohm
     - resistors below it are shorted
   * - finger
     - 20 ohm
     - fingers within it of a seed, on drain and source, are one device
   * - bar
     - 0.25 ohm
     - taps whose outside neighbours lie within it are joined
   * - drop
     - 1e-4
     - share of both ends' total conductance below which a resistor goes
   * - weight
     - 0.05
     - DC weight below which no capacitance is moved to a node
   * - floor
     - 0.01 fF
     - capacitors below it are dropped

The reduction of the core gives the counts below (``python3
layout/reduce.py`` on Magic's netlist, which it also prints).

.. list-table:: Magic's netlist of the core and the reduced one.
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Magic
     - Reduced
   * - Devices
     - 1,837
     - 302
   * - Nodes
     - 2,916
     - 727
   * - Resistors
     - 6,105
     - 1,214
   * - Capacitors
     - 9,728
     - 3,213
   * - Capacitance
     - 7,401 fF
     - 7,071 fF

Of the 330 fF difference, 328.5 fF is floating metal put in series (a piece
between two nets counts once instead of twice), 1.4 fF is in capacitors
under the floor and 0.2 fF joined the two ends of one node.

4 Comparison
------------

The whole circuit around each core netlist was swept from 1.4 to 1.7 GHz in
1,201 points (0.25 MHz), with the gain_drawn deck otherwise unchanged.

.. list-table:: gain_drawn at tt.
   :header-rows: 1
   :widths: 34 22 22 22

   * - Core netlist
     - Peak Sdd21 (dB)
     - f0 (MHz)
     - Supply (mA)
   * - Schematic (no wiring)
     - 14.284
     - 1592.50
     - 11.297
   * - Magic
     - 13.922
     - 1543.00
     - 11.113
   * - Reduced
     - 13.914
     - 1543.00
     - 11.096
   * - Reduced, no finger merge
     - 13.929
     - 1543.00
     - 11.113

At the operating point, the reduced netlist moves the DAC's drains and vbq
by up to 0.7 mV and the pair's bases by 0.13 mV against Magic's, and draws
0.15 % less supply current, all from the merged fingers (merged current
enters a trunk at one tap). Without the finger merge every probe is within
0.02 mV of Magic's.

The bank alone was run with the core_bank deck at tt, at ccode 15 as the
bench has it and with every code input low for ccode 0, on the bank's own
Magic extraction and its reduction.

.. list-table:: capbank alone at tt, 1.95 GHz.
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Bank netlist
     - C, ccode 15 (pF)
     - Q, ccode 15
     - C, ccode 0 (pF)
     - Q, ccode 0
   * - Magic
     - 3.4672
     - 24.26
     - 1.4611
     - 107.4
   * - Reduced
     - 3.4671
     - 24.31
     - 1.4607
     - 107.5
   * - Reduced, no finger merge
     - 3.4671
     - 24.26
     - 1.4607
     - 107.4

A 20 ns test-mode run (the osc bench's fixture and test-mode start at
ccode 8, Q code 0, RF input open, 20 ps step) compares the start-up. The
growth rate is the envelope's between 10 to 15 ns and 15 to 20 ns, and
the test frequency comes from 15 rising zero crossings of the tank.

.. list-table:: 20 ns test-mode start at tt.
   :header-rows: 1
   :widths: 34 22 22 22

   * - Core netlist
     - Growth (1/ns)
     - Test frequency (MHz)
     - Swing, 15 to 20 ns (mV pp)
   * - Schematic (no wiring)
     - 0.342
     - 1592.76
     - 12.53
   * - Magic
     - 0.274
     - 1542.17
     - 9.86
   * - Reduced
     - 0.273
     - 1542.23
     - 9.61
   * - Reduced, no finger merge
     - 0.275
     - 1542.30
     - 9.84

5 Run times
-----------

The 20 ns test-mode run of the table above took the times below (ngspice's
transient analysis time, the operating point excluded).

.. list-table:: 20 ns test-mode run at tt.
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Core netlist
     - Fill-in
     - Load (s)
     - Factor (s)
     - Transient (s)
   * - Schematic
     - 2,129
     - 9.8
     - 0.87
     - 11.6
   * - Magic
     - 70,002
     - 93.4
     - 187.8
     - 311.9
   * - Reduced
     - 14,278
     - 15.0
     - 13.2
     - 32.6
   * - Reduced, KLU solver
     - 16,212
     - 14.0
     - 5.1
     - 21.9
   * - Reduced, no finger merge
     - 23,492
     - 69.1
     - 34.3
     - 115.7

The reduced core is about ten times faster than Magic's and still about
three times slower than the schematic with the Sparse solver (1.9 times
with KLU). Most of the remaining cost is the factorization of the wiring
meshes that carry current (vdd, vss, vbq and the DAC's drains).

6 Use in sign-off
-----------------

Every bench of signoff/tflna.toml simulates the reduced netlist: core is a
drawn leaf there, with ``extracted = "build/extracted/core_reduced.spice"``.
signoff/core.toml names no extracted netlist, so ``signoff extract`` on it
writes Magic's own, and ``make extracted`` builds the rest from the layout
before every sign-off:

::

    signoff extract signoff/core.toml core --out build/extracted/log --to build/extracted/magic
    python3 layout/reduce.py build/extracted/magic/core.spice build/extracted/core_reduced.spice
    python3 layout/probes.py build/extracted/core_reduced.spice build/extracted/core_probes.ctl

signoff compares the given netlist with the schematic in LVS on every run.
The gain_extracted row of signoff/core.toml stays on Magic's netlist, so
that its figure beside the gain row of signoff/tflna.toml gives the
reduction's error at each corner.

signoff does not map the schematic's hierarchical names onto the flat
netlist. A probe names the flat net, where ``x1/n`` becomes ``x1_n``, so
the DAC's drains are ``xdac_dq0`` and the like. LVS cannot tell apart the
units of one bank bit, so Magic names only the unit of bit 0 after the
schematic and gives the others names from their position, and those names
hold between runs of one layout only. layout/probes.py therefore finds the
bank switches in the reduced netlist by their gates (xbank_g0 to xbank_g3)
and the DAC's drains by their labels, and writes the lists that the osc and
power benches source. The posts read the same netlist for the same names.

7 Limits
--------

The finger merge is the one step that is not exact at DC. Its effect on the
figures above is within 0.01 dB, one 0.25 MHz step of f0 and 0.7 mV, and
``--finger 0`` removes it at four times the cost. The start-up swing over
the first 20 ns is an exponential, so a growth rate 0.4 % lower shows as a
swing 2.6 % lower. Gathering a quiet net's capacitance at its hub ignores
the resistance between its pieces. On the bank alone, gathering the unit
nets as well moved Q at ccode 0 by 3 %, which is why nets with a capacitor
plate keep their spread.
