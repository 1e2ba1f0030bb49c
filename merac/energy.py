# ------------------------------------------------------------------------------
# energy.py : energy per cycle from ngspice wrdata output
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from merac.tech import MeracError


# ---- wrdata reader -----------------------------------------------------------
def read_wrdata(path, names):
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise MeracError(f"vector names {names} must be unique, non-empty and not 'time'")
    path = Path(path)
    if not path.is_file():
        raise MeracError(f"wrdata file not found: {path}")

    # Rows
    columns = 2 * len(names)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeracError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != columns:
            raise MeracError(f"{path}:{number}: {len(values)} columns, expected {columns} "
                             f"(time and value for {', '.join(names)})")
        rows.append(values)
    if not rows:
        raise MeracError(f"wrdata file is empty: {path}")

    # Checks
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise MeracError(f"{path}: non-finite value in data row {row + 1}")
    time = data[:, 0]
    if not np.array_equal(data[:, 0::2], np.repeat(time[:, None], len(names), axis=1)):
        raise MeracError(f"{path}: the time columns of the vectors differ")
    step = np.diff(time)
    if np.any(step < 0):
        row = int(np.flatnonzero(step < 0)[0]) + 1
        raise MeracError(f"{path}: time decreases at data row {row + 1} "
                         f"({time[row - 1]:.9g} s to {time[row]:.9g} s)")

    # ngspice can write a breakpoint twice; the first row of each time is kept.
    keep = np.concatenate(([True], step > 0))
    out = {"time": time[keep]}
    for index, name in enumerate(names):
        out[name] = data[keep, 2 * index + 1]
    return out


# ---- Window ------------------------------------------------------------------
def _checked(period, cycles, **series):
    """Arrays of the named series, time first, after the checks of every cycle figure."""
    arrays = {name: np.asarray(values, dtype=float) for name, values in series.items()}
    time = arrays["time"]
    if time.ndim != 1 or len({array.shape for array in arrays.values()}) != 1:
        names = list(arrays)
        shapes = ", ".join(str(array.shape) for array in arrays.values())
        raise MeracError(f"{', '.join(names[:-1])} and {names[-1]} are not 1-D arrays of one "
                         f"length (shapes {shapes})")
    if not period > 0:
        raise MeracError(f"period = {period} s is not positive")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise MeracError(f"cycles = {cycles} is not a whole number of at least 1")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeracError("time is not strictly increasing over at least two points")
    return arrays.values()


def _window(time, values, period, cycles):
    """Points of the last whole cycles of the run, from an interpolated start."""
    # A start a rounding error before the first point is taken as the first point.
    window = cycles * period
    start = time[-1] - window
    if start < time[0] - 1e-9 * period:
        raise MeracError(f"run of {time[-1] - time[0]:.6g} s is shorter than "
                         f"{cycles} cycles of {period:.6g} s")
    start = max(start, time[0])
    inside = time > start
    times = np.concatenate(([start], time[inside]))
    return times, np.concatenate(([np.interp(start, time, values)], values[inside]))


# ---- Energy per cycle --------------------------------------------------------
def per_cycle(time, volts, branch, period, cycles):
    time, volts, branch = _checked(period, cycles, time=time, volts=volts, branch=branch)

    # ngspice branch current is negative while the source delivers.
    power = -volts * branch
    times, powers = _window(time, power, period, cycles)
    return float(np.trapezoid(powers, times)) / cycles


def parts_per_cycle(time, volts, branch, period, cycles):
    """Energy per cycle that a source delivers and that flows back into it, both
    positive; their difference is per_cycle."""
    time, volts, branch = _checked(period, cycles, time=time, volts=volts, branch=branch)
    times, powers = _window(time, -volts * branch, period, cycles)

    # Split at zero crossings
    # A segment whose power changes sign is cut where the line through its ends
    # crosses zero, so the two parts add up to the trapezoid sum exactly.
    step = np.diff(times)
    before, after = powers[:-1], powers[1:]
    crossing = before * after < 0
    span = np.where(crossing, np.abs(before) + np.abs(after), 1.0)
    high = np.maximum(before, 0.0), np.maximum(after, 0.0)
    low = np.minimum(before, 0.0), np.minimum(after, 0.0)
    delivered = np.where(crossing, (high[0] ** 2 + high[1] ** 2) / span, high[0] + high[1])
    returned = np.where(crossing, (low[0] ** 2 + low[1] ** 2) / span, -(low[0] + low[1]))
    return math.fsum(step * delivered / 2) / cycles, math.fsum(step * returned / 2) / cycles


def power_per_cycle(time, power, period, cycles):
    """Energy per cycle of a power vector, positive where the element takes it in."""
    time, power = _checked(period, cycles, time=time, power=power)
    times, powers = _window(time, power, period, cycles)
    return float(np.trapezoid(powers, times)) / cycles


def total(time, sources, period, cycles):
    sources = list(sources)
    if not sources:
        raise MeracError("no sources to sum")
    return math.fsum(per_cycle(time, volts, branch, period, cycles) for volts, branch in sources)


# ---- Charge per cycle --------------------------------------------------------
def charge_per_cycle(time, branch, period, cycles):
    """Charge per cycle that a source delivers, negative for one that takes it in."""
    time, branch = _checked(period, cycles, time=time, branch=branch)
    times, currents = _window(time, branch, period, cycles)
    return -float(np.trapezoid(currents, times)) / cycles
