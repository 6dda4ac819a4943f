"""Rows of kit transistors, wired over Metal2 tracks."""

import dataclasses

import klayout.db as db

from . import kit
from .core import Device, Port, contacts, label, rect, snap, via1
from .kit import layer, rule, um

TRACK_WIDTH = 0.3
TRACK_PITCH = 0.7
SLOT_GAP = 0.6
JUMPER_WIDTH = 0.3


@dataclasses.dataclass
class Slot:
    """One kit device. A dummy has every terminal on `rail`."""

    name: str
    device: str
    w: float
    l: float
    fingers: int
    source: str = ""
    drain: str = ""
    gate: str = ""
    dummy: bool = False


def _text(value):
    return f"{snap(value, 0.001):g}u"


def pcell(layout, slot, cache):
    key = (slot.device, slot.w, slot.l, slot.fingers)
    if key not in cache:
        library = kit.pcell_library()
        params = {"w": _text(slot.w * slot.fingers), "l": _text(slot.l), "ng": str(slot.fingers)}
        cache[key] = layout.create_cell(kit.DEVICES[slot.device]["pcell"], library.name(), params)
    return cache[key]


def _boxes(cell, name):
    found = []
    for shape in cell.shapes(layer(cell.layout(), name)).each():
        if shape.is_box():
            found.append(shape.box)
    return found


def draw_rows(cell, rows, rail, port_names):
    """Draws rows bottom to top and wires them. Returns (ports, devices).

    Each row has its source and drain tracks below it and its gate track above. A net on
    more than one track is joined by a Metal1 jumper left of every row.
    """
    layout = cell.layout()
    dbu = layout.dbu
    cont = rule("cont_size") / 2
    poly_pad = cont + rule("cont_poly_enclosure")
    metal_pad = cont + rule("metal1_cont_endcap")
    strip_half = rule("metal1_width") / 2
    cache = {}
    tracks = []  # (net, y)
    pending = []  # (x, net, y from, y of track) strips and gate stems still to reach their track
    devices = []
    extents = []
    y = 0.0

    for row in rows:
        sd_nets = []
        for slot in row:
            for net in (rail,) if slot.dummy else (slot.source, slot.drain):
                if net not in sd_nets:
                    sd_nets.append(net)
        sd_tracks = {}
        for net in sd_nets:
            sd_tracks[net] = y
            tracks.append((net, y))
            y += TRACK_PITCH
        activ_bottom = snap(y + rule("poly_endcap") + 0.5)

        x = 0.0
        gate_stems = []
        row_top = activ_bottom
        for slot in row:
            device_cell = pcell(layout, slot, cache)
            activ = _boxes(device_cell, "Activ")
            left = min(box.left for box in activ) * dbu
            cell.insert(db.CellInstArray(device_cell.cell_index(), db.Trans(um(x - left), um(activ_bottom))))
            width = max(box.right for box in activ) * dbu - left
            offset = x - left

            strips = sorted(_boxes(device_cell, "Metal1"), key=lambda box: box.left)
            strips = [box for i, box in enumerate(strips) if i == 0 or box.left != strips[i - 1].left]
            for index, strip in enumerate(strips):
                net = rail if slot.dummy else (slot.source if index % 2 == 0 else slot.drain)
                centre = offset + strip.center().x * dbu
                pending.append((centre, net, activ_bottom + strip.bottom * dbu, sd_tracks[net]))

            gates = sorted(_boxes(device_cell, "GatPoly"), key=lambda box: box.left)
            gates = [box for i, box in enumerate(gates) if i == 0 or box.left != gates[i - 1].left]
            pad_y = activ_bottom + max(gate.top for gate in gates) * dbu + 0.3
            for gate in gates:
                centre = offset + gate.center().x * dbu
                half = max(gate.width() * dbu / 2, poly_pad)
                rect(cell, "GatPoly", offset + gate.left * dbu, activ_bottom + gate.top * dbu - 0.01,
                     offset + gate.right * dbu, pad_y + poly_pad)
                rect(cell, "GatPoly", centre - half, pad_y - poly_pad, centre + half, pad_y + poly_pad)
                contacts(cell, centre - cont, pad_y - cont, centre + cont, pad_y + cont)
                rect(cell, "Metal1", centre - metal_pad, pad_y - metal_pad, centre + metal_pad, pad_y + metal_pad)
                if not slot.dummy:
                    gate_stems.append((centre, slot.gate, pad_y))
            if slot.dummy:
                # Strips and gate pads of a dummy are joined above its active area.
                for strip in strips:
                    centre = offset + strip.center().x * dbu
                    rect(cell, "Metal1", centre - strip_half, activ_bottom + strip.top * dbu - 0.01, centre + strip_half,
                         pad_y)
                rect(cell, "Metal1", offset + strips[0].left * dbu, pad_y - metal_pad, offset + strips[-1].right * dbu,
                     pad_y + metal_pad)

            if kit.DEVICES[slot.device]["kind"] == "p":
                implant = db.Region(device_cell.begin_shapes_rec(layer(layout, "pSD"))).bbox()
                extents.append((activ_bottom, offset + implant.left * dbu, activ_bottom + implant.bottom * dbu,
                                offset + implant.right * dbu, activ_bottom + implant.top * dbu))
            row_top = max(row_top, pad_y + poly_pad)
            devices.append(_device(slot, rail))
            x += width + SLOT_GAP

        gate_y = row_top + 0.6
        for net in dict.fromkeys(net for _, net, _ in gate_stems):
            tracks.append((net, gate_y))
            for centre, stem_net, pad_y in gate_stems:
                if stem_net == net:
                    pending.append((centre, net, pad_y, gate_y))
            gate_y += TRACK_PITCH
        y = gate_y + TRACK_PITCH

    # Strips and stems
    right = 0.0
    for centre, net, start, track_y in pending:
        low, high = sorted((start, track_y))
        rect(cell, "Metal1", centre - strip_half, low, centre + strip_half, high)
        via1(cell, centre, track_y)
        right = max(right, centre + 0.5)

    # Jumpers, then tracks
    joined = {}
    for net, track_y in tracks:
        joined.setdefault(net, []).append(track_y)
    left = -1.0
    for net, ys in joined.items():
        if len(ys) > 1:
            rect(cell, "Metal1", left - JUMPER_WIDTH / 2, min(ys) - 0.15, left + JUMPER_WIDTH / 2, max(ys) + 0.15)
            for track_y in ys:
                via1(cell, left, track_y)
            left -= TRACK_PITCH
    track_left = left + TRACK_PITCH - 0.5 if left < -1.0 else -0.5
    ports = []
    for net, track_y in tracks:
        box = rect(cell, "Metal2", track_left, track_y - TRACK_WIDTH / 2, right, track_y + TRACK_WIDTH / 2)
        if net in port_names and all(port.name != net for port in ports):
            ports.append(Port(net, "Metal2", box))

    # One implant box over each p row, so that no notch is left between devices, then the well
    for row_bottom in sorted({extent[0] for extent in extents}):
        boxes = [extent[1:] for extent in extents if extent[0] == row_bottom]
        rect(cell, "pSD", min(box[0] for box in boxes), min(box[1] for box in boxes),
             max(box[2] for box in boxes), max(box[3] for box in boxes))
    if extents:
        bbox = cell.bbox()
        rect(cell, "NWell", bbox.left * dbu - 0.31, bbox.bottom * dbu - 0.31, bbox.right * dbu + 0.31, bbox.top * dbu + 0.31)
    return ports, devices


def _device(slot, rail):
    terminals = (rail, rail, rail, rail) if slot.dummy else (slot.drain, slot.gate, slot.source, rail)
    params = {"w": _text(slot.w * slot.fingers), "l": _text(slot.l), "ng": slot.fingers}
    return Device(slot.name, slot.device, terminals, params)


def place_labels(cell, ports):
    for port in ports:
        label(cell, port.name, port.layer, port.box)
