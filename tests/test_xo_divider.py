import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from spice import MODELS, ngspice

from xo32k import gatelevel
from xo32k.gatelevel import GateLevelError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
RTL = ROOT / "xo32k/xo_divider.v"
BENCH = CASES / "xo_divider_tb.v"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
PORTS = "VDD VSS CLK32K RSTB CLK4K INJ".split()


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FileNotFoundError(f"{name} is not on the path, and the divider test can't run without it")
    return path


def simulate(folder, *sources):
    """Runs the testbench on the given sources and returns vvp's output."""
    image = folder / "xo_divider_tb.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(BENCH), *map(str, sources)],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    done = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def cell_models(folder):
    """The kit's cell models without their specify blocks, which Icarus can't parse.

    The flip-flops take their clock and data through the delayed_ nets of $setuphold, so those are renamed to
    the pins themselves, which gives the models zero delay.
    """
    text = (CELL_MODELS / "sg13g2_stdcell.v").read_text()
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)
    path = folder / "sg13g2_stdcell.v"
    path.write_text(text)
    return [path, CELL_MODELS / "sg13g2_udp.v"]


def passed(output):
    return "ERROR" not in output and re.search(r"^PASS \d+ windows$", output, re.M) is not None


# RTL and mapped netlist

def test_rtl(tmp_path):
    output = simulate(tmp_path, RTL)
    assert passed(output), output
    counts = [int(count) for count in re.findall(r"^edge \d+ count (\d) ", output, re.M)]
    assert counts[:9] == [1, 2, 3, 4, 5, 6, 7, 0, 1]


def test_gate_level(tmp_path):
    design = gatelevel.synthesise("xo_divider", tmp_path / "yosys")
    output = simulate(tmp_path, tmp_path / "yosys/xo_divider.v", *cell_models(tmp_path))
    assert passed(output), output

    kinds = [cell["type"] for cell in design["modules"]["xo_divider"]["cells"].values()]
    assert sum(kind.startswith("sg13g2_dfrbp") for kind in kinds) == 4
    assert kinds.count("sg13g2_inv_1") == 1


def test_planted_bug_caught(tmp_path):
    copy = tmp_path / "xo_divider.v"
    shutil.copy(RTL, copy)
    patch = CASES / "xo_divider_rising_edge.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    applied = subprocess.run([tool("patch"), str(copy), str(patch)], capture_output=True, text=True, timeout=30)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    output = simulate(tmp_path, copy)
    assert not passed(output)
    assert "INJ changed away from a falling edge of CLK32K" in output


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="iverilog"):
        simulate(tmp_path, RTL)
    with pytest.raises(GateLevelError, match="yosys"):
        gatelevel.synthesise("xo_divider", tmp_path)


# SPICE writer

PINS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
        "sg13g2_dfrbp_1": ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]}


def design(**changes):
    module = {
        "ports": {"CLK32K": {"direction": "input", "bits": [2]}, "RSTB": {"direction": "input", "bits": [3]},
                  "CLK4K": {"direction": "output", "bits": [4]}, "INJ": {"direction": "output", "bits": [5]}},
        "cells": {
            "$inv": {"type": "sg13g2_inv_1", "port_directions": {"A": "input", "Y": "output"},
                     "connections": {"A": [2], "Y": [6]}},
            "$flop": {"type": "sg13g2_dfrbp_1",
                      "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output",
                                          "Q_N": "output"},
                      "connections": {"CLK": [6], "D": [7], "RESET_B": [3], "Q": [4], "Q_N": [7]}}},
        "netnames": {"count": {"hide_name": 0, "bits": [4, 7]}, "$hidden": {"hide_name": 1, "bits": [6]}}}
    module.update(changes)
    return {"modules": {"xo_divider": module}}


def test_subcircuit_in_port_order():
    text = gatelevel.subcircuit(design(), "xo_divider", PORTS, PINS)
    lines = text.splitlines()
    assert lines[0].startswith("* xo_divider, mapped by Yosys")
    assert lines[1] == "* 2 cells: 1 sg13g2_dfrbp_1, 1 sg13g2_inv_1"
    assert lines[2] == ".subckt xo_divider VDD VSS CLK32K RSTB CLK4K INJ"
    assert "x0 n6 CLK32K VDD VSS sg13g2_inv_1" in lines
    assert "xCLK4K CLK4K count_1 n6 count_1 RSTB VDD VSS sg13g2_dfrbp_1" in lines
    assert lines[-1] == ".ends"


def test_unconnected_output_gets_its_own_net():
    flop = design()["modules"]["xo_divider"]["cells"]["$flop"]
    del flop["connections"]["Q_N"]
    flop["connections"]["D"] = [4]
    text = gatelevel.subcircuit(design(cells={"$inv": design()["modules"]["xo_divider"]["cells"]["$inv"],
                                              "$flop": flop}), "xo_divider", PORTS, PINS)
    assert "xCLK4K CLK4K xCLK4K_Q_N_open n6 CLK4K RSTB VDD VSS sg13g2_dfrbp_1" in text


@pytest.mark.parametrize("ports", [PORTS[:-1], PORTS + ["VDDL"], ["VDD", "VSS", "CLK32K", "RSTB", "CLK4K", "INJB"]])
def test_ports_must_match_the_configuration(ports):
    with pytest.raises(GateLevelError, match="ports"):
        gatelevel.subcircuit(design(), "xo_divider", ports, PINS)


def test_unconnected_input_refused():
    broken = design()
    del broken["modules"]["xo_divider"]["cells"]["$flop"]["connections"]["RESET_B"]
    with pytest.raises(GateLevelError, match="input RESET_B"):
        gatelevel.subcircuit(broken, "xo_divider", PORTS, PINS)


def test_constant_refused():
    broken = design()
    broken["modules"]["xo_divider"]["cells"]["$flop"]["connections"]["D"] = ["1"]
    with pytest.raises(GateLevelError, match="constant"):
        gatelevel.subcircuit(broken, "xo_divider", PORTS, PINS)


def test_unknown_cell_refused():
    broken = design()
    broken["modules"]["xo_divider"]["cells"]["$inv"]["type"] = "nokit_inv_1"
    with pytest.raises(GateLevelError, match="nokit_inv_1"):
        gatelevel.subcircuit(broken, "xo_divider", PORTS, PINS)


def test_ports_on_one_net_refused():
    broken = design()
    broken["modules"]["xo_divider"]["ports"]["INJ"]["bits"] = [4]
    with pytest.raises(GateLevelError, match="same net"):
        gatelevel.subcircuit(broken, "xo_divider", PORTS, PINS)


def test_kit_pin_order_read_from_its_spice(tmp_path):
    pins = gatelevel.cell_pins(gatelevel.stdcell_spice())
    assert pins["sg13g2_dfrbp_1"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    with pytest.raises(GateLevelError, match="missing"):
        gatelevel.cell_pins(tmp_path / "none.spice")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(GateLevelError, match="no .subckt"):
        gatelevel.cell_pins(tmp_path / "empty.spice")


def test_ports_read_from_the_configuration(tmp_path):
    assert gatelevel.configured_ports("xo_divider") == PORTS
    config = tmp_path / "xo32k.toml"
    config.write_text('[[cell]]\nname = "xo_divider"\n')
    with pytest.raises(GateLevelError, match="ports"):
        gatelevel.configured_ports("xo_divider", config)


def test_built_netlist_from_the_makefile_rule(tmp_path):
    out = gatelevel.build("xo_divider", tmp_path)
    text = out.read_text()
    assert out == tmp_path / "netlist/xo_divider.spice"
    assert ".subckt xo_divider VDD VSS CLK32K RSTB CLK4K INJ" in text
    assert "* 9 cells: 1 sg13g2_a21o_1, 1 sg13g2_and2_1, 4 sg13g2_dfrbp_1, 1 sg13g2_inv_1, 1 sg13g2_nand3_1, " \
           "1 sg13g2_xor2_1" in text
    assert json.loads((tmp_path / "yosys/xo_divider.json").read_text())["modules"]["xo_divider"]


# The bench's own check, on a netlist whose flip-flops take CLK32K without the inverter

def bench_deck(netlist):
    body = (ROOT / "xo32k/benches/xo_divider.sp").read_text().split("\n", 1)[1]
    lines = ["* xo_divider at tt", f".lib {MODELS}/models/cornerMOSlv.lib mos_tt",
             f".lib {MODELS}/models/cornerMOShv.lib mos_tt", ".temp 25", ".param vdd=0.9",
             f".include {gatelevel.stdcell_spice()}", f".include {netlist}"]
    return "\n".join(lines) + "\n" + body


def test_bench_refuses_a_divider_on_the_rising_edge(tmp_path):
    good = gatelevel.build("xo_divider", tmp_path / "build").read_text()
    clock = re.search(r"^x\w+ (\w+) CLK32K VDD VSS sg13g2_inv_1$", good, re.M)
    assert clock, good
    rising = re.sub(rf"\b{clock.group(1)}\b", "CLK32K", good.replace(clock.group(0) + "\n", ""))
    netlist = tmp_path / "xo_divider_rising.spice"
    netlist.write_text(rising)

    output = ngspice(bench_deck(netlist), tmp_path)
    assert "xo_divider: INJ or CLK4K is not where the count puts it" in output
    assert "idd_na" not in output
