import pathlib

import pytest

from xo32k import plot_injection

CASES = pathlib.Path(__file__).parent / "cases/plot"


def test_deck_adds_both_plots_inside_the_control_section(tmp_path):
    run = tmp_path / "run.sp"
    run.write_text("* a run\n.control\ntran 1u 1m\n.endc\n.end\n")
    text = plot_injection.deck(run, tmp_path, 0.02, 0.02007)
    control = text[text.index(".control"):text.index(".endc")]
    assert control.count("hardcopy") == 2
    assert "xlimit 0.02 0.02007" in control


def test_deck_without_control_fails():
    with pytest.raises(ValueError):
        plot_injection.deck(CASES / "no_control.sp", CASES, 0.0, 1.0)


def test_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_injection.main([str(tmp_path / "nothing"), str(tmp_path), str(tmp_path / "out")])


def test_run_without_settle_time_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* a run\n.control\n.endc\n.end\n")
    assert plot_injection.main([str(tmp_path), str(tmp_path), str(tmp_path / "out")]) == 1
