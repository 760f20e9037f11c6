"""Synthetic TIA outputs for the pwd measurement: NRZ with linear edges whose mid-level crossings are placed."""

import numpy as np

from tarps import pwdbench

UI = pwdbench.UI_S
EDGE = pwdbench.EDGE_S
ZERO, ONE = 0.75, 1.0
DELAY = 0.35e-9
RISE = 120e-12
AGC = 0.73


def edges(bits):
    """First bit and new value of every edge of the cyclic pattern."""
    return [(first, value) for first, _, value in pwdbench.runs(bits)]


def nrz(bits, offsets=None, wide=0.0, drop=(), extra=(), low=ZERO, high=ONE, drift_mv=0.0, periods=3, rise=RISE):
    """time, out and agc over periods of the pattern, the second one measured.

    Every crossing sits at its input edge's middle plus DELAY, plus offsets[k] for edge k of each period; wide moves
    rising edges earlier and falling ones later by wide/2, so one runs are wide longer. drop lists edges of the
    measured period left out, and extra the times of narrow pulses to the other level."""
    count = len(bits)
    found = edges(bits)
    offsets = np.zeros(len(found)) if offsets is None else np.asarray(offsets, float)
    points = []
    level = high if bits[-1] else low
    for period in range(periods):
        for number, (first, value) in enumerate(found):
            if period == 1 and number in drop:
                continue
            moment = (period * count + first) * UI + EDGE / 2 + DELAY + offsets[number]
            moment += -wide / 2 if value else wide / 2
            new = high if value else low
            points += [(moment - rise / 2, level), (moment + rise / 2, new)]
            level = new
    for moment in extra:
        inside = np.interp(moment, [point[0] for point in points], [point[1] for point in points])
        other = high if inside < (low + high) / 2 else low
        points += [(moment - 20e-12, inside), (moment - 10e-12, other), (moment + 10e-12, other),
                   (moment + 20e-12, inside)]
    points.sort()
    time = np.array([0.0] + [point[0] for point in points] + [periods * count * UI])
    out = np.array([points[0][1]] + [point[1] for point in points] + [points[-1][1]])
    agc = AGC + drift_mv * 1e-3 * (time - count * UI) / (count * UI)
    return time, out, agc


def clipped(bits, low=ZERO, high=1.3, rising=0.1, falling=2.0, step=10e-12, periods=3):
    """An output that rises fast and falls slowly, as a TIA whose AGC is tied off clips: a lone zero after ones never
    gets back through the mid level. rising and falling are time constants in UI."""
    count = len(bits)
    time = np.arange(0, periods * count * UI + step / 2, step)
    sent = np.array(bits * periods)[np.minimum((time / UI).astype(int), periods * count - 1)]
    out = np.empty_like(time)
    value = low
    for index, bit in enumerate(sent):
        target = high if bit else low
        tau = (rising if bit else falling) * UI
        value += (target - value) * (1 - np.exp(-step / tau))
        out[index] = value
    return time, out, np.full_like(time, AGC)


def wrdata(path, columns, rows):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    lines = [" " + " ".join(f"{name:<16s}" for name in columns)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
