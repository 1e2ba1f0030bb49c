# ------------------------------------------------------------------------------
# shifter.py : schematic VBP and VBN shifter pair of the benches
# ------------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from merac import spice
from merac.cells import sizes
from merac.tech import MeracError

CAP_LIB = ".lib cornerCAP.lib cap_typ"
SUPPLIES = ("shp", "shn")
SETTLE_CYCLES = 60


# ---- Netlist -----------------------------------------------------------------
def lines(source_p, source_n, vdd, track_load, table=sizes.SHIFTER, suffix="", pc="pc"):
    """The shifter pair on its own supplies, driving vbp_src and vbn_src. Each
    line rests at the level of a diode-connected copy of its gates' source.
    vdd is a voltage, or a node whose voltage the pair's supply follows. suffix
    is added to every node and element name, so that copies can share a deck."""
    def name(base):
        return f"{base}{suffix}"

    limiter_p, limiter_n = table["limiter_p"], table["limiter_n"]
    resistor_w, resistor_l = table["resistor"]
    cap_w, cap_l = table["coupling"]
    shp, shn = name("shp"), name("shn")
    if isinstance(vdd, str):
        out = [f"{name('bshp')} {name('shp_src')} 0 v = v({vdd})",
               f"{name('vshp')} {shp} {name('shp_src')} 0"]
    else:
        out = [f"{name('vshp')} {shp} 0 {vdd}"]
    out.append(f"{name('vshn')} {shn} 0 0")
    sides = (
        ("p", "cp", "vbp_src", "sg13_lv_pmos", source_p, shp, "sg13_lv_nmos", limiter_p,
         table["limiter_p_count"], shn),
        ("n", "cn", "vbn_src", "sg13_lv_nmos", source_n, shn, "sg13_lv_pmos", limiter_n,
         table["limiter_n_count"], shp),
    )
    for side, reference, line, model, source, rail, limiter_model, limiter, count, other_rail \
            in sides:
        w, l = source
        limiter_w, limiter_l = limiter
        reference, line = name(reference), name(line)

        # Reference and its limiter stack
        out.append(f"{name(f'xr{side}1')} {reference} {reference} {rail} {rail} {model} "
                   f"w={w:.3f}u l={l:.3f}u")
        previous = reference
        for index in range(count):
            node = other_rail if index == count - 1 else name(f"l{side}{index}")
            out.append(f"{name(f'xl{side}{index}')} {previous} {rail} {node} {other_rail} "
                       f"{limiter_model} w={limiter_w:.3f}u l={limiter_l:.3f}u")
            previous = node

        # Two transmission gates to the line
        previous = reference
        for index in range(2):
            node = line if index == 1 else name(f"r{side}{index}")
            out += [f"{name(f'xt{side}p{index}')} {previous} {shn} {node} {shp} sg13_lv_pmos "
                    f"w={resistor_w:.3f}u l={resistor_l:.3f}u",
                    f"{name(f'xt{side}n{index}')} {previous} {shp} {node} {shn} sg13_lv_nmos "
                    f"w={resistor_w:.3f}u l={resistor_l:.3f}u"]
            previous = node

        # Swing and track
        out += [f"{name(f'xc{side}')} {pc} {line} cap_cmim w={cap_w:.3f}u l={cap_l:.3f}u",
                f"{name(f'c{side}track')} {line} 0 {track_load:.4e}"]
    return out


# ---- Settling in the sign-off benches ----------------------------------------
# A bench starts from the DC operating point at a PC trough, where each line
# sits at its reference instead of below it, so it runs LEAD before it judges
# and refuses a run whose lines still move by more than DRIFT. The move is that
# of a straight line fitted through the line's samples, because a settled line
# still carries a ripple of some 30 mV that follows the data of the gates
# coupled into it.
LEAD = 300e-9
DRIFT = 0.010


def cell_sources(p_cell="scal_inv_p", n_cell="scal_inv_n"):
    """(W, L) of the sources that VBP and VBN drive in a bench."""
    return sizes.SCAL[p_cell]["source"], sizes.SCAL[n_cell]["source"]


def lead_cycles(period):
    return math.ceil(LEAD / period - 1e-9)


def sample_times(start, stop, period):
    """PC troughs (VBP) and peaks (VBN) from start to stop. PC has its troughs
    at whole periods."""
    first = math.ceil(start / period - 1e-6)
    troughs = np.arange(first, math.floor(stop / period + 1e-6) + 1) * period
    peaks = np.arange(first, math.floor(stop / period - 0.5 + 1e-6) + 1) * period + period / 2
    peaks = peaks[peaks >= start * (1 - 1e-9)]
    if troughs.size < 2 or peaks.size < 2:
        raise MeracError(f"fewer than two PC troughs and peaks from {start:.6g} s to {stop:.6g} s")
    return {"VBP": troughs, "VBN": peaks}


def drift(time, vbp, vbn, start, stop, period):
    """Change of VBP over the PC troughs and of VBN over the PC peaks from
    start to stop, read off a straight line fitted through the samples."""
    if stop > time[-1] * (1 + 1e-9):
        raise MeracError(f"the bias lines are judged up to {stop:.6g} s, after the run ends")
    found = {}
    for line, wave in (("VBP", vbp), ("VBN", vbn)):
        points = sample_times(start, stop, period)[line]
        slope = np.polyfit(points, np.interp(points, time, wave), 1)[0]
        found[line] = float(abs(slope) * (points[-1] - points[0]))
    return found


def require_settled(time, vbp, vbn, start, stop, period, label=""):
    for line, change in drift(time, vbp, vbn, start, stop, period).items():
        if change > DRIFT:
            raise MeracError(f"{label}{line} moves {change * 1e3:.1f} mV over the judged cycles, "
                             f"more than {DRIFT * 1e3:g} mV: the bias lines have not settled")


# ---- Runs of the pair alone --------------------------------------------------
MEASURES = ("vbp_trough", "vbn_trough", "vbp_peak", "vbn_peak", "cp", "cn", "supply")


def head(title, point, source_p, source_n, vdd, track_load, gates=2):
    """Models, the pair and the source gates that its lines drive in the benches."""
    deck = [f"MERAC shifter pair {title} at {point.name}"]
    deck += spice.model_lines(point) + [CAP_LIB]
    deck += lines(source_p, source_n, vdd, track_load)
    for index in range(gates):
        deck += [f"xgp{index} shp vbp_src shp shp sg13_lv_pmos w={source_p[0]:.3f}u l={source_p[1]:.3f}u",
                 f"xgn{index} shn vbn_src shn shn sg13_lv_nmos w={source_n[0]:.3f}u l={source_n[1]:.3f}u"]
    return deck


def measured(deck, folder, name, names):
    """Run a deck and read the figures that its measures print."""
    spice.run("\n".join(deck) + "\n", folder, name)
    log = Path(folder) / f"{name}.log"
    text = log.read_text()
    values = {}
    for figure in names:
        match = re.search(rf"^{figure}\s*=\s*(\S+)", text, re.MULTILINE)
        try:
            values[figure] = float(match[1]) if match else None
        except ValueError:
            values[figure] = None
        if values[figure] is None:
            raise MeracError(f"no {figure} in {log}")
    return values


def settled(point, period, source_p, source_n, track_load, folder):
    """Line levels at a PC trough and peak once the pair has settled, and its
    references."""
    deck = head("settled", point, source_p, source_n, point.vdd, track_load)
    deck.append(f"vpc pc 0 sin({point.vdd / 2} {point.vdd / 2} {1 / period:.6e} 0 0 -90)")
    trough, peak = (SETTLE_CYCLES - 1) * period, (SETTLE_CYCLES - 0.5) * period
    deck += [f".tran {period / 200:.3e} {SETTLE_CYCLES * period:.6e} 0 {period / 50:.3e}",
             ".control", "run",
             f"meas tran vbp_trough find v(vbp_src) at={trough:.6e}",
             f"meas tran vbn_trough find v(vbn_src) at={trough:.6e}",
             f"meas tran vbp_peak find v(vbp_src) at={peak:.6e}",
             f"meas tran vbn_peak find v(vbn_src) at={peak:.6e}",
             f"meas tran cp find v(cp) at={trough:.6e}",
             f"meas tran cn find v(cn) at={trough:.6e}",
             f"meas tran supply avg i(vshp) from={trough - period:.6e} to={trough:.6e}",
             ".endc", ".end"]
    return measured(deck, folder, "shifter", MEASURES)


def from_rest(point, period, source_p, source_n, track_load, folder, cycles=20, ramp_cycles=2):
    """Highest VBP and lowest VBN from rest, every node at 0 V and the supply and
    PC ramped over two cycles."""
    ramp = f"min(1, time / {ramp_cycles * period:.6e})"
    deck = head("from rest", point, source_p, source_n, "vdd", track_load)
    deck += [f"bvdd vdd 0 v = {point.vdd} * {ramp}",
             f"bpc pc 0 v = {point.vdd} * {ramp} * 0.5 * (1 - cos(2 * pi * time / {period:.6e}))",
             f".tran {period / 200:.3e} {cycles * period:.6e} 0 {period / 50:.3e} uic",
             ".control", "run",
             "meas tran vbp_most max v(vbp_src)",
             "meas tran vbn_least min v(vbn_src)",
             ".endc", ".end"]
    return measured(deck, folder, "rest", ("vbp_most", "vbn_least"))


def trough_levels(point, period, source_p, source_n, track_load, folder):
    """VBP and VBN at a PC trough once settled, so that a bench can start there."""
    levels = settled(point, period, source_p, source_n, track_load, folder)
    return levels["vbp_trough"], levels["vbn_trough"]


# ---- Command -----------------------------------------------------------------
def main(argv=None):
    from merac.studies.feasibility import TRACK_LOAD
    parser = argparse.ArgumentParser(prog="merac.studies.shifter")
    parser.add_argument("--frequency", type=float, default=200.0, help="PC frequency (MHz)")
    parser.add_argument("--out", default="build/shifter")
    args = parser.parse_args(argv)
    source = sizes.RELEASED["source"]
    period = 1e-6 / args.frequency
    try:
        print(f"{'corner':8s} {'VBP trough':>10s} {'VBP below ref':>13s} {'VBN peak':>9s} "
              f"{'VBN above ref':>13s} {'VBP peak':>9s} {'VBN trough':>10s} {'supply uA':>9s} "
              f"{'VBP most':>9s} {'VBN least':>9s}")
        for name, point in spice.CORNERS.items():
            folder = Path(args.out) / name
            levels = settled(point, period, source, source, TRACK_LOAD, folder)
            rest = from_rest(point, period, source, source, TRACK_LOAD, folder)
            print(f"{name:8s} {levels['vbp_trough']:10.3f} {levels['cp'] - levels['vbp_trough']:13.3f} "
                  f"{levels['vbn_peak']:9.3f} {levels['vbn_peak'] - levels['cn']:13.3f} "
                  f"{levels['vbp_peak']:9.3f} {levels['vbn_trough']:10.3f} "
                  f"{-levels['supply'] * 1e6:9.3f} {rest['vbp_most']:9.3f} {rest['vbn_least']:9.3f}")
    except MeracError as error:
        print(f"merac.studies.shifter: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
