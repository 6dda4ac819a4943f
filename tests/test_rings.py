"""Tests of the guard-ring check on small layouts drawn here."""

import os
import random
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from alrik import rings, testcells
from alrik.rings import RingCheckError, check_rings

ROOT = Path(__file__).resolve().parents[1]

ACTIV, GATPOLY, CONT, NSD, METAL1, METAL1_PIN, METAL1_TEXT = (1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (8, 2), (8, 25)
PSD, VIA1, METAL2, METAL2_PIN, METAL2_TEXT, NWELL = (14, 0), (19, 0), (10, 0), (10, 2), (10, 25), (31, 0)


@dataclass
class Group:
    """One device cell placed in its own ring cell, all sizes in um."""

    cell: str = "mirror_n_core"
    kind: str = "n"
    implant: str = ""
    tap: str = ""
    origin: tuple = (0.0, 0.0)
    rotation: int = 0
    fingers: tuple = (0.0,)
    places: tuple = ((0.0, 0.0),)
    ring: bool = True
    gap: bool = False
    odd_side: bool = False
    contacts: bool = True
    label: str = "VSS"
    label_layer: tuple = ()
    label_spot: str = "ring"
    metal2: bool = False
    vias: bool = True
    half: float = 3.0
    width: float = 0.5
    corner: float | None = None
    well: str = "box"

    def __post_init__(self):
        self.implant = self.implant or self.kind
        self.tap = self.tap or ("ptap" if self.kind == "n" else "ntap")
        self.label_layer = self.label_layer or (METAL2_TEXT if self.metal2 else METAL1_TEXT)


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def ring_boxes(half, width, gap=False, corner=None):
    """Bottom, top, left and right side; a gap splits the right side.

    corner takes the bottom left corner square away and lets the bottom and left side overlap by
    that much instead (0 leaves them touching at a point, below 0 apart).
    """
    outer = half + width
    bottom, left = box(-outer, -outer, outer, -half), box(-outer, -half, -half, half)
    if corner is not None:
        bottom, left = box(-half - corner, -outer, outer, -half), box(-outer, -half - corner, -half, half)
    sides = [bottom, box(-outer, half, outer, outer), left]
    if gap:
        return sides + [box(half, -half, outer, -0.2), box(half, 0.2, outer, half)]
    return sides + [box(half, -half, outer, half)]


def draw_device(layout, cell, kind, x):
    cell.shapes(layout.layer(*ACTIV)).insert(box(x - 0.4, -0.5, x + 0.4, 0.5))
    cell.shapes(layout.layer(*GATPOLY)).insert(box(x - 0.1, -0.68, x + 0.1, 0.68))
    implant = NSD if kind == "n" else PSD
    cell.shapes(layout.layer(*implant)).insert(box(x - 0.5, -0.6, x + 0.5, 0.6))


def draw_ring(layout, cell, group):
    """Draws the ring and returns the spot for its label, in the cell's own coordinates."""
    half, width = group.half, group.width
    outer = half + width
    sides = ring_boxes(half, width, group.gap, group.corner)
    if group.tap == "ntap" and group.kind == "n":
        for side in ring_boxes(half - 0.3, width + 0.6, group.gap):
            cell.shapes(layout.layer(*NWELL)).insert(side)

    # odd_side leaves pSD off the right side of a ptap ring, or puts it on an ntap ring
    for number, side in enumerate(sides):
        cell.shapes(layout.layer(*ACTIV)).insert(side)
        cell.shapes(layout.layer(*METAL1)).insert(side)
        right = number >= 3
        if (group.tap == "ptap") != (group.odd_side and right):
            cell.shapes(layout.layer(*PSD)).insert(side)

    rail = -half - width / 2
    if group.contacts:
        for step in range(int(2 * half / 0.5) + 1):
            x = -half + 0.5 * step
            cell.shapes(layout.layer(*CONT)).insert(box(x - 0.08, rail - 0.08, x + 0.08, rail + 0.08))

    # label spot on the ring metal, on a detached strip, or on Metal2 over the bottom side
    spot = db.DPoint(0, rail)
    if group.label_spot == "strip":
        strip = box(-outer, -outer - 2.0, outer, -outer - 1.5)
        cell.shapes(layout.layer(*METAL1)).insert(strip)
        spot = db.DPoint(0, strip.center().y)
    if group.metal2:
        cell.shapes(layout.layer(*METAL2)).insert(box(-outer, -outer, outer, -half))
        if group.vias:
            cell.shapes(layout.layer(*VIA1)).insert(box(-0.1, rail - 0.1, 0.1, rail + 0.1))
    return spot


def draw_label(layout, cell, group, spot):
    if group.label:
        text = db.DText(group.label, db.DTrans(db.DVector(spot.x, spot.y)))
        cell.shapes(layout.layer(*group.label_layer)).insert(text)


def draw_well(layout, holder, group):
    """One NWell box over the ring, or a band under the ring alone or with an island around the devices."""
    edge = group.half + group.width + 0.3
    if group.well == "box":
        holder.shapes(layout.layer(*NWELL)).insert(box(-edge, -edge, edge, edge))
        return
    for side in ring_boxes(group.half - 0.3, group.width + 0.6):
        holder.shapes(layout.layer(*NWELL)).insert(side)
    if group.well == "island":
        holder.shapes(layout.layer(*NWELL)).insert(box(-2.2, -1.2, 2.2, 1.2))


def draw_group(layout, top, group):
    core = layout.create_cell(group.cell)
    for x in group.fingers:
        draw_device(layout, core, group.implant, x)

    holder = layout.create_cell(group.cell + "_ring")
    for x, y in group.places:
        holder.insert(db.DCellInstArray(core.cell_index(), db.DTrans(db.DVector(x, y))))
    placement = db.DTrans(group.rotation, False, db.DVector(*group.origin))
    top.insert(db.DCellInstArray(holder.cell_index(), placement))

    if group.kind == "p":
        draw_well(layout, holder, group)

    # Labels go in the top cell, because the check reads no others
    if group.ring:
        spot = draw_ring(layout, holder, group)
        draw_label(layout, top, group, placement.trans(spot))


def draw(path, *groups, top="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    top_cell = layout.create_cell(top)
    for group in groups:
        draw_group(layout, top_cell, group)
    layout.write(str(path))
    return path


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def put_text(layout, cell, layer, string, x, y):
    cell.shapes(layout.layer(*layer)).insert(db.DText(string, db.DTrans(db.DVector(x, y))))


def entry(cell, tap, net):
    return {"cell": cell, "tap": tap, "net": net}


def statuses(records):
    return [record.status for record in records]


def strays(records):
    return [record for record in records if record.cell == "gate" and record.index is None]


def run_cli(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "alrik.rings", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, env=environment, timeout=120)


def write_toml(path, text):
    path.write_text(text)
    return path


NMOS = entry("mirror_n_core", "ptap", "VSS")
PMOS = entry("mirror_p_core", "ntap", "VDD")


def nmos(**changes):
    return Group(**changes)


def pmos(**changes):
    return Group(**{"cell": "mirror_p_core", "kind": "p", "label": "VDD", **changes})


# good rings

def test_nmos_in_ptap_ring_passes(tmp_path):
    records = check_rings(draw(tmp_path / "n.gds", nmos()), [NMOS])
    assert statuses(records) == ["PASS"]
    assert "ptap ring tied to VSS" in records[0].reason


def test_pmos_in_ntap_ring_passes(tmp_path):
    records = check_rings(draw(tmp_path / "p.gds", pmos()), [PMOS])
    assert statuses(records) == ["PASS"]


def test_cli_passes_and_prints_records(tmp_path):
    gds = draw(tmp_path / "np.gds", nmos(), pmos(origin=(20.0, 0.0)))
    groups = write_toml(tmp_path / "groups.toml", """
[[group]]
cell = "mirror_n_core"
tap = "ptap"
net = "VSS"

[[group]]
cell = "mirror_p_core"
tap = "ntap"
net = "VDD"
""")
    result = run_cli(gds, groups)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == "rings: PASS"
    assert lines[0].startswith("PASS mirror_n_core[0] at (0, 0)")
    assert lines[1].startswith("PASS mirror_p_core[0] at (20, 0)")


def test_label_on_metal2_through_via1_passes(tmp_path):
    gds = draw(tmp_path / "m2.gds", nmos(metal2=True))
    assert statuses(check_rings(gds, [NMOS])) == ["PASS"]


# ring missing or open

def test_deleted_ring_fails(tmp_path):
    good = draw(tmp_path / "good.gds", nmos())
    layout = db.Layout()
    layout.read(str(good))
    layout.cell("mirror_n_core_ring").shapes(layout.find_layer(*ACTIV)).clear()
    layout.write(str(tmp_path / "deleted.gds"))

    records = check_rings(tmp_path / "deleted.gds", [NMOS])
    assert statuses(records) == ["FAIL"]
    assert "no ptap ring" in records[0].reason


def test_ring_not_drawn_fails(tmp_path):
    records = check_rings(draw(tmp_path / "none.gds", pmos(ring=False)), [PMOS])
    assert statuses(records) == ["FAIL"]
    assert "no ntap ring" in records[0].reason


@pytest.mark.parametrize("maker, group", [(nmos, NMOS), (pmos, PMOS)])
def test_ring_with_gap_fails(tmp_path, maker, group):
    records = check_rings(draw(tmp_path / "gap.gds", maker(gap=True)), [group])
    assert statuses(records) == ["FAIL"]
    assert "not closed" in records[0].reason


@pytest.mark.parametrize("maker, group", [(nmos, NMOS), (pmos, PMOS)])
def test_wrong_implant_on_one_side_fails(tmp_path, maker, group):
    records = check_rings(draw(tmp_path / "implant.gds", maker(odd_side=True)), [group])
    assert statuses(records) == ["FAIL"]
    assert "not closed" in records[0].reason


def test_one_nm_slit_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(draw(tmp_path / "good.gds", nmos())))
    ring = layout.cell("mirror_n_core_ring")
    activ = layout.find_layer(*ACTIV)
    slit = db.Region(box(3.0, 1.0, 3.5, 1.001).to_itype(layout.dbu))
    region = db.Region(ring.shapes(activ)) - slit
    ring.shapes(activ).clear()
    ring.shapes(activ).insert(region)
    layout.write(str(tmp_path / "slit.gds"))

    records = check_rings(tmp_path / "slit.gds", [NMOS])
    assert statuses(records) == ["FAIL"]
    assert "not closed" in records[0].reason


# tap and device type

def test_ntap_group_on_nmos_fails(tmp_path):
    records = check_rings(draw(tmp_path / "n.gds", nmos()), [entry("mirror_n_core", "ntap", "VSS")])
    assert statuses(records) == ["FAIL"]
    assert "NMOS" in records[0].reason


def test_ptap_group_on_pmos_fails(tmp_path):
    records = check_rings(draw(tmp_path / "p.gds", pmos()), [entry("mirror_p_core", "ptap", "VDD")])
    assert statuses(records) == ["FAIL"]
    assert "PMOS" in records[0].reason


@pytest.mark.parametrize("maker, implant, group", [(nmos, "p", NMOS), (pmos, "n", PMOS)])
def test_device_implant_decides_type(tmp_path, maker, implant, group):
    records = check_rings(draw(tmp_path / "implant.gds", maker(implant=implant)), [group])
    assert statuses(records) == ["FAIL"]
    assert "pSD" in records[0].reason


def test_nmos_in_ntap_ring_fails(tmp_path):
    records = check_rings(draw(tmp_path / "wrong.gds", nmos(tap="ntap")), [NMOS])
    assert statuses(records) == ["FAIL"]
    assert "ntap ring, the group needs ptap" in records[0].reason


# tie to the net

def test_ring_on_other_net_fails(tmp_path):
    records = check_rings(draw(tmp_path / "vdd.gds", nmos(label="VDD")), [NMOS])
    assert statuses(records) == ["FAIL"]
    assert "tied to VDD, not VSS" in records[0].reason


@pytest.mark.parametrize("label", ["VSS1", "vss", "VS"])
def test_label_must_match_exactly(tmp_path, label):
    records = check_rings(draw(tmp_path / "near.gds", nmos(label=label)), [NMOS])
    assert statuses(records) == ["FAIL"]


@pytest.mark.parametrize("layer, metal2", [((8, 2), False), ((10, 2), True)])
def test_pin_label_passes(tmp_path, layer, metal2):
    gds = draw(tmp_path / "pin.gds", nmos(label_layer=layer, metal2=metal2))
    assert statuses(check_rings(gds, [NMOS])) == ["PASS"]


def test_text_on_drawing_layer_is_not_a_label(tmp_path):
    records = check_rings(draw(tmp_path / "drawn.gds", nmos(label_layer=METAL1)), [NMOS])
    assert statuses(records) == ["FAIL"]


@pytest.mark.parametrize("inner, outer, status", [
    ("VSS", "VDD", "PASS"), ("VDD", "VSS", "PASS"), ("VDD", "VDDA", "FAIL")])
def test_either_of_two_rings_may_carry_the_net(tmp_path, inner, outer, status):
    layout = read(draw(tmp_path / "one.gds", nmos(label=inner)))
    second = nmos(half=5.0, label=outer)
    spot = draw_ring(layout, layout.cell("mirror_n_core_ring"), second)
    draw_label(layout, layout.cell("TOP"), second, spot)
    layout.write(str(tmp_path / "two.gds"))
    assert statuses(check_rings(tmp_path / "two.gds", [NMOS])) == [status]


@pytest.mark.parametrize("label, status", [("", "FAIL"), ("VSS", "PASS")])
def test_ring_is_not_tied_through_butted_pmos(tmp_path, label, status):
    # The PMOS source butts the right side of the ring at x = 3.5 and carries the VSS label
    layout = read(draw(tmp_path / "one.gds", nmos(label=label)))
    holder = layout.cell("mirror_n_core_ring")
    butted = layout.create_cell("butted_pmos")
    draw_device(layout, butted, "p", 0.0)
    holder.insert(db.DCellInstArray(butted.cell_index(), db.DTrans(db.DVector(3.9, 0))))
    holder.shapes(layout.layer(*NWELL)).insert(box(3.5, -1.5, 5.5, 1.5))
    holder.shapes(layout.layer(*CONT)).insert(box(3.57, -0.08, 3.73, 0.08))
    holder.shapes(layout.layer(*METAL1)).insert(box(3.55, -0.4, 3.75, 0.4))
    put_text(layout, layout.cell("TOP"), METAL1_TEXT, "VSS", 3.65, 0)
    layout.write(str(tmp_path / "butted.gds"))

    outside = {"cell": "butted_pmos", "reason": "source butted on the ring for this test"}
    records = check_rings(tmp_path / "butted.gds", {"group": [NMOS], "outside": [outside]})
    assert statuses(records) == [status, "OUTSIDE"]


@pytest.mark.parametrize("x, y, status", [
    (0.0, -3.5, "PASS"), (0.0, -3.0, "PASS"), (-3.5, -3.5, "PASS"), (0.0, -3.51, "FAIL")])
def test_label_on_metal_edge(tmp_path, x, y, status):
    # the bottom side of the ring metal spans y -3.5 to -3.0
    layout = read(draw(tmp_path / "bare.gds", nmos(label="")))
    put_text(layout, layout.cell("TOP"), METAL1_TEXT, "VSS", x, y)
    layout.write(str(tmp_path / "edge.gds"))
    assert statuses(check_rings(tmp_path / "edge.gds", [NMOS])) == [status]


def test_ring_without_cont_fails(tmp_path):
    records = check_rings(draw(tmp_path / "nocont.gds", nmos(contacts=False)), [NMOS])
    assert statuses(records) == ["FAIL"]
    assert "no Cont" in records[0].reason


def test_label_on_detached_metal_fails(tmp_path):
    records = check_rings(draw(tmp_path / "strip.gds", nmos(label_spot="strip")), [NMOS])
    assert statuses(records) == ["FAIL"]
    assert "no label" in records[0].reason


def test_metal2_label_without_via1_fails(tmp_path):
    records = check_rings(draw(tmp_path / "novia.gds", nmos(metal2=True, vias=False)), [NMOS])
    assert statuses(records) == ["FAIL"]


def test_ring_without_label_fails(tmp_path):
    records = check_rings(draw(tmp_path / "nolabel.gds", nmos(label="")), [NMOS])
    assert statuses(records) == ["FAIL"]


# one good and one bad group, both orders

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_bad_group_named_in_either_order(tmp_path, order):
    gds = draw(tmp_path / "two.gds", nmos(), pmos(origin=(20.0, 0.0), gap=True))
    blocks = [
        '[[group]]\ncell = "mirror_n_core"\ntap = "ptap"\nnet = "VSS"\n',
        '[[group]]\ncell = "mirror_p_core"\ntap = "ntap"\nnet = "VDD"\n',
    ]
    groups = write_toml(tmp_path / "groups.toml", "\n".join(blocks[n] for n in order))
    result = run_cli(gds, groups)
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == "rings: FAIL (1 of 2 groups)"
    fails = [line for line in lines if line.startswith("FAIL")]
    assert len(fails) == 1 and fails[0].startswith("FAIL mirror_p_core[0] at (20, 0)")
    assert any(line.startswith("PASS mirror_n_core[0]") for line in lines)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worse_instance_decides_in_either_order(tmp_path, order):
    inside, outside = (0.0, 0.0), (10.0, 0.0)
    places = tuple((inside, outside)[n] for n in order)
    records = check_rings(draw(tmp_path / "spread.gds", nmos(places=places)), [NMOS])
    assert statuses(records) == ["PASS", "FAIL"]
    assert records[1].location == (10.0, 0.0)


# device placement at the hole edge

def test_pair_just_inside_passes(tmp_path):
    # pair footprint spans x -1.4 to 1.4, the hole ends at 3.0
    gds = draw(tmp_path / "in.gds", nmos(fingers=(-1.0, 1.0), places=((1.599, 0.0),)))
    assert statuses(check_rings(gds, [NMOS])) == ["PASS"]


def test_pair_partly_outside_fails(tmp_path):
    # the right device starts 1 nm beyond the ring, which ends at 3.5
    gds = draw(tmp_path / "out.gds", nmos(fingers=(-1.0, 1.0), places=((2.901, 0.0),)))
    records = check_rings(gds, [NMOS])
    assert statuses(records) == ["FAIL"]
    assert "outside" in records[0].reason


@pytest.mark.parametrize("maker, group", [(nmos, NMOS), (pmos, PMOS)])
@pytest.mark.parametrize("shift, status", [(2.599, "PASS"), (2.6, "FAIL"), (2.7, "FAIL")])
def test_source_drain_at_ring_edge(tmp_path, maker, group, shift, status):
    # Activ reaches 0.4 right of the device centre but the gate only 0.1, the hole ends at 3.0
    records = check_rings(draw(tmp_path / "drain.gds", maker(places=((shift, 0.0),))), [group])
    assert statuses(records) == [status]
    if status == "FAIL":
        assert "outside" in records[0].reason


def expect_poly_edge(records, status):
    """Where GatPoly reaches onto the ring Activ it also makes a gate of no group there."""
    assert statuses(records) == ([status] if status == "PASS" else [status, "FAIL"])
    assert len(strays(records)) == (status == "FAIL")


@pytest.mark.parametrize("shift, status", [(2.319, "PASS"), (2.321, "FAIL")])
def test_gate_poly_at_ring_edge(tmp_path, shift, status):
    # GatPoly reaches 0.68 above the device centre, the hole ends at 3.0
    gds = draw(tmp_path / "edge.gds", nmos(places=((0.0, shift),)))
    expect_poly_edge(check_rings(gds, [NMOS]), status)


@pytest.mark.parametrize("shift, status", [(-2.319, "PASS"), (-2.321, "FAIL")])
def test_pmos_gate_poly_at_ring_edge(tmp_path, shift, status):
    gds = draw(tmp_path / "edge.gds", pmos(places=((0.0, shift),)))
    expect_poly_edge(check_rings(gds, [PMOS]), status)


@pytest.mark.parametrize("shift, status", [(2.319, "PASS"), (2.321, "FAIL")])
def test_rotated_ring_cell(tmp_path, shift, status):
    # R90 turns the device offset (0, shift) into (-shift, 0)
    gds = draw(tmp_path / "turned.gds", nmos(origin=(30.0, 10.0), rotation=1, places=((0.0, shift),)))
    records = check_rings(gds, [NMOS])
    expect_poly_edge(records, status)
    assert records[0].location == pytest.approx((30.0 - shift, 10.0))


def test_ring_cell_two_levels_down(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    stage = layout.create_cell("STAGE")
    draw_group(layout, stage, nmos(places=((0.0, 2.0),)))
    layout.delete_cell(stage.cell_index())
    wrapper = layout.create_cell("WRAPPER")
    wrapper.insert(db.DCellInstArray(layout.cell("mirror_n_core_ring").cell_index(), db.DTrans(1, False, 5, 0)))
    top = layout.create_cell("TOP")
    top.insert(db.DCellInstArray(wrapper.cell_index(), db.DTrans(2, False, 40, 0)))
    rail = db.DTrans(2, False, 40, 0) * db.DTrans(1, False, 5, 0) * db.DPoint(0, -3.25)
    put_text(layout, top, METAL1_TEXT, "VSS", rail.x, rail.y)
    layout.write(str(tmp_path / "deep.gds"))

    # R90 at (5, 0) takes the device to (3, 0), then R180 at (40, 0) to (37, 0)
    records = check_rings(tmp_path / "deep.gds", [NMOS])
    assert statuses(records) == ["PASS"]
    assert records[0].location == pytest.approx((37.0, 0.0))


def test_every_element_of_an_array_is_checked(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    stage = layout.create_cell("STAGE")
    draw_group(layout, stage, nmos())
    layout.delete_cell(stage.cell_index())
    top = layout.create_cell("TOP")
    holder = layout.cell("mirror_n_core_ring")
    top.insert(db.DCellInstArray(holder.cell_index(), db.DTrans(db.DVector(5, 0)),
                                 db.DVector(20, 0), db.DVector(0, 20), 2, 2))
    # VSS on the bottom side of each ring
    for x, y in ((5, 0), (5, 20), (25, 0), (25, 20)):
        put_text(layout, top, METAL1_TEXT, "VSS", x, y - 3.25)
    layout.write(str(tmp_path / "array.gds"))

    records = check_rings(tmp_path / "array.gds", [NMOS])
    assert statuses(records) == ["PASS"] * 4
    assert [record.location for record in records] == [(5, 0), (5, 20), (25, 0), (25, 20)]


# rings closed at a point

@pytest.mark.parametrize("maker, group", [(nmos, NMOS), (pmos, PMOS)])
@pytest.mark.parametrize("corner, status", [(-0.001, "FAIL"), (0.0, "FAIL"), (0.001, "PASS"), (0.005, "PASS")])
def test_ring_corner_must_overlap(tmp_path, maker, group, corner, status):
    # At 0 the bottom and left side of the ring touch at (-3, -3) only
    records = check_rings(draw(tmp_path / "corner.gds", maker(corner=corner)), [group])
    assert statuses(records) == [status]
    if status == "FAIL":
        assert "not closed" in records[0].reason


@pytest.mark.parametrize("overlap, status", [(-0.001, "FAIL"), (0.0, "FAIL"), (0.001, "PASS")])
def test_metal_touching_at_a_corner_is_not_joined(tmp_path, overlap, status):
    # The labelled strip sits below and right of the ring metal's corner at (3.5, -3.5)
    layout = read(draw(tmp_path / "bare.gds", nmos(label="")))
    top = layout.cell("TOP")
    top.shapes(layout.layer(*METAL1)).insert(box(3.5 - overlap, -4.5, 4.5, -3.5 + overlap))
    put_text(layout, top, METAL1_TEXT, "VSS", 4.0, -4.0)
    layout.write(str(tmp_path / "strip.gds"))

    records = check_rings(tmp_path / "strip.gds", [NMOS])
    assert statuses(records) == [status]
    if status == "FAIL":
        assert "tied to no label" in records[0].reason


@pytest.mark.parametrize("metal2, status", [
    (box(0.1, -3.15, 1.1, -2.15), "FAIL"),
    (box(0.101, -3.149, 1.1, -2.15), "FAIL"),
    (box(0.1, -3.35, 1.1, -3.15), "FAIL"),
    (box(0.099, -3.151, 1.1, -2.15), "PASS"),
], ids=["corner", "apart", "edge", "overlap"])
def test_via1_joins_only_metal2_it_overlaps(tmp_path, metal2, status):
    # Via1 spans x -0.1 to 0.1 and y -3.35 to -3.15, on the ring metal
    layout = read(draw(tmp_path / "bare.gds", nmos(label="")))
    top = layout.cell("TOP")
    top.shapes(layout.layer(*VIA1)).insert(box(-0.1, -3.35, 0.1, -3.15))
    top.shapes(layout.layer(*METAL2)).insert(metal2)
    put_text(layout, top, METAL2_TEXT, "VSS", 0.6, metal2.center().y)
    layout.write(str(tmp_path / "via.gds"))
    assert statuses(check_rings(tmp_path / "via.gds", [NMOS])) == [status]


# gates of no group

def add_device(layout, parent, name, x, y, kind="n"):
    cell = layout.create_cell(name)
    draw_device(layout, cell, kind, 0.0)
    parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    return cell


def with_extra_nmos(tmp_path):
    layout = read(draw(tmp_path / "good.gds", nmos()))
    add_device(layout, layout.cell("TOP"), "bias_nmos", 10.0, 0.0)
    layout.write(str(tmp_path / "extra.gds"))
    return tmp_path / "extra.gds"


OUTSIDE_TOML = '[[outside]]\ncell = "bias_nmos"\nreason = "bias device, placed by the top level"\n'


def test_device_in_no_group_fails(tmp_path):
    gds = with_extra_nmos(tmp_path)
    records = check_rings(gds, [NMOS])
    assert statuses(records) == ["PASS", "FAIL"]
    assert str(records[1]) == f"FAIL gate at (10, 0): {rings.STRAY}"

    result = run_cli(gds, write_toml(tmp_path / "groups.toml", GOOD_TOML))
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "rings: FAIL (1 gate in no group)"


def test_device_listed_as_outside_passes(tmp_path):
    gds = with_extra_nmos(tmp_path)
    result = run_cli(gds, write_toml(tmp_path / "groups.toml", GOOD_TOML + "\n" + OUTSIDE_TOML))
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert "OUTSIDE bias_nmos[0] at (10, 0): bias device, placed by the top level" in lines
    assert lines[-1] == "rings: PASS"


def test_device_in_ring_cell_but_not_in_group_fails(tmp_path):
    layout = read(draw(tmp_path / "good.gds", nmos()))
    draw_device(layout, layout.cell("mirror_n_core_ring"), "n", 2.0)
    layout.write(str(tmp_path / "inner.gds"))
    records = check_rings(tmp_path / "inner.gds", [NMOS])
    assert statuses(records) == ["PASS", "FAIL"]
    assert strays(records)[0].location == pytest.approx((2.0, 0.0))


@pytest.mark.parametrize("widen, status", [(0.0, ["PASS"]), (0.001, ["PASS", "FAIL"])])
def test_top_gate_poly_over_group_gate(tmp_path, widen, status):
    # The group's gate spans x -0.1 to 0.1; poly 1 nm wider makes a gate sliver of no group
    layout = read(draw(tmp_path / "good.gds", nmos()))
    layout.cell("TOP").shapes(layout.layer(*GATPOLY)).insert(box(-0.1, -0.68, 0.1 + widen, 0.68))
    layout.write(str(tmp_path / "poly.gds"))
    records = check_rings(tmp_path / "poly.gds", [NMOS])
    assert statuses(records) == status
    if widen:
        assert strays(records)[0].location == pytest.approx((0.1005, 0.0))


@pytest.mark.parametrize("outside_first", [False, True])
@pytest.mark.parametrize("listed, unlisted, spot", [("bias_a", "bias_b", "(-10, 0)"), ("bias_b", "bias_a", "(10, 0)")])
def test_only_the_unlisted_device_fails(tmp_path, outside_first, listed, unlisted, spot):
    # bias_b sits one level further down, in a wrapper cell
    layout = read(draw(tmp_path / "good.gds", nmos()))
    top = layout.cell("TOP")
    add_device(layout, top, "bias_a", 10.0, 0.0)
    wrapper = layout.create_cell("bias_wrapper")
    top.insert(db.DCellInstArray(wrapper.cell_index(), db.DTrans(db.DVector(-12.0, 0.0))))
    add_device(layout, wrapper, "bias_b", 2.0, 0.0)
    layout.write(str(tmp_path / "two.gds"))

    outside = OUTSIDE_TOML.replace("bias_nmos", listed)
    text = outside + "\n" + GOOD_TOML if outside_first else GOOD_TOML + "\n" + outside
    result = run_cli(tmp_path / "two.gds", write_toml(tmp_path / "groups.toml", text))
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert [line for line in lines if line.startswith("FAIL")] == [f"FAIL gate at {spot}: {rings.STRAY}"]
    assert any(line.startswith(f"OUTSIDE {listed}[0]") for line in lines)
    assert lines[-1] == "rings: FAIL (1 gate in no group)"


# NWell of the PMOS

def draw_island_tap(layout, group_name, label, contacts=True):
    """An ntap of the island's own at x 1.4 to 1.8, labelled in the top cell."""
    holder = layout.cell(group_name + "_ring")
    tap = box(1.4, -0.4, 1.8, 0.4)
    holder.shapes(layout.layer(*ACTIV)).insert(tap)
    holder.shapes(layout.layer(*METAL1)).insert(tap)
    if contacts:
        holder.shapes(layout.layer(*CONT)).insert(box(1.52, -0.08, 1.68, 0.08))
    put_text(layout, layout.cell("TOP"), METAL1_TEXT, label, 1.6, 0.0)


def test_pmos_in_floating_island_fails(tmp_path):
    # The ring's NWell is a band from 2.7 to 3.8 out, the island spans x -2.2 to 2.2
    records = check_rings(draw(tmp_path / "island.gds", pmos(well="island")), [PMOS])
    assert statuses(records) == ["FAIL"]
    assert "floating NWell island" in records[0].reason


@pytest.mark.parametrize("label, contacts, status, words", [
    ("VDD", True, "PASS", "ntap ring tied to VDD"),
    ("VDDX", True, "FAIL", "tied to VDDX, not VDD"),
    ("VDD", False, "FAIL", "floating NWell island"),
])
def test_island_tied_by_its_own_ntap(tmp_path, label, contacts, status, words):
    layout = read(draw(tmp_path / "island.gds", pmos(well="island")))
    draw_island_tap(layout, "mirror_p_core", label, contacts)
    layout.write(str(tmp_path / "tied.gds"))
    records = check_rings(tmp_path / "tied.gds", [PMOS])
    assert statuses(records) == [status]
    assert words in records[0].reason


@pytest.mark.parametrize("joint, status", [(-0.001, "FAIL"), (0.0, "FAIL"), (0.001, "PASS")])
def test_island_joined_to_ring_well(tmp_path, joint, status):
    # Two NWell strips bridge the island (to x 2.2) and the band (from x 2.7); they meet at (2.5, 0.2)
    layout = read(draw(tmp_path / "island.gds", pmos(well="island")))
    holder = layout.cell("mirror_p_core_ring")
    holder.shapes(layout.layer(*NWELL)).insert(box(2.1, -0.2, 2.5, 0.2))
    holder.shapes(layout.layer(*NWELL)).insert(box(2.5 - joint, 0.2 - joint, 2.8, 0.6))
    layout.write(str(tmp_path / "joined.gds"))
    records = check_rings(tmp_path / "joined.gds", [PMOS])
    assert statuses(records) == [status]


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("joined, status", [(False, "FAIL"), (True, "PASS")])
def test_one_finger_in_island_on_either_side(tmp_path, side, joined, status):
    # Fingers at x -1 and 1. The well of one reaches the band at 2.7, the other finger has an
    # island of its own unless joined.
    layout = read(draw(tmp_path / "band.gds", pmos(fingers=(-1.0, 1.0), well="band")))
    holder = layout.cell("mirror_p_core_ring")
    near, far = (-2.75, -0.3), (0.3, 2.0 if not joined else 2.75)
    for left, right in (near, far):
        left, right = sorted((side * left, side * right))
        holder.shapes(layout.layer(*NWELL)).insert(box(left, -1.2, right, 1.2))
    layout.write(str(tmp_path / "fingers.gds"))
    records = check_rings(tmp_path / "fingers.gds", [PMOS])
    assert statuses(records) == [status]
    if status == "FAIL":
        assert "floating NWell island" in records[0].reason


# labels: drawn metal in the top cell only

@pytest.mark.parametrize("pin, metal2", [(METAL1_PIN, False), (METAL2_PIN, True)])
@pytest.mark.parametrize("drawn, status", [(False, "FAIL"), (True, "PASS")])
def test_label_joined_through_pin_shape(tmp_path, pin, metal2, drawn, status):
    # The pin shape runs from the ring's bottom side at y -3.25 down to the label at y -5
    layout = read(draw(tmp_path / "bare.gds", nmos(label="", metal2=metal2)))
    top = layout.cell("TOP")
    bridge = box(-0.2, -5.2, 0.2, -3.25)
    top.shapes(layout.layer(*pin)).insert(bridge)
    if drawn:
        top.shapes(layout.layer(*(METAL2 if metal2 else METAL1))).insert(bridge)
    put_text(layout, top, pin, "VSS", 0.0, -5.0)
    layout.write(str(tmp_path / "pin.gds"))

    records = check_rings(tmp_path / "pin.gds", [NMOS])
    assert statuses(records) == [status]
    if status == "FAIL":
        assert "tied to no label" in records[0].reason


@pytest.mark.parametrize("holder, status", [("TOP", "PASS"), ("mirror_n_core_ring", "FAIL"), ("mirror_n_core", "FAIL")])
def test_only_top_cell_labels_count(tmp_path, holder, status):
    # Both lower cells are placed without a shift, so the spot is the same in each
    layout = read(draw(tmp_path / "bare.gds", nmos(label="")))
    draw_label(layout, layout.cell(holder), nmos(), db.DPoint(0, -3.25))
    layout.write(str(tmp_path / "lower.gds"))
    records = check_rings(tmp_path / "lower.gds", [NMOS])
    assert statuses(records) == [status]


# inputs the check cannot run on

GOOD_TOML = '[[group]]\ncell = "mirror_n_core"\ntap = "ptap"\nnet = "VSS"\n'


@pytest.fixture
def good_gds(tmp_path):
    return draw(tmp_path / "good.gds", nmos())


@pytest.mark.parametrize("name, text, words", [
    ("garbled", "[[group]\ncell = mirror", "not valid TOML"),
    ("unknown_key", GOOD_TOML + 'size = "big"\n', "unknown key 'size'"),
    ("unknown_top_key", 'top = "TOP"\n' + GOOD_TOML, "unknown key 'top'"),
    ("empty_list", "group = []\n", "group list is empty"),
    ("no_section", "", "no [[group]] section"),
    ("missing_net", '[[group]]\ncell = "mirror_n_core"\ntap = "ptap"\n', "key 'net' missing"),
    ("unknown_tap", GOOD_TOML.replace("ptap", "ntub"), "unknown tap type 'ntub'"),
    ("tap_not_string", GOOD_TOML.replace('"ptap"', "3"), "key 'tap' missing or not a string"),
    ("group_not_table", 'group = "mirror_n_core"\n', "group must be an array of tables"),
    ("no_reason", GOOD_TOML + '[[outside]]\ncell = "bias_nmos"\n', "outside 1: key 'reason' missing"),
    ("empty_reason", GOOD_TOML + OUTSIDE_TOML.replace("bias device, placed by the top level", " "),
     "outside 1: key 'reason' is empty"),
    ("reason_not_string", GOOD_TOML + '[[outside]]\ncell = "bias_nmos"\nreason = 3\n',
     "outside 1: key 'reason' missing or not a string"),
    ("outside_unknown_key", GOOD_TOML + OUTSIDE_TOML + 'net = "VSS"\n', "outside 1: unknown key 'net'"),
    ("outside_not_table", 'outside = ["bias_nmos"]\n' + GOOD_TOML, "outside 1 is not a table"),
    ("outside_not_array", 'outside = "bias_nmos"\n' + GOOD_TOML, "outside must be an array of tables"),
    ("outside_only", OUTSIDE_TOML, "no [[group]] section"),
    ("group_and_outside", GOOD_TOML + OUTSIDE_TOML.replace("bias_nmos", "mirror_n_core"),
     "cell 'mirror_n_core' is listed both as a group and as outside"),
])
def test_bad_groups_file_exits_2(tmp_path, good_gds, name, text, words):
    groups = write_toml(tmp_path / f"{name}.toml", text)
    result = run_cli(good_gds, groups)
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"{name}.toml" in result.stderr and words in result.stderr
    assert "PASS" not in result.stdout


def test_group_cell_without_instance_exits_2(tmp_path, good_gds):
    layout = db.Layout()
    layout.read(str(good_gds))
    spare = layout.create_cell("mirror_n_core_spare")
    draw_device(layout, spare, "n", 0.0)
    layout.write(str(good_gds))
    groups = write_toml(tmp_path / "groups.toml", GOOD_TOML.replace("mirror_n_core", "mirror_n_core_spare"))
    result = run_cli(good_gds, groups, "--top", "TOP")
    assert result.returncode == 2, result.stdout + result.stderr
    assert "'mirror_n_core_spare' has no instance under TOP" in result.stderr
    assert "PASS" not in result.stdout


@pytest.mark.parametrize("name, spare, words", [
    ("bias_nmos", None, "outside cell 'bias_nmos' is not in the layout"),
    ("spare_nmos", "unplaced", "outside cell 'spare_nmos' has no instance under TOP"),
    ("spare_tap", "gateless", "outside cell 'spare_tap' has no MOS gate"),
])
def test_bad_outside_cell_exits_2(tmp_path, good_gds, name, spare, words):
    layout = read(good_gds)
    if spare == "unplaced":
        draw_device(layout, layout.create_cell(name), "n", 0.0)
    if spare == "gateless":
        add_device(layout, layout.cell("TOP"), name, 10.0, 0.0).shapes(layout.find_layer(*GATPOLY)).clear()
    layout.write(str(good_gds))
    groups = write_toml(tmp_path / "groups.toml", GOOD_TOML + OUTSIDE_TOML.replace("bias_nmos", name))
    result = run_cli(good_gds, groups, "--top", "TOP")
    assert result.returncode == 2, result.stdout + result.stderr
    assert words in result.stderr
    assert "PASS" not in result.stdout


def test_missing_groups_file_exits_2(tmp_path, good_gds):
    result = run_cli(good_gds, tmp_path / "absent.toml")
    assert result.returncode == 2
    assert "absent.toml" in result.stderr


def test_missing_gds_exits_2(tmp_path):
    groups = write_toml(tmp_path / "groups.toml", GOOD_TOML)
    result = run_cli(tmp_path / "absent.gds", groups)
    assert result.returncode == 2
    assert "absent.gds: GDS file not found" in result.stderr


def test_garbled_gds_exits_2(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    groups = write_toml(tmp_path / "groups.toml", GOOD_TOML)
    result = run_cli(gds, groups)
    assert result.returncode == 2
    assert "garbled.gds: cannot read GDS" in result.stderr


def test_truncated_gds_exits_2(tmp_path, good_gds):
    data = good_gds.read_bytes()
    good_gds.write_bytes(data[: len(data) // 2])
    groups = write_toml(tmp_path / "groups.toml", GOOD_TOML)
    result = run_cli(good_gds, groups)
    assert result.returncode == 2
    assert "cannot read GDS" in result.stderr


def test_missing_top_cell_exits_2(tmp_path, good_gds):
    groups = write_toml(tmp_path / "groups.toml", GOOD_TOML)
    result = run_cli(good_gds, groups, "--top", "nokit_top")
    assert result.returncode == 2
    assert "no cell named 'nokit_top'" in result.stderr


def test_group_cell_absent_from_layout_raises(good_gds):
    with pytest.raises(RingCheckError, match="'mirror_x_core' is not in the layout"):
        check_rings(good_gds, [entry("mirror_x_core", "ptap", "VSS")])


def test_group_cell_without_gate_raises(tmp_path, good_gds):
    layout = db.Layout()
    layout.read(str(good_gds))
    layout.cell("mirror_n_core").shapes(layout.find_layer(*GATPOLY)).clear()
    layout.write(str(good_gds))
    with pytest.raises(RingCheckError, match="no MOS gate"):
        check_rings(good_gds, [NMOS])


def test_empty_group_list_raises(good_gds):
    with pytest.raises(RingCheckError, match="group list is empty"):
        check_rings(good_gds, [])


def test_crash_exits_2(tmp_path, good_gds, monkeypatch, capsys):
    def broken(*arguments):
        raise ValueError("planted")

    monkeypatch.setattr(rings, "check_rings", broken)
    groups = write_toml(tmp_path / "groups.toml", GOOD_TOML)
    assert rings.main([str(good_gds), str(groups)]) == 2
    captured = capsys.readouterr()
    assert "crashed (ValueError: planted)" in captured.err
    assert "PASS" not in captured.out


def test_two_top_cells_need_a_name(tmp_path, good_gds):
    layout = db.Layout()
    layout.read(str(good_gds))
    layout.create_cell("SPARE")
    layout.write(str(good_gds))
    with pytest.raises(RingCheckError, match="2 top cells"):
        check_rings(good_gds, [NMOS])
    assert statuses(check_rings(good_gds, [NMOS], top="TOP")) == ["PASS"]


# built cells and their damaged copies

BUILT = ("mirror_n", "mirror_p")
DAMAGED = [
    ("mirror_n_corner", "mirror_n", "FAIL mirror_n_core[0]", "ptap ring around the devices is not closed"),
    ("mirror_n_stray", "mirror_n", "FAIL gate at", rings.STRAY),
    ("mirror_p_island", "mirror_p", "FAIL mirror_p_core[0]", "floating NWell island, apart from the ring's NWell"),
    ("mirror_n_pin_label", "mirror_n", "FAIL mirror_n_core[0]", "ptap ring is tied to no label, not VSS"),
    ("mirror_n_label_in_core", "mirror_n", "FAIL mirror_n_core[0]", "ptap ring is tied to no label, not VSS"),
]


def check_built(gds, cell):
    return run_cli(gds, ROOT / f"signoff/rings/{cell}.toml", "--top", cell)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    assert testcells.main([str(folder), *BUILT]) == 0
    return folder


@pytest.fixture(scope="module")
def damaged(built):
    # A damaged copy proves nothing unless its source passes
    for cell in BUILT:
        assert statuses(check_rings(built / f"gds/{cell}.gds", ROOT / f"signoff/rings/{cell}.toml", cell)) == ["PASS"]
    out = built / "damaged"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, ROOT / "tests/cases/rings_damaged.py", built, out],
                            capture_output=True, text=True, cwd=ROOT, env=environment, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


@pytest.mark.parametrize("cell", BUILT)
def test_built_cell_passes(built, cell):
    result = check_built(built / f"gds/{cell}.gds", cell)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "rings: PASS"


@pytest.mark.parametrize("case, cell, start, words", DAMAGED, ids=[case[0] for case in DAMAGED])
def test_damaged_built_cell_fails(damaged, case, cell, start, words):
    result = check_built(damaged / f"{case}.gds", cell)
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1].startswith("rings: FAIL (")
    assert any(line.startswith(start) and line.endswith(words) for line in lines), result.stdout
