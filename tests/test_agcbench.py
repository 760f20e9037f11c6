import math

import numpy as np
import pytest

from tarps import agcbench

BAND = 0.002
TARGET = 0.9


# read

def write(tmp_path, text):
    path = tmp_path / "agc.dat"
    path.write_text(text)
    return path


def test_read_good(tmp_path):
    path = write(tmp_path, " I(iin)  v(in)  v(out)\n 0.0 0.81 0.9\n 1e-4 0.812 0.95\n\n 2.0e-04 0.815 1.0e+00\n")
    data = agcbench.read(path, ["i(iin)", "v(in)", "v(out)"])
    assert data.shape == (3, 3)
    assert data[:, 0] == pytest.approx([0, 1e-4, 2e-4]) and data[2, 2] == 1.0


@pytest.mark.parametrize("text, match", [
    ("i(iin) v(out)\n0 1\n1 2\n2 3\n", "header"),
    ("i(iin) v(in) v(out)\n0 1 2\n1 2\n2 3 4\n", "2 values"),
    ("i(iin) v(in) v(out)\n0 1 2\n1 2 3,5\n2 3 4\n", "unreadable"),
    ("i(iin) v(in) v(out)\n0 1 2\n1 2 1_0\n2 3 4\n", "unreadable"),
    ("i(iin) v(in) v(out)\n0 1 2\n1 nan 3\n2 3 4\n", "NaN"),
    ("i(iin) v(in) v(out)\n0 1 2\n1 -inf 3\n2 3 4\n", "NaN"),
    ("i(iin) v(in) v(out)\n0 1 2\n1 1e999 3\n2 3 4\n", "range"),
    ("i(iin) v(in) v(out)\n0 1 2\n1 2 3\n", "fewer than 3"),
    ("", "header"),
], ids=["wrong header", "short row", "garbled", "underscore", "nan", "inf", "overflow", "two rows", "empty"])
def test_read_refused(tmp_path, text, match):
    with pytest.raises(ValueError, match=match):
        agcbench.read(write(tmp_path, text), ["i(iin)", "v(in)", "v(out)"])


def test_read_missing(tmp_path):
    with pytest.raises(ValueError, match="agc.dat"):
        agcbench.read(tmp_path / "agc.dat", ["time", "v(out)"])


# onset

CURRENTS = np.geomspace(1e-6, 1e-3, 31)


def test_onset_just_short():
    zt = 4000 * 10 ** (np.linspace(0, -0.99, len(CURRENTS)) / 20)
    with pytest.raises(ValueError, match="0.990 dB"):
        agcbench.onset(CURRENTS, zt)


def test_onset_just_past():
    level = np.zeros(len(CURRENTS))
    level[-1] = -1.01
    found = agcbench.onset(CURRENTS, 4000 * 10 ** (level / 20))
    assert 990 < found < 1000


def test_onset_hand():
    knee = 100e-6
    currents = np.geomspace(1e-9, 1e-3, 61)
    found = agcbench.onset(currents, 4000 / (1 + currents / knee))
    assert found == pytest.approx(knee * (10 ** (1 / 20) - 1) * 1e6, rel=0.02)


def test_onset_first_crossing():
    level = np.zeros(len(CURRENTS))
    level[10], level[20] = -2, -2
    found = agcbench.onset(CURRENTS, 4000 * 10 ** (level / 20))
    assert CURRENTS[9] * 1e6 < found < CURRENTS[10] * 1e6


def test_onset_later_dip():
    level = np.zeros(len(CURRENTS))
    level[20] = -2
    found = agcbench.onset(CURRENTS, 4000 * 10 ** (level / 20))
    assert CURRENTS[19] * 1e6 < found < CURRENTS[20] * 1e6


def test_onset_first_step():
    found = agcbench.onset([1e-6, 2e-6, 4e-6], [4000, 4000 * 10 ** (-2 / 20), 1000])
    assert found == pytest.approx(10 ** (math.log10(1e-6) + 0.5 * math.log10(2)) * 1e6)


@pytest.mark.parametrize("currents, zt, match", [
    ([1e-6, 2e-6, 3e-6], [4000, 3000], "2 values"),
    ([1e-6, 3e-6, 2e-6], [4000, 3000, 2000], "rise"),
    ([1e-6, 2e-6, 2e-6], [4000, 3000, 2000], "rise"),
    ([1e-6, 2e-6, 3e-6], [4000, math.nan, 2000], "NaN"),
    ([1e-6, math.inf, 3e-6], [4000, 3000, 2000], "NaN"),
    ([1e-6, 2e-6, 3e-6], [4000, 0, 2000], "zt"),
    ([0, 2e-6, 3e-6], [4000, 3000, 2000], "first current"),
    ([1e-6, 2e-6], [4000, 2000], "fewer than 3"),
    ([], [], "empty"),
], ids=["unequal", "falls", "repeats", "nan zt", "inf current", "zero zt", "zero current", "two points", "empty"])
def test_onset_refused(currents, zt, match):
    with pytest.raises(ValueError, match=match):
        agcbench.onset(currents, zt)


# shift and incremental

SWEEP = np.linspace(0, 600e-6, 7)


def test_shift_hand():
    vin = [0.800, 0.803, 0.806, 0.810, 0.815, 0.821, 0.8285]
    assert agcbench.shift(SWEEP, vin) == pytest.approx(28.5)
    assert agcbench.shift(SWEEP, vin[::-1]) == pytest.approx(28.5)
    assert agcbench.shift(SWEEP, vin, low=100e-6, high=300e-6) == pytest.approx(7.0)


def test_incremental_hand():
    vout = [0.9, 1.1, 1.3, 1.4, 1.45, 1.48, 1.5]
    assert agcbench.incremental(SWEEP, vout) == pytest.approx(200.0)
    assert agcbench.incremental(SWEEP, vout, low=0, high=100e-6) == pytest.approx(2000.0)


def test_incremental_sign_kept():
    vout = [1.5, 1.48, 1.45, 1.4, 1.3, 1.1, 0.9]
    assert agcbench.incremental(SWEEP, vout) == pytest.approx(-2000.0)


@pytest.mark.parametrize("function", [agcbench.shift, agcbench.incremental])
@pytest.mark.parametrize("currents, match", [
    (SWEEP[:-1], "high = 600 uA"),
    (np.delete(SWEEP, [0, 5]), "low"),
    (SWEEP + 1e-9, "no point"),
], ids=["no high", "no low", "off grid"])
def test_missing_current(function, currents, match):
    with pytest.raises(ValueError, match=match):
        function(currents, np.linspace(0.8, 0.9, len(currents)))


@pytest.mark.parametrize("function", [agcbench.shift, agcbench.incremental])
def test_pair_refused(function):
    with pytest.raises(ValueError, match="6 values"):
        function(SWEEP, np.zeros(6))
    with pytest.raises(ValueError, match="NaN"):
        function(SWEEP, [0.8, 0.8, 0.8, 0.8, 0.8, math.nan, 0.8])
    with pytest.raises(ValueError, match="same point"):
        function(SWEEP, np.zeros(7), low=300e-6, high=300e-6)


# settle

TIME = np.arange(0, 21e-6, 10e-9)
START, STOP = 1e-6, TIME[-1]
AFTER = np.clip(TIME - START, 0, None)


def step(offset=0.0, tau=1e-6, size=0.1):
    return TARGET + offset + np.where(TIME < START, size, size * np.exp(-AFTER / tau))


def test_settle_exponential():
    found = agcbench.settle(TIME, step(), START, STOP, TARGET, BAND)
    assert found == pytest.approx(1.0 * math.log(0.1 / BAND), rel=0.05)


def test_settle_inside_from_start():
    assert agcbench.settle(TIME, step(size=0.5 * BAND), START, STOP, TARGET, BAND) == 0.0


def test_settle_rings():
    # envelope of 3 band at the end of the window
    envelope = 3 * BAND * np.exp((STOP - START - AFTER) / 20e-6)
    value = TARGET + envelope * np.sin(2 * np.pi * 2e6 * AFTER)
    with pytest.raises(agcbench.SettleError, match="still rings"):
        agcbench.settle(TIME, value, START, STOP, TARGET, BAND)


@pytest.mark.parametrize("amplitude", [2.0, 0.6])
def test_settle_sustained(amplitude):
    value = TARGET + amplitude * BAND * np.sin(2 * np.pi * 1e6 * TIME)
    with pytest.raises(agcbench.SettleError, match="still rings"):
        agcbench.settle(TIME, value, START, STOP, TARGET, BAND)


def test_settle_misses():
    with pytest.raises(agcbench.SettleError, match="misses its DC value by 10.0"):
        agcbench.settle(TIME, step(offset=5 * BAND), START, STOP, TARGET, BAND)


def test_settle_edge_of_band():
    assert agcbench.settle(TIME, step(offset=0.95 * BAND), START, STOP, TARGET, BAND) > 0
    with pytest.raises(agcbench.SettleError, match="misses its DC value by 2.1"):
        agcbench.settle(TIME, step(offset=1.05 * BAND), START, STOP, TARGET, BAND)


def test_settle_ends_outside():
    # quiet and centred within the band, but the last samples still outside it
    value = step()
    tail = TIME >= START + 0.8 * (STOP - START)
    value[tail] = TARGET + np.linspace(0.2 * BAND, 1.1 * BAND, np.count_nonzero(tail))
    with pytest.raises(agcbench.SettleError, match="misses its DC value by 2.2"):
        agcbench.settle(TIME, value, START, STOP, TARGET, BAND)


def test_settle_few_samples():
    time = np.linspace(0, 20e-6, 41)
    value = TARGET + 0.1 * np.exp(-time / 1e-6)
    with pytest.raises(ValueError, match="9 samples") as caught:
        agcbench.settle(time, value, 0, 20e-6, TARGET, BAND)
    assert not isinstance(caught.value, agcbench.SettleError)


@pytest.mark.parametrize("change, match", [
    ({"time": TIME[::-1]}, "rise"),
    ({"value": step()[:-1]}, "values"),
    ({"value": np.where(TIME > 5e-6, math.nan, step())}, "NaN"),
    ({"start": -1e-6}, "window"),
    ({"stop": 30e-6}, "window"),
    ({"start": 5e-6, "stop": 5e-6}, "window"),
    ({"band": 0.0}, "band"),
    ({"target": math.nan}, "target"),
], ids=["time falls", "unequal", "nan", "early start", "late stop", "empty window", "no band", "nan target"])
def test_settle_refused(change, match):
    arguments = {"time": TIME, "value": step(), "start": START, "stop": STOP, "target": TARGET, "band": BAND}
    arguments.update(change)
    with pytest.raises(ValueError, match=match):
        agcbench.settle(**arguments)


# report

def test_report_lines(capsys):
    assert agcbench.report({"onset_ua": 12.34567, "shift_mv": 3.0, "rin_ohm": -250.0}) is None
    assert capsys.readouterr().out.splitlines() == [
        "onset_ua = 12.3457", "shift_mv = 3.0000", "rin_ohm = -250.0000"]


@pytest.mark.parametrize("figures", [{}, {"onset_ua": math.nan}, {"onset_ua": "12"}, {"onset ua": 1.0}, [1.0]],
                         ids=["empty", "nan", "text", "spaced name", "list"])
def test_report_refused(capsys, figures):
    with pytest.raises(ValueError):
        agcbench.report(figures)
    assert capsys.readouterr().out == ""
