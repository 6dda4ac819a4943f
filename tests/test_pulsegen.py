import re
import shutil
import tomllib
from pathlib import Path

import pytest

from tests.spice import MODELS, figure, ngspice
from xo32k import netcheck, netlist

ROOT = Path(__file__).resolve().parents[1]
needs_xschem = pytest.mark.skipif(shutil.which("xschem") is None, reason="xschem is not installed")


def cell_ports(name):
    config = tomllib.loads((ROOT / "signoff/xo32k.toml").read_text())
    return next(cell["ports"] for cell in config["cell"] if cell["name"] == name)


def netlisted(cell, folder):
    netlist.netlist(cell, ROOT / f"xo32k/{cell}.sch", folder / f"{cell}.spice", folder / "raw")
    return (folder / f"{cell}.spice").read_text()


# Netlists

@needs_xschem
def test_driver_netlist(tmp_path):
    text = netlisted("xo_driver", tmp_path)
    assert re.search(r"^\.subckt xo_driver (.*)$", text, re.M).group(1).split() == cell_ports("xo_driver").split()
    devices = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("XM")}
    assert devices["XMU1"][:4] == ["VDDL", "GP", "XI", "VSS"]
    assert devices["XMD2"][:4] == ["XO", "GP", "VSS", "VSS"]
    assert devices["XMU2"][:4] == ["VDDL", "GV", "XO", "VSS"]
    assert devices["XMD1"][:4] == ["XI", "GV", "VSS", "VSS"]
    assert all(fields[4] == "sg13_hv_nmos" and "w=1u" in fields for fields in devices.values())


@needs_xschem
def test_pulsegen_netlist_ports_and_devices(tmp_path):
    text = netlisted("xo_pulsegen", tmp_path)
    ports = re.search(r"^\.subckt xo_pulsegen (.*)$", text, re.M).group(1).split()
    assert ports == cell_ports("xo_pulsegen").split()
    lines = [[path, *nodes, model] for path, nodes, model, _ in netcheck.instances(text, "xo_pulsegen")]
    on_tap = [fields for fields in lines if "VTAP" in fields[1:4]]
    assert on_tap and all(fields[2] == "VTAP" and fields[5] == "sg13_hv_nmos" for fields in on_tap)
    devices = {fields[0]: fields[1:] for fields in lines}
    mns = devices["xcomparator.XMNS"]
    assert mns[:3] == ["xcomparator.TAIL", "RUN", "xcomparator.TD"] and mns[4] == "sg13_hv_nmos"
    assert devices["xcomparator.XMNT"][:3] == ["xcomparator.TD", "xcomparator.NB", "VSS"]
    assert devices["xcomparator.XMXR"][:2] == ["xcomparator.X", "RUN"]
    assert devices["xcomparator.XMXDR"][:2] == ["xcomparator.XD", "RUN"]
    boosted = {"xbootstrap_p.BT", "xbootstrap_v.BT", "GP", "GV"}
    for fields in lines:
        if fields[0].split(".")[-1].startswith("XM") and boosted & set(fields[1:5]):
            assert fields[5].startswith("sg13_hv_"), f"{fields[0]} reaches a boosted node"


# Driver leakage from VDDL at ff_hot, gates at VSS

DRIVER_LEAK = """* xo_driver leakage at ff_hot
.lib {models}/models/cornerMOShv.lib mos_ff
.temp 85
.include {netlist}
vddl vddl 0 0.15
vxi xi 0 {pin}
vxo xo 0 {pin}
vg g 0 0
xdrv xi xo vddl 0 g g xo_driver
.control
op
let leak_pa = -i(vddl)*1e12
print leak_pa
.endc
.end
"""


@needs_xschem
@pytest.mark.parametrize("pin", [0.0, 0.075])
def test_driver_leaks_little_from_vddl(tmp_path, pin):
    path = tmp_path / "xo_driver.spice"
    netlisted("xo_driver", tmp_path)
    text = ngspice(DRIVER_LEAK.format(models=MODELS, netlist=path, pin=pin), tmp_path)
    assert 0 < figure(text, "leak_pa") < 100
