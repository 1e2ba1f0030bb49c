# ------------------------------------------------------------------------------
# spice.py : ngspice runs on the SG13G2 models
# ------------------------------------------------------------------------------
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from merac.tech import KIT, MeracError, pdk_root, require_tool

TIMEOUT = 600


# ---- Corners -----------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "tt":      Corner("tt",      "tt", 1.20,  25),
    "ss":      Corner("ss",      "ss", 1.08, 125),
    "ss_cold": Corner("ss_cold", "ss", 1.08, -40),
    "ff":      Corner("ff",      "ff", 1.32, -40),
}


def corner(name):
    if name not in CORNERS:
        raise MeracError(f"unknown corner '{name}' (known: {', '.join(CORNERS)})")
    return CORNERS[name]


def model_lines(point):
    return [f".lib cornerMOSlv.lib mos_{point.process}", f".temp {point.temp}"]


# ---- Runs --------------------------------------------------------------------
def run(deck, folder, name="run"):
    """Run one deck in batch mode in its own folder and return the folder."""
    ngspice = require_tool("ngspice")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # The kit's .spiceinit leaves ngspice to start several threads.
    init = (pdk_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeracError(f"ngspice ran past {TIMEOUT} s on {folder / name}.sp") from None
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeracError(f"ngspice stopped with code {result.returncode} (see {log})")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lower().startswith(("error", "fatal")) or "doanalyses" in line.lower():
            raise MeracError(f"ngspice reported '{line.strip()}' (see {log})")
    return folder


# ---- Printed figures ---------------------------------------------------------
def figures(text):
    """Figures that a deck prints as 'name = number'."""
    out = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            try:
                out[fields[0]] = float(fields[2])
            except ValueError:
                raise MeracError(f"figure {fields[0]} is not a number: {line.strip()!r}") from None
    return out
