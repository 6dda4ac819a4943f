"""Writes xo32k/xo_slicer.sch and xo_slicer.sym from the device list below."""

import argparse
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
CELL = "xo_slicer"
PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("XI", "ipin"), ("XO", "ipin"), ("VTAP", "ipin"),
         ("IBS", "iopin"), ("IBT", "iopin"), ("CLK32K", "opin")]

# Terminal offsets of the kit symbols, from sg13g2_pr/*.sym
PMOS_PINS = {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}
NMOS_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
CAP_PINS = {"c0": (0, -30), "c1": (0, 30)}
SYMBOLS = {
    "lvn": ("sg13g2_pr/sg13_lv_nmos.sym", "sg13_lv_nmos", NMOS_PINS),
    "lvp": ("sg13g2_pr/sg13_lv_pmos.sym", "sg13_lv_pmos", PMOS_PINS),
    "hvn": ("sg13g2_pr/sg13_hv_nmos.sym", "sg13_hv_nmos", NMOS_PINS),
    "hvp": ("sg13g2_pr/sg13_hv_pmos.sym", "sg13_hv_pmos", PMOS_PINS),
}

# hv mirror units: one unit carries IREF with its gate on IBT or IBS (p) or VBN (n)
P_UNIT = (2, 10)
N_UNIT = (1, 20)


def mos(kind, name, d, g, s, w, l, b=None, ng=1):
    bulk = b or ("VSS" if kind.endswith("n") else "VDD")
    return {"kind": kind, "name": name, "nets": {"d": d, "g": g, "s": s, "b": bulk}, "w": w, "l": l, "ng": ng}


def pmos_unit(name, d, g, units):
    return mos("hvp", name, d, g, "VDD", P_UNIT[0] * units, P_UNIT[1])


def nmos_unit(name, d, g, units, s="VSS"):
    return mos("hvn", name, d, g, s, N_UNIT[0] * units, N_UNIT[1])


def nmos_short(name, d, g, units, s="VSS"):
    """A quarter of the length of the unit, for tails whose ratio need not be exact."""
    return mos("hvn", name, d, g, s, N_UNIT[0] * units / 4, N_UNIT[1] / 4)


def inverter(name, a, y, wn=0.15, wp=0.3, l=0.13, kind="lv"):
    return [mos(f"{kind}n", f"MN{name}", y, a, "VSS", wn, l), mos(f"{kind}p", f"MP{name}", y, a, "VDD", wp, l)]


def nor2(name, a, b, y, wn=0.15):
    middle = f"{name.lower()}_m"
    return [mos("lvn", f"MN{name}A", y, a, "VSS", wn, 0.13),
            mos("lvn", f"MN{name}B", y, b, "VSS", 0.15, 0.13),
            mos("lvp", f"MP{name}A", middle, a, "VDD", 0.6, 0.13),
            mos("lvp", f"MP{name}B", y, b, middle, 0.6, 0.13)]


def trip(name, x, out, enable):
    """Node x is held high by a small hv PMOS and pulled down by a comparator current. Once it falls
    past the hv inverter, the feedback device pulls it to VSS. Enable low resets it and holds out low."""
    y = f"{name.lower()}_y"
    node = f"{name.lower()}_e"
    return [
        mos("hvp", f"M{name}L", x, "IBT", "VDD", 0.3, 6),
        mos("hvp", f"M{name}R", x, enable, "VDD", 0.3, 0.4),
        mos("hvn", f"M{name}F", x, y, node, 0.6, 0.45),
        mos("hvn", f"M{name}E", node, enable, "VSS", 0.3, 0.45),
        mos("hvn", f"MN{name}H", y, x, "VSS", 0.3, 0.45),
        mos("hvp", f"MP{name}H", y, x, "VDD", 0.3, 0.4),
        *inverter(f"{name}B", y, f"{name.lower()}_b", wn=0.3, wp=0.3, l=0.45, kind="hv"),
        *inverter(f"{name}O", f"{name.lower()}_b", out),
    ]


def ramp_comparator(name, ramp, enable, x):
    source = f"{name.lower()}_s"
    tail = f"{name.lower()}_t"
    return [
        mos("hvn", f"M{name}R", x, ramp, source, 3, 0.6),
        mos("hvn", f"M{name}T", "VDD", "VTAP", source, 3, 0.6),
        nmos_short(f"M{name}S", tail, "VBN", 8),
        mos("hvn", f"M{name}W", source, enable, tail, 0.6, 0.45),
        # Holds the pair's sources at VDD while the tail is off; left floating, they kept Newton from an op
        mos("hvp", f"M{name}K", source, enable, "VDD", 0.3, 0.4),
    ]


def devices():
    parts = [
        # bias
        pmos_unit("MBT", "IBT", "IBT", 1),
        pmos_unit("MBNP", "VBN", "IBT", 1),
        nmos_unit("MBN", "VBN", "VBN", 1),
        mos("hvp", "MBS", "IBS", "IBS", "VDD", 3, 20),
        nmos_short("MCBN", "VCAS", "VBN", 1),
        # Long, so that K works 80 mV or more below VDD at ss_cold and MKS stays saturated
        mos("hvp", "MCB", "VCAS", "VCAS", "VDD", 0.3, 160),
        {"kind": "cap", "name": "CV", "nets": {"c0": "VCAS", "c1": "VSS"}, "w": "5u", "l": "5u"},

        # crossing comparator: pair into current sinks, then a second pair that pulls on the trip nodes
        pmos_unit("MTT", "SC", "IBT", 5),
        mos("lvp", "MP1", "D1", "XI", "SC", 2, 10, b="SC"),
        mos("lvp", "MP2", "D2", "XO", "SC", 2, 10, b="SC"),
        mos("hvn", "MS1", "D1", "VBN", "VSS", 2.75, 20),
        mos("hvn", "MS2", "D2", "VBN", "VSS", 2.75, 20),
        mos("lvn", "MN5", "XD", "D1", "SC2", 0.3, 0.5),
        mos("lvn", "MN6", "XU", "D2", "SC2", 0.3, 0.5),
        nmos_short("MT2", "SC2", "VBN", 8),

        # crossing decision; one pull-down of each latch is wider, so that neither sits at its midpoint
        *trip("U", "XU", "UP", "ARMU"),
        *trip("D", "XD", "DN", "ARMD"),
        *nor2("DQ", "DN", "DECB", "DEC", wn=0.3),
        *nor2("DQB", "UP", "DEC", "DECB"),
        *inverter("AU1", "DECB", "armu_b"),
        *inverter("AU2", "armu_b", "ARMU"),
        *inverter("AD1", "DEC", "armd_b"),
        *inverter("AD2", "armd_b", "ARMD"),

        # ramp source and steering
        mos("hvp", "MKS", "K", "IBS", "VDD", 24, 20),
        # Each time a cascode turns on, its gate charge goes into VCAS, which only IREF pulls back.
        # At 2 um wide, VCAS crept up by 20 to 30 mV a crossing at ss_cold, so they are kept narrow
        mos("hvp", "MCP", "RP", "GP", "K", 0.6, 0.4),
        mos("hvp", "MCN", "RN", "GN", "K", 0.6, 0.4),
        mos("hvp", "MGPU", "GP", "ENP", "VDD", 0.3, 0.4),
        mos("lvn", "MGPD", "GP", "ENP", "VCAS", 0.3, 0.13),
        mos("hvp", "MGNU", "GN", "ENN", "VDD", 0.3, 0.4),
        mos("lvn", "MGND", "GN", "ENN", "VCAS", 0.3, 0.13),

        # ramps
        {"kind": "cap", "name": "CRP", "nets": {"c0": "RP", "c1": "VSS"}, "w": "xo_cramp_side", "l": "xo_cramp_side"},
        {"kind": "cap", "name": "CRN", "nets": {"c0": "RN", "c1": "VSS"}, "w": "xo_cramp_side", "l": "xo_cramp_side"},
        mos("hvn", "MRP", "RP", "ENPB", "VSS", 0.3, 0.45),
        mos("hvn", "MRN", "RN", "ENNB", "VSS", 0.3, 0.45),

        # ramp comparators and trip latches
        *ramp_comparator("CP", "RP", "ENP", "XP"),
        *ramp_comparator("CN", "RN", "ENN", "XN"),
        *trip("P", "XP", "TP", "ARMD"),
        *trip("N", "XN", "TN", "ARMU"),
        *nor2("GP", "DECB", "TP", "ENP"),
        *nor2("GN", "DEC", "TN", "ENN"),
        *inverter("RP", "ENP", "ENPB"),
        *inverter("RN", "ENN", "ENNB"),

        # output latch
        *nor2("CQ", "TN", "CLKB", "CLK", wn=0.3),
        *nor2("CQB", "TP", "CLK", "CLKB"),
        *inverter("OUT", "CLKB", "CLK32K", wn=0.6, wp=1.2),
    ]
    names = [part["name"] for part in parts]
    duplicates = {name for name in names if names.count(name) > 1}
    if duplicates:
        raise ValueError(f"duplicate device names {sorted(duplicates)}")
    return parts


def _size(value):
    if isinstance(value, str):
        return value if value.endswith("u") else f"\\{{{value}\\}}"
    return f"{value:g}u"


def schematic(parts):
    lines = ["v {xschem version=3.4.8RC file_version=1.3}",
             f"G {{}}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{CELL}, written by python3 -m xo32k.slicer_drawing}} 0 -200 0 0 0.4 0.4 {{}}"]
    for index, (port, kind) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} {-400} {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
    columns = 8
    labels = 0
    for index, part in enumerate(parts):
        x = (index % columns) * 260
        y = (index // columns) * 200
        if part["kind"] == "cap":
            lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={part['name']} model=cap_cmim "
                         f"w={_size(part['w'])} l={_size(part['l'])} m=1 spiceprefix=X}}")
            pins = CAP_PINS
        else:
            symbol, model, pins = SYMBOLS[part["kind"]]
            lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={part['name']} l={_size(part['l'])} "
                         f"w={_size(part['w'])} ng={part['ng']} m=1 model={model} spiceprefix=X}}")
        for pin, net in part["nets"].items():
            dx, dy = pins[pin]
            labels += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{labels} sig_type=std_logic lab={net}}}")
    return "\n".join(lines) + "\n"


def symbol():
    height = 40 * len(PORTS)
    lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}",
             "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
             "V {}", "S {}", "E {}",
             f"B 4 -100 -20 100 {height} {{}}",
             "T {@symname} -60 -50 0 0 0.3 0.3 {}",
             "T {@name} -60 -75 0 0 0.2 0.2 {}"]
    for index, (port, kind) in enumerate(PORTS):
        y = index * 40
        direction = {"ipin": "in", "opin": "out", "iopin": "inout"}[kind]
        lines.append(f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={port} dir={direction}}}")
        lines.append(f"L 4 -120 {y} -100 {y} {{}}")
        lines.append(f"T {{{port}}} -95 {y - 6} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(HERE))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder)
    (folder / f"{CELL}.sch").write_text(schematic(devices()))
    (folder / f"{CELL}.sym").write_text(symbol())


if __name__ == "__main__":
    main()
