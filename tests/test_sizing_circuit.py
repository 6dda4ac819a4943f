import math
import pathlib

import pytest

from xo32k import leakage, sizing
from xo32k.sizing import Crystal, SizingError, Timing

CASES = pathlib.Path(__file__).parent / "cases/crystal"
CRYSTAL = Crystal()
TIMING = Timing()


def _leakages(value=1e-15, **over):
    """Every device at every corner leaking `value`, with (corner, device) overrides."""
    table = {corner: {device.name: value for device in sizing.PA_DEVICES} for corner in sizing.CAP_FACTOR}
    for key, leak in over.items():
        corner, name = key.split("__")
        table[corner][name] = leak
    return table


# Crystal input

def test_crystal_file_gives_the_default_model():
    assert Crystal.read(sizing.CRYSTAL) == CRYSTAL


@pytest.mark.parametrize("case", ["no_cm", "rm_with_unit", "not_toml", "extra_field", "missing"])
def test_bad_crystal_file_is_refused(case):
    with pytest.raises(ValueError):
        Crystal.read(CASES / f"{case}.toml")


# Derived figures against hand calculations

def test_reference_current():
    # 270 fF x 0.18 V x 4096 Hz
    assert sizing.reference_current(TIMING, CRYSTAL, 0.9) == pytest.approx(199.07e-12, rel=1e-4)
    assert sizing.reference_current(TIMING, CRYSTAL, 1.2) / sizing.reference_current(TIMING, CRYSTAL, 0.8) == 1.5


def test_ramp_time_is_shortened_by_the_valley_dc():
    # T/4 = 7.629 us, less 1.041 us of crossing shift, 0.5 us of half width and 0.15 us of comparators
    assert sizing.ramp_time(TIMING, CRYSTAL) == pytest.approx(7.6294e-6 - 1.0414e-6 - 0.5e-6 - 0.15e-6, rel=1e-3)


def test_ramp_capacitor():
    # m CRAMP = t k_s CSC f4k: 5.938 us x 8 x 270 fF x 4096 Hz / 3 = 17.51 fF, less 3 fF of parasitic
    assert sizing.ramp_capacitor(TIMING, CRYSTAL) == pytest.approx(14.51e-15, rel=1e-3)


def test_pulse_capacitor():
    # 1 us x 40 x 270 fF x 4096 Hz / 3 = 14.75 fF, less 3 fF
    assert sizing.pulse_capacitor(TIMING, CRYSTAL) == pytest.approx(11.75e-15, rel=1e-3)


def test_mim_side_round_trip():
    # 13.36 um a side: 267.7 fF of area and 2.1 fF of edge
    assert sizing.mim_capacitance(13.36) == pytest.approx(269.87e-15, rel=1e-4)
    assert sizing.mim_side(269.87e-15) == pytest.approx(13.36, abs=0.005)


def test_parameters_hold_the_crystal_bench_values():
    values = sizing.parameters(CRYSTAL, TIMING)
    assert values["xo_vdc"] == pytest.approx(-(0.15 - 0.123681), rel=1e-4)
    # Motional current for 123.7 mV across 2.35 pF at 32.768 kHz
    assert values["xo_im"] == pytest.approx(0.123681 * 2 * math.pi * 32768 * 2.35e-12, rel=1e-6)
    assert values["xo_cx"] == pytest.approx(0.75e-12)
    assert values["xo_csc_side"] == "13.36u"


# Leakage rule

def test_leakage_rule_passes_with_small_leakage():
    margin, device, corner = sizing.check_leakage(TIMING, CRYSTAL, _leakages())
    assert margin > 1


def _limit(corner, share="iref"):
    csc = Timing(csc=TIMING.csc * sizing.CAP_FACTOR[corner])
    return sizing.share_current(TIMING, share, sizing.reference_current(csc, CRYSTAL, sizing.VDD[corner])) / 10


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_leakage_just_past_a_tenth_fails(corner):
    limit = _limit(corner)
    sizing.check_leakage(TIMING, CRYSTAL, _leakages(**{f"{corner}__vcap_switch": limit * 0.999}))
    with pytest.raises(SizingError, match=f"vcap_switch leaks .* at {corner}"):
        sizing.check_leakage(TIMING, CRYSTAL, _leakages(**{f"{corner}__vcap_switch": limit * 1.001}))


def test_ramp_reset_is_held_to_the_ramp_current():
    limit = _limit("ff_hot", "ramp")
    assert limit == pytest.approx(_limit("ff_hot") * TIMING.ramp_ratio)
    with pytest.raises(SizingError, match="ramp_reset"):
        sizing.check_leakage(TIMING, CRYSTAL, _leakages(ff_hot__ramp_reset=limit * 1.001))


def test_worst_margin_is_the_larger_leakage_in_both_orders():
    first = _leakages(tt__vcap_switch=2e-12, ff_hot__vreg_switch=3e-12)
    second = _leakages(tt__vcap_switch=3e-12, ff_hot__vreg_switch=2e-12)
    assert sizing.check_leakage(TIMING, CRYSTAL, first)[1:] == ("vreg_switch", "ff_hot")
    assert sizing.check_leakage(TIMING, CRYSTAL, second)[1:] == ("vcap_switch", "tt")


def test_missing_corner_or_device_fails():
    table = _leakages()
    del table["ss_cold"]
    with pytest.raises(SizingError, match="corners"):
        sizing.check_leakage(TIMING, CRYSTAL, table)
    table = _leakages()
    del table["tt"]["ramp_reset"]
    with pytest.raises(SizingError, match="ramp_reset"):
        sizing.check_leakage(TIMING, CRYSTAL, table)


@pytest.mark.parametrize("value", [float("nan"), -1e-12, "4p"])
def test_garbled_leakage_fails(value):
    with pytest.raises(ValueError):
        sizing.check_leakage(TIMING, CRYSTAL, _leakages(tt__vcap_switch=value))


def test_least_csc_against_a_hand_calculation():
    # 20 pA from the VCAP switch at ff_hot: 10 x 20 pA = 0.9 x CSC x 1.2 V / 5 x 4096 Hz, so CSC = 226 fF
    table = _leakages(ff_hot__vcap_switch=20e-12)
    assert sizing.least_csc(TIMING, CRYSTAL, table) == pytest.approx(10 * 20e-12 / (0.9 * 1.2 / 5 * 4096), rel=1e-9)


def test_least_csc_takes_the_worse_corner_in_both_orders():
    first = _leakages(tt__vcap_switch=10e-12, ff_hot__vcap_switch=20e-12)
    second = _leakages(tt__vcap_switch=20e-12, ff_hot__vcap_switch=10e-12)
    tt_unit, ff_unit = 0.9 / 5 * 4096, 0.9 * 1.2 / 5 * 4096
    assert sizing.least_csc(TIMING, CRYSTAL, first) == pytest.approx(10 * 20e-12 / ff_unit, rel=1e-9)
    assert sizing.least_csc(TIMING, CRYSTAL, second) == pytest.approx(10 * 20e-12 / tt_unit, rel=1e-9)


def test_design_raises_csc_when_the_leakage_asks_for_more():
    crystal, timing, _ = sizing.design(leakages=_leakages())
    assert timing.csc == TIMING.csc
    table = _leakages(ff_hot__vcap_switch=40e-12)
    crystal, timing, (margin, device, corner) = sizing.design(leakages=table)
    assert timing.csc == pytest.approx(10 * 40e-12 / (0.9 * 1.2 / 5 * 4096), rel=1e-4)
    assert (device, corner) == ("vcap_switch", "ff_hot") and margin == pytest.approx(1.0, rel=1e-4)


# The sweep itself, against the spot runs in the plan's Leakage rule (Vgs = 0, Vds = 1.2 V, ff, 85 C, per um)

def test_sweep_against_the_plan_table():
    devices = [leakage.Device("hv_nmos", "sg13_hv_nmos", 1.0, 5.0, 1.0, "iref"),
               leakage.Device("hv_pmos", "sg13_hv_pmos", 1.0, 5.0, 1.0, "iref"),
               leakage.Device("lv_pmos", "sg13_lv_pmos", 1.0, 0.13, 1.0, "iref"),
               leakage.Device("lv_gate", "sg13_lv_nmos", 1.0, 1.0, 0.0, "iref", gate=0.375)]
    found = leakage.sweep(devices, corners=("ff_hot",))["ff_hot"]
    assert found["hv_nmos"] == pytest.approx(0.8e-12, rel=0.1)
    assert found["hv_pmos"] == pytest.approx(0.5e-12, rel=0.1)
    assert found["lv_pmos"] == pytest.approx(3.9e-9, rel=0.1)
    # 18 pA/um2 at 0.45 V in the plan, for the gate alone; the sweep's 1 um2 device adds its overlaps
    assert 18e-12 < found["lv_gate"] < 30e-12


def test_sweep_refuses_a_device_the_kit_lacks():
    with pytest.raises(leakage.LeakageError):
        leakage.sweep([leakage.Device("wrong", "nokit_nmos", 1.0, 1.0, 1.0, "iref")], corners=("tt",))


def test_unparsed_leakage_fails():
    device = leakage.Device("a", "sg13_hv_nmos", 1.0, 1.0, 1.0, "iref")
    with pytest.raises(leakage.LeakageError):
        leakage.parse("leak0 = nonsense\n", [device])
    with pytest.raises(leakage.LeakageError):
        leakage.parse("nothing printed\n", [device])


def test_committed_parameters_are_current(tmp_path):
    written = tmp_path / "params.spice"
    sizing.write_parameters(written)
    committed = pathlib.Path(sizing.__file__).parent / "params.spice"
    assert written.read_text() == committed.read_text(), "run make params and commit xo32k/params.spice"


def test_cap_factors_follow_the_kit_and_the_locked_corners():
    import re
    import tomllib

    from alrik.kit import ngspice_folder

    text = (ngspice_folder() / "models/cornerCAP.lib").read_text()
    factors = {"typ": 1.0}
    for name in ("bcs", "wcs"):
        section = re.search(rf"\.LIB cap_{name}\n\.param cap_carea = ([0-9.]+)\*1\.5E-15", text)
        factors[name] = float(section.group(1))
    limits = tomllib.loads((pathlib.Path(__file__).parents[1] / "signoff/xo32k.limits.toml").read_text())
    for corner in limits["corner"]:
        assert sizing.CAP_FACTOR[corner["name"]] == factors[corner.get("cap", "typ")], corner["name"]
