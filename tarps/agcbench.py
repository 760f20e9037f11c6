"""Figures of the TIA's agc bench from its wrdata files."""

import math
import re
from numbers import Real
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
MIN_ROWS = 3
TAIL = 0.2
MIN_TAIL_SAMPLES = 10
MATCH_A = 1e-12


class SettleError(ValueError):
    """The node has not settled by the end of the window."""


def series(values, name, count=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of numbers") from error
    if array.ndim != 1:
        raise ValueError(f"{name} is not one-dimensional")
    if count is not None and len(array) != count:
        raise ValueError(f"{name} has {len(array)} values, expected {count}")
    if not len(array):
        raise ValueError(f"{name} is empty")
    if not np.isfinite(array).all():
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number: {value!r}")
    return float(value)


def read(path, columns):
    """Rows of a wr_singlescale, wr_vecnames wrdata file whose header is columns."""
    if isinstance(columns, str) or not columns:
        raise ValueError("columns is not a list of names")
    columns = [str(name).lower() for name in columns]
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    if not lines or [name.lower() for name in lines[0].split()] != columns:
        raise ValueError(f"{path}: header is not {' '.join(columns)}")

    rows = []
    for index, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        tokens = line.split()
        if len(tokens) != len(columns):
            raise ValueError(f"{path}:{index}: {len(tokens)} values, expected {len(columns)}")
        values = []
        for token in tokens:
            if NUMBER.fullmatch(token):
                values.append(float(token))
                continue
            # float() also reads nan, inf and 1_000, so only the non-finite ones get their own message
            try:
                special = not math.isfinite(float(token))
            except ValueError:
                special = False
            if special:
                raise ValueError(f"{path}:{index}: NaN or infinite value {token!r}")
            raise ValueError(f"{path}:{index}: unreadable number {token!r}")
        rows.append(values)

    if len(rows) < MIN_ROWS:
        raise ValueError(f"{path}: {len(rows)} rows, fewer than {MIN_ROWS}")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise ValueError(f"{path}: values out of range")
    return data


def onset(currents, zt, drop_db=1.0):
    """Input current in uA where zt first falls drop_db under its value at the smallest current."""
    currents = series(currents, "currents")
    zt = series(zt, "zt", len(currents))
    drop_db = number(drop_db, "drop_db")
    if len(currents) < MIN_ROWS:
        raise ValueError(f"{len(currents)} currents, fewer than {MIN_ROWS}")
    if currents[0] <= 0:
        raise ValueError("the first current is not above zero")
    if np.any(np.diff(currents) <= 0):
        raise ValueError("currents do not rise")
    if np.any(zt <= 0):
        raise ValueError("zt is not above zero")
    if drop_db <= 0:
        raise ValueError("drop_db is not above zero")

    level = 20 * np.log10(zt / zt[0])
    below = np.flatnonzero(level <= -drop_db)
    if not len(below):
        raise ValueError(f"zt falls at most {-level.min():.3f} dB, never {drop_db:g} dB")

    # level[0] is 0 dB, so the first point below always has a point above it
    after = below[0]
    before = after - 1
    scale = np.log10(currents)
    fraction = (-drop_db - level[before]) / (level[after] - level[before])
    return 10 ** (scale[before] + fraction * (scale[after] - scale[before])) * 1e6


def position(currents, current, name):
    found = np.flatnonzero(np.abs(currents - current) <= MATCH_A)
    if not len(found):
        raise ValueError(f"no point at {name} = {current * 1e6:g} uA")
    if len(found) > 1:
        raise ValueError(f"{len(found)} points at {name} = {current * 1e6:g} uA")
    return found[0]


def pair(currents, values, name, low, high):
    currents = series(currents, "currents")
    values = series(values, name, len(currents))
    low = number(low, "low")
    high = number(high, "high")
    first = position(currents, low, "low")
    second = position(currents, high, "high")
    if first == second:
        raise ValueError("low and high are the same point")
    return values[first], values[second], currents[second] - currents[first]


def shift(currents, vin, low=0.0, high=600e-6):
    """Input DC shift in mV between the low and high currents."""
    start, end, _ = pair(currents, vin, "vin", low, high)
    return abs(end - start) * 1e3


def incremental(currents, vout, low=500e-6, high=600e-6):
    """Slope of out against input current in ohm, sign kept."""
    start, end, step = pair(currents, vout, "vout", low, high)
    return (end - start) / step


def settle(time, value, start, stop, target, band):
    """Settling time in us after the step at start, to within band of target by stop."""
    time = series(time, "time")
    value = series(value, "value", len(time))
    start = number(start, "start")
    stop = number(stop, "stop")
    target = number(target, "target")
    band = number(band, "band")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} s to {stop:g} s is not inside {time[0]:g} s to {time[-1]:g} s")
    if band <= 0:
        raise ValueError("band is not above zero")

    # last fifth of the window
    tail = (time >= start + (1 - TAIL) * (stop - start)) & (time <= stop)
    count = np.count_nonzero(tail)
    if count < MIN_TAIL_SAMPLES:
        raise ValueError(f"{count} samples in the last 20 % of the window, fewer than {MIN_TAIL_SAMPLES}")
    swing = np.ptp(value[tail])
    if swing > band:
        raise SettleError(f"still rings, {swing * 1e3:.3f} mV peak to peak at the end of the window")
    miss = abs(value[tail].mean() - target)
    if miss > band:
        raise SettleError(f"misses its DC value by {miss * 1e3:.3f} mV")

    # last exit from the band
    window = (time >= start) & (time <= stop)
    times = time[window]
    error = value[window] - target
    outside = np.flatnonzero(np.abs(error) > band)
    if not len(outside):
        return 0.0
    last = outside[-1]
    # a quiet tail can still sit partly outside the band, and then there is no time to report
    if last == len(times) - 1:
        raise SettleError(f"misses its DC value by {abs(error[last]) * 1e3:.3f} mV at the end of the window")
    edge = math.copysign(band, error[last])
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    return (times[last] + fraction * (times[last + 1] - times[last]) - start) * 1e6


def report(figures):
    """Figure lines, name = value."""
    if not isinstance(figures, dict) or not figures:
        raise ValueError("no figures to report")
    for name, value in figures.items():
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise ValueError(f"figure name {name!r} is not a plain word")
        number(value, name)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
