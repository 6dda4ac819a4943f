"""Test cells of the primitives, as listed in signoff/primitives.toml."""

import argparse
import sys
from pathlib import Path

from . import assemble, guard_ring, kit, mirror, new_layout, sc_switch, transistor
from .core import rect, snap, snap_up, via1, via_stack
from .kit import rule
from .mim import mim

# Sizes in um; the benches and doc/primitives.rst give the reasons
MIRROR_N = dict(device="sg13_lv_nmos", w=2.5, l=10.0, ratio=(2, 2), series=3, rows=2, placement="common_centroid",
                cascode=True, cascode_w=0.25, cascode_l=10.0)
MIRROR_P = dict(device="sg13_lv_pmos", w=2.5, l=10.0, ratio=(2, 2), placement="common_centroid")
MIRROR_HVN = dict(device="sg13_hv_nmos", w=9.0, l=10.0, ratio=(2, 2), series=2, rows=2, placement="common_centroid")
MIRROR_HVP = dict(device="sg13_hv_pmos", w=10.0, l=7.0, ratio=(2, 2), rows=2, placement="common_centroid")


def mirror_n():
    return guard_ring(mirror(name="mirror_n_core", **MIRROR_N), tap="ptap", net="VSS", name="mirror_n")


def mirror_p():
    return guard_ring(mirror(name="mirror_p_core", **MIRROR_P), tap="ntap", net="VDD", name="mirror_p")


def mirror_hvn():
    return guard_ring(mirror(name="mirror_hvn_core", **MIRROR_HVN), tap="ptap", net="VSS", name="mirror_hvn")


def mirror_hvp():
    return guard_ring(mirror(name="mirror_hvp_core", **MIRROR_HVP), tap="ntap", net="VDD", name="mirror_hvp")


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


def variant(name):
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


CELLS = {"mirror_n": mirror_n, "mirror_p": mirror_p, "mirror_hvn": mirror_hvn, "mirror_hvp": mirror_hvp, "ring": ring}
CELLS.update({name: (lambda name=name: variant(name)) for name in VARIANTS})
CELLS["sc_switch"] = sc_switch_cell
CELLS.update({name: (lambda name=name: sc_switch(name=name, **SWITCH_VARIANTS[name])) for name in SWITCH_VARIANTS})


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
