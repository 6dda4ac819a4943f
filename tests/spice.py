"""ngspice runs for the tests, with the kit's compiled models and one thread."""

import os
import re
import subprocess

from alrik.kit import ngspice_folder, write_spiceinit

MODELS = ngspice_folder()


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
