"""The kit's width limit is per finger, which is how the primitives check it."""

from pathlib import Path

import pytest
from spice import MODELS, figure, ngspice

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    deck = (CASES / "finger_width.sp").read_text().replace(".lib cornerMOS", f".lib {MODELS}/models/cornerMOS")
    text = ngspice(deck, tmp_path_factory.mktemp("width"))
    return {name: figure(text, name) for name in ("lv_two", "lv_one", "lv_wide", "hv_two", "hv_one", "hv_wide")}


@pytest.mark.parametrize("family", ["lv", "hv"])
def test_model_scales_each_finger(currents, family):
    # The model hands w / ng to PSP, so two fingers of a width carry twice one finger of it
    assert currents[f"{family}_two"] == pytest.approx(2 * currents[f"{family}_one"], rel=1e-6)


@pytest.mark.parametrize("family", ["lv", "hv"])
def test_one_wide_finger_differs(currents, family):
    # The same total width in one finger is another device, which shows the sense of the test above
    assert abs(currents[f"{family}_wide"] / currents[f"{family}_two"] - 1) > 0.02


def test_spiceinit_without_models_fails(tmp_path, monkeypatch):
    from alrik import kit

    monkeypatch.setattr(kit, "ngspice_folder", lambda: tmp_path / "empty")
    with pytest.raises(RuntimeError, match="no OSDI models"):
        kit.write_spiceinit(tmp_path / "run")
