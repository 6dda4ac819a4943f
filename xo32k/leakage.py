"""Off-state leakage of the devices in xo32k's pA branches, from ngspice DC runs at the locked corners."""

import dataclasses
import os
import re
import subprocess
import tempfile
from pathlib import Path

from alrik.kit import ngspice_folder, write_spiceinit

# The locked corners of the xo32k specification
CORNERS = {
    "tt": ("tt", 0.9, 25),
    "ss_cold": ("ss", 0.8, -25),
    "ff_hot": ("ff", 1.2, 85),
}


class LeakageError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    """A device that switches, mirrors or holds a bias current, and the current that it must stay under.

    `across` is the voltage across the off device as a fraction of VDD. An lv device with `gate` set holds a
    node at that fraction of VDD on its gate, so its gate current counts as well.
    """

    name: str
    model: str
    w: float
    l: float
    across: float
    share: str
    gate: float = 0.0

    @property
    def pmos(self):
        return "pmos" in self.model

    @property
    def lv(self):
        return self.model.startswith("sg13_lv")


def _line(index, device, vdd):
    """Netlist of one device off, its leaking terminal on a source of its own so that op reads the current."""
    w, l = f"{device.w:g}u", f"{device.l:g}u"
    drop = device.across * vdd
    if device.gate:
        return [f"vg{index} g{index} 0 {device.gate * vdd:g}",
                f"xm{index} 0 g{index} 0 0 {device.model} w={w} l={l} ng=1"]
    if device.pmos:
        return [f"vd{index} d{index} 0 {vdd - drop:g}",
                f"xm{index} d{index} vdd vdd vdd {device.model} w={w} l={l} ng=1"]
    return [f"vd{index} d{index} 0 {drop:g}",
            f"xm{index} d{index} 0 0 0 {device.model} w={w} l={l} ng=1"]


def deck(devices, corner):
    process, vdd, temp = CORNERS[corner]
    models = ngspice_folder() / "models"
    lines = [f"* xo32k leakage at {corner}",
             f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".temp {temp}",
             f"vdd vdd 0 {vdd}"]
    for index, device in enumerate(devices):
        lines += _line(index, device, vdd)
    lines += [".control", "op"]
    for index, device in enumerate(devices):
        source = f"vg{index}" if device.gate else f"vd{index}"
        lines += [f"let leak{index} = i({source})", f"echo leak{index} = $&leak{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, devices):
    found = {}
    for index, device in enumerate(devices):
        values = re.findall(rf"^leak{index} = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise LeakageError(f"ngspice printed no single leakage for {device.name}")
        try:
            found[device.name] = abs(float(values[0]))
        except ValueError:
            raise LeakageError(f"unreadable leakage for {device.name}: {values[0]!r}") from None
    return found


def sweep(devices, corners=tuple(CORNERS)):
    """Leakage in A of every device at every corner, {corner: {name: current}}."""
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise LeakageError("device names must be unique")
    result = {}
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        write_spiceinit(folder)
        for corner in corners:
            path = folder / f"{corner}.sp"
            path.write_text(deck(devices, corner))
            done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                                  timeout=600, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
            if done.returncode != 0 or "error" in done.stdout.lower():
                raise LeakageError(f"ngspice failed at {corner}:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
            result[corner] = parse(done.stdout, devices)
    return result
