alrik primitives
================

A primitive is one Python function. It takes a kit device and its sizes in um, checks them
against the kit's own limits before anything is drawn, and returns a result that holds the
layout cell, its ports (name, layer and box) and its SPICE subcircuit, dummies included. The
devices are the kit's SG13_dev PCells, loaded in plain Python from
``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python``. Layers, rule values and device limits come
from the kit's ``sg13g2_tech.json`` (``alrik/kit.py`` names each kit rule it uses).

A size or setting that can't be drawn raises ``ParameterError``, which names the parameter and
the limit, and nothing is written. For example ``mirror("sg13_lv_nmos", w=0.145, l=1.0)``
stops with ``w = 0.145: is under the kit minimum of 0.15 um for sg13_lv_nmos``.

Mirror
------

``mirror(device, w, l, fingers, ratio, placement, series, cascode, cascode_w, cascode_l)``
draws ratio[0] input units and ratio[1] output units of sg13_lv_nmos or sg13_lv_pmos in one
row, with a dummy of the same size at each end whose gate, source and drain sit on the rail.
A unit is ``series`` kit devices of ``fingers`` fingers of w x l, chained drain to source under
one gate. We use series units where the channel must be longer than the kit's 10 um.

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

The units are placed interdigitated (ABAB) or common-centroid (ABBA). A common-centroid row
needs an even unit count on at least one side. With ``cascode=True`` a second row stacks a
cascode unit on every unit. The input side is then a stacked diode pair, IN on the upper gate
and the inner node on the lower gate, so both lower units see the same drain voltage and the
cell needs no bias port.

Sources and drains are wired down to one Metal2 track for each net below the row, and gates up
to a track above it. A net on more than one track is joined by a Metal1 jumper left of the rows.

Guard ring
----------

``guard_ring(around, tap, net)`` places a result in a new cell inside a closed ring: p+ (ptap)
around NMOS, or n+ in n-well (ntap) around PMOS. The contact rows stop short of the corners, so
no two rows meet there (rule Cnt.b). When ``net`` is a Metal2 port of the enclosed result, the
ring is tied to that track through a Via1. Otherwise the ring carries the port itself on Metal1.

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
     - sg13_lv_nmos, 1:1, three 5 um x 10 um devices in series for each lower unit and three
       0.5 um x 10 um for each cascode unit, interdigitated, in a ptap ring on VSS
     - 2436 um2
   * - mirror_p
     - sg13_lv_pmos, 1:1, two 2.5 um x 10 um units on each side, common-centroid, in an ntap
       ring on VDD
     - 792 um2
   * - ring
     - one 1 um x 1 um sg13_lv_nmos in a ptap ring on VSS and one sg13_lv_pmos in an ntap ring
       on VDD
     - 122 um2

   * - mirror_n_fingers
     - sg13_lv_nmos, 1:4, 0.15 um x 0.13 um with four fingers, interdigitated
     - 200 um2
   * - mirror_p_cascode
     - sg13_lv_pmos, 2:2 with cascode, 1 um x 0.5 um with two fingers, common-centroid
     - 401 um2
   * - mirror_n_series
     - sg13_lv_nmos, 1:1, two 0.3 um x 0.13 um devices in series, cascode of 0.15 um
     - 265 um2
   * - mirror_p_narrow
     - sg13_lv_pmos, 3:1, 0.15 um x 0.13 um with three fingers
     - 180 um2

The last four cells have no bench. They keep the smallest sizes and the options that the two
mirrors leave out clean in DRC, LVS and the rings check. The areas are signoff's figures of the
run below.

Why mirror_n is built this way
------------------------------

The figures in this section come from a sizing study of schematic netlists with the benches'
conditions. Its decks are not kept in the repository.

A plain 2 um x 2 um lv NMOS mirror at 10 nA with its output at VDD/2 reads 37 % high at tt,
21 % at ss and -25 C and 164 % at ff and 85 C. This kit's lv NMOS leaks so much at 85 C that the
diode sits at only 28 mV, deep in the linear part of weak inversion, and the output device then
sees a far larger drain voltage than the input. The stacked cascode fixes the drain voltages of
the lower devices to each other. That is not enough with the devices in parallel, because the
mismatch row asks for about 150 um2 per side and so a W/L of 1.5 or more at L = 10 um. The lower
devices then sit at 9 mV at ff and 85 C, and the cascode offset of 4 mV gave +36 %. Three
devices in series make each unit 30 um long, lift the inner node to 50 mV at ff and 85 C, 128 mV
at tt and 203 mV at ss and -25 C, and bring the error to +1.7 %. The PMOS mirror needs no cascode.

At ss and -25 C, IN sits at 0.53 V and the output holds its ratio within 5 % down to about
0.1 V, so VDD/2 = 0.4 V leaves 0.3 V of headroom.

Results
-------

These figures are from ``signoff run signoff/primitives.toml`` on the extracted netlists
(report build/signoff/primitives/report.json), 10 nA into IN and OUT at VDD/2.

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
     - -0.037 %
     - -0.045 %
     - 1.671 %
     - 1.250 %
   * - mirror_p ratio_error_pct
     - -5 to 5 %, sigma below 2 %
     - 0.175 %
     - 0.024 %
     - 0.590 %
     - 1.281 %

``make crossings`` runs both benches outside CI at the crossings of the specification's ranges
(signoff/crossings.toml). Every crossing met the ratio row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, VDD, temperature
     - mirror_n
     - mirror_p
   * - ss_cold_low
     - ss, 0.8 V, -25 C
     - -0.045 %
     - 0.024 %
   * - ss_hot_low
     - ss, 0.8 V, 85 C
     - 0.041 %
     - 0.157 %
   * - ff_hot_low
     - ff, 0.8 V, 85 C
     - 0.992 %
     - 0.368 %
   * - ff_cold_high
     - ff, 1.2 V, -25 C
     - -0.105 %
     - 0.377 %
   * - sf_cold_low
     - sf, 0.8 V, -25 C
     - -0.052 %
     - 0.120 %
   * - sf_hot_high
     - sf, 1.2 V, 85 C
     - 0.395 %
     - 0.497 %
   * - fs_cold_low
     - fs, 0.8 V, -25 C
     - -0.090 %
     - 0.055 %
   * - fs_hot_high
     - fs, 1.2 V, 85 C
     - 1.019 %
     - 0.393 %

The test cells hold no resistor or capacitor, so the passive corners do not bear on them.

Checks against hand calculation and a second simulation
-------------------------------------------------------

In weak inversion the ratio sigma of a 1:1 mirror is sqrt(2) A_VT / sqrt(W L) / (n U_T), with
W L the gate area of one side and A_VT from the kit's mismatch library (3.9 mV um for lv NMOS,
2.2 mV um for lv PMOS). With n U_T read off the simulated diode at tt (34.3 mV and 35.2 mV),
this gives 1.31 % for mirror_n (150 um2) and 1.25 % for mirror_p (50 um2), against the 1.25 %
and 1.28 % of the 30-seed run above.

The ratio itself is compared with a second simulation in tests/test_mirror_ratio.py. The
output device alone is simulated at the diode's gate voltage, once at the diode's own drain
voltage and once at VDD/2 (tests/cases/mirror_p_single.sp), and the ratio of the two currents
is held against the mirror_p bench at tt: 0.206 % against 0.173 %. The 0.033 points between
them are the gate current of the two devices, 3 pA of the 10 nA. Because that error is small,
the same test also runs the mirror_n bench on a plain two-device NMOS mirror
(tests/cases/mirror_n_plain.spice), where the bench reads 25.07 % and the single device 25.07 %,
so a factor of 2 or a swapped sense shows at once.
