"""The measurement of timing_mc on ideal pulses and an ideal motional current."""

import pathlib

import pytest

from tests.spice import figure, ngspice

DECK = pathlib.Path(__file__).resolve().parents[1] / "xo32k/benches/timing_mc.sp"
PERIOD = 1 / 32768


def _measurement():
    text = DECK.read_text()
    start = text.index("* measurement")
    return text[start:text.index(".endc", start)]


def _deck(pp, pv, pp_width=1.0, pv_width=1.0, vdd=0.9):
    """A motional current of -cos as in the bench, and gate pulses centred on its zero crossings of the second cycle."""
    lines = ["* timing_mc measurement on ideal waveforms", f"vhalf half 0 {vdd / 2}",
             f"ilm 0 m1 sin(0 1u 32768 0 0 270)", "lm m1 0 1m"]
    for name, centre, width, base in (("gp", pp, pp_width, 5 * PERIOD / 4), ("gv", pv, pv_width, 7 * PERIOD / 4)):
        if centre is None:
            lines.append(f"v{name} {name} 0 0")
            continue
        on = base + (centre - width / 2) * 1e-6
        off = on + width * 1e-6
        lines.append(f"v{name} {name} 0 pwl(0 0 {on:.9g} 0 {on + 2e-9:.9g} {2 * vdd} {off:.9g} {2 * vdd} "
                     f"{off + 2e-9:.9g} 0)")
    lines += [".control", "tran 1n 57u 0 10n", _measurement(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run(tmp_path, **kwargs):
    return ngspice(_deck(**kwargs), tmp_path)


def test_centre_and_width_of_centred_pulses(tmp_path):
    out = _run(tmp_path, pp=0.0, pv=0.0)
    assert figure(out, "centre_us") == pytest.approx(0.0, abs=0.01)
    assert figure(out, "width_us") == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("pp, pv, worse", [(0.3, -0.5, -0.5), (-0.5, 0.3, -0.5), (0.4, 0.2, 0.4), (0.2, 0.4, 0.4)])
def test_centre_is_the_worse_of_pp_and_pv_in_both_orders(tmp_path, pp, pv, worse):
    out = _run(tmp_path, pp=pp, pv=pv)
    assert figure(out, "centre_us") == pytest.approx(worse, abs=0.01)


@pytest.mark.parametrize("pp_width, pv_width, worse", [(1.2, 0.9, 1.2), (0.9, 1.2, 1.2), (0.75, 1.1, 0.75),
                                                       (1.1, 0.75, 0.75)])
def test_width_is_the_one_further_from_1_us_in_both_orders(tmp_path, pp_width, pv_width, worse):
    out = _run(tmp_path, pp=0.0, pv=0.0, pp_width=pp_width, pv_width=pv_width)
    assert figure(out, "width_us") == pytest.approx(worse, abs=0.01)


def test_late_pulse_reads_positive(tmp_path):
    # A pulse after the peak must read late, so a swapped sense shows
    out = _run(tmp_path, pp=0.7, pv=0.7)
    assert figure(out, "centre_us") == pytest.approx(0.7, abs=0.01)


def test_missing_valley_pulse_fails(tmp_path):
    with pytest.raises(AssertionError):
        out = _run(tmp_path, pp=0.0, pv=None)
        figure(out, "centre_us")
