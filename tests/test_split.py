# ------------------------------------------------------------------------------
# test_split.py : energy split study of the SCAL cascade
# ------------------------------------------------------------------------------
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from merac import energy
from merac.cells import sizes
from merac.studies import feasibility, gates, split
from merac.studies.feasibility import CYCLES, FLUSH, STAGES, expected, rails
from merac.tech import MeracError, pdk_root

CASES = Path(__file__).parent / "cases" / "split"
VDD = 1.2
RATE = 200.0
PERIOD = 1e-6 / RATE


def fake_cells(folder, count):
    """scal_inv_p and scal_inv_n netlists holding count transistors each."""
    folder.mkdir(parents=True, exist_ok=True)
    for cell in split.CELLS.values():
        lines = [f".subckt {cell} A A_N Y Y_N PC VBP VBN VDD VSS"]
        lines += [f"X{index} Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u" for index in range(count)]
        lines += ["Cw0 A VSS 1e-16", f".ends {cell}"]
        (folder / f"{cell}.spice").write_text("\n".join(lines) + "\n")
    return folder


def elements(deck):
    return [line.split() for line in deck.splitlines()[1:]
            if line and not line.startswith(("*", "."))]


def lets(deck):
    """Terms of each part's power, from the control block."""
    out = {}
    for line in deck.splitlines():
        match = re.fullmatch(r"let p_(\w+) = (?:p_\1 \+ )?(.*)", line)
        if match:
            out.setdefault(match[1], []).append(match[2])
    return out


@pytest.fixture(scope="module")
def released():
    return split.cascade_bench(split.DESIGNS["released"], "tt", RATE)


# ---- Meters ------------------------------------------------------------------
def test_every_device_terminal_has_its_own_meter(released):
    meters = {fields[0]: fields[1:3] for fields in elements(released.deck)
              if fields[0].startswith("vm_")}
    terms = " ".join(term for terms in lets(released.deck).values() for term in terms)
    devices = [fields for fields in elements(released.deck) if fields[0].startswith("xs")]
    assert len(devices) == 14 * len(STAGES)
    for fields in devices:
        for index, node in enumerate(fields[1:5]):
            meter = f"vm_{fields[0]}_t{index}"
            assert node == f"{fields[0]}_t{index}"
            assert meters[meter][1] == node
            assert terms.count(f"i({meter})") == 1


def test_devices_take_their_roles(released):
    terms = lets(released.deck)
    wanted = {"source_p": "xs1_mp7", "switch_p": "xs1_mp3", "function_p": "xs1_mp6",
              "pair_p": "xs3_mp2", "restore_p": "xs1_mn14", "source_n": "xs2_mn7",
              "restore_n": "xs4_mp12"}
    for part, device in wanted.items():
        assert any(f"vm_{device}_t0" in term for term in terms[part]), part
    counts = {part: len(values) for part, values in terms.items()}
    assert counts["restore_p"] == counts["restore_n"] == 7 * 2
    assert counts["source_p"] == counts["source_n"] == 2
    assert counts["load"] == 2 * len(STAGES)


def test_power_term_is_voltage_times_meter_current(released):
    first = lets(released.deck)["source_p"][0].split(" + ")
    assert first == ["v(s1_xp)*i(vm_xs1_mp7_t0)", "v(vbp)*i(vm_xs1_mp7_t1)",
                     "v(vdd)*i(vm_xs1_mp7_t2)", "v(vdd)*i(vm_xs1_mp7_t3)"]


def test_meter_points_into_the_element():
    meters = split.Meters()
    line = meters.element("load", "c1 y1 0 4e-15")
    assert line == "c1 c1_t0 0 4e-15"
    assert meters.lines == ["vm_c1_t0 y1 c1_t0 0"]
    assert meters.terms == {"load": ["v(y1)*i(vm_c1_t0)"]}


@pytest.mark.parametrize("line, message", [
    ("r1 a b 1k",                             "not an instance or a capacitor"),
    ("x1 a b c sg13_lv_nmos w=1u l=0.13u",    "has 3 nodes, its model 4"),
    ("x1 a b c d e sg13_lv_nmos w=1u",        "has 5 nodes, its model 4"),
    ("x1 a b c d nokit w=1u",                 "no known model"),
])
def test_element_refused(line, message):
    with pytest.raises(MeracError, match=re.escape(message)):
        split.Meters().element("bias", line)


@pytest.mark.parametrize("name", ["XMP15", "XMN0", "XQ1", "XMP"])
def test_device_without_a_role_is_refused(name):
    with pytest.raises(MeracError, match="has no role"):
        split.device_number(name)


def test_topology_with_other_numbers_is_refused():
    rail_pair = gates.load(Path(__file__).parent / "cases" / "feasibility" / "rail_pair.toml")
    with pytest.raises(MeracError, match="topology 'rail_pair'"):
        split.schematic_gate(1, "p", rail_pair, gates.PORTS.split(), split.Meters())


# ---- Decks -------------------------------------------------------------------
def test_released_gate_takes_the_shifter_pair(released):
    names = {fields[0] for fields in elements(released.deck)}
    assert not names & {"bbp", "bbn"}
    assert {"xrp1", "xcp", "cptrack", "xrn1", "xcn", "cntrack", "vshp"} <= names
    assert released.sources == ("pc", "vdd", "vss", "shp", "shn", "a", "a_n")
    terms = " ".join(lets(released.deck)["bias"])
    for name in ("xrp1", "xlp9", "xtnn1", "xcp", "cptrack", "xln5"):
        assert f"i(vm_{name}_t0)" in terms


def test_former_cells_take_pc_copies(tmp_path):
    folder = fake_cells(tmp_path, 11)
    bench = split.cascade_bench(split.DESIGNS["former"], "tt", RATE, folder)
    names = {fields[0] for fields in elements(bench.deck)}
    assert {"bbp", "bbn", "vbp", "vbn"} <= names and "vshp" not in names
    assert bench.sources == ("pc", "vdd", "vss", "vbp", "vbn", "a", "a_n")
    assert set(bench.parts) == {"bias", "cell_p", "cell_n", "load"}
    assert f".include {(folder / 'scal_inv_p.spice').resolve()}" in bench.deck.splitlines()
    assert "x3 x3_t0 x3_t1 x3_t2 x3_t3 x3_t4 x3_t5 x3_t6 x3_t7 x3_t8 scal_inv_p" in bench.deck
    assert "vm_x3_t4 pc x3_t4 0" in bench.deck


@pytest.mark.parametrize("design, count, accepted", [
    ("former", 10, False),
    ("former", 11, True),
    ("former", 12, False),
    ("drawn",  13, False),
    ("drawn",  14, True),
    ("drawn",  15, False),
])
def test_extracted_cells_must_hold_the_design(tmp_path, design, count, accepted):
    folder = fake_cells(tmp_path, count)
    if accepted:
        split.cascade_bench(split.DESIGNS[design], "tt", RATE, folder)
    else:
        with pytest.raises(MeracError, match=f"holds {count} transistors"):
            split.cascade_bench(split.DESIGNS[design], "tt", RATE, folder)


def test_missing_extracted_cells_are_refused(tmp_path):
    with pytest.raises(MeracError, match="no extracted netlist"):
        split.cascade_bench(split.DESIGNS["drawn"], "tt", RATE, tmp_path)
    with pytest.raises(MeracError, match="no extracted netlist"):
        split.static_bench("tt", RATE, tmp_path)


def data_points(deck, source):
    match = re.search(rf"^{source} \S+ 0 pwl\(([^)]*)\)", deck, re.MULTILINE)
    values = [float(field) for field in match[1].split()]
    return values[0::2], values[1::2]


@pytest.mark.parametrize("rate", split.RATES_MHZ)
def test_data_swaps_in_every_window_cycle(tmp_path, rate):
    period = 1e-6 / rate
    (tmp_path / f"{split.STATIC}.spice").write_text("* probe\n")
    pattern = feasibility.PATTERNS[split.PATTERN]
    decks = [(split.cascade_bench(split.DESIGNS["former_schematic"], "tt", rate).deck, "vdata", 1),
             (split.static_bench("tt", rate, tmp_path).deck, "vin", VDD)]
    for deck, source, high in decks:
        times, levels = data_points(deck, source)
        for cycle in range(CYCLES - feasibility.ENERGY_CYCLES, CYCLES + 1):
            wanted = high * pattern[cycle % len(pattern)]
            assert np.interp(cycle * period, times, levels) == wanted


def test_runs_end_after_the_flush():
    deck = split.cascade_bench(split.DESIGNS["released"], "ss_cold", 100.0).deck
    assert ".tran 2.000e-11 2.200000e-07 0 1.000e-10" in deck.splitlines()
    assert ".temp -40" in deck.splitlines()


def test_legal_start_with_shifter_troughs():
    line = split.legal_start(split.data(), VDD, {"vbp_src": 0.439})
    assert line.startswith(".ic v(vbp_src)=0.439 v(y1)=0.480 v(y1_n)=0.000 v(y2)=0.000 v(y2_n)=1.200")


# ---- Balance -----------------------------------------------------------------
@pytest.mark.parametrize("parts, accepted", [
    (1.0099, True),
    (1.0101, False),
    (0.9901, True),
    (0.9899, False),
])
def test_balance_limit_both_ways(parts, accepted):
    supplies = 26.5e-15
    if accepted:
        assert split.balance(parts * supplies, supplies) == pytest.approx(parts - 1)
    else:
        with pytest.raises(MeracError, match="limit 1 %"):
            split.balance(parts * supplies, supplies)


@pytest.mark.parametrize("parts, supplies, message", [
    (math.nan, 1e-15,   "not both finite"),
    (1e-15, math.inf,   "not both finite"),
    (1e-15, 0.0,        "not a positive figure"),
    (-1e-15, -1e-15,    "not a positive figure"),
])
def test_balance_refused(parts, supplies, message):
    with pytest.raises(MeracError, match=message):
        split.balance(parts, supplies)


# ---- Figures -----------------------------------------------------------------
def static_wave(bench, powers=None, stop=(CYCLES + FLUSH) * PERIOD):
    """Steady sources: VDD delivers 12 uW, the input 0.6 uW, VSS takes 10 uA in."""
    time = np.linspace(0, stop, 881)
    volts = {"vdd": VDD, "vss": 0.0, "s0": 0.6}
    branches = {"vdd": -10e-6, "vss": 10e-6, "s0": -1e-6}
    powers = powers or {"cell": 12.4e-6, "load": 0.2e-6}
    wave = {"time": time}
    for source in bench.sources:
        wave[source] = np.full(time.size, volts[source])
        wave[f"{source}_branch"] = np.full(time.size, branches[source])
    for part in bench.parts:
        wave[f"p_{part}"] = np.full(time.size, powers[part])
    return wave


@pytest.fixture
def static(tmp_path):
    (tmp_path / f"{split.STATIC}.spice").write_text("* probe\n")
    return split.static_bench("tt", RATE, tmp_path)


def test_figures_of_steady_sources(static):
    values = split.figures(static_wave(static), static, VDD, RATE)
    assert values["energy_fj"] == pytest.approx(60.0, rel=1e-9)
    assert values["inputs_fj"] == pytest.approx(3.0, rel=1e-9)
    assert values["sources_fj"]["vss"] == 0
    assert values["parts_fj"] == pytest.approx({"cell": 62.0, "load": 1.0}, rel=1e-9)
    assert values["vdd_charge_fc"] == pytest.approx(50.0, rel=1e-9)
    assert values["vss_charge_fc"] == pytest.approx(50.0, rel=1e-9)
    assert values["balance"] == pytest.approx(0.0, abs=1e-9)
    assert "passed" not in values and "pc_delivered_fj" not in values


@pytest.mark.parametrize("powers", [
    {"cell": 2 * 12.4e-6, "load": 0.2e-6},
    {"cell": -12.4e-6, "load": 0.2e-6},
    {"cell": 12.4e-6, "load": 0.2e-6 + 0.0102 * 12.6e-6},
], ids=["doubled", "sign", "one_past"])
def test_figures_refuse_parts_that_miss_the_supplies(static, powers):
    with pytest.raises(MeracError, match="the parts add up to"):
        split.figures(static_wave(static, powers), static, VDD, RATE)


@pytest.mark.parametrize("end, refused", [(CYCLES - 0.01, True), (CYCLES, False)])
def test_run_must_reach_the_last_data_cycle(static, end, refused):
    wave = static_wave(static, stop=end * PERIOD)
    if refused:
        with pytest.raises(MeracError, match="before the last data cycle"):
            split.figures(wave, static, VDD, RATE)
    else:
        split.figures(wave, static, VDD, RATE)


def cascade_wave(bench, outputs="ideal"):
    """PC swings and returns part of its energy, every part steady, and outputs
    that hold the expected value around each sampling point."""
    time = np.linspace(0, (CYCLES + FLUSH) * PERIOD, 2201)
    wave = {"time": time}
    for source in bench.sources:
        wave[source] = np.full(time.size, VDD if source == "vdd" else 0.0)
        wave[f"{source}_branch"] = np.zeros(time.size)
    wave["pc"] = 0.5 * VDD * (1 - np.cos(2 * np.pi * time / PERIOD))
    wave["pc_branch"] = -4e-6 * np.sin(2 * np.pi * time / PERIOD) - 1e-6
    wave["vdd_branch"][:] = -5e-6
    bits = split.data()
    for index in range(1, len(STAGES) + 1):
        cycle = np.clip(np.floor(time / PERIOD - index / 2 + 0.5), 0, len(bits) - 1).astype(int)
        one = np.array([expected(index, bits[number]) for number in cycle], dtype=bool)
        if outputs == "stuck":
            one[:] = False
        out, out_n = rails(index)
        wave[out] = np.where(one, VDD, 0.0)
        wave[out_n] = np.where(one | (outputs == "stuck"), 0.0, VDD)
    for part in bench.parts:
        wave[f"p_{part}"] = np.zeros(time.size)
    window = feasibility.data_window(wave, PERIOD)
    supplied = sum(energy.per_cycle(window["time"], window[source], window[f"{source}_branch"],
                                    PERIOD, feasibility.ENERGY_CYCLES) for source in bench.sources)
    wave["p_cell_p"] = np.full(time.size, supplied / PERIOD)
    return wave


@pytest.fixture
def former(tmp_path):
    return split.cascade_bench(split.DESIGNS["former"], "tt", RATE, fake_cells(tmp_path, 11))


def test_cascade_figures(former):
    values = split.figures(cascade_wave(former), former, VDD, RATE)
    assert values["passed"] and values["reason"] == ""
    assert values["pc_delivered_fj"] - values["pc_returned_fj"] == pytest.approx(
        values["sources_fj"]["pc"], rel=1e-9)
    assert values["pc_returned_fj"] > 0
    assert values["energy_fj"] == pytest.approx(values["sources_fj"]["pc"] + 6 * 5, rel=1e-9)


def test_cascade_that_never_overturns_is_marked(former):
    values = split.figures(cascade_wave(former, "stuck"), former, VDD, RATE)
    assert not values["passed"] and values["reason"] == "stage 1 never settles"


def test_parts_are_grouped_over_both_gate_types():
    parts = {"source_p": 1.0, "source_n": 2.0, "bias": 3.0, "restore_n": 4.0}
    assert split.grouped(parts) == {"source": 3.0, "bias": 3.0, "restore": 4.0}


# ---- Run data ----------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    (None,           "not found"),
    ("garbled.dat",  "not a row of numbers"),
    ("short.dat",    "14 columns, expected 16"),
])
def test_run_data_refused(tmp_path, static, case, message):
    if case:
        shutil.copy(CASES / case, tmp_path / split.DATA)
    with pytest.raises(MeracError, match=message):
        split.read(tmp_path, static)


def test_power_per_cycle():
    time = np.array([0.0, 0.4, 1.3, 2.0, 2.7]) * PERIOD
    assert energy.power_per_cycle(time, np.full(time.size, 3e-6), PERIOD, 2) == pytest.approx(
        3e-6 * PERIOD, rel=1e-12)
    ramp = energy.power_per_cycle(time, 1e3 * time, PERIOD, 1)
    assert ramp == pytest.approx(1e3 * (time[-1] ** 2 - (time[-1] - PERIOD) ** 2) / 2, rel=1e-12)


@pytest.mark.parametrize("cycles, power, message", [
    (3, np.ones(5),  "shorter than 3 cycles"),
    (1, np.ones(4),  "not 1-D arrays of one length"),
])
def test_power_per_cycle_refused(cycles, power, message):
    time = np.array([0.0, 0.4, 1.3, 2.0, 2.7]) * PERIOD
    with pytest.raises(MeracError, match=message):
        energy.power_per_cycle(time, power, PERIOD, cycles)


# ---- Report and command ------------------------------------------------------
def test_energy_table_marks_failures_and_errors():
    results = {("released", "tt", 100.0): {"energy_fj": 32.07, "passed": True},
               ("released", "tt", 200.0): {"energy_fj": 26.45, "passed": False}}
    lines = split.energy_table(results, ["released"], ["tt"], [100.0, 150.0, 200.0])
    assert lines[-1].split() == ["released", "tt", "32.07", "error", "26.45*"]


@pytest.mark.parametrize("argv, message", [
    ([],                                  "no design given"),
    (["--released", "--corners", "nokit"], "unknown corner 'nokit'"),
    (["--released", "--rates", "fast"],   "are not numbers"),
    (["--former", "nowhere"],             "no extracted netlist"),
    (["--static", "nowhere"],             "no extracted netlist"),
])
def test_command_refused(argv, message, capsys):
    assert split.main(argv) == 2
    assert message in capsys.readouterr().err


def outcome(passed=True, error=""):
    values = {"energy_fj": 26.45, "inputs_fj": 0.11, "sources_fj": {"pc": 8.8, "vdd": 15.65},
              "vdd_charge_fc": 13.04, "vss_charge_fc": 15.05, "parts_fj": {"pair_p": 26.56},
              "parts_total_fj": 26.56, "balance": 0.0, "passed": passed,
              "reason": "" if passed else "stage 1 never settles"}
    return [(("released", "tt", RATE), None if error else values, error)]


@pytest.mark.parametrize("result, status", [
    (outcome(),                         0),
    (outcome(passed=False),             1),
    (outcome(error="ngspice stopped"),  2),
], ids=["passed", "failed", "error"])
def test_command_status(tmp_path, monkeypatch, capsys, result, status):
    monkeypatch.setattr(split, "run_all", lambda *arguments: result)
    argv = ["--released", "--corners", "tt", "--rates", f"{RATE:g}", "--out", str(tmp_path)]
    assert split.main(argv) == status
    report = (tmp_path / "report.json").read_text()
    assert '"design": "released"' in report
    printed = capsys.readouterr()
    if status == 1:
        assert "functional failure" in printed.out and "26.45*" in printed.out
    if status == 2:
        assert "ngspice stopped" in printed.err


# ---- Runs on ngspice ---------------------------------------------------------
@pytest.fixture(scope="module")
def released_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("released")
    return split.simulate(split.DESIGNS["released"], "tt", RATE, folder, None)


def test_released_run_balances(released_run):
    bench, wave = released_run
    values = split.figures(wave, bench, VDD, RATE)
    assert values["passed"], values["reason"]
    assert abs(values["balance"]) < split.BALANCE / 10
    assert values["pc_returned_fj"] > 0 and values["sources_fj"]["shp"] > 0


@pytest.mark.parametrize("part, factor", [("source_p", -1.0), ("pair_n", 2.0), ("bias", 0.0)])
def test_released_run_catches_a_wrong_part(released_run, part, factor):
    bench, wave = released_run
    wave = dict(wave, **{f"p_{part}": factor * wave[f"p_{part}"]})
    with pytest.raises(MeracError, match="the parts add up to"):
        split.figures(wave, bench, VDD, RATE)


def test_static_command(tmp_path, capsys):
    kit = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    shutil.copy(kit, tmp_path / f"{split.STATIC}.spice")
    argv = ["--static", str(tmp_path), "--corners", "tt", "--rates", f"{RATE:g}",
            "--out", str(tmp_path / "out"), "--jobs", "1"]
    assert split.main(argv) == 0
    run = json.loads((tmp_path / "out" / "report.json").read_text())["runs"]
    assert len(run) == 1 and run[0]["error"] == ""
    assert abs(run[0]["balance"]) < split.BALANCE / 10
    assert run[0]["energy_fj"] > 0 and run[0]["parts_fj"]["cell"] > 0
    assert "static             tt" in capsys.readouterr().out
