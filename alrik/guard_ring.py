"""Closed tap ring around a drawn result: p+ around NMOS, n+ in n-well around PMOS."""

import klayout.db as db

from . import kit
from .core import ParameterError, Port, Result, contacts, rect, snap, unique_name, via1
from .devices import check_grid, check_net, check_number

TAPS = {"ptap": "n", "ntap": "p"}

# Keeps the ring's implant and well clear of the devices' implant, well and thick oxide
MIN_CLEARANCE = 0.5
IMPLANT_MARGIN = 0.1


def guard_ring(around, tap="ptap", net="VSS", clearance=1.0, width=0.4, name=None):
    """Places `around` in a new cell inside a closed ring tied to `net`, the bulk of its devices.

    Where `net` is a Metal2 port of `around` (its rail), the ring is joined to that track.
    Otherwise the ring carries the port itself on Metal1.
    """
    if tap not in TAPS:
        raise ParameterError("tap", tap, f"must be one of {', '.join(TAPS)}")
    check_net("net", net)
    if not around.devices:
        raise ParameterError("around", around.name, "holds no device, so there is nothing to guard")
    kinds = {kit.DEVICES[device.model]["kind"] for device in around.devices}
    if kinds - {TAPS[tap]}:
        raise ParameterError("tap", tap, f"{tap} rings hold {TAPS[tap]}-type devices only")
    bulks = sorted({device.terminals[3] for device in around.devices})
    if bulks != [net]:
        raise ParameterError("net", net, f"must be the bulk of the enclosed devices ({', '.join(bulks)})")
    least = kit.rule("cont_size") + 2 * kit.rule("cont_activ_enclosure")
    check_grid("width", check_number("width", width, low=least))
    check_grid("clearance", check_number("clearance", clearance, low=MIN_CLEARANCE))

    layout = around.layout
    cell = layout.create_cell(unique_name(layout, name or f"{around.name}_ring"))
    cell.insert(db.CellInstArray(around.cell.cell_index(), db.Trans()))
    inner = around.cell.bbox().to_dtype(layout.dbu)
    x0, y0 = snap(inner.left - clearance - width), snap(inner.bottom - clearance - width)
    x1, y1 = snap(inner.right + clearance + width), snap(inner.top + clearance + width)

    # Ring, implant or well
    bands = tap_ring(cell, x0, y0, x1, y1, width)
    if tap == "ptap":
        margin = IMPLANT_MARGIN
        for left, bottom, right, top in bands:
            rect(cell, "pSD", left - margin, bottom - margin, right + margin, top + margin)
    else:
        margin = kit.rule("nwell_activ_enclosure")
        rect(cell, "NWell", x0 - margin, y0 - margin, x1 + margin, y1 + margin)

    ports = list(around.ports)
    order = tuple(around.port_order)
    rail = next((port for port in around.ports if port.name == net and port.layer == "Metal2"), None)
    if rail is not None:
        box = rail.box.to_dtype(layout.dbu)
        tie_x = x0 + width / 2
        rect(cell, "Metal2", tie_x - (box.top - box.bottom) / 2, box.bottom, box.left, box.top)
        via1(cell, tie_x, (box.bottom + box.top) / 2)
    else:
        ports.append(Port(net, "Metal1", db.Box(kit.um(x0), kit.um(y0), kit.um(x1), kit.um(y0 + width))))
        order += (net,)
    return Result(layout, cell, ports, list(around.devices), order)


def tap_ring(cell, x0, y0, x1, y1, width):
    """Activ and Metal1 bands of a closed ring, outer corners in um, with contact rows. Returns the bands.

    The contact rows stop short of the corners, so that no two rows meet there.
    """
    bands = ring_bands(x0, y0, x1, y1, width)
    for band in bands:
        rect(cell, "Activ", *band)
        rect(cell, "Metal1", *band)
    keep_out = width + kit.rule("cont_space")
    half = kit.rule("cont_size") / 2
    for left, bottom, right, top in bands[:2]:
        middle = (bottom + top) / 2
        contacts(cell, x0 + keep_out, middle - half, x1 - keep_out, middle + half)
    for left, bottom, right, top in bands[2:]:
        middle = (left + right) / 2
        contacts(cell, middle - half, y0 + keep_out, middle + half, y1 - keep_out)
    return bands


def ring_bands(x0, y0, x1, y1, width):
    """Bottom, top, left and right band of a closed ring, outer corners in um."""
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
            (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
