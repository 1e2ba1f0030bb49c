# ------------------------------------------------------------------------------
# leaves.py : transistor leaves from Magic's SG13G2 device generators
# ------------------------------------------------------------------------------
import subprocess
from dataclasses import dataclass
from pathlib import Path

from merac.tech import KIT, MeracError, check_kit, pdk_root, require_tool

# ---- Device ranges -----------------------------------------------------------
# Magic's generator clamps a size out of range to the nearest legal one without
# stopping, so every leaf is checked here before the script is written.
DEVICES = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
}
L_RANGE = (0.13, 10.0)
W_RANGE = (0.15, 10.0)
NF_RANGE = (1, 16)
GATE_SIDES = ("top", "bottom", "both")
GRID = 0.005


@dataclass(frozen=True)
class Leaf:
    device: str
    w: float
    l: float
    nf: int = 1
    gate: str = "top"

    def __post_init__(self):
        if self.device not in DEVICES:
            raise MeracError(f"unknown device '{self.device}' (use one of {', '.join(DEVICES)})")
        if self.gate not in GATE_SIDES:
            raise MeracError(f"gate contact side '{self.gate}' is not one of {', '.join(GATE_SIDES)}")
        if not isinstance(self.nf, int) or not NF_RANGE[0] <= self.nf <= NF_RANGE[1]:
            raise MeracError(f"nf = {self.nf} outside {NF_RANGE[0]} to {NF_RANGE[1]}")
        for name, value, bounds in (("w", self.w, W_RANGE), ("l", self.l, L_RANGE)):
            if not bounds[0] <= value <= bounds[1]:
                raise MeracError(f"{self.device} {name} = {value} um is outside the model range "
                                 f"{bounds[0]} to {bounds[1]} um")
            if abs(round(value / GRID) * GRID - value) > 1e-9:
                raise MeracError(f"{self.device} {name} = {value} um is off the {GRID} um grid")

    @property
    def name(self):
        def fmt(value):
            text = f"{value:.3f}"
            if text.endswith("0"):
                text = text[:-1]
            return text.replace(".", "p")
        side = {"top": "", "bottom": "_gb", "both": "_g2"}[self.gate]
        return f"{DEVICES[self.device]}_w{fmt(self.w)}_l{fmt(self.l)}_nf{self.nf}{side}"

    def parameters(self):
        return {
            "w": f"{self.w:.3f}",
            "l": f"{self.l:.3f}",
            "nf": str(self.nf),
            "topc": "0" if self.gate == "bottom" else "1",
            "botc": "0" if self.gate == "top" else "1",
            "viasrc": "0",
            "viadrn": "0",
            "viagate": "0",
            "guard": "0",
            "doports": "0",
        }


# ---- Magic script ------------------------------------------------------------
def tcl_script(leaves, out_dir):
    lines = []
    for leaf in leaves:
        args = " ".join(f"{key} {value}" for key, value in leaf.parameters().items())
        lines += [
            f"load {leaf.name}_gen -silent",
            "box 0 0 0 0",
            f"magic::gencell sg13g2::{leaf.device} device {args}",
            "select top cell",
            "expand",
            f"flatten {leaf.name}",
            f"load {leaf.name}",
            f"gds write {Path(out_dir, leaf.name + '.gds')}",
            "",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def build_leaves(leaves, out_dir, kit=KIT):
    check_kit(kit)
    root = pdk_root(kit)
    magic = require_tool("magic")
    rcfile = root / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not rcfile.is_file():
        raise MeracError(f"Magic rc file not found: {rcfile}")

    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    unique = sorted(set(leaves), key=lambda leaf: leaf.name)
    script = out_dir / "leaves.tcl"
    script.write_text(tcl_script(unique, out_dir))
    for leaf in unique:
        Path(out_dir, leaf.name + ".gds").unlink(missing_ok=True)

    result = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
        cwd=out_dir, capture_output=True, text=True, timeout=600)
    (out_dir / "leaves.log").write_text(result.stdout + result.stderr)
    paths = {}
    for leaf in unique:
        path = out_dir / (leaf.name + ".gds")
        if result.returncode != 0 or not path.is_file():
            raise MeracError(f"Magic did not write {path.name} (see {out_dir / 'leaves.log'})")
        paths[leaf] = path
    return paths
