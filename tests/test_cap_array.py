import math
import re
from functools import partial
from pathlib import Path

import drawn
import klayout.db as db
import pytest
from spice import MODELS, bench_at_tt, figure, ngspice

from alrik import cap_array, kit, testcells
from alrik.cap_array import MOST_UNITS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
UNIT = dict(w=5.0, l=5.0)


build = partial(drawn.build, cap_array)
refused = partial(drawn.refused, cap_array)


def shapes(result, name):
    return db.Region(result.cell.begin_shapes_rec(kit.layer(result.layout, name))).merged()


def centroid(result, net):
    centres = [device.centre for device in result.devices if device.terminals[0] == net]
    return sum(x for x, _ in centres) / len(centres), sum(y for _, y in centres) / len(centres)


# Unit size against the kit

@pytest.mark.parametrize("parameter", ["w", "l"])
def test_side_under_mim_a(tmp_path, parameter):
    refused(tmp_path, parameter, ["at least 1.14 um"], (1, 8), **{**UNIT, parameter: 1.135})
    refused(tmp_path, parameter, ["TM1.a"], (1, 8), **{**UNIT, parameter: 1.14})


def test_area_under_mim_f(tmp_path):
    refused(tmp_path, "l", ["1.3 um2"], (1, 8), w=1.14, l=1.14)


@pytest.mark.parametrize("parameter", ["w", "l"])
def test_side_under_top_plate(tmp_path, parameter):
    # The PCell's top plate holds one Vmim column, 1.26 um, up to 2.395 um and two from 2.4 um
    refused(tmp_path, parameter, ["1.26 um", "TM1.a"], (1, 8), **{**UNIT, parameter: 2.395})
    build(tmp_path, (1, 8), **{**UNIT, parameter: 2.4})


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "5", None, True])
@pytest.mark.parametrize("parameter", ["w", "l"])
def test_side_not_a_number(tmp_path, parameter, value):
    refused(tmp_path, parameter, [], (1, 8), **{**UNIT, parameter: value})


def test_side_off_grid(tmp_path):
    refused(tmp_path, "w", ["5 nm grid"], (1, 8), w=5.002, l=5.0)


def test_unit_over_largest(tmp_path):
    refused(tmp_path, "w", ["8 pF"], (1, 8), w=73.1, l=73.1)


# Counts and names

@pytest.mark.parametrize("counts", [(0, 8), (1, 0), (8, -1)])
def test_zero_units(tmp_path, counts):
    refused(tmp_path, "counts", ["at least 1 unit"], counts, **UNIT)


@pytest.mark.parametrize("counts", [(), []])
def test_empty_counts(tmp_path, counts):
    refused(tmp_path, "counts", ["at least one group"], counts, **UNIT)


@pytest.mark.parametrize("counts", ["1,8", "18", None, 8, {"A": 1}, (1.0, 8), (1, 8.5), (True, 8), (1, "8"),
                                    (1, math.nan)])
def test_garbled_counts(tmp_path, counts):
    refused(tmp_path, "counts", [], counts, **UNIT)


def test_most_units(tmp_path):
    # 196 units fill a 14 x 14 core, 16 x 16 with the ring
    result = cap_array((196,), **UNIT)
    assert len(result.devices) == MOST_UNITS == 256
    refused(tmp_path, "counts", ["over the limit of 256", "17 x 17"], (197,), **UNIT)
    refused(tmp_path, "counts", ["over the limit of 256"], (1, 196), **UNIT)


def test_two_odd_groups(tmp_path):
    refused(tmp_path, "counts", ["odd count"], (1, 3), **UNIT)
    refused(tmp_path, "counts", ["odd count"], (3, 1), **UNIT)


def test_group_in_pieces(tmp_path):
    # Two units mirrored through the centre sit corner to corner
    refused(tmp_path, "counts", ["not in one piece", "pattern"], (2, 2), **UNIT)


@pytest.mark.parametrize("names, words", [(("A",), ["one name for each"]), (("A", "A"), ["must differ"]),
                                          (("A", "1x"), ["'1x'"]), (("A", "B C"), ["'B C'"]), ("AB", []),
                                          (("A", None), ["None"]), (("A", ""), ["''"])])
def test_bad_names(tmp_path, names, words):
    refused(tmp_path, "names", words, (1, 8), names=names, **UNIT)


def test_many_groups_need_names(tmp_path):
    refused(tmp_path, "names", ["26 groups"], (1,) + (2,) * 26, **UNIT)


# Patterns

RING = ["B B B", "B A B", "B B B"]


def test_pattern_as_counts():
    drawn = cap_array((1, 8), pattern=RING, **UNIT)
    placed = cap_array((1, 8), **UNIT)
    assert [device.terminals for device in drawn.devices] == [device.terminals for device in placed.devices]


def test_pattern_unknown_group(tmp_path):
    refused(tmp_path, "pattern", ["unknown group name X", "A, B"], (1, 8),
            pattern=["B B B", "B X B", "B B B"], **UNIT)


@pytest.mark.parametrize("pattern, words", [(["B B B", "B A", "B B B B"], ["same number"]),
                                            (["B B B", "B A B", "B B ."], ["places 7 units of B"]),
                                            (["B B B", "B A A", "B B B"], ["places 2 units of A"]),
                                            ([], ["list of rows"]), ("B A B", ["list of rows"]),
                                            (["B B B", "", "B B B"], ["''"]), (["B B B", None], ["None"])])
def test_pattern_garbled(tmp_path, pattern, words):
    refused(tmp_path, "pattern", words, (1, 8), pattern=pattern, **UNIT)


def test_pattern_in_pieces(tmp_path):
    refused(tmp_path, "pattern", ["group B is not in one piece"], (1, 2), pattern=["B A B"], **UNIT)


def test_pattern_too_large(tmp_path):
    row = " ".join(["A"] * 15)
    refused(tmp_path, "pattern", ["over the limit of 256"], (15 * 14,), pattern=[row] * 14, **UNIT)
    cap_array((14 * 14,), pattern=[" ".join(["A"] * 14)] * 14, **UNIT)


# Drawing

@pytest.mark.parametrize("counts", [(1, 8), (8, 1), (4, 12), (1, 8, 16)])
def test_groups_share_a_centroid(counts):
    result = cap_array(counts, **UNIT)
    box = result.cell.bbox().to_dtype(result.layout.dbu)
    for name in "ABCD"[:len(counts)]:
        assert centroid(result, f"TOP_{name}") == pytest.approx((box.center().x, box.center().y), abs=0.001)


def test_test_cell():
    result = testcells.CELLS["cap_array"]()
    assert result.port_order == ("TOP_C1", "TOP_C8", "BOTTOM")
    assert [result.port(name).layer for name in result.port_order] == ["TopMetal2", "TopMetal2", "TopMetal1"]
    # Top plate first, as the kit's cap_cmim takes PLUS on the TopMetal1 plate
    tops = [device.terminals[0] for device in result.devices]
    assert tops.count("TOP_C1") == 1 and tops.count("TOP_C8") == 8 and tops.count("BOTTOM") == 16
    assert all(device.terminals[1] == "BOTTOM" for device in result.devices)
    assert all(device.params == {"w": "13.36u", "l": "13.36u"} for device in result.devices)


def test_dummy_ring_closed():
    result = cap_array((1, 8, 16), **UNIT)
    spots = {device.centre: device.terminals[0] for device in result.devices}
    xs, ys = sorted({x for x, _ in spots}), sorted({y for _, y in spots})
    assert len(xs) == len(ys) == 7
    border = [(x, y) for (x, y) in spots if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])]
    assert len(border) == 24 and all(spots[spot] == "BOTTOM" for spot in border)


def test_equal_wiring_on_every_unit():
    result = testcells.CELLS["cap_array"]()
    vias, pads = shapes(result, "TopVia2"), shapes(result, "TopMetal2")
    tops = shapes(result, "TopMetal1")
    units = [device for device in result.devices if device.terminals[0] != "BOTTOM"]
    assert vias.count() == len(units) == 9
    for device in units:
        x, y = (kit.um(value) for value in device.centre)
        found = [via.bbox() for via in vias.each() if via.bbox().contains(db.Point(x, y))]
        assert len(found) == 1
        assert found[0].width() == found[0].height() == kit.um(kit.rule("TV2_a"))
        assert found[0].center() == db.Point(x, y)
    # One TopMetal2 net for each group, and groups apart by the TopMetal2 space
    assert pads.count() == 2
    first, second = list(pads.each())
    assert db.Region(first).separation_check(db.Region(second), kit.um(kit.rule("TM2_b"))).is_empty()
    # Every top plate and the guard grid are apart by the TopMetal1 space or merged
    assert tops.space_check(kit.um(kit.rule("TM1_b"))).is_empty()


# Bench against the hand figure from the kit's coefficients

def kit_coefficients():
    area = re.search(r"\.LIB cap_typ\s.*?cap_carea\s*=\s*(\S+)", (MODELS / "models/cornerCAP.lib").read_text(), re.S)
    perimeter = re.search(r"model cmim_core C \(.*CJSW=(\S+?)\)", (MODELS / "models/capacitors_mod.lib").read_text())
    return float(area.group(1)), float(perimeter.group(1))


def unit_by_hand(w, l):
    """The kit's cmim_core: area term per um2 and perimeter term per um, w and l in um."""
    area, perimeter = kit_coefficients()
    return area * w * l + perimeter * 2 * (w + l)


def bench(netlist, folder):
    text = ngspice(bench_at_tt("cap_array", netlist), folder)
    return {name: figure(text, name) for name in ("c1_ff", "c8_ff", "ratio_error_pct")}


def test_kit_coefficients():
    assert kit_coefficients() == (1.5e-15, 40e-18)
    assert unit_by_hand(13.36, 13.36) == pytest.approx(269.87e-15, abs=0.01e-15)


def test_bench_on_schematic(tmp_path):
    assert testcells.main([str(tmp_path), "cap_array"]) == 0
    figures = bench(tmp_path / "netlist/cap_array.spice", tmp_path / "bench")
    unit = unit_by_hand(13.36, 13.36) * 1e15
    assert figures["c1_ff"] == pytest.approx(unit, rel=1e-4)
    assert figures["c8_ff"] == pytest.approx(8 * unit, rel=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(0.0, abs=1e-4)


def test_bench_counts_wiring_of_one_group(tmp_path):
    unit = unit_by_hand(13.36, 13.36) * 1e15
    figures = bench(CASES / "cap_array_wired.spice", tmp_path)
    assert figures["c1_ff"] == pytest.approx(unit + 2.7, rel=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(100 * (unit / (unit + 2.7) - 1), abs=1e-3)
    assert figures["ratio_error_pct"] == pytest.approx(-0.990, abs=0.001)


def test_bench_counts_coupling_in_both_groups(tmp_path):
    unit = unit_by_hand(13.36, 13.36) * 1e15
    figures = bench(CASES / "cap_array_coupled.spice", tmp_path)
    assert figures["c1_ff"] == pytest.approx(unit + 2.7, rel=1e-4)
    assert figures["c8_ff"] == pytest.approx(8 * unit + 2.7, rel=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(100 * ((8 * unit + 2.7) / (8 * (unit + 2.7)) - 1), abs=1e-3)
