"""Plots one injection from a timing_mc run that signoff left, as SVG for doc/xo32k.rst."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

PLOTS = {
    "injection": "v(clk32k) v(xslicer.rp) v(xslicer.rn) v(gp) v(gv) v(vtap)",
    "pins": "v(xi) v(xo) v(xi)-v(xo)",
}


def deck(run, out, start, stop):
    text = run.read_text()
    if ".endc" not in text:
        raise ValueError(f"{run}: no control section")
    lines = ["set hcopydevtype=svg", "set color0=white", "set color1=black"]
    for name, traces in PLOTS.items():
        lines.append(f"hardcopy {out / (name + '.svg')} {traces} xlimit {start:g} {stop:g}")
    return text.replace(".endc", "\n".join(lines) + "\n.endc", 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of one timing_mc run, with run.sp and cells.spice")
    parser.add_argument("spiceinit", help="folder holding the run's .spiceinit")
    parser.add_argument("out", help="folder for the SVG files")
    args = parser.parse_args(argv)
    run = pathlib.Path(args.run)
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    text = (run / "run.sp").read_text()
    settle = re.search(r"tsettle=(\S+)", text)
    if not settle:
        print(f"{run}/run.sp: no tsettle", file=sys.stderr)
        return 1
    start = float(settle.group(1).rstrip("m")) * 1e-3
    (run / "plot.sp").write_text(deck(run / "run.sp", out, start, start + 70e-6))
    done = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=run, capture_output=True, text=True, timeout=3600,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(pathlib.Path(args.spiceinit).resolve())})
    missing = [name for name in PLOTS if not (out / f"{name}.svg").exists()]
    if done.returncode != 0 or missing:
        print(done.stdout[-2000:] + done.stderr[-2000:], file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
