"""NMOS in a p-well isolated from the substrate by nBuLay and an n-well ring."""

import klayout.db as db

from . import kit
from .core import ParameterError, Port, Result, box, new_layout, rect, snap, snap_up, unique_name
from .devices import check_device, check_grid, check_net, check_number, check_transistor
from .guard_ring import IMPLANT_MARGIN, MIN_CLEARANCE, guard_ring, ring_bands, tap_ring
from .rows import Slot, draw_rows

TERMINALS = ("D", "G", "S")

# Well ring width and nBuLay inset from its outer edge, as the kit's isolbox PCell draws them
WELL_WIDTH = 1.05
BURIED_INSET = 0.4


def isolated_nmos(device, w, l, fingers=1, body="VB", ring="VNW", substrate="VSS", clearance=1.0, width=0.4,
                  name=None, layout=None):
    """One NMOS whose body is a p-well of its own, cut off from the substrate by nBuLay below and an n-well ring.

    From the inside out: the device (ports D, G and S on Metal2), a p+ ring on `body`, the n-well ring
    on `ring` with an n+ tap, and a p+ ring on `substrate`. The three rings carry their ports on Metal1.
    The n-well ring must sit at or above both the body and the substrate, so that neither junction of
    the tub is forward biased.
    """
    check_nets(body=body, ring=ring, substrate=substrate)
    if device in kit.DEVICES and kit.DEVICES[device]["kind"] == "p":
        raise ParameterError("device", device, "is a PMOS, and only an NMOS sits in a p-well isolated by nBuLay")
    check_device(device, kinds=("n",))
    check_transistor(device, w, l, fingers)
    least = kit.rule("cont_size") + 2 * kit.rule("cont_activ_enclosure")
    check_grid("width", check_number("width", width, low=least))
    check_grid("clearance", check_number("clearance", clearance, low=MIN_CLEARANCE))

    layout = layout or new_layout()
    name = unique_name(layout, name or f"isolated_{kit.DEVICES[device]['prefix']}")
    core = layout.create_cell(unique_name(layout, f"{name}_core"))
    rows = [[Slot("M0", device, w, l, fingers, source="S", drain="D", gate="G")]]
    # The row's rail is the body, so the device's bulk terminal is written as the body net
    ports, devices = draw_rows(core, rows, body, TERMINALS)
    inner = guard_ring(Result(layout, core, ports, devices, TERMINALS), tap="ptap", net=body, clearance=clearance,
                       width=width, name=f"{name}_body")

    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(inner.cell.cell_index(), db.Trans()))
    tap = db.Region(inner.cell.begin_shapes_rec(kit.layer(layout, "Activ"))).bbox().to_dtype(layout.dbu)

    # n-well ring, with nBuLay under the whole tub
    gap = snap_up(max(kit.rule("nmosi_c"), kit.rule("nmosi_b") - (WELL_WIDTH - BURIED_INSET)))
    well = (snap(tap.left - gap - WELL_WIDTH), snap(tap.bottom - gap - WELL_WIDTH),
            snap(tap.right + gap + WELL_WIDTH), snap(tap.top + gap + WELL_WIDTH))
    for band in ring_bands(*well, WELL_WIDTH):
        rect(cell, "NWell", *band)
    rect(cell, "nBuLay", well[0] + BURIED_INSET, well[1] + BURIED_INSET, well[2] - BURIED_INSET, well[3] - BURIED_INSET)
    margin = kit.rule("NW_e")
    ntap = (well[0] + margin, well[1] + margin, well[2] - margin, well[3] - margin)
    tap_ring(cell, *ntap, WELL_WIDTH - 2 * margin)

    # Substrate ring
    space = snap_up(max(kit.rule("NW_f"), kit.rule("NBL_f") - BURIED_INSET))
    outer = (well[0] - space - width, well[1] - space - width, well[2] + space + width, well[3] + space + width)
    for left, bottom, right, top in tap_ring(cell, *outer, width):
        rect(cell, "pSD", left - IMPLANT_MARGIN, bottom - IMPLANT_MARGIN, right + IMPLANT_MARGIN, top + IMPLANT_MARGIN)

    ports = list(inner.ports)
    ports.append(Port(ring, "Metal1", box((ntap[0], ntap[1], ntap[2], ntap[1] + WELL_WIDTH - 2 * margin))))
    ports.append(Port(substrate, "Metal1", box((outer[0], outer[1], outer[2], outer[1] + width))))
    return Result(layout, cell, ports, list(inner.devices), (*TERMINALS, body, ring, substrate))


def check_nets(**nets):
    """Plain net names, apart from each other and from the device's own ports."""
    seen = {terminal: terminal for terminal in TERMINALS}
    for parameter, net in nets.items():
        check_net(parameter, net)
        # SPICE and netgen fold case
        other = seen.get(net.upper())
        if other is not None:
            raise ParameterError(parameter, net, f"must differ from {other}, because each net of the tub is its own")
        seen[net.upper()] = f"{parameter} ({net})"
    return nets

