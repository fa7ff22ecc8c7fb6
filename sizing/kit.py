"""Corner headers and a plain ngspice runner for the sizing sweeps."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"

# the specification's three corners, as in the locked limits
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "typical", "cap": "typical"},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.98, "temp": 125, "res": "low", "cap": "low"},
}


def _section(path, name):
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if body is None:
        raise RuntimeError(f"{path}: no section {name}")
    for line in body[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner):
    """Model cards, temperature and vdd of one corner.

    The kit pairs its resistor and capacitor corners with typical transistors only, so the passive
    corner is swapped into the process section here, as the sign-off run does.
    """
    setting = CORNERS[corner]
    text = "\n".join(_section(LIBRARY, setting["process"]))
    if setting["res"] != "typical":
        text = text.replace("res_nom", f"res_{setting['res']}").replace("cap_nom", f"cap_{setting['cap']}")
        text = text.replace("res_typical__cap_typical", f"res_{setting['res']}__cap_{setting['cap']}")
    return f"{text}\n.temp {setting['temp']}\n.param vdd={setting['vdd']}\n"


def run(deck, folder=None, timeout=1800):
    """Run one deck in batch mode on one thread and return its standard output.

    Raises on any ngspice error, because a sweep that half ran would print a wrong table.
    """
    folder = Path(folder or tempfile.mkdtemp(prefix="sizing_"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    path = folder / "deck.spice"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*fatal)", output, re.I):
        raise RuntimeError(f"ngspice failed in {folder}: see run.log")
    return output


def read_table(path):
    """Rows of a whitespace table written by ngspice's wrdata, as lists of floats."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        if line.strip():
            rows.append([float(word) for word in line.split()])
    if not rows:
        raise RuntimeError(f"{path}: empty table")
    return rows
