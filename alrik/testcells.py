"""Test cells of the primitives, as listed in signoff/primitives.toml."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import (assemble, cap_array, cc_pair, guard_ring, isolated_nmos, kit, mirror, new_layout, sc_switch, shielded_route,
               transistor)
from .core import Port, rect, snap, snap_up, via1, via_stack
from .kit import rule, um
from .mim import mim
from .shielded_route import least_shield_width, least_space, least_via_pitch, least_width, plane_metals, wire

# Sizes in um; the benches and doc/primitives.rst give the reasons
MIRROR_N = dict(device="sg13_lv_nmos", w=2.5, l=10.0, ratio=(2, 2), series=3, rows=2, placement="common_centroid",
                cascode=True, cascode_w=0.25, cascode_l=10.0)
MIRROR_P = dict(device="sg13_lv_pmos", w=2.5, l=10.0, ratio=(2, 2), placement="common_centroid")
MIRROR_HVN = dict(device="sg13_hv_nmos", w=9.0, l=10.0, ratio=(2, 2), series=2, rows=2, placement="common_centroid")
MIRROR_HVP = dict(device="sg13_hv_pmos", w=10.0, l=7.0, ratio=(2, 2), rows=2, placement="common_centroid")
# The unit of xo_iref's CSC, 270 fF of area and perimeter term
CAP_ARRAY = dict(counts=(1, 8), w=13.36, l=13.36, names=("C1", "C8"))
# Least unit the kit's PCell draws clean, in three rings
CAP_ARRAY_SMALL = dict(counts=(1, 8, 16), w=2.4, l=2.4)


# The slicer's crossing pair on XI and XO
CC_PAIR = dict(device="sg13_lv_pmos", w=2.0, l=2.0, units=4, rows=2)


def mirror_n():
    return guard_ring(mirror(name="mirror_n_core", **MIRROR_N), tap="ptap", net="VSS", name="mirror_n")


def mirror_p():
    return guard_ring(mirror(name="mirror_p_core", **MIRROR_P), tap="ntap", net="VDD", name="mirror_p")


def mirror_hvn():
    return guard_ring(mirror(name="mirror_hvn_core", **MIRROR_HVN), tap="ptap", net="VSS", name="mirror_hvn")


def mirror_hvp():
    return guard_ring(mirror(name="mirror_hvp_core", **MIRROR_HVP), tap="ntap", net="VDD", name="mirror_hvp")


def cc_pair_cell():
    return guard_ring(cc_pair(name="cc_pair_core", **CC_PAIR), tap="ntap", net="VDD", name="cc_pair")


def cap_array_cell():
    return cap_array(name="cap_array", **CAP_ARRAY)


def cap_array_small():
    return cap_array(name="cap_array_small", **CAP_ARRAY_SMALL)


# Sizes and options the four mirrors above leave out, kept clean in DRC and LVS
VARIANTS = {
    "mirror_n_fingers": (dict(device="sg13_lv_nmos", w=0.15, l=0.13, fingers=4, ratio=(1, 4)), "ptap", "VSS"),
    "mirror_p_cascode": (dict(device="sg13_lv_pmos", w=1.0, l=0.5, fingers=2, ratio=(2, 2),
                              placement="common_centroid", cascode=True), "ntap", "VDD"),
    "mirror_n_series": (dict(device="sg13_lv_nmos", w=0.3, l=0.13, ratio=(1, 1), series=2, cascode=True,
                             cascode_w=0.15), "ptap", "VSS"),
    "mirror_p_narrow": (dict(device="sg13_lv_pmos", w=0.15, l=0.13, fingers=3, ratio=(3, 1)), "ntap", "VDD"),
    "mirror_hvn_small": (dict(device="sg13_hv_nmos", w=0.3, l=0.45, fingers=2, ratio=(2, 2), series=2, rows=2,
                              placement="common_centroid"), "ptap", "VSS"),
    "mirror_hvp_small": (dict(device="sg13_hv_pmos", w=0.3, l=0.4, fingers=3, ratio=(1, 2)), "ntap", "VDD"),
}


PAIR_VARIANTS = {
    "cc_pair_n_cascode": (dict(device="sg13_lv_nmos", w=1.0, l=0.5, units=4, cascode=True, cascode_w=0.5), "ptap",
                          "VSS"),
    "cc_pair_hvp": (dict(device="sg13_hv_pmos", w=0.6, l=1.0, fingers=2, units=8, rows=2), "ntap", "VDD"),
    "cc_pair_hvn_rows": (dict(device="sg13_hv_nmos", w=1.0, l=1.0, units=8, rows=4), "ptap", "VSS"),
}


def variant(name):
    if name in PAIR_VARIANTS:
        settings, tap, net = PAIR_VARIANTS[name]
        return guard_ring(cc_pair(name=f"{name}_core", **settings), tap=tap, net=net, name=name)
    settings, tap, net = VARIANTS[name]
    return guard_ring(mirror(name=f"{name}_core", **settings), tap=tap, net=net, name=name)


# One device of each family, each in its own ring. The two ptap rings are strapped in Metal1,
# because both tap the substrate and so are one net. The two n-wells are separate nets, so the hv
# one has a port of its own.
RING_DEVICES = [("sg13_lv_nmos", "ptap", "VSS", "N", {}), ("sg13_hv_nmos", "ptap", "VSS", "HN", {}),
                ("sg13_lv_pmos", "ntap", "VDD", "P", {}), ("sg13_hv_pmos", "ntap", "VDD", "HP", {"VDD": "VDDH"})]
RING_GAP = 2.0
RING_WIDTH = 0.4


def ring():
    layout = new_layout()
    parts, x, straps = [], 0.0, []
    for device, tap, net, suffix, renamed in RING_DEVICES:
        core = transistor(device, w=1.0, l=1.0, name=f"ring_{device.split('_', 1)[1]}", layout=layout)
        inner = guard_ring(core, tap=tap, net=net, width=RING_WIDTH, name=f"ring_{suffix.lower()}")
        box = inner.cell.bbox().to_dtype(layout.dbu)
        parts.append((inner, x - box.left, 0.0, {"D": f"D{suffix}", "G": f"G{suffix}", **renamed}))
        if tap == "ptap":
            straps.append((x, x + box.width(), box.bottom))
        x += box.width() + RING_GAP
    result = assemble("ring", parts, layout)
    for (_, right, bottom), (left, _, _) in zip(straps, straps[1:]):
        rect(result.cell, "Metal1", right - RING_WIDTH, bottom, left + RING_WIDTH, bottom + RING_WIDTH)
    return result


# One lv and one hv NMOS, each in a tub of its own. Both bodies and both n-well rings are nets of
# their own, and the two substrate rings are strapped in Metal1 because both tap the substrate.
ISOLATED = [("sg13_lv_nmos", dict(w=1.0, l=0.5), "N"), ("sg13_hv_nmos", dict(w=1.0, l=1.0), "HN")]


def isolated():
    layout = new_layout()
    parts, x, bands = [], 0.0, []
    for device, sizes, suffix in ISOLATED:
        tub = isolated_nmos(device, **sizes, width=RING_WIDTH, name=f"isolated_{suffix.lower()}", layout=layout)
        band = tub.port("VSS").box.to_dtype(layout.dbu)
        nets = {"D": f"D{suffix}", "G": f"G{suffix}", "S": f"S{suffix}", "VB": f"B{suffix}", "VNW": f"W{suffix}"}
        parts.append((tub, x - band.left, -band.bottom, nets))
        bands.append((x, x + band.width()))
        x += band.width() + RING_GAP
    result = assemble("isolated_nmos", parts, layout)
    for (_, right), (left, _) in zip(bands, bands[1:]):
        rect(result.cell, "Metal1", right - RING_WIDTH, 0.0, left + RING_WIDTH, RING_WIDTH)
    return result


# About 100 um of Metal3 victim with two bends, planes on Metal2 and Metal4. The aggressor runs
# 40 um along the last segment at the least space outside the shield, far from the cap and its lead.
ROUTE = dict(points=[(0.0, 0.0), (30.0, 0.0), (30.0, 20.0), (80.0, 20.0)], metal="Metal3", width=0.3, shield_width=0.6,
             via_pitch=5.0, net="VIC", shield_net="SHIELD")
AGGRESSOR = (35.0, 75.0, 0.3)
# 100 fF at the kit's 1.5 fF/um2
CAP_SIDE = 8.165


def capped_route(name, layout, settings, cap_side, lead, shielded=True):
    """A route with a cap_cmim at its first point, the top plate on the route and the bottom plate on the shield.

    The top plate's via stack sits `lead` um before the first point and the route's metal runs
    straight to it. The bottom plate goes round below the cap to the plane below the route (above
    it on Metal1). Without shields the route is a plain wire and the bottom plate carries the
    shield net's port alone.
    """
    route = shielded_route(name=f"{name}_route", layout=layout, **settings)
    cap = mim(cap_side, cap_side, name=f"{name}_cap", layout=layout)
    net, shield_net, metal = route.port_order[0], route.port_order[1], settings["metal"]
    top = cap.port("TOP").box.to_dtype(layout.dbu)
    bottom = cap.port("BOTTOM").box.to_dtype(layout.dbu)
    cap_x, cap_y = -lead - top.center().x, -top.center().y
    plates = (cap, cap_x, cap_y, {"TOP": net, "BOTTOM": shield_net})
    result = assemble(name, [(route, 0.0, 0.0, {}), plates] if shielded else [plates], layout)
    cell, width = result.cell, route.port(net).box.to_dtype(layout.dbu).width()
    band = route.cell.dbbox()

    # Route, and its lead from the top plate
    if not shielded:
        wire(cell, metal, settings["points"], width)
    rect(cell, metal, top.left + cap_x, -width / 2, 0.0, width / 2)
    if metal == "Metal1":
        via1(cell, -lead, 0.0)

    # Bottom plate round below the cap to a plane
    if shielded:
        below, above = plane_metals(metal)
        plane, strap = below or above, 0.3
        x = bottom.center().x + cap_x
        low = cap.cell.dbbox().bottom + cap_y - 1.5
        rect(cell, plane, x - strap / 2, low, x + strap / 2, 0.0)
        rect(cell, plane, x - strap / 2, low, 0.5 + strap, low + strap)
        rect(cell, plane, 0.5, low, 0.5 + strap, band.bottom + strap)
    return result


def route_cell(name, shielded):
    """The victim with its 100 fF cap and the aggressor, with or without shields.

    The cap's bottom plate is on SHIELD, so everything the victim sees apart from the aggressor is
    on the one quiet net, and the plate's own capacitance to the substrate stays off the victim.
    """
    layout = new_layout()
    result = capped_route(name, layout, ROUTE, CAP_SIDE, 2.0, shielded)
    band = layout.cell(f"{name}_route").dbbox()

    # Aggressor beside the last segment's outer shield
    start, stop, aggressor_width = AGGRESSOR
    low = band.top + least_space("Metal3", max(aggressor_width, ROUTE["shield_width"]))
    box = rect(result.cell, "Metal3", start, low, stop, low + aggressor_width)
    result.ports.append(Port("AGG", "Metal3", db.Box(box.left, box.bottom, box.left + um(aggressor_width), box.top)))
    result.port_order += ("AGG",)
    return result


# The least sizes on the metals that the test cell leaves out, each route with a small cap so that
# LVS has a device on every net pair. A cap of 2.5 um keeps its TopMetal1 plate over the 1.64 um
# TM1.a width, and the lead is longer than the test cell's to keep the cap's TopMetal1 tab 1.64 um
# from a TopMetal1 plane.
ROUTE_METALS = [("Metal1", "R1", "S1"), ("Metal5", "R5", "S5"), ("TopMetal1", "RT", "ST")]


def shielded_route_metals():
    layout = new_layout()
    parts = []
    for index, (metal, net, shield_net) in enumerate(ROUTE_METALS):
        settings = dict(points=[(0.0, 0.0), (20.0, 0.0), (20.0, 10.0), (40.0, 10.0)], metal=metal,
                        width=least_width(metal), shield_width=least_shield_width(metal),
                        via_pitch=least_via_pitch(metal), net=net, shield_net=shield_net)
        part = capped_route(f"shielded_route_{metal.lower()}", layout, settings, 2.5, 3.0)
        parts.append((part, 0.0, 30.0 * index, {}))
    return assemble("shielded_route_metals", parts, layout)


# The VCAP switch of xo_iref on a 100 fF hold capacitor. hv, because a minimum lv NMOS switch
# leaks 250 pA off 0.18 V at ff and 85 C, and two fingers of the hv minimum width so that each
# dummy is one such finger. 8.12 um x 8.12 um of cap_cmim is 98.9 fF of area and 1.3 fF of edge.
SC_SWITCH = dict(device="sg13_hv_nmos", w=0.3, l=0.45, fingers=2)
HOLD_SIDE = 8.12
HOLD_GAP = 2.0

# Switch options the test cell leaves out, kept clean in DRC and LVS
SWITCH_VARIANTS = {
    "sc_switch_tgate": dict(device="sg13_hv_nmos", w=0.3, l=0.45, fingers=2, transmission=True, pmos_l=0.4),
    "sc_switch_series": dict(device="sg13_lv_nmos", w=0.3, l=0.13, series=2),
}


def sc_switch_cell(name="sc_switch"):
    """The switch above its hold capacitor. Ports IN, HOLD, CLK, VDD, VSS."""
    layout = new_layout()
    switch = sc_switch(name=f"{name}_core", layout=layout, **SC_SWITCH)
    hold = mim(HOLD_SIDE, HOLD_SIDE, name=f"{name}_hold", layout=layout)
    dbu = layout.dbu
    out = switch.port("OUT").box.to_dtype(dbu)
    top = hold.port("TOP").box.to_dtype(dbu)
    bottom = hold.port("BOTTOM").box.to_dtype(dbu)
    frame = switch.cell.bbox().to_dtype(dbu)
    half = (out.top - out.bottom) / 2

    # The Via2 pad, grown along the lane to the Metal2 area rule, ends with the OUT lane
    x = snap(out.right - snap_up(rule("metal2_area") / (out.top - out.bottom) / 2))
    dx = snap(x - top.center().x)
    dy = snap(frame.bottom - HOLD_GAP - hold.cell.bbox().to_dtype(dbu).top)
    result = assemble(name, [(switch, 0.0, 0.0, {"OUT": "HOLD"}), (hold, dx, dy, {"TOP": "HOLD", "BOTTOM": "VSS"})],
                      layout)

    # HOLD from the OUT lane straight down in Metal3, over the lanes below it, to the top plate's stack
    y = snap((out.bottom + out.top) / 2)
    via_stack(result.cell, x, y, "Metal2", "Metal3")
    width = rule("Mn_a")
    rect(result.cell, "Metal3", x - width / 2, snap((top.bottom + top.top) / 2 + dy), x + width / 2, y)

    # VSS from the bottom plate's pad along the gap to the NMOS ring's lower band
    ring = _nmos_ring_band(switch)
    x, y = snap(bottom.center().x + dx), snap(frame.bottom - HOLD_GAP / 2)
    tie_x = snap(ring[0] + ring[3] - ring[1])
    rect(result.cell, "Metal2", x - half, bottom.bottom + dy, x + half, y + half)
    rect(result.cell, "Metal2", x - half, y - half, tie_x + half, y + half)
    rect(result.cell, "Metal2", tie_x - half, y - half, tie_x + half, (ring[1] + ring[3]) / 2)
    via1(result.cell, tie_x, (ring[1] + ring[3]) / 2)
    return result


def _nmos_ring_band(switch):
    """(left, bottom, right, top) of the lower band of the switch's ptap ring, in um."""
    dbu = switch.layout.dbu
    for instance in switch.cell.each_inst():
        if instance.cell.name.endswith("_nring"):
            bands = [shape.dbox.transformed(instance.dcplx_trans)
                     for shape in instance.cell.shapes(switch.layout.layer(*kit.LAYERS["Metal1"])).each()]
            band = min(bands, key=lambda box: (box.bottom, -box.width()))
            return (band.left, band.bottom, band.right, band.top)
    raise KeyError(f"{switch.name} has no NMOS ring")


CELLS = {"mirror_n": mirror_n, "mirror_p": mirror_p, "mirror_hvn": mirror_hvn, "mirror_hvp": mirror_hvp, "ring": ring,
         "cc_pair": cc_pair_cell, "isolated_nmos": isolated, "cap_array": cap_array_cell, "sc_switch": sc_switch_cell,
         "shielded_route": lambda: route_cell("shielded_route", True)}
CELLS.update({name: (lambda name=name: variant(name)) for name in list(VARIANTS) + list(PAIR_VARIANTS)})
CELLS["cap_array_small"] = cap_array_small
CELLS.update({name: (lambda name=name: sc_switch(name=name, **SWITCH_VARIANTS[name])) for name in SWITCH_VARIANTS})
CELLS.update({"shielded_route_bare": lambda: route_cell("shielded_route_bare", False),
              "shielded_route_metals": shielded_route_metals})

# Cells with no MOS, which the rings check has nothing to judge in
WITHOUT_MOS = ("cap_array", "cap_array_small", "shielded_route", "shielded_route_bare", "shielded_route_metals")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alrik.testcells")
    parser.add_argument("build", type=Path, help="build folder; writes gds/CELL.gds and netlist/CELL.spice")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"no test cell {', '.join(unknown)}; the cells are {', '.join(CELLS)}")
    for name in args.cells:
        result = CELLS[name]()
        result.write_gds(args.build / "gds" / f"{name}.gds")
        result.write_spice(args.build / "netlist" / f"{name}.spice")
        print(f"{name}: {len(result.devices)} devices, ports {' '.join(result.port_order)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
