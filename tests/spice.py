"""ngspice runs for the tests, with the kit's compiled models and one thread."""

import os
import re
import subprocess
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")


def figure(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise AssertionError(f"{name} printed {len(found)} times")
    return float(found[0])


def ngspice(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(MODELS.glob("osdi/*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder, timeout=300,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout
