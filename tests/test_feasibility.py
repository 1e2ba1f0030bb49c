# ------------------------------------------------------------------------------
# test_feasibility.py : cascade bench judgement, candidates and listed misses
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import pytest

from merac.cells import sizes
from merac.studies import feasibility, gates, levels, shifter
from merac.studies.feasibility import (ONE_DROP, PERIOD, STAGES, ZERO_RISE, expected, judge,
                                       rails, sample_time)
from merac.tech import MeracError
from conftest import ramp

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "feasibility"
VDD = 1.2
BITS = feasibility.data("0111")


# ---- Synthetic runs ----------------------------------------------------------
def wave(bits=BITS, changes=None, cycles=None):
    """Ideal rails at every sampling point, with (stage, cycle): (y, y_n) changes."""
    changes = changes or {}
    cycles = cycles if cycles is not None else len(bits) + feasibility.FLUSH
    time = np.arange(0, cycles * PERIOD + PERIOD / 8, PERIOD / 4)
    out = {"time": time, "vdd": np.full(time.size, VDD)}
    for index in range(1, len(STAGES) + 1):
        y = np.zeros(time.size)
        for cycle, bit in enumerate(bits):
            at = np.isclose(time, sample_time(index, cycle), rtol=0, atol=PERIOD / 100)
            value = expected(index, bit)
            y[at] = VDD if value else 0.0
        y_n = VDD - y
        for (stage, cycle), (level, level_n) in changes.items():
            if stage == index:
                at = np.isclose(time, sample_time(index, cycle), rtol=0, atol=PERIOD / 100)
                y[at], y_n[at] = level, level_n
        out[rails(index)[0]], out[rails(index)[1]] = y, y_n
    return out


def right(stage, cycle, one, zero):
    """Rail levels of a correct sample with the 1 and 0 rails given."""
    return (one, zero) if expected(stage, BITS[cycle]) else (zero, one)


# ---- Judgement ---------------------------------------------------------------
def test_ideal_run_passes():
    stages, reason = judge(wave(), BITS, VDD, 0)
    assert reason == ""
    assert [stage.settle for stage in stages] == [0, 0, 0, 0]


@pytest.mark.parametrize("drop, passes", [(ONE_DROP - 0.001, True), (ONE_DROP + 0.001, False)])
def test_one_rail_limit(drop, passes):
    changes = {(3, 9): right(3, 9, VDD - drop, 0.0)}
    _, reason = judge(wave(changes=changes), BITS, VDD, 0)
    assert (reason == "") is passes, reason


@pytest.mark.parametrize("rise, passes", [(ZERO_RISE - 0.001, True), (ZERO_RISE + 0.001, False)])
def test_zero_rail_limit(rise, passes):
    changes = {(2, 11): right(2, 11, VDD, rise)}
    _, reason = judge(wave(changes=changes), BITS, VDD, 0)
    assert (reason == "") is passes, reason


@pytest.mark.parametrize("wrong_until, passes", [(1, True), (2, False)])
def test_settling_limit(wrong_until, passes):
    changes = {(1, cycle): right(1, cycle, 0.0, VDD) for cycle in range(wrong_until + 1)}
    stages, reason = judge(wave(changes=changes), BITS, VDD, 0)
    assert stages[0].settle == wrong_until + 1
    assert (reason == "") is passes, reason


def test_settling_counts_from_the_stage_before():
    changes = {(1, cycle): right(1, cycle, 0.0, VDD) for cycle in range(2)}
    changes.update({(2, cycle): right(2, cycle, 0.0, VDD) for cycle in range(4)})
    stages, reason = judge(wave(changes=changes), BITS, VDD, 0)
    assert [stage.settle for stage in stages[:2]] == [2, 4]
    assert reason == ""
    changes[(2, 4)] = right(2, 4, 0.0, VDD)
    _, reason = judge(wave(changes=changes), BITS, VDD, 0)
    assert reason.startswith("stage 2 settles at cycle 5")


def test_never_settles():
    changes = {(4, len(BITS) - 1): right(4, len(BITS) - 1, 0.0, VDD)}
    stages, reason = judge(wave(changes=changes), BITS, VDD, 0)
    assert stages[3].settle == math.inf
    assert reason == "stage 4 never settles"


@pytest.mark.parametrize("order", [(0.93, 1.15), (1.15, 0.93)])
def test_weakest_one_rail_in_both_orders(order):
    changes = {(1, 6): right(1, 6, order[0], 0.0), (1, 10): right(1, 10, order[1], 0.0)}
    stages, _ = judge(wave(changes=changes), BITS, VDD, 0)
    assert stages[0].one_min == pytest.approx(0.93)


@pytest.mark.parametrize("order", [(0.02, 0.07), (0.07, 0.02)])
def test_highest_zero_rail_in_both_orders(order):
    changes = {(2, 5): right(2, 5, VDD, order[0]), (2, 12): right(2, 12, VDD, order[1])}
    stages, _ = judge(wave(changes=changes), BITS, VDD, 0)
    assert stages[1].zero_max == pytest.approx(0.07)


def test_samples_before_legal_input_are_not_judged():
    changes = {(1, 0): (0.3, 0.3), (1, 1): (0.2, 0.2)}
    stages, reason = judge(wave(changes=changes), BITS, VDD, 2)
    assert stages[0].settle == 2 and reason == ""


def test_run_without_samples_is_refused():
    with pytest.raises(MeracError, match="no sampling point"):
        judge(wave(cycles=0.25), BITS, VDD, 0)


# ---- Candidates --------------------------------------------------------------
def write(tmp_path, text):
    path = tmp_path / "probe.toml"
    path.write_text(text)
    return path


GOOD = """topology = "rail_pair"
shift_p = 0.0
shift_n = 0.0
[sizes.p]
pair = [0.15, 0.13]
switch = [0.15, 0.13]
function = [0.15, 0.13]
source = [0.15, 0.3]
restore = [0.15, 0.13]
[sizes.n]
pair = [0.15, 0.13]
switch = [0.15, 0.13]
function = [0.15, 0.13]
source = [0.15, 0.3]
restore = [0.15, 0.13]
"""


def test_candidate_loads(tmp_path):
    candidate = gates.load(write(tmp_path, GOOD))
    assert candidate.sizes["n"]["source"] == (0.15, 0.3)
    assert candidate.load_ff == 3.0


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('"rail_pair"', '"nokit_pair"'),     "topology 'nokit_pair'"),
    (lambda text: text.replace("shift_n = 0.0\n", ""),              "missing key shift_n"),
    (lambda text: "colour = 1\n" + text,                            "unknown key colour"),
    (lambda text: text.replace("restore = [0.15, 0.13]\n[sizes.n]", "[sizes.n]"),
     "P gate roles"),
    (lambda text: text.replace("pair = [0.15, 0.13]", "pair = [0.149, 0.13]", 1), "under the"),
    (lambda text: text.replace("switch = [0.15, 0.13]", "switch = [0.15, 0.129]", 1), "under the"),
    (lambda text: text.replace("source = [0.15, 0.3]", "source = [0.15]", 1), "is not (W, L)"),
    (lambda text: text.replace("[sizes.n]", "[sizes.n"),            "probe.toml"),
])
def test_candidate_refused(tmp_path, edit, message):
    with pytest.raises(MeracError, match=re.escape(message)):
        gates.load(write(tmp_path, edit(GOOD)))


def test_missing_candidate(tmp_path):
    with pytest.raises(MeracError, match="not found"):
        gates.load(tmp_path / "absent.toml")


def test_every_case_file_loads():
    names = [gates.load(path).name for path in sorted(CASES.glob("*.toml"))]
    assert "paper" in names and len(names) >= 5


# ---- Decided gate against the CDL --------------------------------------------
def cdl_devices(cell):
    devices = {}
    for line in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines():
        if re.match(r"M\w+ ", line):
            fields = line.split()
            values = dict(field.split("=") for field in fields[6:])
            devices[fields[0]] = (fields[1:4], fields[5],
                                  float(values["w"].rstrip("u")), float(values["l"].rstrip("u")))
    return devices


def netlist_devices(cell, polarity):
    devices = {}
    for line in gates.subckt(cell, polarity, gates.decided()):
        if line.startswith("X"):
            fields = line.split()
            values = dict(field.split("=") for field in fields[6:])
            devices[fields[0][1:]] = (fields[1:4], fields[5],
                                      float(values["w"].rstrip("u")), float(values["l"].rstrip("u")))
    return devices


@pytest.mark.parametrize("cell, polarity", [("scal_inv_p", "p"), ("scal_inv_n", "n")])
def test_cdl_states_the_size_table(cell, polarity):
    assert cdl_devices(cell) == netlist_devices(cell, polarity)


def test_decided_topology_is_known():
    assert sizes.TOPOLOGY in gates.ROLES


# ---- Listed misses -----------------------------------------------------------
def result(key, passed):
    candidate, corner, start, pattern = key.split("/")
    return feasibility.Result(candidate, corner, start, pattern, [], passed,
                              "" if passed else "stage 1 never settles", 1.0)


def test_listed_misses_stand():
    results = [result("paper/tt/legal/0111", False), result("scal/ss/rest/010", True)]
    assert feasibility.compare(results, {"paper/tt/legal/0111"}) == []


def test_unlisted_failure():
    problems = feasibility.compare([result("scal/ss/rest/010", False)], set())
    assert problems == ["scal/ss/rest/010 fails and is not listed: stage 1 never settles"]


def test_listed_case_that_passes():
    problems = feasibility.compare([result("paper/tt/legal/0111", True)], {"paper/tt/legal/0111"})
    assert problems == ["paper/tt/legal/0111 is listed as a miss but passes: drop its row"]


def test_listed_case_not_run():
    problems = feasibility.compare([], {"paper/ff/low/010"})
    assert problems == ["paper/ff/low/010 is listed as a miss but was not run"]


def test_misses_of_candidates_not_given_are_not_judged():
    results = [result("cells_8ff/ss/rest/010", False)]
    listed = {"cells_8ff/ss/rest/010", "paper/ff/low/010"}
    assert feasibility.compare(results, listed, {"cells_8ff"}) == []
    assert feasibility.compare(results, listed, {"cells_8ff", "paper"}) == [
        "paper/ff/low/010 is listed as a miss but was not run"]
    assert feasibility.compare(results, {"paper/ff/low/010"}, {"cells_8ff"}) == [
        "cells_8ff/ss/rest/010 fails and is not listed: stage 1 never settles"]


def test_former_misses_are_still_run(tmp_path):
    path = tmp_path / "former.toml"
    path.write_text('design = "cells"\n[misses]\n"ss/legal/010" = "fails"\n'
                    '[passed]\n"tt/legal/0111" = "failed once"\n')
    probe = gates.load(path)
    keys = {(case[1], case[2], case[3]) for case in feasibility.check_cases([probe])
            if case[0] is probe}
    assert keys == {("ss", "legal", "010"), ("tt", "legal", "0111")}


def test_case_both_missed_and_passed(tmp_path):
    path = tmp_path / "both.toml"
    path.write_text('design = "cells"\n[misses]\n"ss/legal/010" = "fails"\n'
                    '[passed]\n"ss/legal/010" = "passes"\n')
    with pytest.raises(MeracError, match="both a miss and passed"):
        feasibility.check_cases([gates.load(path)])


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("merac:routed   not yet\n"
                    "feasibility:paper/tt/legal/0111   listed miss: both rails high\n")
    assert feasibility.pending_cases(path) == {"paper/tt/legal/0111"}


@pytest.mark.parametrize("row", ["feasibility:paper/tt/legal   both rails high",
                                 "feasibility:paper/tt/legal/0111"])
def test_garbled_pending_row(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text(row + "\n")
    with pytest.raises(MeracError, match="a feasibility row is"):
        feasibility.pending_cases(path)


def test_missing_pending_list(tmp_path):
    with pytest.raises(MeracError, match="pending list not found"):
        feasibility.pending_cases(tmp_path / "pending")


def test_committed_pending_rows_are_cases():
    listed = feasibility.pending_cases(ROOT / "signoff" / "pending")
    probes = {gates.load(path).name: gates.load(path) for path in CASES.glob("*.toml")}
    recorded = {f"{name}/{key}" for name, probe in probes.items() for key in probe.misses}
    assert listed == recorded


# ---- Stated-level figures ----------------------------------------------------
def level_wave(changes=None):
    full = wave(levels.BITS, changes)
    return full


def test_level_figures_of_an_ideal_run():
    figures = levels.figures(level_wave())
    assert figures == {"p_one_drop_v": 0.0, "p_zero_v": 0.0, "n_one_drop_v": 0.0,
                       "n_zero_v": 0.0, "wrong_samples": 0}


@pytest.mark.parametrize("order", [(1.15, 1.05), (1.05, 1.15)])
def test_level_figures_take_the_worst_in_both_orders(order):
    bits = levels.BITS
    changes = {}
    for cycle, level in zip((levels.FIRST_JUDGED + 1, levels.FIRST_JUDGED + 6), order):
        changes[(3, cycle)] = (level, 0.0) if expected(3, bits[cycle]) else (0.0, level)
    figures = levels.figures(level_wave(changes))
    assert figures["p_one_drop_v"] == pytest.approx(VDD - 1.05)
    assert figures["n_one_drop_v"] == 0.0


def test_level_figures_count_wrong_samples():
    bits = levels.BITS
    cycle = levels.FIRST_JUDGED + 4
    changes = {(2, cycle): (VDD, 0.0) if not expected(2, bits[cycle]) else (0.0, VDD)}
    assert levels.figures(level_wave(changes))["wrong_samples"] == 1


def test_level_figures_skip_the_lead():
    first = levels.FIRST_JUDGED
    changes = {(1, 0): (0.6, 0.6), (1, first - 1): (0.5, 0.5)}
    assert levels.figures(level_wave(changes))["wrong_samples"] == 0
    changes = {(1, first): (0.5, 0.5)}
    assert levels.figures(level_wave(changes))["wrong_samples"] == 1
    assert first * PERIOD >= shifter.LEAD


def test_level_run_too_short():
    short = wave(levels.BITS, cycles=len(levels.BITS))
    with pytest.raises(MeracError, match="after the run ends"):
        levels.figures(short)


def test_level_post_needs_its_data(tmp_path):
    with pytest.raises(MeracError, match="not found"):
        levels.post(tmp_path)


def write_levels(folder, wave):
    columns = []
    for name in feasibility.VECTORS:
        columns += [wave["time"], wave.get(name, np.zeros(wave["time"].size))]
    np.savetxt(folder / levels.DATA, np.column_stack(columns), fmt="%.12e")


@pytest.mark.parametrize("step, refused", [(0.0, False), (shifter.DRIFT + 0.001, True)])
def test_level_post_needs_settled_bias_lines(tmp_path, capsys, step, refused):
    full = level_wave()
    full["vbp"] = np.full(full["time"].size, 0.44)
    full["vbn"] = 0.55 + ramp(full["time"], levels.FIRST_JUDGED * PERIOD,
                              full["time"][-1], PERIOD, "VBN", step)
    write_levels(tmp_path, full)
    if refused:
        with pytest.raises(MeracError, match="VBN moves 11.0 mV"):
            levels.post(tmp_path)
    else:
        levels.post(tmp_path)
        assert "wrong_samples = 0" in capsys.readouterr().out


def test_level_deck_is_generated():
    assert (ROOT / levels.DECK).read_text() == levels.deck()
