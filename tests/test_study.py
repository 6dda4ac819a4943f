"""The measurements of the mirror study (study/mirrors.py), without ngspice."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study"))
import mirrors  # noqa: E402
from mirrors import Chain, Figures, Job, Mirror  # noqa: E402


# Hand sigma and the diode slope

def test_hand_sigma_at_the_chosen_hv_nmos():
    # sqrt(2) 7 mV um / sqrt(360 um2) / 35.4 mV, as in the study's table
    assert mirrors.hand_sigma(0.007, 360.0, 0.0354) == pytest.approx(1.4739, rel=1e-4)
    assert mirrors.hand_sigma(0.007, 360.0, None) is None


def test_hand_sigma_falls_with_area():
    assert mirrors.hand_sigma(0.007, 4 * 90.0, 0.035) == pytest.approx(mirrors.hand_sigma(0.007, 90.0, 0.035) / 2)


def figures(values):
    runs = {}
    for key, figures_of_run in values.items():
        job = Job(key, "")
        job.figures = {name: [value] for name, value in figures_of_run.items()}
        runs[key] = job
    return Figures(runs)


@pytest.mark.parametrize("low, high", [(0.300, 0.316), (0.316, 0.300)])
def test_diode_slope_in_either_direction(low, high):
    found = figures({("low",): {"v(in)": low}, ("high",): {"v(in)": high}})
    slope = mirrors.diode_slope(found, ("low",), ("high",), "v(in)", 1 / 1.25, 1.25)
    assert slope == pytest.approx(0.016 / 0.446287, rel=1e-5)


def test_diode_slope_of_a_failed_run():
    found = figures({("low",): {"v(in)": 0.3}})
    assert mirrors.diode_slope(found, ("low",), ("high",), "v(in)", 0.8, 1.25) is None


# Spread of the samples

@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [3.0, 2.0, 1.0]])
def test_spread(values):
    assert mirrors.spread(values) == (2.0, 1.0, 0)


def test_spread_counts_failed_runs():
    mean, sigma, failed = mirrors.spread([1.0, None, 3.0])
    assert (mean, failed) == (2.0, 1) and sigma == pytest.approx(2 ** 0.5)
    assert mirrors.spread([None, 1.0]) == (None, None, 1)


# Headroom

def sweep_job(points):
    job = Job(("sweep",), "")
    job.sweep = points
    return job


@pytest.mark.parametrize("order", [1, -1])
def test_nmos_output_limit_just_past(order):
    points = [(0.4, 0.1), (0.2, 1.0), (0.1, 4.99), (0.06, 5.01), (0.02, 40.0)][::order]
    assert mirrors.output_limit(sweep_job(points), "n") == "100"


@pytest.mark.parametrize("order", [1, -1])
def test_pmos_output_limit_just_past(order):
    points = [(0.4, 0.1), (0.7, -4.99), (0.74, -5.01), (0.78, -30.0)][::order]
    assert mirrors.output_limit(sweep_job(points), "p") == "700"


def test_output_limit_of_a_failed_or_empty_sweep():
    assert mirrors.output_limit(None, "n") == "failed"
    assert mirrors.output_limit(sweep_job([]), "n") == "failed"
    failed = sweep_job([(0.4, 0.1)])
    failed.problem = "ngspice returned 1"
    assert mirrors.output_limit(failed, "n") == "failed"
    assert mirrors.output_limit(sweep_job([(0.4, 6.0), (0.3, 1.0)]), "n") == "out at VDD/2"


# Runs that fail

class Done:
    def __init__(self, stdout, returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, "", returncode


@pytest.mark.parametrize("stdout, returncode, problem", [
    ("ratio_error_pct = 0.25\n", 0, ""),
    ("ratio_error_pct = 0.25\n", 1, "ngspice returned 1"),
    ("Error: no such vector\nratio_error_pct = 0.25\n", 0, "Error: no such vector"),
    ("ngspice: simulation(s) aborted\n", 0, "simulation(s) aborted"),
    ("v(in) = 0.3\n", 0, "no ratio_error_pct printed"),
    ("ratio_error_pct = nan3\n", 0, "printed as nan3"),
])
def test_simulate_marks_failures(tmp_path, monkeypatch, stdout, returncode, problem):
    monkeypatch.setattr(subprocess, "run", lambda *arguments, **options: Done(stdout, returncode))
    job = mirrors.simulate(Job(("one",), "deck"), tmp_path)
    if problem:
        assert problem in job.problem
        assert job.get("ratio_error_pct") is None
    else:
        assert not job.problem and job.get("ratio_error_pct") == 0.25


# Candidate netlists

def test_series_chain_netlist():
    mirror = Mirror("hvn_x", "sg13_hv_nmos", 2, Chain(9, 10, series=2))
    lines = [line for line in mirror.netlist().splitlines() if line.startswith("x")]
    assert len(lines) == 2 * 2 * 2
    assert "xMA0_0 MA0_1 IN VSS VSS sg13_hv_nmos w=9u l=10u ng=1" in lines
    assert "xMA0_1 IN IN MA0_1 VSS sg13_hv_nmos w=9u l=10u ng=1" in lines
    assert "xMB1_1 OUT IN MB1_1 VSS sg13_hv_nmos w=9u l=10u ng=1" in lines
    assert mirror.area == 360 and mirror.width_over_length == pytest.approx(0.9)


def test_cascode_netlist_stacks_a_diode_pair():
    mirror = Mirror("lv_x", "sg13_lv_nmos", 2, Chain(2.5, 10, series=3), Chain(0.25, 10, series=3))
    text = mirror.netlist()
    assert "xMA0_2 XA XA MA0_2 VSS" in text
    assert "xMCA0_0 MCA0_1 IN XA VSS" in text
    assert "xMCB1_2 OUT IN MCB1_2 VSS" in text


def test_size_outside_the_kit_stops_the_study():
    with pytest.raises(SystemExit, match="minimum"):
        mirrors.check_sizes([Mirror("hvn_x", "sg13_hv_nmos", 2, Chain(0.2, 10))])
    mirrors.check_sizes(mirrors.HVN + mirrors.HVP + mirrors.LV)
