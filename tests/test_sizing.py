import math

import pytest

from xo32k import sizing
from xo32k.sizing import Crystal

DESIGN = Crystal()
MAX_LOAD = DESIGN.at_load(1.9e-12)


# Crystal model

def test_motional_inductance():
    assert DESIGN.lm == pytest.approx(7863.56, rel=1e-5)
    assert DESIGN.lm == pytest.approx(7.864e3, rel=1e-3)


def test_quality_factor():
    assert DESIGN.q == pytest.approx(23128.7, rel=1e-5)
    assert DESIGN.q == pytest.approx(23100, rel=2e-3)


def test_amplitude_time_constant():
    assert DESIGN.amplitude_tau == pytest.approx(0.224673, rel=1e-5)
    assert DESIGN.amplitude_tau == pytest.approx(0.225, rel=2e-3)


def test_pulling_over_load():
    assert DESIGN.pulling * 1e6 == pytest.approx(638.298, rel=1e-5)
    assert MAX_LOAD.pulling * 1e6 == pytest.approx(461.538, rel=1e-5)


# Critical transconductance, 2 pF on each pin

def test_critical_gm_includes_c0():
    full = sizing.critical_gm(DESIGN, 2e-12, 2e-12)
    assert full * 1e9 == pytest.approx(65.547, rel=1e-4)
    assert full * 1e9 == pytest.approx(66, rel=1e-2)


def test_critical_gm_is_not_the_formula_without_c0():
    # The known mistake (DR10) leaves C0 out and gives 11.9 nS, so the sizing must sit far above it
    bare = DESIGN.omega**2 * DESIGN.rm * 2e-12 * 2e-12
    full = sizing.critical_gm(DESIGN, 2e-12, 2e-12)
    assert bare * 1e9 == pytest.approx(11.869, rel=1e-4)
    assert full / bare == pytest.approx((1 + 1.35 / 1.0) ** 2, rel=1e-9)


def test_critical_gm_unequal_pins_in_both_orders():
    assert sizing.critical_gm(DESIGN, 1e-12, 3e-12) == sizing.critical_gm(DESIGN, 3e-12, 1e-12)
    series = 0.75e-12
    expected = DESIGN.omega**2 * DESIGN.rm * 3e-24 * (1 + 1.35e-12 / series) ** 2
    assert sizing.critical_gm(DESIGN, 1e-12, 3e-12) == pytest.approx(expected, rel=1e-12)


# Energy balance and the valley DC

def test_injection_amplitude():
    assert sizing.injection_amplitude(DESIGN) * 1e3 == pytest.approx(123.681, rel=1e-5)
    assert sizing.injection_amplitude(MAX_LOAD) * 1e3 == pytest.approx(115.893, rel=1e-5)


def test_amplitude_follows_vddl():
    ratio = sizing.injection_amplitude(DESIGN, vddl=0.13) / sizing.injection_amplitude(DESIGN)
    assert ratio == pytest.approx(0.13 / 0.15, rel=1e-12)


def test_valley_dc_and_crossing_delay():
    amplitude = sizing.injection_amplitude(DESIGN)
    assert sizing.valley_dc(amplitude) * 1e3 == pytest.approx(26.319, rel=1e-4)
    assert sizing.crossing_delay(DESIGN, amplitude) * 1e6 == pytest.approx(1.0416, rel=1e-4)

    amplitude = sizing.injection_amplitude(MAX_LOAD)
    assert sizing.valley_dc(amplitude) * 1e3 == pytest.approx(34.107, rel=1e-4)
    assert sizing.crossing_delay(MAX_LOAD, amplitude) * 1e6 == pytest.approx(1.4509, rel=1e-4)


def test_crossing_delay_past_its_range():
    edge = sizing.VDDL / 2
    assert sizing.crossing_delay(DESIGN, edge * 1.001) > 0
    with pytest.raises(ValueError):
        sizing.crossing_delay(DESIGN, edge)
    with pytest.raises(ValueError):
        sizing.crossing_delay(DESIGN, edge * 0.999)


# Second method: the model stepped in closed form with ideal clamps

def _ring(charge, current, alpha, omega0, time):
    damped = math.sqrt(omega0**2 - alpha**2)
    decay = math.exp(-alpha * time)
    cos, sin = math.cos(damped * time), math.sin(damped * time)
    return (
        decay * (charge * cos + (current + alpha * charge) / damped * sin),
        decay * (current * cos - (omega0**2 * charge + alpha * current) / damped * sin),
    )


class _Pins:
    """v(XI) - v(XO) on the floating C0 + CL, with the motional branch across it."""

    def __init__(self, crystal, amplitude):
        self.cp = crystal.parallel_c
        self.cm = crystal.cm
        self.alpha = crystal.rm / (2 * crystal.lm)
        series = self.cm * self.cp / (self.cm + self.cp)
        self.omega0 = 1 / math.sqrt(crystal.lm * series)
        self.half_period = math.pi / math.sqrt(self.omega0**2 - self.alpha**2)
        self.dc = 0.0
        self.charge = -self.cp * amplitude
        self.current = 0.0

    def volts(self, charge=None):
        return self.dc - (self.charge if charge is None else charge) / self.cp

    def clamp(self, target):
        # The voltage on Cm holds across an ideal clamp, so the DC and the AC part move together.
        held = self.dc + self.charge / self.cm
        self.dc = (self.cp * target + self.cm * held) / (self.cp + self.cm)
        self.charge = self.cm * (held - self.dc)

    def ring(self, time):
        self.charge, self.current = _ring(self.charge, self.current, self.alpha, self.omega0, time)

    def rising_crossing(self):
        low, high = 0.0, self.half_period
        for _ in range(80):
            middle = (low + high) / 2
            charge, _ = _ring(self.charge, self.current, self.alpha, self.omega0, middle)
            if self.volts(charge) < 0:
                low = middle
            else:
                high = middle
        return high


def _settle(crystal, injections=3000):
    pins = _Pins(crystal, sizing.injection_amplitude(crystal))
    for _ in range(injections):
        pins.clamp(sizing.VDDL)
        pins.ring(pins.half_period)
        pins.clamp(-sizing.VDDL)
        pins.ring(15 * pins.half_period)
    return pins


@pytest.mark.parametrize("crystal", [DESIGN, MAX_LOAD], ids=["cl_1p0", "cl_1p9"])
def test_energy_balance_against_stepped_model(crystal):
    pins = _settle(crystal)
    amplitude = -pins.charge / pins.cp
    assert amplitude == pytest.approx(sizing.injection_amplitude(crystal), rel=2e-3)


@pytest.mark.parametrize("crystal", [DESIGN, MAX_LOAD], ids=["cl_1p0", "cl_1p9"])
def test_crossing_delay_against_stepped_model(crystal):
    pins = _settle(crystal)
    pins.clamp(sizing.VDDL)
    pins.ring(pins.half_period)
    pins.clamp(-sizing.VDDL)
    amplitude = pins.charge / pins.cp
    late = pins.rising_crossing() - pins.half_period / 2
    assert late == pytest.approx(sizing.crossing_delay(crystal, amplitude), rel=2e-3)
    assert late == pytest.approx(sizing.crossing_delay(crystal, sizing.injection_amplitude(crystal)), rel=5e-3)


# Garbled inputs

@pytest.mark.parametrize(
    "field, value",
    [("cm", 0.0), ("c0", -1.35e-12), ("cl", 0.0), ("rm", 0.0), ("rm", -70e3),
     ("rm", float("nan")), ("cl", "1p"), ("frequency", float("inf")), ("cl", 2.0e-12)],
)
def test_garbled_crystal_is_refused(field, value):
    with pytest.raises(ValueError):
        Crystal(**{field: value})


def test_garbled_arguments_are_refused():
    with pytest.raises(ValueError):
        sizing.critical_gm(DESIGN, 0.0, 2e-12)
    with pytest.raises(ValueError):
        sizing.critical_gm(DESIGN, 2e-12, -2e-12)
    with pytest.raises(ValueError):
        sizing.injection_amplitude(DESIGN, vddl=0.0)
    with pytest.raises(ValueError):
        sizing.valley_dc(-0.12)
    with pytest.raises(ValueError):
        sizing.crossing_delay(DESIGN, 0.0)


# Printed figures

def test_main_prints_name_value_lines(capsys):
    sizing.main([])
    lines = capsys.readouterr().out.splitlines()
    printed = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        assert equals and name.isidentifier()
        printed[name] = float(value)
    assert len(printed) == len(lines)
    assert printed["lm_kh"] == pytest.approx(7.8636, rel=1e-4)
    assert printed["amplitude_mv"] == pytest.approx(123.68, rel=1e-4)
    assert printed["amplitude_max_load_mv"] == pytest.approx(115.89, rel=1e-4)
    assert printed["gm_crit_ns"] == pytest.approx(65.547, rel=1e-4)
    assert printed["crossing_delay_us"] == pytest.approx(1.0416, rel=1e-4)
    assert printed["crossing_delay_max_load_us"] == pytest.approx(1.4509, rel=1e-4)
