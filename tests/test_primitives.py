import pytest

from alrik import ParameterError, guard_ring, mirror, transistor
from alrik import kit
from alrik.mirror import sequence


def build(tmp_path, **settings):
    """Draws a mirror and writes it, as the test cells do."""
    result = mirror(**settings)
    result.write_gds(tmp_path / "cell.gds")
    result.write_spice(tmp_path / "cell.spice")
    return result


def refused(tmp_path, parameter, words, **settings):
    with pytest.raises(ParameterError) as error:
        build(tmp_path, **settings)
    assert error.value.parameter == parameter
    for word in words:
        assert word in str(error.value)
    assert list(tmp_path.iterdir()) == []


NMOS = dict(device="sg13_lv_nmos", w=1.0, l=1.0)


# Kit limits and rules come from the kit's own table

def test_limits_from_kit():
    assert kit.device_limits("sg13_lv_nmos") == {"min_w": 0.15, "max_w": 10.0, "min_l": 0.13, "max_l": 10.0,
                                                  "max_fingers": 100}
    assert kit.rule("cont_space") == 0.18
    assert kit.rule("Cnt_a") == 0.16


# Sizes just past each limit, and just inside

@pytest.mark.parametrize("value", [0.145, -1.0, 0.0])
def test_width_under_minimum(tmp_path, value):
    refused(tmp_path, "w", ["0.15", "minimum"], **{**NMOS, "w": value})


def test_width_over_maximum(tmp_path):
    refused(tmp_path, "w", ["10.0", "maximum"], **{**NMOS, "w": 10.005})


def test_length_under_minimum(tmp_path):
    refused(tmp_path, "l", ["0.13", "minimum"], **{**NMOS, "l": 0.125})


def test_length_over_maximum(tmp_path):
    refused(tmp_path, "l", ["10.0", "maximum"], **{**NMOS, "l": 10.005})


def test_cascode_length_under_minimum(tmp_path):
    refused(tmp_path, "cascode_l", ["0.13"], **NMOS, cascode=True, cascode_l=0.12)


def test_size_off_grid(tmp_path):
    refused(tmp_path, "w", ["5 nm"], **{**NMOS, "w": 1.0012})


def test_size_not_a_number(tmp_path):
    refused(tmp_path, "w", ["number"], **{**NMOS, "w": "1u"})


def test_smallest_device_draws(tmp_path):
    result = build(tmp_path, device="sg13_lv_pmos", w=0.15, l=0.13)
    assert (tmp_path / "cell.gds").stat().st_size > 0
    assert "w=0.15u l=0.13u" in result.subcircuit()


def test_largest_device_draws(tmp_path):
    build(tmp_path, device="sg13_lv_nmos", w=10.0, l=10.0)


# Device names

@pytest.mark.parametrize("device", ["nokit_lv_nmos", "nmos", ""])
def test_unknown_device(tmp_path, device):
    refused(tmp_path, "device", ["sg13_lv_nmos", "sg13_lv_pmos"], **{**NMOS, "device": device})


def test_unknown_device_single(tmp_path):
    with pytest.raises(ParameterError, match="device"):
        transistor("nokit_nmos", w=1.0, l=1.0)


# Ratios, fingers and placement that can't be placed

@pytest.mark.parametrize("ratio", [(0, 1), (1, 0), (1,), (1, 1, 1), (1.5, 1), (-1, 2), "1:1", (True, 1)])
def test_ratio_refused(tmp_path, ratio):
    refused(tmp_path, "ratio", ["unit"], **NMOS, ratio=ratio)


def test_ratio_too_many_units(tmp_path):
    refused(tmp_path, "ratio", ["64"], **NMOS, ratio=(32, 33))


def test_common_centroid_odd_odd(tmp_path):
    refused(tmp_path, "ratio", ["even"], **NMOS, ratio=(1, 3), placement="common_centroid")


@pytest.mark.parametrize("fingers", [0, 101, 2.5, -1])
def test_fingers_refused(tmp_path, fingers):
    refused(tmp_path, "fingers", ["1 to 100"], **NMOS, fingers=fingers)


def test_placement_refused(tmp_path):
    refused(tmp_path, "placement", ["interdigitated", "common_centroid"], **NMOS, placement="spiral")


# Guard ring settings

def test_ring_tap_refused():
    with pytest.raises(ParameterError, match="tap"):
        guard_ring(mirror(**NMOS), tap="xtap")


def test_ring_wrong_tap_for_devices():
    with pytest.raises(ParameterError, match="p-type"):
        guard_ring(mirror(**NMOS), tap="ntap", net="VDD")
    with pytest.raises(ParameterError, match="n-type"):
        guard_ring(mirror(device="sg13_lv_pmos", w=1.0, l=1.0), tap="ptap")


def test_ring_too_narrow():
    with pytest.raises(ParameterError, match="0.3"):
        guard_ring(mirror(**NMOS), width=0.295)


# Placement order

def test_sequence_interdigitated():
    assert sequence(2, 2, "interdigitated") == list("ABAB")
    assert sequence(1, 4, "interdigitated") == list("BBABB")
    assert sequence(4, 1, "interdigitated") == list("AABAA")


def test_sequence_common_centroid():
    assert sequence(2, 2, "common_centroid") == list("ABBA")
    assert sequence(1, 4, "common_centroid") == list("BBABB")
    assert sequence(4, 2, "common_centroid") == list("ABAABA")
    for inputs, outputs in [(2, 2), (1, 4), (4, 2), (2, 6)]:
        order = sequence(inputs, outputs, "common_centroid")
        assert order == order[::-1]
        assert order.count("A") == inputs and order.count("B") == outputs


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
