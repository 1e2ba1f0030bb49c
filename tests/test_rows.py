# ------------------------------------------------------------------------------
# test_rows.py : energy, supply charge and light-load level benches
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from merac.cells import sizes
from merac.studies import rows, shifter
from merac.studies.feasibility import expected, rails, sample_time
from merac.tech import MeracError
from conftest import ramp

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
FAST, SLOW = rows.RATES_MHZ
FIRST = {rate: rows.first_judged(rate) for rate in rows.RATES_MHZ}


def write_wrdata(path, wave, names):
    """A wave in the column layout of ngspice wrdata."""
    columns = []
    for name in names:
        columns += [wave["time"], wave[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


# ---- Decks -------------------------------------------------------------------
@pytest.mark.parametrize("bench", sorted(rows.BENCHES))
def test_deck_is_generated(bench):
    path, deck, _ = rows.BENCHES[bench]
    assert (ROOT / path).read_text() == deck()


def elements(deck):
    return [line.split() for line in deck.splitlines()[1:]
            if line and not line.startswith(("*", "."))]


@pytest.mark.parametrize("bench", sorted(rows.BENCHES))
def test_copies_share_no_node(bench):
    for fields in elements(rows.BENCHES[bench][1]()):
        rates = {rate for rate in rows.RATES_MHZ for field in fields if field.endswith(f"_{rate}")}
        assert len(rates) <= 1, " ".join(fields)


@pytest.mark.parametrize("rate", rows.RATES_MHZ)
def test_every_supply_has_its_own_source(rate):
    names = {fields[0] for fields in elements(rows.energy_deck())}
    wanted = {f"v{name}_{rate}" for name in ("vdd", "vss", "pc", "vbp", "vbn", "vdd_static",
                                             "shp", "shn")}
    assert wanted <= names


@pytest.mark.parametrize("bench", sorted(rows.BENCHES))
def test_shifter_pair_of_each_copy(bench):
    assert rows.TRACK_LOAD == pytest.approx(3.648e-15, rel=1e-9, abs=0)
    lines = rows.BENCHES[bench][1]().splitlines()
    w, l = sizes.SCAL["scal_inv_n"]["source"]
    for rate in rows.RATES_MHZ:
        if bench == "energy":
            suffixes = [f"_{rate}"]
        else:
            suffixes = [f"_{rate}_{group}" for group in range(rows.groups(len(rows.CHAIN) + 1))]
        for suffix in suffixes:
            assert f"bshp{suffix} shp_src{suffix} 0 v = v(vdd_{rate})" in lines
            assert f"xrn1{suffix} cn{suffix} cn{suffix} shn{suffix} shn{suffix} sg13_lv_nmos " \
                   f"w={w:.3f}u l={l:.3f}u" in lines
            assert f"xcp{suffix} pc_{rate} vbp_src{suffix} cap_cmim " \
                   "w={0:.3f}u l={1:.3f}u".format(*sizes.SHIFTER["coupling"]) in lines
            for side, line in (("p", "vbp"), ("n", "vbn")):
                assert f"c{side}track{suffix} {line}_src{suffix} 0 3.6480e-15" in lines
                assert f"v{line}{suffix} {line}{suffix} {line}_src{suffix} 0" in lines


def test_light_chain_takes_one_shifter_pair_every_four_cells():
    lines = rows.light_deck().splitlines()
    assert rows.groups(len(rows.CHAIN) + 1) == 5
    for rate in rows.RATES_MHZ:
        for cell, group in ((1, 0), (4, 0), (5, 1), (16, 3), (17, 4)):
            found = [line for line in lines if line.startswith(f"x{cell}_{rate} ")]
            assert len(found) == 1
            assert f" pc_{rate} vbp_{rate}_{group} vbn_{rate}_{group} " in found[0], found[0]


def test_static_chain_pin_order():
    lines = rows.energy_deck().splitlines()
    assert f"xs1_{FAST} s1_{FAST} s0_{FAST} vdd_static_{FAST} 0 sg13g2_inv_1" in lines


def test_light_chain_ends_in_a_dummy_cell():
    lines = rows.light_deck().splitlines()
    last = len(rows.CHAIN) + 1
    for rate in rows.RATES_MHZ:
        dummy = [line for line in lines if line.startswith(f"x{last}_{rate} ")]
        assert len(dummy) == 1 and dummy[0].endswith(rows.CELLS[rows.DUMMY])
        assert f"cy{last}_n_{rate} y{last}_n_{rate} 0 1.000e-15" in lines


def data_points(deck, rate):
    match = re.search(rf"^vdata_{rate} \S+ 0 pwl\(([^)]*)\)", deck, re.MULTILINE)
    values = [float(field) for field in match[1].split()]
    return values[0::2], values[1::2]


@pytest.mark.parametrize("deck, run", [(rows.energy_deck, rows.ENERGY_RUN),
                                       (rows.light_deck, rows.LIGHT_RUN)])
@pytest.mark.parametrize("rate", rows.RATES_MHZ)
def test_data_changes_up_to_the_end_of_the_run(deck, run, rate):
    times, levels = data_points(deck(), rate)
    count = rows.cycles(run, rate)
    for cycle in (count - 1, count):
        at = min(cycle * rows.period(rate), run)
        assert np.interp(at, times, levels) == rows.PATTERN[cycle % len(rows.PATTERN)]


# ---- Energy figures ----------------------------------------------------------
VOLTS = {"pc": 0.6, "vdd": VDD, "vss": 0.0, "shp": VDD, "shn": 0.0, "vbp": 0.5, "vbn": 0.7,
         "vdd_static": VDD}
CURRENTS = {
    FAST: {"pc": -5e-6, "vdd": -10e-6, "vss": 20e-6, "shp": -0.5e-6, "shn": 0.5e-6,
           "vbp": -1e-6, "vbn": 1e-6, "vdd_static": -2e-6},
    SLOW: {"pc": -6e-6, "vdd": -9e-6, "vss": 21e-6, "shp": -0.5e-6, "shn": 0.5e-6,
           "vbp": -1e-6, "vbn": 1e-6, "vdd_static": -1e-6},
}


def energy_wave(currents=CURRENTS, stop=rows.ENERGY_RUN):
    time = np.linspace(0, stop, 2001)
    wave = {"time": time}
    for rate, branches in currents.items():
        for source, branch in branches.items():
            wave[f"{source}_{rate}"] = np.full(time.size, VOLTS[source])
            wave[f"{source}_{rate}_branch"] = np.full(time.size, branch)
    return wave


def test_energy_figures_of_steady_currents():
    values = rows.energy_figures(energy_wave())
    for rate in rows.RATES_MHZ:
        length = rows.period(rate) * 1e15
        for source in rows.SOURCES:
            assert values[f"{source}_{rate}mhz_fj"] == pytest.approx(
                -VOLTS[source] * CURRENTS[rate][source] * length, abs=1e-9)
        assert values[f"pc_delivered_{rate}mhz_fj"] == pytest.approx(values[f"pc_{rate}mhz_fj"])
        assert values[f"pc_returned_{rate}mhz_fj"] == 0
        assert values[f"total_{rate}mhz_fj"] == pytest.approx(
            sum(values[f"{source}_{rate}mhz_fj"] for source in rows.SOURCES))
        assert values[f"vdd_charge_{rate}mhz_fc"] == pytest.approx(
            -(CURRENTS[rate]["vdd"] + CURRENTS[rate]["shp"]) * length)
        assert values[f"vss_charge_{rate}mhz_fc"] == pytest.approx(
            (CURRENTS[rate]["vss"] + CURRENTS[rate]["shn"]) * length)
        assert values[f"shifter_charge_{rate}mhz_fc"] == pytest.approx(
            -CURRENTS[rate]["shp"] * length)
        assert values[f"static_{rate}mhz_fj"] == pytest.approx(
            -VDD * CURRENTS[rate]["vdd_static"] * length)


def test_bias_meters_are_not_counted():
    values = rows.energy_figures(energy_wave())
    assert not any(name.startswith(("vbp", "vbn")) for name in values)
    for rate in rows.RATES_MHZ:
        assert values[f"total_{rate}mhz_fj"] == pytest.approx(
            sum(-VOLTS[source] * CURRENTS[rate][source] * rows.period(rate) * 1e15
                for source in ("pc", "vdd", "shp")))


def test_ratios_are_slow_over_fast_and_cascade_over_static():
    values = rows.energy_figures(energy_wave())
    assert values["vdd_charge_ratio"] == pytest.approx(95 / 52.5)
    assert values["vss_charge_ratio"] == pytest.approx(215 / 102.5)
    assert values["total_energy_ratio"] == pytest.approx(
        values[f"total_{SLOW}mhz_fj"] / values[f"total_{FAST}mhz_fj"])
    assert values[f"cascade_static_ratio_{FAST}mhz"] == pytest.approx(
        values[f"total_{FAST}mhz_fj"] / values[f"static_{FAST}mhz_fj"])


def test_pc_returned_energy_counts_back():
    wave = energy_wave()
    time = wave["time"]
    length = rows.period(FAST)
    returning = (time % length) >= 0.75 * length
    wave[f"pc_{FAST}_branch"] = np.where(returning, 5e-6, -5e-6)
    values = rows.energy_figures(wave)
    delivered, returned = values[f"pc_delivered_{FAST}mhz_fj"], values[f"pc_returned_{FAST}mhz_fj"]
    assert delivered > 0 and returned > 0
    assert delivered - returned == pytest.approx(values[f"pc_{FAST}mhz_fj"])


@pytest.mark.parametrize("sources, name", [(("vdd", "shp"), "vdd_charge_ratio"),
                                           (("vss", "shn"), "vss_charge_ratio"),
                                           (("vdd_static",), f"cascade_static_ratio_{FAST}mhz")])
def test_ratio_of_nothing_is_refused(sources, name):
    currents = {rate: dict(branches) for rate, branches in CURRENTS.items()}
    for source in sources:
        currents[FAST][source] = 0.0
    with pytest.raises(MeracError, match=f"{name}: denominator -?0 is not positive"):
        rows.energy_figures(energy_wave(currents))


@pytest.mark.parametrize("short, refused", [(0.0, False), (1e-12, True)])
def test_energy_run_end(short, refused):
    wave = energy_wave(stop=rows.ENERGY_RUN - short)
    if refused:
        with pytest.raises(MeracError, match="before 5e-07 s"):
            rows.energy_figures(wave)
    else:
        rows.energy_figures(wave)


# ---- Light-load figures ------------------------------------------------------
def light_wave(changes=None, stop=rows.LIGHT_RUN):
    """Ideal rails at every sampling point, with (rate, stage, cycle): (y, y_n) changes."""
    changes = changes or {}
    time = np.arange(0, stop + 1e-12, rows.period(FAST) / 4)
    wave = {"time": time}
    for rate in rows.RATES_MHZ:
        wave[f"vdd_{rate}"] = np.full(time.size, VDD)
        for group in range(rows.groups(len(rows.CHAIN) + 1)):
            wave[f"vbp_{rate}_{group}"] = np.full(time.size, 0.44)
            wave[f"vbn_{rate}_{group}"] = np.full(time.size, 0.55)
        bits = rows.light_bits(rate)
        for index in range(1, len(rows.CHAIN) + 1):
            y = np.zeros(time.size)
            for cycle, bit in enumerate(bits):
                at = np.isclose(time, sample_time(index, cycle, rows.period(rate)), rtol=0,
                                atol=1e-13)
                y[at] = VDD if expected(index, bit) else 0.0
            y_n = VDD - y
            for (where, stage, cycle), (level, level_n) in changes.items():
                if (where, stage) == (rate, index):
                    at = np.isclose(time, sample_time(index, cycle, rows.period(rate)), rtol=0,
                                    atol=1e-13)
                    y[at], y_n[at] = level, level_n
            out, out_n = rails(index)
            wave[f"{out}_{rate}"], wave[f"{out_n}_{rate}"] = y, y_n
    return wave


def right(rate, stage, cycle, one, zero):
    """Rails of a correct sample with the 1 and 0 rails given."""
    return (one, zero) if expected(stage, rows.light_bits(rate)[cycle]) else (zero, one)


def figures(changes=None, rate=FAST, **arguments):
    return rows.light_figures(light_wave(changes, **arguments), rate, rows.light_bits(rate))


def test_light_figures_of_an_ideal_run():
    for rate in rows.RATES_MHZ:
        values = figures(rate=rate)
        assert set(values) == {f"{name}_{rate}mhz_v" for name in rows.LEVELS} | {
            f"wrong_samples_{rate}mhz"}
        assert all(value == 0 for value in values.values())


@pytest.mark.parametrize("order", [(0.05, 0.12), (0.12, 0.05)])
def test_highest_p_zero_rail_in_both_orders(order):
    first, last = FIRST[SLOW] + 2, FIRST[SLOW] + 7
    changes = {(SLOW, 3, first): right(SLOW, 3, first, VDD, order[0]),
               (SLOW, 13, last): right(SLOW, 13, last, VDD, order[1])}
    values = figures(changes, rate=SLOW)
    assert values[f"p_zero_{SLOW}mhz_v"] == pytest.approx(0.12)
    assert values[f"n_zero_{SLOW}mhz_v"] == 0


@pytest.mark.parametrize("order", [(1.13, 1.02), (1.02, 1.13)])
def test_largest_n_one_drop_in_both_orders(order):
    first, last = FIRST[FAST] + 5, FIRST[FAST] + 18
    changes = {(FAST, 4, first): right(FAST, 4, first, order[0], 0.0),
               (FAST, 4, last): right(FAST, 4, last, order[1], 0.0)}
    values = figures(changes)
    assert values[f"n_one_drop_{FAST}mhz_v"] == pytest.approx(VDD - 1.02)
    assert values[f"p_one_drop_{FAST}mhz_v"] == 0


@pytest.mark.parametrize("order", [(1.15, 1.05), (1.05, 1.15)])
def test_largest_p_one_drop_in_both_orders(order):
    first, last = FIRST[FAST] + 1, FIRST[FAST] + 28
    changes = {(FAST, 5, first): right(FAST, 5, first, order[0], 0.0),
               (FAST, 15, last): right(FAST, 15, last, order[1], 0.0)}
    assert figures(changes)[f"p_one_drop_{FAST}mhz_v"] == pytest.approx(VDD - 1.05)


@pytest.mark.parametrize("order", [(0.03, 0.08), (0.08, 0.03)])
def test_highest_n_zero_rail_in_both_orders(order):
    cycle = FIRST[FAST] + 3
    changes = {(FAST, 6, cycle): right(FAST, 6, cycle, VDD, order[0]),
               (FAST, 14, cycle): right(FAST, 14, cycle, VDD, order[1])}
    assert figures(changes)[f"n_zero_{FAST}mhz_v"] == pytest.approx(0.08)


@pytest.mark.parametrize("stage, judged", [(1, False), (2, False), (3, True), (4, True),
                                           (15, True), (16, False)])
def test_settled_stages(stage, judged):
    polarity = rows.CHAIN[stage - 1]
    cycle = FIRST[FAST] + 4
    changes = {(FAST, stage, cycle): right(FAST, stage, cycle, VDD, 0.3)}
    values = figures(changes)
    assert values[f"{polarity}_zero_{FAST}mhz_v"] == (pytest.approx(0.3) if judged else 0)
    assert values[f"wrong_samples_{FAST}mhz"] == 0


@pytest.mark.parametrize("cycle, judged", [(FIRST[FAST] - 1, False), (FIRST[FAST], True)])
def test_first_judged_cycle(cycle, judged):
    low = {(FAST, 3, cycle): right(FAST, 3, cycle, VDD, 0.3)}
    assert figures(low)[f"p_zero_{FAST}mhz_v"] == (pytest.approx(0.3) if judged else 0)
    wrong = {(FAST, 3, cycle): right(FAST, 3, cycle, 0.0, VDD)}
    assert figures(wrong)[f"wrong_samples_{FAST}mhz"] == int(judged)


@pytest.mark.parametrize("stage", [1, 16])
def test_wrong_samples_count_on_every_stage(stage):
    first, last = FIRST[SLOW] + 3, FIRST[SLOW] + 7
    changes = {(SLOW, stage, first): right(SLOW, stage, first, 0.0, VDD),
               (SLOW, stage, last): right(SLOW, stage, last, VDD, VDD)}
    assert figures(changes, rate=SLOW)[f"wrong_samples_{SLOW}mhz"] == 2


@pytest.mark.parametrize("offset, wrong", [(-0.001, 1), (0.001, 0)])
def test_wrong_sample_limit(offset, wrong):
    cycle = FIRST[FAST] + 8
    changes = {(FAST, 8, cycle): right(FAST, 8, cycle, VDD / 2 + offset, 0.0)}
    assert figures(changes)[f"wrong_samples_{FAST}mhz"] == wrong


@pytest.mark.parametrize("early, refused", [(0.0, False), (0.25, True)])
def test_light_run_end(early, refused):
    last = sample_time(len(rows.CHAIN), len(rows.light_bits(FAST)) - 1, rows.period(FAST))
    stop = last - early * rows.period(FAST)
    if refused:
        with pytest.raises(MeracError, match="sampled after the run ends"):
            figures(stop=stop)
    else:
        figures(stop=stop)


def test_light_figures_need_data_cycles():
    with pytest.raises(MeracError, match="leave none to judge"):
        rows.light_figures(light_wave(), FAST, rows.light_bits(FAST)[:FIRST[FAST]])


# ---- Post scripts ------------------------------------------------------------
BENCH_DATA = {"energy": (rows.ENERGY_DATA, lambda: rows.energy_probes()[1]),
              "light_load": (rows.LIGHT_DATA, lambda: rows.light_probes()[1])}


def test_energy_post_prints_every_figure(tmp_path, capsys):
    write_wrdata(tmp_path / rows.ENERGY_DATA, energy_wave(), rows.energy_probes()[1])
    rows.energy_post(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vdd_charge_ratio"]) == pytest.approx(95 / 52.5, rel=1e-5)
    assert len(printed) == 2 * 12 + 4


def test_light_post_prints_every_figure(tmp_path, capsys):
    write_wrdata(tmp_path / rows.LIGHT_DATA, light_wave(), rows.light_probes()[1])
    rows.light_post(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert len(printed) == 2 * 5
    assert printed[f"wrong_samples_{SLOW}mhz"] == "0"


@pytest.mark.parametrize("bench, wave, start", [
    ("energy", energy_wave, rows.ENERGY_RUN - rows.ENERGY_CYCLES * rows.period(SLOW)),
    ("light_load", light_wave, FIRST[SLOW] * rows.period(SLOW)),
])
@pytest.mark.parametrize("step, refused", [(shifter.DRIFT - 0.001, False),
                                           (shifter.DRIFT + 0.001, True)])
def test_post_needs_settled_bias_lines(tmp_path, monkeypatch, capsys, bench, wave, start, step,
                                       refused):
    name, names = BENCH_DATA[bench]
    full = wave()
    stop = rows.ENERGY_RUN if bench == "energy" else rows.LIGHT_RUN
    line, label = (f"vbp_{SLOW}", f"{SLOW} MHz") if bench == "energy" else \
        (f"vbp_{SLOW}_3", f"{SLOW} MHz, cells 13 to 16")
    full[line] = 0.44 + ramp(full["time"], start, stop, rows.period(SLOW), "VBP", step)
    write_wrdata(tmp_path / name, full, names())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rows.main([bench, "post"]) == (2 if refused else 0)
    out, err = capsys.readouterr()
    if refused:
        assert out == "" and f"{label}: VBP moves 11.0 mV" in err
    else:
        assert "vbp" not in err


def rows_of(columns, last):
    first = " ".join(["0"] * columns)
    return f"{first}\n{' '.join(['1e-9'] * (columns - 1))} {last}\n"


@pytest.mark.parametrize("bench", sorted(BENCH_DATA))
@pytest.mark.parametrize("text, message", [
    (None,                                         "wrdata file not found"),
    (lambda columns: rows_of(columns, "1.2V"),     ":2: not a row of numbers"),
    (lambda columns: rows_of(columns - 1, "1.2"),  "columns, expected"),
    (lambda columns: "",                           "is empty"),
], ids=["missing", "garbled", "columns", "empty"])
def test_post_refuses_bad_data(tmp_path, monkeypatch, capsys, bench, text, message):
    name, names = BENCH_DATA[bench]
    if text is not None:
        (tmp_path / name).write_text(text(2 * len(names())))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rows.main([bench, "post"]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert message in err


@pytest.mark.parametrize("bench, wave, message", [
    ("energy", lambda: energy_wave(stop=rows.ENERGY_RUN / 2), "the run ends at"),
    ("light_load", lambda: light_wave(stop=rows.LIGHT_RUN / 2), "sampled after the run ends"),
])
def test_post_refuses_a_short_run(tmp_path, monkeypatch, capsys, bench, wave, message):
    name, names = BENCH_DATA[bench]
    write_wrdata(tmp_path / name, wave(), names())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rows.main([bench, "post"]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert message in err


@pytest.mark.parametrize("argv", [[], ["levels", "post"]])
def test_command_needs_a_bench(argv, capsys):
    assert rows.main(argv) == 2
    assert "name a bench: energy, light_load" in capsys.readouterr().err


def test_light_lead_covers_the_bias_lead():
    assert rows.LIGHT_LEAD >= shifter.LEAD
    for rate in rows.RATES_MHZ:
        assert rows.first_judged(rate) * rows.period(rate) > rows.LIGHT_LEAD
