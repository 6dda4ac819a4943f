"""Matched pair of kit MOS on a common centroid, with dummies and an optional cascode."""

import re

import klayout.db as db

from . import kit
from .core import Device, ParameterError, Port, Result, new_layout, rect, snap, unique_name, via1
from .devices import check_cascode, check_count, check_transistor
from .mirror import _arrange, sequence
from .rows import LayoutError, Slot, dimensions, draw_rows

MOST_UNITS = 32
SWAP = {"A": "B", "B": "A", "DA": "DB", "DB": "DA", "GA": "GB", "GB": "GA", "XA": "XB", "XB": "XA"}


def pair_orders(units, rows):
    """Unit order of each row, 'A' and 'B'. Every odd row is the row below with A and B exchanged."""
    half = units // rows
    base = sequence(half, half, "common_centroid")
    return [base if number % 2 == 0 else [SWAP[side] for side in base] for number in range(rows)]


def cc_pair(device, w, l, fingers=1, units=4, rows=2, cascode=False, cascode_w=None, cascode_l=None,
            name=None, layout=None):
    """Two equal sides A and B of `units` devices each, on a common centroid over `rows` rows.

    Ports GA, GB (gates), DA, DB (drains), S (the shared source, a tail) and the rail (VSS for NMOS,
    VDD for PMOS), which is the bulk and ties off the dummy at each end of every row. With cascode,
    every row carries a row of cascode devices, gates on GC, and DA and DB move onto the cascodes.

    One row (ABBA) is drawn and wired once, with the columns of side A on the left and those of B
    on the right. The row above is the same drawing turned by 180 degrees with A and B exchanged,
    so every wire of A has a partner of B of the same length, via count and neighbours.
    """
    check_transistor(device, w, l, fingers)
    units = check_count("units", units, 4, MOST_UNITS)
    rows = check_count("rows", rows, 2, 8)
    if rows % 2:
        raise ParameterError("rows", rows, "must be even, so that every row has a partner with A and B exchanged")
    if units % (2 * rows):
        raise ParameterError("units", units, f"must be a multiple of 2 x rows ({2 * rows}), so that every row is "
                             "symmetric (ABBA) and holds as many A as B units")
    cascode_w, cascode_l = check_cascode(device, w, l, fingers, cascode, cascode_w, cascode_l)

    rail = "VSS" if kit.DEVICES[device]["kind"] == "n" else "VDD"
    layout = layout or new_layout()
    cell = layout.create_cell(unique_name(layout, name or f"cc_pair_{kit.DEVICES[device]['kind']}"))
    order = pair_orders(units, rows)[0]
    lower = {"A": "XA", "B": "XB"} if cascode else {"A": "DA", "B": "DB"}
    half_rows = [_row(order, device, w, l, fingers, rail, "M", lower, {"A": "S", "B": "S"}, {"A": "GA", "B": "GB"})]
    nets = ["DA", "DB", "GA", "GB", "S"]
    if cascode:
        half_rows.append(_row(order, device, cascode_w, cascode_l, fingers, rail, "MC", {"A": "DA", "B": "DB"},
                              lower, {"A": "GC", "B": "GC"}))
        nets += ["XA", "XB", "GC"]
    sides = {net: "left" if net.endswith("A") else "right" if net.endswith("B") else "both" for net in nets}
    sides[rail] = "both"

    half = layout.create_cell(unique_name(layout, f"{cell.name}_row"))
    half_ports, half_devices = draw_rows(half, half_rows, rail, tuple(nets) + (rail,), sides=sides)
    lanes = {port.name: port.box.to_dtype(layout.dbu) for port in half_ports}
    placements = _placements(half, lanes, rows)
    for transform in placements:
        cell.insert(db.DCellInstArray(half.cell_index(), transform))

    _join_rows(cell, lanes, placements, sides)
    devices = []
    for number, transform in enumerate(placements):
        swap = SWAP if number % 2 else {}
        for device_item in half_devices:
            terminals = tuple(swap.get(net, net) for net in device_item.terminals)
            x, y = device_item.centre
            centre = transform * db.DPoint(x, y)
            label = re.sub(r"^(MC?)([AB])", lambda found: found[1] + swap.get(found[2], found[2]), device_item.name)
            devices.append(Device(f"{label}_{number}", device_item.model, terminals, device_item.params,
                                  (round(centre.x, 3), round(centre.y, 3))))
    port_order = ("GA", "GB", "DA", "DB", "S") + (("GC",) if cascode else ()) + (rail,)
    ports = [Port(port.name, port.layer, port.box) for port in half_ports if port.name in port_order]
    return Result(layout, cell, ports, devices, port_order)


def _row(order, device, w, l, fingers, rail, prefix, drains, sources, gates):
    numbered = {"A": 0, "B": 0}
    units = []
    for side in order:
        units.append([Slot(f"{prefix}{side}{numbered[side]}", device, w, l, fingers, source=sources[side],
                           drain=drains[side], gate=gates[side])])
        numbered[side] += 1
    return _arrange(units, device, w, l, fingers, rail, f"{prefix}D")


def _placements(half, lanes, rows):
    """Transformations of the row drawing, upright and turned in turn.

    The turned copy maps the column of each B net onto the column of its A partner, which needs the
    drawing to be symmetric in its columns; anything else is a fault of the placer.
    """
    dbu = half.layout().dbu
    half_width = dimensions()["lane_width"] / 2
    axis = lanes["DA"].left + half_width + lanes["DB"].right - half_width
    gates = lanes["GA"].left + half_width + lanes["GB"].right - half_width
    if abs(axis - gates) > dbu / 2:
        raise LayoutError(f"the columns of the pair are not symmetric ({axis:g} against {gates:g} um)")
    wiring = db.Region()
    for name in ("Metal1", "Metal2", "GatPoly", "Activ"):
        wiring += db.Region(half.begin_shapes_rec(kit.layer(half.layout(), name)))
    box = wiring.bbox().to_dtype(dbu)
    gap = dimensions()["lane_pitch"]
    turned_y = snap(2 * box.top + gap)
    period = snap(2 * (box.top - box.bottom) + 2 * gap)
    placements = []
    for number in range(rows):
        shift = (number // 2) * period
        if number % 2:
            placements.append(db.DCplxTrans(1.0, 180.0, False, db.DVector(snap(axis), turned_y + shift)))
        else:
            placements.append(db.DCplxTrans(1.0, 0.0, False, db.DVector(0.0, shift)))
    return placements


def _join_rows(cell, lanes, placements, sides):
    """A Metal1 column for every net from its lane in the lowest row to its lane in the highest."""
    half_width = dimensions()["lane_width"] / 2
    strip = dimensions()["strip_half"]
    for net, side in sides.items():
        xs = {"left": lanes[net].left + half_width, "right": lanes[net].right - half_width}
        for column_side in ("left", "right") if side == "both" else (side,):
            x = xs[column_side]
            ys = []
            for number, transform in enumerate(placements):
                own = SWAP.get(net, net) if number % 2 else net
                box = lanes[own]
                end = {"left": box.left + half_width, "right": box.right - half_width}
                own_side = column_side if side == "both" else sides[own]
                if number % 2 and side == "both":
                    own_side = "right" if column_side == "left" else "left"
                point = transform * db.DPoint(end[own_side], box.center().y)
                if abs(point.x - x) > 1e-3:
                    raise LayoutError(f"the column of {net} misses its lane in row {number}")
                ys.append(point.y)
            rect(cell, "Metal1", x - strip, min(ys), x + strip, max(ys))
            for y in ys:
                via1(cell, x, y)
