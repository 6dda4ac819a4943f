#!/usr/bin/env python3
"""Sizing study of the hv and lv current mirrors on schematic netlists, written to study/results/."""

import argparse
import math
import os
import queue
import re
import shlex
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from alrik.core import ParameterError
from alrik.devices import check_transistor
from alrik.kit import write_spiceinit

STUDY = Path(__file__).resolve().parent
DECKS = STUDY / "decks"
RESULTS = STUDY / "results"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech")
MODELS = KIT / "ngspice"
MOST_PROCESSES = 4

# Process, VDD and temperature of each corner
CORNERS = {
    "tt": ("tt", 0.9, 25),
    "ss_cold": ("ss", 0.8, -25),
    "ff_hot": ("ff", 1.2, 85),
}
CROSSINGS = {
    "ss_hot_low": ("ss", 0.8, 85),
    "ff_hot_low": ("ff", 0.8, 85),
    "ff_cold_high": ("ff", 1.2, -25),
    "sf_cold_low": ("sf", 0.8, -25),
    "sf_hot_high": ("sf", 1.2, 85),
    "fs_cold_low": ("fs", 0.8, -25),
    "fs_hot_high": ("fs", 1.2, 85),
}
SAMPLES = range(1, 31)

# Currents of the specification rows
HV_CURRENTS = ("200p", "1n", "10n")
HV_MISMATCH_CURRENTS = ("200p", "10n")
LV_CURRENT = "10n"
RATIO_LIMIT = 5.0


class Deck(Template):
    delimiter = "@"


def amps(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def number(value):
    return f"{value:.6g}"


@dataclass(frozen=True)
class Chain:
    """A unit: series kit devices in series under one gate, each of fingers fingers of w x l um"""
    w: float
    l: float
    fingers: int = 1
    series: int = 1

    @property
    def area(self):
        return self.w * self.fingers * self.l * self.series

    def describe(self):
        fingers = f", {self.fingers} fingers" if self.fingers > 1 else ""
        return f"{self.series} x {self.w:g}/{self.l:g}{fingers}"


@dataclass(frozen=True)
class Mirror:
    name: str
    device: str
    units: int
    lower: Chain
    cascode: Chain | None = None
    about: str = ""

    @property
    def kind(self):
        return "n" if self.device.endswith("nmos") else "p"

    @property
    def rail(self):
        return "VSS" if self.kind == "n" else "VDD"

    @property
    def area(self):
        return self.units * self.lower.area

    @property
    def width_over_length(self):
        return self.units * self.lower.w * self.lower.fingers / (self.lower.l * self.lower.series)

    def describe(self):
        text = f"{self.units} units of {self.lower.describe()}"
        if self.cascode:
            text += f", cascode {self.cascode.describe()}"
        return text

    def chains(self):
        """(instance prefix, chain, bottom node, top node, gate, side) of every unit"""
        top = {"A": "XA", "B": "XB"} if self.cascode else {"A": "IN", "B": "OUT"}
        for side in "AB":
            for unit in range(self.units):
                yield f"M{side}{unit}", self.lower, self.rail, top[side], top["A"], side
                if self.cascode:
                    yield f"MC{side}{unit}", self.cascode, top[side], {"A": "IN", "B": "OUT"}[side], "IN", side

    def devices(self):
        """(instance, drain, gate, source, chain, side, on the port)"""
        for prefix, chain, bottom, top, gate, side in self.chains():
            for step in range(chain.series):
                source = bottom if step == 0 else f"{prefix}_{step}"
                drain = top if step == chain.series - 1 else f"{prefix}_{step + 1}"
                on_port = drain in ("IN", "OUT")
                yield f"x{prefix}_{step}", drain, gate, source, chain, side, on_port

    def netlist(self):
        lines = [f"* {self.name}: {self.describe()}", f".subckt {self.name} IN OUT {self.rail}"]
        for instance, drain, gate, source, chain, _, _ in self.devices():
            lines.append(f"{instance} {drain} {gate} {source} {self.rail} {self.device} "
                         f"w={number(chain.w * chain.fingers)}u l={number(chain.l)}u ng={chain.fingers}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


# Candidates of mirror_hvn and mirror_hvp, all 1:1 without cascode
HVN = [
    Mirror("hvn_a", "sg13_hv_nmos", 2, Chain(10, 10)),
    Mirror("hvn_b", "sg13_hv_nmos", 2, Chain(10, 10, series=2)),
    Mirror("hvn_c", "sg13_hv_nmos", 2, Chain(9, 10, series=2)),
    Mirror("hvn_d", "sg13_hv_nmos", 2, Chain(8.5, 10, series=2)),
    Mirror("hvn_e", "sg13_hv_nmos", 2, Chain(6, 10, series=3)),
    Mirror("hvn_f", "sg13_hv_nmos", 2, Chain(10, 10, fingers=2)),
    Mirror("hvn_g", "sg13_hv_nmos", 4, Chain(10, 9)),
    Mirror("hvn_h", "sg13_hv_nmos", 2, Chain(10, 4.5, fingers=4)),
]
HVP = [
    Mirror("hvp_a", "sg13_hv_pmos", 2, Chain(5, 10)),
    Mirror("hvp_b", "sg13_hv_pmos", 2, Chain(10, 6)),
    Mirror("hvp_c", "sg13_hv_pmos", 2, Chain(6, 10)),
    Mirror("hvp_d", "sg13_hv_pmos", 2, Chain(10, 7)),
    Mirror("hvp_e", "sg13_hv_pmos", 2, Chain(10, 3, fingers=2)),
    Mirror("hvp_f", "sg13_hv_pmos", 4, Chain(6, 6)),
    Mirror("hvp_g", "sg13_hv_pmos", 2, Chain(3, 10, series=2)),
]

# mirror_n: the earlier study's three designs, then even unit counts for the common-centroid rows
LOWER = Chain(2.5, 10, series=3)
IN_CHAIN = "cascode in the lower chain"
LV = [
    Mirror("plain_2x2", "sg13_lv_nmos", 1, Chain(2, 2), about="plain mirror of the earlier study"),
    Mirror("parallel", "sg13_lv_nmos", 3, Chain(5, 10), Chain(0.5, 10), about="devices in parallel"),
    Mirror("series_1u", "sg13_lv_nmos", 1, Chain(5, 10, series=3), Chain(0.5, 10, series=3),
           about="mirror_n as built"),
    Mirror("a", "sg13_lv_nmos", 2, LOWER, Chain(0.25, 10, series=3)),
    Mirror("b", "sg13_lv_nmos", 2, LOWER, Chain(0.5, 10, series=3)),
    Mirror("b_1u", "sg13_lv_nmos", 2, LOWER, Chain(1, 10, series=3)),
    Mirror("c3", "sg13_lv_nmos", 2, LOWER, Chain(2.5, 10, series=3), about=IN_CHAIN),
    Mirror("c4", "sg13_lv_nmos", 2, LOWER, Chain(2.5, 10, series=4), about=IN_CHAIN),
    Mirror("c6", "sg13_lv_nmos", 2, LOWER, Chain(2.5, 10, series=6), about=IN_CHAIN),
    Mirror("d_same4", "sg13_lv_nmos", 2, Chain(2.5, 10, series=4), Chain(2.5, 10, series=4), about=IN_CHAIN),
    Mirror("d_narrow", "sg13_lv_nmos", 2, LOWER, Chain(0.15, 10, series=3)),
    Mirror("d_lower2u", "sg13_lv_nmos", 2, Chain(2, 10, series=3), Chain(0.25, 10, series=3)),
    Mirror("d_long", "sg13_lv_nmos", 2, LOWER, Chain(0.25, 10, series=6)),
]

CHOSEN = {"mirror_hvn": "hvn_c", "mirror_hvp": "hvp_d", "mirror_n": "a"}

# The lv mirrors as built, at the oscillator's currents, where the hv mirrors take over
LV_P = Mirror("p_2u", "sg13_lv_pmos", 2, Chain(2.5, 10), about="mirror_p as built")
LOW_CURRENTS = ("200p", "1n")

# Longer Monte Carlo runs that show how far the sigma of samples 1 to 30 strays
LONG_SAMPLES = range(1, 201)
LONG_RUNS = [("hvn_c", "200p"), ("hvn_c", "10n"), ("hvp_b", "200p"), ("hvp_b", "10n"), ("hvp_d", "200p"),
             ("hvp_d", "10n"), ("hvn_f", "200p"), ("a", "10n")]


# Kit figures
def check_sizes(mirrors):
    """Finger width, length and finger count of every chain, by the library's own checks"""
    for mirror in mirrors:
        for chain in filter(None, (mirror.lower, mirror.cascode)):
            try:
                check_transistor(mirror.device, chain.w, chain.l, chain.fingers)
            except ParameterError as error:
                raise SystemExit(f"mirrors: {mirror.name} {chain.describe()}: {error}") from None


def kit_parameter(library, name):
    text = (MODELS / "models" / library).read_text()
    found = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise SystemExit(f"mirrors: no {name} in {library}")
    return float(found.group(1))


def threshold_mismatch(device):
    """A_VT in V um of one device, as the kit's mismatch library draws delvto"""
    library = "sg13g2_moshv_mismatch.lib" if "_hv_" in device else "sg13g2_moslv_mismatch.lib"
    name = device.replace("sg13_", "sg13g2_") + "_delvto_mm"
    return kit_parameter(library, name), name, library


# Decks and runs
@dataclass
class Job:
    key: tuple
    deck: str
    cell: str = ""
    wants: tuple = ("ratio_error_pct",)
    figures: dict = field(default_factory=dict)
    sweep: list = field(default_factory=list)
    problem: str = ""

    def get(self, name, index=0):
        """The figure as printed after the index-th op of the deck"""
        values = self.figures.get(name.lower(), [])
        return None if self.problem or index >= len(values) else values[index]


def header(corner, seed=None, hv_section=None, options=""):
    process, vdd, temp = {**CORNERS, **CROSSINGS}[corner]
    section = f"mos_{process}_mismatch" if seed else f"mos_{process}"
    lines = ([f".option seed={seed}"] if seed else []) + ([options] if options else [])
    return dict(models=MODELS / "models", lv_section=section, hv_section=hv_section or section,
                options="\n".join(lines), temp=temp, vdd=vdd)


def bench(mirror, corner, current, seed=None, probes="", hv_section=None, title=None, options=""):
    nodes = "v(xdut.xa) v(xdut.xb)" if mirror.cascode else ""
    fields = header(corner, seed, hv_section, options)
    title = title or f"{mirror.name} at {corner}, {current}" + (f", sample {seed}" if seed else "")
    text = Deck((DECKS / f"mirror_{mirror.kind}.sp").read_text()).substitute(
        fields, title=title, cell=mirror.name, iin=current, nodes=nodes, probes=probes)
    return text


def sweep(mirror, corner, current):
    fields = header(corner)
    text = Deck((DECKS / f"mirror_{mirror.kind}_sweep.sp").read_text()).substitute(
        fields, title=f"{mirror.name} output sweep at {corner}, {current}", cell=mirror.name, iin=current,
        half=number(fields["vdd"] / 2))
    return text


def opvar(instance, device, name):
    return f"@n.{instance}.n{device}[{name}]"


def probes(mirror, names):
    lines = []
    for instance, *_ in mirror.devices():
        lines.append("print " + " ".join(opvar(f"xdut.{instance.lower()}", mirror.device, name) for name in names))
    return "\n".join(lines)


def spiceinit(folder):
    try:
        write_spiceinit(folder)
    except RuntimeError as error:
        raise SystemExit(f"mirrors: {error}") from None


# Warnings such as a singular matrix on the first iteration are left out, because gmin or source stepping
# can still converge after them. A run that does not print its figures counts as failed as well.
FAILURES = re.compile(r"^(error.*|.*simulation\(s\) aborted.*)$", re.I | re.M)


def simulate(job, folder):
    (folder / "cell.spice").write_text(job.cell)
    (folder / "deck.sp").write_text(job.deck)
    result = folder / "sweep.txt"
    result.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    output = done.stdout + done.stderr
    failure = FAILURES.search(output)
    if done.returncode != 0 or failure:
        job.problem = failure.group(0).strip() if failure else f"ngspice returned {done.returncode}"
        return job
    for name, value in re.findall(r"^(\S+) = (\S+)$", done.stdout, re.M):
        try:
            job.figures.setdefault(name.lower(), []).append(float(value))
        except ValueError:
            job.problem = f"{name} printed as {value}"
    missing = [name for name in job.wants if name.lower() not in job.figures]
    if missing and not job.problem:
        job.problem = f"no {', '.join(missing)} printed"
    if result.exists():
        job.sweep = [tuple(float(value) for value in line.split()[:2]) for line in result.read_text().splitlines()
                     if line.strip()]
    return job


def run_all(jobs, work, processes):
    folders = queue.Queue()
    for index in range(processes):
        folder = work / f"worker{index}"
        spiceinit(folder)
        folders.put(folder)

    def one(job):
        folder = folders.get()
        try:
            return simulate(job, folder)
        finally:
            folders.put(folder)

    with ThreadPoolExecutor(processes) as pool:
        return {job.key: job for job in pool.map(one, jobs)}


# Figures from runs
class Figures:
    def __init__(self, runs):
        self.runs = runs

    def value(self, key, name):
        job = self.runs.get(key)
        return None if job is None else job.get(name)

    def samples(self, key, name, seeds=SAMPLES):
        return [self.value(key + (seed,), name) for seed in seeds]


def show(value, digits=2):
    return "failed" if value is None else f"{value:.{digits}f}"


def millivolts(value):
    return "failed" if value is None else f"{value * 1e3:.0f}"


def spread(values):
    """(mean, sigma, failed count) of the Monte Carlo values"""
    good = [value for value in values if value is not None]
    if len(good) < 2:
        return None, None, len(values) - len(good)
    return statistics.mean(good), statistics.stdev(good), len(values) - len(good)


def table(headers, rows):
    lines = ["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def hand_sigma(avt, area, slope):
    """Ratio sigma in % of a 1:1 mirror in weak inversion, area of one side in um2"""
    return None if slope is None else math.sqrt(2) * avt / math.sqrt(area) / slope * 100


def diode_slope(figures, key_low, key_high, node, low, high):
    """n U_T in V from two diode points of the nominal tt run"""
    first, second = figures.value(key_low, node), figures.value(key_high, node)
    if first is None or second is None:
        return None
    return abs(second - first) / math.log(high / low)


def output_limit(job, kind):
    """The OUT voltage nearest the rail that the ratio holds within the limit up to, starting at VDD/2"""
    if job is None or job.problem or not job.sweep:
        return "failed"
    limit = None
    for voltage, error in sorted(job.sweep, reverse=(kind == "n")):
        if abs(error) > RATIO_LIMIT:
            break
        limit = voltage
    return "out at VDD/2" if limit is None else millivolts(limit)


# Jobs of the study
SLOPE = 1.25


def corner_jobs(mirror, corners, currents):
    cell = mirror.netlist()
    return [Job(("corner", mirror.name, corner, current), bench(mirror, corner, current), cell)
            for corner in corners for current in currents]


def slope_jobs(mirror, currents):
    """The nominal tt diode at each current divided and multiplied by SLOPE, for n U_T"""
    cell = mirror.netlist()
    return [Job(("slope", mirror.name, current, factor), bench(mirror, "tt", number(amps(current) * factor)), cell)
            for current in currents for factor in (1 / SLOPE, SLOPE)]


def mismatch_jobs(mirror, currents, seeds=SAMPLES):
    cell = mirror.netlist()
    return [Job(("sample", mirror.name, current, seed), bench(mirror, "tt", current, seed=seed), cell)
            for current in currents for seed in seeds]


def headroom_jobs(mirror, currents):
    cell = mirror.netlist()
    return [Job(("sweep", mirror.name, current), sweep(mirror, "ss_cold", current), cell, wants=("v(in)",))
            for current in currents]


LEAKAGE_NAMES = ("ids", "ide", "ige", "ijd", "igidl")
STEP = 0.1


def leakage_jobs(mirror):
    """ff_hot at 200 pA, then a second op with OUT moved STEP towards the rail for the output slope"""
    vdd = CORNERS["ff_hot"][1]
    moved = vdd / 2 - STEP if mirror.kind == "n" else vdd / 2 + STEP
    probe = "\n".join([probes(mirror, LEAKAGE_NAMES), f"alter vout dc = {number(moved)}", "op",
                        probes(mirror, ("ids",))])
    jobs = [Job(("leakage", mirror.name), bench(mirror, "ff_hot", "200p", probes=probe), mirror.netlist())]
    chain = mirror.lower
    for drain in ("vdd/2", "vdd"):
        fields = header("ff_hot")
        voltage = fields["vdd"] / 2 if drain == "vdd/2" else fields["vdd"]
        rail = "vss" if mirror.kind == "n" else "vdd"
        if mirror.kind == "p":
            voltage = fields["vdd"] - voltage
        text = Deck((DECKS / "device_off.sp").read_text()).substitute(
            fields, title=f"{mirror.device} {chain.describe()} off at ff_hot, drain at {drain}",
            drain=number(voltage), rail=rail, device=mirror.device, w=f"{number(chain.w * chain.fingers)}u",
            l=f"{number(chain.l)}u", fingers=chain.fingers,
            probes="print " + " ".join(opvar("xm", mirror.device, name) for name in LEAKAGE_NAMES))
        jobs.append(Job(("off", mirror.name, drain), text, wants=(opvar("xm", mirror.device, "ids"),)))
    return jobs


def spot_jobs(mirror):
    """The hv mirror with the hv mismatch section and with the hv nominal section, two seeds each"""
    jobs = []
    probe = "print " + opvar("xdut.xma0_0", mirror.device, "delvto")
    for hv in ("mos_tt_mismatch", "mos_tt"):
        for seed in (1, 2):
            text = bench(mirror, "tt", "200p", seed=seed, probes=probe, hv_section=hv,
                         title=f"{mirror.name} spot check, hv section {hv}, sample {seed}")
            jobs.append(Job(("spot", mirror.name, hv, seed), text, mirror.netlist()))
    return jobs


TIGHT = ".option abstol=1e-15 reltol=1e-6 vntol=1e-9"


def tolerance_jobs(mirror, current):
    """The ff_hot bench once more with tight tolerances"""
    text = bench(mirror, "ff_hot", current, options=TIGHT, title=f"{mirror.name} at ff_hot, {current}, tight")
    return [Job(("tight", mirror.name, current), text, mirror.netlist())]


# Tables
def command_line():
    return "python3 study/mirrors.py" + "".join(f" {shlex.quote(argument)}" for argument in sys.argv[1:])


def hv_tables(figures, mirrors, run_note):
    out = []
    current_heads = [f"{corner} {current}" for corner in CORNERS for current in HV_CURRENTS]
    rows = []
    for mirror in mirrors:
        rows.append([mirror.name, mirror.describe(), f"{mirror.area:g}", f"{mirror.width_over_length:.2g}"]
                    + [show(figures.value(("corner", mirror.name, corner, current), "ratio_error_pct"))
                       for corner in CORNERS for current in HV_CURRENTS])
    out += ["### Ratio error (%) at the three corners", "",
            "Ratio error is I(OUT)/iin - 1 with OUT held at VDD/2. Area is the gate area of one side in um2, "
            "W/L that of one side.", "",
            table(["cell", "size", "area", "W/L"] + current_heads, rows), ""]

    rows = []
    for mirror in mirrors:
        rows.append([mirror.name] + [millivolts(figures.value(("corner", mirror.name, corner, current), "v(in)"))
                                     for corner in CORNERS for current in HV_CURRENTS])
    out += ["### V(IN) (mV) at the three corners", "", table(["cell"] + current_heads, rows), ""]

    rows = []
    for mirror in mirrors:
        row = [mirror.name]
        for current in HV_CURRENTS:
            job = figures.runs.get(("sweep", mirror.name, current))
            row += [millivolts(figures.value(("corner", mirror.name, "ss_cold", current), "v(in)")),
                    output_limit(job, mirror.kind)]
        rows.append(row)
    side = "lowest" if mirrors[0].kind == "n" else "highest"
    out += ["### Headroom at ss_cold (mV)", "",
            f"The OUT limit is the {side} OUT voltage, moving away from VDD/2 = 400 mV, up to which the ratio "
            f"error stays within 5 %.", "",
            table(["cell"] + [f"{name} {current}" for current in HV_CURRENTS for name in ("V(IN)", "OUT limit")],
                  rows), ""]

    avt, name, library = threshold_mismatch(mirrors[0].device)
    rows = []
    for mirror in mirrors:
        row = [mirror.name, f"{mirror.area:g}"]
        for current in HV_MISMATCH_CURRENTS:
            slope = diode_slope(figures, ("slope", mirror.name, current, 1 / SLOPE),
                                ("slope", mirror.name, current, SLOPE), "v(in)", 1 / SLOPE, SLOPE)
            hand = hand_sigma(avt, mirror.area, slope)
            mean, sigma, failed = spread(figures.samples(("sample", mirror.name, current), "ratio_error_pct"))
            row += ["failed" if slope is None else f"{slope * 1e3:.1f}", show(hand), show(mean),
                    show(sigma) + (f" ({failed} failed)" if failed else "")]
        rows.append(row)
    heads = ["cell", "area"]
    for current in HV_MISMATCH_CURRENTS:
        heads += [f"n U_T {current} (mV)", f"hand {current}", f"mean {current}", f"sigma {current}"]
    out += ["### Mismatch at tt (% of ratio error)", "",
            f"The hand sigma is sqrt(2) A_VT / sqrt(area) / (n U_T) with A_VT = {avt * 1e3:g} mV um "
            f"({name} in models/{library}) and n U_T from V(IN) of the nominal tt run at the current divided and "
            f"multiplied by {SLOPE}. Mean and sigma are over samples 1 to 30 of mos_tt_mismatch.", "",
            table(heads, rows), ""]
    out.append(run_note)
    return "\n".join(out)


def leakage_table(figures, mirror):
    """Terms of the ratio error at ff_hot and 200 pA from the device currents"""
    job = figures.runs.get(("leakage", mirror.name))
    failed = [mirror.name] + ["failed"] * 9
    if job is None or job.problem:
        return failed
    iin = amps("200p")
    channel, moved, leakage = {"A": 0.0, "B": 0.0}, 0.0, {"A": 0.0, "B": 0.0}
    gate = 0.0
    for instance, _, _, _, _, side, on_port in mirror.devices():
        name = f"xdut.{instance.lower()}"
        values = {key: job.get(opvar(name, mirror.device, key)) for key in LEAKAGE_NAMES}
        values["moved"] = job.get(opvar(name, mirror.device, "ids"), 1)
        if any(value is None for value in values.values()):
            return failed
        gate += values["ige"]
        if on_port:
            channel[side] += values["ids"]
            leakage[side] += values["ide"] - values["ids"]
            if side == "B":
                moved += values["moved"]

    # Output slope between VDD/2 and STEP nearer the rail, carried down to the diode's own drain voltage
    vdd = CORNERS["ff_hot"][1]
    rail = 0.0 if mirror.kind == "n" else vdd
    drain = abs(job.get("v(in)") - rail)
    slope = (channel["B"] - moved) / STEP
    channel_error = (channel["B"] / channel["A"] - 1) * 100
    output_slope = slope * (vdd / 2 - drain) / channel["B"] * 100
    leakage_error = (leakage["B"] - leakage["A"] - gate) / iin * 100
    return [mirror.name, show(job.get("ratio_error_pct")), millivolts(drain), show(channel_error),
            show(output_slope), show(channel_error - output_slope), f"{leakage['B'] * 1e12:.3f}",
            f"{leakage['A'] * 1e12:.3f}", f"{gate * 1e12:.3f}", show(leakage_error)]


OFF_NAMES = ("ids", "ijd", "igidl", "ige")


def off_table(figures, mirror):
    rows = []
    for drain in ("vdd/2", "vdd"):
        job = figures.runs.get(("off", mirror.name, drain))
        values = [None if job is None else job.get(opvar("xm", mirror.device, key)) for key in OFF_NAMES]
        rows.append([mirror.device, mirror.lower.describe(), drain]
                    + ["failed" if value is None else f"{abs(value) * 1e12:.3f}" for value in values])
    return rows


def hv_leakage(figures, mirrors, run_note):
    rows = [leakage_table(figures, mirror) for mirror in mirrors]
    offs = []
    for mirror in mirrors:
        offs += off_table(figures, mirror)
    heads = ["cell", "error %", "V(IN) to rail (mV)", "channel %", "output slope %", "diode drain %",
             "OUT leakage (pA)", "IN leakage (pA)", "gate (pA)", "leakage %"]
    return "\n".join([
        "### Terms of the ratio error at ff_hot, 200 pA", "",
        "Channel is the ids of the output devices over that of the input devices. Output slope is the part of "
        f"it that the output's own slope (DIBL and channel-length modulation) gives, taken between VDD/2 and "
        f"{STEP * 1e3:.0f} mV nearer the rail and carried down to V(IN). Diode drain is the rest of the channel "
        "term, the current that the input gives up because its drain sits at V(IN) and not in saturation. "
        "Leakage is ide less ids of the devices on IN and on OUT (junction and GIDL), gate is the gate current "
        "of every device, and leakage % is (OUT leakage - IN leakage - gate) / 200 pA. Channel and leakage "
        "add up to the error.", "",
        table(heads, rows), "",
        "### One device off at ff_hot (pA)", "",
        "Gate, source and bulk on the rail and the drain VDD/2 or VDD away from it. ids is the channel current "
        "at VGS = 0, ijd the drain junction, igidl the gate-induced drain leakage and ige the gate current.", "",
        table(["device", "chain", "drain", "ids", "ijd", "igidl", "ige"], offs), "",
        run_note])


def lv_tables(figures, mirrors, run_note):
    out = []
    rows = []
    for mirror in mirrors:
        row = [mirror.name, mirror.describe() + (f" ({mirror.about})" if mirror.about else ""), f"{mirror.area:g}"]
        row += [show(figures.value(("corner", mirror.name, corner, LV_CURRENT), "ratio_error_pct"))
                for corner in CORNERS]
        rows.append(row)
    out += ["### Ratio error (%) at 10 nA", "",
            "Area is the gate area of the lower devices of one side in um2.", "",
            table(["cell", "size", "area"] + list(CORNERS), rows), ""]

    rows = []
    for mirror in mirrors:
        row = [mirror.name]
        for corner in CORNERS:
            key = ("corner", mirror.name, corner, LV_CURRENT)
            row += [millivolts(figures.value(key, "v(in)"))]
            row += [millivolts(figures.value(key, "v(xdut.xa)")), millivolts(figures.value(key, "v(xdut.xb)"))] \
                if mirror.cascode else ["", ""]
        rows.append(row)
    heads = ["cell"] + [f"{corner} {node}" for corner in CORNERS for node in ("V(IN)", "V(XA)", "V(XB)")]
    out += ["### Node voltages (mV) at 10 nA", "",
            "XA and XB are the drains of the lower devices under the cascode.", "", table(heads, rows), ""]

    avt, name, library = threshold_mismatch(mirrors[0].device)
    rows = []
    for mirror in mirrors:
        node = "v(xdut.xa)" if mirror.cascode else "v(in)"
        slope = diode_slope(figures, ("slope", mirror.name, LV_CURRENT, 1 / SLOPE),
                            ("slope", mirror.name, LV_CURRENT, SLOPE), node, 1 / SLOPE, SLOPE)
        hand = hand_sigma(avt, mirror.area, slope)
        mean, sigma, failed = spread(figures.samples(("sample", mirror.name, LV_CURRENT), "ratio_error_pct"))
        job = figures.runs.get(("sweep", mirror.name, LV_CURRENT))
        rows.append([mirror.name, f"{mirror.area:g}", node.upper().replace("XDUT.", ""),
                     "failed" if slope is None else f"{slope * 1e3:.1f}", show(hand), show(mean),
                     show(sigma) + (f" ({failed} failed)" if failed else ""),
                     millivolts(figures.value(("corner", mirror.name, "ss_cold", LV_CURRENT), "v(in)")),
                     output_limit(job, mirror.kind)])
    out += ["### Mismatch at tt and headroom at ss_cold, 10 nA", "",
            f"The hand sigma is sqrt(2) A_VT / sqrt(area) / (n U_T) with A_VT = {avt * 1e3:g} mV um "
            f"({name} in models/{library}) and n U_T from the gate node of the lower devices in the nominal tt "
            f"run at 10 nA divided and multiplied by {SLOPE}. Mean and sigma (%) are over samples 1 to 30 of "
            f"mos_tt_mismatch. OUT limit is the lowest OUT voltage, moving down from VDD/2 = 400 mV, up to which "
            f"the ratio error stays within 5 % at ss_cold.", "",
            table(["cell", "area", "gate node", "n U_T (mV)", "hand sigma", "mean", "sigma", "ss_cold V(IN) (mV)",
                   "OUT limit (mV)"], rows), ""]
    out.append(run_note)
    return "\n".join(out)


def crossing_table(figures, mirror, currents):
    rows = []
    for corner, (process, vdd, temp) in CROSSINGS.items():
        row = [corner, f"{process}, {vdd:g} V, {temp} C"]
        for current in currents:
            key = ("corner", mirror.name, corner, current)
            row += [show(figures.value(key, "ratio_error_pct")), millivolts(figures.value(key, "v(in)"))]
        rows.append(row)
    heads = ["corner", "process, VDD, temperature"]
    for current in currents:
        heads += [f"error % {current}", f"V(IN) mV {current}"]
    return table(heads, rows)


def check_tables(figures, mirrors, spot, chosen, run_note):
    rows = []
    problems = []
    for mirror, currents in mirrors:
        for current in currents:
            values = figures.samples(("sample", mirror.name, current), "ratio_error_pct")
            first, second = values[0], values[1]
            varies = first is not None and second is not None and first != second
            distinct = len({value for value in values if value is not None})
            if not varies:
                problems.append(f"{mirror.name} at {current}: samples 1 and 2 agree")
            rows.append([mirror.name, current, show(first, 3), show(second, 3), distinct,
                         "yes" if varies else "NO"])
    out = ["### Monte Carlo varies", "",
           "Ratio error (%) of samples 1 and 2 at tt and the count of distinct values among samples 1 to 30.", "",
           table(["cell", "iin", "sample 1", "sample 2", "distinct of 30", "varies"], rows), ""]

    rows = []
    for hv in ("mos_tt_mismatch", "mos_tt"):
        for seed in (1, 2):
            key = ("spot", spot.name, hv, seed)
            delvto = figures.value(key, opvar("xdut.xma0_0", spot.device, "delvto"))
            rows.append(["mos_tt_mismatch", hv, seed, show(figures.value(key, "ratio_error_pct"), 3),
                         "failed" if delvto is None else f"{delvto * 1e3:.4f}"])
    applied = [figures.value(("spot", spot.name, "mos_tt_mismatch", seed), "ratio_error_pct") for seed in (1, 2)]
    nominal = [figures.value(("spot", spot.name, "mos_tt", seed), "ratio_error_pct") for seed in (1, 2)]
    if None in applied or applied[0] == applied[1]:
        problems.append("the hv mismatch section does not vary the hv mirror")
    if None in nominal or nominal[0] != nominal[1]:
        problems.append("the hv mirror varies without the hv mismatch section")
    out += ["### hv mismatch section", "",
            f"{spot.name} at tt and 200 pA with the lv library on mos_tt_mismatch and the hv library on the "
            f"section named, two samples each. delvto is the threshold shift that the kit drew for xMA0_0 (mV).", "",
            table(["lv section", "hv section", "sample", "error %", "delvto xMA0_0"], rows), ""]

    rows = []
    blocks = [range(first, first + len(SAMPLES)) for first in range(1, len(LONG_SAMPLES) - len(SAMPLES) + 2,
                                                                       len(SAMPLES))]
    for name, current in LONG_RUNS:
        key = ("sample", name, current)
        _, short, _ = spread(figures.samples(key, "ratio_error_pct"))
        mean, long, failed = spread(figures.samples(key, "ratio_error_pct", LONG_SAMPLES))
        parts = [spread(figures.samples(key, "ratio_error_pct", block))[1] for block in blocks]
        parts = [part for part in parts if part is not None]
        rows.append([name, current, show(short), show(long) + (f" ({failed} failed)" if failed else ""),
                     show(mean), f"{min(parts):.2f} to {max(parts):.2f}" if parts else "failed"])
    out += ["### Sigma of 30 samples against 200", "",
            f"Sigma (%) of the ratio error at tt over samples 1 to 30, over samples 1 to {len(LONG_SAMPLES)}, the "
            f"mean over 1 to {len(LONG_SAMPLES)}, and the lowest and highest sigma of the blocks of 30 samples "
            f"{', '.join(f'{block.start} to {block.stop - 1}' for block in blocks)}.", "",
            table(["cell", "iin", "sigma 1 to 30", f"sigma 1 to {len(LONG_SAMPLES)}", "mean", "blocks of 30"],
                  rows), ""]

    rows = []
    for mirror, currents in chosen:
        default = figures.value(("corner", mirror.name, "ff_hot", currents[0]), "ratio_error_pct")
        tight = figures.value(("tight", mirror.name, currents[0]), "ratio_error_pct")
        rows.append([mirror.name, currents[0], show(default, 4), show(tight, 4)])
    out += ["### Tolerances of the op", "",
            f"Ratio error (%) at ff_hot with ngspice's default tolerances and with `{TIGHT}`.", "",
            table(["cell", "iin", "default", "tight"], rows), ""]
    out.append(run_note)
    return "\n".join(out), problems


def low_current_table(figures, mirrors, run_note):
    rows = []
    for mirror in mirrors:
        for corner in CORNERS:
            rows.append([mirror.name, mirror.describe(), corner] +
                        [show(figures.value(("corner", mirror.name, corner, current), "ratio_error_pct"))
                         for current in HV_CURRENTS])
    return "\n".join([
        "### Ratio error (%) of the lv mirrors from 200 pA to 10 nA", "",
        "OUT held at VDD/2, as in the hv benches.", "",
        table(["cell", "size", "corner"] + list(HV_CURRENTS), rows), "", run_note])


def write(name, title, body):
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / name).write_text(f"# {title}\n\nMade by `{command_line()}`.\n\n{body}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 study/mirrors.py", description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=MOST_PROCESSES,
                        help=f"ngspice processes at once, 1 to {MOST_PROCESSES}")
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("TMPDIR", "/tmp")) / "study_mirrors",
                        help="run folders, one for each process")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MOST_PROCESSES:
        parser.error(f"--jobs must be 1 to {MOST_PROCESSES}")
    check_sizes(HVN + HVP + LV + [LV_P])
    by_name = {mirror.name: mirror for mirror in HVN + HVP + LV}
    hvn, hvp, lv = (by_name[CHOSEN[cell]] for cell in ("mirror_hvn", "mirror_hvp", "mirror_n"))
    chosen = [(hvn, HV_CURRENTS), (hvp, HV_CURRENTS), (lv, (LV_CURRENT,))]

    # Jobs
    jobs = []
    for mirror in HVN + HVP:
        jobs += corner_jobs(mirror, CORNERS, HV_CURRENTS)
        jobs += slope_jobs(mirror, HV_MISMATCH_CURRENTS)
        jobs += mismatch_jobs(mirror, HV_MISMATCH_CURRENTS)
        jobs += headroom_jobs(mirror, HV_CURRENTS)
        jobs += leakage_jobs(mirror)
    for mirror in LV:
        jobs += corner_jobs(mirror, CORNERS, (LV_CURRENT,))
        jobs += slope_jobs(mirror, (LV_CURRENT,))
        jobs += mismatch_jobs(mirror, (LV_CURRENT,))
        jobs += headroom_jobs(mirror, (LV_CURRENT,))
    for mirror, currents in chosen:
        jobs += corner_jobs(mirror, CROSSINGS, currents)
    jobs += corner_jobs(lv, CORNERS, LOW_CURRENTS)
    jobs += corner_jobs(LV_P, CORNERS, HV_CURRENTS)
    jobs += spot_jobs(hvn)
    for mirror, currents in chosen:
        jobs += tolerance_jobs(mirror, currents[0])
    for name, current in LONG_RUNS:
        jobs += mismatch_jobs(by_name[name], (current,), [seed for seed in LONG_SAMPLES if seed not in SAMPLES])

    # Runs
    start = time.monotonic()
    print(f"mirrors: {len(jobs)} ngspice runs on {args.jobs} processes in {args.work}", flush=True)
    runs = run_all(jobs, args.work, args.jobs)
    seconds = time.monotonic() - start
    figures = Figures(runs)
    failed = [job for job in runs.values() if job.problem]
    for job in failed:
        print(f"mirrors: failed {' '.join(str(part) for part in job.key)}: {job.problem}")
    run_note = (f"{len(jobs)} ngspice runs, {len(failed)} failed, {args.jobs} processes at once, "
                f"{seconds:.0f} s.")

    # Tables
    write("mirror_hvn.md", "mirror_hvn candidates, sg13_hv_nmos", hv_tables(figures, HVN, run_note))
    write("mirror_hvp.md", "mirror_hvp candidates, sg13_hv_pmos", hv_tables(figures, HVP, run_note))
    write("hv_leakage.md", "hv mirrors at ff_hot and 200 pA", hv_leakage(figures, HVN + HVP, run_note))
    write("mirror_n.md", "mirror_n candidates, sg13_lv_nmos at 10 nA", lv_tables(figures, LV, run_note))
    body = []
    for (mirror, currents), cell in zip(chosen, ("mirror_hvn", "mirror_hvp", "mirror_n")):
        body += [f"### {cell} ({mirror.name}, {mirror.describe()})", "", crossing_table(figures, mirror, currents), ""]
    write("crossings.md", "Chosen mirrors at the crossing corners", "\n".join(body + [run_note]))
    write("lv_low_current.md", "lv mirrors at the oscillator's currents", low_current_table(figures, [lv, LV_P], run_note))
    body, problems = check_tables(figures, [(hvn, HV_MISMATCH_CURRENTS), (hvp, HV_MISMATCH_CURRENTS),
                                            (lv, (LV_CURRENT,))], hvn, chosen, run_note)
    write("checks.md", "Checks of the Monte Carlo set-up", body)
    for mirror in HVN + HVP + LV:
        for current in HV_MISMATCH_CURRENTS if mirror in HVN + HVP else (LV_CURRENT,):
            values = figures.samples(("sample", mirror.name, current), "ratio_error_pct")
            if len({value for value in values if value is not None}) < 2:
                problems.append(f"{mirror.name} at {current}: the samples do not vary")
    netlists = "\n".join(mirror.netlist() for mirror in HVN + HVP + LV)
    (RESULTS / "candidates.spice").write_text(f"* Candidate cells of the mirror study, from `{command_line()}`\n"
                                              f"{netlists}")

    print(f"mirrors: {run_note} Tables in {RESULTS}")
    for problem in problems:
        print(f"mirrors: check failed: {problem}")
    return 1 if failed or problems else 0


if __name__ == "__main__":
    sys.exit(main())
