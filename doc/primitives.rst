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

The cells after ring have no bench. They keep the smallest sizes and the options that the four
mirrors leave out clean in DRC, LVS and the rings check. The areas are signoff's figures of the
run in Results below.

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

Results
-------

These figures are from ``signoff run signoff/primitives.toml`` on the extracted netlists
(report build/signoff/primitives/report.json, spec/values.csv), with the output at VDD/2.
The lv mirrors run at 10 nA, the hv mirrors at 200 pA, 1 nA and 10 nA.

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

``make crossings`` runs the four benches outside CI at the crossings of the specification's
ranges (signoff/crossings.toml) on the extracted netlists of the last sign-off run. Every
crossing met the ratio rows. The worst are +1.02 % for mirror_n (ff_hot_low), +0.50 % for
mirror_p (sf_hot_high), +0.27 % for mirror_hvn (ff_hot_low, 200 pA) and +0.66 % for mirror_hvp
(sf_hot_high, 200 pA).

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

Checks against hand calculation and a second simulation
-------------------------------------------------------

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

A dummy with an even finger count of the switch has half the fingers at the same width, and
with an odd count every finger at half the width. Half the fingers keeps the finger width, so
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
cell reads +0.35 mV at tt, +0.29 mV at ss_cold and +0.63 mV at ff_hot, which is over the limit,
while the extracted netlist reads -0.15, -0.12 and -0.11 mV. The difference is the model's
outer fringe, 0.12 fF per um of width divided by ng on each side, which the schematic carries
(pre_layout=1). The two-finger switch gets half the fringe per um that the one-finger dummies
get, so the dummies take 0.036 fF x VDD too much. In the layout the held node faces two gate
edges of the switch (its middle strip) and two of the dummy (its two strips), so the drawn
fringes balance. The extracted devices have no model fringe, and Magic extracts the drawn fringe
as wiring capacitance instead.

The pedestal is compared with a hand calculation in tests/test_sc_switch.py, on the schematic at
tt. The overlap is the model's lov = 63.9 nm under toxovo = 7.43 nm (0.297 fF/um) plus the fringe
above, and the channel charge is Cox W (L - 2 lov)(VDD - VDD/5 - VT) with VT = 0.68 V, half of it
on each side. At tt the switch is only 40 mV above its threshold, so the overlap carries 1.93 mV
of the 2.10 mV. The cell without its dummies (tests/cases/sc_switch_no_dummies.spice) is
simulated with the same bench.

.. list-table::
   :header-rows: 1

   * - Netlist at tt
     - Hand
     - Bench
   * - without dummies
     - -2.10 mV
     - -1.86 mV
   * - with dummies (schematic)
     - +0.32 mV
     - +0.35 mV

The test holds the bench within 15 % of the hand figure without dummies and within 0.1 mV with
them, so a lost factor of 2, a dummy on the same phase as the switch or a dummy of full size
fails. A spot run of one 0.6 um x 0.45 um device on an ideal 100 fF capacitor (its deck is not
kept) read -2.30 mV for CLK edges of 0.1 ns and 1 ns, -2.29 mV for 10 ns and -2.17 mV for
100 ns, so the bench's 1 ns edge is well inside the fast regime where the channel charge splits
in half. At ff_hot, where the switch is 0.37 V above its threshold, the channel charge
counts for more, and our runs of the bench on the extracted netlist with the kit's typical MIM
read -0.18 mV for a 0.2 ns edge and +0.19 mV for a 5 ns edge there, against -0.15 mV for both
at tt.
