# ------------------------------------------------------------------------------
# test_energy.py : energy and charge per cycle and their reference points
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import pytest

from merac import energy, spice
from merac.tech import MeracError

CASES = Path(__file__).parent / "cases" / "energy"
TOLERANCE = 0.05
CYCLES = 2
PERIOD = 10e-9
GRID = np.array([0.0, 0.35, 1.7, 2.2, 3.05, 3.9, 4.6]) * PERIOD


def near(measured, expected):
    return abs(measured - expected) <= TOLERANCE * abs(expected)


def deviation(measured, expected, unit="fJ"):
    return (f"{measured * 1e15:.2f} {unit} against {expected * 1e15:.2f} {unit} "
            f"({100 * (measured / expected - 1):+.1f} %)")


def deck_values(name):
    values = {}
    for line in (CASES / f"{name}.sp").read_text().splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match[1]] = float(match[2])
    return values


def simulate(name, folder, vectors):
    spice.run((CASES / f"{name}.sp").read_text(), folder, name)
    return energy.read_wrdata(folder / f"{name}.dat", vectors)


def steady(power, volts=1.2):
    return GRID, np.full(GRID.size, volts), np.full(GRID.size, -power / volts)


# ---- Reference points --------------------------------------------------------
def test_rc_power_clock(tmp_path):
    values = deck_values("rc_pc")
    wave = simulate("rc_pc", tmp_path, ["pc", "branch"])
    period = 1 / values["freq"]
    measured = energy.per_cycle(wave["time"], wave["pc"], wave["branch"], period, CYCLES)

    omega_rc = 2 * math.pi * values["freq"] * values["res"] * values["cap"]
    expected = math.pi * omega_rc * values["cap"] * values["amp"] ** 2 / (1 + omega_rc ** 2)
    assert near(measured, expected), deviation(measured, expected)


def test_rc_power_clock_parts(tmp_path):
    values = deck_values("rc_pc")
    wave = simulate("rc_pc", tmp_path, ["pc", "branch"])
    period = 1 / values["freq"]
    delivered, returned = energy.parts_per_cycle(wave["time"], wave["pc"], wave["branch"], period,
                                                 CYCLES)

    # Steady state of the series RC, integrated densely over one period
    omega = 2 * math.pi * values["freq"]
    time = np.linspace(0, period, 200001)
    admittance = 1j * omega * values["cap"] / (1 + 1j * omega * values["res"] * values["cap"])
    current = np.real(-values["amp"] * admittance * np.exp(1j * omega * time))
    power = (values["amp"] - values["amp"] * np.cos(omega * time)) * current
    expected_delivered = np.trapezoid(np.maximum(power, 0), time)
    expected_returned = -np.trapezoid(np.minimum(power, 0), time)
    assert near(delivered, expected_delivered), deviation(delivered, expected_delivered)
    assert near(returned, expected_returned), deviation(returned, expected_returned)
    net = energy.per_cycle(wave["time"], wave["pc"], wave["branch"], period, CYCLES)
    assert delivered - returned == pytest.approx(net, rel=1e-9, abs=0)


def test_switched_capacitor_charge(tmp_path):
    values = deck_values("switched_cap")
    wave = simulate("switched_cap", tmp_path, ["vdd", "vdd_branch", "vss_branch"])
    period = 1 / values["freq"]
    taken = energy.charge_per_cycle(wave["time"], wave["vdd_branch"], period, CYCLES)
    given = -energy.charge_per_cycle(wave["time"], wave["vss_branch"], period, CYCLES)

    expected = values["cap"] * values["vsupply"]
    assert near(taken, expected), deviation(taken, expected, "fC")
    assert near(given, expected), deviation(given, expected, "fC")


def test_inverter(tmp_path):
    values = deck_values("inverter")
    wave = simulate("inverter", tmp_path, ["vdd", "branch"])
    period = 1 / values["freq"]
    measured = energy.per_cycle(wave["time"], wave["vdd"], wave["branch"], period, CYCLES)

    expected = values["cap"] * values["vsupply"] ** 2
    assert near(measured, expected), deviation(measured, expected)


# ---- Comparison limit --------------------------------------------------------
@pytest.mark.parametrize("factor, accepted", [
    (0.949, False),
    (0.951, True),
    (1.049, True),
    (1.051, False),
])
def test_limit(factor, accepted):
    expected = 11.19e-15
    measured = energy.per_cycle(*steady(factor * expected / PERIOD), PERIOD, CYCLES)
    assert near(measured, expected) is accepted


# ---- Integration -------------------------------------------------------------
def test_window_start():
    power = 2e-6
    measured = energy.per_cycle(*steady(power), PERIOD, CYCLES)
    assert measured == pytest.approx(power * PERIOD, rel=1e-12, abs=0)


def test_window_start_ramp():
    slope = 1e3
    volts = np.full(GRID.size, 1.0)
    start, end = GRID[-1] - CYCLES * PERIOD, GRID[-1]
    expected = slope * (end ** 2 - start ** 2) / 2 / CYCLES
    measured = energy.per_cycle(GRID, volts, -slope * GRID, PERIOD, CYCLES)
    assert measured == pytest.approx(expected, rel=1e-12, abs=0)


def test_returned_energy_counts_back():
    volts = np.full(GRID.size, 1.0)
    branch = np.where(GRID < 3.0 * PERIOD, -1e-6, 1e-6)
    assert energy.per_cycle(GRID, volts, branch, PERIOD, CYCLES) < 0


def test_parts_split_at_zero_crossing():
    time = np.array([0.0, 0.3, 1.0]) * PERIOD
    power = 4e-6 * (1 - 2 * time / PERIOD)
    delivered, returned = energy.parts_per_cycle(time, np.ones(3), -power, PERIOD, 1)
    assert delivered == pytest.approx(1e-6 * PERIOD, rel=1e-12, abs=0)
    assert returned == pytest.approx(1e-6 * PERIOD, rel=1e-12, abs=0)


@pytest.mark.parametrize("power, parts", [(2e-6, (2e-6 * PERIOD, 0.0)),
                                          (-2e-6, (0.0, 2e-6 * PERIOD))])
def test_parts_of_one_sign(power, parts):
    measured = energy.parts_per_cycle(*steady(power), PERIOD, CYCLES)
    assert measured == pytest.approx(parts, rel=1e-12, abs=1e-30)


def test_parts_add_up_to_per_cycle():
    volts = 0.6 - 0.6 * np.cos(2 * math.pi * GRID / PERIOD)
    branch = 1e-6 * np.array([-3.0, 2.0, -1.0, 0.5, 4.0, -2.5, 1.5])
    delivered, returned = energy.parts_per_cycle(GRID, volts, branch, PERIOD, CYCLES)
    assert delivered > 0 and returned > 0
    assert delivered - returned == pytest.approx(
        energy.per_cycle(GRID, volts, branch, PERIOD, CYCLES), rel=1e-12, abs=0)


def test_charge_window_start():
    current = 3e-6
    measured = energy.charge_per_cycle(GRID, np.full(GRID.size, -current), PERIOD, CYCLES)
    assert measured == pytest.approx(current * PERIOD, rel=1e-12, abs=0)


def test_charge_into_a_source_is_negative():
    measured = energy.charge_per_cycle(GRID, np.full(GRID.size, 3e-6), PERIOD, CYCLES)
    assert measured == pytest.approx(-3e-6 * PERIOD, rel=1e-12, abs=0)


def test_total_order():
    sources = [
        (np.full(GRID.size, 1.2), -1e-6 * (1 + GRID / PERIOD)),
        (0.6 - 0.6 * np.cos(2 * math.pi * GRID / PERIOD), np.full(GRID.size, -3e-9)),
        (np.full(GRID.size, 0.4), np.full(GRID.size, 2.5e-4)),
    ]
    forward = energy.total(GRID, sources, PERIOD, CYCLES)
    backward = energy.total(GRID, sources[::-1], PERIOD, CYCLES)
    assert forward == backward
    assert forward == pytest.approx(sum(energy.per_cycle(GRID, *source, PERIOD, CYCLES)
                                        for source in sources), rel=1e-12, abs=0)


# ---- wrdata reader -----------------------------------------------------------
def test_read_drops_repeated_time(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" 0 1.0 0 -2e-6\n 1e-9 1.1 1e-9 -3e-6\n 1e-9 1.1 1e-9 -4e-6\n 2e-9 1.2 2e-9 -5e-6\n")
    wave = energy.read_wrdata(path, ["pc", "branch"])
    assert wave["time"].tolist() == [0, 1e-9, 2e-9]
    assert wave["pc"].tolist() == [1.0, 1.1, 1.2]
    assert wave["branch"].tolist() == [-2e-6, -3e-6, -5e-6]


@pytest.mark.parametrize("text, message", [
    (None,                                   "not found"),
    ("",                                     "is empty"),
    ("0 1 0 2\n1e-9 1.2V 1e-9 2\n",          ":2: not a row of numbers"),
    ("0 1 0 2\n1e-9 1 1e-9\n",               ":2: 3 columns, expected 4"),
    ("0 1 0 2\n1e-9 nan 1e-9 2\n",           "non-finite value in data row 2"),
    ("0 1 0 2\n1e-9 1 2e-9 2\n",             "time columns of the vectors differ"),
    ("0 1 0 2\n2e-9 1 2e-9 2\n1e-9 1 1e-9 2\n", "time decreases at data row 3"),
], ids=["missing", "empty", "garbled", "columns", "nan", "time_columns", "decreasing"])
def test_read_refused(tmp_path, text, message):
    path = tmp_path / "run.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeracError, match=re.escape(message)):
        energy.read_wrdata(path, ["pc", "branch"])


# ---- Input checks ------------------------------------------------------------
@pytest.mark.parametrize("change, message", [
    ({"cycles": 5},                 "shorter than 5 cycles"),
    ({"cycles": 0},                 "cycles = 0 is not"),
    ({"period": 0.0},               "period = 0.0 s is not positive"),
    ({"period": -PERIOD},           "is not positive"),
    ({"branch": np.zeros(3)},       "not 1-D arrays of one length"),
])
def test_per_cycle_refused(change, message):
    time, volts, branch = steady(1e-6)
    arguments = {"time": time, "volts": volts, "branch": branch, "period": PERIOD, "cycles": CYCLES}
    arguments.update(change)
    with pytest.raises(MeracError, match=re.escape(message)):
        energy.per_cycle(**arguments)


@pytest.mark.parametrize("change, message", [
    ({"cycles": 5},                 "shorter than 5 cycles"),
    ({"cycles": 1.5},               "cycles = 1.5 is not"),
    ({"period": -PERIOD},           "is not positive"),
    ({"branch": np.zeros(3)},       "time and branch are not 1-D arrays of one length"),
    ({"time": GRID[::-1]},          "not strictly increasing"),
])
def test_charge_per_cycle_refused(change, message):
    arguments = {"time": GRID, "branch": np.full(GRID.size, -1e-6), "period": PERIOD,
                 "cycles": CYCLES}
    arguments.update(change)
    with pytest.raises(MeracError, match=re.escape(message)):
        energy.charge_per_cycle(**arguments)


def test_parts_per_cycle_refused():
    time, volts, branch = steady(1e-6)
    with pytest.raises(MeracError, match="not 1-D arrays of one length"):
        energy.parts_per_cycle(time, volts[:-1], branch, PERIOD, CYCLES)
    with pytest.raises(MeracError, match="shorter than 5 cycles"):
        energy.parts_per_cycle(time, volts, branch, PERIOD, 5)


def test_total_needs_a_source():
    with pytest.raises(MeracError, match="no sources"):
        energy.total(GRID, [], PERIOD, CYCLES)
