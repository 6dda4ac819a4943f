"""Reads a cell netlist flat and finds the kit transistors whose gates sit on a given net."""

import argparse
import pathlib
import re
import sys

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")


class NetlistError(Exception):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.startswith("*") else ""
        if not line.strip():
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, instance lines)} of every .subckt in the text."""
    found = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(".ends with no open subcircuit")
            current = None
        elif current and keyword[0] == "x":
            found[current][1].append(words)
    if current:
        raise NetlistError(f"subcircuit {current} is never closed")
    return found


def instances(text, top):
    """Every leaf instance under `top`, flat, as (path, nodes, model, parameters) with nets named from the top."""
    cells = subcircuits(text)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    found = []

    def walk(cell, nets, path):
        for words in cells[cell][1]:
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = [word for word in words[1:] if "=" in word]
            model = nodes.pop()
            mapped = [nets.get(node, f"{path}{node}") for node in nodes]
            if model not in cells:
                found.append((f"{path}{words[0]}", mapped, model, parameters))
                continue
            inner_ports = cells[model][0]
            if len(inner_ports) != len(mapped):
                raise NetlistError(f"{path}{words[0]}: {model} has {len(inner_ports)} ports, got {len(mapped)}")
            walk(model, dict(zip(inner_ports, mapped)), f"{path}{words[0]}.")

    walk(top, {port: port for port in cells[top][0]}, "")
    return found


def transistors(text, top):
    """Every kit MOS under `top`, flat, as (path, model, drain, gate, source, bulk) with nets named from the top."""
    found = []
    for path, nodes, model, _ in instances(text, top):
        if MOS.match(model):
            if len(nodes) != 4:
                raise NetlistError(f"{path}: {model} needs four nodes")
            found.append((path, model, *nodes))
    return found


def lv_gates_on(text, top, nets):
    """The lv transistors whose gates sit on any of `nets`."""
    wanted = {net.upper() for net in nets}
    return [device for device in transistors(text, top)
            if device[1].startswith("sg13_lv") and device[3].upper() in wanted]


def main(argv=None):
    parser = argparse.ArgumentParser(description="fails where an lv gate sits on a ladder tap")
    parser.add_argument("netlist")
    parser.add_argument("top")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)
    try:
        text = pathlib.Path(args.netlist).read_text()
        devices = transistors(text, args.top)
        found = lv_gates_on(text, args.top, args.nets)
    except (OSError, NetlistError) as error:
        print(f"{args.netlist}: {error}", file=sys.stderr)
        return 1
    if not devices:
        print(f"{args.netlist}: no transistor under {args.top}", file=sys.stderr)
        return 1
    for path, model, *_ in found:
        print(f"{args.top}: lv gate on a tap: {path} ({model})")
    print(f"{args.top}: {len(devices)} transistors, {len(found)} lv gates on {' '.join(args.nets)}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
