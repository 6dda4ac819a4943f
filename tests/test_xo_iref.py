import pathlib

import pytest

from xo32k import iref, netlist

CASES = pathlib.Path(__file__).parent / "cases"
LADDER = (CASES / "xo_iref_ladder.spice").read_text()


# Hand figure CSC VDD/5 f4k

def test_hand_current_at_each_corner():
    assert iref.hand_current(0.9) * 1e12 == pytest.approx(198.97, abs=0.01)
    assert iref.hand_current(0.8, "wcs") * 1e12 == pytest.approx(194.55, abs=0.01)
    assert iref.hand_current(1.2, "bcs") * 1e12 == pytest.approx(238.77, abs=0.01)


def test_hand_current_from_its_parts():
    side = 13.36
    csc = 1.5e-15 * side**2 + 4 * 40e-18 * side
    assert iref.hand_current(0.9) == pytest.approx(csc * 0.9 / 5 * 4096, rel=1e-6)


def test_hand_current_follows_vdd():
    assert iref.hand_current(1.2) / iref.hand_current(0.6) == pytest.approx(2.0, rel=1e-9)


def test_hand_current_refuses_bad_input():
    with pytest.raises(ValueError):
        iref.hand_current(0)
    with pytest.raises(ValueError):
        iref.hand_current(0.9, "nominal")


def test_parameters_refuse_a_file_without_params(tmp_path):
    empty = tmp_path / "params.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(ValueError):
        iref.parameters(empty)


# VTAP position on the ladder

def test_ladder_tap_of_the_case():
    assert iref.ladder_tap(LADDER) == 2
    assert iref.ladder_tap(LADDER, "VREF") == 1
    assert iref.ladder_tap(LADDER, "VDD") == 5


def test_ladder_tap_refuses_a_net_off_the_ladder():
    with pytest.raises(iref.NetlistError):
        iref.ladder_tap(LADDER, "VREG")


def test_ladder_tap_refuses_four_devices():
    short = LADDER.replace("XML1 VSS VSS VREF VREF", "XML1 VREF VREF VREF VREF")
    with pytest.raises(iref.NetlistError):
        iref.ladder_tap(short)


def test_ladder_tap_refuses_unequal_devices():
    unequal = LADDER.replace("XML3 VTAP VTAP LAD3 LAD3 sg13_hv_pmos w=120u", "XML3 VTAP VTAP LAD3 LAD3 sg13_hv_pmos w=100u")
    with pytest.raises(iref.NetlistError):
        iref.ladder_tap(unequal)


def test_ladder_tap_refuses_a_missing_cell():
    with pytest.raises(iref.NetlistError):
        iref.ladder_tap(LADDER.replace(".subckt xo_iref", ".subckt other"))


def test_schematic_takes_vtap_xo_tap_devices_up(tmp_path):
    out = tmp_path / "xo_iref.spice"
    netlist.netlist("xo_iref", netlist.HERE / "xo_iref.sch", out, tmp_path / "raw")
    assert iref.ladder_tap(out.read_text()) == int(iref.parameters()["xo_tap"])


# Devices on ladder taps

def test_tap_gates_of_the_case():
    case = LADDER.replace(".ends", "XMA1A XB VREF TAIL1 TAIL1 sg13_hv_pmos w=20u l=2u ng=2 m=1\n.ends")
    assert iref.tap_gates(case) == [("XMA1A", "VREF")]


def test_tap_gates_find_a_start_up_device_on_a_tap():
    case = LADDER.replace(".ends", "XMSPL SUP LAD3 VSS VSS sg13_hv_nmos w=0.3u l=160u ng=1 m=1\n"
                                   "XMA1A XB VREF TAIL1 TAIL1 sg13_hv_pmos w=20u l=2u ng=2 m=1\n.ends")
    assert iref.tap_gates(case) == [("XMA1A", "VREF"), ("XMSPL", "LAD3")]


def test_tap_gates_refuse_a_broken_ladder():
    with pytest.raises(iref.NetlistError):
        iref.tap_gates(LADDER.replace("XML1 VSS VSS VREF VREF", "XML1 VREF VREF VREF VREF"))


def test_schematic_hangs_only_a1_on_a_tap(tmp_path):
    out = tmp_path / "xo_iref.spice"
    netlist.netlist("xo_iref", netlist.HERE / "xo_iref.sch", out, tmp_path / "raw")
    assert iref.tap_gates(out.read_text()) == [("xa1.XMA1A", "VREF")]
