"""Crystal model and the hand figures that xo32k is sized from."""

import dataclasses
import math

FREQUENCY = 32768.0
VDDL = 0.15
DIVIDE = 8


@dataclasses.dataclass(frozen=True)
class Crystal:
    """Butterworth-van Dyke model, with the load across the pins."""

    rm: float = 70e3
    cm: float = 3.0e-15
    c0: float = 1.35e-12
    cl: float = 1.0e-12
    cl_max: float = 1.9e-12
    frequency: float = FREQUENCY

    def __post_init__(self):
        for name in ("rm", "cm", "c0", "cl", "cl_max", "frequency"):
            _positive(name, getattr(self, name))
        if self.cl > self.cl_max:
            raise ValueError(f"cl = {self.cl:g} F is above cl_max = {self.cl_max:g} F")

    def at_load(self, cl):
        return dataclasses.replace(self, cl=cl)

    @property
    def omega(self):
        return 2 * math.pi * self.frequency

    @property
    def lm(self):
        return 1 / (self.omega**2 * self.cm)

    @property
    def q(self):
        return self.omega * self.lm / self.rm

    @property
    def amplitude_tau(self):
        return 2 * self.lm / self.rm

    @property
    def parallel_c(self):
        return self.c0 + self.cl

    @property
    def pulling(self):
        return self.cm / (2 * self.parallel_c)


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} = {value!r} must be a positive number")
    return number


def injection_amplitude(crystal, vddl=VDDL, divide=DIVIDE):
    """Zero-to-peak of v(XI) - v(XO) where injection and loss balance.

    Ideal clamps at the exact peak and valley each step the pins by 2 (VDDL - A), and Rm
    takes the energy back over `divide` free cycles.
    """
    _positive("vddl", vddl)
    _positive("divide", divide)
    loss = divide / 4 * math.pi * crystal.omega * crystal.rm * crystal.parallel_c
    return vddl / (1 + loss)


def critical_gm(crystal, c1, c2):
    """Pierce transconductance at which the loop just oscillates, pin capacitances c1 and c2."""
    c1 = _positive("c1", c1)
    c2 = _positive("c2", c2)
    series = c1 * c2 / (c1 + c2)
    return crystal.omega**2 * crystal.rm * c1 * c2 * (1 + crystal.c0 / series) ** 2


def valley_dc(amplitude, vddl=VDDL):
    """DC left across the floating pins by a clamp, below zero after the valley pulse."""
    amplitude = _positive("amplitude", amplitude)
    vddl = _positive("vddl", vddl)
    return vddl - amplitude


def crossing_delay(crystal, amplitude, vddl=VDDL):
    """How much later the next rising zero crossing comes because of the valley DC."""
    ratio = valley_dc(amplitude, vddl) / amplitude
    if abs(ratio) >= 1:
        raise ValueError(f"a DC of {ratio:.2f} A leaves no zero crossing")
    return math.asin(ratio) / crystal.omega


def figures(crystal=Crystal(), vddl=VDDL):
    worst = crystal.at_load(crystal.cl_max)
    rows = {}
    for load, part in (("", crystal), ("_max_load", worst)):
        amplitude = injection_amplitude(part, vddl)
        pin_c = 2 * part.cl
        rows[f"cl{load}_pf"] = part.cl * 1e12
        rows[f"pulling{load}_ppm"] = part.pulling * 1e6
        rows[f"amplitude{load}_mv"] = amplitude * 1e3
        rows[f"valley_dc{load}_mv"] = valley_dc(amplitude, vddl) * 1e3
        rows[f"crossing_delay{load}_us"] = crossing_delay(part, amplitude, vddl) * 1e6
        rows[f"gm_crit{load}_ns"] = critical_gm(part, pin_c, pin_c) * 1e9
    return {
        "frequency_hz": crystal.frequency,
        "rm_kohm": crystal.rm * 1e-3,
        "cm_ff": crystal.cm * 1e15,
        "c0_pf": crystal.c0 * 1e12,
        "lm_kh": crystal.lm * 1e-3,
        "q": crystal.q,
        "amplitude_tau_s": crystal.amplitude_tau,
        "vddl_v": vddl,
        **rows,
    }


def main():
    for name, value in figures().items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
