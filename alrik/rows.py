"""Rows of kit transistors with shared diffusion, wired through channels of Metal2 lanes."""

import dataclasses
import math
from functools import lru_cache

import klayout.db as db

from . import kit
from .core import Device, Port, contacts, rect, snap, snap_up, via1
from .kit import layer, rule, um


class LayoutError(RuntimeError):
    """The rows could not be wired without a conflict. A fault of the placer, never of the sizes."""


@dataclasses.dataclass
class Slot:
    """One kit device. A dummy has every terminal on the rail.

    flipped puts the drain on the left; left as None, the row picks the side that shares most.
    """

    name: str
    device: str
    w: float
    l: float
    fingers: int
    source: str = ""
    drain: str = ""
    gate: str = ""
    dummy: bool = False
    flipped: bool = None


# Wiring pitches from the kit's rules

@lru_cache(maxsize=None)
def dimensions():
    via_half = rule("via1_size") / 2
    lane_width = snap_up(2 * (via_half + rule("metal2_via1_endcap")))
    cont_half = rule("cont_size") / 2
    pad_metal = cont_half + rule("metal1_cont_endcap")
    pad_poly = cont_half + rule("cont_poly_enclosure")
    via_metal1 = via_half + rule("metal1_via1_endcap")
    pitch = snap_up(lane_width + rule("metal2_space"))
    return {
        "lane_width": lane_width,
        "lane_pitch": pitch,
        # A lane is never shorter than the Metal2 area rule allows
        "lane_length": snap_up(rule("metal2_area") / lane_width),
        "via_metal1": via_metal1,
        "pad_metal": pad_metal,
        "pad_poly": pad_poly,
        "strip_half": rule("metal1_width") / 2,
        # Gate pad centre above the Activ top: Metal1 clear of the strips, contact and poly clear of Activ
        "pad_rise": snap_up(max(rule("metal1_space") + pad_metal, rule("cont_poly_activ_space") + cont_half,
                                rule("poly_activ_space") + pad_poly)),
        "lane_start": snap_up(rule("metal1_space") + via_metal1),
        "slot_gap": snap_up(max(rule("activ_space"), rule("metal1_space"))),
        # Poly of one row's gate pads and the next row's end caps
        "row_gap": snap_up(pad_poly + rule("poly_space") + rule("poly_endcap")),
        "column_offset": snap_up(rule("metal1_space") + via_metal1 + pitch),
    }


# PCell geometry

@dataclasses.dataclass
class Outline:
    """A PCell's shapes that the rows use, in um from its origin."""

    activ: tuple
    strips: list
    strip_bottom: float
    strip_top: float
    gates: list
    gate_top: float
    extents: dict
    bbox: tuple


def _text(value):
    return f"{snap(value, kit.DBU):g}u"


def _boxes(cell, name):
    return [shape.box for shape in cell.shapes(layer(cell.layout(), name)).each() if shape.is_box()]


def _unique(boxes):
    """Boxes by left edge, duplicates dropped (some PCells draw a shape twice)."""
    found = {}
    for box in boxes:
        found.setdefault(box.left, box)
    return [found[left] for left in sorted(found)]


def outline(cell):
    dbu = cell.layout().dbu
    activ = db.Region(cell.shapes(layer(cell.layout(), "Activ"))).bbox().to_dtype(dbu)
    strips = _unique(_boxes(cell, "Metal1"))
    gates = _unique(_boxes(cell, "GatPoly"))
    extents = {}
    for name in ("pSD", "ThickGateOx", "NWell"):
        region = db.Region(cell.begin_shapes_rec(layer(cell.layout(), name)))
        if not region.is_empty():
            box = region.bbox().to_dtype(dbu)
            extents[name] = (box.left, box.bottom, box.right, box.top)
    box = cell.bbox().to_dtype(dbu)
    return Outline(
        activ=(activ.left, activ.bottom, activ.right, activ.top),
        strips=[strip.center().x * dbu for strip in strips],
        strip_bottom=min(strip.bottom for strip in strips) * dbu,
        strip_top=max(strip.top for strip in strips) * dbu,
        gates=[(gate.left * dbu, gate.right * dbu) for gate in gates],
        gate_top=max(gate.top for gate in gates) * dbu,
        extents=extents,
        bbox=(box.left, box.bottom, box.right, box.top),
    )


class Library:
    """PCells of one layout, one for each size."""

    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def get(self, slot):
        key = (slot.device, slot.w, slot.l, slot.fingers)
        if key not in self.cells:
            params = {"w": _text(slot.w * slot.fingers), "l": _text(slot.l), "ng": str(slot.fingers)}
            cell = self.layout.create_cell(kit.DEVICES[slot.device]["pcell"], kit.pcell_library().name(), params)
            self.cells[key] = (cell, outline(cell))
        return self.cells[key]


# Placement along a row

@dataclasses.dataclass
class Placed:
    slot: Slot
    cell: db.Cell
    outline: Outline
    x: float
    nets: list
    shared: set


def strip_nets(slot, count, flipped, rail):
    if slot.dummy:
        return [rail] * count
    first, second = (slot.drain, slot.source) if flipped else (slot.source, slot.drain)
    return [first if index % 2 == 0 else second for index in range(count)]


def _can_abut(left, right):
    return (left.device == right.device and abs(left.w - right.w) < 1e-9)


def orient(row, count, rail):
    """Source and drain sides of each slot, so that as many neighbours as possible share a strip.

    A dynamic programme over the two orientations of each slot; ties keep the slot unflipped.
    """
    def ends(index, flipped):
        nets = strip_nets(row[index], count[index], flipped, rail)
        return nets[0], nets[-1]

    def shares(index, before, after):
        return int(_can_abut(row[index - 1], row[index]) and ends(index - 1, before)[1] == ends(index, after)[0])

    def allowed(index, flipped):
        return row[index].flipped is None or bool(row[index].flipped) == bool(flipped)

    # A fixed slot's other side scores so low that it is never picked
    never = -len(row) - 1
    best = [[0 if allowed(0, side) else never for side in (0, 1)]]
    for index in range(1, len(row)):
        best.append([max(best[-1][before] + shares(index, before, after) for before in (0, 1))
                     if allowed(index, after) else never for after in (0, 1)])
    choice = [0 if best[-1][0] >= best[-1][1] else 1]
    for index in range(len(row) - 1, 0, -1):
        after = choice[0]
        scores = [best[index - 1][before] + shares(index, before, after) for before in (0, 1)]
        choice.insert(0, 0 if scores[0] >= scores[1] else 1)
    return [bool(flag) for flag in choice]


def shared_strips(row, rail):
    """How many neighbours in a row will share a strip."""
    count = [slot.fingers + 1 for slot in row]
    nets = [strip_nets(slot, number, flipped, rail) for slot, number, flipped in zip(row, count, orient(row, count, rail))]
    return sum(_can_abut(row[index - 1], row[index]) and nets[index - 1][-1] == nets[index][0]
               for index in range(1, len(row)))


def place_row(row, library, rail):
    """x of every PCell, with abutted neighbours sharing their edge strip."""
    cells = [library.get(slot) for slot in row]
    flips = orient(row, [len(outline.strips) for _, outline in cells], rail)
    placed = []
    for slot, (cell, shape), flipped in zip(row, cells, flips):
        nets = strip_nets(slot, len(shape.strips), flipped, rail)
        if placed and _can_abut(placed[-1].slot, slot) and placed[-1].nets[-1] == nets[0]:
            previous = placed[-1]
            x = previous.x + previous.outline.strips[-1] - shape.strips[0]
            previous.shared.add(len(previous.nets) - 1)
            placed.append(Placed(slot, cell, shape, snap(x), nets, {0}))
        else:
            x = 0.0 if not placed else placed[-1].x + placed[-1].outline.activ[2] + dimensions()["slot_gap"]
            placed.append(Placed(slot, cell, shape, snap(x - shape.activ[0]), nets, set()))
    return placed


# Connections, channels and lanes

@dataclasses.dataclass
class Point:
    """Where a net leaves a row: a strip going down or a gate pad going up."""

    x: float
    net: str
    row: int
    up: bool


def connection_points(rows, rail):
    points = []
    for number, placed in enumerate(rows):
        for item in placed:
            own = [index for index in range(len(item.nets)) if index not in item.shared]
            for index, net in enumerate(item.nets):
                # a shared strip is reported once, by the device on its left
                if index == 0 and 0 in item.shared:
                    continue
                points.append(Point(item.x + item.outline.strips[index], net, number, up=False))
            if item.slot.dummy and own:
                continue
            gate = rail if item.slot.dummy else item.slot.gate
            for left, right in item.outline.gates:
                points.append(Point(item.x + (left + right) / 2, gate, number, up=True))
    return points


def wired_nets(points, ports):
    count = {}
    for point in points:
        count[point.net] = count.get(point.net, 0) + 1
    return {net for net, number in count.items() if number > 1 or net in ports}


@dataclasses.dataclass
class Lane:
    net: str
    channel: int
    index: int
    low: float
    high: float


def channel_of(point):
    return point.row + 1 if point.up else point.row


def assign_lanes(points, wired, rail, apart, centre, sides=None):
    """Lanes of every channel, and the side (left or right) of every net that spans channels.

    sides fixes the side of some nets ('left', 'right' or 'both'); the others go to the side of
    their mean x, and the rail to the left unless it is fixed.
    """
    fixed = dict(sides or {})
    channels = {}
    for point in points:
        if point.net in wired:
            channels.setdefault(channel_of(point), []).append(point)

    spans = {}
    for number, members in channels.items():
        for point in members:
            spans.setdefault(point.net, set()).add(number)
    sides = {}
    for net, found in spans.items():
        if net in fixed:
            sides[net] = fixed[net]
        elif net == rail:
            sides[net] = "left"
        elif len(found) > 1:
            xs = [point.x for point in points if point.net == net]
            sides[net] = "left" if sum(xs) / len(xs) <= centre else "right"

    size = dimensions()
    half = size["lane_width"] / 2
    lanes = []
    for number in sorted(channels):
        members = channels[number]
        going_up = {point.net for point in members if point.up}
        going_down = {point.net for point in members if not point.up}

        # Pads from below reach the lower lanes and strips from above the upper ones, so they never cross
        groups = [sorted(going_up - going_down), sorted(going_up & going_down), sorted(going_down - going_up)]
        taken = []
        for group in groups:
            first = len(taken)
            intervals = []
            for net in group:
                xs = [point.x for point in members if point.net == net]
                low, high = min(xs) - half, max(xs) + half
                if high - low < size["lane_length"]:
                    middle = (low + high) / 2
                    low, high = middle - size["lane_length"] / 2, middle + size["lane_length"] / 2
                if sides.get(net) in ("left", "both"):
                    low = -math.inf
                if sides.get(net) in ("right", "both"):
                    high = math.inf
                intervals.append((low, high, net))
            for low, high, net in sorted(intervals, key=lambda item: (item[0], item[2])):
                index = first
                while not _fits(taken, index, low, high, net, apart):
                    index += 1
                while len(taken) <= index:
                    taken.append([])
                taken[index].append((low, high, net))
                lanes.append(Lane(net, number, index, low, high))
    return lanes, sides


def _fits(taken, index, low, high, net, apart):
    space = rule("metal2_space")
    keep = {pair[1 - side] for pair in apart for side in (0, 1) if pair[side] == net}
    for near in (index - 1, index, index + 1):
        if not 0 <= near < len(taken):
            continue
        for other_low, other_high, other in taken[near]:
            overlap = low < other_high + space and other_low < high + space
            if near == index and overlap:
                return False
            if other in keep and overlap:
                return False
    return True


# Drawing

def draw_rows(cell, rows, rail, port_names, apart=(), sides=None):
    """Places and wires rows bottom to top. Returns (ports, devices).

    Every row has a channel of Metal2 lanes below it for its sources and drains and one above it
    for its gates. A net in more than one channel is joined by a Metal1 column beside the rows,
    on the left for the rail so that a ring can reach it. sides ({net: 'left', 'right' or 'both'})
    fixes a net's column side, and the columns of those nets come first on their side, in its order.
    The rail, if fixed, stays outermost.
    """
    sides = dict(sides or {})
    for net, side in sides.items():
        if side not in ("left", "right", "both"):
            raise ValueError(f"a column of {net} can't be fixed on side {side!r}")
    library = Library(cell.layout())
    placed_rows = [place_row(row, library, rail) for row in rows]
    width = _centre_rows(placed_rows)

    points = connection_points(placed_rows, rail)
    wired = wired_nets(points, set(port_names))
    fixed = sides
    lanes, sides = assign_lanes(points, wired, rail, apart, width / 2, fixed)
    bottoms, lane_y = _stack(placed_rows, lanes)

    devices = []
    for placed, bottom in zip(placed_rows, bottoms):
        _draw_row(cell, placed, bottom, rail, devices)
    vias, verticals = _draw_connections(cell, placed_rows, bottoms, points, lanes, lane_y)
    _fill_small_strips(cell, placed_rows, bottoms, points, wired)
    columns = _draw_columns(cell, placed_rows, lanes, lane_y, sides, rail, vias, verticals, list(fixed))
    _draw_vias(cell, vias)
    _check_verticals(verticals)
    ports = _draw_lanes(cell, lanes, lane_y, columns, port_names)
    _draw_implants(cell, placed_rows, bottoms)
    return ports, devices


def _centre_rows(placed_rows):
    """Centres every row on the widest and returns that width."""
    widths = [max(item.x + item.outline.activ[2] for item in placed) for placed in placed_rows]
    for placed, width in zip(placed_rows, widths):
        for item in placed:
            item.x = snap(item.x + (max(widths) - width) / 2)
    return max(widths)


def _stack(placed_rows, lanes):
    """Activ bottom of every row and the y of every lane, channel below row by row."""
    size = dimensions()
    counts = {}
    for lane in lanes:
        counts[lane.channel] = max(counts.get(lane.channel, 0), lane.index + 1)
    bottoms, lane_y = [], {}
    y = 0.0
    for number, placed in enumerate(placed_rows + [None]):
        for index in range(counts.get(number, 0)):
            lane_y[(number, index)] = y + size["lane_start"] + index * size["lane_pitch"]
        if placed is None:
            break
        top_lane = y + size["lane_start"] + (counts.get(number, 0) - 1) * size["lane_pitch"]
        bottom = top_lane + size["lane_pitch"] - min(item.outline.strip_bottom for item in placed)
        if number:
            bottom = max(bottom, y + size["row_gap"])
        bottoms.append(snap_up(bottom))
        y = bottoms[-1] + max(item.outline.activ[3] for item in placed) + size["pad_rise"] + size["pad_metal"]
    return bottoms, lane_y


def _draw_connections(cell, placed_rows, bottoms, points, lanes, lane_y):
    """Strips down and gate stems up to their lanes. Returns the vias to draw and the Metal1 runs."""
    size = dimensions()
    lane_of = {(lane.channel, lane.net): lane for lane in lanes}
    vias, verticals = {}, []
    for point in points:
        lane = lane_of.get((channel_of(point), point.net))
        if lane is None:
            continue
        target = lane_y[(lane.channel, lane.index)]
        placed = placed_rows[point.row]
        if point.up:
            start = bottoms[point.row] + max(item.outline.activ[3] for item in placed) + size["pad_rise"]
        else:
            start = bottoms[point.row] + max(item.outline.strip_bottom for item in placed)
        low, high = sorted((start, target))
        rect(cell, "Metal1", point.x - size["strip_half"], low, point.x + size["strip_half"], high)
        vias.setdefault(target, []).append((point.x, point.net))
        verticals.append((point.x, low, high, point.net, [target]))
    return vias, verticals


def _draw_columns(cell, placed_rows, lanes, lane_y, sides, rail, vias, verticals, first=()):
    """Metal1 columns beside the rows, the rail outermost. Returns the x of each column by (net, side).

    Nets in `first` take the innermost columns in that order, the rest follow by name.
    """
    size = dimensions()
    edges = {"left": min(item.x + item.outline.bbox[0] for placed in placed_rows for item in placed),
             "right": max(item.x + item.outline.bbox[2] for placed in placed_rows for item in placed)}
    columns = {}
    for side, sign in (("left", -1), ("right", 1)):
        nets = sorted((net for net, found in sides.items() if found in (side, "both") and net != rail),
                      key=lambda net: (first.index(net) if net in first else len(first), net))
        if sides.get(rail) in (side, "both"):
            nets.append(rail)
        for step, net in enumerate(nets):
            columns[(net, side)] = snap(edges[side] + sign * (size["column_offset"] + step * size["lane_pitch"]))
    for (net, _), x in columns.items():
        ys = [lane_y[(lane.channel, lane.index)] for lane in lanes if lane.net == net]
        if len(ys) < 2:
            continue
        rect(cell, "Metal1", x - size["strip_half"], min(ys), x + size["strip_half"], max(ys))
        for y in ys:
            vias.setdefault(y, []).append((x, net))
        verticals.append((x, min(ys), max(ys), net, ys))
    return columns


def _draw_lanes(cell, lanes, lane_y, columns, port_names):
    """Metal2 lanes. The longest lane of each port net carries its pin."""
    half = dimensions()["lane_width"] / 2
    longest = {}
    for lane in lanes:
        y = lane_y[(lane.channel, lane.index)]
        low = lane.low if math.isfinite(lane.low) else columns[(lane.net, "left")] - half
        high = lane.high if math.isfinite(lane.high) else columns[(lane.net, "right")] + half
        box = rect(cell, "Metal2", snap(low), snap(y - half), snap(high), snap(y + half))
        if lane.net in port_names and (lane.net not in longest or box.width() > longest[lane.net].width()):
            longest[lane.net] = box
    return [Port(net, "Metal2", longest[net]) for net in port_names if net in longest]


def _draw_row(cell, placed, bottom, rail, devices):
    size = dimensions()
    activ_top = bottom + max(item.outline.activ[3] for item in placed)
    pad_y = activ_top + size["pad_rise"]
    for item in placed:
        shape = item.outline
        cell.insert(db.CellInstArray(item.cell.cell_index(), db.Trans(um(item.x), um(bottom))))

        # Gate pads
        for left, right in shape.gates:
            # A neck no wider than the pad keeps the poly of a long gate off the field
            centre = item.x + (left + right) / 2
            neck = min((right - left) / 2, size["pad_poly"])
            rect(cell, "GatPoly", centre - neck, bottom + shape.gate_top, centre + neck, pad_y)
            rect(cell, "GatPoly", centre - size["pad_poly"], pad_y - size["pad_poly"], centre + size["pad_poly"],
                 pad_y + size["pad_poly"])
            contacts(cell, centre - rule("cont_size") / 2, pad_y - rule("cont_size") / 2,
                     centre + rule("cont_size") / 2, pad_y + rule("cont_size") / 2)
            rect(cell, "Metal1", centre - size["pad_metal"], pad_y - size["pad_metal"], centre + size["pad_metal"],
                 pad_y + size["pad_metal"])

        # A dummy's own strips and gate pads are joined above its active area
        if item.slot.dummy:
            own = [index for index in range(len(item.nets)) if index not in item.shared]
            xs = [item.x + shape.strips[index] for index in own]
            for x in xs:
                rect(cell, "Metal1", x - size["strip_half"], bottom + shape.strip_bottom, x + size["strip_half"], pad_y)
            pads = [item.x + (left + right) / 2 for left, right in shape.gates]
            if xs:
                ends = xs + pads
                rect(cell, "Metal1", min(ends) - size["strip_half"], pad_y - size["pad_metal"],
                     max(ends) + size["strip_half"], pad_y + size["pad_metal"])
        activ = shape.activ
        centre = (snap(item.x + (activ[0] + activ[2]) / 2, kit.DBU), snap(bottom + (activ[1] + activ[3]) / 2, kit.DBU))
        devices.append(_device(item.slot, rail, centre))


def _draw_vias(cell, vias):
    """Via1 on every lane crossing. Crossings of one net closer than a via pad and its space share a Metal1 bar."""
    size = dimensions()
    close = 2 * size["via_metal1"] + rule("metal1_space")
    apart = rule("via1_size") + rule("via1_space")
    for y, found in vias.items():
        clusters = []
        for x, net in sorted(found, key=lambda item: (item[1], item[0])):
            if clusters and clusters[-1][0] == net and x - clusters[-1][1][-1] < close:
                clusters[-1][1].append(x)
            else:
                clusters.append((net, [x]))
        for net, xs in clusters:
            if len(xs) > 1:
                rect(cell, "Metal1", xs[0] - size["via_metal1"], y - size["via_metal1"], xs[-1] + size["via_metal1"],
                     y + size["via_metal1"])
            last = None
            for x in xs:
                if last is None or x - last >= apart:
                    via1(cell, x, y)
                    last = x


def _fill_small_strips(cell, placed_rows, bottoms, points, wired):
    """A strip that no lane reaches is lengthened downwards until it meets the Metal1 area rule."""
    size = dimensions()
    for point in points:
        if point.up or point.net in wired:
            continue
        # The strip's own device, since a row of mixed widths has strips of several heights
        owner = next(item for item in placed_rows[point.row]
                     if any(abs(item.x + x - point.x) < 1e-6 for x in item.outline.strips))
        height = owner.outline.strip_top - owner.outline.strip_bottom
        width = 2 * size["strip_half"]
        if width * height >= rule("metal1_area"):
            continue
        bottom = bottoms[point.row] + owner.outline.strip_bottom
        extra = snap_up(rule("metal1_area") / width - height)
        rect(cell, "Metal1", point.x - size["strip_half"], bottom - extra, point.x + size["strip_half"], bottom)


def _draw_implants(cell, placed_rows, bottoms):
    """One pSD and one ThickGateOx box over each row, gaps under the rules' merge width closed, then the well."""
    layout = cell.layout()
    regions = {"pSD": db.Region(), "ThickGateOx": db.Region()}
    wells, thick_p = False, False
    for placed, bottom in zip(placed_rows, bottoms):
        for name, region in regions.items():
            boxes = [db.DBox(item.x + item.outline.extents[name][0], bottom + item.outline.extents[name][1],
                             item.x + item.outline.extents[name][2], bottom + item.outline.extents[name][3])
                     for item in placed if name in item.outline.extents]
            if boxes:
                region.insert(sum(boxes[1:], boxes[0]).to_itype(layout.dbu))
        for item in placed:
            info = kit.DEVICES[item.slot.device]
            wells = wells or info["kind"] == "p"
            thick_p = thick_p or (info["kind"] == "p" and info["thick"])
    for name, space in (("pSD", "psd_space"), ("ThickGateOx", "thick_oxide_space")):
        closing = um(rule(space) / 2)
        cell.shapes(layer(layout, name)).insert(regions[name].sized(closing).sized(-closing))
    if wells:
        margin = rule("nwell_thick_activ_enclosure" if thick_p else "nwell_activ_enclosure")
        bbox = cell.bbox().to_dtype(layout.dbu)
        rect(cell, "NWell", bbox.left - margin, bbox.bottom - margin, bbox.right + margin, bbox.top + margin)


def _check_verticals(verticals):
    """Metal1 runs and via pads of two nets must keep the Metal1 space."""
    size = dimensions()
    boxes = []
    for x, low, high, net, vias in verticals:
        boxes.append((db.DBox(x - size["strip_half"], low, x + size["strip_half"], high), net))
        for y in vias:
            boxes.append((db.DBox(x - size["via_metal1"], y - size["via_metal1"], x + size["via_metal1"],
                                  y + size["via_metal1"]), net))
    space = rule("metal1_space") - 1e-6
    for index, (box, net) in enumerate(boxes):
        for other, other_net in boxes[index + 1:]:
            if net != other_net and box.enlarged(space, space).overlaps(other):
                raise LayoutError(f"Metal1 of {net} and {other_net} collide near ({box.center().x:g}, "
                                  f"{box.center().y:g}) um")


def _device(slot, rail, centre):
    terminals = (rail, rail, rail, rail) if slot.dummy else (slot.drain, slot.gate, slot.source, rail)
    params = {"w": _text(slot.w * slot.fingers), "l": _text(slot.l), "ng": slot.fingers}
    return Device(slot.name, slot.device, terminals, params, centre)
