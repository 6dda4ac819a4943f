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


def test_instances_keep_parameters_and_every_leaf():
    leaves = netcheck.instances(_read("tap_gates"), "tap_user")
    found = {path: (nodes, model, parameters) for path, nodes, model, parameters in leaves}
    assert found["x1.XN2"] == (["VDD", "x1.TAIL", "x1.TAIL", "VSS"], "sg13_hv_nmos", ["w=2u", "l=1u", "ng=1"])
    assert sorted(found) == ["XP1", "x1.XN1", "x1.XN2"]


def test_instance_with_a_node_short_of_its_subcircuit_fails():
    short = _read("tap_gates").replace("x1 VDD VSS VTAP OUT tap_user_pair", "x1 VDD VSS VTAP tap_user_pair")
    with pytest.raises(netcheck.NetlistError, match="has 4 ports, got 3"):
        netcheck.instances(short, "tap_user")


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
