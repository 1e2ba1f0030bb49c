# ------------------------------------------------------------------------------
# test_current_source.py : source-current bench against the square law
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from merac import spice
from merac.cells import sizes
from merac.tech import MeracError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "current_source" / "scal_inv_n.sp"
TOLERANCE = 0.35
VDD = 1.2


def bias():
    match = re.search(r"^\.param\s+vbias\s*=\s*(\S+)", BENCH.read_text(), re.M)
    assert match, f"{BENCH} states no vbias"
    return float(match[1])


def schematic():
    """The CDL with devices as instances of the kit's model subcircuits."""
    text = (ROOT / "cells" / "scal_inv_n.cdl").read_text()
    return re.sub(r"^M", "XM", text, flags=re.M)


def bench_current(folder):
    body = BENCH.read_text().split("\n", 1)[1]
    deck = "\n".join([f"{BENCH.name} on the schematic", ".lib cornerMOSlv.lib mos_tt", ".temp 25",
                      f".param vdd = {VDD}", schematic(), body])
    log = spice.run(deck, folder, "bench") / "bench.log"
    return spice.figures(log.read_text())["source_current_ua"] * 1e-6


def device_currents(folder, gates):
    """Drain current of the source device alone at VDS = VDD for each gate voltage."""
    w, l = sizes.SCAL["scal_inv_n"]["source"]
    lines = ["lone source device", ".lib cornerMOSlv.lib mos_tt", ".temp 25", f"vd d 0 {VDD}",
             "vg g 0 0", f"xn d g 0 0 sg13_lv_nmos w={w}u l={l}u", ".control"]
    for index, gate in enumerate(gates):
        lines += [f"alter vg {gate}", "op", f"let current_{index} = -i(vd)", f"print current_{index}"]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder, "device") / "device.log"
    found = spice.figures(log.read_text())
    return [found[f"current_{index}"] for index in range(len(gates))]


# ---- Hand calculation --------------------------------------------------------
def square_law(points, gate):
    """I = k/2 (Vgs - Vt)^2 through two (Vgs, I) points, at a third Vgs."""
    (gate_1, current_1), (gate_2, current_2) = points
    slope = (math.sqrt(current_2) - math.sqrt(current_1)) / (gate_2 - gate_1)
    threshold = gate_1 - math.sqrt(current_1) / slope
    return (slope * (gate - threshold)) ** 2, threshold


def test_square_law_recovers_its_own_curve():
    k, vt = 4e-4, 0.45
    points = [(gate, k / 2 * (gate - vt) ** 2) for gate in (0.6, 0.8)]
    current, threshold = square_law(points, 0.7)
    assert threshold == pytest.approx(vt)
    assert current == pytest.approx(k / 2 * 0.25 ** 2)


def test_bench_against_the_square_law(tmp_path):
    gates = (bias() - 0.1, bias() + 0.1)
    points = list(zip(gates, device_currents(tmp_path / "device", gates)))
    expected, threshold = square_law(points, bias())
    measured = bench_current(tmp_path / "bench")
    assert 0.2 < threshold < bias()
    assert abs(measured / expected - 1) <= TOLERANCE, \
        f"bench {measured * 1e6:.2f} uA, square law {expected * 1e6:.2f} uA (Vt {threshold:.3f} V)"


# ---- Printed figures ---------------------------------------------------------
def test_figures_read():
    assert spice.figures("source_current_ua = 8.13\nnoise line\n") == {"source_current_ua": 8.13}


def test_garbled_figure():
    with pytest.raises(MeracError, match="is not a number"):
        spice.figures("source_current_ua = 8.1.3\n")


# ---- Runs --------------------------------------------------------------------
def test_run_is_single_threaded(tmp_path):
    spice.run("one resistor\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n", tmp_path)
    assert (tmp_path / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")


def test_failed_run_stops(tmp_path):
    with pytest.raises(MeracError, match="ngspice"):
        spice.run("broken deck\nx1 a b no_such_subcircuit\n.op\n.end\n", tmp_path)
