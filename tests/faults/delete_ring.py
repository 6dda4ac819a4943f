# Deliberate test fault: removes or cuts the guard ring in a copy of a built GDS.
# It must make the rings check fail; it is never run on the product build.
"""python3 tests/faults/delete_ring.py GDS CELL [CELL ...] [--gap] [--out OUT]"""

import argparse
import sys

import klayout.db as db

from alrik.kit import LAYERS

RING_LAYERS = [LAYERS[name] for name in ("Activ", "pSD", "NWell", "Cont", "Metal1")]


def damage(path, cells, gap=False, out=None):
    layout = db.Layout()
    layout.read(str(path))
    for name in cells:
        cell = layout.cell(name)
        if cell is None:
            raise SystemExit(f"{path} has no cell {name}")
        for number, datatype in RING_LAYERS:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            shapes = cell.shapes(index)
            if not gap:
                shapes.clear()
                continue

            # Cut 1 um out of the ring's left side, halfway up
            box = cell.bbox()
            middle = (box.bottom + box.top) // 2
            cut = db.Region(db.Box(box.left - 1000, middle - 500, box.left + 3000, middle + 500))
            kept = db.Region(shapes) - cut
            shapes.clear()
            shapes.insert(kept)
    layout.write(str(out or path))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gap", action="store_true", help="cut a gap instead of deleting the ring")
    parser.add_argument("--out")
    args = parser.parse_args()
    damage(args.gds, args.cells, args.gap, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
