"""Test cells of the primitives, as listed in signoff/primitives.toml."""

import argparse
import sys
from pathlib import Path

from . import assemble, cap_array, guard_ring, mirror, new_layout, transistor
from .core import rect

# Sizes in um; the benches and doc/primitives.rst give the reasons
MIRROR_N = dict(device="sg13_lv_nmos", w=2.5, l=10.0, ratio=(2, 2), series=3, rows=2, placement="common_centroid",
                cascode=True, cascode_w=0.25, cascode_l=10.0)
MIRROR_P = dict(device="sg13_lv_pmos", w=2.5, l=10.0, ratio=(2, 2), placement="common_centroid")
MIRROR_HVN = dict(device="sg13_hv_nmos", w=9.0, l=10.0, ratio=(2, 2), series=2, rows=2, placement="common_centroid")
MIRROR_HVP = dict(device="sg13_hv_pmos", w=10.0, l=7.0, ratio=(2, 2), rows=2, placement="common_centroid")
# The unit of xo_iref's CSC, 270 fF of area and perimeter term
CAP_ARRAY = dict(counts=(1, 8), w=13.36, l=13.36, names=("C1", "C8"))
# Least unit that holds its TopVia2, in three rings
CAP_ARRAY_SMALL = dict(counts=(1, 8, 16), w=2.4, l=2.4)


def mirror_n():
    return guard_ring(mirror(name="mirror_n_core", **MIRROR_N), tap="ptap", net="VSS", name="mirror_n")


def mirror_p():
    return guard_ring(mirror(name="mirror_p_core", **MIRROR_P), tap="ntap", net="VDD", name="mirror_p")


def mirror_hvn():
    return guard_ring(mirror(name="mirror_hvn_core", **MIRROR_HVN), tap="ptap", net="VSS", name="mirror_hvn")


def mirror_hvp():
    return guard_ring(mirror(name="mirror_hvp_core", **MIRROR_HVP), tap="ntap", net="VDD", name="mirror_hvp")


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


CELLS = {"mirror_n": mirror_n, "mirror_p": mirror_p, "mirror_hvn": mirror_hvn, "mirror_hvp": mirror_hvp, "ring": ring}
CELLS.update({name: (lambda name=name: variant(name)) for name in VARIANTS})
CELLS.update({"cap_array": cap_array_cell, "cap_array_small": cap_array_small})

# Cells without a MOS device, and so without a groups file for the rings check
RINGLESS = ("cap_array", "cap_array_small")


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
