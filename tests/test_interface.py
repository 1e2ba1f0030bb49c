# ------------------------------------------------------------------------------
# test_interface.py : figures of the interface cell benches
# ------------------------------------------------------------------------------
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from merac.studies import interface, shifter
from merac.studies.interface import LATCH_BITS, PERIOD, peak
from merac.tech import MeracError
from conftest import ramp

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "interface"
VDD = 1.2
RAMP = 40e-12


def limit(row):
    config = tomllib.loads((ROOT / "signoff" / "merac.toml").read_text())
    for spec in config.get("spec", []):
        if spec["name"] == row:
            return spec["max"]
    pytest.fail(f"spec row {row} is not in signoff/merac.toml")


def sample(breaks, time):
    """A piecewise-linear wave through (time, value) breakpoints."""
    times, values = zip(*breaks)
    return np.interp(time, times, values)


def grid(stop, extra=()):
    return np.unique(np.concatenate((np.arange(0, stop, 10e-12), [stop], extra)))


def lines(time):
    """VDD and steady bias lines."""
    return {"vdd": np.full(time.size, VDD), "vbp": np.full(time.size, 0.44),
            "vbn": np.full(time.size, 0.55)}


# ---- Skew --------------------------------------------------------------------
def skew_wave(delays):
    """Y and Y_N with their 50% crossings at (Y, Y_N) delays after each change."""
    changes = interface.skew_changes()
    y = [(0.0, VDD * (1 - changes[0][1]))]
    y_n = [(0.0, VDD * changes[0][1])]
    for (at, bit), (delay, delay_n) in zip(changes, delays):
        y += [(at + delay - RAMP / 2, VDD * (1 - bit)), (at + delay + RAMP / 2, VDD * bit)]
        y_n += [(at + delay_n - RAMP / 2, VDD * bit), (at + delay_n + RAMP / 2, VDD * (1 - bit))]
    stop = interface.START + interface.SKEW_CYCLES * PERIOD
    points = [t for t, _ in y + y_n]
    time = grid(stop, points)
    return {"time": time, **lines(time), "a": np.zeros(time.size),
            "y": sample(y + [(stop, y[-1][1])], time), "y_n": sample(y_n + [(stop, y_n[-1][1])], time)}


def test_skew_of_matched_rails():
    delays = [(70e-12, 70e-12)] * len(interface.SKEW_BITS)
    assert interface.skew_figures(skew_wave(delays))["in_skew_ps"] == pytest.approx(0, abs=1e-6)


def test_skew_just_past_its_limit():
    past = limit("in_cmos2dr_skew") + 0.5
    delays = [(70e-12, 70e-12)] * len(interface.SKEW_BITS)
    delays[2] = (70e-12 + past * 1e-12, 70e-12)
    assert interface.skew_figures(skew_wave(delays))["in_skew_ps"] == pytest.approx(past, abs=1e-3)


@pytest.mark.parametrize("order", [(10.0, -20.0), (-20.0, 10.0)])
def test_skew_takes_the_worst_edge_in_both_orders(order):
    delays = [(70e-12, 70e-12)] * len(interface.SKEW_BITS)
    delays[1] = (70e-12 + order[0] * 1e-12, 70e-12)
    delays[2] = (70e-12 + order[1] * 1e-12, 70e-12)
    assert interface.skew_figures(skew_wave(delays))["in_skew_ps"] == pytest.approx(20.0, abs=1e-3)


def test_skew_needs_both_rails_to_switch():
    delays = [(70e-12, 70e-12)] * len(interface.SKEW_BITS)
    wave = skew_wave(delays)
    wave["y_n"] = np.full(wave["time"].size, VDD)
    with pytest.raises(MeracError, match="does not cross"):
        interface.skew_figures(wave)


# ---- Change times ------------------------------------------------------------
def timing_wave(changes=None):
    """Ideal scal_inv_p rails at every PC peak, with cycle: (Y, Y_N) changes."""
    changes = changes or {}
    moves, _ = interface.timing_changes()
    stop = interface.START + (interface.LEAD_CYCLES + len(moves) + 1) * PERIOD
    time = np.arange(0, stop + PERIOD / 8, PERIOD / 4)
    data = np.zeros(time.size)
    for at, value in moves:
        data[time > at] = value
    p = np.zeros(time.size)
    for cycle in range(interface.LEAD_CYCLES, interface.LEAD_CYCLES + len(moves) + 1):
        at = np.isclose(time, peak(cycle), rtol=0, atol=PERIOD / 100)
        before = 0 if cycle == interface.LEAD_CYCLES else moves[cycle - interface.LEAD_CYCLES - 1][1]
        p[at] = VDD * (1 - before)
    p_n = VDD - p
    for cycle, (level, level_n) in changes.items():
        at = np.isclose(time, peak(cycle), rtol=0, atol=PERIOD / 100)
        p[at], p_n[at] = level, level_n
    return {"time": time, **lines(time), "pc": np.zeros(time.size),
            "a": data * VDD, "y": data * VDD, "y_n": (1 - data) * VDD, "p": p, "p_n": p_n}


def expected_p(cycle):
    """scal_inv_p output at the peak of a cycle of the change-time bench."""
    return next(sample[2] for sample in interface.timing_samples(timing_wave()) if sample[0] == cycle)


def right(cycle, one, zero):
    return (one, zero) if expected_p(cycle) else (zero, one)


def test_timing_of_an_ideal_run():
    figures = interface.timing_figures(timing_wave())
    assert figures == pytest.approx({"in_wrong_samples": 0, "in_p_one_drop_v": 0.0,
                                     "in_p_zero_v": 0.0}, abs=1e-9)


def test_timing_samples_show_the_old_value_then_the_new():
    samples = interface.timing_samples(timing_wave())
    moves, phases = interface.timing_changes()
    assert len(phases) == 2 * interface.PHASE_STEPS
    assert phases[0] == 0.25 and phases[interface.PHASE_STEPS - 1] == 0.75
    for index, (at, value) in enumerate(moves):
        cycle, phase, old = samples[index][:3]
        assert peak(cycle) - PERIOD / 4 <= at <= peak(cycle) + PERIOD / 4
        assert old != 1 - value and samples[index + 1][2] == 1 - value


@pytest.mark.parametrize("row, rails, figure", [
    ("in_cmos2dr_p_one_level", lambda past: (VDD - past, 0.0), "in_p_one_drop_v"),
    ("in_cmos2dr_p_zero_level", lambda past: (VDD, past), "in_p_zero_v"),
])
def test_timing_levels_just_past_their_limits(row, rails, figure):
    past = limit(row) + 0.001
    figures = interface.timing_figures(timing_wave({7: right(7, *rails(past))}))
    assert figures[figure] == pytest.approx(past)
    assert figures["in_wrong_samples"] == 0


@pytest.mark.parametrize("order", [(1.15, 1.05), (1.05, 1.15)])
def test_timing_takes_the_worst_in_both_orders(order):
    changes = {cycle: right(cycle, level, 0.0) for cycle, level in zip((5, 12), order)}
    assert interface.timing_figures(timing_wave(changes))["in_p_one_drop_v"] == pytest.approx(VDD - 1.05)


@pytest.mark.parametrize("order", [(0.02, 0.07), (0.07, 0.02)])
def test_timing_takes_the_highest_zero_in_both_orders(order):
    changes = {cycle: right(cycle, VDD, level) for cycle, level in zip((4, 15), order)}
    assert interface.timing_figures(timing_wave(changes))["in_p_zero_v"] == pytest.approx(0.07)


def test_timing_counts_a_wrong_sample():
    changes = {9: right(9, 0.0, VDD)}
    figures = interface.timing_figures(timing_wave(changes))
    assert figures["in_wrong_samples"] == 1 > limit("in_cmos2dr_wrong_samples")


def test_timing_run_too_short():
    wave = timing_wave()
    keep = wave["time"] < wave["time"][-1] - PERIOD
    with pytest.raises(MeracError, match="after the run ends"):
        interface.timing_figures({name: values[keep] for name, values in wave.items()})


# ---- Latch -------------------------------------------------------------------
def latch_wave(delays=None, dips=None):
    """Q changing at each PC peak plus its delay (ps), with (time, level) dips."""
    delays = delays or {}
    q = [(0.0, VDD * (1 - LATCH_BITS[0]))]
    for cycle in range(1, len(LATCH_BITS)):
        old, new = 1 - LATCH_BITS[cycle - 1], 1 - LATCH_BITS[cycle]
        if old != new:
            at = peak(cycle) + delays.get(cycle, 100.0) * 1e-12
            q += [(at - RAMP / 2, VDD * old), (at + RAMP / 2, VDD * new)]
    stop = interface.START + (len(LATCH_BITS) + interface.LATCH_FLUSH) * PERIOD
    q.append((stop, q[-1][1]))
    time = grid(stop, [t for t, _ in q] + [t for t, _ in dips or []])
    wave = sample(q, time)
    for at, level in dips or []:
        wave[np.isclose(time, at, rtol=0, atol=1e-15)] = level
    return {"time": time, **lines(time), "pc": np.zeros(time.size),
            "a": np.zeros(time.size), "a_n": np.zeros(time.size), "q": wave}


QUARTER_PS = PERIOD / 4 * 1e12


def test_latch_of_an_ideal_run():
    figures = interface.latch_figures(latch_wave())
    assert figures["q_one_drop_v"] == 0.0 and figures["q_zero_v"] == 0.0
    assert figures["q_wrong_samples"] == 0
    assert figures["q_delay_ps"] == pytest.approx(QUARTER_PS + 100.0, abs=1e-3)


def test_latch_delay_just_past_its_limit():
    past = limit("out_dr2cmos_delay") + 1
    figures = interface.latch_figures(latch_wave({6: past - QUARTER_PS}))
    assert figures["q_delay_ps"] == pytest.approx(past, abs=1e-3)


@pytest.mark.parametrize("order", [(150.0, 320.0), (320.0, 150.0)])
def test_latch_delay_takes_the_latest_in_both_orders(order):
    figures = interface.latch_figures(latch_wave(dict(zip((4, 7), order))))
    assert figures["q_delay_ps"] == pytest.approx(QUARTER_PS + 320.0, abs=1e-3)


def test_latch_change_before_pc_rises_is_negative():
    early = {cycle: -QUARTER_PS - 150.0 for cycle in range(1, len(LATCH_BITS))}
    figures = interface.latch_figures(latch_wave(early))
    assert figures["q_delay_ps"] == pytest.approx(-150.0, abs=1e-3)
    assert figures["q_wrong_samples"] > 0


@pytest.mark.parametrize("row, cycle, level, figure", [
    ("out_dr2cmos_one_level", 4, "one", "q_one_drop_v"),
    ("out_dr2cmos_zero_level", 6, "zero", "q_zero_v"),
])
def test_latch_levels_just_past_their_limits(row, cycle, level, figure):
    past = limit(row) + 0.001
    assert (1 - LATCH_BITS[cycle]) == (level == "one")
    at = peak(cycle) + PERIOD / 2
    value = VDD - past if level == "one" else past
    figures = interface.latch_figures(latch_wave(dips=[(at, value)]))
    assert figures[figure] == pytest.approx(past)
    assert figures["q_wrong_samples"] == 0


@pytest.mark.parametrize("order", [(1.1, 1.0), (1.0, 1.1)])
def test_latch_takes_the_worst_one_in_both_orders(order):
    dips = [(peak(cycle) + PERIOD / 2, level) for cycle, level in zip((5, 11), order)]
    assert all(1 - LATCH_BITS[cycle] for cycle in (5, 11))
    figures = interface.latch_figures(latch_wave(dips=dips))
    assert figures["q_one_drop_v"] == pytest.approx(VDD - 1.0)


def test_latch_counts_a_wrong_sample():
    cycle = 9
    figures = interface.latch_figures(latch_wave(dips=[(peak(cycle) + PERIOD / 2, VDD)]))
    assert 1 - LATCH_BITS[cycle] == 0
    assert figures["q_wrong_samples"] == 1 > limit("out_dr2cmos_wrong_samples")


def test_latch_missing_change_counts_late_and_wrong():
    wave = latch_wave()
    assert (LATCH_BITS[13], LATCH_BITS[14]) == (1, 0)
    stuck = wave["time"] > peak(14) - PERIOD / 2
    wave["q"][stuck] = 0.0
    figures = interface.latch_figures(wave)
    assert figures["q_delay_ps"] == pytest.approx(2 * QUARTER_PS)
    assert figures["q_wrong_samples"] >= 1


# ---- Posts -------------------------------------------------------------------
@pytest.mark.parametrize("bench", sorted(interface.FIGURES))
def test_post_needs_its_data(bench, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert interface.main(["post", bench]) == 2
    assert "not found" in capsys.readouterr().err


@pytest.mark.parametrize("bench", sorted(interface.FIGURES))
def test_post_rejects_garbled_data(bench, tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "garbled.dat", tmp_path / interface.BENCHES[bench]["data"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert interface.main(["post", bench]) == 2
    assert "not a row of numbers" in capsys.readouterr().err


def write_wave(folder, bench, wave):
    names = interface.BENCHES[bench]["vectors"]
    rows = np.column_stack([column for name in names for column in (wave["time"], wave[name])])
    np.savetxt(folder / interface.BENCHES[bench]["data"], rows)


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path, "in_timing", timing_wave({9: right(9, 0.0, VDD)}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert interface.main(["post", "in_timing"]) == 0
    assert "in_wrong_samples = 1" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("bench, wave", [("in_skew", lambda: skew_wave([(0.0, 0.0)] * 5)),
                                         ("in_timing", lambda: timing_wave()),
                                         ("out_latch", lambda: latch_wave())])
@pytest.mark.parametrize("line, step, refused", [("vbp", 0.009, False), ("vbp", 0.011, True),
                                                 ("vbn", -0.011, True)])
def test_post_needs_settled_bias_lines(tmp_path, monkeypatch, capsys, bench, wave, line, step,
                                       refused):
    full = wave()
    full[line] = full[line] + ramp(full["time"], interface.START, full["time"][-1],
                                   PERIOD, line.upper(), step)
    write_wave(tmp_path, bench, full)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert interface.main(["post", bench]) == (2 if refused else 0)
    out, err = capsys.readouterr()
    assert (f"{line.upper()} moves 11.0 mV" in err) == refused and bool(out) != refused


def test_lead_comes_before_every_input_change():
    assert interface.START >= shifter.LEAD
    changes, _ = interface.timing_changes()
    assert min(at for at, _ in changes + interface.skew_changes()) > interface.START
    assert interface.peak(0) == pytest.approx(interface.START + PERIOD / 2)


def test_post_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert interface.main(["post", "in_skew"]) == 2


# ---- Decks -------------------------------------------------------------------
@pytest.mark.parametrize("bench", sorted(interface.DECKS))
def test_deck_is_generated(bench):
    deck = interface.BENCHES[bench]["deck"]
    assert (ROOT / deck).read_text() == interface.DECKS[bench]()
