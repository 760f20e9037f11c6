"""Synthetic outputs for the attack count and the eye plot: each edge crosses the mid level at a time we choose."""

import numpy as np

from tarps import pwdbench

UI = pwdbench.UI_S
EDGE = pwdbench.EDGE_S
# a short pattern with one longest run of each level, so that the levels are read where they settle
PATTERN = [1, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 0, 1]
DELAY_UI = 0.25
RISE_UI = 0.2
SAMPLES = 40


def waveform(data, shifts=None, dips=(), bits=None, agc=0.7, low=0.0, high=1.0):
    """time, out and agc for data sent from t = 0: the edge at bit i crosses (low + high)/2 at
    i UI + EDGE/2 + (DELAY_UI + shifts[i]) UI with a linear transition of RISE_UI, and holds the level before the
    first bit from t = 0. dips puts a triangle down to low at each time given in UI."""
    shifts = shifts or {}
    bits = len(data) if bits is None else bits
    time = np.arange(bits * SAMPLES + 1) * UI / SAMPLES
    corners = [(0.0, high if data[0] else low)]
    for index in range(1, len(data)):
        if data[index] != data[index - 1]:
            centre = index * UI + EDGE / 2 + (DELAY_UI + shifts.get(index, 0.0)) * UI
            before, after = (low, high) if data[index] else (high, low)
            corners += [(centre - RISE_UI * UI / 2, before), (centre + RISE_UI * UI / 2, after)]
    corners.append((time[-1] + UI, high if data[-1] else low))
    moments, levels = zip(*corners)
    out = np.interp(time, moments, levels)
    for place in dips:
        middle = place * UI
        out = np.minimum(out, low + np.abs(time - middle) / (RISE_UI * UI / 2) * (high - low))
    return time, out, np.full(len(time), agc)


def pwd_file(path, data=None):
    """A wrdata file as the pwd bench writes it, every edge on time; by default the real pattern over the bench's
    two periods and tail."""
    bits = pwdbench.pattern()
    data = (bits * 3)[:pwdbench.PERIODS * len(bits) + pwdbench.TAIL_BITS] if data is None else data
    time, out, agc = waveform(data, low=0.75, high=1.0)
    rows = ["time v(out) v(agc) v(in)"] + [f"{t:.9e} {o:.6e} {a:.6e} 7.5e-01" for t, o, a in zip(time, out, agc)]
    path.write_text("\n".join(rows) + "\n")
    return path
