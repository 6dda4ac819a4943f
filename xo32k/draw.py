"""Writes xschem schematics and symbols from a list of instances whose pins are joined by net labels."""

import dataclasses
import os
import pathlib
import re

DEVICES = pathlib.Path("/usr/local/share/xschem/xschem_library/devices")
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PITCH_X = 360
PITCH_Y = 240
PER_ROW = 8


class DrawError(Exception):
    pass


@dataclasses.dataclass
class Instance:
    symbol: str
    name: str
    pins: dict
    attributes: dict = dataclasses.field(default_factory=dict)


def kit_symbols():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "xschem"
    return [root, DEVICES]


def symbol_pins(symbol, search):
    """Pin name to (x, y) of the pin box centre in `symbol`, looked up in the folders of `search`."""
    for folder in search:
        path = pathlib.Path(folder) / symbol
        if path.exists():
            break
    else:
        raise DrawError(f"{symbol}: no such symbol in {', '.join(str(f) for f in search)}")
    pins = {}
    for line in path.read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{.*?name=(\S+?)[\s}]", line)
        if match:
            x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
            pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise DrawError(f"{symbol}: no pins found")
    return pins


def _attributes(values):
    return " ".join(f"{key}={_quote(value)}" for key, value in values.items())


def _quote(value):
    text = str(value).replace("{", "\\{").replace("}", "\\}")
    return f'"{text}"' if " " in text else text


def _number(value):
    return f"{value:g}"


def schematic(ports, instances, search, title=""):
    """xschem text of a cell with `ports` (name, direction) in order and `instances` placed on a grid."""
    names = [instance.name for instance in instances]
    if len(set(names)) != len(names):
        raise DrawError("instance names repeat")
    lines = [HEADER.rstrip("\n")]
    if title:
        lines.append(f"T {{{title}}} 0 -160 0 0 0.4 0.4 {{}}")
    symbols = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
    for index, (port, direction) in enumerate(ports):
        lines.append(f"C {{{symbols[direction]}}} {_number(-200)} {_number(index * 40)} 0 0 "
                     f"{{name=p{index + 1} lab={port}}}")
    for index, instance in enumerate(instances):
        x0 = (index % PER_ROW) * PITCH_X
        y0 = (index // PER_ROW) * PITCH_Y
        pins = symbol_pins(instance.symbol, search)
        missing = set(pins) - set(instance.pins)
        extra = set(instance.pins) - set(pins)
        if missing or extra:
            raise DrawError(f"{instance.name}: pins {sorted(missing)} unconnected, {sorted(extra)} unknown")
        attributes = {"name": instance.name, **instance.attributes}
        lines.append(f"C {{{instance.symbol}}} {_number(x0)} {_number(y0)} 0 0 {{{_attributes(attributes)}}}")
        for pin, (x, y) in pins.items():
            net = instance.pins[pin]
            lines.append(f"C {{lab_pin.sym}} {_number(x0 + x)} {_number(y0 + y)} 0 0 "
                         f"{{name=l_{instance.name}_{pin} lab={net}}}")
    return "\n".join(lines) + "\n"


def symbol(cell, ports):
    """A box symbol for `cell` with `ports` (name, direction), inputs on the left and the rest on the right."""
    left = [p for p in ports if p[1] == "in"]
    right = [p for p in ports if p[1] != "in"]
    height = 20 * (max(len(left), len(right)) + 1)
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}',
        "V {}", "S {}", "E {}",
        f"L 4 -60 0 60 0 {{}}",
        f"L 4 60 0 60 {height} {{}}",
        f"L 4 60 {height} -60 {height} {{}}",
        f"L 4 -60 {height} -60 0 {{}}",
        f"T {{@symname}} 0 {height + 5} 0 0 0.25 0.25 {{hcenter=true}}",
        f"T {{@name}} 0 -20 0 0 0.25 0.25 {{hcenter=true}}",
    ]
    positions = {}
    for index, (name, direction) in enumerate(left):
        positions[name] = (-80, 20 * (index + 1), direction, 0)
    for index, (name, direction) in enumerate(right):
        positions[name] = (80, 20 * (index + 1), direction, 1)
    for name, _ in ports:
        x, y, direction, side = positions[name]
        inner = -60 if side == 0 else 60
        lines.append(f"L 7 {x} {y} {inner} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        anchor = inner + (5 if side == 0 else -5)
        lines.append(f"T {{{name}}} {anchor} {y - 6} 0 {side} 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def write(folder, cell, ports, instances, title=""):
    folder = pathlib.Path(folder)
    search = [folder, *kit_symbols()]
    (folder / f"{cell}.sch").write_text(schematic(ports, instances, search, title))
    (folder / f"{cell}.sym").write_text(symbol(cell, ports))
