alrik primitives
================

A primitive is one Python function. It takes a kit device and its sizes in um, checks them
against the kit's own limits before anything is drawn, and returns a result that holds the
layout cell, its ports (name, layer and box) and its SPICE subcircuit, dummies included. The
devices are the kit's SG13_dev PCells, loaded in plain Python from
``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python``. Layers, rule values and device limits come
from the kit's ``sg13g2_tech.json`` (``alrik/kit.py`` names each kit rule it uses).

Devices and sizes
-----------------

Every transistor primitive takes the four MOS families of the kit. The checks of device, size,
grid and finger count live in ``alrik/devices.py``, and every primitive calls them.

.. list-table::
   :header-rows: 1

   * - Device
     - PCell
     - W per finger
     - L
   * - sg13_lv_nmos
     - nmos
     - 0.15 to 10 um
     - 0.13 to 10 um
   * - sg13_lv_pmos
     - pmos
     - 0.15 to 10 um
     - 0.13 to 10 um
   * - sg13_hv_nmos
     - nmosHV
     - 0.3 to 10 um
     - 0.45 to 10 um
   * - sg13_hv_pmos
     - pmosHV
     - 0.3 to 10 um
     - 0.4 to 10 um

``w`` is the width of one finger, and a device of ``fingers`` fingers is drawn and netlisted as
``w * fingers`` with ``ng = fingers``. The kit's limit of 10 um holds for each finger, because
the model hands w / ng to PSP as the finger width, and the stated range of the model card is
for that. tests/test_kit_width.py runs the kit's models on it: two fingers of 0.15 um carry
exactly twice the current of one finger of 0.15 um, while one finger of 0.3 um carries 10 % less
(lv) or 3 % less (hv). So ``w=10, fingers=2`` is accepted and draws a PCell of w = 20u, and
``w=10.005`` is refused whatever the finger count.

A size or setting that can't be drawn raises ``ParameterError``, which names the parameter and
the limit, and nothing is written. NaN and infinity are refused like any other bad number. For
example ``mirror("sg13_lv_nmos", w=0.145, l=1.0)`` stops with
``w = 0.145: is under the kit minimum of 0.15 um for sg13_lv_nmos``.

Mirror
------

``mirror(device, w, l, fingers, ratio, placement, series, cascode, cascode_w, cascode_l, rows)``
draws ratio[0] input units and ratio[1] output units, with a dummy of the same size at each end
of every row whose gate, source and drain sit on the rail. A unit is ``series`` kit devices of
``fingers`` fingers of w x l, chained drain to source under one gate. We use series units where
the channel must be longer than the kit's 10 um.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - IN
     - input, diode-connected
   * - OUT
     - output
   * - VSS or VDD
     - rail, sources and bulks (VSS for NMOS, VDD for PMOS)

The units are placed interdigitated (ABAB) or common-centroid (ABBA) in one row. A
common-centroid row needs an even unit count on at least one side. With ``rows=2`` the units are
split over two rows, and common-centroid places the second row as the first turned end for end,
so A and B share one centroid in x and in y, and so does every step of a series chain. mirror_n
uses this, because its three-device chains can't be placed symmetrically in one row. Every
result carries the centre of each device, and tests/test_primitives.py checks the centroids of
the four matched test cells to 1 nm.

With ``cascode=True`` a second set of rows stacks a cascode unit on every unit. The input side
is then a stacked diode pair, IN on the upper gate and the inner node on the lower gate, so both
lower units see the same drain voltage and the cell needs no bias port.

Neighbouring devices of the same kind and finger width share their edge strip when the two
terminals there are one net, so a series chain is one stretch of diffusion and its inner nodes
need no wire at all. The chains of a row are turned alternately, so that neighbours share the
rail or a drain, and a dummy shares the rail where it can. Sources and drains are wired down to
Metal2 lanes in a channel below their row, and gates up to lanes in the channel above, which the
next row's sources and drains share. Lanes are packed along x, so nets that don't overlap share
one, and IN and OUT never run on neighbouring lanes. A net in more than one channel is joined by
a Metal1 column beside the rows, the rail outermost on the left, where a guard ring ties to it.
Pitches and offsets come from the kit's Metal1, Metal2, Via1, contact and poly rules
(``alrik/rows.py``, ``dimensions``).

Common-centroid pair
--------------------

``cc_pair(device, w, l, fingers, units, rows, cascode, cascode_w, cascode_l)`` draws two equal
sides A and B of ``units`` devices each for a differential pair, with a shared source (the tail)
and a dummy at each end of every row whose gate, source and drain sit on the rail. For example,
the slicer's crossing pair is::

    from alrik import cc_pair, guard_ring

    pair = cc_pair("sg13_lv_pmos", w=2.0, l=2.0, units=4, rows=2)
    cell = guard_ring(pair, tap="ntap", net="VDD")

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - GA, GB
     - gates of side A and side B
   * - DA, DB
     - drains (on the cascodes, with ``cascode=True``)
   * - S
     - shared source, the tail
   * - GC
     - cascode gate, only with ``cascode=True``
   * - VSS or VDD
     - rail, bulks and dummies (VSS for NMOS, VDD for PMOS)

One row is drawn and wired once, in a symmetric order (ABBA, or ABABBABA for eight units a row),
with the columns of A on the left and those of B on the right, S and the rail on both sides. The
row above is the same drawing turned by 180 degrees, and its devices are netlisted with A and B
exchanged (BAAB). The turn maps every shape of A onto its partner of B, so the two drains and the
two gates have the same wire length, via count and neighbours, and A and B share one centroid in
x and y. A Metal1 column beside the rows joins each net from the lowest row to the highest. More
rows repeat the pair of rows upwards. With ``cascode=True`` the drawn row carries a row of
cascode devices on top, gates on GC, and the drains DA and DB move onto the cascodes.

``units`` must be a multiple of twice ``rows`` (4, 8, 12 ... for two rows), so that every row is
symmetric and holds as many A as B units, and ``rows`` must be even. An odd count, zero, more
than 32 units and an odd row count are refused, with the same size checks as the mirror.
tests/test_cc_pair.py XORs the drawing with its own 180 degree turn and expects nothing left on
Active, poly, Cont, Metal1, Via1 and Metal2.

The first version wired both rows in one ``draw_rows`` call, ABBA over BAAB. Its lanes had equal
lengths, but DA ran beside the tail's lane and DB beside the rail's, and the extracted drains
differed by 6.4 % in capacitance (DA to S 5.19 fF, DB to S 0.24 fF). The turned row brought both
balance figures to zero.

The test cell cc_pair is the slicer's lv PMOS pair, four 2 um x 2 um devices a side over two
rows, in an ntap ring on VDD. Its bench holds both drains at 0.3 V, feeds 10 nA into S from VDD,
keeps the gates at a common mode of 75 mV (VDDL/2), and prints offset_mv, the differential gate
voltage GA - GB at which the drain currents are equal, from a DC sweep. It also prints the
capacitance of each drain and each gate against its partner at 1 MHz (drain_balance_pct,
gate_balance_pct), with both drains or both gates driven. The sizes follow from Pelgrom: the
kit's lv PMOS threshold mismatch of 2.2 mV um gives sqrt(2) x 2.2 / sqrt(16 um2) = 0.78 mV of
offset sigma for 16 um2 a side, half the limit, which leaves room for the spread of a 30-sample
sigma. The current-factor term (0.33 % um) adds under 0.05 mV at 10 nA.

Capacitor array
---------------

``cap_array(counts, w, l, names, pattern)`` places groups of equal w x l um cap_cmim units in one
array, ``counts[i]`` units for group ``names[i]`` (A, B, ... by default). Every unit is the kit's
cmim PCell of the same size. The groups are placed common-centroid in a square-ish core, and a
closed ring of dummy units of the same size surrounds the core. Both plates of every dummy, and
of any core tile that no group needs, are tied to BOTTOM.

Tiles are taken in pairs that mirror through the centre of the core, nearest the centre first,
and the smallest group goes innermost, so every group's centroid is the centre of the array. A
group with an odd count takes the centre tile, so at most one group may be odd, and the core then
has an odd number of rows and columns. Counts of 1 and 8 give a 3 x 3 core with the single unit
in the middle, and 1, 8 and 16 give three rings. ``pattern`` places the groups by hand instead,
as rows of group names written top row first, with ``.`` for a dummy::

    cap_array((1, 8), w=13.36, l=13.36, pattern=["B B B", "B A B", "B B B"])

The wiring is the same for every unit. Each top plate (TopMetal1) carries one TopVia2 at its
centre and a 2 um TopMetal2 pad, and the pads of a group are strapped to their neighbours in
TopMetal2, along a spanning tree of the group. A group must therefore be in one piece, side by
side, and a placement that splits one (counts of 2 and 2, for example) is refused. The bottom
plates (Metal5) are joined by Metal5 that fills every channel between them. A TopMetal1 guard line
on the bottom net runs down the middle of every channel, tied to that Metal5 by TopVia1, so each
top plate faces the bottom net on all four sides at the same spacing and never the plate of
another group. The channel is the guard line and as much room on either side as the TopMetal1
space (TM1.b) to the plates needs beyond their own margin inside the Metal5. The PCell centres its
top plate on its Vmim array, so that margin, and with it the channel, depends on the unit size. It
is 2.92 um for the 13.36 um unit and 3.84 um for the 2.4 um one.

The top plate is the port of every group because the bottom plate carries the array's
capacitance to the substrate (74 fF in the test cell, against 0.2 fF on a top plate). BOTTOM goes to the
low-impedance node, VSS in xo_iref. The ports are reached from above. A group's TopMetal2 may be
joined anywhere, and an inner group is reached in TopMetal2 through the channel where the outer
group's tree leaves out a strap. That access wire adds to its group alone, so it should be kept
short or matched.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - TOP_<name>
     - TopMetal2
     - top plates of the group's units, pin on the pad of the group's first unit
   * - BOTTOM
     - TopMetal1
     - bottom plates of every unit and both plates of every dummy, pin at the left end of the
       middle guard line

.. code-block:: python

    from alrik import cap_array

    array = cap_array((1, 8), w=13.36, l=13.36, names=("C1", "C8"), name="cap_array")
    array.write_gds("build/gds/cap_array.gds")
    array.write_spice("build/netlist/cap_array.spice")

Each unit's subcircuit line puts the top plate first (``cap_cmim PLUS MINUS``), as the kit's
model and signoff's LVS do. The checks come before anything is drawn, and each raises
``ParameterError`` with the parameter and the limit:

* ``w`` or ``l`` under 1.14 um (MIM.a), off the 5 nm grid, not a finite number, an area under
  1.3 um2 (MIM.f) or a unit over the kit's 8 pF.
* ``w`` or ``l`` under 2.4 um, where the PCell's top plate is 1.26 um across, under the 1.64 um
  of TM1.a (and too small for a TopVia2 with its 0.5 um enclosure). ``mim()`` makes the same
  checks.
* ``counts`` that is not a list or tuple of whole numbers, is empty or holds a count under 1.
* More than one odd count, or a group that the placement splits.
* An array of more than 256 units, dummy ring included, which is about what Magic extracts in
  three minutes. 196 units fill a 14 x 14 core and its ring exactly.
* ``names`` of the wrong length, repeated, or not letters, digits and ``_`` starting with a letter.
* A ``pattern`` with an unknown group name, rows of unequal length, or a number of units of a
  group other than its count.

Capacitor array test cells
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
     - Area
   * - cap_array
     - groups C1 and C8 of 1 and 8 units of 13.36 um x 13.36 um (178.5 um2, 269.9 fF), 3 x 3
       core with C1 in the middle, 16 dummies, 84.6 um x 84.6 um
     - 7164 um2
   * - cap_array_small
     - groups A, B and C of 1, 8 and 16 units of 2.4 um x 2.4 um, the least unit, 24 dummies,
       48.2 um x 48.2 um
     - 2327 um2

The unit is xo_iref's CSC. At 1.5 fF/um2 and 0.04 fF/um its 178.5 um2 give 267.7 fF of area
term and 2.1 fF of perimeter term. cap_array_small has no bench. It keeps the least unit and
three groups clean in DRC and LVS. Neither cell holds a MOS device, so neither has a rings groups
file, and tests/test_testcells.py checks that they hold no gate.

The bench (alrik/benches/cap_array.sp) instantiates the cell twice. One copy drives TOP_C1 with
1 V of AC at 1 MHz and holds TOP_C8 and BOTTOM, the other drives TOP_C8 and holds TOP_C1 and
BOTTOM, so each group's figure takes all of its wiring, its coupling to the other group
included. The top plates sit at VDD/5, the level of VREG in xo_iref. It prints c1_ff, c8_ff and
ratio_error_pct = 100 ((C8 / C1) / 8 - 1).

These figures are from ``signoff run signoff/primitives.toml`` on the extracted netlist (report
build/signoff/primitives/report.json, spec/values.csv), with C1 and C8 from
``signoff sim signoff/primitives.toml cap_array``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - cap_array ratio_error_pct
     - -0.5 to 0.5 %
     - 0.294 %
     - 0.268 %
     - 0.326 %
   * - C1
     -
     - 275.6 fF
     - 302.3 fF
     - 248.9 fF
   * - C8
     -
     - 2211.2 fF
     - 2425.0 fF
     - 1997.5 fF

The extracted netlist has 132.2 fF of wiring (signoff's wiring_fF). TOP_C1 carries 5.7 fF, which
every unit carries alike, mostly its top plate's sidewall to the guard lines. TOP_C8 carries
52.3 fF, which is 8 x 5.7 fF and 6.5 fF more. There is no capacitance between TOP_C1 and TOP_C8,
because the guard lines stand between the plates and the nearest TopMetal2 of the two groups are
15.5 um apart, beyond Magic's 8 um reach. In cap_array_small, at a 7.44 um pitch, the groups'
TopMetal2 comes within 5.44 um and B couples 2.0 fF to C and 0.27 fF to A, so small units leave
more of the ratio to the wiring.

Capacitor array against hand calculation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's cmim_core gives a unit C = 1.5 fF/um2 x w l + 0.04 fF/um x 2 (w + l), 269.87 fF for
13.36 um square. The bench, run on the schematic netlist of cap_array, reads C1 = 269.87 fF,
C8 = 8 x C1 and a ratio error of 0. tests/test_cap_array.py checks this, reading both
coefficients from the kit's model files. It also runs the bench on two netlists of our own:
2.7 fF of wiring on TOP_C1 alone must read -0.990 %, and 2.7 fF from TOP_C1 to TOP_C8 must count
in both groups. A lost factor or a swapped sense shows in both.

The ratio error on the extracted netlist is set by the straps, because every unit's own wiring
is the same. A group of n units has n - 1 straps, so with S the capacitance of one strap the error
is 7 S / (8 C1). By hand from the coefficients of the kit's Magic deck, one strap crosses the
4.92 um between two top plates over the guard line (1.64 um at 12.97 aF/um2) and over Metal5
(3.28 um at 6.43 aF/um2), 0.08 fF for its 2 um width, and its two edges add 2 x 4.92 um x about
40 aF/um = 0.39 fF. The deck also gives TopMetal2 edges over the group's own top plate their
fringe to the substrate, 2 x 10.56 um x 31.2 aF/um = 0.66 fF. That is S = 1.13 fF, or a ratio
error of 7 x 1.13 / (8 x 275.6) = 0.36 %, against 0.294 % from signoff at tt, where Magic
extracts S = 0.93 fF.

Sampling switch
---------------

``sc_switch(device, w, l, fingers, series, dummies, transmission, pmos_w, pmos_l, inverter_w,
inverter_l)`` draws an NMOS switch from IN to OUT that is closed while CLK is high. When it
opens, its channel charge and the charge on its gate overlaps leave through IN and OUT, and on a
hold node that charge is a step of the held voltage, the pedestal. A dummy of half the switch's
size hangs on each side, with drain and source on that node and its gate on the opposite phase
CLKB. The dummy turns on as the switch turns off, so it takes back from its node half the
switch's channel charge, which is the share that a fast edge leaves on each side, and its two
overlaps draw as much charge as the one overlap of the switch on that side gave.

CLKB comes from an inverter inside the cell, so the dummies see a real edge that follows the
switch's edge by one gate delay, and they never turn on while the switch still conducts. The
inverter uses the oxide of the switch and runs from VDD. For an hv switch it is hv, because it
only has to drive two gates at 4 kHz, and at ff and 85 C an hv inverter leaks a few pA against
some hundred pA for an lv one of least size. Its two devices share one size, by default the
larger of the two families' least width and length (0.3 um x 0.45 um for hv).

Every finger of the switch and of its dummies is drawn and netlisted as a device of one finger,
the neighbours sharing a strip. The kit's model divides a device's outer gate fringe by its
finger count, so a switch of one two-finger device would get half the fringe per um that its
one-finger dummies get. A dummy with an even finger count of the switch has half the fingers at
the same width, and with an odd count every finger at half the width. Half the fingers keeps the finger width, so
the dummy and the switch have the same narrow-width threshold and as many gate edges beside the
held node. The switch must therefore be at least twice the kit's least width (two fingers of
0.3 um for hv), and a width under that with dummies is refused. ``series=2`` puts two devices in
series for lower leakage, and ``transmission=True`` adds a PMOS switch on CLKB with its own
half-size dummies on CLKD, which a second inverter makes from CLKB, so that every dummy follows
the edge of its own switch. ``dummies=False`` draws the switch alone, with no inverter and no
VDD port.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - IN
     - input side of the switch
   * - OUT
     - output side, the held node
   * - CLK
     - switch closed while high
   * - VDD
     - inverter supply, ntap ring and PMOS bulk
   * - VSS
     - ptap ring and NMOS bulk

The NMOS devices are placed by the row placer of the mirror in one row, inverter, IN dummy, OUT
dummy, then the switch, inside a ptap ring on VSS. The PMOS devices sit in an ntap ring on VDD to
the left. The clock nets leave both rings on Metal2 into the gap between them and are joined
there on Metal3, and a transmission gate's IN and OUT run over the top on Metal3 and Metal4. Both
dummies sit between the inverter and the switch, so that the CLKB lane never runs over the
switch. With the OUT dummy on the far side of the switch the CLKB lane crossed it and coupled
106 aF to OUT against 30 aF from CLK, and our runs of the bench on that extraction read +0.58 to
+0.96 mV.

.. code-block:: python

    from alrik import sc_switch

    switch = sc_switch("sg13_hv_nmos", w=0.3, l=0.45, fingers=2)
    switch.write_gds("build/gds/vcap_switch.gds")

Besides the size checks that every primitive makes, the switch refuses a PMOS or unknown device,
a width under twice the kit minimum with dummies (``sc_switch("sg13_hv_nmos", w=0.3, l=0.45)``
stops with ``w = 0.3: is under twice the kit minimum of 0.3 um for sg13_hv_nmos, so the half-size
dummies of an odd finger count can't be drawn``), a dummy finger off the 5 nm grid, a finger
under 0.3 um that is not a whole number of 10 nm (the kit's PCell draws it without contacts), a
series count other than 1 or 2 and flags that are not True or False.

Switch test cell
~~~~~~~~~~~~~~~~

The test cell sc_switch is the switch that xo_iref will use on its VCAP node, over a 100 fF
hold capacitor. It is hv, because a minimum lv NMOS switch leaks 250 pA off a 0.18 V node at ff
and 85 C against a reference of 200 pA. It has two fingers of 0.3 um x 0.45 um, so each dummy is
one such finger. The capacitor is one cap_cmim of 8.12 um x 8.12 um (98.9 fF of area and 1.3 fF
of edge) below the switch, with its bottom plate on VSS. The cell is 374 um2.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - IN
     - input, held at VDD/5 by the bench
   * - HOLD
     - the held node, OUT of the switch and the capacitor's top plate
   * - CLK
     - switch closed while high
   * - VDD
     - inverter supply
   * - VSS
     - ground, rings and the capacitor's bottom plate

The bench (alrik/benches/sc_switch.sp) holds IN at VDD/5 and CLK high for 1 us, then lets CLK
fall in 1 ns. The pedestal ``pedestal_mv`` is HOLD less IN 0.5 us after the edge less the same
10 ns before it. At 3 us IN falls to VSS, so that the open switch has VDD/5 across it as the
VCAP switch to VSS has in the reference, and ``droop_mv`` is the fall of HOLD from 5 us to
255 us. In our runs on the extracted netlist CLKB reaches 99 % of VDD 7 ns after the CLK edge at
tt and 36 ns after it at ss_cold, well before the pedestal is read.

Two more cells keep the other options clean in DRC, LVS and the rings check: sc_switch_tgate (a
transmission gate of two 0.3 um fingers on each side, PMOS length 0.4 um) and sc_switch_series
(two lv devices of 0.3 um x 0.13 um in series, dummies of 0.15 um). They have no bench.

These figures are from ``signoff run signoff/primitives.toml`` on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - sc_switch pedestal_mv
     - -0.5 to 0.5 mV
     - -0.152 mV
     - -0.125 mV
     - -0.112 mV
   * - sc_switch droop_mv, 250 us
     -
     - 0.034 mV
     - under 0.001 mV
     - 22.2 mV

The droop at ff_hot is a leakage of 8.9 pA off HOLD, under a tenth of the reference's 200 pA as
the leakage rule asks. In the extracted
netlist CLK couples 77 aF to HOLD and CLKB 59 aF, and IN couples 0.92 fF through the two lanes
that run one above the other below the row, so a step on IN of an open switch moves HOLD by
0.9 % of that step (1.6 mV in the bench when IN falls).

On its schematic netlist (``signoff sim signoff/primitives.toml sc_switch --schematic``) the test
cell reads +0.001 mV at tt, 0.000 mV at ss_cold and +0.12 mV at ff_hot, against -0.15, -0.12 and
-0.11 mV on the extracted netlist. The schematic carries the model's outer fringe, 0.12 fF per um
of width divided by ng on each side (pre_layout=1). The first version netlisted the switch as one
device of two fingers, which got half the fringe per um of its one-finger dummies, and its
schematic read +0.35, +0.29 and +0.63 mV, over the limit at ff_hot. The extracted devices have no
model fringe, and Magic extracts the drawn fringe as wiring capacitance instead, so the layout
read the same in both versions.

The pedestal is compared with a hand calculation in tests/test_sc_switch.py, on the schematic at
tt. The overlap is the model's lov = 63.9 nm under toxovo = 7.43 nm (0.297 fF/um) plus the fringe
above, and the channel charge is Cox W (L - 2 lov)(VDD - VDD/5 - VT) with VT = 0.68 V, half of it
on each side. At tt the switch is only 40 mV above its threshold, so the overlap and the fringe
carry 2.25 mV of the 2.43 mV. With the dummies both terms cancel in the hand figure, because each
one-finger dummy is one finger of the switch. The cell without its dummies
(tests/cases/sc_switch_no_dummies.spice) is simulated with the same bench.

.. list-table::
   :header-rows: 1

   * - Netlist at tt
     - Hand
     - Bench
   * - without dummies
     - -2.43 mV
     - -2.21 mV
   * - with dummies (schematic)
     - 0
     - +0.001 mV

The test holds the bench within 15 % of the hand figure without dummies and within 0.1 mV with
them, so a lost factor of 2, a dummy on the same phase as the switch or a dummy of full size
fails. A spot run of one 0.6 um x 0.45 um device on an ideal 100 fF capacitor (its deck is not
kept) read -2.30 mV for CLK edges of 0.1 ns and 1 ns, -2.29 mV for 10 ns and -2.17 mV for
100 ns, so the bench's 1 ns edge is well inside the fast regime where the channel charge splits
in half. At ff_hot, where the switch is 0.37 V above its threshold, the channel charge
counts for more, and our runs of the bench on the extracted netlist with the kit's typical MIM
read -0.18 mV for a 0.2 ns edge and +0.19 mV for a 5 ns edge there, against -0.15 mV for both
at tt.

Isolated NMOS
-------------

``isolated_nmos(device, w, l, fingers, body, ring, substrate, clearance, width)`` draws one
sg13_lv_nmos or sg13_hv_nmos whose body is a p-well of its own. The well is cut off from the
substrate by nBuLay below and by a closed n-well ring at the sides, which is the structure of the
kit's isolbox PCell. From the inside out the cell holds the device, a p+ ring on the body net, the
n-well ring with an n+ tap on the ring net, and a p+ ring on the substrate net. The ring net must
sit at or above both the body and the substrate, so that neither junction of the tub is forward
biased.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - D, G, S
     - Metal2
     - drain, gate and source of the device
   * - body (default VB)
     - Metal1
     - p+ ring in the tub, the device's bulk
   * - ring (default VNW)
     - Metal1
     - n-well ring and the nBuLay under the tub
   * - substrate (default VSS)
     - Metal1
     - p+ ring outside the tub

For example::

    from alrik import isolated_nmos

    switch = isolated_nmos("sg13_hv_nmos", w=1.0, l=1.0, body="VB", ring="VDD", substrate="VSS")
    switch.write_gds("build/gds/switch.gds")

The n-well ring is 1.05 um wide and nBuLay stops 0.4 um inside its outer edge, both as the kit's
PCell draws them, so the ring and nBuLay overlap by 0.65 um (nmosi.d asks for 0.62 um). The body
ring keeps 0.59 um from the n-well, because nBuLay must enclose every active area of the tub by
1.24 um (nmosi.b), which is more than the 0.39 um of nmosi.c. The substrate ring sits 0.24 um
outside the n-well (NW.f). The device sits ``clearance`` inside the body ring as in ``guard_ring``,
and both p+ rings are ``width`` wide.

Only an NMOS can be isolated this way, so a PMOS is refused with its own message, and so is an
unknown device. The sizes are checked as for every transistor. The body, ring and substrate nets
must be plain names, apart from each other and from D, G and S, and the comparison ignores case
because SPICE and netgen do. For example ``isolated_nmos("sg13_lv_nmos", 1.0, 1.0, body="vss")``
stops with ``substrate = 'VSS': must differ from body (vss), because each net of the tub is its own``.

The subcircuit writes the device's bulk as the body net. Signoff's Magic extraction agrees,
because the kit's Magic deck leaves everything over nBuLay out of the substrate, so the body is
compared as a net of its own. The netlist holds no isolbox device for the tub's junctions, and the
layout carries no Recog.diode marker or isolbox text. Magic has no isolbox device, and signoff's
schematic reader refuses the kit's isolbox model, while the kit's KLayout deck, which signoff uses
for a cell that holds one, does not tie the isolbox to a contacted n-well ring (the kit tracker's
report "LVS fails for isolated NMOS using isolbox" and its open change "LVS: connect isolbox n-tub
to its contacted guard ring"). The kit's model of the tub matters at our currents,
though. tests/cases/tub_leakage.sp gives 5.4 pA from the ring into the body of the lv test tub at
tt (0.9 V, 25 C), 4.8 pA at ss (0.8 V, -25 C) and 7.2 pA at ff (1.2 V, 85 C), with as much again
into the substrate, nearly in proportion to the ring voltage and hardly with temperature. These
are ngspice runs of that deck with each corner's diode library, temperature and VDD, and
tests/test_isolated_nmos.py repeats the ff figure and the proportion. The extracted netlist has
none of it, so a tub whose body is a signal node needs that current added by hand.

Magic takes any p-well over nBuLay as isolated, whether or not the n-well ring around it is
closed, and the kit's DRC deck checks the ring's width but not that it is closed. A tub with a
1.5 um gap in its ring passes both, although its body is then the substrate. Our tubs check reads
the GDS with KLayout and takes a p-well as isolated only where a closed NWell ring holds it and
nBuLay covers the ring's whole hole, as the kit's KLayout LVS does::

    python3 -m alrik.tubs build/gds/isolated_nmos.gds BN BHN --substrate VSS --top isolated_nmos

It passes when every named body is a net of its own, apart from the substrate and from the other
bodies, and every NMOS gate of the top cell sits in a tub tied to one of them. ``make tubs`` runs
it on the test cell. The fault ``well_ring_cut`` in signoff/primitives.toml cuts the gap into a
copy and must fail it, and the fault ``buried_layer_deleted`` removes nBuLay, which joins both
bodies to VSS and must fail LVS. The rings check sees the p+ body ring of each tub as a ptap ring
tied to the body (signoff/rings/isolated_nmos.toml), but it has no notion of the n-well ring or of
nBuLay.

The test cell isolated_nmos holds two tubs side by side, an sg13_lv_nmos of 1 um x 0.5 um and an
sg13_hv_nmos of 1 um x 1 um, each with its own body and ring ports. Two tubs rather than one
with both devices show that the two bodies are apart from each other as well as from the
substrate, as the oscillator's VCAP switches and ramp sink will need. The substrate rings are
strapped in Metal1, because both tap the substrate. The cell has no bench and no row in the
specification.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - DN, GN, SN, BN, WN
     - lv device, its body and its n-well ring
   * - DHN, GHN, SHN, BHN, WHN
     - hv device, its body and its n-well ring
   * - VSS
     - substrate rings

``signoff run signoff/primitives.toml --only drc,lvs,pex`` finds no DRC violation in it, including
the nmosi and NBL rules of the kit's decks, matches its 2 devices and 11 ports in LVS with BN and
BHN apart from VSS, and extracts 9.134 fF of wiring on 207.56 um2.

Shielded route
--------------

``shielded_route(points, metal, width, space, shield_width, via_pitch, net, shield_net)`` draws a
route of ``width`` along a list of points on one metal, with a shield wire of ``shield_width`` on
each side at ``space`` and a plane over the whole band on the metal below and the metal above,
where the kit has one (Metal1 gets only the Metal2 plane, TopMetal1 only the Metal5 plane). The
shields and planes are on ``shield_net``, and cuts at ``via_pitch`` along the centre line of both
shield wires tie them to the planes. The segments must be horizontal or vertical, and the bends
are 90 degrees. The band ends flush with the route at both ends, so a lead on the route's metal
can leave it there.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - ``net`` (default ROUTE)
     - route metal
     - a width x width box at each end of the route
   * - ``shield_net`` (default SHIELD)
     - route metal
     - on the left shield wire at the first point

For example, a Metal3 route with two bends and the default shields::

    from alrik import shielded_route

    route = shielded_route([(0, 0), (30, 0), (30, 20), (80, 20)], metal="Metal3", width=0.3,
                           net="VIC", shield_net="SHIELD")

The width and space default to the least that the kit allows beside the wider of the two lines
(Mn.b, or Mn.e beside a line over 0.39 um, and M1.e and the 10 um rules in the same way). The
least shield width holds a cut with the 0.05 um endcap on both sides (0.42 um of TopMetal1 round a
TopVia1), and the least pitch keeps cuts on the two legs of a bend their space apart.

.. list-table::
   :header-rows: 1

   * - Metal
     - Least width
     - Least space
     - Least shield width
     - Least via pitch
   * - Metal1
     - 0.16 um
     - 0.18 um (0.22 um beside 0.3 um)
     - 0.29 um
     - 0.82 um
   * - Metal2 to Metal4
     - 0.2 um
     - 0.21 um (0.24 um beside 0.39 um)
     - 0.29 um
     - 0.82 um
   * - Metal5
     - 0.2 um
     - 0.24 um
     - 1.26 um
     - 1.68 um
   * - TopMetal1
     - 1.64 um
     - 1.64 um
     - 1.64 um
     - 1.68 um

The shield width defaults to 0.6 um, or the least where that is wider. Magic's extraction stops
every sidewall and fringe field at the first shape it meets, so it gives no coupling at all past a
shield, whatever its width. The field does leak in through the gaps between the shield wire and
the two planes. A 2D field solve of the test cell's cross-section on the kit's stack
(``python3 study/shield_field.py``, study/results/shield_field.md) gives 36.3 aF/um from the
aggressor into the route without shields, 1.65 aF/um past shields of the least 0.29 um, 0.234 aF/um
past 0.6 um and 0.023 aF/um past 1 um. The unshielded figure agrees with Magic's 36.2 aF/um, so
we take the others as sound. The solve leaves out the cuts in the gaps, which can only lower the figure.

A route of fewer than two points, a diagonal segment, a segment of no length or one that turns
back, segments that don't meet but come closer than the band, a route too short for one cut on
each side, a size under the table above or off the grid, an unknown metal and a net that is not a
plain name all raise ``ParameterError``. So does a shield net equal to the route's net in any
case, because SPICE does not tell VIC from vic.

Shielded route test cells
~~~~~~~~~~~~~~~~~~~~~~~~~

The test cell shielded_route holds a 100 um Metal3 victim VIC of 0.3 um along (0, 0), (30, 0),
(30, 20) and (80, 20), with 0.6 um shields at 0.24 um, Metal2 and Metal4 planes and cuts every
5 um. A cap_cmim of 8.165 um x 8.165 um (100.0 fF at 1.5 fF/um2) sits before the first point,
with its top plate on VIC through a 2 um Metal3 lead and its bottom plate on SHIELD through a
Metal2 strap round below the cap to the Metal2 plane. We put the bottom plate on SHIELD because
that is the net held quiet beside the victim anyway, and the plate's own capacitance to the
substrate then stays off the victim. An unshielded 0.3 um Metal3 aggressor AGG runs 40 um along the
last segment, at the least space of 0.24 um outside the shield, 5 um and more from the route's end
and far from the cap. shielded_route_bare is the same cell with the victim drawn as a plain
wire and no shields or planes. shielded_route_metals holds three routes of the least sizes on
Metal1, Metal5 and TopMetal1, each with a 2.5 um cap_cmim from route to shield so that LVS has a
device on every net pair.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Area
     - Wiring
   * - shielded_route
     - VIC SHIELD AGG
     - 2646 um2
     - 82.8 fF
   * - shielded_route_bare
     - VIC SHIELD AGG
     - 2503 um2
     - 13.0 fF
   * - shielded_route_metals
     - R1 S1 R5 S5 RT ST
     - 3935 um2
     - 101.6 fF

Area and wiring are signoff's area_um2 and wiring_fF from the run in Shielded route results below.

The bench alrik/benches/shielded_route.sp holds SHIELD at VDD, leaves VIC on its cap with only
1 Tohm to SHIELD to set its DC level, steps AGG from 0 to 1 V in 100 ps and prints coupling_mv,
the change of VIC 19 ns after the step. The circuit is all capacitors, so the shield's level does
not move the figure. The bench uses VDD there because signoff refuses a deck that never uses
{vdd} when the corners' supplies differ, unless the row gives a reason, and the locked row
route_coupling has none. alrik/benches/shielded_route_bare.sp is the same bench on
shielded_route_bare. No row reads it, so signoff run skips it and ``signoff sim`` runs it.

Shielded route results
~~~~~~~~~~~~~~~~~~~~~~

All three cells are clean in DRC, LVS and PEX in ``signoff run signoff/primitives.toml``. The
route_coupling row and the unshielded bench read:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - shielded_route coupling_mv (signoff run signoff/primitives.toml)
     - -1 to 1 mV
     - 0 mV
     - 0 mV
     - 0 mV
   * - shielded_route_bare coupling_mv (signoff sim signoff/primitives.toml shielded_route_bare)
     -
     - 13.087 mV
     - 12.005 mV
     - 14.384 mV

Magic writes the coupling capacitances between nets into the extracted netlist. In
shielded_route it writes 46.0 fF from VIC to SHIELD, 1.66 fF from VIC to the substrate, 8.23 fF
from AGG to SHIELD and nothing from AGG to VIC. In shielded_route_bare it writes 1.449 fF from
AGG to VIC, 0.69 fF from VIC to SHIELD (the cap's bottom plate) and 7.29 fF from VIC to the
substrate. The AGG to VIC figure is Magic's sidewall rule for Metal3, 37.679 aF/um over the
1.08 um gap less 0.045 um, or 36.4 aF/um on 40 um, which is 1.456 fF.

By hand the disturbance is Cc / (Cc + Cvictim) x 1 V. At tt the cap is 100.0 fF of area and
1.31 fF of edge (40 aF/um), 101.31 fF, so without shields Cvictim is 101.31 + 0.69 + 7.29 =
109.29 fF and the step gives 1.449 / 110.74 = 13.09 mV, as the bench reads. The cap's area term
is 10 % lower at ff_hot and 10 % higher at ss_cold, which gives 14.38 mV and 12.01 mV. With
shields Cc is zero in the extraction and the bench reads 0. tests/test_shielded_route.py runs both
benches at tt on netlists of our own in tests/cases/, with capacitances near the extracted ones
(1.5 fF from AGG to VIC without shields, none with them), and holds them against this hand
figure within 0.2 %.

From the field solve, the 40 um aggressor couples 0.234 aF/um x 40 um = 9.4 aF past the test
cell's shields, which on the shielded victim's 149 fF is 0.063 mV, against 13 mV without them.
Shields of the least 0.29 um would let through 66 aF, or 0.44 mV.

The fault shield_cut in signoff/primitives.toml (tests/faults/cut_shield.py) cuts 30 um of the
shield wire beside the aggressor, with its cuts, out of a copy of the built shielded_route. The row
then reads 7.00 to 8.03 mV over the three corners and fails, as it must.

Guard ring
----------

``guard_ring(around, tap, net)`` places a result in a new cell inside a closed ring: p+ (ptap)
around NMOS, or n+ in n-well (ntap) around PMOS. The net must be the bulk of every enclosed
device (VSS around the test NMOS, VDD around the PMOS), so a ring can't short the substrate or a
well to a signal. A result with no device, a ring narrower than a contact row and a clearance
under 0.5 um are refused. The contact rows stop short of the corners, so no two rows meet there
(rule Cnt.b). When ``net`` is a Metal2 port of the enclosed result, the ring is tied to that
track through a Via1. Otherwise the ring carries the port itself on Metal1.

Rings check
-----------

The sign-off extraction gives R and C only, so no simulation would see a missing ring. Our own
check reads the GDS with KLayout::

    python3 -m alrik.rings build/gds/mirror_n.gds signoff/rings/mirror_n.toml

Each group in the TOML names a cell, a tap type and a net. For every instance of that cell it
must find a merged tap polygon of the right type with a hole that holds the instance's devices,
tied through Cont, Metal1 and Via1 to a label with the net's name. A missing ring, a ring with a
gap, the wrong tap type and a ring on another net each fail.

.. code-block:: toml

    [[group]]
    cell = "mirror_n_core"
    tap = "ptap"
    net = "VSS"

    [[outside]]
    cell = "bias_nmos"
    reason = "bias device, placed by the top level"

Every MOS gate (Activ under GatPoly) under the top cell must belong to an instance of a group
cell or of a cell in an ``[[outside]]`` table. An outside table names a cell whose devices need
no ring, and its reason must not be empty. A gate in neither fails and is reported with its
place in um, as ``FAIL gate at (x, y)``. The outside table is optional, so a groups file of
``[[group]]`` tables alone still works.

.. list-table::
   :header-rows: 1

   * - Table
     - Key
     - Meaning
   * - group
     - cell
     - cell whose every instance must sit in a ring
   * - group
     - tap
     - ``ptap`` (NMOS) or ``ntap`` (PMOS)
   * - group
     - net
     - label the ring must be tied to
   * - outside
     - cell
     - cell whose devices stand outside any ring
   * - outside
     - reason
     - why they need none

Shapes that touch only at a corner are kept apart. They never close a ring or join two nets, and
a Cont or Via1 joins only the shapes it overlaps. Only texts placed in the top cell itself are
labels, on the text or pin datatype of Metal1 or Metal2, and each one names the drawn metal
under it. Pin shapes are markers and not metal, so a label reached only through a pin shape ties
nothing. For an ntap group the NWell under the gates must be the ring's own NWell, or an island
tied to the group's net by an ntap of its own. A PMOS in a floating island fails.

The last line is ``rings: PASS`` (exit code 0) or ``rings: FAIL`` with the count of failed groups
and stray gates (exit code 1). A missing or garbled GDS or groups file, an unknown key, an empty
reason and a listed cell that is not in the layout are errors (exit code 2), never a pass. The
fault ``ring_deleted`` in signoff/primitives.toml removes the ring from a copy of mirror_n and must
fail this check. ``tests/cases/rings_damaged.py`` writes further damaged copies of the built
mirror_n and mirror_p (a ring corner cut down to a point, an extra NMOS outside the ring, the
PMOS in a floating NWell island, the VSS label reached only through a pin shape, and that label
moved into the group cell), and tests/test_rings.py checks that each one fails.

Test cells
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
     - Area
   * - mirror_n
     - sg13_lv_nmos, 1:1, two units on each side, each three 2.5 um x 10 um devices in series
       with a cascode of three 0.25 um x 10 um, common-centroid in two rows, in a ptap ring on VSS
     - 1782 um2
   * - mirror_p
     - sg13_lv_pmos, 1:1, two 2.5 um x 10 um units on each side, common-centroid in one row,
       in an ntap ring on VDD
     - 634 um2
   * - mirror_hvn
     - sg13_hv_nmos, 1:1, two units on each side, each two 9 um x 10 um devices in series,
       common-centroid in two rows, in a ptap ring on VSS
     - 1771 um2
   * - mirror_hvp
     - sg13_hv_pmos, 1:1, two 10 um x 7 um units on each side, common-centroid in two rows, in
       an ntap ring on VDD
     - 1126 um2
   * - ring
     - one 1 um x 1 um device of each family, each in its own ring. The two ptap rings are
       strapped in Metal1, and the hv PMOS has its own n-well port VDDH
     - 244 um2
   * - cc_pair
     - sg13_lv_pmos pair, four 2 um x 2 um devices a side, ABBA over BAAB, in an ntap ring on VDD
     - 394 um2
   * - isolated_nmos
     - an sg13_lv_nmos of 1 um x 0.5 um and an sg13_hv_nmos of 1 um x 1 um, each in a tub of its
       own isolated by nBuLay (see Isolated NMOS)
     - 208 um2
   * - mirror_n_fingers
     - sg13_lv_nmos, 1:4, 0.15 um x 0.13 um with four fingers, interdigitated
     - 133 um2
   * - mirror_p_cascode
     - sg13_lv_pmos, 2:2 with cascode, 1 um x 0.5 um with two fingers, common-centroid
     - 249 um2
   * - mirror_n_series
     - sg13_lv_nmos, 1:1, two 0.3 um x 0.13 um devices in series, cascode of 0.15 um
     - 100 um2
   * - mirror_p_narrow
     - sg13_lv_pmos, 3:1, 0.15 um x 0.13 um with three fingers
     - 118 um2
   * - mirror_hvn_small
     - sg13_hv_nmos, 2:2, two 0.3 um x 0.45 um devices of two fingers in series, common-centroid
       in two rows
     - 163 um2
   * - mirror_hvp_small
     - sg13_hv_pmos, 1:2, 0.3 um x 0.4 um with three fingers
     - 167 um2
   * - cc_pair_n_cascode
     - sg13_lv_nmos pair, four 1 um x 0.5 um devices a side with cascodes of 0.5 um x 0.5 um
     - 371 um2
   * - cc_pair_hvp
     - sg13_hv_pmos pair, eight 0.6 um x 1 um devices of two fingers a side in two rows
     - 584 um2
   * - cc_pair_hvn_rows
     - sg13_hv_nmos pair, eight 1 um x 1 um devices a side in four rows
     - 411 um2

mirror_n_fingers and the cells below it have no bench. They keep the smallest sizes and the
options that the four mirrors and cc_pair leave out clean in DRC, LVS and the rings check. The areas are signoff's figures of the
run in Mirror and pair results below.

The first layout had mirror_n interdigitated in one row (ABABAB, the centroids one unit pitch
apart), with a full-length Metal2 track for every series node and IN next to OUT. The table
compares the two placements by signoff's figures area_um2 and wiring_fF.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area before
     - Area now
     - Wiring before
     - Wiring now
   * - mirror_n
     - 2436 um2
     - 1782 um2
     - 248 fF
     - 202 fF
   * - mirror_p
     - 792 um2
     - 634 um2
     - 48 fF
     - 39 fF

In mirror_n's extracted netlist IN couples 1.4 fF to OUT (12.4 fF before) and 0.04 fF to each
series node (10.6 fF before). Gate area is now 440 um2 of 1782 um2 (25 %, against 18 % before).
Note that the wiring figure also holds the gate area of every device at the kit's poly rate of
87.4 aF/um2, because the kit's Magic deck puts its poly capacitance on allpoly, which takes the
transistor gates in. That is about 38 fF of mirror_n's 202 fF. In mirror_hvn, where eight gates
of 90 um2 hang on IN, a layer-by-layer sum of the IN net with the deck's coefficients gives
32 fF of wire and 63 fF of gate, 95 fF against the 103 fF that Magic extracts from IN to VSS.

Mirror sizes
------------

The sizes come from a study of schematic netlists with the benches' conditions, kept as decks
and a runner in study/ (``make study``, about two minutes on four ngspice processes). Its
tables are in study/results/, and study/README.md explains them. Every figure in this section
is from that run.

The lv mirrors are for 10 nA and more. At 85 C the lv NMOS leaks about as much as the
oscillator's currents, and the lv mirrors read +277 % (mirror_n) and +45 % (mirror_p) at ff_hot
and 200 pA, and +43 % and +5.8 % at 1 nA. Every mirror below 10 nA is therefore hv.

A plain 2 um x 2 um lv NMOS mirror at 10 nA with its output at VDD/2 reads 37 % high at tt,
21 % at ss_cold and 164 % at ff_hot, where the diode sits at only 28 mV, deep in the linear part
of weak inversion, and the output device sees a far larger drain voltage than the input. The
stacked cascode fixes the drain voltages of the lower devices to each other, but with the
devices in parallel the lower drains sit at 9 and 13 mV at ff_hot and the ratio is +36 %. Three
devices in series lift the inner node to 57 mV at ff_hot, 138 mV at tt and 215 mV at ss_cold,
and a cascode narrow against the lower devices keeps the input cascode nearer saturation.
Cascode widths of 0.25, 0.5, 1 and 2.5 um give +1.44, +1.75, +2.30 and +4.16 % at ff_hot, so
mirror_n takes 0.25 um. At ss_cold IN sits at 549 mV and the output holds its ratio within 5 %
down to 94 mV, so VDD/2 = 0.4 V leaves 0.3 V of headroom. The PMOS mirror needs no cascode.

For the hv NMOS the ratio at ff_hot and 200 pA is set by the diode's drain voltage. Two units of
10 um x 10 um with two fingers put IN at 96 mV and read +3.2 %, and two devices in series in
each unit lift IN to 161 mV and bring the error to +0.33 %. For the hv PMOS the largest term is
the drain junction leakage to the n-well, 1.6 pA on OUT against 0.6 pA on IN, so the mirror
keeps one finger and few units. Both hv mirrors hold their ratio within 5 % to within about
60 mV of their rail at ss_cold. The hv NMOS threshold mismatch of 7 mV um asks for about
190 um2 a side at 2 %, and we size for a hand sigma near 1.5 % or below, because the sigma of 30
samples moves by up to 0.7 points from one draw to another.

Mirror and pair results
-----------------------

These figures are from ``signoff run signoff/primitives.toml`` on the extracted netlists
(report build/signoff/primitives/report.json, spec/values.csv), with the mirror outputs at
VDD/2. The lv mirrors run at 10 nA, the hv mirrors at 200 pA, 1 nA and 10 nA, and the pair at
10 nA of tail current. The pair's rows pair_offset_systematic, pair_drain_balance and
pair_gate_balance are our own, in signoff/primitives.toml.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sigma, 30 seeds at tt
   * - mirror_n ratio_error_pct
     - -5 to 5 %, sigma below 2 %
     - -0.088 %
     - -0.071 %
     - 1.442 %
     - 1.382 %
   * - mirror_p ratio_error_pct
     - -5 to 5 %, sigma below 2 %
     - 0.175 %
     - 0.024 %
     - 0.589 %
     - 1.176 %
   * - mirror_hvn ratio_error_pct, 200 pA
     - -5 to 5 %, sigma below 2 %
     - 0.047 %
     - -0.024 %
     - 0.331 %
     - 1.203 %
   * - mirror_hvn ratio_error_pct, 1 nA
     - -5 to 5 %
     - 0.026 %
     - -0.046 %
     - 0.127 %
     -
   * - mirror_hvn ratio_error_pct, 10 nA
     - -5 to 5 %, sigma below 2 %
     - -0.006 %
     - -0.101 %
     - 0.098 %
     - 1.166 %
   * - mirror_hvp ratio_error_pct, 200 pA
     - -5 to 5 %, sigma below 2 %
     - 0.036 %
     - -0.076 %
     - 0.734 %
     - 1.384 %
   * - mirror_hvp ratio_error_pct, 1 nA
     - -5 to 5 %
     - -0.001 %
     - -0.098 %
     - 0.260 %
     -
   * - mirror_hvp ratio_error_pct, 10 nA
     - -5 to 5 %, sigma below 2 %
     - -0.046 %
     - -0.128 %
     - 0.111 %
     - 1.370 %
   * - cc_pair offset_mv
     - sigma below 1.5 mV, -0.15 to 0.15 mV without mismatch
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
     - 0.752 mV
   * - cc_pair drain_balance_pct
     - -0.5 to 0.5 %
     - 0 %
     - 0 %
     - 0 %
     -
   * - cc_pair gate_balance_pct
     - -0.5 to 0.5 %
     - 0 %
     - 0 %
     - 0 %
     -

Without mismatch the pair's offset is under 1e-8 mV at every corner. The bench is a DC sweep, so
the extracted capacitances don't enter it, and the two sides' devices are the same in the
extracted netlist. The capacitance balance is where any asymmetry of the wiring would show, and
the turned row makes both figures zero within 1e-13 %. The drains carry
11.6 fF each at tt and the gates 35.6 fF.

``make crossings`` runs the four benches outside CI at the crossings of the specification's
ranges (signoff/crossings.toml) on the extracted netlists of the last sign-off run. Every
crossing met the ratio rows. The worst are +1.02 % for mirror_n (ff_hot_low), +0.50 % for
mirror_p (sf_hot_high), +0.27 % for mirror_hvn (ff_hot_low, 200 pA) and +0.66 % for mirror_hvp
(sf_hot_high, 200 pA). The pair's bench, added to the target later, reads an offset under
1e-8 mV and both balance figures at zero at all eight crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, VDD, temperature
     - mirror_n
     - mirror_p
     - mirror_hvn, 200 pA
     - mirror_hvp, 200 pA
   * - ss_cold_low
     - ss, 0.8 V, -25 C
     - -0.071 %
     - 0.024 %
     - -0.024 %
     - -0.076 %
   * - ss_hot_low
     - ss, 0.8 V, 85 C
     - -0.015 %
     - 0.157 %
     - 0.057 %
     - 0.193 %
   * - ff_hot_low
     - ff, 0.8 V, 85 C
     - 1.021 %
     - 0.368 %
     - 0.268 %
     - 0.420 %
   * - ff_cold_high
     - ff, 1.2 V, -25 C
     - -0.172 %
     - 0.377 %
     - 0.104 %
     - 0.072 %
   * - sf_cold_low
     - sf, 0.8 V, -25 C
     - -0.087 %
     - 0.120 %
     - -0.015 %
     - -0.040 %
   * - sf_hot_high
     - sf, 1.2 V, 85 C
     - 0.179 %
     - 0.497 %
     - 0.134 %
     - 0.661 %
   * - fs_cold_low
     - fs, 0.8 V, -25 C
     - -0.145 %
     - 0.055 %
     - 0.006 %
     - -0.065 %
   * - fs_hot_high
     - fs, 1.2 V, 85 C
     - 0.639 %
     - 0.393 %
     - 0.206 %
     - 0.534 %

The test cells hold no resistor or capacitor, so the passive corners do not bear on them.

Mirror and pair checks against hand calculation
-----------------------------------------------

The pair's offset sigma is sqrt(2) A_VT / sqrt(W L) with W L the gate area of one side, because
the bench reads the offset as a gate voltage. The kit's lv PMOS threshold mismatch is
2.2 mV um (sg13g2_lv_pmos_delvto_mm), and one side of cc_pair holds four 2 um x 2 um devices,
so the hand sigma is sqrt(2) x 2.2 / 4 = 0.78 mV. signoff's 30 samples of the extracted cell give
0.752 mV. tests/test_cc_pair.py runs 20 fixed seeds of the schematic at tt (0.737 mV) and holds
their sigma within 40 % of the hand figure, which a lost sqrt(2) or a lost factor of 2 would
break. It also runs the bench on a pair whose side B is twice as wide as side A
(tests/cases/cc_pair_unequal.spice). The bench reads -18.5 mV, GA below GB as side A needs more
gate drive, and a second simulation of each side alone at the bench's source voltage and 5 nA
(tests/cases/cc_pair_unequal_single.sp) agrees within 0.1 mV.

In weak inversion the ratio sigma of a 1:1 mirror is sqrt(2) A_VT / sqrt(W L) / (n U_T), with
W L the gate area of one side and A_VT from the kit's mismatch libraries (3.9 mV um for lv NMOS,
7 mV um for hv NMOS and 4.5 mV um for hv PMOS). With n U_T read off the
simulated diode at tt in the study, this gives:

.. list-table::
   :header-rows: 1

   * - Cell
     - Gate area of one side
     - n U_T
     - Hand sigma
     - signoff, 30 seeds
   * - mirror_n
     - 150 um2
     - 33.0 mV
     - 1.37 %
     - 1.38 %
   * - mirror_hvn, 200 pA
     - 360 um2
     - 35.4 mV
     - 1.47 %
     - 1.20 %
   * - mirror_hvp, 200 pA
     - 140 um2
     - 39.8 mV
     - 1.35 %
     - 1.38 %

The study's own 30-sample runs of the schematic give 1.36 %, 1.49 % and 1.20 %, and tests/test_study.py
checks the hand formula at the mirror_hvn point.

The ratio itself is compared with a second simulation in tests/test_mirror_ratio.py. The
output device alone is simulated at the diode's gate voltage, once at the diode's own drain
voltage and once at VDD/2 (tests/cases/mirror_p_single.sp), and the ratio of the two currents
is held against the mirror_p bench at tt, within 0.03 points of the gate current of the two
devices. Because that error is small, the same test also runs the mirror_n bench on a plain
two-device NMOS mirror (tests/cases/mirror_n_plain.spice), where the bench and the single device
both read 25.07 %, so a factor of 2 or a swapped sense shows at once. The hv benches measure the
input current through a sense source. They are run on hv mirrors of one input and two output
devices (tests/cases/mirror_hv_double.spice), where they read +100.1 % (NMOS) and +99.9 % (PMOS)
against the same figure, within 0.002 points, from the output devices alone.
