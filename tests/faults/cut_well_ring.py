# Deliberate test fault: cuts a gap through the left side of an isolated tub's n-well ring in a copy
# of a built GDS, nBuLay left in place. The tub's p-well then meets the substrate through the gap.
# Signoff's DRC and LVS still pass such a copy; the project's tubs check must fail it.
"""python3 tests/faults/cut_well_ring.py GDS CELL [--out OUT]"""

import argparse
import sys

import klayout.db as db

NWELL = (31, 0)
# Half the gap in nm on each layer. The well opening is narrower than the tap's, so that
# the cut ends keep the NWell enclosure of the tap and the copy stays clean in DRC.
GAPS = {NWELL: 750, (1, 0): 1000, (6, 0): 1000, (8, 0): 1000}


def damage(path, name, out=None):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"{path} has no cell {name}")
    well = db.Region(cell.shapes(layout.find_layer(*NWELL))).merged()
    if well.is_empty():
        raise SystemExit(f"{name} has no NWell of its own")
    box = well.bbox()
    middle = (box.bottom + box.top) // 2 // 5 * 5
    ring = box.left + 1100
    for (number, datatype), half in GAPS.items():
        shapes = cell.shapes(layout.find_layer(number, datatype))
        kept = db.Region(shapes) - db.Region(db.Box(box.left - 10, middle - half, ring, middle + half))
        shapes.clear()
        shapes.insert(kept)
    layout.write(str(out or path))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--out")
    args = parser.parse_args()
    damage(args.gds, args.cell, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
