import pathlib

import pytest

from xo32k import netcheck

CASES = pathlib.Path(__file__).parent / "cases/netcheck"


def _read(name):
    return (CASES / f"{name}.spice").read_text()


def test_flattening_names_nets_from_the_top():
    devices = netcheck.transistors(_read("tap_gates"), "tap_user")
    assert ("x1.XN1", "sg13_hv_nmos", "OUT", "VTAP", "x1.TAIL", "VSS") in devices
    assert len(devices) == 3


def test_hv_gates_on_the_tap_pass():
    assert netcheck.lv_gates_on(_read("tap_gates"), "tap_user", ["VTAP"]) == []
    assert netcheck.main([str(CASES / "tap_gates.spice"), "tap_user", "VTAP"]) == 0


def test_lv_gate_on_the_tap_fails():
    found = netcheck.lv_gates_on(_read("tap_gates_lv"), "tap_user", ["vtap"])
    assert [device[0] for device in found] == ["x1.XN1"]
    assert netcheck.main([str(CASES / "tap_gates_lv.spice"), "tap_user", "VTAP"]) == 1


@pytest.mark.parametrize("case, top", [("unclosed", "open"), ("tap_gates", "nokit_cell"), ("missing", "x")])
def test_broken_or_missing_netlist_fails(case, top):
    assert netcheck.main([str(CASES / f"{case}.spice"), top, "VTAP"]) == 1
