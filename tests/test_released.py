# ------------------------------------------------------------------------------
# test_released.py : released gate, shifter pair and candidate study
# ------------------------------------------------------------------------------
import math
import re

import numpy as np
import pytest

from merac import spice
from merac.cells import sizes
from merac.studies import feasibility, gates, shifter
from merac.studies.feasibility import Result, Stage
from merac.tech import MeracError

SOURCE = sizes.RELEASED["source"]
CAP = "w={0:.3f}u l={1:.3f}u".format(*sizes.SHIFTER["coupling"])


def devices(polarity):
    out = {}
    for line in gates.subckt("gate", polarity, gates.released()):
        if line.startswith("X"):
            fields = line.split()
            out[fields[0][1:]] = (fields[1:4], fields[5])
    return out


# ---- Netlist -----------------------------------------------------------------
def test_p_gate_switches_take_their_own_output():
    netlist = devices("p")
    assert netlist["MP3"] == (["Y", "Y", "n1"], "sg13_lv_pmos")
    assert netlist["MP4"] == (["Y_N", "Y_N", "n2"], "sg13_lv_pmos")


def test_p_gate_release_and_reset():
    netlist = devices("p")
    assert netlist["MN12"] == (["r1", "XP", "VSS"], "sg13_lv_nmos")
    assert netlist["MN13"] == (["r2", "XP", "VSS"], "sg13_lv_nmos")
    assert netlist["MN14"] == (["XP", "PC", "VSS"], "sg13_lv_nmos")
    assert len(netlist) == 14


def test_n_gate_is_the_mirror():
    netlist = devices("n")
    assert netlist["MN7"] == (["XN", "VBN", "VSS"], "sg13_lv_nmos")
    assert netlist["MP14"] == (["XN", "PC", "VDD"], "sg13_lv_pmos")
    assert netlist["MP12"] == (["r1", "XN", "VDD"], "sg13_lv_pmos")


def test_guarded_gate_keeps_its_pc_switches():
    lines = [line for line in gates.subckt("gate", "p", gates.former()) if line.startswith("XMP3 ")]
    assert len(lines) == 1 and lines[0].split()[2] == "PC"


# ---- Candidate files ---------------------------------------------------------
def write(tmp_path, text):
    path = tmp_path / "probe.toml"
    path.write_text(text)
    return path


def test_released_file_takes_the_size_table(tmp_path):
    candidate = gates.load(write(tmp_path, 'design = "released"\nload_ff = 4.0\nmatrix = true\n'))
    assert candidate.topology == "released" and candidate.bias == "shifter"
    assert candidate.sizes["p"] == sizes.RELEASED and candidate.matrix
    assert candidate.load_ff == 4.0 and candidate.name == "probe"


def test_former_file_takes_the_former_sizes(tmp_path):
    candidate = gates.load(write(tmp_path, 'design = "former"\nshift_n = 0.45\nload_ff = 8.0\n'))
    assert candidate.topology == sizes.FORMER_TOPOLOGY and candidate.bias == "pc"
    assert candidate.sizes["n"] == sizes.FORMER and not candidate.extracted
    assert (candidate.shift_p, candidate.shift_n, candidate.load_ff) == (0.0, 0.45, 8.0)


def test_cells_file_takes_the_shifter_pair(tmp_path):
    candidate = gates.load(write(tmp_path, 'design = "cells"\nfrequency_mhz = 300.0\n'))
    assert candidate.bias == "shifter" and candidate.extracted
    assert candidate.topology == sizes.TOPOLOGY and candidate.frequency_mhz == 300.0


@pytest.mark.parametrize("text, message", [
    ('design = "released"\nbias = "nokit"\n',                    "bias 'nokit'"),
    ('design = "cells"\nbias = "pc"\n',                          "bias = \"shifter\" only"),
    ('design = "cells"\nshift_p = 0.2\n',                        "the shifter pair takes none"),
    ('design = "released"\nshift_n = 0.1\n',                     "the shifter pair takes none"),
    ('design = "former"\nbias = "shifter"\nshift_n = 0.1\n',     "the shifter pair takes none"),
    ('design = "released"\ntopology = "paper"\n',                "takes no topology"),
    ('design = "former"\nsizes = {}\n',                          "takes no sizes"),
    ('design = "nokit"\n',                                       "design 'nokit'"),
])
def test_released_file_refused(tmp_path, text, message):
    with pytest.raises(MeracError, match=re.escape(message)):
        gates.load(write(tmp_path, text))


def test_matrix_probe_runs_every_case(tmp_path):
    probe = gates.load(write(tmp_path, 'design = "released"\nmatrix = true\n'
                                       '[misses]\n"ss/legal/010" = "fails"\n'))
    own = [case for case in feasibility.check_cases([probe]) if case[0] is probe]
    assert len(own) == len(spice.CORNERS) * len(feasibility.STARTS) * len(feasibility.PATTERNS)


def test_matrix_probe_still_checks_its_keys(tmp_path):
    probe = gates.load(write(tmp_path, 'design = "released"\nmatrix = true\n'
                                       '[misses]\n"ss/legal" = "fails"\n'))
    with pytest.raises(MeracError, match="is not CORNER/START/PATTERN"):
        feasibility.check_cases([probe])


# ---- Sources counted ---------------------------------------------------------
def test_shifter_replaces_the_bias_meters():
    assert feasibility.energy_sources(gates.released()) == ("pc", "vdd", "shp")
    assert feasibility.energy_sources(gates.decided()) == ("pc", "vdd", "shp")
    assert feasibility.energy_sources(gates.former()) == ("pc", "vdd", "vbp", "vbn")


def steady_wave(currents, period, cycles=feasibility.ENERGY_CYCLES + 1):
    time = np.linspace(0, cycles * period, 8 * cycles + 1)
    return {"time": time, **{name: np.full(time.size, value) for name, value in currents.items()}}


def test_supply_charges_add_the_shifter_supply():
    period = gates.released().period
    wave = steady_wave({"vdd_branch": -2e-6, "shp_branch": -0.5e-6, "vss_branch": 1e-6}, period)
    from_vdd, into_vss = feasibility.supply_charges(wave, gates.released())
    assert from_vdd == pytest.approx(2.5e-6 * period, rel=1e-9, abs=0)
    assert into_vss == pytest.approx(1e-6 * period, rel=1e-9, abs=0)
    pc_bias = gates.former()
    from_vdd, _ = feasibility.supply_charges(wave, pc_bias)
    assert from_vdd == pytest.approx(2e-6 * period, rel=1e-9, abs=0)


# ---- Shifter netlist ---------------------------------------------------------
def test_shifter_references_are_copies_of_the_sources():
    text = "\n".join(shifter.lines(SOURCE, (0.2, 0.5), 1.2, 3e-15))
    assert f"xrp1 cp cp shp shp sg13_lv_pmos w={SOURCE[0]:.3f}u l={SOURCE[1]:.3f}u" in text
    assert "xrn1 cn cn shn shn sg13_lv_nmos w=0.200u l=0.500u" in text


def test_shifter_limiters_are_on():
    # The limiter takes its reference's own rail on the gate; on the other rail
    # it would be off and the line would rest at the rail.
    netlist = {line.split()[0]: line.split() for line in shifter.lines(SOURCE, SOURCE, 1.2, 3e-15)}
    assert netlist["xlp0"][1:5] == ["cp", "shp", "lp0", "shn"]
    assert netlist["xln0"][1:5] == ["cn", "shn", "ln0", "shp"]


@pytest.mark.parametrize("side, count, rail", [("p", "limiter_p_count", "shn"),
                                               ("n", "limiter_n_count", "shp")])
def test_shifter_limiter_stacks_stay_in_the_model_range(side, count, rail):
    netlist = [line.split() for line in shifter.lines(SOURCE, SOURCE, 1.2, 3e-15)
               if line.startswith(f"xl{side}")]
    assert len(netlist) == sizes.SHIFTER[count]
    assert netlist[-1][3] == rail
    assert all(float(fields[-1][2:-1]) <= 10.0 for fields in netlist)


def test_shifter_lines_carry_the_track():
    text = shifter.lines(SOURCE, SOURCE, 1.2, 3.072e-15)
    assert "cptrack vbp_src 0 3.0720e-15" in text and "cntrack vbn_src 0 3.0720e-15" in text


def test_shifter_copies_take_a_suffix():
    lines = shifter.lines(SOURCE, SOURCE, "vdd_200", 3.072e-15, suffix="_200", pc="pc_200")
    assert lines[:3] == ["bshp_200 shp_src_200 0 v = v(vdd_200)", "vshp_200 shp_200 shp_src_200 0",
                         "vshn_200 shn_200 0 0"]
    assert f"xcp_200 pc_200 vbp_src_200 cap_cmim {CAP}" in lines
    assert "cntrack_200 vbn_src_200 0 3.0720e-15" in lines
    assert "xtnp1_200 rn0_200 shn_200 vbn_src_200 shp_200 sg13_lv_pmos w=0.150u l=4.000u" in lines
    kept = {"sg13_lv_pmos", "sg13_lv_nmos", "cap_cmim", "0", "v", "=", "3.0720e-15"}
    for line in lines:
        names = [field.strip("v()") for field in line.split() if field not in kept and "=" not in field]
        assert all(name.endswith("_200") for name in names), line


# ---- Settling in the benches -------------------------------------------------
PERIOD = 5e-9


def lines_wave(step_p=0.0, step_n=0.0, at=6.2 * PERIOD, cycles=10):
    """Steady lines that step by step_p (VBP) and step_n (VBN) at time at."""
    time = np.linspace(0, cycles * PERIOD, 40 * cycles + 1)
    after = time >= at
    return time, 0.44 + step_p * after, 0.55 + step_n * after


def ramp_wave(change_p=0.0, change_n=0.0, ripple=0.0, cycles=10):
    """Lines that move by change_p over the PC troughs and change_n over the
    PC peaks from 2 periods to the end, with a ripple that takes the other
    sign at each sample."""
    time = np.linspace(0, cycles * PERIOD, 40 * cycles + 1)
    troughs = np.clip((time - 2 * PERIOD) / ((cycles - 2) * PERIOD), 0, 1)
    peaks = np.clip((time - 2.5 * PERIOD) / ((cycles - 3) * PERIOD), 0, 1)
    alternate = ripple * np.sign(np.cos(np.pi * (time / PERIOD - 0.25)))
    return time, 0.44 + change_p * troughs + alternate, 0.55 + change_n * peaks + alternate


def test_steady_lines_have_settled():
    time, vbp, vbn = lines_wave()
    assert shifter.drift(time, vbp, vbn, 2 * PERIOD, 10 * PERIOD, PERIOD) == \
        pytest.approx({"VBP": 0.0, "VBN": 0.0}, abs=1e-12)
    shifter.require_settled(time, vbp, vbn, 2 * PERIOD, 10 * PERIOD, PERIOD)


@pytest.mark.parametrize("line", ["VBP", "VBN"])
@pytest.mark.parametrize("sign", [1, -1])
def test_drift_just_past_its_limit_in_both_directions(line, sign):
    change = sign * (shifter.DRIFT + 0.001)
    time, vbp, vbn = ramp_wave(**{f"change_{line[-1].lower()}": change})
    assert shifter.drift(time, vbp, vbn, 2 * PERIOD, 10 * PERIOD, PERIOD)[line] == \
        pytest.approx(abs(change))
    with pytest.raises(MeracError, match=f"{line} moves 11.0 mV"):
        shifter.require_settled(time, vbp, vbn, 2 * PERIOD, 10 * PERIOD, PERIOD)
    time, vbp, vbn = ramp_wave(**{f"change_{line[-1].lower()}": sign * (shifter.DRIFT - 0.001)})
    shifter.require_settled(time, vbp, vbn, 2 * PERIOD, 10 * PERIOD, PERIOD)


def test_ripple_is_not_drift():
    # A ripple of 15 mV each way over forty judged cycles is settled, and with
    # a move just past the limit on top it is not.
    stop = 42 * PERIOD
    time, vbp, vbn = ramp_wave(ripple=0.015, cycles=42)
    drifts = shifter.drift(time, vbp, vbn, 2 * PERIOD, stop, PERIOD)
    assert max(drifts.values()) < shifter.DRIFT / 2
    time, vbp, vbn = ramp_wave(change_p=shifter.DRIFT + 0.003, ripple=0.015, cycles=42)
    with pytest.raises(MeracError, match="VBP moves"):
        shifter.require_settled(time, vbp, vbn, 2 * PERIOD, stop, PERIOD)


def test_step_in_the_window_is_drift():
    time, vbp, vbn = lines_wave(step_n=shifter.DRIFT + 0.001)
    with pytest.raises(MeracError, match="VBN moves"):
        shifter.require_settled(time, vbp, vbn, 2 * PERIOD, 10 * PERIOD, PERIOD)


def test_drift_reads_vbp_at_troughs_and_vbn_at_peaks():
    time, vbp, vbn = lines_wave()
    swing = 0.3 * np.cos(2 * np.pi * time / PERIOD)
    drifts = shifter.drift(time, vbp - swing, vbn - swing, 2 * PERIOD, 10 * PERIOD, PERIOD)
    assert drifts == pytest.approx({"VBP": 0.0, "VBN": 0.0}, abs=1e-9)


def test_drift_before_the_window_is_not_judged():
    time, vbp, vbn = lines_wave(step_p=0.2, at=1.2 * PERIOD)
    shifter.require_settled(time, vbp, vbn, 2 * PERIOD, 10 * PERIOD, PERIOD)
    with pytest.raises(MeracError, match="VBP moves"):
        shifter.require_settled(time, vbp, vbn, PERIOD, 10 * PERIOD, PERIOD)


def test_drift_names_the_copy():
    time, vbp, vbn = lines_wave(step_n=0.05)
    with pytest.raises(MeracError, match="^100 MHz: VBN moves"):
        shifter.require_settled(time, vbp, vbn, 0, 10 * PERIOD, PERIOD, "100 MHz: ")


@pytest.mark.parametrize("start, stop, message", [
    (8.6 * PERIOD, 10 * PERIOD, "fewer than two PC troughs and peaks"),
    (2 * PERIOD, 10.5 * PERIOD, "after the run ends"),
])
def test_drift_refuses_a_window_it_cannot_judge(start, stop, message):
    time, vbp, vbn = lines_wave()
    with pytest.raises(MeracError, match=message):
        shifter.drift(time, vbp, vbn, start, stop, PERIOD)


def test_lead_is_whole_cycles():
    assert shifter.lead_cycles(5e-9) * 5e-9 == pytest.approx(shifter.LEAD)
    assert shifter.lead_cycles(10e-9) * 10e-9 == pytest.approx(shifter.LEAD)
    assert shifter.lead_cycles(7e-9) * 7e-9 >= shifter.LEAD


def fake_run(log):
    def run(deck, folder, name):
        (folder / f"{name}.log").write_text(log)
        return folder
    return run


SETTLED = ("vbp_trough = 4.37e-01\nvbn_trough = -7.9e-02\nvbp_peak = 1.2\nvbn_peak = 0.6\n"
           "cp = 0.73\ncn = 0.28\nsupply = -3.4e-07\n")


def test_trough_levels_read_both_lines(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(SETTLED))
    levels = shifter.trough_levels(spice.corner("tt"), 5e-9, SOURCE, SOURCE, 3e-15, tmp_path)
    assert levels == pytest.approx((0.437, -0.079))


@pytest.mark.parametrize("log", [SETTLED.replace("vbn_trough = -7.9e-02\n", ""),
                                 SETTLED.replace("cn = 0.28", "cn = x"), ""])
def test_trough_levels_refuse_a_missing_figure(tmp_path, monkeypatch, log):
    monkeypatch.setattr(spice, "run", fake_run(log))
    with pytest.raises(MeracError, match="no "):
        shifter.trough_levels(spice.corner("tt"), 5e-9, SOURCE, SOURCE, 3e-15, tmp_path)


# ---- Shared shifter runs -----------------------------------------------------
def test_cases_share_one_settled_shifter_run():
    cells, slow = gates.decided(4.0, extracted=True), gates.decided(4.0, 100.0, extracted=True)
    key = feasibility.bias_key(cells, "tt", "legal")
    assert key == feasibility.bias_key(cells, "tt", "high") == feasibility.bias_key(
        gates.released(4.0), "tt", "low")
    assert key != feasibility.bias_key(slow, "tt", "legal")
    assert key != feasibility.bias_key(cells, "ss", "legal")
    assert feasibility.bias_key(cells, "tt", "rest") is None
    assert feasibility.bias_key(gates.former(), "tt", "legal") is None
    assert feasibility.key_folder(key) == "tt_200MHz_{0:g}x{1:g}_{0:g}x{1:g}".format(*SOURCE)


def test_failed_shifter_run_fails_its_cases(tmp_path):
    result = feasibility._case((gates.released(), "tt", "legal", "010", tmp_path, "unused",
                                "no vbp_trough in shifter.log"))
    assert not result.passed
    assert result.reason == "run failed: shifter pair: no vbp_trough in shifter.log"


def test_shifter_run_error_is_passed_on(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(""))
    key = feasibility.bias_key(gates.released(), "tt", "legal")
    assert feasibility._settled((key, tmp_path)).startswith("no vbp_trough in ")


# ---- Candidate study ---------------------------------------------------------
def stage(index, one_min, zero_max, settle=0):
    return Stage(index, [], settle, one_min, zero_max)


def result(name, corner="tt", passed=True, energy=10.0, vdd_charge=5.0, vss_charge=6.0,
           stages=()):
    return Result(name, corner, "legal", "0111", list(stages), passed,
                  "" if passed else "stage 1 never settles", energy, vdd_charge, vss_charge)


@pytest.mark.parametrize("order", [(1.15, 1.05), (1.05, 1.15)])
def test_light_levels_take_the_worst_in_both_orders(order):
    stages = [stage(1, order[0], 0.02), stage(2, 1.2, 0.01), stage(3, order[1], 0.07)]
    worst = feasibility.light_levels(result("c@light_200MHz", stages=stages))
    assert worst["p_one_drop"] == pytest.approx(0.15)
    assert worst["p_zero"] == pytest.approx(0.07)
    assert worst["n_one_drop"] == pytest.approx(0.0, abs=1e-12)


def test_light_levels_skip_the_last_stage():
    stages = [stage(1, 1.2, 0.0), stage(2, 1.2, 0.0), stage(3, 1.2, 0.0), stage(4, 0.6, 0.6)]
    worst = feasibility.light_levels(result("c@light_200MHz", stages=stages))
    assert max(worst.values()) == pytest.approx(0.0, abs=1e-12)


def test_light_levels_refuse_an_unsettled_stage():
    stages = [stage(1, math.inf, -math.inf, math.inf), stage(2, 1.2, 0.0), stage(3, 1.2, 0.0)]
    with pytest.raises(MeracError, match="never settles"):
        feasibility.light_levels(result("c@light_200MHz", stages=stages))


def study_results(slow_charge=7.0, fast_charge=5.0, light_passed=True):
    results = [result("c"), result("c", passed=False)]
    for rate, charge in ((200.0, fast_charge), (150.0, 6.0), (100.0, slow_charge)):
        results.append(result(f"c@energy_{rate:g}MHz", energy=charge * 2, vdd_charge=charge,
                              vss_charge=charge / 2))
    levels = [stage(1, 1.19, 0.01), stage(2, 1.18, 0.02), stage(3, 1.17, 0.03)]
    for rate in feasibility.LIGHT_RATES_MHZ:
        for corner in feasibility.LIGHT_CORNERS:
            results.append(result(f"c@light_{rate:g}MHz", corner, light_passed, stages=levels))
    return results


@pytest.mark.parametrize("slow, fast, ratio", [(7.0, 5.0, 1.4), (5.0, 7.0, 0.714)])
def test_study_ratio_is_slow_over_fast(slow, fast, ratio):
    candidate = gates.released()
    candidate.name = "c"
    report = feasibility.study_report(candidate, study_results(slow, fast))
    assert report["vdd_charge_ratio"] == pytest.approx(ratio, abs=1e-3)
    assert report["vss_charge_ratio"] == pytest.approx(ratio, abs=1e-3)
    assert report["passed"] == 1 and report["cases"] == 2


def test_study_needs_every_energy_run():
    candidate = gates.released()
    candidate.name = "c"
    results = [item for item in study_results() if item.candidate != "c@energy_150MHz"]
    with pytest.raises(MeracError, match="0 energy runs"):
        feasibility.study_report(candidate, results)


def test_study_reports_a_failed_light_run():
    candidate = gates.released()
    candidate.name = "c"
    report = feasibility.study_report(candidate, study_results(light_passed=False))
    assert report["light_levels_v"] is None and "never settles" in report["light_failed"]


def test_study_cases_cover_rates_and_light_loads():
    cases = feasibility.study_cases(gates.released(4.0))
    energy = {case[0].frequency_mhz for case in cases if "@energy_" in case[0].name}
    light = {(case[0].frequency_mhz, case[1]) for case in cases if "@light_" in case[0].name}
    assert energy == set(feasibility.STUDY_RATES_MHZ)
    assert len(light) == len(feasibility.LIGHT_RATES_MHZ) * len(feasibility.LIGHT_CORNERS)
    assert all(case[0].load_ff == feasibility.LIGHT_LOAD_FF for case in cases if "@light_" in case[0].name)


def test_data_window_drops_the_flush_cycles():
    period = 5e-9
    time = np.linspace(0, (feasibility.CYCLES + feasibility.FLUSH) * period, 221)
    window = feasibility.data_window({"time": time, "vdd": time * 0 + 1.2}, period)
    assert window["time"][-1] == pytest.approx(feasibility.CYCLES * period)
    assert window["vdd"].size == window["time"].size


# ---- Pair offset -------------------------------------------------------------
@pytest.mark.parametrize("polarity, value", [("p", "0.0800"), ("n", "-0.0800")])
def test_pair_offset_weakens_device_one(tmp_path, polarity, value):
    candidate = gates.load(write(tmp_path, 'design = "released"\npair_offset_mv = 80.0\n'))
    netlist = gates.subckt("gate", polarity, candidate)
    assert f"VOFFSET g1 Y_N {value}" in netlist
    assert next(line for line in netlist if line.startswith(f"XM{polarity.upper()}1 ")).split()[2] == "g1"


def test_cells_take_no_pair_offset(tmp_path):
    with pytest.raises(MeracError, match="no pair_offset_mv"):
        gates.load(write(tmp_path, 'design = "cells"\npair_offset_mv = 80.0\n'))


def test_shifter_supply_follows_a_node():
    text = shifter.lines(SOURCE, SOURCE, "vdd", 3e-15)
    assert text[:3] == ["bshp shp_src 0 v = v(vdd)", "vshp shp shp_src 0", "vshn shn 0 0"]
    assert shifter.lines(SOURCE, SOURCE, 1.08, 3e-15)[:2] == ["vshp shp 0 1.08", "vshn shn 0 0"]
