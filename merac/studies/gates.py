# ------------------------------------------------------------------------------
# gates.py : schematic netlists of SCAL gate candidates
# ------------------------------------------------------------------------------
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from merac.tech import MeracError

PORTS = "A A_N Y Y_N PC VBP VBN VDD VSS"

# ---- Topologies --------------------------------------------------------------
# Device roles that each topology adds to the gate as read from the paper.
ROLES = {
    "paper":           ("pair", "switch", "function", "source"),
    "return_pair":     ("pair", "switch", "function", "source", "return"),
    "rail_pair":       ("pair", "switch", "function", "source", "restore"),
    "gated_rail_pair": ("pair", "switch", "function", "source", "restore", "guard"),
    "self_switch":     ("pair", "switch", "function", "source", "restore", "guard"),
    "released":        ("pair", "switch", "function", "source", "restore", "guard", "release",
                        "reset"),
}

# How VBP and VBN are made: copies of PC shifted by shift_p and shift_n, or
# the transistor-level shifter pair of merac.studies.shifter
BIASES = ("pc", "shifter")

MIN_W = 0.15
MIN_L = 0.13


@dataclass
class Candidate:
    name: str
    topology: str
    shift_p: float
    shift_n: float
    sizes: dict
    about: str = ""
    misses: dict = field(default_factory=dict)
    load_ff: float = 3.0
    coupling_ff: float = 0.0
    frequency_mhz: float = 200.0
    extracted: bool = False
    passed: dict = field(default_factory=dict)
    bias: str = "pc"
    matrix: bool = False
    pair_offset_mv: float = 0.0

    @property
    def period(self):
        return 1e-6 / self.frequency_mhz

    def __post_init__(self):
        if not self.frequency_mhz > 0 or self.load_ff < 0 or self.coupling_ff < 0:
            raise MeracError(f"{self.name}: frequency {self.frequency_mhz} MHz, load "
                             f"{self.load_ff} fF or coupling {self.coupling_ff} fF out of range")
        if self.bias not in BIASES:
            raise MeracError(f"{self.name}: bias '{self.bias}' is not one of {', '.join(BIASES)}")
        if self.bias == "shifter" and (self.shift_p or self.shift_n):
            raise MeracError(f"{self.name}: shift_p and shift_n move copies of PC, and the "
                             "shifter pair takes none")
        if self.topology not in ROLES:
            raise MeracError(f"{self.name}: topology '{self.topology}' is not one of "
                             f"{', '.join(ROLES)}")
        for polarity in ("p", "n"):
            roles = self.sizes.get(polarity)
            if roles is None:
                raise MeracError(f"{self.name}: no sizes for the {polarity.upper()} gate")
            wanted = set(ROLES[self.topology])
            if set(roles) != wanted:
                raise MeracError(f"{self.name}: {polarity.upper()} gate roles {sorted(roles)} "
                                 f"differ from {self.topology}'s {sorted(wanted)}")
            for role, size in roles.items():
                if len(size) != 2:
                    raise MeracError(f"{self.name}: {role} size {size} is not (W, L)")
                w, l = size
                if w < MIN_W or l < MIN_L:
                    raise MeracError(f"{self.name}: {role} W={w} L={l} is under the "
                                     f"{MIN_W} um by {MIN_L} um minimum")


CONDITIONS = {"load_ff": 3.0, "coupling_ff": 0.0, "frequency_mhz": 200.0}
DESIGNS = ("cells", "released", "former")


def load(path):
    """A candidate file: a topology with its sizes, design = "cells" for the
    drawn cells as extracted, design = "released" for the energy-recovering
    gate of the size table or design = "former" for the former drawn gate, both
    on schematics, each under the bench conditions it states."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MeracError(f"candidate file not found: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise MeracError(f"{path}: {error}") from None
    known = {"design", "topology", "shift_p", "shift_n", "sizes", "about", "misses", "passed",
             "bias", "matrix", "pair_offset_mv"} | set(CONDITIONS)
    unknown = sorted(set(data) - known)
    if unknown:
        raise MeracError(f"{path}: unknown key {', '.join(unknown)}")
    conditions = {key: float(data.get(key, default)) for key, default in CONDITIONS.items()}

    if "design" in data:
        design = data["design"]
        if design not in DESIGNS:
            raise MeracError(f"{path}: design '{design}' is not one of {', '.join(DESIGNS)}")
        clash = sorted({"topology", "sizes"} & set(data))
        if clash:
            raise MeracError(f"{path}: design = \"{design}\" takes no {', '.join(clash)}")
        made = {"released": released, "former": former}.get(design)
        candidate = made(**conditions) if made else decided(extracted=True, **conditions)
        candidate.name = path.stem
        candidate.about = data.get("about", "")
        candidate.misses = data.get("misses", {})
        candidate.passed = data.get("passed", {})
        candidate.matrix = bool(data.get("matrix", False))
        candidate.pair_offset_mv = float(data.get("pair_offset_mv", 0.0))
        if design == "cells" and data.get("bias", "shifter") != "shifter":
            raise MeracError(f"{path}: the drawn cells take bias = \"shifter\" only")
        if design == "cells" and candidate.pair_offset_mv:
            raise MeracError(f"{path}: the drawn cells take no pair_offset_mv")

        # Bias and shifts, checked together
        try:
            return replace(candidate, bias=data.get("bias", candidate.bias),
                           shift_p=float(data.get("shift_p", candidate.shift_p)),
                           shift_n=float(data.get("shift_n", candidate.shift_n)))
        except MeracError as error:
            raise MeracError(f"{path}: {error}") from None

    missing = sorted({"topology", "shift_p", "shift_n", "sizes"} - set(data))
    if missing:
        raise MeracError(f"{path}: missing key {', '.join(missing)}")
    sizes = {polarity: {role: tuple(size) for role, size in roles.items()}
             for polarity, roles in data["sizes"].items()}
    return Candidate(path.stem, data["topology"], float(data["shift_p"]),
                     float(data["shift_n"]), sizes, data.get("about", ""),
                     data.get("misses", {}), passed=data.get("passed", {}),
                     bias=data.get("bias", "pc"), matrix=bool(data.get("matrix", False)),
                     pair_offset_mv=float(data.get("pair_offset_mv", 0.0)), **conditions)


def released(load_ff=3.0, frequency_mhz=200.0, coupling_ff=0.0):
    """The energy-recovering gate of the size table, on schematics, biased by
    the shifter pair."""
    from merac.cells import sizes
    return Candidate("released", sizes.RELEASED_TOPOLOGY, 0.0, 0.0,
                     {"p": dict(sizes.RELEASED), "n": dict(sizes.RELEASED)},
                     load_ff=load_ff, coupling_ff=coupling_ff, frequency_mhz=frequency_mhz,
                     bias="shifter")


def former(load_ff=3.0, frequency_mhz=200.0, coupling_ff=0.0):
    """The former drawn gate on schematics, with VBP and VBN equal to PC."""
    from merac.cells import sizes
    return Candidate("former", sizes.FORMER_TOPOLOGY, sizes.SHIFT_P, sizes.SHIFT_N,
                     {"p": dict(sizes.FORMER), "n": dict(sizes.FORMER)},
                     load_ff=load_ff, coupling_ff=coupling_ff, frequency_mhz=frequency_mhz)


def decided(load_ff=3.0, frequency_mhz=200.0, coupling_ff=0.0, extracted=False):
    """The topology and sizes that the cells are drawn with, biased by the
    shifter pair, as a schematic ("scal") or as the extracted cells ("cells"),
    named by the bench conditions that differ from the default."""
    from merac.cells import sizes
    name = "cells" if extracted else "scal"
    if load_ff != 3.0:
        name += f"_{load_ff:g}fF"
    if coupling_ff:
        name += f"_{coupling_ff:g}fF_coupled"
    if frequency_mhz != 200.0:
        name += f"_{frequency_mhz:g}MHz"
    return Candidate(name, sizes.TOPOLOGY, 0.0, 0.0,
                     {"p": sizes.SCAL["scal_inv_p"], "n": sizes.SCAL["scal_inv_n"]},
                     load_ff=load_ff, coupling_ff=coupling_ff, frequency_mhz=frequency_mhz,
                     extracted=extracted, bias="shifter")


# ---- Netlists ----------------------------------------------------------------
def device(name, drain, gate, source, model, size):
    w, l = size
    bulk = "VDD" if model == "sg13_lv_pmos" else "VSS"
    return f"X{name} {drain} {gate} {source} {bulk} {model} w={w:.3f}u l={l:.3f}u"


def subckt(name, polarity, candidate):
    """One gate as a subcircuit with the ports of the SCAL cells."""
    sizes = candidate.sizes[polarity]
    if polarity == "p":
        own, other, prefix, other_prefix = "sg13_lv_pmos", "sg13_lv_nmos", "MP", "MN"
        rail, other_rail, bias, tail = "VDD", "VSS", "VBP", "XP"
    elif polarity == "n":
        own, other, prefix, other_prefix = "sg13_lv_nmos", "sg13_lv_pmos", "MN", "MP"
        rail, other_rail, bias, tail = "VSS", "VDD", "VBN", "XN"
    else:
        raise MeracError(f"polarity '{polarity}' is not p or n")

    # Switches that take their own output close their branch once it has risen
    own_switch = candidate.topology in ("self_switch", "released")
    switch_y, switch_y_n = ("Y", "Y_N") if own_switch else ("PC", "PC")

    # A pair offset weakens device 1 by a source in series with its gate
    pair_gate = "Y_N"
    lines = [f".subckt {name} {PORTS}"]
    if candidate.pair_offset_mv:
        pair_gate = "g1"
        offset = candidate.pair_offset_mv * 1e-3 * (1 if polarity == "p" else -1)
        lines.append(f"VOFFSET g1 Y_N {offset:.4f}")
    lines += [
        device(f"{prefix}1", "Y", pair_gate, "PC", own, sizes["pair"]),
        device(f"{prefix}2", "Y_N", "Y", "PC", own, sizes["pair"]),
        device(f"{prefix}3", "Y", switch_y, "n1", own, sizes["switch"]),
        device(f"{prefix}4", "Y_N", switch_y_n, "n2", own, sizes["switch"]),
        device(f"{prefix}5", "n1", "A", tail, own, sizes["function"]),
        device(f"{prefix}6", "n2", "A_N", tail, own, sizes["function"]),
        device(f"{prefix}7", tail, bias, rail, own, sizes["source"]),
    ]

    # Added return paths
    if candidate.topology == "return_pair":
        lines += [device(f"{prefix}8", "Y", "PC", "PC", own, sizes["return"]),
                  device(f"{prefix}9", "Y_N", "PC", "PC", own, sizes["return"])]
    elif candidate.topology == "rail_pair":
        lines += [device(f"{other_prefix}8", "Y", "Y_N", other_rail, other, sizes["restore"]),
                  device(f"{other_prefix}9", "Y_N", "Y", other_rail, other, sizes["restore"])]
    elif candidate.topology in ("gated_rail_pair", "self_switch", "released"):
        # Each output is restored through a guard that takes the input of the
        # function device on its own side, which is off exactly when the
        # output is to stay high (P gate) or low (N gate).
        lines += [device(f"{other_prefix}8", "Y", "A", "r1", other, sizes["guard"]),
                  device(f"{other_prefix}9", "Y_N", "A_N", "r2", other, sizes["guard"]),
                  device(f"{other_prefix}10", "r1", "Y_N", other_rail, other, sizes["restore"]),
                  device(f"{other_prefix}11", "r2", "Y", other_rail, other, sizes["restore"])]
    if candidate.topology == "released":
        lines += [device(f"{other_prefix}12", "r1", tail, other_rail, other, sizes["release"]),
                  device(f"{other_prefix}13", "r2", tail, other_rail, other, sizes["release"]),
                  device(f"{other_prefix}14", tail, "PC", other_rail, other, sizes["reset"])]
    lines.append(".ends")
    return lines
