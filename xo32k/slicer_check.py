"""Hand calculation of the xo_slicer delay, held against the figures that its bench prints."""

import argparse
import math
import pathlib
import re
import sys

from xo32k.sizing import Crystal, Timing, clock4k

NEEDED = ("delay_rise_us", "crossing_delay_us", "ramp_us", "trip_delay_us", "ramp_total_ff")


class CheckError(ValueError):
    pass


def read_figures(text):
    """The "name = value" lines of a bench log; any other line with an equals sign is refused."""
    figures = {}
    for line in text.splitlines():
        if "=" not in line or not re.match(r"^[a-z_]+_(us|ff|ns|na)\s*=", line.strip()):
            continue
        name, value = (part.strip() for part in line.split("=", 1))
        try:
            number = float(value)
        except ValueError:
            raise CheckError(f"{name}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise CheckError(f"{name}: {value!r} is not finite")
        figures[name] = number
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise CheckError(f"missing figures {missing}")
    return figures


def ramp_time(total_capacitance, timing=Timing(), crystal=Crystal()):
    """m (CRAMP + parasitic) / (k_s CSC f4k), the time k_s IREF takes to charge the ramp to m VDD/5."""
    return timing.tap * total_capacitance / (timing.ramp_ratio * timing.csc * clock4k(crystal))


def compare(figures, tolerance=0.3, timing=Timing(), crystal=Crystal()):
    """Rows of (name, bench, hand) in us; raises CheckError where they differ by more than tolerance.

    The hand ramp takes the capacitance from the ramp's slope. The bench ramp starts with a step, the
    charge that the source node K dumps when a cascode turns on, so it comes about 23 % short at tt
    (K now works 0.1 V further below VDD than in the first version, which had 14 %). The tolerance
    still catches a factor of two or an edge taken from the wrong ramp.
    """
    hand_ramp = ramp_time(figures["ramp_total_ff"] * 1e-15, timing, crystal) * 1e6
    hand_delay = figures["crossing_delay_us"] + hand_ramp + figures["trip_delay_us"]
    rows = [("ramp_us", figures["ramp_us"], hand_ramp), ("delay_rise_us", figures["delay_rise_us"], hand_delay)]
    for name, bench, hand in rows:
        if hand <= 0 or abs(bench - hand) > tolerance * hand:
            raise CheckError(f"{name}: bench {bench:.3f} us against hand {hand:.3f} us")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="run.log of the xo_slicer bench at tt")
    args = parser.parse_args(argv)
    try:
        rows = compare(read_figures(pathlib.Path(args.log).read_text()))
    except (OSError, CheckError) as error:
        print(error, file=sys.stderr)
        return 1
    for name, bench, hand in rows:
        print(f"{name} = {bench:.3f} (hand {hand:.3f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
