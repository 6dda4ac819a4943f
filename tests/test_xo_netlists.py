"""The built xo32k netlists against the leakage rule: no lv gate on a ladder tap."""

import pytest

from xo32k import netcheck, netlist

# Ladder nodes of xo_iref, and the tap as the other cells see it
TAP_NETS = {
    "xo_iref": ["VREF", "LAD2", "VTAP", "LAD4"],
    "xo_slicer": ["VTAP"],
    "xo_pulsegen": ["VTAP"],
}


@pytest.mark.parametrize("cell", sorted(TAP_NETS))
def test_no_lv_gate_on_a_tap(cell, tmp_path):
    out = tmp_path / f"{cell}.spice"
    netlist.netlist(cell, netlist.HERE / f"{cell}.sch", out, tmp_path / "xschem")
    text = out.read_text()
    assert netcheck.transistors(text, cell), "the netlist holds no transistor"
    assert netcheck.lv_gates_on(text, cell, TAP_NETS[cell]) == []
