"""Guard-ring check: each listed device group must sit in a closed tap ring tied to its net."""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .kit import LAYERS

TAPS = ("ptap", "ntap")
GROUP_KEYS = ("cell", "tap", "net")


class RingCheckError(Exception):
    """The check cannot run on the given inputs."""


@dataclass
class Record:
    group: int
    cell: str
    index: int
    location: tuple
    status: str
    reason: str

    def __str__(self):
        x, y = self.location
        return f"{self.status} {self.cell}[{self.index}] at ({x:g}, {y:g}): {self.reason}"


def load_groups(path):
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise RingCheckError(f"{path}: cannot read groups file ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise RingCheckError(f"{path}: not valid TOML ({error})") from None
    return validate_groups(data, path)


def validate_groups(data, source="groups"):
    if isinstance(data, dict):
        unknown = sorted(set(data) - {"group"})
        if unknown:
            raise RingCheckError(f"{source}: unknown key {unknown[0]!r}")
        if "group" not in data:
            raise RingCheckError(f"{source}: no [[group]] section")
        data = data["group"]
    if not isinstance(data, list):
        raise RingCheckError(f"{source}: group must be an array of tables")
    if not data:
        raise RingCheckError(f"{source}: group list is empty")

    groups = []
    for number, group in enumerate(data, 1):
        where = f"{source}: group {number}"
        if not isinstance(group, dict):
            raise RingCheckError(f"{where} is not a table")
        unknown = sorted(set(group) - set(GROUP_KEYS))
        if unknown:
            raise RingCheckError(f"{where}: unknown key {unknown[0]!r}")
        for key in GROUP_KEYS:
            if not isinstance(group.get(key), str) or not group[key]:
                raise RingCheckError(f"{where}: key {key!r} missing or not a string")
        if group["tap"] not in TAPS:
            raise RingCheckError(f"{where}: unknown tap type {group['tap']!r}, use ptap or ntap")
        groups.append(dict(group))
    return groups


def read_layout(path):
    if not Path(path).is_file():
        raise RingCheckError(f"{path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingCheckError(f"{path}: cannot read GDS ({error})") from None
    return layout


def pick_top(layout, top, source):
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RingCheckError(f"{source}: no cell named {top!r}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingCheckError(f"{source}: {len(tops)} top cells, name one with --top")
    return tops[0]


def shapes(layout, cell, name, texts=False):
    index = layout.find_layer(*LAYERS[name])
    kind = db.Texts if texts else db.Region
    return kind() if index is None else kind(cell.begin_shapes_rec(index))


def placements(layout, top, target):
    """Every transformation that places target in top."""
    found = []
    wanted = set(target.caller_cells()) | {target.cell_index()}
    stack = [(top, db.ICplxTrans())]
    while stack:
        cell, trans = stack.pop()
        for instance in cell.each_inst():
            if instance.cell_index not in wanted:
                continue
            for step in instance.cell_inst.each_cplx_trans():
                if instance.cell_index == target.cell_index():
                    found.append(trans * step)
                else:
                    stack.append((layout.cell(instance.cell_index), trans * step))
    return sorted(found, key=lambda trans: (trans.disp.x, trans.disp.y))


def holes_of(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(n)))) for n in range(polygon.holes())]


class Chip:
    """Flat tap regions and nets of the top cell."""

    def __init__(self, layout, top):
        names = ("Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1", "Metal1.pin", "Via1", "Metal2", "Metal2.pin")
        layer = {name: shapes(layout, top, name) for name in names}
        activ, poly = layer["Activ"], layer["GatPoly"]
        self.activ, self.psd = activ.merged(), layer["pSD"]
        self.nwell, self.cont = layer["NWell"], layer["Cont"]
        inside, outside = activ & self.nwell, activ - self.nwell
        tap_diffusion = {"ptap": outside & self.psd, "ntap": inside - self.psd}

        # taps
        # GatPoly is not cut out before the merge, because the cut would leave a hole around a
        # gate that crosses the ring. A tap that carries GatPoly is set aside instead.
        self.taps, self.spoiled = {}, {}
        for tap, region in tap_diffusion.items():
            region = region.merged()
            self.taps[tap] = region.not_overlapping(poly)
            self.spoiled[tap] = region.overlapping(poly)

        # conductors
        # Source and drain diffusion is a conductor of its own, apart from the taps, even where
        # the two touch across the NWell edge. A ring butted against a PMOS source would
        # otherwise take the source net through the diffusion.
        self.diffusion = {tap: region - poly for tap, region in tap_diffusion.items()}
        source_drain = [(inside & self.psd) - poly, outside - self.psd - poly]
        diffusion = [*self.diffusion.values(), *source_drain]
        metal1 = layer["Metal1"] + layer["Metal1.pin"]
        metal2 = layer["Metal2"] + layer["Metal2.pin"]
        via1 = layer["Via1"]
        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)
        for number, region in enumerate([*diffusion, poly, self.cont, metal1, via1, metal2]):
            self.l2n.register(region, f"conductor{number}")
            self.l2n.connect(region)
        for region in (*diffusion, poly, metal1):
            self.l2n.connect(self.cont, region)
        for region in (metal1, metal2):
            self.l2n.connect(via1, region)

        self.l2n.extract_netlist()

        # label names of each net
        self.names = {}
        labels = ((metal1, "Metal1.text"), (metal1, "Metal1.pin"), (metal2, "Metal2.text"), (metal2, "Metal2.pin"))
        for metal, name in labels:
            for text in shapes(layout, top, name, texts=True).each():
                cluster = self.net_at(metal, text.position())
                if cluster is not None:
                    self.names.setdefault(cluster, set()).add(text.string)

    def net_at(self, region, point):
        net = self.l2n.probe_net(region, point)
        return None if net is None else net.cluster_id


def judge(chip, group, activ, gates):
    tap, net = group["tap"], group["net"]
    other = "ntap" if tap == "ptap" else "ptap"

    # device type
    if tap == "ptap" and not (gates & chip.nwell).is_empty():
        return "FAIL", "gates in NWell (PMOS), a ptap ring guards NMOS"
    if tap == "ptap" and not (gates & chip.psd).is_empty():
        return "FAIL", "gates under pSD, a ptap ring guards NMOS"
    if tap == "ntap" and not (gates - chip.nwell).is_empty():
        return "FAIL", "gates outside NWell (NMOS), an ntap ring guards PMOS"
    if tap == "ntap" and not (gates - chip.psd).is_empty():
        return "FAIL", "gates without pSD, an ntap ring guards PMOS"

    # enclosure
    # The devices are taken as every merged Activ polygon they touch. A source or drain butted
    # against the ring then brings the ring along and cannot sit inside its hole.
    devices = chip.activ.interacting(activ)
    box = devices.bbox()
    rings, reach, gap = [], False, False
    for polygon in chip.taps[tap].each():
        if not polygon.bbox().overlaps(box):
            continue
        holes = holes_of(polygon)
        if any((devices - hole).is_empty() for hole in holes):
            rings.append(polygon)
        elif any(not (devices & hole).is_empty() for hole in holes):
            reach = True
        elif box.inside(polygon.bbox()):
            gap = True
    if not rings:
        if reach:
            return "FAIL", f"devices touch the {tap} ring or reach outside it"
        if any(polygon.bbox().overlaps(box) for polygon in chip.spoiled[tap].each()):
            return "FAIL", f"GatPoly lies on the {tap} ring"
        for polygon in chip.taps[other].each():
            if any((devices - hole).is_empty() for hole in holes_of(polygon)):
                return "FAIL", f"devices sit in an {other} ring, the group needs {tap}"
        if gap:
            return "FAIL", f"{tap} ring around the devices is not closed"
        return "FAIL", f"no {tap} ring around the devices"

    # tie to the net
    reasons = []
    for polygon in rings:
        if chip.cont.interacting(db.Region(polygon)).is_empty():
            reasons.append(f"{tap} ring has no Cont")
            continue
        point = polygon.decompose_trapezoids()[0].bbox().center()
        names = chip.names.get(chip.net_at(chip.diffusion[tap], point), set())
        if net in names:
            return "PASS", f"closed {tap} ring tied to {net}"
        reasons.append(f"{tap} ring is tied to {', '.join(sorted(names)) or 'no label'}, not {net}")
    return "FAIL", reasons[0]


def check_rings(gds_path, groups, top=None):
    """Check every group; groups is a TOML path or a list of tables with cell, tap and net."""
    if isinstance(groups, (str, Path)):
        groups = load_groups(groups)
    else:
        groups = validate_groups(groups)
    layout = read_layout(gds_path)
    top_cell = pick_top(layout, top, gds_path)
    chip = Chip(layout, top_cell)

    records = []
    for number, group in enumerate(groups):
        name = group["cell"]
        cell = layout.cell(name)
        if cell is None:
            raise RingCheckError(f"{gds_path}: group cell {name!r} is not in the layout")
        activ = shapes(layout, cell, "Activ")
        gates = activ & shapes(layout, cell, "GatPoly")
        if gates.is_empty():
            raise RingCheckError(f"{gds_path}: group cell {name!r} has no MOS gate")
        found = placements(layout, top_cell, cell)
        if not found:
            raise RingCheckError(f"{gds_path}: group cell {name!r} has no instance under {top_cell.name}")
        for index, trans in enumerate(found):
            status, reason = judge(chip, group, activ.transformed(trans), gates.transformed(trans))
            location = (trans.disp.x * layout.dbu, trans.disp.y * layout.dbu)
            records.append(Record(number, name, index, location, status, reason))
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alrik.rings", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("groups")
    parser.add_argument("--top")
    arguments = parser.parse_args(argv)
    try:
        groups = load_groups(arguments.groups)
        records = check_rings(arguments.gds, groups, arguments.top)
    except RingCheckError as error:
        print(f"rings: ERROR {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"rings: ERROR check crashed ({type(error).__name__}: {error})", file=sys.stderr)
        return 2

    for record in records:
        print(record)
    failed = {record.group for record in records if record.status != "PASS"}
    if failed:
        print(f"rings: FAIL ({len(failed)} of {len(groups)} groups)")
        return 1
    print("rings: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
