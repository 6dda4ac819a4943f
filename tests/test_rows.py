import klayout.db as db
import pytest

from alrik import kit, mirror, testcells
from alrik.core import new_layout
from alrik.rows import (Library, LayoutError, Point, Slot, _check_verticals, _draw_vias, assign_lanes, dimensions,
                        draw_rows, orient, place_row, shared_strips)

NMOS = dict(device="sg13_lv_nmos", w=1.0, l=1.0, fingers=1)


def slot(name, source, drain, gate="G", **changes):
    return Slot(name, source=source, drain=drain, gate=gate, **{**NMOS, **changes})


def dummy(name):
    return Slot(name, dummy=True, **NMOS)


# Orientation and shared strips

def test_orient_turns_a_device_to_share():
    row = [slot("M1", "VSS", "A"), slot("M2", "VSS", "B")]
    assert orient(row, [2, 2], "VSS") == [True, False]
    assert shared_strips(row, "VSS") == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_orient_in_either_order(order):
    pair = [slot("M1", "N1", "VSS"), slot("M2", "N1", "OUT")]
    row = [pair[index] for index in order]
    flips = orient(row, [2, 2], "VSS")
    assert shared_strips(row, "VSS") == 1
    nets = []
    for item, flipped in zip(row, flips):
        nets.append((item.drain, item.source) if flipped else (item.source, item.drain))
    assert nets[0][1] == nets[1][0] == "N1"


def test_orient_keeps_a_fixed_slot():
    row = [slot("M1", "VSS", "A", flipped=False), slot("M2", "VSS", "B")]
    assert orient(row, [2, 2], "VSS") == [False, False]
    assert shared_strips(row, "VSS") == 0


def test_no_sharing_across_families_or_widths():
    assert shared_strips([slot("M1", "A", "VSS"), slot("M2", "VSS", "B", w=2.0)], "VSS") == 0
    assert shared_strips([slot("M1", "A", "VSS"), slot("M2", "VSS", "B", device="sg13_hv_nmos", l=1.0)], "VSS") == 0


def test_dummy_shares_the_rail():
    assert shared_strips([dummy("D"), slot("M1", "VSS", "A")], "VSS") == 1
    assert shared_strips([dummy("D"), slot("M1", "VSS", "A", flipped=True)], "VSS") == 0


def test_shared_strip_lies_on_both_devices():
    placed = place_row([slot("M1", "A", "VSS"), slot("M2", "VSS", "B")], Library(new_layout()), "VSS")
    first, second = placed
    assert first.x + first.outline.strips[-1] == pytest.approx(second.x + second.outline.strips[0])
    assert first.shared == {1} and second.shared == {0}


def test_unshared_neighbours_keep_the_gap():
    placed = place_row([slot("M1", "VSS", "A"), slot("M2", "B", "C")], Library(new_layout()), "VSS")
    first, second = placed
    gap = (second.x + second.outline.activ[0]) - (first.x + first.outline.activ[2])
    assert gap == pytest.approx(dimensions()["slot_gap"])
    assert not first.shared and not second.shared


# Lanes

def points(*items):
    return [Point(x, net, row, up) for x, net, row, up in items]


def lane_map(lanes):
    return {lane.net: lane.index for lane in lanes}


@pytest.mark.parametrize("names", [("IN", "OUT"), ("OUT", "IN")])
def test_kept_apart_nets_never_on_neighbouring_lanes(names):
    first, second = names
    found = points((0.0, first, 0, False), (5.0, first, 0, False), (1.0, second, 0, False), (6.0, second, 0, False),
                   (2.0, "VSS", 0, False))
    lanes, _ = assign_lanes(found, {first, second, "VSS"}, "VSS", [("IN", "OUT")], 3.0)
    index = lane_map(lanes)
    assert abs(index[first] - index[second]) >= 2


def test_without_keep_apart_nets_may_neighbour():
    found = points((0.0, "IN", 0, False), (5.0, "IN", 0, False), (1.0, "OUT", 0, False), (6.0, "OUT", 0, False))
    lanes, _ = assign_lanes(found, {"IN", "OUT"}, "VSS", [], 3.0)
    index = lane_map(lanes)
    assert abs(index["IN"] - index["OUT"]) == 1


def test_nets_apart_in_x_share_a_lane():
    found = points((0.0, "A", 0, False), (1.0, "A", 0, False), (5.0, "B", 0, False), (6.0, "B", 0, False))
    lanes, _ = assign_lanes(found, {"A", "B"}, "VSS", [], 3.0)
    assert lane_map(lanes) == {"A": 0, "B": 0}


def test_gates_below_strips_in_a_channel():
    # Channel 1 takes the gates of row 0 and the strips of row 1
    found = points((0.0, "G", 0, True), (1.0, "G", 0, True), (0.5, "D", 1, False), (2.0, "D", 1, False),
                   (3.0, "X", 0, True), (3.5, "X", 1, False))
    lanes, _ = assign_lanes(found, {"G", "D", "X"}, "VSS", [], 2.0)
    index = {lane.net: lane.index for lane in lanes if lane.channel == 1}
    assert index["G"] < index["X"] < index["D"]


def test_rail_goes_left_and_others_to_the_nearer_side():
    found = points((0.0, "VSS", 0, False), (9.0, "VSS", 1, False), (9.0, "R", 0, False), (9.5, "R", 1, False),
                   (1.0, "L", 0, False), (1.5, "L", 1, False))
    _, sides = assign_lanes(found, {"VSS", "R", "L"}, "VSS", [], 5.0)
    assert sides == {"VSS": "left", "R": "right", "L": "left"}


# Metal1 runs and vias

@pytest.mark.parametrize("apart, collides", [(0.47, False), (0.465, True)])
def test_vertical_spacing_limit(apart, collides):
    # Via pads are 0.29 um wide and must keep 0.18 um, so 0.47 um between centres is the least
    verticals = [(0.0, 0.0, 2.0, "A", [1.0]), (apart, 0.0, 2.0, "B", [1.0])]
    if collides:
        with pytest.raises(LayoutError, match="A and B"):
            _check_verticals(verticals)
    else:
        _check_verticals(verticals)


def test_vertical_of_one_net_never_collides():
    _check_verticals([(0.0, 0.0, 2.0, "A", [1.0]), (0.2, 0.0, 2.0, "A", [1.5])])


def via_layout(found):
    layout = new_layout()
    cell = layout.create_cell("TOP")
    _draw_vias(cell, {1.0: found})
    vias = db.Region(cell.shapes(layout.layer(19, 0)))
    metal = db.Region(cell.shapes(layout.layer(8, 0))).merged()
    return vias, metal


def test_close_vias_share_one_bar():
    vias, metal = via_layout([(0.0, "A"), (0.3, "A"), (0.6, "A")])
    assert metal.count() == 1
    assert vias.count() == 2
    assert vias.space_check(kit.um(kit.rule("via1_space"))).is_empty()


def test_vias_of_two_nets_stay_apart():
    vias, metal = via_layout([(0.0, "A"), (0.5, "B")])
    assert metal.count() == 2 and vias.count() == 2


# Wiring of the matched test cell

def metal2_nets(result):
    """Metal2 of every net, joined through Metal1 and Via1, by port name where it has one."""
    layout = result.layout
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, result.cell, []))
    metal1 = l2n.make_layer(layout.layer(8, 0), "metal1")
    via = l2n.make_layer(layout.layer(19, 0), "via1")
    metal2 = l2n.make_layer(layout.layer(10, 0), "metal2")
    for region in (metal1, via, metal2):
        l2n.connect(region)
    l2n.connect(metal1, via)
    l2n.connect(via, metal2)
    l2n.extract_netlist()
    names = {l2n.probe_net(metal2, port.box.center()).cluster_id: port.name for port in result.ports}
    nets = {}
    for polygon in db.Region(result.cell.begin_shapes_rec(layout.layer(10, 0))).merged().each():
        inside = polygon.decompose_trapezoids()[0].bbox().center()
        net = l2n.probe_net(metal2, inside).cluster_id
        nets.setdefault(names.get(net, f"net{net}"), db.Region()).insert(polygon)
    return nets


def test_series_nodes_have_no_track():
    nets = metal2_nets(testcells.mirror_n())
    assert len(nets) == 5
    assert {"IN", "OUT", "VSS"} <= set(nets)


def test_in_and_out_tracks_are_apart():
    nets = metal2_nets(testcells.mirror_n())
    least = 2 * dimensions()["lane_pitch"] - dimensions()["lane_width"]
    assert nets["IN"].separation_check(nets["OUT"], kit.um(least)).is_empty()


def test_plain_mirror_keeps_in_from_out():
    nets = metal2_nets(mirror("sg13_lv_pmos", w=1.0, l=1.0, ratio=(2, 2)))
    least = 2 * dimensions()["lane_pitch"] - dimensions()["lane_width"]
    assert nets["IN"].separation_check(nets["OUT"], kit.um(least)).is_empty()


def test_lone_strip_filled_in_a_row_of_mixed_widths():
    # The series node of the two 0.3 um devices is one shared strip that no lane reaches, in a row
    # whose other devices are 0.15 um wide
    layout = new_layout()
    cell = layout.create_cell("mixed")
    narrow = dict(NMOS, w=0.15, l=0.13)
    row = [Slot("M0", gate="G", source="VSS", drain="A", **narrow),
           Slot("M1", gate="G", source="IN", drain="X", flipped=False, **dict(NMOS, w=0.3, l=0.13)),
           Slot("M2", gate="G", source="X", drain="OUT", flipped=False, **dict(NMOS, w=0.3, l=0.13))]
    draw_rows(cell, [row], "VSS", ("IN", "OUT", "G", "A", "VSS"))
    metal1 = db.Region(cell.begin_shapes_rec(kit.layer(layout, "Metal1"))).merged()
    least = kit.rule("metal1_area") / kit.DBU ** 2
    assert min(polygon.area() for polygon in metal1.each()) >= least - 1
