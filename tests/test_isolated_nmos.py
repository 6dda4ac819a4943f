import math
from functools import partial
from pathlib import Path

import drawn
import klayout.db as db
import pytest

from alrik import isolated_nmos, kit, testcells
from alrik.isolated_nmos import BURIED_INSET, WELL_WIDTH

CASES = Path(__file__).resolve().parent / "cases"
LV = dict(device="sg13_lv_nmos", w=1.0, l=1.0)
LEAST = {"sg13_lv_nmos": (0.15, 0.13), "sg13_hv_nmos": (0.3, 0.45)}


build = partial(drawn.build, isolated_nmos)
refused = partial(drawn.refused, isolated_nmos)


def region(result, name):
    return db.Region(result.cell.begin_shapes_rec(kit.layer(result.layout, name))).merged()


# Devices

@pytest.mark.parametrize("device", ["nokit", "nokit_lv_nmos", "", None])
def test_unknown_device(tmp_path, device):
    refused(tmp_path, "device", ["sg13_lv_nmos", "sg13_hv_nmos"], **{**LV, "device": device})


@pytest.mark.parametrize("device", ["sg13_lv_pmos", "sg13_hv_pmos"])
def test_pmos_refused(tmp_path, device):
    refused(tmp_path, "device", ["PMOS", "nBuLay"], **{**LV, "device": device})


# Sizes at the kit's limits and just past them

@pytest.mark.parametrize("device", LEAST)
def test_smallest_device_draws(tmp_path, device):
    least_w, least_l = LEAST[device]
    result = build(tmp_path, device=device, w=least_w, l=least_l)
    assert f"xM0 D G S VB {device} w={least_w:g}u l={least_l:g}u ng=1" in result.subcircuit()


@pytest.mark.parametrize("device", LEAST)
def test_width_under_minimum(tmp_path, device):
    least = LEAST[device][0]
    refused(tmp_path, "w", [f"{least}", "minimum", device], device=device, w=round(least - 0.005, 3), l=1.0)


@pytest.mark.parametrize("device", LEAST)
def test_length_under_minimum(tmp_path, device):
    least = LEAST[device][1]
    refused(tmp_path, "l", [f"{least}", "minimum", device], device=device, w=1.0, l=round(least - 0.005, 3))


@pytest.mark.parametrize("device", LEAST)
def test_largest_device_draws(tmp_path, device):
    result = build(tmp_path, device=device, w=10.0, l=10.0)
    assert f"{device} w=10u l=10u ng=1" in result.subcircuit()


@pytest.mark.parametrize("parameter", ["w", "l"])
def test_size_over_maximum(tmp_path, parameter):
    refused(tmp_path, parameter, ["10.0", "maximum"], **{**LV, parameter: 10.005})


@pytest.mark.parametrize("parameter", ["w", "l", "clearance", "width"])
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "1u", None])
def test_not_a_finite_number(tmp_path, parameter, value):
    refused(tmp_path, parameter, ["number"], **{**LV, parameter: value})


@pytest.mark.parametrize("fingers", [0, 101, 1.5])
def test_fingers_refused(tmp_path, fingers):
    refused(tmp_path, "fingers", ["1 to 100"], **LV, fingers=fingers)


@pytest.mark.parametrize("value, accepted", [(0.295, False), (0.3, True)])
def test_ring_width_limit(tmp_path, value, accepted):
    if accepted:
        assert build(tmp_path, **LV, width=value).devices
    else:
        refused(tmp_path, "width", ["0.3"], **LV, width=value)


@pytest.mark.parametrize("value, accepted", [(0.495, False), (0.5, True)])
def test_clearance_limit(tmp_path, value, accepted):
    if accepted:
        assert build(tmp_path, **LV, clearance=value).devices
    else:
        refused(tmp_path, "clearance", ["0.5"], **LV, clearance=value)


# Nets

@pytest.mark.parametrize("parameter", ["body", "ring", "substrate"])
@pytest.mark.parametrize("net", ["", "V B", "1VB", "VB!", "x1/VB", None, 3])
def test_net_not_a_plain_name(tmp_path, parameter, net):
    refused(tmp_path, parameter, ["plain net name"], **LV, **{parameter: net})


@pytest.mark.parametrize("first, second", [("body", "ring"), ("ring", "body"), ("body", "substrate"),
                                           ("substrate", "body"), ("ring", "substrate"), ("substrate", "ring")])
def test_nets_coincide(tmp_path, first, second):
    # The error names the later parameter in the order body, ring, substrate
    order = ["body", "ring", "substrate"]
    later = max(first, second, key=order.index)
    refused(tmp_path, later, ["must differ"], **LV, **{first: "X1", second: "X1"})


def test_nets_coincide_in_any_case(tmp_path):
    refused(tmp_path, "substrate", ["must differ", "body"], **LV, body="vss", substrate="VSS")


@pytest.mark.parametrize("parameter", ["body", "ring", "substrate"])
@pytest.mark.parametrize("net", ["D", "G", "s"])
def test_net_is_a_device_port(tmp_path, parameter, net):
    refused(tmp_path, parameter, ["must differ"], **LV, **{parameter: net})


def test_own_net_names(tmp_path):
    result = build(tmp_path, **LV, body="PB", ring="NW", substrate="SUB")
    assert result.port_order == ("D", "G", "S", "PB", "NW", "SUB")
    assert "xM0 D G S PB sg13_lv_nmos" in result.subcircuit()
    assert {port.name: port.layer for port in result.ports} == {"D": "Metal2", "G": "Metal2", "S": "Metal2",
                                                                "PB": "Metal1", "NW": "Metal1", "SUB": "Metal1"}


# Structure of the tub

@pytest.mark.parametrize("device", LEAST)
def test_tub_structure(device):
    result = isolated_nmos(device, w=2.0, l=1.0, fingers=2)
    activ, well, buried = region(result, "Activ"), region(result, "NWell"), region(result, "nBuLay")
    gates = activ & region(result, "GatPoly")
    assert gates.count() == 2

    # One closed n-well ring around the gates, with nBuLay under its whole hole
    assert well.count() == 1 and next(well.each()).holes() == 1
    hole = db.Region(db.Polygon(list(next(well.each()).each_point_hole(0))))
    assert (gates - hole).is_empty()
    assert (hole - buried).is_empty()

    # Rules the kit's extra deck checks on isolated NMOS (nmosi.b, nmosi.c, nmosi.d)
    inside = (activ & buried) - well
    assert (inside.sized(kit.um(kit.rule("nmosi_b")) - 1) - buried).is_empty()
    assert (inside.sized(kit.um(kit.rule("nmosi_c")) - 1) & well).is_empty()
    assert (well & buried).width_check(kit.um(kit.rule("nmosi_d"))).is_empty()

    # A closed p+ ring in the tub holds the device
    rings = (activ & hole).not_interacting(gates) & region(result, "pSD")
    assert rings.count() == 1 and next(rings.each()).holes() == 1
    assert (gates - db.Region(db.Polygon(list(next(rings.each()).each_point_hole(0))))).is_empty()

    # nBuLay stops short of the n-well ring's outer edge, as in the kit's isolbox
    assert buried.bbox() == well.bbox().enlarged(-kit.um(BURIED_INSET), -kit.um(BURIED_INSET))
    assert well.bbox().width() - hole.bbox().width() == 2 * kit.um(WELL_WIDTH)


def test_test_cell_has_both_families():
    result = testcells.isolated()
    models = sorted(device.model for device in result.devices)
    assert models == ["sg13_hv_nmos", "sg13_lv_nmos"]
    bodies = [device.terminals[3] for device in result.devices]
    assert len(set(bodies)) == 2 and "VSS" not in bodies
    assert result.port_order == ("DN", "GN", "SN", "BN", "WN", "VSS", "DHN", "GHN", "SHN", "BHN", "WHN")


# Tub leakage of the kit's isolbox model, which neither extraction nor the schematic carries

def leakage(tmp_path, vdd):
    from spice import MODELS, figure, ngspice

    deck = (CASES / "tub_leakage.sp").read_text().replace(".lib cornerDIO", f".lib {MODELS}/models/cornerDIO")
    text = ngspice(deck.replace(".param vdd=1.2", f".param vdd={vdd}"), tmp_path)
    return figure(text, "body_pa"), figure(text, "ring_pa")


def test_tub_leakage_deck_has_the_drawn_size():
    result = testcells.isolated()
    body = result.port("BN").box
    box = next(well.bbox() for well in region(result, "NWell").each() if well.bbox().contains(body.center()))
    box = box.to_dtype(kit.DBU)
    assert f"isolbox l={box.width():g}u w={box.height():g}u" in (CASES / "tub_leakage.sp").read_text()


def test_tub_leakage_at_ff_hot(tmp_path):
    body, ring = leakage(tmp_path, 1.2)
    assert body == pytest.approx(7.22, rel=0.02)
    # The ring also feeds the junction to the substrate, about as much again
    assert ring == pytest.approx(2 * body, rel=0.05)


def test_tub_leakage_follows_the_ring_voltage(tmp_path):
    # The model's reverse current is nearly ohmic, about 6 pA per volt for this tub
    half, _ = leakage(tmp_path, 0.6)
    full, _ = leakage(tmp_path / "full", 1.2)
    assert half / full == pytest.approx(0.5, abs=0.02)
