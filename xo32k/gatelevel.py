"""Maps an xo32k RTL cell to the kit's standard cells with Yosys and writes it as a SPICE subcircuit."""

import argparse
import json
import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
CONFIG = HERE.parent / "signoff/xo32k.toml"
SUPPLIES = ("VDD", "VSS")


class GateLevelError(Exception):
    pass


def stdcell_spice():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return pathlib.Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def cell_pins(path):
    """Pin order of every subcircuit in the kit's standard-cell SPICE."""
    path = pathlib.Path(path)
    if not path.exists():
        raise GateLevelError(f"{path}: the kit's standard-cell SPICE is missing")
    pins = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise GateLevelError(f"{path}: no .subckt line")
    return pins


def configured_ports(cell, config=CONFIG):
    """The port order of `cell` in the signoff configuration, the one place it is written."""
    with open(config, "rb") as handle:
        entries = [entry for entry in tomllib.load(handle).get("cell", []) if entry.get("name") == cell]
    if len(entries) != 1 or not entries[0].get("ports"):
        raise GateLevelError(f"{config}: no single [[cell]] {cell} with ports")
    return entries[0]["ports"].split()


def top_module(design, cell):
    module = design.get("modules", {}).get(cell)
    if module is None:
        raise GateLevelError(f"{cell}: not in Yosys's JSON")
    return module


def net_names(module):
    """A SPICE name for every bit: the port's name, else a public wire's, else n<bit>."""
    names = {}
    for port, entry in module["ports"].items():
        if len(entry["bits"]) != 1:
            raise GateLevelError(f"port {port} is {len(entry['bits'])} bits wide, the subcircuit takes single bits")
        bit = entry["bits"][0]
        if not isinstance(bit, int):
            raise GateLevelError(f"port {port} is tied to the constant {bit}")
        if bit in names:
            raise GateLevelError(f"ports {names[bit]} and {port} are the same net, which a subcircuit can't show")
        names[bit] = port
    for wire, entry in sorted(module["netnames"].items()):
        if entry.get("hide_name"):
            continue
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = wire if len(bits) == 1 else f"{wire}_{index}"
    return names


def subcircuit(design, cell, ports, pins, source=""):
    """The SPICE subcircuit of `cell` from Yosys's JSON `design`, with `ports` in order."""
    module = top_module(design, cell)
    logic = list(module["ports"])
    if sorted(logic + list(SUPPLIES)) != sorted(ports):
        raise GateLevelError(f"{cell}: ports {' '.join(ports)} against {' '.join(SUPPLIES)} and the module's "
                             f"{' '.join(logic)}")
    names = net_names(module)

    def net(bit):
        if not isinstance(bit, int):
            raise GateLevelError(f"{cell}: a cell pin is tied to the constant {bit}")
        return names.get(bit, f"n{bit}")

    lines = []
    counts = {}
    used = set()
    for index, entry in enumerate(module["cells"].values()):
        kind = entry["type"]
        if kind not in pins:
            raise GateLevelError(f"{cell}: {kind} is not a cell of the kit")
        connections = entry["connections"]
        unknown = set(connections) - set(pins[kind])
        if unknown:
            raise GateLevelError(f"{cell}: {kind} has no pin {' '.join(sorted(unknown))}")
        outputs = [pin for pin, direction in entry.get("port_directions", {}).items() if direction == "output"]
        driven = [names[bits[0]] for pin in outputs if (bits := connections.get(pin)) and bits[0] in names]
        name = f"x{driven[0]}" if driven and f"x{driven[0]}" not in used else f"x{index}"
        used.add(name)

        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in connections:
                if len(connections[pin]) != 1:
                    raise GateLevelError(f"{cell}: pin {pin} of {kind} is not one bit")
                nodes.append(net(connections[pin][0]))
            elif pin in outputs:
                nodes.append(f"{name}_{pin}_open")
            else:
                raise GateLevelError(f"{cell}: input {pin} of {kind} {name} is not connected")
        lines.append(" ".join([name] + nodes + [kind]))
        counts[kind] = counts.get(kind, 0) + 1

    if not lines:
        raise GateLevelError(f"{cell}: Yosys mapped no cell")
    total = sum(counts.values())
    header = [f"* {cell}, mapped by Yosys{source} and written by xo32k/gatelevel.py",
              f"* {total} cells: " + ", ".join(f"{count} {kind}" for kind, count in sorted(counts.items()))]
    body = [f".subckt {cell} {' '.join(ports)}"] + lines + [".ends"]
    return "\n".join(header + body) + "\n"


def synthesise(cell, folder):
    """Runs xo32k/CELL.tcl with its outputs in `folder` and returns the JSON design."""
    if shutil.which("yosys") is None:
        raise GateLevelError("yosys is not on the path")
    script = HERE / f"{cell}.tcl"
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["yosys", "-q", "-l", str(folder / f"{cell}.log"), "-c", str(script)],
                            capture_output=True, text=True, timeout=300,
                            env={**os.environ, "YOSYS_OUT": str(folder)})
    design = folder / f"{cell}.json"
    if result.returncode != 0 or not design.exists():
        raise GateLevelError(f"{cell}: yosys failed\n{result.stdout}{result.stderr}")
    return json.loads(design.read_text())


def build(cell, build_folder, config=CONFIG):
    build_folder = pathlib.Path(build_folder)
    design = synthesise(cell, build_folder / "yosys")
    text = subcircuit(design, cell, configured_ports(cell, config), cell_pins(stdcell_spice()),
                      f" from xo32k/{cell}.v by xo32k/{cell}.tcl")
    out = build_folder / "netlist" / f"{cell}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            build(cell, args.build)
    except (GateLevelError, OSError, ValueError, KeyError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
