"""Hand figures of xo_iref and a check of where its netlist takes VTAP off the VREF ladder."""

import argparse
import pathlib
import re
import sys

from xo32k import netcheck, sizing

HERE = pathlib.Path(__file__).resolve().parent
PARAMS = HERE / "params.spice"

# cap_cmim corners scale the area and the edge coefficient together
CAP_CORNERS = sizing.CAP_CORNER
CORNERS = {corner: (sizing.VDD[corner], cap) for corner, cap in sizing.CORNER_CAP.items()}
SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3, "meg": 1e6}


NetlistError = netcheck.NetlistError


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[unpfmk]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(path=PARAMS):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = number(match.group(2))
    if not values:
        raise ValueError(f"{path}: no .param line")
    return values


def hand_current(vdd, cap="typ", params=None):
    """IREF = CSC VDD/5 f4k, CSC from the square cap_cmim of side xo_csc_side at the passive corner."""
    if vdd <= 0:
        raise ValueError(f"vdd = {vdd!r} must be positive")
    if cap not in CAP_CORNERS:
        raise ValueError(f"cap corner {cap!r} is not one of {sorted(CAP_CORNERS)}")
    params = parameters() if params is None else params
    side_um = params["xo_csc_side"] * 1e6
    csc = sizing.mim_capacitance(side_um) * CAP_CORNERS[cap]
    return csc * vdd / sizing.LADDER * params["xo_f4k"]


def _instances(netlist, cell):
    """Every device under `cell`, flat, as [path, nodes..., model, parameters...] with nets named from the top."""
    return [[path, *nodes, model, *parameters]
            for path, nodes, model, parameters in netcheck.instances(netlist, cell)]


def _ladder(netlist, cell):
    upward = {}
    sizes = set()
    for fields in _instances(netlist, cell):
        if len(fields) < 6 or fields[5] != "sg13_hv_pmos":
            continue
        drain, gate, source, bulk = fields[1:5]
        if drain != gate:
            continue
        if drain in upward:
            raise NetlistError(f"two ladder devices hang from {drain}")
        if bulk != source:
            raise NetlistError(f"{fields[0]}: bulk on {bulk}, not on its source {source}")
        upward[drain] = source
        sizes.add((drain, " ".join(sorted(fields[6:]))))

    chain = ["VSS"]
    while chain[-1] in upward and len(chain) <= sizing.LADDER + 1:
        chain.append(upward[chain[-1]])
    if chain[-1] != "VDD" or len(chain) != sizing.LADDER + 1:
        raise NetlistError(f"the ladder from VSS runs {' - '.join(chain)}, not five devices up to VDD")
    ladder = set(chain[:-1])
    ladder_sizes = {size for drain, size in sizes if drain in ladder}
    if len(ladder_sizes) != 1:
        raise NetlistError(f"ladder devices differ: {sorted(ladder_sizes)}")
    return chain


def ladder_tap(netlist, net="VTAP", cell="xo_iref"):
    """How many ladder devices lie between VSS and `net`, read flat from the cell's netlist.

    The ladder is the chain of diode-connected sg13_hv_pmos (drain on gate) from VSS up to VDD.
    It must hold exactly five equal devices, each with its bulk on its source.
    """
    chain = _ladder(netlist, cell)
    if net not in chain:
        raise NetlistError(f"{net} is not a node of the ladder {' - '.join(chain)}")
    return chain.index(net)


def tap_gates(netlist, cell="xo_iref"):
    """(instance path, tap) for every device under the cell, ladder diodes aside, whose gate sits on a ladder tap."""
    taps = set(_ladder(netlist, cell)[1:-1])
    found = []
    for fields in _instances(netlist, cell):
        if len(fields) < 6 or not fields[5].startswith("sg13_"):
            continue
        drain, gate = fields[1:3]
        if gate in taps and drain != gate:
            found.append((fields[0], gate))
    return sorted(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description="xo_iref hand figures and the VTAP position in its netlist")
    parser.add_argument("netlist", nargs="?", default="build/netlist/xo_iref.spice")
    args = parser.parse_args(argv)
    for corner, (vdd, cap) in CORNERS.items():
        current = hand_current(vdd, cap)
        print(f"iref_hand_{corner}_pa = {current * 1e12:.2f}")
        print(f"iref_hand_per_v_{corner} = {current / vdd * 1e12:.2f}")
    try:
        tap = ladder_tap(pathlib.Path(args.netlist).read_text())
    except (OSError, NetlistError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"vtap_devices_up = {tap}")
    expected = int(parameters()["xo_tap"])
    if tap != expected:
        print(f"VTAP sits {tap} devices up the ladder, xo_tap is {expected}", file=sys.stderr)
        return 1

    # Only A1 may hang on a tap inside the cell. A start-up device gated from a tap carries
    # femtoamperes at ss_cold, and the operating point then has no start.
    gates = tap_gates(pathlib.Path(args.netlist).read_text())
    print("tap_gates = " + " ".join(f"{name}:{net}" for name, net in gates))
    others = [(name, net) for name, net in gates if net != "VREF"]
    if others or not gates:
        print(f"ladder taps inside xo_iref drive {gates or 'nothing'}, only VREF into A1 is allowed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
