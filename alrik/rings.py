"""Guard-ring check: each listed device group must sit in a closed tap ring tied to its net, and
every other MOS gate must be in a cell listed as outside the rings."""

import argparse
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .kit import LAYERS

TAPS = ("ptap", "ntap")
TABLES = {"group": ("cell", "tap", "net"), "outside": ("cell", "reason")}
DRAWN = ("Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1", "Via1", "Metal2")
LABELS = (("Metal1", "Metal1.text"), ("Metal1", "Metal1.pin"), ("Metal2", "Metal2.text"), ("Metal2", "Metal2.pin"))
STRAY = "MOS gate in no listed group or [[outside]] cell"


class RingCheckError(Exception):
    """The check cannot run on the given inputs."""


@dataclass
class Plan:
    """Groups to check, and cells whose devices stand outside any ring."""

    groups: list
    outside: list = field(default_factory=list)


@dataclass
class Record:
    """One report line. A gate of no group has neither group nor index, an outside cell no group."""

    group: int | None
    cell: str
    index: int | None
    location: tuple
    status: str
    reason: str

    def __str__(self):
        x, y = self.location
        name = self.cell if self.index is None else f"{self.cell}[{self.index}]"
        return f"{self.status} {name} at ({x:g}, {y:g}): {self.reason}"


# groups file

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
    """A Plan from the parsed groups file, or from a bare list of [[group]] tables."""
    outside = []
    if isinstance(data, dict):
        unknown = sorted(set(data) - set(TABLES))
        if unknown:
            raise RingCheckError(f"{source}: unknown key {unknown[0]!r}")
        if "group" not in data:
            raise RingCheckError(f"{source}: no [[group]] section")
        outside = data.get("outside", [])
        data = data["group"]

    groups = read_tables(data, "group", source)
    if not groups:
        raise RingCheckError(f"{source}: group list is empty")
    for number, group in enumerate(groups, 1):
        if group["tap"] not in TAPS:
            raise RingCheckError(f"{source}: group {number}: unknown tap type {group['tap']!r}, use ptap or ntap")

    exempt = read_tables(outside, "outside", source)
    both = sorted({group["cell"] for group in groups} & {entry["cell"] for entry in exempt})
    if both:
        raise RingCheckError(f"{source}: cell {both[0]!r} is listed both as a group and as outside")
    return Plan(groups, exempt)


def read_tables(data, kind, source):
    if not isinstance(data, list):
        raise RingCheckError(f"{source}: {kind} must be an array of tables")
    tables = []
    for number, table in enumerate(data, 1):
        where = f"{source}: {kind} {number}"
        if not isinstance(table, dict):
            raise RingCheckError(f"{where} is not a table")
        unknown = sorted(set(table) - set(TABLES[kind]))
        if unknown:
            raise RingCheckError(f"{where}: unknown key {unknown[0]!r}")
        for key in TABLES[kind]:
            if not isinstance(table.get(key), str):
                raise RingCheckError(f"{where}: key {key!r} missing or not a string")
            if not table[key].strip():
                raise RingCheckError(f"{where}: key {key!r} is empty")
        tables.append(dict(table))
    return tables


# layout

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


def shapes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def own_texts(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return [] if index is None else [shape.text for shape in cell.shapes(index).each(db.Shapes.STexts)]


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


def instances(layout, top, name, kind, source):
    """Activ, gates and placements of a listed cell; a cell with nothing to check is an error."""
    cell = layout.cell(name)
    if cell is None:
        raise RingCheckError(f"{source}: {kind} cell {name!r} is not in the layout")
    activ = shapes(layout, cell, "Activ")
    gates = activ & shapes(layout, cell, "GatPoly")
    if gates.is_empty():
        raise RingCheckError(f"{source}: {kind} cell {name!r} has no MOS gate")
    found = placements(layout, top, cell)
    if not found:
        raise RingCheckError(f"{source}: {kind} cell {name!r} has no instance under {top.name}")
    return activ, gates, found


# geometry

def merged(region):
    """Merged so that shapes touching only at a corner stay apart, also in later merges."""
    result = region.merged(True, 0)
    result.min_coherence = True
    return result


def apart(region):
    """Merged, with a 2 x 2 dbu square cut out around every point where two polygons touch.

    LayoutToNetlist joins polygons that touch at a corner, whatever the merge did, so the cut
    is what keeps them on separate nets.
    """
    region = merged(region)
    corners = db.Region()
    corners.merged_semantics = False
    for polygon in region.each():
        points = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points += polygon.each_point_hole(hole)
        for point in points:
            corners.insert(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    pieces = region.dup()
    pieces.merged_semantics = False
    kisses = corners.overlapping(pieces, 2)
    return region if kisses.is_empty() else merged(region - kisses)


def holes_of(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(n)))) for n in range(polygon.holes())]


def inner_point(polygon):
    return polygon.decompose_trapezoids()[0].bbox().center()


class Chip:
    """Flat gates, wells, tap regions and nets of the top cell."""

    def __init__(self, layout, top):
        layer = {name: shapes(layout, top, name) for name in DRAWN}
        activ, poly = layer["Activ"], layer["GatPoly"]
        self.activ, self.psd = merged(activ), layer["pSD"]
        self.nwell = merged(layer["NWell"])
        self.gates = merged(activ & poly)
        inside, outside = activ & self.nwell, activ - self.nwell
        tap_diffusion = {"ptap": outside & self.psd, "ntap": inside - self.psd}

        # taps
        # GatPoly is not cut out before the merge, because the cut would leave a hole around a
        # gate that crosses the ring. A tap that carries GatPoly is set aside instead.
        self.taps, self.spoiled = {}, {}
        for tap, region in tap_diffusion.items():
            region = merged(region)
            self.taps[tap] = region.not_overlapping(poly)
            self.spoiled[tap] = region.overlapping(poly)

        # conductors
        # Source and drain diffusion is a conductor of its own, apart from the taps, even where
        # the two touch across the NWell edge. A ring butted against a PMOS source would
        # otherwise take the source net through the diffusion. Pin shapes are not conductors.
        self.diffusion = {tap: apart(region - poly) for tap, region in tap_diffusion.items()}
        source_drain = [apart((inside & self.psd) - poly), apart(outside - self.psd - poly)]
        diffusion = [*self.diffusion.values(), *source_drain]
        gate_poly = apart(poly)
        self.cont, via1 = apart(layer["Cont"]), apart(layer["Via1"])
        self.metal = {"Metal1": apart(layer["Metal1"]), "Metal2": apart(layer["Metal2"])}
        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)
        self.layers = 0
        for region in (*diffusion, gate_poly, self.cont, self.metal["Metal1"], via1, self.metal["Metal2"]):
            self.conductor(region)

        # A cut joins a conductor only where the two overlap. One that merely touches the metal at
        # an edge or a corner joins nothing.
        stacks = ((self.cont, (*diffusion, gate_poly, self.metal["Metal1"])),
                  (via1, (self.metal["Metal1"], self.metal["Metal2"])))
        for cut, regions in stacks:
            for region in regions:
                overlap = self.conductor(cut & region)
                self.l2n.connect(cut, overlap)
                self.l2n.connect(overlap, region)

        self.l2n.extract_netlist()

        # label names of each net
        # Only texts of the top cell count, because ports are labelled on metal in the top cell.
        self.names = {}
        for metal, name in LABELS:
            for text in own_texts(layout, top, name):
                cluster = self.net_at(self.metal[metal], text.position())
                if cluster is not None:
                    self.names.setdefault(cluster, set()).add(text.string)

    def conductor(self, region):
        self.l2n.register(region, f"conductor{self.layers}")
        self.l2n.connect(region)
        self.layers += 1
        return region

    def net_at(self, region, point):
        net = self.l2n.probe_net(region, point)
        return None if net is None else net.cluster_id

    def tap_names(self, tap, polygon):
        return self.names.get(self.net_at(self.diffusion[tap], inner_point(polygon)), set())


# judgement of one instance

def type_fault(chip, tap, gates):
    if tap == "ptap" and not (gates & chip.nwell).is_empty():
        return "gates in NWell (PMOS), a ptap ring guards NMOS"
    if tap == "ptap" and not (gates & chip.psd).is_empty():
        return "gates under pSD, a ptap ring guards NMOS"
    if tap == "ntap" and not (gates - chip.nwell).is_empty():
        return "gates outside NWell (NMOS), an ntap ring guards PMOS"
    if tap == "ntap" and not (gates - chip.psd).is_empty():
        return "gates without pSD, an ntap ring guards PMOS"
    return None


def find_rings(chip, tap, activ):
    """Tap polygons with a hole that holds the devices, or the reason there is none."""
    other = "ntap" if tap == "ptap" else "ptap"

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
    if rings:
        return rings, None

    if reach:
        return [], f"devices touch the {tap} ring or reach outside it"
    if any(polygon.bbox().overlaps(box) for polygon in chip.spoiled[tap].each()):
        return [], f"GatPoly lies on the {tap} ring"
    for polygon in chip.taps[other].each():
        if any((devices - hole).is_empty() for hole in holes_of(polygon)):
            return [], f"devices sit in an {other} ring, the group needs {tap}"
    if gap:
        return [], f"{tap} ring around the devices is not closed"
    return [], f"no {tap} ring around the devices"


def tie_fault(chip, tap, net, ring):
    if chip.cont.overlapping(db.Region(ring)).is_empty():
        return f"{tap} ring has no Cont"
    names = chip.tap_names(tap, ring)
    if net not in names:
        return f"{tap} ring is tied to {', '.join(sorted(names)) or 'no label'}, not {net}"
    return None


def well_fault(chip, net, ring, gates):
    """Every NWell under the gates must be the ring's own, or be tied to net by an ntap of its own."""
    own = db.Region(ring)
    for well in chip.nwell.overlapping(gates).each():
        island = db.Region(well)
        if not island.overlapping(own).is_empty():
            continue
        names = set()
        for tap in chip.taps["ntap"].overlapping(island).each():
            names |= chip.tap_names("ntap", tap)
        if net in names:
            continue
        if names:
            return f"NWell under the gates is apart from the ring's and tied to {', '.join(sorted(names))}, not {net}"
        return "gates sit in a floating NWell island, apart from the ring's NWell"
    return None


def judge(chip, group, activ, gates):
    tap, net = group["tap"], group["net"]
    fault = type_fault(chip, tap, gates)
    if fault:
        return "FAIL", fault
    rings, fault = find_rings(chip, tap, activ)
    if fault:
        return "FAIL", fault

    faults = []
    for ring in rings:
        fault = tie_fault(chip, tap, net, ring)
        if fault is None and tap == "ntap":
            fault = well_fault(chip, net, ring, gates)
        if fault is None:
            return "PASS", f"closed {tap} ring tied to {net}"
        faults.append(fault)
    return "FAIL", faults[0]


# whole check

def as_plan(groups):
    if isinstance(groups, Plan):
        return groups
    if isinstance(groups, (str, Path)):
        return load_groups(groups)
    return validate_groups(groups)


def check_rings(gds_path, groups, top=None):
    """Check every group and every gate.

    groups is a TOML path, a Plan, the parsed TOML or a list of [[group]] tables.
    """
    plan = as_plan(groups)
    layout = read_layout(gds_path)
    top_cell = pick_top(layout, top, gds_path)
    chip = Chip(layout, top_cell)

    def location(trans):
        return (trans.disp.x * layout.dbu, trans.disp.y * layout.dbu)

    records, owned = [], db.Region()
    for number, group in enumerate(plan.groups):
        activ, gates, found = instances(layout, top_cell, group["cell"], "group", gds_path)
        for index, trans in enumerate(found):
            placed = gates.transformed(trans)
            owned += placed
            status, reason = judge(chip, group, activ.transformed(trans), placed)
            records.append(Record(number, group["cell"], index, location(trans), status, reason))

    for entry in plan.outside:
        _, gates, found = instances(layout, top_cell, entry["cell"], "outside", gds_path)
        for index, trans in enumerate(found):
            owned += gates.transformed(trans)
            records.append(Record(None, entry["cell"], index, location(trans), "OUTSIDE", entry["reason"]))

    # gates of no listed cell
    for polygon in merged(chip.gates - owned).each():
        centre = polygon.bbox().to_dtype(layout.dbu).center()
        records.append(Record(None, "gate", None, (centre.x, centre.y), "FAIL", STRAY))
    return records


def summary(records, plan):
    failed = {record.group for record in records if record.status == "FAIL" and record.group is not None}
    stray = sum(record.status == "FAIL" and record.group is None for record in records)
    faults = []
    if failed:
        faults.append(f"{len(failed)} of {len(plan.groups)} groups")
    if stray:
        faults.append(f"{stray} gate{'s' if stray > 1 else ''} in no group")
    return f"rings: FAIL ({', '.join(faults)})" if faults else "rings: PASS"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alrik.rings", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("groups")
    parser.add_argument("--top")
    arguments = parser.parse_args(argv)
    try:
        plan = load_groups(arguments.groups)
        records = check_rings(arguments.gds, plan, arguments.top)
    except RingCheckError as error:
        print(f"rings: ERROR {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"rings: ERROR check crashed ({type(error).__name__}: {error})", file=sys.stderr)
        return 2

    for record in records:
        print(record)
    verdict = summary(records, plan)
    print(verdict)
    return 0 if verdict == "rings: PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
