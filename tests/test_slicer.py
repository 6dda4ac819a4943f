import pathlib
import re

import pytest

from xo32k import netcheck, netlist, slicer_check
from xo32k.slicer_check import CheckError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "xo_slicer_tt.txt"
PINS = {"sg13_lv_nmos": "dgsb", "sg13_lv_pmos": "dgsb", "sg13_hv_nmos": "dgsb", "sg13_hv_pmos": "dgsb",
        "cap_cmim": ("c0", "c1")}


def flat_devices(text, top):
    """Every kit device under `top`, keyed by instance path, with nets named from the top and sizes in um."""
    found = {}
    for path, nodes, model, parameters in netcheck.instances(text, top):
        values = dict(word.split("=", 1) for word in parameters)
        sizes = {key: values[key].strip("{}") for key in ("w", "l")}
        sizes = {key: float(value[:-1]) if value.endswith("u") else value for key, value in sizes.items()}
        found[path] = {"model": model, "kind": model.split("_")[1] if "_" in model else model,
                       "nets": dict(zip(PINS[model], nodes)), **sizes}
    return found


@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xo_slicer")
    netlist.netlist("xo_slicer", netlist.HERE / "xo_slicer.sch", folder / "xo_slicer.spice", folder / "xschem")
    return flat_devices((folder / "xo_slicer.spice").read_text(), "xo_slicer")


# Schematic

def test_symbol_and_configuration_port_order():
    symbol = (ROOT / "xo32k" / "xo_slicer.sym").read_text()
    order = re.findall(r"^B 5 .*\{name=(\w+) dir=", symbol, re.M)
    config = (ROOT / "signoff" / "xo32k.toml").read_text()
    ports = re.search(r'name = "xo_slicer"\nports = "([^"]+)"', config).group(1).split()
    assert order == ports == ["VDD", "VSS", "XI", "XO", "VTAP", "IBS", "IBT", "CLK32K"]


def test_steering_cascodes_feed_the_two_ramps(devices):
    assert devices["xrampp.XMC"]["nets"]["d"] == "RP" and devices["xrampn.XMC"]["nets"]["d"] == "RN"
    assert devices["xrampp.XMC"]["nets"]["s"] == devices["xrampn.XMC"]["nets"]["s"] == devices["XMKS"]["nets"]["d"]
    for name in ("xrampp.XCR", "xrampn.XCR"):
        assert devices[name]["w"] == devices[name]["l"] == "xo_cramp_side"


@pytest.mark.parametrize("net", ["VTAP", "RP", "RN"])
def test_only_hv_gates_on_the_tap_and_the_ramps(devices, net):
    gates = [part for part in devices.values() if part["model"] != "cap_cmim" and part["nets"]["g"] == net]
    assert gates
    assert all(part["kind"].startswith("hv") for part in gates)


def test_crossing_sinks_exceed_half_the_tail(devices):
    # 0.55 of the tail each: both drains sit low at the crossing, so neither pair side saturates.
    # The hv mirror units are the diodes that carry IREF, MBT on IBT (p) and MBN on VBN (n).
    p_unit = devices["xbias.XMBT"]
    n_unit = devices["xbias.XMBN"]
    tail = devices["xcross.XMTT"]["w"] / p_unit["w"]
    for name in ("xcross.XMS1", "xcross.XMS2"):
        sink = devices[name]["w"] / n_unit["w"]
        assert devices[name]["l"] == n_unit["l"]
        assert 0.5 < sink / tail < 0.6


def test_sources_and_resets_are_hv(devices):
    for name in ("XMKS", "XMBS", "xcross.XMTT", "xbias.XMBT", "xrampp.XMR", "xrampn.XMR", "xrampp.XMC", "xrampn.XMC"):
        assert devices[name]["kind"].startswith("hv"), name


def test_ramp_current_never_passes_the_pair(devices):
    pair_drains = {devices["xcross.XMP1"]["nets"]["d"], devices["xcross.XMP2"]["nets"]["d"]}
    assert not pair_drains & {"K", "RP", "RN"}


# Hand calculation of the delay

def test_hand_ramp_time():
    # 3 x 21.83 fF / (8 x 270 fF x 4096 Hz)
    assert slicer_check.ramp_time(21.83e-15) == pytest.approx(7.402e-6, rel=1e-3)


def test_tt_run_agrees_with_the_hand_calculation():
    rows = slicer_check.compare(slicer_check.read_figures(CASE.read_text()))
    assert [name for name, _, _ in rows] == ["ramp_us", "delay_rise_us"]


def test_doubled_ramp_fails():
    text = CASE.read_text().replace("ramp_total_ff = 21.6681", "ramp_total_ff = 43.3362")
    with pytest.raises(CheckError, match="ramp_us"):
        slicer_check.compare(slicer_check.read_figures(text))


def test_just_past_the_tolerance_fails_and_just_inside_passes():
    figures = slicer_check.read_figures(CASE.read_text())
    hand = slicer_check.ramp_time(figures["ramp_total_ff"] * 1e-15) * 1e6
    slicer_check.compare({**figures, "ramp_us": hand * 0.71, "delay_rise_us": figures["delay_rise_us"]})
    with pytest.raises(CheckError, match="ramp_us"):
        slicer_check.compare({**figures, "ramp_us": hand * 0.69})


def test_edge_from_the_other_ramp_fails():
    # CLK32K taken from the valley ramp lands half a period later
    text = CASE.read_text().replace("delay_rise_us = 9.9681", "delay_rise_us = 25.23")
    with pytest.raises(CheckError, match="delay_rise_us"):
        slicer_check.compare(slicer_check.read_figures(text))


def test_missing_figure_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("trip_delay_us"))
    with pytest.raises(CheckError, match="trip_delay_us"):
        slicer_check.read_figures(text)


def test_garbled_figure_fails():
    text = CASE.read_text().replace("ramp_us = 5.6622", "ramp_us = 5.66.22")
    with pytest.raises(CheckError, match="ramp_us"):
        slicer_check.read_figures(text)


def test_unreadable_log_fails(tmp_path):
    assert slicer_check.main([str(tmp_path / "absent.log")]) == 1
