# ------------------------------------------------------------------------------
# test_current_source.py : source-current bench against the square law
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import pytest

from merac import energy, spice
from merac.cells import sizes
from merac.studies import shifter, source
from merac.studies.feasibility import PERIOD
from merac.tech import MeracError
from conftest import ramp

ROOT = Path(__file__).resolve().parents[1]
TOLERANCE = 0.10
VDD = 1.2


def schematic():
    """The CDL with devices as instances of the kit's model subcircuits."""
    text = (ROOT / "cells" / "scal_inv_n.cdl").read_text()
    return re.sub(r"^M", "XM", text, flags=re.M)


def bench_figures(folder):
    """Bench figures on the schematic, with the tail voltage at the judged peak."""
    body = source.deck().split("\n", 1)[1]
    body = body.replace("wrdata source.dat v(vbp) v(vbn) i(vss)",
                        "wrdata source.dat v(vbp) v(vbn) i(vss) v(xdut.xn)")
    deck = "\n".join(["source bench on the schematic", ".lib cornerMOSlv.lib mos_tt",
                      shifter.CAP_LIB, ".temp 25", f".param vdd = {VDD}", schematic(), body])
    spice.run(deck, folder, "bench")
    wave = energy.read_wrdata(folder / source.DATA, source.VECTORS + ["tail"])
    figures = source.figures(wave)
    figures["tail_v"] = float(np.interp(source.peaks()[-1], wave["time"], wave["tail"]))
    return figures


def device_currents(folder, gates, drain):
    """Drain current of the source device alone at one drain voltage for each gate voltage."""
    w, l = sizes.SCAL["scal_inv_n"]["source"]
    lines = ["lone source device", ".lib cornerMOSlv.lib mos_tt", ".temp 25", f"vd d 0 {drain}",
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
    # The lone device is taken at the drain voltage that the tail holds in the
    # bench, because the switch and function device above it take part of VDD.
    figures = bench_figures(tmp_path / "bench")
    bias, tail = figures["source_bias_v"], figures["tail_v"]
    gates = (bias - 0.1, bias + 0.1)
    points = list(zip(gates, device_currents(tmp_path / "device", gates, tail)))
    expected, threshold = square_law(points, bias)
    measured = figures["source_current_ua"] * 1e-6
    assert 0.2 < threshold < bias < 0.9 and 0.05 < tail < VDD
    assert abs(measured / expected - 1) <= TOLERANCE, \
        f"bench {measured * 1e6:.2f} uA, square law {expected * 1e6:.2f} uA (Vt {threshold:.3f} V)"


# ---- Deck --------------------------------------------------------------------
def test_deck_is_generated():
    assert (ROOT / source.DECK).read_text() == source.deck()


def test_shifter_copies_the_sources_of_the_cells():
    lines = source.deck().splitlines()
    w, l = sizes.SCAL["scal_inv_n"]["source"]
    assert f"xrn1 cn cn shn shn sg13_lv_nmos w={w:.3f}u l={l:.3f}u" in lines
    assert "bshp shp_src 0 v = v(vdd)" in lines
    assert "xdut a vss y y_n pc vbp vbn vdd vss scal_inv_n" in lines


def test_judged_peaks_follow_the_lead():
    peaks = source.peaks()
    assert len(peaks) == source.CYCLES
    assert peaks[0] == pytest.approx(shifter.LEAD + PERIOD / 2)
    assert np.allclose(np.diff(peaks), PERIOD)


# ---- Figures -----------------------------------------------------------------
def wave(currents=None, vbn_step=0.0, stop=None):
    """Steady lines, and the VSS current stepping to each (time, uA) of currents."""
    stop = stop if stop is not None else source.peaks()[-1] + PERIOD / 2
    time = np.linspace(0, stop, 4001)
    current = np.full(time.size, 4.0e-6)
    for at, value in currents or []:
        current[time >= at] = value * 1e-6
    peaks = source.peaks()
    move = ramp(time, peaks[0] - PERIOD / 2, peaks[-1], PERIOD, "VBN", vbn_step)
    return {"time": time, "vbp": np.full(time.size, 0.44), "vbn": 0.55 + move,
            "vss_branch": current}


def test_current_at_the_last_peak():
    figures = source.figures(wave())
    assert figures == pytest.approx({"source_current_ua": 4.0, "source_bias_v": 0.55})


@pytest.mark.parametrize("order", [(3.0, 5.0), (5.0, 3.0)])
def test_last_peak_is_read_in_both_orders(order):
    peaks = source.peaks()
    changes = [(peaks[-2] - PERIOD / 4, order[0]), (peaks[-1] - PERIOD / 4, order[1])]
    assert source.figures(wave(changes))["source_current_ua"] == pytest.approx(order[1])


@pytest.mark.parametrize("step, refused", [(shifter.DRIFT - 0.001, False),
                                           (shifter.DRIFT + 0.001, True)])
def test_bias_lines_must_have_settled(step, refused):
    if refused:
        with pytest.raises(MeracError, match="VBN moves 11.0 mV"):
            source.figures(wave(vbn_step=step))
    else:
        source.figures(wave(vbn_step=step))


def test_run_too_short():
    with pytest.raises(MeracError, match="after the run ends"):
        source.figures(wave(stop=source.peaks()[-1] - PERIOD / 8))


def test_post_prints_both_figures(tmp_path, monkeypatch, capsys):
    full = wave()
    rows = np.column_stack([column for name in source.VECTORS for column in (full["time"], full[name])])
    np.savetxt(tmp_path / source.DATA, rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert source.main(["post"]) == 0
    assert capsys.readouterr().out.splitlines() == ["source_current_ua = 4", "source_bias_v = 0.55"]


@pytest.mark.parametrize("text, message", [(None, "not found"),
                                           ("0 0.4 0 0.5 0 x\n", "not a row of numbers")])
def test_post_refuses_bad_data(tmp_path, monkeypatch, capsys, text, message):
    if text is not None:
        (tmp_path / source.DATA).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert source.main(["post"]) == 2
    assert message in capsys.readouterr().err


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
