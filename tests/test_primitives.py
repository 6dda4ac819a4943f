import math
from functools import partial

import drawn
import klayout.db as db
import pytest

from alrik import ParameterError, guard_ring, kit, mirror, testcells, transistor
from alrik.mirror import row_orders, sequence

build = partial(drawn.build, mirror)
refused = partial(drawn.refused, mirror)


NMOS = dict(device="sg13_lv_nmos", w=1.0, l=1.0)
FAMILIES = {
    "sg13_lv_nmos": (0.15, 0.13),
    "sg13_lv_pmos": (0.15, 0.13),
    "sg13_hv_nmos": (0.3, 0.45),
    "sg13_hv_pmos": (0.3, 0.4),
}


# Kit limits and rules come from the kit's own table

def test_limits_from_kit():
    for device, (least_w, least_l) in FAMILIES.items():
        assert kit.device_limits(device) == {"min_w": least_w, "max_w": 10.0, "min_l": least_l, "max_l": 10.0,
                                             "max_fingers": 100}
    assert kit.rule("cont_space") == 0.18
    assert kit.rule("Cnt_a") == 0.16
    assert kit.rule("grid") == 0.005


# Sizes just past each limit, and just inside, for every family

@pytest.mark.parametrize("device", FAMILIES)
def test_width_under_minimum(tmp_path, device):
    least = FAMILIES[device][0]
    refused(tmp_path, "w", [f"{least}", "minimum", device], device=device, w=least - 0.005, l=1.0)


@pytest.mark.parametrize("device", FAMILIES)
def test_width_over_maximum(tmp_path, device):
    refused(tmp_path, "w", ["10.0", "maximum", device], device=device, w=10.005, l=1.0)


@pytest.mark.parametrize("device", FAMILIES)
def test_length_under_minimum(tmp_path, device):
    least = FAMILIES[device][1]
    refused(tmp_path, "l", [f"{least}", "minimum"], device=device, w=1.0, l=least - 0.005)


@pytest.mark.parametrize("device", FAMILIES)
def test_length_over_maximum(tmp_path, device):
    refused(tmp_path, "l", ["10.0", "maximum"], device=device, w=1.0, l=10.005)


@pytest.mark.parametrize("device", FAMILIES)
def test_smallest_device_draws(tmp_path, device):
    least_w, least_l = FAMILIES[device]
    result = build(tmp_path, device=device, w=least_w, l=least_l)
    assert f"{device} w={least_w:g}u l={least_l:g}u" in result.subcircuit()
    assert (tmp_path / "cell.gds").stat().st_size > 0


@pytest.mark.parametrize("value", [0.145, -1.0, 0.0])
def test_width_refused(tmp_path, value):
    refused(tmp_path, "w", ["0.15"], **{**NMOS, "w": value})


def test_largest_device_draws(tmp_path):
    result = build(tmp_path, device="sg13_lv_nmos", w=10.0, l=10.0)
    assert result.subcircuit().count("w=10u l=10u ng=1") == 4

    # Every gate in the GDS is 10 um by 10 um
    layout = db.Layout()
    layout.read(str(tmp_path / "cell.gds"))
    top = layout.top_cells()[0]
    activ = db.Region(top.begin_shapes_rec(layout.find_layer(1, 0)))
    poly = db.Region(top.begin_shapes_rec(layout.find_layer(5, 0)))
    gates = (activ & poly).merged()
    assert gates.count() == 4
    for gate in gates.each():
        box = gate.bbox().to_dtype(layout.dbu)
        assert (box.width(), box.height()) == pytest.approx((10.0, 10.0))


@pytest.mark.parametrize("parameter", ["cascode_w", "cascode_l"])
@pytest.mark.parametrize("value, word", [(0.125, "minimum"), (10.005, "maximum")])
def test_cascode_size_refused(tmp_path, parameter, value, word):
    refused(tmp_path, parameter, [word], **NMOS, cascode=True, **{parameter: value})


def test_cascode_size_ignored_without_cascode(tmp_path):
    result = build(tmp_path, **NMOS, cascode_w=0.1)
    assert "0.1u" not in result.subcircuit()


def test_size_off_grid(tmp_path):
    refused(tmp_path, "w", ["5 nm"], **{**NMOS, "w": 1.0012})


@pytest.mark.parametrize("value", ["1u", None, True])
def test_size_not_a_number(tmp_path, value):
    refused(tmp_path, "w", ["number"], **{**NMOS, "w": value})


@pytest.mark.parametrize("parameter", ["w", "l", "cascode_w", "cascode_l"])
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_not_finite_names_the_parameter(tmp_path, parameter, value):
    refused(tmp_path, parameter, ["finite"], **{**NMOS, "cascode": True, parameter: value})


# Width is per finger: the model hands w / ng to PSP (tests/test_kit_width.py runs that)

def test_width_per_finger_at_the_limit(tmp_path):
    result = build(tmp_path, device="sg13_lv_nmos", w=10.0, l=1.0, fingers=2)
    assert "w=20u l=1u ng=2" in result.subcircuit()


def test_width_per_finger_just_past(tmp_path):
    refused(tmp_path, "w", ["10.0", "maximum"], device="sg13_lv_nmos", w=10.005, l=1.0, fingers=2)


# Device names

@pytest.mark.parametrize("device", ["nokit_lv_nmos", "nmos", "", "sg13_lv_iso_nmos"])
def test_unknown_device(tmp_path, device):
    refused(tmp_path, "device", list(FAMILIES), **{**NMOS, "device": device})


def test_unknown_device_single():
    with pytest.raises(ParameterError, match="device"):
        transistor("nokit_nmos", w=1.0, l=1.0)


def test_transistor_checks_sizes():
    with pytest.raises(ParameterError) as error:
        transistor("sg13_hv_pmos", w=1.0, l=0.395)
    assert error.value.parameter == "l"


# Counts, ratios, rows and placement

@pytest.mark.parametrize("ratio", [(0, 1), (1, 0), (1,), (1, 1, 1), (1.5, 1), (-1, 2), "1:1", (True, 1)])
def test_ratio_refused(tmp_path, ratio):
    refused(tmp_path, "ratio", ["unit"], **NMOS, ratio=ratio)


def test_ratio_too_many_units(tmp_path):
    refused(tmp_path, "ratio", ["64"], **NMOS, ratio=(32, 33))


@pytest.mark.parametrize("series", [0, 17, 2.0, True])
def test_series_refused(tmp_path, series):
    refused(tmp_path, "series", ["1 to 16"], **NMOS, series=series)


@pytest.mark.parametrize("series", [1, 16])
def test_series_at_its_limits(tmp_path, series):
    result = build(tmp_path, **NMOS, series=series)
    assert len(result.devices) == 2 * series + 2


@pytest.mark.parametrize("rows", [0, 3, 1.0])
def test_rows_refused(tmp_path, rows):
    refused(tmp_path, "rows", ["1 to 2"], **NMOS, ratio=(2, 2), rows=rows)


def test_two_rows_need_even_units(tmp_path):
    refused(tmp_path, "ratio", ["even"], **NMOS, ratio=(2, 1), rows=2)


def test_common_centroid_odd_odd(tmp_path):
    refused(tmp_path, "ratio", ["even"], **NMOS, ratio=(1, 3), placement="common_centroid")


@pytest.mark.parametrize("fingers", [0, 101, 2.5, -1])
def test_fingers_refused(tmp_path, fingers):
    refused(tmp_path, "fingers", ["1 to 100"], **NMOS, fingers=fingers)


def test_placement_refused(tmp_path):
    refused(tmp_path, "placement", ["interdigitated", "common_centroid"], **NMOS, placement="spiral")


def test_cascode_flag_refused(tmp_path):
    refused(tmp_path, "cascode", ["True or False"], **NMOS, cascode="yes")


# Guard ring settings

def test_ring_tap_refused():
    with pytest.raises(ParameterError, match="tap"):
        guard_ring(mirror(**NMOS), tap="xtap")


def test_ring_wrong_tap_for_devices():
    with pytest.raises(ParameterError, match="p-type"):
        guard_ring(mirror(**NMOS), tap="ntap", net="VDD")
    with pytest.raises(ParameterError, match="n-type"):
        guard_ring(mirror(device="sg13_hv_pmos", w=1.0, l=1.0), tap="ptap")


@pytest.mark.parametrize("net", ["VDD", "IN", "OUT"])
def test_ring_net_must_be_the_bulk(net):
    with pytest.raises(ParameterError) as error:
        guard_ring(mirror(**NMOS), tap="ptap", net=net)
    assert error.value.parameter == "net"
    assert "bulk" in str(error.value) and "VSS" in str(error.value)


def test_ring_net_of_pmos_must_be_the_bulk():
    with pytest.raises(ParameterError, match="bulk"):
        guard_ring(mirror(device="sg13_lv_pmos", w=1.0, l=1.0), tap="ntap", net="VSS")
    assert guard_ring(mirror(device="sg13_lv_pmos", w=1.0, l=1.0), tap="ntap", net="VDD").port("VDD")


def test_ring_around_nothing_refused(tmp_path):
    layout = db.Layout()
    empty = testcells.assemble("empty", [], layout)
    with pytest.raises(ParameterError) as error:
        guard_ring(empty, tap="ptap", net="VSS")
    assert error.value.parameter == "around"


def test_ring_too_narrow():
    with pytest.raises(ParameterError, match="0.3"):
        guard_ring(mirror(**NMOS), width=0.295)


@pytest.mark.parametrize("clearance, accepted", [(0.495, False), (0.5, True)])
def test_ring_clearance_limit(clearance, accepted):
    if accepted:
        assert guard_ring(mirror(**NMOS), clearance=clearance).devices
    else:
        with pytest.raises(ParameterError) as error:
            guard_ring(mirror(**NMOS), clearance=clearance)
        assert error.value.parameter == "clearance"


@pytest.mark.parametrize("parameter", ["width", "clearance"])
@pytest.mark.parametrize("value", [math.nan, math.inf, "1"])
def test_ring_sizes_not_finite(parameter, value):
    with pytest.raises(ParameterError) as error:
        guard_ring(mirror(**NMOS), **{parameter: value})
    assert error.value.parameter == parameter


# Placement order

def test_sequence_interdigitated():
    assert sequence(2, 2, "interdigitated") == list("ABAB")
    assert sequence(1, 4, "interdigitated") == list("BBABB")
    assert sequence(4, 1, "interdigitated") == list("AABAA")
    assert sequence(3, 3, "interdigitated") == list("ABABAB")


def test_sequence_common_centroid():
    assert sequence(2, 2, "common_centroid") == list("ABBA")
    assert sequence(1, 4, "common_centroid") == list("BBABB")
    assert sequence(4, 2, "common_centroid") == list("ABAABA")
    for inputs, outputs in [(2, 2), (1, 4), (4, 2), (2, 6)]:
        order = sequence(inputs, outputs, "common_centroid")
        assert order == order[::-1]
        assert order.count("A") == inputs and order.count("B") == outputs


def test_two_rows_turn_the_second():
    assert row_orders((2, 2), "common_centroid", 2) == [list("AB"), list("BA")]
    assert row_orders((2, 4), "common_centroid", 2) == [list("BAB"), list("BAB")]
    assert row_orders((2, 2), "interdigitated", 2) == [list("AB"), list("AB")]


def centroid(result, prefix):
    centres = [device.centre for device in result.devices if device.name.startswith(prefix)]
    return (sum(x for x, _ in centres) / len(centres), sum(y for _, y in centres) / len(centres))


@pytest.mark.parametrize("cell", ["mirror_n", "mirror_p", "mirror_hvn", "mirror_hvp"])
def test_matched_test_cells_share_a_centroid(cell):
    result = testcells.CELLS[cell]()
    for prefix in ("MA", "MCA"):
        found = [device for device in result.devices if device.name.startswith(prefix)]
        if not found:
            continue
        partner = prefix.replace("A", "B")
        assert centroid(result, prefix) == pytest.approx(centroid(result, partner), abs=0.001)


def test_series_levels_share_a_centroid():
    # Every step of the chain, not only the side as a whole
    result = testcells.mirror_n()
    for step in range(testcells.MIRROR_N["series"]):
        a = [d.centre for d in result.devices if d.name.startswith("MA") and d.name.endswith(f"_{step}")]
        b = [d.centre for d in result.devices if d.name.startswith("MB") and d.name.endswith(f"_{step}")]
        assert len(a) == len(b) == 2
        mean = lambda points: (sum(p[0] for p in points) / 2, sum(p[1] for p in points) / 2)  # noqa: E731
        assert mean(a) == pytest.approx(mean(b), abs=0.001)


def test_interdigitated_is_not_common_centroid():
    result = mirror(**NMOS, ratio=(2, 2))
    assert centroid(result, "MA")[0] != pytest.approx(centroid(result, "MB")[0], abs=0.1)


# Netlists carry every device, dummies included

def test_netlist_has_dummies(tmp_path):
    result = build(tmp_path, **NMOS, ratio=(1, 2))
    lines = [line for line in result.subcircuit().splitlines() if line.startswith("x")]
    assert len(lines) == 3 + 2
    assert sum(line.split()[1:5] == ["VSS"] * 4 for line in lines) == 2
    assert result.port_order == ("IN", "OUT", "VSS")


def test_cascode_netlist(tmp_path):
    result = build(tmp_path, **NMOS, ratio=(2, 2), cascode=True, cascode_l=0.5)
    text = result.subcircuit()
    assert text.count("sg13_lv_nmos") == 2 * (4 + 2)
    assert "xMCA0 IN IN XA VSS" in text
    assert "xMA0 XA XA VSS VSS" in text
    assert " OUT IN XB VSS" in text


def test_series_netlist(tmp_path):
    text = build(tmp_path, **NMOS, series=3).subcircuit()
    assert "xMA0_0 MA0_1 IN VSS VSS" in text
    assert "xMA0_1 MA0_2 IN MA0_1 VSS" in text
    assert "xMA0_2 IN IN MA0_2 VSS" in text
    assert "xMB0_2 OUT IN MB0_2 VSS" in text


@pytest.mark.parametrize("device, rail", [("sg13_hv_nmos", "VSS"), ("sg13_hv_pmos", "VDD")])
def test_hv_netlist(tmp_path, device, rail):
    result = build(tmp_path, device=device, w=1.0, l=1.0)
    assert result.port_order == ("IN", "OUT", rail)
    assert f"xMB0 OUT IN {rail} {rail} {device} w=1u l=1u ng=1" in result.subcircuit()


def test_ports_on_metal(tmp_path):
    result = build(tmp_path, device="sg13_lv_pmos", w=1.0, l=1.0)
    assert {port.name for port in result.ports} == {"IN", "OUT", "VDD"}
    assert all(port.layer == "Metal2" for port in result.ports)


# Contact rows on the grid

def test_cut_positions_keep_spacing_off_grid():
    from alrik.core import cut_positions

    for start in [0.0, 0.0025, 1.2375, -2.6975, 3.3333]:
        cuts = cut_positions(start, start + 5.0, 0.16, 0.18)
        assert len(cuts) == 15
        gaps = [round(b - a - 0.16, 6) for a, b in zip(cuts, cuts[1:])]
        assert min(gaps) >= 0.18
        assert all(abs(cut / 0.005 - round(cut / 0.005)) < 1e-6 for cut in cuts)
        assert cuts[0] >= start - 0.0025 and cuts[-1] + 0.16 <= start + 5.0 + 0.0025


def test_cut_positions_limits():
    from alrik.core import cut_positions

    assert cut_positions(0.0, 0.155, 0.16, 0.18) == []
    assert cut_positions(0.0, 0.16, 0.16, 0.18) == [0.0]
    assert len(cut_positions(0.0, 0.495, 0.16, 0.18)) == 1
    assert len(cut_positions(0.0, 0.5, 0.16, 0.18)) == 2
