# ------------------------------------------------------------------------------
# test_xnor.py : scal_xnor2_p function bench and sizes
# ------------------------------------------------------------------------------
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from merac import energy, spice
from merac.cells import sizes
from merac.studies import shifter, xnor
from merac.studies.feasibility import ONE_DROP, PERIOD, ZERO_RISE
from merac.tech import MeracError
from conftest import ramp

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "xnor"


def run_post(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / xnor.DATA)
    return xnor.post(tmp_path)


# ---- Deck --------------------------------------------------------------------
def test_deck_is_generated():
    assert (ROOT / xnor.DECK).read_text() == xnor.deck()


def test_sequence_covers_every_overturn():
    outputs = {"00": 1, "01": 0, "10": 0, "11": 1}
    wanted = {(before, after) for before in outputs for after in outputs
              if outputs[before] != outputs[after]}
    judged = xnor.transitions()
    assert len(wanted) == 8
    assert set(judged) == wanted and len(judged) == len(wanted)


def test_every_judged_vector_follows_the_opposite_output():
    for before, after in xnor.transitions():
        assert xnor.expected(before) != xnor.expected(after)
    for index in xnor.JUDGED:
        assert xnor.VECTORS[index + 1] != xnor.VECTORS[index]


def pwl(deck, name):
    match = re.search(rf"^vdata_{name} \S+ 0 pwl\(([^)]*)\)", deck, re.MULTILINE)
    values = [float(field) for field in match.group(1).split()]
    return values[0::2], values[1::2]


@pytest.mark.parametrize("position, name", [(0, "a"), (1, "b")])
def test_drivers_get_the_complement_between_troughs(position, name):
    times, levels = pwl(xnor.deck(), name)
    for index, vector in enumerate(xnor.VECTORS):
        middle = (index + 0.5) * PERIOD
        assert np.interp(middle, times, levels) == 1 - int(vector[position])


def test_sampling_point_is_a_pc_peak_after_the_drivers():
    for index in xnor.JUDGED:
        assert xnor.sample_time(index) / PERIOD == pytest.approx(index + 1.5)


# ---- Figures -----------------------------------------------------------------
def test_ideal_run(tmp_path):
    values = run_post(tmp_path, "ideal.dat")
    assert values == pytest.approx({"xnor_one_drop_v": 0.0, "xnor_zero_v": 0.0,
                                    "xnor_wrong_samples": 0}, abs=1e-9)


def test_one_rail_just_past_the_limit(tmp_path):
    values = run_post(tmp_path, "one_past.dat")
    assert values["xnor_one_drop_v"] == pytest.approx(0.101)
    assert values["xnor_one_drop_v"] > ONE_DROP
    assert values["xnor_zero_v"] == pytest.approx(0.0, abs=1e-9)
    assert values["xnor_wrong_samples"] == 0


def test_zero_rail_just_past_the_limit(tmp_path):
    values = run_post(tmp_path, "zero_past.dat")
    assert values["xnor_zero_v"] == pytest.approx(0.101)
    assert values["xnor_zero_v"] > ZERO_RISE
    assert values["xnor_one_drop_v"] == pytest.approx(0.0, abs=1e-9)
    assert values["xnor_wrong_samples"] == 0


def test_wrong_sample_is_counted(tmp_path, capsys):
    values = run_post(tmp_path, "wrong.dat")
    assert values["xnor_wrong_samples"] == 1
    assert "wrong sample: vector 11 after 01" in capsys.readouterr().out


@pytest.mark.parametrize("case, vector", [("worst_first.dat", "11 after 01"),
                                          ("worst_second.dat", "11 after 10")])
def test_worst_in_both_orders(tmp_path, capsys, case, vector):
    values = run_post(tmp_path, case)
    assert values["xnor_one_drop_v"] == pytest.approx(0.06)
    assert values["xnor_zero_v"] == pytest.approx(0.08)
    out = capsys.readouterr().out
    assert f"worst 1 rail: vector {vector}" in out
    assert f"worst 0 rail: vector {vector}" in out


def test_judged_vectors_follow_the_bias_lead():
    assert xnor.JUDGED[0] * PERIOD >= shifter.LEAD + len(xnor.SETTLE) * PERIOD
    assert xnor.VECTORS[len(xnor.LEAD):] == xnor.SETTLE + xnor.SEQUENCE + xnor.TAIL


@pytest.mark.parametrize("step, refused", [(0.009, False), (0.011, True)])
def test_post_needs_settled_bias_lines(tmp_path, step, refused):
    wave = energy.read_wrdata(CASES / "ideal.dat", xnor.NAMES)
    wave["vbn"] = wave["vbn"] - ramp(wave["time"], xnor.JUDGED[0] * PERIOD,
                                     wave["time"][-1], PERIOD, "VBN", step)
    rows = np.column_stack([column for name in xnor.NAMES for column in (wave["time"], wave[name])])
    np.savetxt(tmp_path / xnor.DATA, rows)
    if refused:
        with pytest.raises(MeracError, match="VBN moves 11.0 mV"):
            xnor.post(tmp_path)
    else:
        assert xnor.post(tmp_path)["xnor_wrong_samples"] == 0


def test_settling_cycles_are_not_judged():
    wave = energy.read_wrdata(CASES / "ideal.dat", xnor.NAMES)
    at = abs(wave["time"] - xnor.sample_time(0)) < 1e-15
    wave["y"][at], wave["y_n"][at] = 0.6, 0.6
    values, _, wrong = xnor.figures(xnor.samples(wave))
    assert values["xnor_wrong_samples"] == 0 and wrong == []


def test_only_figures_carry_an_equals_sign(tmp_path, capsys):
    run_post(tmp_path, "worst_first.dat")
    named = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines() if "=" in line]
    assert named == list(xnor.FIGURES)


# ---- Refused inputs ----------------------------------------------------------
def test_missing_data(tmp_path):
    with pytest.raises(MeracError, match="not found"):
        xnor.post(tmp_path)


def test_garbled_data(tmp_path):
    with pytest.raises(MeracError, match="not a row of numbers"):
        run_post(tmp_path, "garbled.dat")


def test_run_too_short(tmp_path):
    with pytest.raises(MeracError, match="after the run ends"):
        run_post(tmp_path, "short.dat")


def test_no_judged_sample():
    with pytest.raises(MeracError, match="no judged sampling point"):
        xnor.figures([])


def test_post_fails_without_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert xnor.main(["post"]) == 2


def test_post_fails_on_garbled_data(tmp_path, monkeypatch):
    shutil.copy(CASES / "garbled.dat", tmp_path / xnor.DATA)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert xnor.main(["post"]) == 2


# ---- Sizes -------------------------------------------------------------------
ROLES = {
    "pair":     ("MP1", "MP2"),
    "switch":   ("MP3", "MP4"),
    "function": ("MP5", "MP6", "MP7", "MP8", "MP9", "MP10"),
    "source":   ("MP11",),
    "guard":    ("MN12", "MN13", "MN14", "MN15", "MN17", "MN18", "MN19", "MN20"),
    "restore":  ("MN16", "MN21"),
    "release":  ("MN22", "MN23"),
    "reset":    ("MN24",),
}


def test_cdl_states_the_size_table():
    stated = {}
    for line in (ROOT / "cells" / "scal_xnor2_p.cdl").read_text().splitlines():
        if re.match(r"M\w+ ", line):
            fields = line.split()
            values = dict(field.split("=") for field in fields[6:])
            stated[fields[0]] = (float(values["w"].rstrip("u")), float(values["l"].rstrip("u")))
    table = sizes.SCAL["scal_xnor2_p"]
    assert set(table) == set(ROLES)
    assert sorted(stated) == sorted(device for devices in ROLES.values() for device in devices)
    for role, devices in ROLES.items():
        for device in devices:
            assert stated[device] == pytest.approx(table[role]), device


def test_guard_and_restore_share_one_size():
    table = sizes.SCAL["scal_xnor2_p"]
    assert table["guard"] == table["restore"]


# ---- Planted weak branch (design review S3) ----------------------------------
def schematic(cell, weaken=None):
    """The CDL with devices as instances of the kit's model subcircuits, and
    optionally one device given a long channel."""
    text = (ROOT / "cells" / f"{cell}.cdl").read_text()
    if weaken:
        text, count = re.subn(rf"^({weaken} .* )l=\S+", r"\1l=10u", text, flags=re.M)
        assert count == 1, f"{weaken} not found in {cell}.cdl"
    return re.sub(r"^M", "XM", text, flags=re.M)


def run_schematic(folder, weaken=None):
    body = xnor.deck().split("\n", 1)[1]
    deck = "\n".join(["scal_xnor2_p function on the schematic", ".lib cornerMOSlv.lib mos_tt",
                      shifter.CAP_LIB, ".temp 25", ".param vdd = 1.2", schematic("scal_inv_n"),
                      schematic("scal_xnor2_p", weaken), body])
    folder = spice.run(deck, folder, "xnor")
    return xnor.figures(xnor.samples(energy.read_wrdata(folder / xnor.DATA, xnor.NAMES)))


# Listed miss (signoff/pending, test:xnor_weak_branch): the released gate clears
# the old output through its release devices, so a 10 um MP10 still overturns
# at tt and the bench has nothing to count.
@pytest.mark.xfail(strict=True, reason="listed miss test:xnor_weak_branch")
def test_weak_branch_is_counted_wrong(tmp_path):
    # MP10 (n2 B m2) carries the Y_N side for A = 1 and B = 0 only. At 10 um it
    # can't overturn the pair, while the vector reads right when it follows an
    # output that needs no overturn. The bench must count it wrong.
    values, worst, wrong = run_schematic(tmp_path / "weak", weaken="MP10")
    assert values["xnor_wrong_samples"] >= 1
    assert all(name.startswith("10 after") for name in wrong)
    nominal, _, _ = run_schematic(tmp_path / "nominal")
    assert nominal["xnor_wrong_samples"] == 0


def test_open_branch_is_counted_wrong(tmp_path):
    # MP10 with its drain cut off n2 never carries the Y_N side for A = 1 and
    # B = 0, so only the vectors that need it may read wrong.
    body = xnor.deck().split("\n", 1)[1]
    cut = re.sub(r"^XMP10 n2 ", "XMP10 n2_open ", schematic("scal_xnor2_p"), flags=re.M)
    assert "XMP10 n2_open " in cut
    deck = "\n".join(["scal_xnor2_p function with MP10 open", ".lib cornerMOSlv.lib mos_tt",
                      shifter.CAP_LIB, ".temp 25", ".param vdd = 1.2", schematic("scal_inv_n"),
                      cut, body])
    folder = spice.run(deck, tmp_path / "open", "xnor")
    values, worst, wrong = xnor.figures(xnor.samples(energy.read_wrdata(folder / xnor.DATA,
                                                                        xnor.NAMES)))
    assert values["xnor_wrong_samples"] >= 1
    assert all(name.startswith("10 after") for name in wrong)
