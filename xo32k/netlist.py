"""Turns xschem's netlist of an xo32k cell into the subcircuit file that signoff and the benches read."""

import argparse
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
PARAMS = HERE / "params.spice"


class NetlistError(Exception):
    pass


def subcircuit(raw, cell, params):
    """The xschem netlist `raw` of `cell` with its top subcircuit opened and the sizing parameters in front."""
    lines = raw.splitlines()
    top = [i for i, line in enumerate(lines) if re.match(rf"\*\*\.subckt\s+{re.escape(cell)}(\s|$)", line)]
    ends = [i for i, line in enumerate(lines) if line.strip() == "**.ends"]
    if len(top) != 1 or len(ends) != 1 or ends[0] < top[0]:
        raise NetlistError(f"{cell}: xschem's netlist has no single top subcircuit of that name")

    body = []
    for i, line in enumerate(lines):
        if i in (top[0], ends[0]):
            body.append(line[2:])
        elif line.strip() == ".end" or line.startswith(("** sch_path", "** sym_path")) or line.startswith("**** begin user"):
            continue
        else:
            body.append(line)
    if any(re.match(r"\s*\.(include|lib)\b", line, re.I) for line in body):
        raise NetlistError(f"{cell}: a cell netlist must not include files, signoff supplies the models")

    header = [f"* {cell}, netlisted by xschem from xo32k/{cell}.sch and written by xo32k/netlist.py"]
    return "\n".join(header + params.strip().splitlines() + body) + "\n"


def parameters(path=PARAMS):
    text = pathlib.Path(path).read_text()
    kept = [line for line in text.splitlines() if line.startswith(".param") or line.startswith("*")]
    if not any(line.startswith(".param") for line in kept):
        raise NetlistError(f"{path}: no .param line")
    return "\n".join(kept)


def netlist(cell, schematic, out, raw_folder):
    raw_folder.mkdir(parents=True, exist_ok=True)
    raw = raw_folder / f"{cell}.spice"
    raw.unlink(missing_ok=True)
    command = ["xschem", "--rcfile", str(HERE / "xschemrc"), "-n", "-s", "-q", "-x",
               "-o", str(raw_folder), "-N", raw.name, str(schematic)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not raw.exists():
        raise NetlistError(f"{cell}: xschem failed\n{result.stdout}{result.stderr}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(subcircuit(raw.read_text(), cell, parameters()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    build = pathlib.Path(args.build)
    try:
        for cell in args.cells:
            netlist(cell, HERE / f"{cell}.sch", build / "netlist" / f"{cell}.spice", build / "xschem")
    except NetlistError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
