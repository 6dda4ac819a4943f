"""Tests of the guard-ring check on small layouts drawn here."""

import os
import random
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from alrik import rings
from alrik.rings import RingCheckError, check_rings

ROOT = Path(__file__).resolve().parents[1]

ACTIV, GATPOLY, CONT, NSD, METAL1, METAL1_TEXT = (1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (8, 25)
PSD, VIA1, METAL2, METAL2_TEXT, NWELL = (14, 0), (19, 0), (10, 0), (10, 25), (31, 0)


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

    def __post_init__(self):
        self.implant = self.implant or self.kind
        self.tap = self.tap or ("ptap" if self.kind == "n" else "ntap")
        self.label_layer = self.label_layer or (METAL2_TEXT if self.metal2 else METAL1_TEXT)


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def ring_boxes(half, width, gap=False):
    """Bottom, top, left and right side; a gap splits the right side."""
    outer = half + width
    sides = [box(-outer, -outer, outer, -half), box(-outer, half, outer, outer), box(-outer, -half, -half, half)]
    if gap:
        return sides + [box(half, -half, outer, -0.2), box(half, 0.2, outer, half)]
    return sides + [box(half, -half, outer, half)]


def draw_device(layout, cell, kind, x):
    cell.shapes(layout.layer(*ACTIV)).insert(box(x - 0.4, -0.5, x + 0.4, 0.5))
    cell.shapes(layout.layer(*GATPOLY)).insert(box(x - 0.1, -0.68, x + 0.1, 0.68))
    implant = NSD if kind == "n" else PSD
    cell.shapes(layout.layer(*implant)).insert(box(x - 0.5, -0.6, x + 0.5, 0.6))


def draw_ring(layout, cell, group):
    half, width = group.half, group.width
    outer = half + width
    sides = ring_boxes(half, width, group.gap)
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

    # label on the ring metal, on a detached strip, or on Metal2 over the bottom side
    spot = db.DVector(0, rail)
    if group.label_spot == "strip":
        strip = box(-outer, -outer - 2.0, outer, -outer - 1.5)
        cell.shapes(layout.layer(*METAL1)).insert(strip)
        spot = db.DVector(0, strip.center().y)
    if group.metal2:
        cell.shapes(layout.layer(*METAL2)).insert(box(-outer, -outer, outer, -half))
        if group.vias:
            cell.shapes(layout.layer(*VIA1)).insert(box(-0.1, rail - 0.1, 0.1, rail + 0.1))
    if group.label:
        cell.shapes(layout.layer(*group.label_layer)).insert(db.DText(group.label, db.DTrans(spot)))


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
        edge = group.half + group.width + 0.3
        holder.shapes(layout.layer(*NWELL)).insert(box(-edge, -edge, edge, edge))
    if group.ring:
        draw_ring(layout, holder, group)


def draw(path, *groups, top="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    top_cell = layout.create_cell(top)
    for group in groups:
        draw_group(layout, top_cell, group)
    layout.write(str(path))
    return path


def entry(cell, tap, net):
    return {"cell": cell, "tap": tap, "net": net}


def statuses(records):
    return [record.status for record in records]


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
    layout = db.Layout()
    layout.read(str(draw(tmp_path / "one.gds", nmos(label=inner))))
    draw_ring(layout, layout.cell("mirror_n_core_ring"), nmos(half=5.0, label=outer))
    layout.write(str(tmp_path / "two.gds"))
    assert statuses(check_rings(tmp_path / "two.gds", [NMOS])) == [status]


@pytest.mark.parametrize("label, status", [("", "FAIL"), ("VSS", "PASS")])
def test_ring_is_not_tied_through_butted_pmos(tmp_path, label, status):
    # The PMOS source butts the right side of the ring at x = 3.5 and carries the VSS label
    layout = db.Layout()
    layout.read(str(draw(tmp_path / "one.gds", nmos(label=label))))
    holder = layout.cell("mirror_n_core_ring")
    draw_device(layout, holder, "p", 3.9)
    holder.shapes(layout.layer(*NWELL)).insert(box(3.5, -1.5, 5.5, 1.5))
    holder.shapes(layout.layer(*CONT)).insert(box(3.57, -0.08, 3.73, 0.08))
    holder.shapes(layout.layer(*METAL1)).insert(box(3.55, -0.4, 3.75, 0.4))
    holder.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText("VSS", db.DTrans(db.DVector(3.65, 0))))
    layout.write(str(tmp_path / "butted.gds"))

    records = check_rings(tmp_path / "butted.gds", [NMOS])
    assert statuses(records) == [status]


@pytest.mark.parametrize("x, y, status", [
    (0.0, -3.5, "PASS"), (0.0, -3.0, "PASS"), (-3.5, -3.5, "PASS"), (0.0, -3.51, "FAIL")])
def test_label_on_metal_edge(tmp_path, x, y, status):
    # the bottom side of the ring metal spans y -3.5 to -3.0
    layout = db.Layout()
    layout.read(str(draw(tmp_path / "bare.gds", nmos(label=""))))
    holder = layout.cell("mirror_n_core_ring")
    holder.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText("VSS", db.DTrans(db.DVector(x, y))))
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


@pytest.mark.parametrize("shift, status", [(2.319, "PASS"), (2.321, "FAIL")])
def test_gate_poly_at_ring_edge(tmp_path, shift, status):
    # GatPoly reaches 0.68 above the device centre, the hole ends at 3.0
    gds = draw(tmp_path / "edge.gds", nmos(places=((0.0, shift),)))
    assert statuses(check_rings(gds, [NMOS])) == [status]


@pytest.mark.parametrize("shift, status", [(-2.319, "PASS"), (-2.321, "FAIL")])
def test_pmos_gate_poly_at_ring_edge(tmp_path, shift, status):
    gds = draw(tmp_path / "edge.gds", pmos(places=((0.0, shift),)))
    assert statuses(check_rings(gds, [PMOS])) == [status]


@pytest.mark.parametrize("shift, status", [(2.319, "PASS"), (2.321, "FAIL")])
def test_rotated_ring_cell(tmp_path, shift, status):
    # R90 turns the device offset (0, shift) into (-shift, 0)
    gds = draw(tmp_path / "turned.gds", nmos(origin=(30.0, 10.0), rotation=1, places=((0.0, shift),)))
    records = check_rings(gds, [NMOS])
    assert statuses(records) == [status]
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
    layout.write(str(tmp_path / "array.gds"))

    records = check_rings(tmp_path / "array.gds", [NMOS])
    assert statuses(records) == ["PASS"] * 4
    assert [record.location for record in records] == [(5, 0), (5, 20), (25, 0), (25, 20)]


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
