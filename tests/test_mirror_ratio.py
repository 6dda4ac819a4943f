"""The mirror benches against a second simulation of the output device alone."""

from pathlib import Path

import pytest
from spice import bench_at_tt, figure, ngspice

from alrik import testcells

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def ratio_at_tt(bench, netlist, folder, params=""):
    return figure(ngspice(bench_at_tt(bench, netlist, params), folder), "ratio_error_pct")


def single_device(deck, folder):
    return figure(ngspice((CASES / deck).read_text(), folder), "single_ratio_error_pct")


def test_mirror_n_bench_on_plain_mirror(tmp_path):
    bench = ratio_at_tt("mirror_n", CASES / "mirror_n_plain.spice", tmp_path / "bench")
    single = single_device("mirror_n_plain_single.sp", tmp_path / "single")
    assert single == pytest.approx(25.07, abs=0.5)
    assert bench == pytest.approx(single, abs=0.2)


def test_mirror_p_bench(tmp_path):
    assert testcells.main([str(tmp_path), "mirror_p"]) == 0
    bench = ratio_at_tt("mirror_p", tmp_path / "netlist/mirror_p.spice", tmp_path / "bench")
    single = single_device("mirror_p_single.sp", tmp_path / "single")
    # Gate leakage of the two devices, 3 pA of the 10 nA, sets the bench 0.03 points lower
    assert bench == pytest.approx(single - 0.033, abs=0.03)
    assert 0.1 < single < 0.3


@pytest.mark.parametrize("bench", ["mirror_hvn", "mirror_hvp"])
def test_hv_bench_on_doubled_mirror(tmp_path, bench):
    # Two output devices for one input device read 100 % high, so a lost factor or a sign shows
    measured = ratio_at_tt(bench, CASES / "mirror_hv_double.spice", tmp_path / "bench", "iin=1n")
    single = single_device(f"{bench}_double_single.sp", tmp_path / "single")
    assert single == pytest.approx(100.0, abs=1.0)
    assert measured == pytest.approx(single, abs=0.05)


def test_figure_missing_fails():
    with pytest.raises(AssertionError):
        figure("something else = 1\n", "ratio_error_pct")
    with pytest.raises(ValueError):
        figure("ratio_error_pct = garbled\n", "ratio_error_pct")
