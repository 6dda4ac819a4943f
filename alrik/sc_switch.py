"""Sampling switch with half-size dummies and its own clock inverter.

The switch joins IN to OUT while CLK is high. A dummy of half its size hangs on each side, drain
shorted to source, with its gate on the opposite phase CLKB, so that it takes back the channel
charge and the overlap charge that the switch gives to that side when it opens. CLKB comes from
an inverter in the cell, so the dummies turn on just after the switch turns off, never before.
"""

import dataclasses
import itertools

import klayout.db as db

from . import kit
from .core import ParameterError, Result, assemble, new_layout, rect, snap, snap_up, unique_name, via_stack
from .devices import check_count, check_device, check_number, check_transistor
from .guard_ring import guard_ring
from .rows import LayoutError, Slot, draw_rows

PORTS = ("IN", "OUT", "CLK", "VDD", "VSS")
PMOS = {"sg13_lv_nmos": "sg13_lv_pmos", "sg13_hv_nmos": "sg13_hv_pmos"}
MOST_SERIES = 2

# Ring cells side by side; the same gap keeps the four rings of the ring test cell clean
PART_GAP = 2.0

# A finger under this width is drawn without contacts by the kit's PCell unless it is a whole
# number of 10 nm
NARROW_FINGER = 0.3
NARROW_STEP = 0.01


@dataclasses.dataclass(frozen=True)
class Sizes:
    """Checked sizes of one switch, dummies and inverters, in um."""

    device: str
    w: float
    l: float
    fingers: int
    series: int
    dummies: bool
    transmission: bool
    pmos_w: float
    pmos_l: float
    inverter_w: float
    inverter_l: float


def sc_switch(device, w, l, fingers=1, series=1, dummies=True, transmission=False, pmos_w=None, pmos_l=None,
              inverter_w=None, inverter_l=None, name=None, layout=None):
    """A switch from IN to OUT, closed while CLK is high. Ports IN, OUT, CLK, VDD and VSS, and no
    VDD when neither dummies nor a transmission gate ask for the inverter.

    `device` is the NMOS of the switch (sg13_lv_nmos or sg13_hv_nmos), `series` devices of w x l
    with `fingers` fingers each. With `transmission`, a PMOS of the same oxide (pmos_w x pmos_l,
    by default w x l) on the inverted phase joins it, with its own half-size dummies on a second,
    later phase. The inverters use the same oxide as the switch, by default at the kit's least
    width and length, and run from VDD. The NMOS sit in a ptap ring on VSS and the PMOS in an
    ntap ring on VDD.
    """
    sizes = check(device, w, l, fingers, series, dummies, transmission, pmos_w, pmos_l, inverter_w, inverter_l)
    layout = layout or new_layout()
    base = name or "sc_switch"
    nmos_rows = [_switch_row(sizes, sizes.device, sizes.w, sizes.l, "CLK", "CLKB", "N")]
    if not (sizes.dummies or sizes.transmission):
        nmos = _part(layout, f"{base}_n", nmos_rows, "VSS", ())
        result = guard_ring(nmos, tap="ptap", net="VSS", name=unique_name(layout, base))
        result.port_order = ("IN", "OUT", "CLK", "VSS")
        return result

    nmos_rows[0][:0] = _inverter_row(sizes, "N", sizes.device, sizes.inverter_w, sizes.inverter_l)
    pmos_rows = [_inverter_row(sizes, "P", PMOS[sizes.device], sizes.inverter_w, sizes.inverter_l)]
    clocks = ("CLK", "CLKB")
    if sizes.transmission:
        pmos_rows[0][:0] = _switch_row(sizes, PMOS[sizes.device], sizes.pmos_w, sizes.pmos_l, "CLKB", "CLKD", "P")
        clocks = ("CLK", "CLKB", "CLKD") if sizes.dummies else clocks
    signals = ("IN", "OUT") if sizes.transmission else ()

    nmos = _part(layout, f"{base}_n", nmos_rows, "VSS", clocks + signals)
    pmos = _part(layout, f"{base}_p", pmos_rows, "VDD", clocks + signals)
    nmos_ring = guard_ring(nmos, tap="ptap", net="VSS", name=f"{base}_nring")
    pmos_ring = guard_ring(pmos, tap="ntap", net="VDD", name=f"{base}_pring")

    # PMOS ring on the left, beside the inverter end of the NMOS row, with the clocks joined in
    # the gap and a transmission gate's IN and OUT over the top
    dbu = layout.dbu
    nmos_box = nmos_ring.cell.bbox().to_dtype(dbu)
    pmos_box = pmos_ring.cell.bbox().to_dtype(dbu)
    gap = max(PART_GAP, snap_up(2 * RISER_MARGIN + (len(clocks) - 1) * _riser_pitch()))
    pmos_dx = snap(nmos_box.left - gap - pmos_box.right)
    pmos_dy = snap(nmos_box.bottom - pmos_box.bottom)
    parts = [(nmos_ring, 0.0, 0.0, {}), (pmos_ring, pmos_dx, pmos_dy, {})]
    result = assemble(unique_name(layout, base), parts, layout)
    sides = [(nmos_ring, nmos, 0.0, 0.0, "left"), (pmos_ring, pmos, pmos_dx, pmos_dy, "right")]
    _join(result.cell, sides, clocks, nmos_box.left - gap + RISER_MARGIN)
    top = max(nmos_box.top, pmos_box.top + pmos_dy)
    _join_over(result.cell, sides, signals, top + TRACK_START)

    # Device names without the part index that assemble adds, since the parts' names differ already
    result.devices = [dataclasses.replace(device, name=device.name.rsplit("_", 1)[0]) for device in result.devices]
    result.ports = [port for port in result.ports if port.name in PORTS]
    result.port_order = PORTS
    return result


def check(device, w, l, fingers=1, series=1, dummies=True, transmission=False, pmos_w=None, pmos_l=None,
          inverter_w=None, inverter_l=None):
    """Every size and setting against the kit, before anything is drawn. Returns Sizes."""
    check_device(device, kinds=("n",))
    check_transistor(device, w, l, fingers)
    series = check_count("series", series, 1, MOST_SERIES)
    for flag, value in (("dummies", dummies), ("transmission", transmission)):
        if not isinstance(value, bool):
            raise ParameterError(flag, value, "must be True or False")
    _check_narrow("w", w)
    if dummies:
        _check_dummy(device, "w", w, fingers)
    pmos = PMOS[device]
    pmos_w = w if pmos_w is None else pmos_w
    pmos_l = l if pmos_l is None else pmos_l
    if transmission:
        check_transistor(pmos, pmos_w, pmos_l, fingers, prefix="pmos_")
        _check_narrow("pmos_w", pmos_w)
        if dummies:
            _check_dummy(pmos, "pmos_w", pmos_w, fingers)
    else:
        for parameter, value in (("pmos_w", pmos_w), ("pmos_l", pmos_l)):
            check_number(parameter, value)

    # One size for both inverter devices, raised to each family's least where that is larger
    limits = {name: kit.device_limits(name) for name in (device, pmos)}
    least_w = max(limit["min_w"] for limit in limits.values())
    least_l = max(limit["min_l"] for limit in limits.values())
    inverter_w = least_w if inverter_w is None else inverter_w
    inverter_l = least_l if inverter_l is None else inverter_l
    for name in (device, pmos):
        check_transistor(name, inverter_w, inverter_l, 1, prefix="inverter_")
    _check_narrow("inverter_w", inverter_w)
    return Sizes(device, float(w), float(l), fingers, series, dummies, transmission, float(pmos_w), float(pmos_l),
                 float(inverter_w), float(inverter_l))


def _check_narrow(parameter, value):
    if value < NARROW_FINGER - 1e-9 and abs(value / NARROW_STEP - round(value / NARROW_STEP)) > 1e-6:
        raise ParameterError(parameter, value, f"a finger under {NARROW_FINGER} um must be a whole number of "
                                               f"{NARROW_STEP * 1000:g} nm, or the kit's PCell draws it without contacts")


def dummy_size(w, fingers):
    """(finger width, fingers) of a half-size dummy: half the fingers where their count is even, else
    every finger at half width. Half the fingers keeps the finger width, so the dummy has as many
    gate edges beside its node as the switch has beside the same node."""
    if fingers % 2 == 0:
        return w, fingers // 2
    return snap(w / 2), fingers


def _check_dummy(device, parameter, value, fingers):
    """The dummy's finger, from dummy_size, at least the kit minimum, on the grid and drawable."""
    if fingers % 2 == 0:
        return
    least = kit.device_limits(device)["min_w"]
    half = value / 2
    if half < least - 1e-9:
        raise ParameterError(parameter, value, f"is under twice the kit minimum of {least} um for {device}, so the "
                                               "half-size dummies of an odd finger count can't be drawn")
    grid = kit.rule("grid")
    if abs(half / grid - round(half / grid)) > 1e-6:
        raise ParameterError(parameter, value, f"must be a whole number of {2 * grid * 1000:g} nm with an odd "
                                               "finger count, so that the half-size dummies stay on the grid")
    if half < NARROW_FINGER - 1e-9 and abs(half / NARROW_STEP - round(half / NARROW_STEP)) > 1e-6:
        raise ParameterError(parameter, value, f"must be a whole number of {2 * NARROW_STEP * 1000:g} nm, because "
                                               f"its dummies' fingers are under {NARROW_FINGER} um")


# Rows

def _switch_row(sizes, device, w, l, gate, dummy_gate, prefix):
    """The dummies on IN and on OUT side by side, then the series chain from IN to OUT.

    Every finger is a device of its own, turned in turn so that neighbours share a strip. The
    kit's model gives a device's gate fringe per finger, so a two-finger switch would get half the
    fringe of its two one-finger dummies, and the schematic would read +0.63 mV at ff_hot where
    the extracted cell reads -0.11 mV.

    Both dummies sit between the inverter and the switch, so that the dummy phase's lane never
    runs over the switch. Over the switch it coupled 42 aF more to OUT than the switch's own
    phase did, which alone moved the pedestal by 0.4 mV at 0.9 V on 100 fF.
    """
    chain = []
    for step in range(sizes.series):
        source = "IN" if step == 0 else f"M{prefix}_{step}"
        drain = "OUT" if step == sizes.series - 1 else f"M{prefix}_{step + 1}"
        label = f"M{prefix}S" + (f"_{step}" if sizes.series > 1 else "")
        chain += _fingers(label, device, w, l, sizes.fingers, source, drain, gate)
    if not sizes.dummies:
        return chain
    width, fingers = dummy_size(w, sizes.fingers)
    return (_fingers(f"M{prefix}DI", device, width, l, fingers, "IN", "IN", dummy_gate)
            + _fingers(f"M{prefix}DO", device, width, l, fingers, "OUT", "OUT", dummy_gate) + chain)


def _fingers(label, device, w, l, fingers, source, drain, gate):
    """`fingers` one-finger devices in parallel, every second one turned."""
    if fingers == 1:
        return [Slot(label, device, w, l, 1, source=source, drain=drain, gate=gate, flipped=False)]
    return [Slot(f"{label}F{index}", device, w, l, 1, source=source, drain=drain, gate=gate, flipped=bool(index % 2))
            for index in range(fingers)]


def _inverter_row(sizes, prefix, device, w, l):
    """CLK to CLKB, and CLKB to CLKD for the dummies of a transmission gate's PMOS."""
    rail = "VSS" if kit.DEVICES[device]["kind"] == "n" else "VDD"
    # Drains towards the gap between the rings, where CLKB and CLKD leave the part
    flipped = rail == "VSS"
    slots = [Slot(f"M{prefix}I1", device, w, l, 1, source=rail, drain="CLKB", gate="CLK", flipped=flipped)]
    if sizes.transmission and sizes.dummies:
        slots.append(Slot(f"M{prefix}I2", device, w, l, 1, source=rail, drain="CLKD", gate="CLKB", flipped=flipped))
    # CLKD, the net of fewest connections, outermost
    return slots[::-1] if flipped else slots


def _part(layout, name, rows, rail, joined):
    cell = layout.create_cell(unique_name(layout, name))
    used = {net for row in rows for slot in row for net in (slot.source, slot.drain, slot.gate)}
    names = tuple(net for net in (*PORTS, *joined) if net in used or net == rail)
    names = tuple(dict.fromkeys(names))
    ports, devices = draw_rows(cell, rows, rail, names)
    found = {port.name for port in ports}
    return Result(layout, cell, ports, devices, tuple(net for net in names if net in found))


# Joining the two rings: each part's lane runs on in Metal2 into the gap, where a Metal3 riser
# joins the two ends

RISER_MARGIN = 0.6
RISER_STEP = 0.05


def _join(cell, sides, nets, first_x):
    """Lanes of `nets` in both parts brought into the gap and joined there, at x from first_x on."""
    dbu = cell.layout().dbu
    space = kit.rule("Mn_b")
    runs = {net: [] for net in nets}
    for ring, part, dx, dy, toward in sides:
        metal2 = db.Region(ring.cell.begin_shapes_rec(kit.layer(ring.layout, "Metal2"))).merged()
        edge = ring.cell.bbox().to_dtype(dbu)
        for net in nets:
            lane = part.port(net).box
            own = metal2.interacting(db.Region(lane))
            left, bottom, right, top = _shifted(lane, 0.0, 0.0, dbu)
            start, end = (left, edge.left) if toward == "left" else (right, edge.right)
            run = db.DBox(min(start, end), bottom, max(start, end), top).to_itype(dbu)
            if (metal2 - own).interacting(db.Region(run.enlarged(kit.um(space) - 1, kit.um(space) - 1))).count():
                raise LayoutError(f"the {net} lane of {part.name} can't reach the ring's side in Metal2")
            runs[net].append((start + dx, end + dx, snap((bottom + top) / 2) + dy, top - bottom))

    order = _riser_order(runs, first_x)
    pad = _pad_half()
    for net, x in zip(order, _positions(first_x, len(order))):
        for start, end, y, height in runs[net]:
            rect(cell, "Metal2", min(start, x), y - height / 2, max(start, x), y + height / 2)
        ys = [y for _, _, y, _ in runs[net]]
        height = runs[net][0][3]

        if _joined_in_metal2(ys):
            rect(cell, "Metal2", x - pad, min(ys) - height / 2, x + pad, max(ys) + height / 2)
            continue
        for y in ys:
            via_stack(cell, x, y, "Metal2", "Metal3")
        riser = kit.rule("Mn_a")
        rect(cell, "Metal3", x - riser / 2, min(ys), x + riser / 2, max(ys))


# IN and OUT of a transmission gate: a Metal3 riser from each part's lane to a Metal4 track above

TRACK_START = 1.0
TRACK_PITCH = 0.8


def _join_over(cell, sides, nets, first_y):
    dbu = cell.layout().dbu
    riser = kit.rule("Mn_a")
    taken = {id(part): [] for _, part, _, _, _ in sides}
    for index, net in enumerate(nets):
        track_y = snap(first_y + index * TRACK_PITCH)
        xs = []
        for ring, part, dx, dy, toward in sides:
            left, bottom, right, top = _shifted(part.port(net).box, dx, dy, dbu)
            x = _riser_x(taken[id(part)], left, right, toward == "left")
            y = snap((bottom + top) / 2)
            _square_via(cell, x, y, "Via2")
            rect(cell, "Metal3", x - riser / 2, y, x + riser / 2, track_y)
            _square_via(cell, x, track_y, "Via3")
            xs.append(x)
        rect(cell, "Metal4", min(xs) - riser / 2, track_y - riser / 2, max(xs) + riser / 2, track_y + riser / 2)


def _square_via(cell, x, y, cut):
    """A Via2 or Via3 where a riser meets a lane or a track. Riser, lane and track meet the area
    rules, so the pads stay square and the risers can sit closer than grown pads allow."""
    half = kit.rule("Vn_a") / 2
    rect(cell, cut, x - half, y - half, x + half, y + half)
    pad = half + kit.rule("Vn_c1")
    level = kit.CUTS.index(cut)
    for metal in kit.METALS[level:level + 2]:
        rect(cell, metal, x - pad, y - pad, x + pad, y + pad)


def _riser_x(taken, left, right, from_left):
    """x of a riser on a lane, clear of the risers already taken, searched from the gap's end."""
    pad = kit.rule("Vn_a") / 2 + kit.rule("Vn_c1")
    pitch = snap_up(2 * pad + kit.rule("Mn_b"))
    count = int((right - left - 2 * pad) / RISER_STEP + 1e-6) + 1
    for step in range(max(0, count)):
        x = snap(left + pad + step * RISER_STEP) if from_left else snap(right - pad - step * RISER_STEP)
        if all(abs(x - other) >= pitch - 1e-9 for other in taken):
            taken.append(x)
            return x
    raise LayoutError(f"no room for another Metal3 riser on the lane from {left:g} to {right:g} um")


def _positions(first_x, count):
    return [snap(first_x + index * _riser_pitch()) for index in range(count)]


def _riser_pitch():
    """Two via pads of one height side by side at the Metal2 and Metal3 space."""
    return snap_up(2 * _pad_half() + kit.rule("Mn_b"))


def _joined_in_metal2(ys):
    """Two ends whose via pads would come closer than the metal space are joined in Metal2 alone."""
    return max(ys) - min(ys) < kit.rule("Vn_a") + 2 * kit.rule("Vn_c1") + kit.rule("Mn_b")


def _pad_half():
    """Half the length of a Via2's Metal2 pad grown to the area rule."""
    return snap_up(kit.rule("Mn_d") / (kit.rule("Vn_a") + 2 * kit.rule("Vn_c1")) / 2)


def _riser_order(runs, first_x):
    """An order of the nets across the gap in which no Metal2 run passes another net's via pad."""
    pad = _pad_half()
    space = kit.rule("Mn_b")
    for order in itertools.permutations(runs):
        boxes = []
        for net, x in zip(order, _positions(first_x, len(order))):
            ys = [y for _, _, y, _ in runs[net]]
            for start, end, y, height in runs[net]:
                low, high = min(start, x - pad), max(start, x + pad)
                boxes.append((net, low, y - height / 2, high, y + height / 2))
            height = runs[net][0][3]
            if _joined_in_metal2(ys):
                boxes.append((net, x - pad, min(ys) - height / 2, x + pad, max(ys) + height / 2))
        if all(net == other or _apart(box, other_box, space)
               for index, (net, *box) in enumerate(boxes) for other, *other_box in boxes[index + 1:]):
            return order
    raise LayoutError(f"the lanes of {', '.join(runs)} cross each other in every order across the gap")


def _apart(box, other, space):
    return (box[2] + space <= other[0] + 1e-9 or other[2] + space <= box[0] + 1e-9
            or box[3] + space <= other[1] + 1e-9 or other[3] + space <= box[1] + 1e-9)


def _shifted(box, dx, dy, dbu):
    box = box.to_dtype(dbu)
    return (box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)
