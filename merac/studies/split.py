# ------------------------------------------------------------------------------
# split.py : energy per cycle of the SCAL cascade and its split
# ------------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from merac import energy, spice
from merac.cells import sizes
from merac.studies import feasibility, gates, shifter
from merac.studies.feasibility import CYCLES, ENERGY_CYCLES, FLUSH, STAGES, rails, swaps
from merac.tech import MeracError

# ---- Study values ------------------------------------------------------------
RATES_MHZ = (100.0, 150.0, 200.0)
CORNERS   = ("tt", "ss", "ss_cold")
PATTERN   = "0111"
LOAD      = feasibility.RATED_LOAD_FF * 1e-15
CELLS     = {"p": "scal_inv_p", "n": "scal_inv_n"}
STATIC    = "sg13g2_inv_1"
DATA      = "split.dat"

# The parts of a run must add up to the energy that its sources deliver within
# this fraction. Both sides integrate the same time points, so only a lost
# element, a sign or a factor moves them apart by more.
BALANCE = 0.01

# Device numbers of the gate netlists, for the topologies that share them
DEVICE_ROLES = {
    1: "pair",      2: "pair",
    3: "switch",    4: "switch",
    5: "function",  6: "function",
    7: "source",
    8: "guard",     9: "guard",
    10: "restore",  11: "restore",
    12: "release",  13: "release",
    14: "reset",
}
NUMBERED = ("gated_rail_pair", "self_switch", "released")
GROUPS = {
    "source":   ("source",),
    "switch":   ("switch",),
    "function": ("function",),
    "pair":     ("pair",),
    "restore":  ("guard", "restore", "release", "reset"),
}

# Elements that get a meter on every terminal, by model
TERMINALS = {
    "sg13_lv_nmos": 4,
    "sg13_lv_pmos": 4,
    "cap_cmim":     2,
    "scal_inv_p":   9,
    "scal_inv_n":   9,
    STATIC:         4,
}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Sources by name: the node they drive and the meter that carries their current.
# The input drivers feed the first stage only and stay out of the energy per cycle.
SOURCES = {
    "pc":  ("pc", "vpc"),
    "vdd": ("vdd", "vdd"),
    "vss": ("vss", "vss"),
    "vbp": ("vbp", "vbp"),
    "vbn": ("vbn", "vbn"),
    "shp": ("shp", "vshp"),
    "shn": ("shn", "vshn"),
    "a":   ("a", "va"),
    "a_n": ("a_n", "va_n"),
    "s0":  ("s0", "vin"),
}
INPUTS = ("a", "a_n", "s0")


# ---- Designs -----------------------------------------------------------------
@dataclass(frozen=True)
class Design:
    name: str
    netlist: str            # schematic or extracted
    bias: str               # pc or shifter
    topology: str


DESIGNS = {
    "former":           Design("former",           "extracted", "pc",      sizes.FORMER_TOPOLOGY),
    "former_schematic": Design("former_schematic", "schematic", "pc",      sizes.FORMER_TOPOLOGY),
    "released":         Design("released",         "schematic", "shifter", sizes.RELEASED_TOPOLOGY),
    "drawn":            Design("drawn",            "extracted", "shifter", sizes.RELEASED_TOPOLOGY),
    "static":           Design("static",           "extracted", "none",    ""),
}


def candidate(design, rate):
    """The gate of a design at the study's load and rate."""
    if design.topology == sizes.RELEASED_TOPOLOGY:
        return gates.released(feasibility.RATED_LOAD_FF, rate)
    if design.topology == sizes.FORMER_TOPOLOGY:
        return gates.Candidate(design.name, sizes.FORMER_TOPOLOGY, sizes.SHIFT_P, sizes.SHIFT_N,
                               {"p": dict(sizes.FORMER), "n": dict(sizes.FORMER)},
                               load_ff=feasibility.RATED_LOAD_FF, frequency_mhz=rate)
    raise MeracError(f"{design.name}: no gate for topology '{design.topology}'")


def gate_devices(topology):
    """Devices in one gate of a topology."""
    sizes_of = {role: (0.15, 0.13) for role in gates.ROLES[topology]}
    probe = gates.Candidate("count", topology, 0.0, 0.0, {"p": sizes_of, "n": sizes_of})
    return sum(line.startswith("X") for line in gates.subckt("gate", "p", probe))


def netlist_path(folder, cell):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise MeracError(f"no extracted netlist {path} (run signoff extract first)")
    return path


def check_devices(folder, cell, wanted):
    """Refuse a folder whose cell holds another gate than the design's."""
    path = netlist_path(folder, cell)
    count = 0
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and any(field in MOS for field in fields[1:]):
            count += 1
    if count != wanted:
        raise MeracError(f"{path} holds {count} transistors where the design's gate has {wanted}")
    return path


# ---- Meters ------------------------------------------------------------------
class Meters:
    """0 V sources on every terminal of an element, with the power that each
    part of the circuit takes in as the sum of v(terminal) * i(meter)."""

    def __init__(self):
        self.lines = []
        self.terms = {}

    def add(self, part, name, nodes):
        inner, terms = [], []
        for index, node in enumerate(nodes):
            if node == "0":
                inner.append(node)
                continue
            terminal, meter = f"{name}_t{index}", f"vm_{name}_t{index}"
            self.lines.append(f"{meter} {node} {terminal} 0")
            terms.append(f"v({node})*i({meter})")
            inner.append(terminal)
        self.terms.setdefault(part, []).append(" + ".join(terms))
        return inner

    def element(self, part, line):
        """One netlist line, metered: an instance of a model in TERMINALS or a capacitor."""
        fields = line.split()
        name = fields[0].lower()
        if name.startswith("c"):
            count = 2
        elif name.startswith("x"):
            models = [index for index, field in enumerate(fields) if field in TERMINALS]
            if not models:
                raise MeracError(f"no known model in '{line}'")
            count = TERMINALS[fields[models[0]]]
            if models[0] != count + 1:
                raise MeracError(f"'{line}' has {models[0] - 1} nodes, its model {count}")
        else:
            raise MeracError(f"'{line}' is not an instance or a capacitor")
        inner = self.add(part, name, fields[1:count + 1])
        return " ".join([fields[0]] + inner + fields[count + 1:])

    def control(self):
        """Lines of the control block that sum the power of each part."""
        out = []
        for part, terms in self.terms.items():
            for index, term in enumerate(terms):
                out.append(f"let p_{part} = {term}" if index == 0 else
                           f"let p_{part} = p_{part} + {term}")
        return out


# ---- Netlists ----------------------------------------------------------------
def device_number(name):
    match = re.fullmatch(r"XM[PN](\d+)", name)
    if not match or int(match[1]) not in DEVICE_ROLES:
        raise MeracError(f"device {name} has no role in the split")
    return int(match[1])


def schematic_gate(index, polarity, gate, nodes, meters):
    """One gate of the cascade, flattened, with every device metered under its role."""
    if gate.topology not in NUMBERED:
        raise MeracError(f"{gate.name}: topology '{gate.topology}' is not one of "
                         f"{', '.join(NUMBERED)}")
    ports = dict(zip(gates.PORTS.split(), nodes))
    group_of = {role: group for group, roles in GROUPS.items() for role in roles}
    lines = []
    for line in gates.subckt("gate", polarity, gate)[1:-1]:
        fields = line.split()
        if not fields[0].startswith("X"):
            raise MeracError(f"{gate.name}: '{line}' is not a device")
        role = DEVICE_ROLES[device_number(fields[0])]
        name = f"xs{index}_{fields[0][1:].lower()}"
        terminals = [ports.get(node, f"s{index}_{node.lower()}") for node in fields[1:5]]
        lines.append(meters.element(f"{group_of[role]}_{polarity}",
                                    " ".join([name] + terminals + fields[5:])))
    return lines


def data():
    """The study's data, run on through the flush cycles so that the last cycle
    of the energy window holds its input swap like every other cycle."""
    pattern = feasibility.PATTERNS[PATTERN]
    return [pattern[index % len(pattern)] for index in range(CYCLES + FLUSH)]


def legal_start(bits, vdd, troughs):
    """Outputs at the values of the first datum, P 1 rails at 0.4 VDD."""
    values = dict(troughs or {})
    for index, polarity in enumerate(STAGES, start=1):
        out, out_n = rails(index)
        one = 0.4 * vdd if polarity == "p" else vdd
        values[out], values[out_n] = (one, 0.0) if feasibility.expected(index, bits[0]) else (0.0, one)
    return ".ic " + " ".join(f"v({node})={level:.3f}" for node, level in values.items())


def ending(stop, meters, probes):
    return [".options method=gear",
            f".tran {feasibility.STEP:.3e} {stop:.6e} 0 {feasibility.MAX_STEP:.3e}",
            ".control", "run"] + meters.control() + [
            f"wrdata {DATA} " + " ".join(probes), ".endc", ".end"]


@dataclass
class Bench:
    deck: str
    sources: tuple
    parts: tuple
    outputs: tuple

    @property
    def names(self):
        names = []
        for source in self.sources:
            names += [source, f"{source}_branch"]
        return names + list(self.outputs) + [f"p_{part}" for part in self.parts]

    @property
    def probes(self):
        probes = []
        for source in self.sources:
            node, meter = SOURCES[source]
            probes += [f"v({node})", f"i({meter})"]
        return probes + [f"v({node})" for node in self.outputs] + [f"p_{part}" for part in self.parts]


def cascade_bench(design, corner, rate, folder=None, troughs=None):
    """The P-N-P-N cascade of a design, every gate or cell, load and bias element metered."""
    point = spice.corner(corner)
    gate = candidate(design, rate)
    period = gate.period
    bits = data()
    meters = Meters()

    lines = [f"MERAC energy split {design.name} {corner} {rate:g} MHz"]
    lines += spice.model_lines(point)
    if design.bias == "shifter":
        lines.append(shifter.CAP_LIB)
    if design.netlist == "extracted":
        wanted = gate_devices(design.topology)
        for cell in CELLS.values():
            lines.append(f".include {check_devices(folder, cell, wanted).resolve()}")

    # Supplies and bias lines
    supplies = feasibility.supplies(point.vdd, "1", gate.shift_p, gate.shift_n, period)
    if design.bias == "shifter":
        lines += [line for line in supplies if not line.startswith(("bbp ", "bbn "))]
        source = sizes.RELEASED["source"]
        for line in shifter.lines(source, source, "vdd", feasibility.TRACK_LOAD):
            kept = line.split()[0].lower().startswith(("b", "v"))
            lines.append(line if kept else meters.element("bias", line))
        sources = ("pc", "vdd", "vss", "shp", "shn", "a", "a_n")
    else:
        lines += supplies
        lines += [meters.element("bias", f"cbptrack vbp 0 {feasibility.TRACK_LOAD:.4e}"),
                  meters.element("bias", f"cbntrack vbn 0 {feasibility.TRACK_LOAD:.4e}")]
        sources = ("pc", "vdd", "vss", "vbp", "vbn", "a", "a_n")

    # First-stage input as an N gate output
    lines += [
        f"vdata data 0 pwl({swaps(bits, period)})",
        "ba a_src 0 v = v(data) * v(vdd) + (1 - v(data)) * v(pc)",
        "va a a_src 0",
        "ban a_n_src 0 v = (1 - v(data)) * v(vdd) + v(data) * v(pc)",
        "va_n a_n a_n_src 0",
    ]

    # Cascade
    previous = ("a", "a_n")
    for index, polarity in enumerate(STAGES, start=1):
        out, out_n = rails(index)
        nodes = [*previous, out, out_n, "pc", "vbp", "vbn", "vdd", "vss"]
        if design.netlist == "schematic":
            lines += schematic_gate(index, polarity, gate, nodes, meters)
        else:
            lines.append(meters.element(f"cell_{polarity}",
                                        f"x{index} {' '.join(nodes)} {CELLS[polarity]}"))
        lines += [meters.element("load", f"c{index} {out} 0 {LOAD:.3e}"),
                  meters.element("load", f"c{index}n {out_n} 0 {LOAD:.3e}")]
        previous = (out, out_n)

    lines.append(legal_start(bits, point.vdd, troughs))
    lines += meters.lines
    outputs = tuple(node for index in range(1, len(STAGES) + 1) for node in rails(index))
    bench = Bench("", sources, tuple(meters.terms), outputs)
    lines += ending((CYCLES + FLUSH) * period, meters, bench.probes)
    bench.deck = "\n".join(lines) + "\n"
    return bench


def static_bench(corner, rate, folder):
    """Four sg13g2_inv_1 on the cascade's data and loads."""
    point = spice.corner(corner)
    period = 1e-6 / rate
    bits = data()
    meters = Meters()
    lines = [f"MERAC energy split static chain {corner} {rate:g} MHz"]
    lines += spice.model_lines(point)
    lines += [f".include {netlist_path(folder, STATIC).resolve()}",
              f"vdd vdd 0 {point.vdd}", "vss vss 0 0",
              f"vin s0 0 pwl({swaps(bits, period, point.vdd)})"]
    for index in range(1, len(STAGES) + 1):
        lines += [meters.element("cell", f"x{index} s{index} s{index - 1} vdd vss {STATIC}"),
                  meters.element("load", f"c{index} s{index} 0 {LOAD:.3e}")]
    lines += meters.lines
    bench = Bench("", ("vdd", "vss", "s0"), tuple(meters.terms), ())
    lines += ending((CYCLES + FLUSH) * period, meters, bench.probes)
    bench.deck = "\n".join(lines) + "\n"
    return bench


# ---- Figures -----------------------------------------------------------------
def balance(parts, supplies, tolerance=BALANCE):
    """Fraction by which the parts miss the supply total, refused past the tolerance."""
    if not math.isfinite(parts) or not math.isfinite(supplies):
        raise MeracError(f"parts {parts} J and supplies {supplies} J are not both finite")
    if not supplies > 0:
        raise MeracError(f"the supplies deliver {supplies * 1e15:.4g} fJ a cycle, not a positive figure")
    miss = (parts - supplies) / supplies
    if abs(miss) > tolerance:
        raise MeracError(f"the parts add up to {parts * 1e15:.3f} fJ a cycle against "
                         f"{supplies * 1e15:.3f} fJ from the supplies ({100 * miss:+.2f} %, limit "
                         f"{100 * tolerance:g} %)")
    return miss


def figures(wave, bench, vdd, rate):
    """Energy per cycle, its split by source and by part, and the balance of the two."""
    period = 1e-6 / rate
    stop = CYCLES * period
    if wave["time"][-1] < stop * (1 - 1e-9):
        raise MeracError(f"the run ends at {wave['time'][-1]:.6g} s, before the last data cycle "
                         f"at {stop:.6g} s")
    window = feasibility.data_window(wave, period)
    time = window["time"]

    # Sources
    delivered = {name: energy.per_cycle(time, window[name], window[f"{name}_branch"], period,
                                        ENERGY_CYCLES) for name in bench.sources}
    total = math.fsum(value for name, value in delivered.items() if name not in INPUTS)
    inputs = math.fsum(value for name, value in delivered.items() if name in INPUTS)
    values = {"energy_fj": total * 1e15, "inputs_fj": inputs * 1e15,
              "sources_fj": {name: value * 1e15 for name, value in delivered.items()}}
    if "pc" in delivered:
        given, taken = energy.parts_per_cycle(time, window["pc"], window["pc_branch"], period,
                                              ENERGY_CYCLES)
        values["pc_delivered_fj"], values["pc_returned_fj"] = given * 1e15, taken * 1e15
    values["vdd_charge_fc"] = energy.charge_per_cycle(
        time, window["vdd_branch"], period, ENERGY_CYCLES) * 1e15
    values["vss_charge_fc"] = -energy.charge_per_cycle(
        time, window["vss_branch"], period, ENERGY_CYCLES) * 1e15
    if "shp" in delivered:
        values["shp_charge_fc"] = energy.charge_per_cycle(
            time, window["shp_branch"], period, ENERGY_CYCLES) * 1e15

    # Parts and their balance
    parts = {name: energy.power_per_cycle(time, window[f"p_{name}"], period, ENERGY_CYCLES)
             for name in bench.parts}
    values["parts_fj"] = {name: value * 1e15 for name, value in parts.items()}
    values["parts_total_fj"] = math.fsum(parts.values()) * 1e15
    values["balance"] = balance(math.fsum(parts.values()), total + inputs)

    # Function
    if bench.outputs:
        _, reason = feasibility.judge(wave, data(), vdd, 0, period)
        values["passed"], values["reason"] = not reason, reason
    return values


def grouped(parts):
    """Parts of both gate types added up by group."""
    out = {}
    for name, value in parts.items():
        group = re.sub(r"_[pn]$", "", name)
        out[group] = out.get(group, 0.0) + value
    return out


# ---- Runs --------------------------------------------------------------------
def read(folder, bench):
    return energy.read_wrdata(Path(folder) / DATA, bench.names)


def simulate(design, corner, rate, folder, netlists):
    """Bench and wave of one run in its own folder."""
    folder = Path(folder)
    point = spice.corner(corner)
    if design.name == "static":
        bench = static_bench(corner, rate, netlists)
    else:
        troughs = None
        if design.bias == "shifter":
            source = sizes.RELEASED["source"]
            levels = shifter.trough_levels(point, 1e-6 / rate, source, source,
                                           feasibility.TRACK_LOAD, folder / "shifter")
            troughs = dict(zip(("vbp_src", "vbn_src"), levels))
        bench = cascade_bench(design, corner, rate, netlists, troughs)
    spice.run(bench.deck, folder, "split")
    return bench, read(folder, bench)


def run(design, corner, rate, folder, netlists):
    bench, wave = simulate(design, corner, rate, folder, netlists)
    return figures(wave, bench, spice.corner(corner).vdd, rate)


def _run(arguments):
    design, corner, rate, folder, netlists = arguments
    key = (design.name, corner, rate)
    try:
        return key, run(design, corner, rate, folder, netlists), ""
    except MeracError as error:
        return key, None, str(error)


def run_all(designs, corners, rates, out, jobs):
    """designs: (Design, netlist folder or None) pairs."""
    work = [(design, corner, rate, Path(out) / design.name / f"{corner}_{rate:g}MHz", folder)
            for design, folder in designs for corner in corners for rate in rates]
    print(f"split: {len(work)} runs on {jobs} workers", flush=True)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(_run, work))


# ---- Report ------------------------------------------------------------------
def energy_table(results, designs, corners, rates):
    head = f"{'design':18s} {'corner':8s}" + "".join(f" {rate:>9g}" for rate in rates)
    lines = ["energy per cycle (fJ), MHz across", head]
    for design in designs:
        for corner in corners:
            cells = []
            for rate in rates:
                values = results.get((design, corner, rate))
                text = "error" if values is None else f"{values['energy_fj']:.2f}"
                if values is not None and not values.get("passed", True):
                    text += "*"
                cells.append(f" {text:>9s}")
            lines.append(f"{design:18s} {corner:8s}" + "".join(cells))
    return lines


def split_lines(key, values):
    design, corner, rate = key
    parts = grouped(values["parts_fj"])
    sources = values["sources_fj"]
    text = [f"{design}/{corner}/{rate:g}MHz: {values['energy_fj']:.2f} fJ"]
    if "pc_delivered_fj" in values:
        text.append(f"PC {values['pc_delivered_fj']:.2f} delivered {values['pc_returned_fj']:.2f} "
                    "returned")
    text.append("VDD {:.2f}".format(sources["vdd"]))
    for name in ("vbp", "vbn", "shp"):
        if name in sources:
            text.append(f"{name.upper()} {sources[name]:.2f}")
    text.append(f"VDD charge {values['vdd_charge_fc']:.2f} fC, VSS charge "
                f"{values['vss_charge_fc']:.2f} fC")
    text.append("parts " + " ".join(f"{name} {value:.2f}" for name, value in parts.items()))
    text.append(f"inputs {values['inputs_fj']:.2f}, parts {values['parts_total_fj']:.2f} against "
                f"supplies {values['energy_fj'] + values['inputs_fj']:.2f} "
                f"({100 * values['balance']:+.3f} %)")
    if not values.get("passed", True):
        text.append(f"FAIL {values['reason']}")
    return ", ".join(text)


# ---- Command -----------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="merac.studies.split")
    parser.add_argument("--former", metavar="DIR",
                        help="extracted cells of the former gate (scal_inv_p and scal_inv_n)")
    parser.add_argument("--drawn", metavar="DIR", help="extracted cells of the drawn released gate")
    parser.add_argument("--released", action="store_true",
                        help="the released gate on schematics with the shifter pair")
    parser.add_argument("--former-schematic", action="store_true",
                        help="the former gate on schematics")
    parser.add_argument("--static", metavar="DIR", help="folder of the extracted sg13g2_inv_1")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--rates", default=",".join(f"{rate:g}" for rate in RATES_MHZ))
    parser.add_argument("--out", default="build/energy")
    parser.add_argument("--jobs", type=int, default=min(2, os.cpu_count() or 1))
    args = parser.parse_args(argv)
    try:
        corners = args.corners.split(",")
        for corner in corners:
            spice.corner(corner)
        try:
            rates = [float(rate) for rate in args.rates.split(",")]
        except ValueError:
            raise MeracError(f"rates '{args.rates}' are not numbers in MHz") from None
        designs = []
        if args.former:
            designs.append((DESIGNS["former"], args.former))
        if args.former_schematic:
            designs.append((DESIGNS["former_schematic"], None))
        if args.released:
            designs.append((DESIGNS["released"], None))
        if args.drawn:
            designs.append((DESIGNS["drawn"], args.drawn))
        if args.static:
            netlist_path(args.static, STATIC)
            designs.append((DESIGNS["static"], args.static))
        if not designs:
            raise MeracError("no design given (--former, --former-schematic, --released, --drawn "
                             "or --static)")
        for design, folder in designs:
            if design.netlist == "extracted" and design.name != "static":
                for cell in CELLS.values():
                    check_devices(folder, cell, gate_devices(design.topology))

        outcome = run_all(designs, corners, rates, args.out, args.jobs)
        results = {key: values for key, values, _ in outcome}
        errors = [f"{'/'.join(map(str, key))}: {error}" for key, _, error in outcome if error]
        for key, values, _ in outcome:
            if values is not None:
                print("split: " + split_lines(key, values))
        names = [design.name for design, _ in designs]
        for line in energy_table(results, names, corners, rates):
            print("split: " + line)
        report = {"runs": [{"design": key[0], "corner": key[1], "rate_mhz": key[2],
                            "error": error, **(values or {})} for key, values, error in outcome],
                  "folders": {design.name: str(folder) for design, folder in designs if folder}}
        Path(args.out).mkdir(parents=True, exist_ok=True)
        (Path(args.out) / "report.json").write_text(json.dumps(report, indent=1) + "\n")

        failed = [f"{'/'.join(map(str, key))}: {values['reason']}"
                  for key, values in results.items() if values and not values.get("passed", True)]
        for line in failed:
            print(f"split: functional failure, its energy is not a figure: {line}")
        for error in errors:
            print(f"merac.studies.split: error: {error}", file=sys.stderr)
        if errors:
            return 2
        return 1 if failed else 0
    except MeracError as error:
        print(f"merac.studies.split: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
