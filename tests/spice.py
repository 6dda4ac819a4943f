"""ngspice runs for the tests, with the kit's compiled models and one thread."""

import os
import re
import subprocess
from pathlib import Path

from alrik.kit import ngspice_folder, write_spiceinit

MODELS = ngspice_folder()
BENCHES = Path(__file__).resolve().parents[1] / "alrik/benches"


def figure(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise AssertionError(f"{name} printed {len(found)} times")
    return float(found[0])


def ngspice(deck, folder):
    write_spiceinit(folder)
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder, timeout=300,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def bench_at_tt(bench, netlist, params="", seed=None):
    """A deck of alrik/benches as signoff runs it at tt, on the given netlist of its cell.

    With a seed the MOS sections are the kit's mismatch ones, one sample for each seed.
    """
    body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)[1]
    section = "mos_tt_mismatch" if seed else "mos_tt"
    lines = [f"* {bench} at tt"] + ([f".option seed={seed}"] if seed else []) + [
        f".lib {MODELS}/models/cornerMOSlv.lib {section}", f".lib {MODELS}/models/cornerMOShv.lib {section}",
        f".lib {MODELS}/models/cornerCAP.lib cap_typ", ".temp 25", f".param vdd=0.9 {params}".rstrip(),
        f".include {netlist}"]
    return "\n".join(lines) + "\n" + body
