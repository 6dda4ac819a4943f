import math

import klayout.db as db
import pytest

from alrik import ParameterError, kit
from alrik.core import new_layout, via_stack
from alrik.mim import capacitance, mim, top_plate


def shapes(result, name):
    return db.Region(result.cell.begin_shapes_rec(kit.layer(result.layout, name)))


# Sizes

def test_least_side_from_kit():
    assert kit.rule("Mim_a") == 1.14
    assert top_plate(2.4, 2.4) == (2.52, 2.52)
    mim(2.4, 2.4)


@pytest.mark.parametrize("parameter", ["w", "l"])
def test_top_plate_under_tm1_a(parameter):
    # Under 2.4 um the PCell's plate holds one Vmim column and is 1.26 um across
    sizes = {"w": 5.0, "l": 5.0, parameter: 2.395}
    with pytest.raises(ParameterError) as error:
        mim(**sizes)
    assert error.value.parameter == parameter
    assert "TM1.a (1.64 um)" in str(error.value)


def test_least_area_from_kit():
    # 1.14 um square is 1.2996 um2, under MIM.f
    assert kit.rule("Mim_f") == 1.3
    with pytest.raises(ParameterError) as error:
        mim(1.14, 1.14)
    assert error.value.parameter == "l"
    assert "1.3 um2" in str(error.value)
    with pytest.raises(ParameterError) as error:
        mim(1.14, 1.145)
    assert "TM1.a" in str(error.value)


@pytest.mark.parametrize("parameter", ["w", "l"])
def test_side_under_mim_a(parameter):
    sizes = {"w": 5.0, "l": 5.0, parameter: 1.13}
    with pytest.raises(ParameterError) as error:
        mim(**sizes)
    assert error.value.parameter == parameter
    assert "1.14" in str(error.value)


@pytest.mark.parametrize("value", [math.nan, math.inf, "10", None])
def test_side_not_a_number(value):
    with pytest.raises(ParameterError) as error:
        mim(value, 5.0)
    assert error.value.parameter == "w"


def test_largest_capacitance():
    # 8 pF at 1.5 fF/um2 is 5333 um2
    mim(73.0, 73.0)
    with pytest.raises(ParameterError) as error:
        mim(73.1, 73.1)
    assert "8 pF" in str(error.value)


def test_capacitance_hand_figure():
    assert capacitance(10.0, 18.0) == pytest.approx(270e-15)


# Drawing

def test_plates_on_metal2_apart():
    result = mim(10.0, 10.0)
    top, bottom = result.port("TOP").box, result.port("BOTTOM").box
    assert result.port("TOP").layer == result.port("BOTTOM").layer == "Metal2"
    assert bottom.right < top.left
    assert result.devices[0].terminals == ("TOP", "BOTTOM")
    assert "xC0 TOP BOTTOM cap_cmim w=10u l=10u" in result.subcircuit()


def test_via_stack_pads_meet_area_rules():
    layout = new_layout()
    cell = layout.create_cell("stack")
    pads = via_stack(cell, 0.0, 0.0, "Metal1", "TopMetal1")
    assert set(pads) == set(kit.METALS)
    for metal, (left, bottom, right, top) in pads.items():
        area = (right - left) * (top - bottom)
        if metal == "Metal1":
            assert area >= kit.rule("M1_d")
        elif metal == "TopMetal1":
            assert min(right - left, top - bottom) >= kit.rule("TM1_a")
        else:
            assert area >= kit.rule("Mn_d") - 1e-9
    for cut in kit.CUTS:
        assert db.Region(cell.begin_shapes_rec(kit.layer(layout, cut))).count() == 1


def test_via_stack_runs_upwards():
    cell = new_layout().create_cell("stack")
    with pytest.raises(ValueError):
        via_stack(cell, 0.0, 0.0, "Metal3", "Metal2")
