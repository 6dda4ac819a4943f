# Deliberate test fault: cuts the shield wire between the aggressor and the victim in a copy of the
# built shielded_route. The route_coupling row must then fail; it is never run on the product build.
"""python3 tests/faults/cut_shield.py GDS [--out OUT]"""

import argparse
import sys

import klayout.db as db

from alrik.kit import LAYERS, um


def damage(path, out=None):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("shielded_route_route")
    if cell is None:
        raise SystemExit(f"{path} has no cell shielded_route_route")

    # 30 um of the outer shield along the aggressor, above the route's last segment, with its cuts
    cut = db.Region(db.Box(um(40.0), um(20.3), um(70.0), um(21.5)))
    for name in ("Metal3", "Via2", "Via3"):
        shapes = cell.shapes(layout.find_layer(*LAYERS[name]))
        kept = db.Region(shapes) - cut
        if kept.area() == db.Region(shapes).area():
            raise SystemExit(f"{path}: no {name} where the cut was meant to go")
        shapes.clear()
        shapes.insert(kept)
    layout.write(str(out or path))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--out")
    args = parser.parse_args()
    damage(args.gds, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
