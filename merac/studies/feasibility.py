# ------------------------------------------------------------------------------
# feasibility.py : four-stage P-N-P-N SCAL cascade bench
# ------------------------------------------------------------------------------
import argparse
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from merac import energy, spice
from merac.studies import gates, shifter
from merac.template import SITE_WIDTH
from merac.tech import MeracError, pdk_root

# ---- Bench values ------------------------------------------------------------
FREQUENCY = 200e6
PERIOD = 1 / FREQUENCY
CYCLES = 20
FLUSH = 2                       # extra cycles so the last stage samples every datum
ENERGY_CYCLES = 12              # whole repeats of both patterns
RATED_LOAD_FF = 4.0             # outside the cell, on every rail
COUPLED_FF = (3.5, 0.5)         # the rated load with an eighth of it to the other rail
RATE_WINDOW_MHZ = (100.0, 200.0)
MARGIN_MHZ = 225.0              # nominal devices only
MARGIN_LOAD_FF = 5.0            # nominal devices only
SLOW_CORNERS = ("ss", "ss_cold")
EDGE = 20e-12                   # input rail swap, centred on a PC peak
STEP = 20e-12
MAX_STEP = 100e-12
RAMP_CYCLES = 2                 # supplies and PC amplitude from rest

STAGES = ("p", "n", "p", "n")
PATTERNS = {"010": (0, 1, 0), "0111": (0, 1, 1, 1)}
STARTS = ("legal", "rest", "high", "low")
SETTLE_CYCLES = 2
EXTRACTED = "build/extracted"

# A filled row loads VBP and VBN with the spacers bench figure (0.1 fF/um)
# over the four cells of a cascade, each as wide as the drawn inverters.
CELL_SITES = 19
TRACK_LOAD = 0.1e-15 * len(STAGES) * CELL_SITES * SITE_WIDTH

# Stated levels at the sampling point, below VDD for the 1 rail and above VSS
# for the 0 rail
ONE_DROP = 0.10
ZERO_RISE = 0.10


def data(pattern):
    if pattern not in PATTERNS:
        raise MeracError(f"unknown pattern '{pattern}' (known: {', '.join(PATTERNS)})")
    bits = PATTERNS[pattern]
    return [bits[index % len(bits)] for index in range(CYCLES)]


# ---- Deck --------------------------------------------------------------------
def rails(stage):
    return f"y{stage}", f"y{stage}_n"


def swaps(bits, period, high=1):
    """PWL points of a data source that changes at the PC peaks."""
    points = [f"0 {high * bits[0]}"]
    for index in range(1, len(bits)):
        swap = (index - 0.5) * period
        points += [f"{swap - EDGE / 2:.6e} {high * bits[index - 1]}",
                   f"{swap + EDGE / 2:.6e} {high * bits[index]}"]
    return " ".join(points)


def supplies(vdd, ramp, shift_p, shift_n, period=PERIOD, sources=None, track_load=TRACK_LOAD):
    """VDD, the sinusoidal PC and the bias lines; vdd is a number or a
    parameter in braces. With sources, the (W, L) of the P and N gates'
    sources, the shifter pair makes VBP and VBN and carries the track load;
    without, they are copies of PC."""
    lines = [
        f"bdd vdd_src 0 v = {vdd} * {ramp}",
        "vdd vdd vdd_src 0",
        "vss vss 0 0",
        f"bpc pc_src 0 v = {vdd} * {ramp} * 0.5 * (1 - cos(2 * pi * time / {period:.6e}))",
        "vpc pc pc_src 0",
    ]
    if sources:
        lines += shifter.lines(sources[0], sources[1], "vdd", track_load)
    else:
        lines += [f"bbp vbp_src 0 v = min(v(vdd), max(0, v(pc) + {shift_p}))",
                  f"bbn vbn_src 0 v = max(0, min(v(vdd), v(pc) - {shift_n}))"]
    return lines + ["vbp vbp vbp_src 0", "vbn vbn vbn_src 0"]


def body(vdd, ramp, shift_p, shift_n, bits, cells, load, period=PERIOD, coupling=0.0,
         sources=None):
    """Sources, first-stage input and the cascade."""
    lines = supplies(vdd, ramp, shift_p, shift_n, period, sources)

    # First-stage input as an N gate output: the 1 rail at VDD and the 0 rail
    # riding PC, swapped at PC peaks
    lines += [
        f"vdata data 0 pwl({swaps(bits, period)})",
        "ba a 0 v = v(data) * v(vdd) + (1 - v(data)) * v(pc)",
        "ban a_n 0 v = (1 - v(data)) * v(vdd) + v(data) * v(pc)",
    ]

    # Cascade
    previous = ("a", "a_n")
    for index, polarity in enumerate(STAGES, start=1):
        out, out_n = rails(index)
        lines.append(f"x{index} {previous[0]} {previous[1]} {out} {out_n} pc vbp vbn vdd vss "
                     f"{cells[polarity]}")
        lines += [f"c{index} {out} 0 {load:.3e}", f"c{index}n {out_n} 0 {load:.3e}"]
        if coupling:
            lines.append(f"c{index}x {out} {out_n} {coupling:.3e}")
        previous = (out, out_n)
    return lines


PROBES = ["v(pc)", "i(vpc)", "v(vdd)", "i(vdd)", "v(vbp)", "i(vbp)", "v(vbn)", "i(vbn)"] + \
    [f"v({node})" for index in range(1, len(STAGES) + 1) for node in rails(index)]
SHIFTER_PROBES = ["v(shp)", "i(vshp)", "i(vss)"]


def probes(candidate):
    return PROBES + (SHIFTER_PROBES if candidate.bias == "shifter" else ["i(vss)"])


def deck(candidate, corner, start, pattern, extracted_dir=EXTRACTED, troughs=None):
    """troughs: levels of the shifter's lines at a PC trough, to start a settled run."""
    if start not in STARTS:
        raise MeracError(f"unknown start '{start}' (known: {', '.join(STARTS)})")
    point = spice.corner(corner)
    bits = data(pattern)
    vdd = point.vdd
    period = candidate.period

    lines = [f"MERAC feasibility {candidate.name} {corner} {start} {pattern}"]
    lines += spice.model_lines(point)
    if candidate.bias == "shifter":
        lines.append(shifter.CAP_LIB)
    if candidate.extracted:
        cells = {"p": "scal_inv_p", "n": "scal_inv_n"}
        for cell in cells.values():
            path = Path(extracted_dir) / f"{cell}.spice"
            if not path.is_file():
                raise MeracError(f"no extracted netlist {path} (run signoff extract first)")
            lines.append(f".include {path.resolve()}")
    else:
        cells = {"p": "gate_p", "n": "gate_n"}
        lines += gates.subckt("gate_p", "p", candidate) + gates.subckt("gate_n", "n", candidate)
    ramp = f"min(1, time / {RAMP_CYCLES * period:.6e})" if start == "rest" else "1"
    sources = None
    if candidate.bias == "shifter":
        sources = (candidate.sizes["p"]["source"], candidate.sizes["n"]["source"])
    lines += body(vdd, ramp, candidate.shift_p, candidate.shift_n, bits, cells,
                  candidate.load_ff * 1e-15, period, candidate.coupling_ff * 1e-15, sources)
    if not sources:
        lines += [f"cbptrack vbp 0 {TRACK_LOAD:.4e}", f"cbntrack vbn 0 {TRACK_LOAD:.4e}"]

    # Start state
    if start in ("legal", "high", "low"):
        values = dict(troughs or {})
        for index, polarity in enumerate(STAGES, start=1):
            out, out_n = rails(index)
            if start == "legal":
                one = 0.4 * vdd if polarity == "p" else vdd
                value = expected(index, bits[0])
                values[out], values[out_n] = (one, 0.0) if value else (0.0, one)
            else:
                level = vdd if start == "high" else 0.0
                values[out] = values[out_n] = level
        lines.append(".ic " + " ".join(f"v({node})={level:.3f}" for node, level in values.items()))

    lines += [
        ".options method=gear",
        f".tran {STEP:.3e} {(CYCLES + FLUSH) * period:.6e} 0 {MAX_STEP:.3e}" +
        (" uic" if start == "rest" else ""),
        ".control",
        "run",
        "wrdata cascade.dat " + " ".join(probes(candidate)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


VECTORS = ["pc", "pc_branch", "vdd", "vdd_branch", "vbp", "vbp_branch", "vbn", "vbn_branch"] + \
    [name for index in range(1, len(STAGES) + 1) for name in rails(index)]


def vectors(candidate):
    extra = ["shp", "shp_branch", "vss_branch"] if candidate.bias == "shifter" else ["vss_branch"]
    return VECTORS + extra


# ---- Judgement ---------------------------------------------------------------
def expected(stage, bit):
    """Value on Y of a stage for an input datum: every stage inverts."""
    return bit if stage % 2 == 0 else 1 - bit


def sample_time(stage, cycle, period=PERIOD):
    """P stages are sampled at the PC peak, N stages at the next trough."""
    return (cycle + stage / 2) * period


@dataclass
class Stage:
    stage: int
    levels: list = field(default_factory=list)      # (cycle, Y, Y_N) at each sampling point
    settle: float = math.inf                        # cycle from which every sample is right
    one_min: float = math.inf
    zero_max: float = -math.inf


@dataclass
class Result:
    candidate: str
    corner: str
    start: str
    pattern: str
    stages: list
    passed: bool
    reason: str
    energy_fj: float
    vdd_charge_fc: float = math.nan
    vss_charge_fc: float = math.nan


def interpolate(time, values, at):
    if at < time[0] or at > time[-1]:
        raise MeracError(f"sampling point {at:.4e} s lies outside the run")
    return float(np.interp(at, time, values))


def judge(wave, bits, vdd, first_legal, period=PERIOD):
    """Stages with their sampled levels, and the first reason the run fails."""
    stop = wave["time"][-1]
    stages = []
    reason = ""
    legal_from = first_legal
    for index in range(1, len(STAGES) + 1):
        out, out_n = rails(index)
        stage = Stage(index)
        wrong_after = None
        for cycle, bit in enumerate(bits):
            at = sample_time(index, cycle, period)
            if at > stop + 1e-15:
                break
            y = interpolate(wave["time"], wave[out], at)
            y_n = interpolate(wave["time"], wave[out_n], at)
            stage.levels.append((cycle, round(y, 4), round(y_n, 4)))
            if cycle < first_legal:
                wrong_after = cycle
                continue
            one, zero = (y, y_n) if expected(index, bit) else (y_n, y)
            if one < vdd / 2 or zero > vdd / 2:
                wrong_after = cycle
        if not stage.levels:
            raise MeracError(f"stage {index} has no sampling point inside the run")

        # Settling and levels after it
        settle = 0 if wrong_after is None else wrong_after + 1
        if settle >= len(stage.levels):
            stage.settle = math.inf
        else:
            stage.settle = settle
            for cycle, y, y_n in stage.levels[settle:]:
                one, zero = (y, y_n) if expected(index, bits[cycle]) else (y_n, y)
                stage.one_min = min(stage.one_min, one)
                stage.zero_max = max(stage.zero_max, zero)
        stages.append(stage)

        # Each stage has two cycles from the cycle its input turned legal
        if not reason:
            if stage.settle == math.inf:
                reason = f"stage {index} never settles"
            elif stage.settle > legal_from + SETTLE_CYCLES:
                reason = (f"stage {index} settles at cycle {stage.settle}, more than "
                          f"{SETTLE_CYCLES} after its input at cycle {legal_from}")
            elif stage.one_min < vdd - ONE_DROP:
                reason = f"stage {index} 1 rail at {stage.one_min:.3f} V"
            elif stage.zero_max > ZERO_RISE:
                reason = f"stage {index} 0 rail at {stage.zero_max:.3f} V"
        legal_from = stage.settle if stage.settle != math.inf else legal_from
    return stages, reason


def energy_sources(candidate):
    """Every source that feeds the cascade. With the shifter pair the meters on
    VBP and VBN carry charge that PC and the pair's own supply already count."""
    if candidate.bias == "shifter":
        return ("pc", "vdd", "shp")
    return ("pc", "vdd", "vbp", "vbn")


def cycle_energy(wave, period=PERIOD, names=("pc", "vdd", "vbp", "vbn")):
    sources = [(wave[name], wave[name + "_branch"]) for name in names]
    return energy.total(wave["time"], sources, period, ENERGY_CYCLES)


def data_window(wave, period):
    """The run up to the last data cycle, so that the energy window holds whole
    repeats of the data and none of the flush cycles."""
    keep = wave["time"] <= CYCLES * period * (1 + 1e-9)
    return {name: values[keep] for name, values in wave.items()}


def supply_charges(wave, candidate):
    """Charge a cycle taken from VDD (the shifter's supply included) and given to VSS."""
    period = candidate.period
    from_vdd = energy.charge_per_cycle(wave["time"], wave["vdd_branch"], period, ENERGY_CYCLES)
    if candidate.bias == "shifter":
        from_vdd += energy.charge_per_cycle(wave["time"], wave["shp_branch"], period, ENERGY_CYCLES)
    into_vss = -energy.charge_per_cycle(wave["time"], wave["vss_branch"], period, ENERGY_CYCLES)
    return from_vdd, into_vss


def run_case(candidate, corner, start, pattern, folder, extracted_dir=EXTRACTED, troughs=None):
    """troughs: the settled levels of the shifter's lines, when a pool has run them."""
    folder = Path(folder)
    point = spice.corner(corner)
    key = bias_key(candidate, corner, start)
    if key and troughs is None:
        troughs = settled_lines(key, folder)
    spice.run(deck(candidate, corner, start, pattern, extracted_dir, troughs), folder, "cascade")
    wave = energy.read_wrdata(folder / "cascade.dat", vectors(candidate))
    first_legal = RAMP_CYCLES if start == "rest" else 0
    stages, reason = judge(wave, data(pattern), point.vdd, first_legal, candidate.period)
    window = data_window(wave, candidate.period)
    from_vdd, into_vss = supply_charges(window, candidate)
    return Result(candidate.name, corner, start, pattern, stages, not reason, reason,
                  round(cycle_energy(window, candidate.period, energy_sources(candidate)) * 1e15, 2),
                  round(from_vdd * 1e15, 3), round(into_vss * 1e15, 3))


# ---- Static reference --------------------------------------------------------
STATIC_LOAD = 3e-15


def static_deck(corner, pattern, load=STATIC_LOAD, period=PERIOD):
    point = spice.corner(corner)
    bits = data(pattern)
    cells = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    lines = [f"MERAC feasibility static chain {corner} {pattern}"]
    lines += spice.model_lines(point)
    lines += [f".include {cells}", f"vdd vdd 0 {point.vdd}", "vss vss 0 0"]
    lines.append(f"vin s0 0 pwl({swaps(bits, period, point.vdd)})")
    for index in range(1, len(STAGES) + 1):
        lines += [f"x{index} s{index} s{index - 1} vdd vss sg13g2_inv_1",
                  f"c{index} s{index} 0 {load:.3e}"]
    lines += [f".tran {STEP:.3e} {(CYCLES + FLUSH) * period:.6e} 0 {MAX_STEP:.3e}", ".control", "run",
              "wrdata static.dat v(vdd) i(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_static(corner, pattern, folder, load=STATIC_LOAD, period=PERIOD):
    folder = Path(folder)
    spice.run(static_deck(corner, pattern, load, period), folder, "static")
    wave = data_window(energy.read_wrdata(folder / "static.dat", ["vdd", "vdd_branch"]), period)
    joules = energy.per_cycle(wave["time"], wave["vdd"], wave["vdd_branch"], period, ENERGY_CYCLES)
    return round(joules * 1e15, 2)


# ---- Settled bias lines ------------------------------------------------------
def bias_key(candidate, corner, start):
    """The settled run of the shifter pair that a case starts from, or None."""
    if candidate.bias != "shifter" or start == "rest":
        return None
    return (corner, candidate.frequency_mhz, tuple(candidate.sizes["p"]["source"]),
            tuple(candidate.sizes["n"]["source"]))


def settled_lines(key, folder):
    corner, frequency, source_p, source_n = key
    levels = shifter.trough_levels(spice.corner(corner), 1e-6 / frequency, source_p, source_n,
                                   TRACK_LOAD, folder)
    return dict(zip(("vbp_src", "vbn_src"), levels))


def key_folder(key):
    corner, frequency, source_p, source_n = key
    return f"{corner}_{frequency:g}MHz_" + "_".join(f"{w:g}x{l:g}" for w, l in (source_p, source_n))


# ---- Pool --------------------------------------------------------------------
# Cases that start from the same settled shifter pair share one run of it,
# because it takes 60 cycles.
def _settled(arguments):
    key, folder = arguments
    try:
        return settled_lines(key, folder)
    except MeracError as error:
        return str(error)


def _case(arguments):
    candidate, corner, start, pattern, folder, extracted_dir, troughs = arguments
    try:
        if isinstance(troughs, str):
            raise MeracError(f"shifter pair: {troughs}")
        return run_case(candidate, corner, start, pattern, folder, extracted_dir, troughs)
    except MeracError as error:
        return Result(candidate.name, corner, start, pattern, [], False, f"run failed: {error}", math.nan)


def run_cases(cases, out, jobs, extracted_dir=EXTRACTED):
    """Run (candidate, corner, start, pattern) cases, each in its own folder."""
    keys = sorted({key for key in (bias_key(candidate, corner, start)
                                   for candidate, corner, start, _ in cases) if key})
    print(f"feasibility: {len(cases)} runs and {len(keys)} shifter runs on {jobs} workers",
          flush=True)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        levels = dict(zip(keys, pool.map(_settled, [(key, Path(out) / "shifter" / key_folder(key))
                                                    for key in keys])))
        work = [(candidate, corner, start, pattern,
                 Path(out) / candidate.name / f"{corner}_{start}_{pattern}", extracted_dir,
                 levels.get(bias_key(candidate, corner, start)))
                for candidate, corner, start, pattern in cases]
        return list(pool.map(_case, work))


def matrix(candidate, corners=tuple(spice.CORNERS), starts=STARTS, patterns=tuple(PATTERNS)):
    return [(candidate, corner, start, pattern)
            for corner in corners for start in starts for pattern in patterns]


# ---- Candidate study ---------------------------------------------------------
STUDY_RATES_MHZ = (200.0, 150.0, 100.0)
LIGHT_LOAD_FF = 1.0
LIGHT_CORNERS = ("tt", "ss", "ss_cold")
LIGHT_RATES_MHZ = (200.0, 100.0)
JUDGED_LIGHT_STAGES = (1, 2, 3)        # the last stage has no next cell
ENERGY = "energy"
LIGHT = "light"


def variant(candidate, kind, rate, load_ff):
    return replace(candidate, name=f"{candidate.name}@{kind}_{rate:g}MHz", frequency_mhz=rate,
                   load_ff=load_ff, coupling_ff=0.0, misses={}, passed={})


def study_cases(candidate):
    """Every corner, start and pattern at the candidate's own conditions, the
    energy at tt over the rates at the rated load, and the light-load levels."""
    cases = matrix(candidate)
    for rate in STUDY_RATES_MHZ:
        cases.append((variant(candidate, ENERGY, rate, RATED_LOAD_FF), "tt", "legal", "0111"))
    for rate in LIGHT_RATES_MHZ:
        light = variant(candidate, LIGHT, rate, LIGHT_LOAD_FF)
        cases += [(light, corner, "legal", "0111") for corner in LIGHT_CORNERS]
    return cases


def light_levels(result):
    """Worst 1-rail drop and 0-rail level of P and N stages, judged stages only."""
    vdd = spice.corner(result.corner).vdd
    worst = {"p_one_drop": -math.inf, "p_zero": -math.inf, "n_one_drop": -math.inf,
             "n_zero": -math.inf}
    for stage in result.stages:
        if stage.stage not in JUDGED_LIGHT_STAGES:
            continue
        if math.isinf(stage.one_min) or math.isinf(stage.zero_max):
            raise MeracError(f"{case_key(result)}: stage {stage.stage} never settles")
        kind = STAGES[stage.stage - 1]
        worst[f"{kind}_one_drop"] = max(worst[f"{kind}_one_drop"], vdd - stage.one_min)
        worst[f"{kind}_zero"] = max(worst[f"{kind}_zero"], stage.zero_max)
    if any(math.isinf(value) for value in worst.values()):
        raise MeracError(f"{case_key(result)}: no judged stage of each type")
    return worst


def study_report(candidate, results):
    """Figures of one candidate from the results of its study cases."""
    own = [result for result in results if result.candidate == candidate.name]
    failed = [case_key(result) for result in own if not result.passed]
    report = {"candidate": candidate.name, "about": candidate.about,
              "cases": len(own), "passed": len(own) - len(failed), "failed": failed}

    # Energy and supply charge over the rates
    energies = {}
    for rate in STUDY_RATES_MHZ:
        name = f"{candidate.name}@{ENERGY}_{rate:g}MHz"
        matches = [result for result in results if result.candidate == name]
        if len(matches) != 1:
            raise MeracError(f"{name}: {len(matches)} energy runs, expected 1")
        energies[rate] = matches[0]
    report["energy_fj"] = {f"{rate:g}": energies[rate].energy_fj for rate in STUDY_RATES_MHZ}
    report["energy_passed"] = all(result.passed for result in energies.values())
    slow, fast = energies[min(STUDY_RATES_MHZ)], energies[max(STUDY_RATES_MHZ)]
    report["vdd_charge_ratio"] = round(slow.vdd_charge_fc / fast.vdd_charge_fc, 3)
    report["vss_charge_ratio"] = round(slow.vss_charge_fc / fast.vss_charge_fc, 3)
    report["energy_ratio"] = round(slow.energy_fj / fast.energy_fj, 3)

    # Light-load levels, worst over corners and rates
    light = [result for result in results
             if result.candidate.startswith(f"{candidate.name}@{LIGHT}_")]
    if len(light) != len(LIGHT_CORNERS) * len(LIGHT_RATES_MHZ):
        raise MeracError(f"{candidate.name}: {len(light)} light-load runs")
    worst = {}
    for result in light:
        if not result.passed:
            worst = None
            report["light_failed"] = case_key(result) + ": " + result.reason
            break
        for name, value in light_levels(result).items():
            worst[name] = max(worst.get(name, -math.inf), value)
    report["light_levels_v"] = worst and {name: round(value, 4) for name, value in worst.items()}
    return report


def study_line(report):
    energy_text = "/".join(f"{value:g}" for value in report["energy_fj"].values())
    light = report["light_levels_v"]
    light_text = (f"light P {light['p_one_drop']:.3f}/{light['p_zero']:.3f} "
                  f"N {light['n_one_drop']:.3f}/{light['n_zero']:.3f} V" if light
                  else f"light FAIL {report['light_failed']}")
    return (f"{report['candidate']}: {report['passed']} of {report['cases']} cases, "
            f"{energy_text} fJ at {'/'.join(f'{rate:g}' for rate in STUDY_RATES_MHZ)} MHz, "
            f"VDD charge {report['vdd_charge_ratio']:g}, VSS charge {report['vss_charge_ratio']:g}, "
            f"energy {report['energy_ratio']:g} (100 over 200 MHz), {light_text}")


# ---- Report ------------------------------------------------------------------
def case_key(result):
    return f"{result.candidate}/{result.corner}/{result.start}/{result.pattern}"


def table(result):
    lines = [f"{case_key(result)}: {'pass' if result.passed else 'FAIL ' + result.reason}"
             f", {result.energy_fj} fJ per cycle, {result.vdd_charge_fc} fC from VDD, "
             f"{result.vss_charge_fc} fC into VSS"]
    for stage in result.stages:
        settle = "never" if stage.settle == math.inf else f"cycle {stage.settle}"
        levels = " ".join(f"{y:.2f}/{y_n:.2f}" for _, y, y_n in stage.levels)
        lines.append(f"  stage {stage.stage} ({STAGES[stage.stage - 1].upper()}) right from "
                     f"{settle}: {levels}")
    return "\n".join(lines)


def summary(result):
    def level(value):
        return None if math.isinf(value) else round(value, 4)
    return {"case": case_key(result), "passed": result.passed, "reason": result.reason,
            "energy_fj": result.energy_fj,
            "vdd_charge_fc": result.vdd_charge_fc, "vss_charge_fc": result.vss_charge_fc,
            "settle": [None if math.isinf(stage.settle) else stage.settle for stage in result.stages],
            "one_min": [level(stage.one_min) for stage in result.stages],
            "zero_max": [level(stage.zero_max) for stage in result.stages]}


# ---- Listed misses -----------------------------------------------------------
PENDING_PREFIX = "feasibility:"


def pending_cases(path):
    """Case keys that signoff/pending lists as feasibility misses."""
    path = Path(path)
    if not path.is_file():
        raise MeracError(f"pending list not found: {path}")
    keys = set()
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split(None, 1)
        if not fields or not fields[0].startswith(PENDING_PREFIX):
            continue
        key = fields[0][len(PENDING_PREFIX):]
        if key.count("/") != 3 or len(fields) < 2:
            raise MeracError(f"{path}:{number}: a feasibility row is CANDIDATE/CORNER/START/PATTERN "
                             f"and a reason: {line.strip()!r}")
        keys.add(key)
    return keys


def compare(results, listed, names=None):
    """Problems with the listed misses; an empty list means the run stands.
    With names, only the misses of those candidates are judged."""
    if names is not None:
        listed = {key for key in listed if key.split("/")[0] in names}
    problems = []
    failed = {case_key(result): result for result in results if not result.passed}
    ran = {case_key(result) for result in results}
    for key in sorted(set(failed) - listed):
        problems.append(f"{key} fails and is not listed: {failed[key].reason}")
    for key in sorted((listed & ran) - set(failed)):
        problems.append(f"{key} is listed as a miss but passes: drop its row")
    for key in sorted(listed - ran):
        problems.append(f"{key} is listed as a miss but was not run")
    return problems


def check_cases(probes):
    """The extracted cells over every case at the rated load at both ends of
    the rate window and with coupled rails, at the slow corners with margins of
    rate and load, and each probe's recorded misses and the former misses that
    now pass. A probe marked matrix runs every corner, start and pattern
    instead."""
    cases = []
    for frequency in RATE_WINDOW_MHZ:
        cases += matrix(gates.decided(RATED_LOAD_FF, frequency, extracted=True))
    cases += matrix(gates.decided(COUPLED_FF[0], coupling_ff=COUPLED_FF[1], extracted=True),
                    corners=tuple(spice.CORNERS))
    cases += matrix(gates.decided(RATED_LOAD_FF, MARGIN_MHZ, extracted=True), corners=SLOW_CORNERS)
    cases += matrix(gates.decided(MARGIN_LOAD_FF, extracted=True), corners=SLOW_CORNERS)
    for probe in probes:
        clash = sorted(set(probe.misses) & set(probe.passed))
        if clash:
            raise MeracError(f"{probe.name}: {', '.join(clash)} is both a miss and passed")
        keys = list(probe.misses) + list(probe.passed)
        for key in keys:
            parts = key.split("/")
            if len(parts) != 3:
                raise MeracError(f"{probe.name}: miss '{key}' is not CORNER/START/PATTERN")
        if probe.matrix:
            cases += matrix(probe)
        else:
            cases += [(probe, *key.split("/")) for key in keys]
    return cases


# ---- Command -----------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="merac.studies.feasibility")
    parser.add_argument("candidates", nargs="*", help="candidate TOML files")
    parser.add_argument("--decided", action="store_true", help="the topology and sizes of the cells")
    parser.add_argument("--released", action="store_true",
                        help="the energy-recovering gate of the size table with the shifter pair")
    parser.add_argument("--check", metavar="PENDING",
                        help="run the cells' cases and the candidates' listed misses, and compare "
                             "with this pending list")
    parser.add_argument("--given-only", action="store_true",
                        help="with --check, judge the listed misses of the candidates given only")
    parser.add_argument("--corners", default=",".join(spice.CORNERS))
    parser.add_argument("--starts", default=",".join(STARTS))
    parser.add_argument("--patterns", default=",".join(PATTERNS))
    parser.add_argument("--load", type=float, help="load on every rail (fF), for every candidate")
    parser.add_argument("--frequency", type=float, help="PC frequency (MHz), for every candidate")
    parser.add_argument("--shift", type=float,
                        help="VBP above PC and VBN below PC (V), for every candidate")
    parser.add_argument("--extracted", default=EXTRACTED,
                        help="folder of the extracted cells (signoff extract)")
    parser.add_argument("--cells", action="store_true", help="the drawn cells, extracted")
    parser.add_argument("--out", default="build/feasibility")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--static", action="store_true", help="also run the static chain at tt")
    parser.add_argument("--study", action="store_true",
                        help="every case of each candidate, its energy at tt over the rates and its "
                             "light-load levels, with the static chain at the rated load")
    args = parser.parse_args(argv)
    try:
        candidates = [gates.load(path) for path in args.candidates]
        if args.check:
            cases = check_cases(candidates)
        elif args.study:
            if args.decided:
                candidates.append(gates.decided())
            if args.cells:
                candidates.append(gates.decided(RATED_LOAD_FF, extracted=True))
            if args.released:
                candidates.append(gates.released())
            if not candidates:
                raise MeracError("no candidate given (files, --decided or --released)")
            cases = [case for candidate in candidates for case in study_cases(candidate)]
        else:
            if args.decided:
                candidates.append(gates.decided())
            if args.released:
                candidates.append(gates.released())
            if args.cells:
                candidates.append(gates.decided(extracted=True))
            if not candidates:
                raise MeracError("no candidate given (files, --decided or --released)")
            for index, candidate in enumerate(candidates):
                if args.load is not None:
                    candidate.load_ff = args.load
                if args.frequency is not None:
                    candidate.frequency_mhz = args.frequency
                    candidate.name += f"_{args.frequency:g}MHz"
                if args.shift is not None:
                    candidates[index] = replace(candidate, name=f"{candidate.name}_shift{args.shift:+g}",
                                                shift_p=args.shift, shift_n=args.shift)
            cases = [case for candidate in candidates
                     for case in matrix(candidate, args.corners.split(","), args.starts.split(","),
                                        args.patterns.split(","))]
        results = run_cases(cases, args.out, args.jobs, args.extracted)
        for result in results:
            print(table(result))
        report = {"results": [summary(result) for result in results]}
        if args.study:
            report["study"] = [study_report(candidate, results) for candidate in candidates]
            for line in report["study"]:
                print("study: " + study_line(line))
            report["static_fj"] = {
                f"{rate:g}": run_static("tt", "0111", Path(args.out) / "static" / f"{rate:g}MHz",
                                        RATED_LOAD_FF * 1e-15, 1e-6 / rate)
                for rate in STUDY_RATES_MHZ}
            print(f"study: static chain of four sg13g2_inv_1 at tt, {RATED_LOAD_FF:g} fF: "
                  f"{report['static_fj']} fJ per cycle")
        if args.static:
            report["static_fj"] = {pattern: run_static("tt", pattern, Path(args.out) / "static" / pattern)
                                   for pattern in args.patterns.split(",")}
            print(f"static chain of four sg13g2_inv_1 at tt: {report['static_fj']} fJ per cycle")
        Path(args.out).mkdir(parents=True, exist_ok=True)
        (Path(args.out) / "report.json").write_text(json.dumps(report, indent=1) + "\n")

        passed = sum(result.passed for result in results)
        print(f"feasibility: {passed} of {len(results)} cases passed")
        if args.check:
            names = {case[0].name for case in cases} if args.given_only else None
            problems = compare(results, pending_cases(args.check), names)
            for problem in problems:
                print(f"feasibility: error: {problem}")
            print(f"feasibility: {len(results) - passed} listed misses" if not problems
                  else f"feasibility: {len(problems)} problems with the listed misses")
            return 1 if problems else 0
    except MeracError as error:
        print(f"merac.studies.feasibility: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
