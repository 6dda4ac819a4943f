"""Isolated p-well check: every NMOS gate must sit in a tub apart from the substrate, tied to a named body net."""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from .rings import RingCheckError as TubCheckError
from .rings import own_texts, pick_top, read_layout, shapes

DRAWN = ("NWell", "nBuLay", "Activ", "pSD", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")
LABELS = (("Metal1", "Metal1.text"), ("Metal1", "Metal1.pin"), ("Metal2", "Metal2.text"), ("Metal2", "Metal2.pin"))


@dataclass
class Record:
    status: str
    subject: str
    reason: str

    def __str__(self):
        return f"{self.status} {self.subject}: {self.reason}"


class Tubs:
    """Nets of the top cell with the p-wells as conductors, as the kit's KLayout LVS derives them.

    A p-well is isolated only where a closed NWell ring holds it and nBuLay covers the ring's whole
    hole. Every other p-well is the substrate, one net through the wafer whether the pieces touch or not.
    """

    def __init__(self, layout, top):
        layer = {name: shapes(layout, top, name) for name in DRAWN}
        well = layer["NWell"].merged()
        holes = db.Region()
        for polygon in well.each():
            for number in range(polygon.holes()):
                holes.insert(db.Polygon(list(polygon.each_point_hole(number))))
        self.isolated = db.Region([hole for hole in holes.each() if (db.Region(hole) - layer["nBuLay"]).is_empty()])
        frame = db.Region(top.bbox().enlarged(1000, 1000))
        substrate = frame - well - self.isolated

        poly, activ, implant = layer["GatPoly"], layer["Activ"], layer["pSD"]
        self.gates = (activ & poly) - well
        ptap = (activ & implant) - well - poly
        ntap = (activ & well) - implant - poly
        ndiff = activ - implant - well - poly

        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)
        self.metal = {"Metal1": layer["Metal1"], "Metal2": layer["Metal2"]}
        conductors = [self.isolated, substrate, well, ptap, ntap, ndiff, poly, layer["Cont"], layer["Metal1"],
                      layer["Via1"], layer["Metal2"]]
        for number, region in enumerate(conductors):
            self.l2n.register(region, f"layer{number}")
            self.l2n.connect(region)
        for body in (self.isolated, substrate):
            self.l2n.connect(body, ptap)
        self.l2n.connect(well, ntap)
        for lower in (ptap, ntap, ndiff, poly, layer["Metal1"]):
            self.l2n.connect(layer["Cont"], lower)
        self.l2n.connect(layer["Via1"], layer["Metal1"])
        self.l2n.connect(layer["Via1"], layer["Metal2"])
        self.l2n.connect_global(substrate, "substrate")
        self.substrate = substrate
        self.l2n.extract_netlist()

        # label names of each net, from texts of the top cell only
        self.names = {}
        for metal, name in LABELS:
            for text in own_texts(layout, top, name):
                net = self.l2n.probe_net(self.metal[metal], text.position())
                if net is not None:
                    self.names.setdefault(net.cluster_id, set()).add(text.string)

    def net_of(self, name):
        return next((cluster for cluster, names in self.names.items() if name in names), None)

    def substrate_net(self):
        polygon = next(self.substrate.each(), None)
        net = None if polygon is None else self.l2n.probe_net(self.substrate, _inside(polygon))
        return None if net is None else net.cluster_id


def _inside(polygon):
    return polygon.decompose_trapezoids()[0].bbox().center()


def check_tubs(gds_path, bodies, substrate, top=None):
    layout = read_layout(gds_path)
    cell = pick_top(layout, top, gds_path)
    tubs = Tubs(layout, cell)
    ground = tubs.substrate_net()
    records = []

    if tubs.net_of(substrate) != ground:
        records.append(Record("FAIL", substrate, "the label is not on the substrate"))
    seen = {}
    for body in bodies:
        net = tubs.net_of(body)
        if net is None:
            records.append(Record("FAIL", body, "no label on metal"))
        elif net == ground:
            records.append(Record("FAIL", body, f"shorted to the substrate ({substrate})"))
        elif net in seen:
            records.append(Record("FAIL", body, f"shorted to {seen[net]}"))
        else:
            seen[net] = body
            records.append(Record("PASS", body, "a net of its own, apart from the substrate"))

    for polygon in tubs.gates.merged().each():
        centre = polygon.bbox().to_dtype(layout.dbu).center()
        where = f"NMOS gate at ({centre.x:g}, {centre.y:g})"
        tub = tubs.l2n.probe_net(tubs.isolated, _inside(polygon))
        if tub is None:
            records.append(Record("FAIL", where, "sits on the substrate, in no closed NWell ring over nBuLay"))
            continue
        names = tubs.names.get(tub.cluster_id, set()) & set(bodies)
        if not names:
            records.append(Record("FAIL", where, f"sits in a tub tied to none of {', '.join(bodies)}"))
        else:
            records.append(Record("PASS", where, f"in the tub of {', '.join(sorted(names))}"))
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alrik.tubs", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("bodies", nargs="+", help="label of each isolated body")
    parser.add_argument("--substrate", default="VSS")
    parser.add_argument("--top")
    arguments = parser.parse_args(argv)
    try:
        records = check_tubs(arguments.gds, arguments.bodies, arguments.substrate, arguments.top)
    except TubCheckError as error:
        print(f"tubs: ERROR {error}", file=sys.stderr)
        return 2
    for record in records:
        print(record)
    failed = sum(record.status == "FAIL" for record in records)
    print(f"tubs: FAIL ({failed} of {len(records)})" if failed else "tubs: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
