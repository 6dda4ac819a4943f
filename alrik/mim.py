"""One cap_cmim capacitor with both plates brought down to Metal2."""

from functools import lru_cache

import klayout.db as db

from . import kit
from .core import Device, ParameterError, Port, Result, box, new_layout, rect, snap, snap_up, unique_name, via_stack
from .devices import check_grid, check_number

MODEL = "cap_cmim"


def mim_limits():
    """(least side in um, largest capacitance in F, capacitance per um2 in F) from the kit's PCell table."""
    params = kit.tech_params()
    return kit.rule("Mim_a"), kit.si(params["cmim_maxC"]), kit.si(params["cmim_caspec"]) * 1e-12


def check_plate(name, value):
    least, largest, per_area = mim_limits()
    check_grid(name, check_number(name, value, low=least))
    return value


def check_unit(w, l):
    """Sides, area and capacitance of one cap_cmim (MIM.a, MIM.f and the PCell's largest value)."""
    check_plate("w", w)
    check_plate("l", l)
    least, largest, per_area = mim_limits()
    least_area = kit.rule("mim_least_area")
    if w * l < least_area - 1e-9:
        raise ParameterError("l", l, f"w x l = {w * l:g} um2 is under the kit's least MIM area of {least_area:g} um2")
    if w * l * per_area > largest:
        raise ParameterError("w", w, f"w x l = {w * l:g} um2 is over the kit's largest cap_cmim of {largest * 1e12:g} pF")

    # The PCell sizes its TopMetal1 plate by its Vmim array, which is under TM1.a for sides below 2.4 um
    plate_w, plate_l = top_plate(w, l)
    least_plate = kit.rule("topmetal1_width")
    for parameter, value, plate in (("w", w, plate_w), ("l", l, plate_l)):
        if plate < least_plate - 1e-9:
            raise ParameterError(parameter, value, f"the kit's cmim PCell draws a TopMetal1 plate of {plate:g} um at "
                                 f"this size, under TM1.a ({least_plate:g} um)")


@lru_cache(maxsize=None)
def top_plate(w, l):
    """Width and height in um of the TopMetal1 plate that the kit's PCell draws for w x l."""
    layout = new_layout()
    _, boxes = cmim(layout, w, l)
    return round(boxes["TopMetal1"].width(), 6), round(boxes["TopMetal1"].height(), 6)


def cmim(layout, w, l):
    """The kit's cmim PCell of w x l um and the boxes of its MIM, Metal5 and TopMetal1 in um."""
    params = {"w": f"{w:g}u", "l": f"{l:g}u"}
    pcell = layout.create_cell("cmim", kit.pcell_library().name(), params)
    boxes = {name: db.Region(pcell.begin_shapes_rec(kit.layer(layout, name))).bbox().to_dtype(layout.dbu)
             for name in ("MIM", "Metal5", "TopMetal1")}
    return pcell, boxes


def mim(w, l, name=None, layout=None):
    """A w x l um cap_cmim. Ports TOP (the TopMetal1 plate) and BOTTOM (the Metal5 plate), both on Metal2.

    The bottom plate carries the plate's parasitic capacitance to the substrate, so it is the side
    to tie to a low-impedance node. BOTTOM is brought down on the left and TOP on the right.
    """
    check_unit(w, l)

    layout = layout or new_layout()
    cell = layout.create_cell(unique_name(layout, name or "mim"))
    pcell, boxes = cmim(layout, w, l)
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    plate, top = boxes["Metal5"], boxes["TopMetal1"]
    middle = snap((plate.bottom + plate.top) / 2)

    # Bottom plate: a Metal5 tab on the left, stacked down
    reach = snap_up(kit.rule("topmetal1_width"))
    rect(cell, "Metal5", plate.left - reach, middle - reach / 2, plate.left, middle + reach / 2)
    bottom_pads = via_stack(cell, plate.left - reach / 2, middle, "Metal2", "Metal5")

    # Top plate: a TopMetal1 tab to a Metal5 island clear of the bottom plate
    gap = snap_up(max(kit.rule("Mn_b"), kit.rule("topmetal1_space")))
    island = plate.right + gap + reach / 2
    rect(cell, "TopMetal1", top.right, middle - reach / 2, island + reach / 2, middle + reach / 2)
    top_pads = via_stack(cell, island, middle, "Metal2", "TopMetal1")
    if top_pads["Metal5"][0] < plate.right + kit.rule("Mn_b"):
        raise ParameterError("w", w, "the top plate's Metal5 island would touch the bottom plate")

    ports = [Port("TOP", "Metal2", box(top_pads["Metal2"])), Port("BOTTOM", "Metal2", box(bottom_pads["Metal2"]))]
    device = Device("C0", MODEL, ("TOP", "BOTTOM"), {"w": f"{w:g}u", "l": f"{l:g}u"}, (w / 2, l / 2))
    return Result(layout, cell, ports, [device], ("TOP", "BOTTOM"))


def capacitance(w, l):
    """Nominal capacitance of a w x l um cap_cmim in F, area term only."""
    return w * l * mim_limits()[2]

