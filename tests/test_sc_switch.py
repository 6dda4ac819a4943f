import math
from functools import partial
from pathlib import Path

import drawn
import pytest
from spice import bench_at_tt, figure, ngspice

from alrik import kit, sc_switch, testcells
from alrik.sc_switch import check, dummy_size

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
HV = dict(device="sg13_hv_nmos", w=0.6, l=0.45)


build = partial(drawn.build, sc_switch)
refused = partial(drawn.refused, sc_switch)


def lines(result):
    return [line.split() for line in result.subcircuit().splitlines() if line.startswith("x")]


# Devices

@pytest.mark.parametrize("device", ["nokit", "nokit_hv_nmos", "", None, "sg13_hv_pmos", "sg13_lv_pmos"])
def test_unknown_or_pmos_device(tmp_path, device):
    refused(tmp_path, "device", ["sg13_lv_nmos", "sg13_hv_nmos"], **{**HV, "device": device})


# The dummies are half the switch, so the switch is at least twice the kit minimum

@pytest.mark.parametrize("device, least", [("sg13_hv_nmos", 0.3), ("sg13_lv_nmos", 0.15)])
def test_switch_under_twice_the_minimum(tmp_path, device, least):
    refused(tmp_path, "w", ["twice", f"{least}", device], device=device, w=2 * least - 0.01, l=1.0)


@pytest.mark.parametrize("device, least", [("sg13_hv_nmos", 0.3), ("sg13_lv_nmos", 0.15)])
def test_switch_at_twice_the_minimum(tmp_path, device, least):
    result = build(tmp_path, device=device, w=2 * least, l=1.0)
    dummies = [line for line in lines(result) if line[0].startswith("xMND")]
    assert len(dummies) == 2
    assert all(f"w={least:g}u" in line for line in dummies)


def test_minimum_switch_without_dummies(tmp_path):
    result = build(tmp_path, device="sg13_hv_nmos", w=0.3, l=0.45, dummies=False)
    assert [line[0] for line in lines(result)] == ["xMNS"]
    assert result.port_order == ("IN", "OUT", "CLK", "VSS")


def test_minimum_fingers_even(tmp_path):
    # Two fingers of the hv minimum: each dummy is one such finger
    result = build(tmp_path, device="sg13_hv_nmos", w=0.3, l=0.45, fingers=2)
    assert ["xMNDO", "OUT", "CLKB", "OUT", "VSS", "sg13_hv_nmos", "w=0.3u", "l=0.45u", "ng=1"] in lines(result)
    for finger in ("xMNSF0", "xMNSF1"):
        assert [finger, "OUT", "CLK", "IN", "VSS", "sg13_hv_nmos", "w=0.3u", "l=0.45u", "ng=1"] in lines(result)


@pytest.mark.parametrize("fingers", [1, 3])
def test_minimum_fingers_odd_refused(tmp_path, fingers):
    refused(tmp_path, "w", ["twice", "odd"], device="sg13_hv_nmos", w=0.3, l=0.45, fingers=fingers)


def test_dummy_size():
    assert dummy_size(0.3, 2) == (0.3, 1)
    assert dummy_size(0.6, 1) == (0.3, 1)
    assert dummy_size(0.6, 3) == (0.3, 3)
    assert dummy_size(1.0, 4) == (1.0, 2)


def test_dummy_off_grid(tmp_path):
    # 0.605 / 2 is off the 5 nm grid
    refused(tmp_path, "w", ["10 nm"], **{**HV, "w": 0.605})


def test_narrow_dummy_finger_needs_10nm(tmp_path):
    # lv: 0.31 / 2 = 0.155, under 0.3 um and no whole number of 10 nm
    refused(tmp_path, "w", ["20 nm"], device="sg13_lv_nmos", w=0.31, l=0.13)
    build(tmp_path, device="sg13_lv_nmos", w=0.32, l=0.13)


def test_narrow_switch_finger_needs_10nm(tmp_path):
    refused(tmp_path, "w", ["10 nm"], device="sg13_lv_nmos", w=0.155, l=0.13, dummies=False)


# Sizes against the kit

@pytest.mark.parametrize("l, accepted", [(0.445, False), (0.45, True)])
def test_length_limit(tmp_path, l, accepted):
    if accepted:
        build(tmp_path, **{**HV, "l": l})
    else:
        refused(tmp_path, "l", ["0.45", "minimum"], **{**HV, "l": l})


def test_width_under_kit_minimum(tmp_path):
    refused(tmp_path, "w", ["0.3", "minimum"], **{**HV, "w": 0.295}, dummies=False)


def test_width_over_kit_maximum(tmp_path):
    refused(tmp_path, "w", ["10.0", "maximum"], **{**HV, "w": 10.01})


@pytest.mark.parametrize("parameter", ["w", "l", "inverter_w", "inverter_l", "pmos_w", "pmos_l"])
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "0.6"])
def test_not_a_finite_number(tmp_path, parameter, value):
    refused(tmp_path, parameter, [], **{**HV, parameter: value})


@pytest.mark.parametrize("parameter", ["w", "l"])
def test_size_missing(tmp_path, parameter):
    refused(tmp_path, parameter, ["number"], **{**HV, parameter: None})


@pytest.mark.parametrize("series", [0, 3, 1.0, True, "2"])
def test_series_out_of_range(tmp_path, series):
    refused(tmp_path, "series", ["1 to 2"], **HV, series=series)


@pytest.mark.parametrize("fingers", [0, 101, 1.5])
def test_fingers_out_of_range(tmp_path, fingers):
    refused(tmp_path, "fingers", ["1 to 100"], **HV, fingers=fingers)


@pytest.mark.parametrize("flag", ["dummies", "transmission"])
@pytest.mark.parametrize("value", [1, "yes", None])
def test_flags_are_booleans(tmp_path, flag, value):
    refused(tmp_path, flag, ["True or False"], **HV, **{flag: value})


# The inverter takes one size for both devices, at least the larger of their minimums

def test_inverter_defaults_to_the_larger_minimum():
    sizes = check(**HV)
    assert (sizes.inverter_w, sizes.inverter_l) == (0.3, 0.45)


@pytest.mark.parametrize("parameter, value, word", [("inverter_w", 0.295, "0.3"), ("inverter_l", 0.445, "0.45"),
                                                    ("inverter_w", 10.005, "10.0")])
def test_inverter_sizes(tmp_path, parameter, value, word):
    refused(tmp_path, parameter, [word], **HV, **{parameter: value})


@pytest.mark.parametrize("larger", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_inverter_takes_the_larger_minimum_either_way(monkeypatch, larger):
    limits = kit.device_limits

    def raised(device):
        found = dict(limits(device))
        if device == larger:
            found.update(min_w=0.5, min_l=0.6)
        else:
            found.update(min_w=0.3, min_l=0.4)
        return found

    monkeypatch.setattr(kit, "device_limits", raised)
    sizes = check(device="sg13_hv_nmos", w=1.0, l=1.0)
    assert (sizes.inverter_w, sizes.inverter_l) == (0.5, 0.6)


def test_inverter_length_between_the_two_minimums(tmp_path):
    # 0.42 um is above the hv PMOS minimum (0.4) and under the hv NMOS minimum (0.45)
    refused(tmp_path, "inverter_l", ["sg13_hv_nmos"], **HV, inverter_l=0.42)


# Netlist

def test_netlist_of_the_switch(tmp_path):
    result = build(tmp_path, **HV)
    found = {line[0]: line[1:] for line in lines(result)}
    assert found["xMNS"][:5] == ["OUT", "CLK", "IN", "VSS", "sg13_hv_nmos"]
    assert found["xMNDI"][:5] == ["IN", "CLKB", "IN", "VSS", "sg13_hv_nmos"]
    assert found["xMNDO"][:5] == ["OUT", "CLKB", "OUT", "VSS", "sg13_hv_nmos"]
    assert found["xMNI1"][:5] == ["CLKB", "CLK", "VSS", "VSS", "sg13_hv_nmos"]
    assert found["xMPI1"][:5] == ["CLKB", "CLK", "VDD", "VDD", "sg13_hv_pmos"]
    assert result.port_order == ("IN", "OUT", "CLK", "VDD", "VSS")
    assert {port.name for port in result.ports} == set(result.port_order)


def test_lv_switch_has_an_lv_inverter(tmp_path):
    result = build(tmp_path, device="sg13_lv_nmos", w=0.3, l=0.13)
    models = {line[0]: line[5] for line in lines(result)}
    assert models["xMPI1"] == "sg13_lv_pmos"
    assert models["xMNI1"] == "sg13_lv_nmos"


def test_series_chain(tmp_path):
    found = {line[0]: line[1:5] for line in lines(build(tmp_path, **HV, series=2))}
    assert found["xMNS_0"] == ["p0_MN_1", "CLK", "IN", "VSS"]
    assert found["xMNS_1"] == ["OUT", "CLK", "p0_MN_1", "VSS"]
    assert "xMNDO" in found and "xMNDI" in found


# Every option draws, joins included

@pytest.mark.parametrize("fingers", [1, 2])
@pytest.mark.parametrize("series", [1, 2])
@pytest.mark.parametrize("dummies", [True, False])
@pytest.mark.parametrize("transmission", [True, False])
def test_every_option_draws(fingers, series, dummies, transmission):
    result = sc_switch(**HV, fingers=fingers, series=series, dummies=dummies, transmission=transmission)
    count = series * fingers * (1 + transmission) + 2 * dummies * (1 + transmission)
    count += (dummies or transmission) * 2 * (1 + (dummies and transmission))
    assert len(result.devices) == count


# The test cell's pedestal against a hand calculation and against the cell without dummies

def hand_pedestal_mv(dummies):
    """Overlap and channel charge of the test cell's switch onto its hold capacitor, tt, mV.

    The hv NMOS model (sg13g2_moshv_parm.lib, schematic) has an overlap of lov = 63.866 nm under
    toxovo = 7.4256 nm and an outer fringe of cfrw = 1.2e-16 divided by ng on each side, which
    the model applies as 0.12 fF per um of width (its cgdol is 0.239 fF at w = 0.6 um, ng = 1,
    and 0.194 fF at ng = 2). Every finger of the switch and of a dummy is a device of one finger,
    so each carries the whole fringe. The threshold is 0.68 V at VSB = 0.18 V. The channel charge
    leaves half to each side on a fast edge, and a dummy takes its whole channel charge and both
    overlaps from the node, so with dummies the hand figure is zero.
    """
    vdd, held = 0.9, 0.18
    oxide = 3.9 * 8.854e-12 / 7.4256e-9
    overlap, fringe = oxide * 63.866e-9, 1.2e-16 / 1e-6
    width, length = 0.6e-6, 0.45e-6
    hold = kit.si("1.5m") * 8.12e-6 ** 2 + 40e-18 * 4 * 8.12
    channel = oxide * width * (length - 2 * 63.866e-9) * max(0.0, vdd - held - 0.68)
    charge = -(overlap * width + fringe * width) * vdd - channel / 2
    if dummies:
        half = width / 2
        charge += 2 * (overlap * half + fringe * half) * vdd + channel / 2
    return charge / hold * 1000


def pedestal_at_tt(netlist, folder):
    return figure(ngspice(bench_at_tt("sc_switch", netlist), folder), "pedestal_mv")


def test_hand_pedestal():
    # Overlap and fringe dominate: 0.250 fF onto 100.2 fF for a 0.9 V swing is 2.25 mV of the 2.43 mV
    assert hand_pedestal_mv(False) == pytest.approx(-2.43, abs=0.01)
    assert hand_pedestal_mv(True) == 0.0


def test_pedestal_with_and_without_dummies(tmp_path):
    assert testcells.main([str(tmp_path), "sc_switch"]) == 0
    with_dummies = pedestal_at_tt(tmp_path / "netlist/sc_switch.spice", tmp_path / "with")
    without = pedestal_at_tt(CASES / "sc_switch_no_dummies.spice", tmp_path / "without")
    assert without == pytest.approx(hand_pedestal_mv(False), rel=0.15)
    assert with_dummies == pytest.approx(hand_pedestal_mv(True), abs=0.1)
    assert abs(with_dummies) < 0.25 * abs(without)
