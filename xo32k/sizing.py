"""Crystal model and the hand figures that xo32k is sized from."""

import argparse
import dataclasses
import math
import pathlib
import tomllib

from xo32k.leakage import Device, sweep

CRYSTAL = pathlib.Path(__file__).resolve().parent / "crystal.toml"
FREQUENCY = 32768.0
VDDL = 0.15
DIVIDE = 8
LADDER = 5
MIM_AREA = 1.5e-15
MIM_EDGE = 40e-18
PAD = 0.5e-12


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

    @classmethod
    def read(cls, path):
        """The crystal of a TOML file that gives every field of the model."""
        try:
            data = tomllib.loads(pathlib.Path(path).read_text())
        except FileNotFoundError:
            raise ValueError(f"{path}: no such crystal file") from None
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
        fields = {field.name for field in dataclasses.fields(cls)}
        missing = sorted(fields - set(data))
        unknown = sorted(set(data) - fields)
        if missing or unknown:
            raise ValueError(f"{path}: missing {missing}, unknown {unknown}")
        return cls(**{name: _positive(name, value) for name, value in data.items()})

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


class SizingError(ValueError):
    pass


# The kit's cap corners as factors on cap_cmim (wcs is the larger), and those of the locked corners
CAP_CORNER = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
CORNER_CAP = {"tt": "typ", "ss_cold": "wcs", "ff_hot": "bcs"}
CAP_FACTOR = {corner: CAP_CORNER[cap] for corner, cap in CORNER_CAP.items()}
VDD = {"tt": 0.9, "ss_cold": 0.8, "ff_hot": 1.2}

# Devices that switch, hold or steer a pA current, with the share of IREF that they must stay ten times under
PA_DEVICES = (
    Device("vcap_switch", "sg13_hv_nmos", 0.6, 0.45, 1 / LADDER, "iref"),
    Device("vreg_switch", "sg13_hv_pmos", 0.6, 1.0, 1 / LADDER, "iref"),
    Device("mirror_n", "sg13_hv_nmos", 2.0, 10.0, 1.0, "iref"),
    Device("mirror_p", "sg13_hv_pmos", 2.0, 10.0, 1.0, "iref"),
    Device("ramp_reset", "sg13_hv_nmos", 0.6, 0.45, 0.6, "ramp"),
    Device("pulse_reset", "sg13_hv_nmos", 0.6, 0.45, 0.6, "pulse"),
    # The slicer's second pair (MN5, MN6) is lv, with its gates on the first pair's nA drains
    Device("slicer_trip_gate", "sg13_lv_nmos", 0.3, 0.5, 0.0, "iref", gate=0.5),
)
RULE = 10


def share_current(timing, share, iref):
    ratio = {"iref": 1, "ramp": timing.ramp_ratio, "pulse": timing.pulse_ratio}
    if share not in ratio:
        raise SizingError(f"unknown current share {share!r}")
    return ratio[share] * iref


def check_leakage(timing, crystal, leakages, devices=PA_DEVICES):
    """Raises SizingError unless every device leaks under a tenth of its current at every corner."""
    if set(leakages) != set(CAP_FACTOR):
        raise SizingError(f"leakages must cover the corners {sorted(CAP_FACTOR)}, got {sorted(leakages)}")
    worst = None
    for corner, found in leakages.items():
        csc = dataclasses.replace(timing, csc=timing.csc * CAP_FACTOR[corner])
        iref = reference_current(csc, crystal, VDD[corner])
        for device in devices:
            if device.name not in found:
                raise SizingError(f"no leakage for {device.name} at {corner}")
            leak = _positive(f"leakage of {device.name}", found[device.name]) if found[device.name] else 0.0
            limit = share_current(timing, device.share, iref) / RULE
            margin = limit / leak if leak else math.inf
            if leak > limit:
                raise SizingError(f"{device.name} leaks {leak * 1e12:.3g} pA at {corner}, over a tenth of its "
                                  f"{limit * RULE * 1e12:.3g} pA")
            if worst is None or margin < worst[0]:
                worst = (margin, device.name, corner)
    return worst


def least_csc(timing, crystal, leakages, devices=PA_DEVICES):
    """The smallest CSC at which every device leaks exactly a tenth of its current at its worst corner."""
    least = 0.0
    for corner, found in leakages.items():
        unit = CAP_FACTOR[corner] * VDD[corner] / LADDER * clock4k(crystal)
        for device in devices:
            share = share_current(timing, device.share, 1.0)
            least = max(least, RULE * found[device.name] / (share * unit))
    return least


@dataclasses.dataclass(frozen=True)
class Timing:
    """Circuit choices that the capacitors and mirror ratios follow from."""

    csc: float = 270e-15
    tap: int = 3
    ramp_ratio: int = 8
    pulse_ratio: int = 40
    width: float = 1.0e-6
    extra_delay: float = 0.15e-6
    ramp_parasitic: float = 3e-15
    pulse_parasitic: float = 3e-15

    def __post_init__(self):
        for name in ("csc", "width", "ramp_parasitic", "pulse_parasitic"):
            _positive(name, getattr(self, name))
        if not 0 <= self.extra_delay < self.width:
            raise ValueError(f"extra_delay = {self.extra_delay!r} must be at least 0 and below the width")
        for name in ("tap", "ramp_ratio", "pulse_ratio"):
            value = getattr(self, name)
            if not isinstance(value, int) or value < 1:
                raise ValueError(f"{name} = {value!r} must be a whole number of at least 1")
        if self.tap >= LADDER:
            raise ValueError(f"tap = {self.tap} must be below the ladder's {LADDER}")


def clock4k(crystal):
    return crystal.frequency / DIVIDE


def reference_current(timing, crystal, vdd):
    """IREF of the switched-capacitor reference, CSC x VDD/5 x f4k."""
    return timing.csc * _positive("vdd", vdd) / LADDER * clock4k(crystal)


def ramp_time(timing, crystal, vddl=VDDL):
    """Time from the slicer's crossing to the tap, so that the pulse centre lands on the peak."""
    amplitude = injection_amplitude(crystal, vddl)
    quarter = 1 / (4 * crystal.frequency)
    return quarter - crossing_delay(crystal, amplitude, vddl) - timing.width / 2 - timing.extra_delay


def ramp_capacitor(timing, crystal, vddl=VDDL):
    """CRAMP that k_s IREF charges to the tap m VDD/5 in the ramp time, parasitic taken off."""
    total = ramp_time(timing, crystal, vddl) * timing.ramp_ratio * timing.csc * clock4k(crystal) / timing.tap
    return total - timing.ramp_parasitic


def pulse_capacitor(timing, crystal):
    total = timing.width * timing.pulse_ratio * timing.csc * clock4k(crystal) / timing.tap
    return total - timing.pulse_parasitic


def mim_side(capacitance):
    """Side in um of a square cap_cmim, from the kit's coefficients per um2 and per um of edge."""
    capacitance = _positive("capacitance", capacitance)
    edge = 4 * MIM_EDGE
    side = (-edge + math.sqrt(edge**2 + 4 * MIM_AREA * capacitance)) / (2 * MIM_AREA)
    return round(side, 2)


def mim_capacitance(side):
    return MIM_AREA * side**2 + 4 * MIM_EDGE * side


def parameters(crystal=Crystal(), timing=Timing(), vddl=VDDL):
    """Every value that the schematics and benches read, in SPICE units."""
    amplitude = injection_amplitude(crystal, vddl)
    sides = {
        "csc": mim_side(timing.csc),
        "cramp": mim_side(ramp_capacitor(timing, crystal, vddl)),
        "cpw": mim_side(pulse_capacitor(timing, crystal)),
    }
    values = {
        "xo_f4k": clock4k(crystal),
        "xo_tap": timing.tap,
        "xo_ks": timing.ramp_ratio,
        "xo_kp": timing.pulse_ratio,
    }
    for name, side in sides.items():
        values[f"xo_{name}_side"] = f"{side:.2f}u"
    values.update({
        "xo_rm": crystal.rm,
        "xo_cm": crystal.cm,
        "xo_lm": crystal.lm,
        "xo_c0": crystal.c0,
        "xo_cpad": PAD,
        "xo_cx": crystal.cl - PAD / 2,
        "xo_amp": amplitude,
        "xo_vdc": -valley_dc(amplitude, vddl),
        "xo_im": amplitude * crystal.omega * crystal.parallel_c,
    })
    return values


def design(crystal_path=CRYSTAL, leakages=None):
    """The crystal, the timing choices and the worst leakage margin, with the leakage rule held."""
    crystal = Crystal.read(crystal_path)
    if leakages is None:
        leakages = sweep(PA_DEVICES)
    # The plan starts from 270 fF (199 pA at 0.9 V); the leakage may only ask for more
    timing = Timing()
    least = least_csc(timing, crystal, leakages)
    if least > timing.csc:
        timing = dataclasses.replace(timing, csc=math.ceil(least / 1e-17) * 1e-17)
    margin, device, corner = check_leakage(timing, crystal, leakages)
    return crystal, timing, (margin, device, corner)


def write_parameters(path, crystal_path=CRYSTAL, leakages=None, vddl=VDDL):
    crystal, timing, (margin, device, corner) = design(crystal_path, leakages)
    lines = ["* xo32k sizing, written by python3 -m xo32k.sizing --write; edit xo32k/sizing.py instead",
             f"* least leakage margin: {device} at {corner}, {margin:.3g} times under a tenth of its current"]
    for name, value in parameters(crystal, timing, vddl).items():
        text = value if isinstance(value, str) else f"{value:.6g}"
        lines.append(f".param {name}={text}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="xo32k sizing figures and parameter file")
    parser.add_argument("--write", metavar="PATH", help="write the parameter file that the schematics include")
    args = parser.parse_args(argv)
    if args.write:
        write_parameters(args.write)
        return
    for name, value in figures().items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
