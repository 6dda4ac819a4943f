import math
import re
from functools import partial
from pathlib import Path

import drawn
import klayout.db as db
import pytest
from spice import bench_at_tt, figure, ngspice

from alrik import kit, shielded_route
from alrik.shielded_route import least_shield_width, least_space, least_via_pitch, least_width

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
BEND = [(0.0, 0.0), (20.0, 0.0), (20.0, 10.0)]


def route(**settings):
    return shielded_route(**{"points": BEND, **settings})


build = partial(drawn.build, route)
refused = partial(drawn.refused, route)


def shapes(result, name):
    return db.Region(result.cell.begin_shapes_rec(kit.layer(result.layout, name))).merged()


# Rules come from the kit's table

def test_rules_from_kit():
    assert least_width("Metal1") == 0.16 and least_width("Metal3") == 0.2 and least_width("TopMetal1") == 1.64
    assert least_space("Metal3", 0.39) == 0.21
    assert least_space("Metal3", 0.395) == 0.24
    assert least_space("Metal3", 10.01) == 0.6
    assert least_space("Metal1", 0.31) == 0.22
    assert least_space("TopMetal1", 2.0) == 1.64
    # Cut plus the 0.05 um endcap on both sides; TopVia1 needs 0.42 um of TopMetal1 round it
    assert least_shield_width("Metal3") == 0.29
    assert least_shield_width("Metal5") == 1.26
    assert least_via_pitch("Metal3") == 0.82
    assert least_via_pitch("TopMetal1") == 1.68


# Route points

def test_empty_route(tmp_path):
    refused(tmp_path, "points", ["at least 2", "has 0"], points=[])


def test_one_point(tmp_path):
    refused(tmp_path, "points", ["at least 2", "has 1"], points=[(0.0, 0.0)])


def test_two_points_at_the_limit(tmp_path):
    result = build(tmp_path, points=[(0.0, 0.0), (10.0, 0.0)])
    assert len([port for port in result.ports if port.name == "ROUTE"]) == 2


def test_diagonal_segment(tmp_path):
    refused(tmp_path, "points", ["segment 1", "diagonal"], points=[(0.0, 0.0), (10.0, 0.0), (15.0, 5.0)])


def test_segment_of_no_length(tmp_path):
    refused(tmp_path, "points", ["segment 1", "no length"], points=[(0.0, 0.0), (10.0, 0.0), (10.0, 0.0)])


def test_segment_turning_back(tmp_path):
    refused(tmp_path, "points", ["turns back"], points=[(0.0, 0.0), (10.0, 0.0), (5.0, 0.0)])


def test_straight_points_merge(tmp_path):
    straight = build(tmp_path, points=[(0.0, 0.0), (5.0, 0.0), (10.0, 0.0)])
    assert shapes(straight, "Metal3").count() == 3


@pytest.mark.parametrize("points", ["route", None, 5.0, [(0.0,), (1.0, 0.0)], [(0.0, 0.0), (math.nan, 0.0)],
                                    [(0.0, 0.0), (math.inf, 0.0)], [(0.0, 0.0), ("10", 0.0)], [(0.0, 0.0), (10.002, 0.0)]])
def test_garbled_points(tmp_path, points):
    refused(tmp_path, "points", [], points=points)


def test_segments_closer_than_band(tmp_path):
    # Width 0.2, space 0.24 and two shields of 0.6 make a band of 1.88 um
    band = 0.2 + 2 * 0.24 + 2 * 0.6
    refused(tmp_path, "points", ["segments 0 and 2", "1.87", "1.88"],
            points=[(0.0, 0.0), (10.0, 0.0), (10.0, 1.87), (0.0, 1.87)])
    result = shielded_route([(0.0, 0.0), (10.0, 0.0), (10.0, band), (0.0, band)])
    assert shapes(result, "Metal3").count() == 3


def test_crossing_route(tmp_path):
    refused(tmp_path, "points", ["segments 0 and 3"],
            points=[(0.0, 0.0), (20.0, 0.0), (20.0, 10.0), (10.0, 10.0), (10.0, -10.0)])


def test_route_too_short_for_a_cut(tmp_path):
    refused(tmp_path, "points", ["too short"], points=[(0.0, 0.0), (0.25, 0.0)])


# Sizes, just past each limit and at it

def test_width_under_rule(tmp_path):
    refused(tmp_path, "width", ["0.2"], width=0.19)
    build(tmp_path, width=0.2)


def test_width_under_rule_on_metal1_and_topmetal1(tmp_path):
    refused(tmp_path, "width", ["0.16"], metal="Metal1", width=0.14)
    refused(tmp_path, "width", ["1.64"], metal="TopMetal1", width=1.62)


def test_width_off_the_grid(tmp_path):
    refused(tmp_path, "width", ["10 nm"], width=0.305)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.3", True])
def test_width_not_a_number(tmp_path, value):
    refused(tmp_path, "width", [], width=value)


def test_space_under_rule(tmp_path):
    refused(tmp_path, "space", ["0.21", "Metal3"], shield_width=0.29, space=0.2)
    build(tmp_path, shield_width=0.29, space=0.21)


@pytest.mark.parametrize("width, shield_width", [(0.4, 0.29), (0.2, 0.4)])
def test_space_beside_a_wide_line(tmp_path, width, shield_width):
    # Either line over 0.39 um asks for 0.24 um (Mn.e)
    refused(tmp_path, "space", ["0.24"], width=width, shield_width=shield_width, space=0.22)
    build(tmp_path, width=width, shield_width=shield_width, space=0.24)


@pytest.mark.parametrize("width, shield_width", [(10.02, 0.6), (0.2, 10.02)])
def test_space_beside_a_very_wide_line(tmp_path, width, shield_width):
    # Either line over 10 um asks for 0.6 um (Mn.f)
    points = [(0.0, 0.0), (40.0, 0.0), (40.0, 40.0)]
    refused(tmp_path, "space", ["0.6"], points=points, width=width, shield_width=shield_width, space=0.58)
    build(tmp_path, points=points, width=width, shield_width=shield_width, space=0.6)


@pytest.mark.parametrize("value", [math.nan, -math.inf, "0.3"])
def test_space_not_a_number(tmp_path, value):
    refused(tmp_path, "space", [], space=value)


@pytest.mark.parametrize("metal, least", [("Metal3", 0.29), ("Metal5", 1.26), ("TopMetal1", 1.64)])
def test_shield_width_under_least(tmp_path, metal, least):
    refused(tmp_path, "shield_width", [f"{least:g}"], metal=metal, width=least_width(metal), shield_width=least - 0.02)
    build(tmp_path, metal=metal, width=least_width(metal), shield_width=least)


def test_via_pitch(tmp_path):
    refused(tmp_path, "via_pitch", ["0.82"], via_pitch=0.8)
    result = build(tmp_path, via_pitch=0.82)
    assert shapes(result, "Via2").count() > 50


@pytest.mark.parametrize("value", [math.nan, 0.0, "5", 5.002])
def test_via_pitch_not_a_number(tmp_path, value):
    refused(tmp_path, "via_pitch", [], via_pitch=value)


# Metal and nets

@pytest.mark.parametrize("metal", ["Metal6", "nokit", "metal3", None])
def test_unknown_metal(tmp_path, metal):
    refused(tmp_path, "metal", ["Metal1", "TopMetal1"], metal=metal)


@pytest.mark.parametrize("net", ["SH IELD", "1SHIELD", "", None, "x.y", "SHIELD!"])
def test_shield_net_not_plain(tmp_path, net):
    refused(tmp_path, "shield_net", ["plain net name"], shield_net=net)


@pytest.mark.parametrize("net, shield_net", [("VIC", "VIC"), ("VIC", "vic")])
def test_shield_net_is_route_net(tmp_path, net, shield_net):
    refused(tmp_path, "shield_net", ["differ", net], net=net, shield_net=shield_net)


def test_route_net_not_plain(tmp_path):
    refused(tmp_path, "net", ["plain net name"], net="VIC<0>")


# Drawing

@pytest.mark.parametrize("metal, planes, cuts", [("Metal1", ["Metal2"], ["Via1"]),
                                                 ("Metal3", ["Metal2", "Metal4"], ["Via2", "Via3"]),
                                                 ("TopMetal1", ["Metal5"], ["TopVia1"])])
def test_planes_where_the_kit_has_them(metal, planes, cuts):
    result = shielded_route(BEND, metal=metal, width=least_width(metal))
    drawn = {name for name in kit.METALS + kit.CUTS if not shapes(result, name).is_empty()}
    assert drawn == {metal, *planes, *cuts}


def test_shields_both_sides_at_space():
    result = shielded_route(BEND, width=0.3, space=0.3, shield_width=0.6)
    metal = shapes(result, "Metal3")
    route = metal.interacting(db.Region(db.Box(9990, -10, 10010, 10)))
    assert metal.count() == 3 and route.count() == 1
    shields = metal - route
    assert shields.count() == 2
    step = kit.um(kit.rule("grid"))
    assert (route.sized(kit.um(0.3) - step) & shields).is_empty()
    assert (route.sized(kit.um(0.3) + step) & shields).count() == 2
    # The band is 0.3 + 2 x 0.3 + 2 x 0.6 = 2.1 um, the planes as wide
    for plane in ("Metal2", "Metal4"):
        assert shapes(result, plane).bbox() == metal.bbox()
    assert metal.bbox() == db.Box(0, -1050, 21050, 10000)


def test_cuts_at_pitch_inside_shields():
    result = shielded_route([(0.0, 0.0), (20.0, 0.0)], via_pitch=5.0)
    shields = shapes(result, "Metal3") - shapes(result, "Metal3").interacting(db.Region(db.Box(9900, -10, 10100, 10)))
    for cut in ("Via2", "Via3"):
        cuts = shapes(result, cut)
        # 20 um less the 0.145 um margins at both ends holds four at 5 um on each side
        assert cuts.count() == 8
        assert (cuts - shields.sized(-kit.um(0.05))).is_empty()
        xs = sorted({box.left for box in (polygon.bbox() for polygon in cuts.each())})
        assert [b - a for a, b in zip(xs, xs[1:])] == [5000] * 3


def test_ports():
    result = shielded_route(BEND, net="VIC", shield_net="SHIELD", width=0.3)
    assert result.port_order == ("VIC", "SHIELD")
    ends = [port.box for port in result.ports if port.name == "VIC"]
    assert ends == [db.Box(0, -150, 300, 150), db.Box(19850, 9700, 20150, 10000)]
    shield = result.port("SHIELD")
    assert shield.layer == "Metal3"
    assert (db.Region(shield.box) - shapes(result, "Metal3")).is_empty()
    assert result.subcircuit() == ".subckt shielded_route VIC SHIELD\n.ends shielded_route\n"


# The bench against a hand figure, on netlists of our own

def coupling_at_tt(bench, netlist, folder):
    return figure(ngspice(bench_at_tt(bench, netlist), folder), "coupling_mv")


def hand_coupling_mv(netlist):
    """Cc / (Cc + Cvictim) x 1 V, with the cap_cmim's area and edge terms at tt."""
    text = netlist.read_text()
    side = float(re.search(r"cap_cmim l=([\d.]+)u w=", text)[1])
    victim = side * side * 1.5 + 4 * side * 0.04
    coupling = 0.0
    for first, second, femtofarads in re.findall(r"^C\w+ (\S+) (\S+) (\S+)f$", text, re.M):
        nets = {first, second}
        if nets == {"AGG", "VIC"}:
            coupling += float(femtofarads)
        elif "VIC" in nets:
            victim += float(femtofarads)
    return 1000 * coupling / (coupling + victim)


def test_bench_without_shields_against_hand(tmp_path):
    netlist = CASES / "shielded_route_bare.spice"
    measured = coupling_at_tt("shielded_route_bare", netlist, tmp_path)
    hand = hand_coupling_mv(netlist)
    assert hand == pytest.approx(13.57, abs=0.01)
    assert measured == pytest.approx(hand, rel=0.002)


def test_bench_with_shields_against_hand(tmp_path):
    netlist = CASES / "shielded_route.spice"
    measured = coupling_at_tt("shielded_route", netlist, tmp_path)
    assert hand_coupling_mv(netlist) == 0.0
    assert abs(measured) < 1e-3
