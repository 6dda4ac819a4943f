# Deliberate test fault: removes nBuLay from a copy of a built GDS, so that the isolated bodies
# fall back onto the substrate. LVS must then fail; it is never run on the product build.
"""python3 tests/faults/delete_buried_layer.py GDS [--out OUT]"""

import argparse
import sys

import klayout.db as db

NBULAY = (32, 0)


def damage(path, out=None):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*NBULAY)
    if index is None:
        raise SystemExit(f"{path} has no nBuLay")
    layout.clear_layer(index)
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
