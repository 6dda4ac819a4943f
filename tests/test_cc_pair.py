import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import drawn
import klayout.db as db
import pytest
from spice import MODELS, bench_at_tt, figure, ngspice

from alrik import cc_pair, kit, testcells
from alrik.cc_pair import pair_orders

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
PMOS = dict(device="sg13_lv_pmos", w=2.0, l=2.0)


build = partial(drawn.build, cc_pair)
refused = partial(drawn.refused, cc_pair)


# Bad input

def test_unknown_device(tmp_path):
    refused(tmp_path, "device", ["nokit"], device="nokit", w=2.0, l=2.0)


@pytest.mark.parametrize("parameter, value, limit", [("w", 0.145, "0.15"), ("l", 0.125, "0.13"), ("w", 10.01, "10")])
def test_size_out_of_kit_range(tmp_path, parameter, value, limit):
    refused(tmp_path, parameter, [limit], **{**PMOS, parameter: value})


@pytest.mark.parametrize("parameter", ["w", "l", "cascode_w", "cascode_l"])
@pytest.mark.parametrize("value", [math.nan, math.inf, "2"])
def test_size_not_a_number(tmp_path, parameter, value):
    refused(tmp_path, parameter, [], **{**PMOS, "cascode": True, parameter: value})


@pytest.mark.parametrize("units", [0, 2, 6, 33])
def test_units_refused(tmp_path, units):
    refused(tmp_path, "units", [], **PMOS, units=units)


@pytest.mark.parametrize("rows", [0, 1, 3, 10])
def test_rows_refused(tmp_path, rows):
    refused(tmp_path, "rows", [], **PMOS, units=24, rows=rows)


def test_units_not_a_multiple_of_rows(tmp_path):
    refused(tmp_path, "units", ["multiple of 2 x rows (8)"], **PMOS, units=12, rows=4)


@pytest.mark.parametrize("units, rows", [(4, 2), (8, 2), (8, 4), (32, 2)])
def test_units_at_their_limits(units, rows):
    assert len(cc_pair(**PMOS, units=units, rows=rows).devices) == 2 * units + 2 * rows


def test_cascode_flag_refused(tmp_path):
    refused(tmp_path, "cascode", [], **PMOS, cascode="yes")


# Placement

def test_rows_exchange_sides():
    assert pair_orders(4, 2) == [list("ABBA"), list("BAAB")]
    assert pair_orders(8, 4) == [list("ABBA"), list("BAAB")] * 2
    assert pair_orders(8, 2)[1] == [{"A": "B", "B": "A"}[side] for side in pair_orders(8, 2)[0]]


def centroid(result, side):
    centres = [device.centre for device in result.devices if device.name.startswith(f"M{side}")]
    return (round(statistics.fmean(x for x, _ in centres), 3), round(statistics.fmean(y for _, y in centres), 3))


@pytest.mark.parametrize("name", ["cc_pair", "cc_pair_n_cascode", "cc_pair_hvp", "cc_pair_hvn_rows"])
def test_sides_share_a_centroid(name):
    result = testcells.CELLS[name]()
    assert centroid(result, "A") == centroid(result, "B")
    if "cascode" in name:
        assert centroid(result, "CA") == centroid(result, "CB")


def test_one_sided_placement_is_not_common_centroid():
    result = cc_pair(**PMOS)
    lower = [device for device in result.devices if device.centre[1] < 5 and device.name[1] in "AB"]
    assert {device.terminals[1] for device in lower[:1]} == {"GA"}
    assert centroid(result, "A") != (statistics.fmean(d.centre[0] for d in lower if d.name[1] == "A"), 0)


def wiring(result):
    layout = result.layout
    region = {}
    for name in ("Metal1", "Metal2", "Via1", "Cont", "GatPoly", "Activ"):
        region[name] = db.Region(result.cell.begin_shapes_rec(kit.layer(layout, name)))
    return region


@pytest.mark.parametrize("settings", [dict(), dict(cascode=True), dict(units=8, rows=4)])
def test_drawing_is_point_symmetric(settings):
    # A turn by 180 degrees about the centre maps every shape of A onto its partner of B
    result = cc_pair(**PMOS, **settings)
    for name, region in wiring(result).items():
        box = region.bbox()
        turned = region.transformed(db.Trans(2, False, box.left + box.right, box.bottom + box.top))
        assert (region ^ turned).is_empty(), name


def test_netlist_exchanges_sides_in_the_turned_row():
    result = cc_pair(**PMOS)
    text = result.subcircuit()
    assert ".subckt cc_pair_p GA GB DA DB S VDD" in text
    assert "xMA0_0 DA GA S VDD sg13_lv_pmos" in text
    assert "xMB0_1 DB GB S VDD sg13_lv_pmos" in text
    assert len(re.findall(r"^xMD", text, re.M)) == 4
    assert len(re.findall(r" DA GA S ", text)) == len(re.findall(r" DB GB S ", text)) == 4


# The bench against a second simulation, and the mismatch against Pelgrom



def test_bench_against_single_devices(tmp_path):
    # Side B twice as wide as A: A needs more gate drive, so GA sits about n UT ln 2 below GB
    deck = bench_at_tt("cc_pair", CASES / "cc_pair_unequal.spice")
    deck = deck.replace("print offset_mv\n", "print offset_mv\nmeas dc source_v find v(s) when v(nd)=0\n")
    printed = ngspice(deck, tmp_path / "bench")
    offset, source = figure(printed, "offset_mv"), figure(printed, "source_v")
    deck = (CASES / "cc_pair_unequal_single.sp").read_text().replace("{models}", str(MODELS / "models"))
    single = figure(ngspice(deck.replace("{vs}", f"{source:.6f}"), tmp_path / "single"), "single_offset_mv")
    assert -30 < single < -12
    assert offset == pytest.approx(single, abs=0.1)


def kit_threshold_mismatch(device):
    text = (MODELS / "models/sg13g2_moslv_mismatch.lib").read_text()
    name = device.replace("sg13_", "sg13g2_") + "_delvto_mm"
    return float(re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.M).group(1))


def test_offset_sigma_against_pelgrom(tmp_path):
    # sigma of the offset = sqrt(2) A_VT / sqrt(W L of one side); 20 fixed seeds of the schematic
    assert testcells.main([str(tmp_path), "cc_pair"]) == 0
    settings = testcells.CC_PAIR
    area = settings["w"] * settings["l"] * settings["units"]
    hand = math.sqrt(2) * kit_threshold_mismatch(settings["device"]) * 1000 / math.sqrt(area)
    assert hand == pytest.approx(0.778, abs=0.001)

    def sample(seed):
        deck = bench_at_tt("cc_pair", tmp_path / "netlist/cc_pair.spice", seed=seed)
        return figure(ngspice(deck, tmp_path / f"seed{seed}"), "offset_mv")

    with ThreadPoolExecutor(max_workers=4) as pool:
        offsets = list(pool.map(sample, range(1, 21)))
    assert statistics.stdev(offsets) == pytest.approx(hand, rel=0.4)
