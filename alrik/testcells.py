"""Test cells of the primitives, as listed in signoff/primitives.toml."""

import argparse
import sys
from pathlib import Path

from . import assemble, guard_ring, mirror, new_layout, transistor

# Sizes in um; the benches and doc/primitives.rst give the reasons
MIRROR_N = dict(device="sg13_lv_nmos", w=5.0, l=10.0, ratio=(1, 1), series=3, placement="interdigitated",
                cascode=True, cascode_w=0.5, cascode_l=10.0)
MIRROR_P = dict(device="sg13_lv_pmos", w=2.5, l=10.0, ratio=(2, 2), placement="common_centroid")


def mirror_n():
    return guard_ring(mirror(name="mirror_n_core", **MIRROR_N), tap="ptap", net="VSS", name="mirror_n")


def mirror_p():
    return guard_ring(mirror(name="mirror_p_core", **MIRROR_P), tap="ntap", net="VDD", name="mirror_p")


# Options the two mirrors above leave out, kept clean in DRC and LVS
VARIANTS = {
    "mirror_n_fingers": (dict(device="sg13_lv_nmos", w=0.15, l=0.13, fingers=4, ratio=(1, 4)), "ptap", "VSS"),
    "mirror_p_cascode": (dict(device="sg13_lv_pmos", w=1.0, l=0.5, fingers=2, ratio=(2, 2),
                              placement="common_centroid", cascode=True), "ntap", "VDD"),
    "mirror_n_series": (dict(device="sg13_lv_nmos", w=0.3, l=0.13, ratio=(1, 1), series=2, cascode=True,
                             cascode_w=0.15), "ptap", "VSS"),
    "mirror_p_narrow": (dict(device="sg13_lv_pmos", w=0.15, l=0.13, fingers=3, ratio=(3, 1)), "ntap", "VDD"),
}


def variant(name):
    settings, tap, net = VARIANTS[name]
    return guard_ring(mirror(name=f"{name}_core", **settings), tap=tap, net=net, name=name)


def ring():
    layout = new_layout()
    inner_n = guard_ring(transistor("sg13_lv_nmos", w=1.0, l=1.0, name="ring_nmos", layout=layout),
                         tap="ptap", net="VSS", name="ring_n")
    inner_p = guard_ring(transistor("sg13_lv_pmos", w=1.0, l=1.0, name="ring_pmos", layout=layout),
                         tap="ntap", net="VDD", name="ring_p")
    gap = 2.0
    shift = inner_n.cell.bbox().right * layout.dbu - inner_p.cell.bbox().left * layout.dbu + gap
    return assemble("ring", [(inner_n, 0.0, 0.0, {"D": "DN", "G": "GN"}),
                             (inner_p, shift, 0.0, {"D": "DP", "G": "GP"})], layout)


CELLS = {"mirror_n": mirror_n, "mirror_p": mirror_p, "ring": ring}
CELLS.update({name: (lambda name=name: variant(name)) for name in VARIANTS})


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
