"""Writes deliberately damaged layouts of the built mirror_n and mirror_p, for the rings tests only."""

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from alrik.kit import LAYERS, rule, um

ROOT = Path(__file__).resolve().parents[2]


def group_of(cell):
    with open(ROOT / f"signoff/rings/{cell}.toml", "rb") as stream:
        return tomllib.load(stream)["group"][0]


def index(layout, name):
    return layout.layer(*LAYERS[name])


def flat(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(index(layout, name)))


def replace(cell, layer, region):
    """Puts region in place of the cell's own polygons on layer; texts stay."""
    shapes = cell.shapes(layer)
    for shape in list(shapes.each()):
        if not shape.is_text():
            shapes.erase(shape)
    shapes.insert(region)


def ring_of(layout, top, tap):
    """The one tap polygon with a hole, found from Activ, pSD and NWell."""
    activ, psd, nwell = (flat(layout, top, name) for name in ("Activ", "pSD", "NWell"))
    taps = (activ - nwell) & psd if tap == "ptap" else (activ & nwell) - psd
    rings = [polygon for polygon in taps.merged().each() if polygon.holes()]
    if len(rings) != 1:
        raise SystemExit(f"{top.name}: expected one {tap} ring, found {len(rings)}")
    return rings[0]


def hole_of(ring):
    return db.Polygon(list(ring.each_point_hole(0)))


def placement(top, cell):
    found = top.begin_instances_rec()
    while not found.at_end():
        if found.inst_cell().cell_index() == cell.cell_index():
            return found.trans() * found.inst_trans()
        found.next()
    raise SystemExit(f"{top.name}: no instance of {cell.name}")


def take_labels(layout, top, net):
    """Removes every label of net from the top cell itself; returns (metal, layer, text) of each."""
    found = []
    for metal in ("Metal1", "Metal2"):
        for kind in ("text", "pin"):
            layer = index(layout, f"{metal}.{kind}")
            shapes = top.shapes(layer)
            for shape in list(shapes.each(db.Shapes.STexts)):
                if shape.text.string == net:
                    found.append((metal, layer, shape.text.dup()))
                    shapes.erase(shape)
    if not found:
        raise SystemExit(f"{top.name}: no label {net} in the top cell")
    return found


# damage

def corner(layout, top, group):
    """Takes the lower left corner square out of the ring, so that two sides touch at a point."""
    ring = ring_of(layout, top, group["tap"])
    outer, inner = ring.bbox(), hole_of(ring).bbox()
    square = db.Region(db.Box(outer.left, outer.bottom, inner.left, inner.bottom))
    for name in ("Activ", "pSD", "Cont", "Metal1"):
        layer = index(layout, name)
        replace(top, layer, db.Region(top.shapes(layer)) - square)
        if not (flat(layout, top, name) & square).is_empty():
            raise SystemExit(f"{top.name}: {name} in the ring corner is not drawn in the top cell")


def stray(layout, top, group):
    """Places a copy of one of the group's device cells right of the ring, in the top cell."""
    core = layout.cell(group["cell"])
    devices = []
    for child in sorted(core.called_cells()):
        cell = layout.cell(child)
        if not (flat(layout, cell, "Activ") & flat(layout, cell, "GatPoly")).is_empty():
            devices.append(cell)
    if not devices:
        raise SystemExit(f"{core.name} holds no device cell")
    device = devices[0]
    ring = ring_of(layout, top, group["tap"]).bbox()
    shift = db.Trans(ring.right + 2000 - device.bbox().left, ring.bottom - device.bbox().bottom)
    top.insert(db.CellInstArray(device.cell_index(), shift))


def island(layout, top, group):
    """Cuts the NWell down to a band under the ring and a separate island under the devices."""
    ring = ring_of(layout, top, "ntap")
    hole = db.Region(hole_of(ring))
    band = db.Region(ring).sized(um(rule("nwell_activ_enclosure")))
    devices = flat(layout, top, "Activ") & hole
    well = db.Region(devices.bbox()).sized(um(rule("nwell_activ_enclosure")))
    if not well.interacting(band).is_empty():
        raise SystemExit(f"{top.name}: no room for an NWell island inside the ring")

    layer = index(layout, "NWell")
    for child in top.called_cells():
        layout.cell(child).shapes(layer).clear()
    replace(top, layer, band + well)


def pin_label(layout, top, group):
    """Moves the net's labels off the metal, left of the cell, onto a new pin shape only."""
    left = top.bbox().left - 2000
    for metal, layer, text in take_labels(layout, top, group["net"]):
        where = text.position()
        pin = index(layout, f"{metal}.pin")
        top.shapes(pin).insert(db.Box(left - 150, where.y - 150, where.x, where.y + 150))
        top.shapes(layer).insert(db.Text(text.string, db.Trans(left, where.y)))


def label_in_core(layout, top, group):
    """Moves the net's labels from the top cell into the group cell, at the same place."""
    core = layout.cell(group["cell"])
    back = placement(top, core).inverted()
    for _, layer, text in take_labels(layout, top, group["net"]):
        core.shapes(layer).insert(db.Text(text.string, db.Trans(back * text.position())))


CASES = {
    "mirror_n_corner": ("mirror_n", corner),
    "mirror_n_stray": ("mirror_n", stray),
    "mirror_p_island": ("mirror_p", island),
    "mirror_n_pin_label": ("mirror_n", pin_label),
    "mirror_n_label_in_core": ("mirror_n", label_in_core),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rings_damaged.py")
    parser.add_argument("build", type=Path, help="folder with gds/mirror_n.gds and gds/mirror_p.gds")
    parser.add_argument("out", type=Path, help="folder for CASE.gds")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    for name, (cell, damage) in CASES.items():
        layout = db.Layout()
        layout.read(str(args.build / "gds" / f"{cell}.gds"))
        top = layout.cell(cell)
        if top is None:
            raise SystemExit(f"{cell}.gds has no cell {cell}")
        damage(layout, top, group_of(cell))
        layout.write(str(args.out / f"{name}.gds"))
        print(f"{name}: written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
