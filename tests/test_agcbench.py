import math
import re
from pathlib import Path

import numpy as np
import pytest

from cases import agcbench as cases
from cases import nets as sheets
from tarps import agcbench, kit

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


# raw

NAMES = ["time", "v(in)", "v(out)"]
ROWS = [[0.0, 0.75, 0.9], [1e-6, 0.76, 1.1], [2e-6, 0.77, 1.3]]


def written(tmp_path, text):
    path = tmp_path / "sweep.raw"
    path.write_text(text)
    return path


def test_raw_good(tmp_path):
    vectors = agcbench.raw(written(tmp_path, cases.raw(["time", "V(In)", "i(vdd)"], ROWS)))
    assert list(vectors) == ["time", "v(in)", "i(vdd)"]
    assert vectors["time"] == pytest.approx([0, 1e-6, 2e-6]) and vectors["i(vdd)"] == pytest.approx([0.9, 1.1, 1.3])


def test_raw_one_point(tmp_path):
    vectors = agcbench.raw(written(tmp_path, cases.raw(NAMES, ROWS[:1])))
    assert vectors["v(out)"] == pytest.approx([0.9])


@pytest.mark.parametrize("change, match", [
    (("\t1.300000000000000e+00\n", "\n"), "11 values, expected 12"),
    (("\n\t1.300000000000000e+00\n", "\n\t1.3\n\t1.4\n"), "13 values, expected 12"),
    (("Values:\n", ""), "no Values section"),
    (("\t1\tv(in)\tvoltage", "\t1"), "unreadable variable line"),
    (("\t2\tv(out)\tvoltage", "\t2\tv(in)\tvoltage"), "v\\(in\\) named more than once"),
    (("\t1.100000000000000e+00", "\tnan"), "NaN"),
    (("\t1.100000000000000e+00", "\t-inf"), "NaN"),
    (("\t1.100000000000000e+00", "\t1.1e+0x"), "sweep.raw"),
    (("\t1.100000000000000e+00", "\t1.1+0.1j"), "sweep.raw"),
    (("Variables:\n", ""), "no Variables section"),
    (("No. Points: 3\n", ""), "no variable or point count"),
    (("No. Points: 3", "No. Points: three"), "no variable or point count"),
    (("No. Variables: 3", "No. Variables: 0"), "0 variables"),
], ids=["short", "long", "no values", "variable line", "repeated name", "nan", "inf", "garbled", "complex",
        "no variables", "no point count", "garbled count", "no columns"])
def test_raw_refused(tmp_path, change, match):
    text = cases.raw(NAMES, ROWS)
    assert change[0] in text
    with pytest.raises(ValueError, match=match):
        agcbench.raw(written(tmp_path, text.replace(*change, 1)))


def test_raw_no_points(tmp_path):
    with pytest.raises(ValueError, match="0 points"):
        agcbench.raw(written(tmp_path, cases.raw(NAMES, [])))


def test_raw_missing(tmp_path):
    with pytest.raises(ValueError, match="sweep.raw"):
        agcbench.raw(tmp_path / "sweep.raw")


def test_raw_from_ngspice(tmp_path):
    kit.ngspice(cases.DIVIDER, tmp_path)
    vectors = agcbench.raw(tmp_path / "x.raw")
    assert vectors["v(a)"] == pytest.approx([0, 0.5, 1, 1.5, 2])
    assert vectors["v(b)"] == pytest.approx(vectors["v(a)"] * 3 / 4, abs=1e-12)
    assert vectors["i(v1)"] == pytest.approx(-vectors["v(a)"] / 4e3, abs=1e-15)


# sweep

RAMP_START, RAMP = agcbench.RAMP_START_S, agcbench.RAMP_S
STOP_A = agcbench.SWEEP_STOP_A


def ramp_rows(end=RAMP_START + RAMP, first=0.0):
    """Inputs and outputs linear in the ramp's current, which is linear in time."""
    rows = []
    for time in [first] + list(np.linspace(RAMP_START, end, 9)):
        current = max(time - RAMP_START, 0) / RAMP * STOP_A
        rows.append([time, 0.75 + 20 * current, 0.9 + 500 * current, 0.7 - 100 * current, -4e-3])
    return rows


def ramped(monkeypatch, names, rows):
    decks = []

    def ngspice(deck, folder):
        decks.append(deck)
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "sweep.raw").write_text(cases.raw(names, rows))
        return ""

    monkeypatch.setattr(kit, "ngspice", ngspice)
    return decks


RAMP_NAMES = ["time", "v(in)", "v(out)", "v(x1.ina)", "i(vdd)"]
TOP = ".subckt tarps_tia in out agc vdd vss\n.ends\n"


def test_sweep_grid(monkeypatch, tmp_path):
    decks = ramped(monkeypatch, RAMP_NAMES, ramp_rows())
    currents, nodes = agcbench.sweep(TOP, "* header\n", 1.5, tmp_path)
    assert len(currents) == 1001 and currents[1] == pytest.approx(1e-6) and currents[-1] == pytest.approx(1e-3)
    assert sorted(nodes) == ["in", "out", "x1.ina"]
    assert nodes["in"] == pytest.approx(0.75 + 20 * currents, abs=1e-12)
    assert nodes["out"] == pytest.approx(0.9 + 500 * currents, abs=1e-12)
    assert nodes["x1.ina"] == pytest.approx(0.7 - 100 * currents, abs=1e-12)
    assert "write sweep.raw" in decks[0] and "set filetype=ascii" in decks[0]


def test_sweep_coarse_grid(monkeypatch, tmp_path):
    ramped(monkeypatch, RAMP_NAMES, ramp_rows())
    currents, nodes = agcbench.sweep(TOP, "", 1.5, tmp_path, stop=1e-3, step=1e-4)
    assert currents == pytest.approx(np.arange(11) * 1e-4)
    assert nodes["out"][5] == pytest.approx(1.15)


def test_sweep_end_of_ramp(monkeypatch, tmp_path):
    ramped(monkeypatch, RAMP_NAMES, ramp_rows(end=RAMP_START + RAMP * (1 - 0.5e-6)))
    agcbench.sweep(TOP, "", 1.5, tmp_path)
    ramped(monkeypatch, RAMP_NAMES, ramp_rows(end=RAMP_START + RAMP * (1 - 2e-6)))
    with pytest.raises(ValueError, match="the ramp stopped at"):
        agcbench.sweep(TOP, "", 1.5, tmp_path)


@pytest.mark.parametrize("names, rows, match", [
    (["v(in)", "time", "v(out)"], [row[:3] for row in ramp_rows()], "time does not rise"),
    (RAMP_NAMES, ramp_rows(first=RAMP_START * 1.01), "time does not rise"),
    (RAMP_NAMES, ramp_rows()[2:], "starts at 260"),
    (["time", "v(in)", "v(x1.ina)"], [row[:2] + row[3:4] for row in ramp_rows()], "no v\\(out\\)"),
    (["time", "v(out)"], [row[:1] + row[2:3] for row in ramp_rows()], "no v\\(in\\)"),
    (["v(time)", "v(in)", "v(out)"], [row[:3] for row in ramp_rows()], "no time scale"),
], ids=["flat time", "time falls", "late start", "no out", "no in", "no time"])
def test_sweep_refused(monkeypatch, tmp_path, names, rows, match):
    ramped(monkeypatch, names, rows)
    with pytest.raises(ValueError, match=match):
        agcbench.sweep(TOP, "", 1.5, tmp_path)


def test_sweep_no_raw(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "ngspice", lambda deck, folder: "")
    with pytest.raises(ValueError, match="sweep.raw"):
        agcbench.sweep(TOP, "", 1.5, tmp_path)


# guess

GRID = np.linspace(0, 1e-3, 11)
RESULT = (GRID, {"in": 0.75 + 20 * GRID, "out": 0.9 + 500 * GRID, "agc": 0.3 + 1000 * GRID})


def test_guess_hand():
    found = agcbench.guess(RESULT, 250e-6)
    assert found == pytest.approx({"in": 0.755, "out": 1.025, "agc": 0.55})
    assert agcbench.guess(RESULT, 0.0)["agc"] == pytest.approx(0.3)
    assert agcbench.guess(RESULT, 1e-3)["agc"] == pytest.approx(1.3)


def test_guess_uneven_grid():
    currents = np.array([0, 1e-6, 1e-5, 1e-4])
    found = agcbench.guess((currents, {"out": np.array([0.9, 0.91, 1.0, 2.0])}), 5.5e-6)
    assert found["out"] == pytest.approx(0.955)


@pytest.mark.parametrize("current", [1e-3 * (1 + 1e-9), -1e-12, math.nan], ids=["above", "below", "nan"])
def test_guess_outside(current):
    with pytest.raises(ValueError, match="outside the sweep"):
        agcbench.guess(RESULT, current)


# small signal

def printed(monkeypatch, outputs):
    folders = []

    def ngspice(deck, folder):
        folders.append(Path(folder).name)
        return outputs[len(folders) - 1]

    monkeypatch.setattr(kit, "ngspice", ngspice)
    return folders


def test_small_signal_hand(monkeypatch, tmp_path):
    folders = printed(monkeypatch, [cases.printout(0.752, 0.95, 4000), cases.printout(0.7649, 1.15, 2500)])
    currents, zt = agcbench.small_signal("", "", 1.5, tmp_path, RESULT, currents=(1e-4, 5e-4))
    assert list(currents) == [1e-4, 5e-4] and list(zt) == [4000, 2500]
    assert folders == ["point0", "point1"]


@pytest.mark.parametrize("vin, vout", [(0.7651, 1.15), (0.7549, 1.15), (0.76, 1.1551), (0.76, 1.1449)],
                         ids=["in high", "in low", "out high", "out low"])
def test_small_signal_off_the_sweep(monkeypatch, tmp_path, vin, vout):
    printed(monkeypatch, [cases.printout(0.752, 0.95, 4000), cases.printout(vin, vout, 2500)])
    with pytest.raises(ValueError, match="500 uA: .* another operating point"):
        agcbench.small_signal("", "", 1.5, tmp_path, RESULT, currents=(1e-4, 5e-4))


@pytest.mark.parametrize("name, line", [("v(in)", "v(in) = 7.520000e-01"), ("v(out)", "v(out) = 9.500000e-01"),
                                        ("mag(v(out))", "mag(v(out)) = 4.000000e+03")])
@pytest.mark.parametrize("garbled", ["", "{name} = nan", "{name} = 4.0 V", "{name} =\n4.0"],
                         ids=["missing", "nan", "unit", "next line"])
def test_small_signal_no_value(monkeypatch, tmp_path, name, line, garbled):
    output = cases.printout(0.752, 0.95, 4000)
    assert line in output
    printed(monkeypatch, [output.replace(line, garbled.format(name=name))])
    with pytest.raises(ValueError, match=f"100 uA: ngspice printed no {re.escape(name)}"):
        agcbench.small_signal("", "", 1.5, tmp_path, RESULT, currents=(1e-4,))


def test_small_signal_outside_the_sweep(monkeypatch, tmp_path):
    printed(monkeypatch, [cases.printout(0.77, 1.4, 2000)])
    with pytest.raises(ValueError, match="outside the sweep"):
        agcbench.small_signal("", "", 1.5, tmp_path, RESULT, currents=(1.1e-3,))


# steps

STEP_TIME = np.linspace(0, 2 * agcbench.STEP_HOLD_S, 3001)
UP = agcbench.STEP_START_S
DOWN = UP + agcbench.STEP_HOLD_S
DARK, LIT = 0.9, 0.9 + 500 * agcbench.STEP_A


def response(rise_tau=2e-6, fall_tau=1e-6):
    """out after the input steps to 0.5 mA at UP and back to the dark at DOWN."""
    out = np.full(len(STEP_TIME), DARK)
    lit = (STEP_TIME >= UP) & (STEP_TIME < DOWN)
    out[lit] = LIT + (DARK - LIT) * np.exp(-(STEP_TIME[lit] - UP) / rise_tau)
    dark = STEP_TIME >= DOWN
    out[dark] = DARK + (LIT - DARK) * np.exp(-(STEP_TIME[dark] - DOWN) / fall_tau)
    return out


def stepped(monkeypatch, out, header="time v(out)"):
    decks = []

    def ngspice(deck, folder):
        decks.append(deck)
        Path(folder).mkdir(parents=True, exist_ok=True)
        rows = [f" {time:.9e}  {value:.9e}" for time, value in zip(STEP_TIME, out)]
        (Path(folder) / "step.txt").write_text("\n".join([f" {header}"] + rows) + "\n")
        return ""

    monkeypatch.setattr(kit, "ngspice", ngspice)
    return decks


def test_steps_settle(monkeypatch, tmp_path):
    decks = stepped(monkeypatch, response())
    rising, falling = agcbench.steps("", "", 1.5, tmp_path, RESULT)
    assert rising == pytest.approx(2 * math.log(0.25 / agcbench.BAND_V), rel=1e-3)
    assert falling == pytest.approx(1 * math.log(0.25 / agcbench.BAND_V), rel=1e-3)
    assert "wrdata step.txt v(out)" in decks[0]


def test_steps_order_kept(monkeypatch, tmp_path):
    stepped(monkeypatch, response(rise_tau=1e-6, fall_tau=2e-6))
    rising, falling = agcbench.steps("", "", 1.5, tmp_path, RESULT)
    assert rising < falling


@pytest.mark.parametrize("window", ["lit", "dark"])
def test_steps_ringing(monkeypatch, tmp_path, window):
    out = response()
    ringing = STEP_TIME >= (UP if window == "lit" else DOWN)
    if window == "lit":
        ringing &= STEP_TIME < DOWN
    out[ringing] += 0.01 * np.sin(2 * np.pi * 1e6 * (STEP_TIME[ringing] - UP))
    stepped(monkeypatch, out)
    with pytest.raises(agcbench.SettleError, match="still rings"):
        agcbench.steps("", "", 1.5, tmp_path, RESULT)


def test_steps_off_target(monkeypatch, tmp_path):
    stepped(monkeypatch, response(rise_tau=0.5e-6) + 4e-3)
    with pytest.raises(agcbench.SettleError, match="misses its DC value by 4.0"):
        agcbench.steps("", "", 1.5, tmp_path, RESULT)


def test_steps_garbled(monkeypatch, tmp_path):
    stepped(monkeypatch, response(), header="time v(in)")
    with pytest.raises(ValueError, match="header"):
        agcbench.steps("", "", 1.5, tmp_path, RESULT)


# measure

ONSET = agcbench.ONSET_CURRENTS_A


@pytest.mark.parametrize("settling", [(2.5, 4.0), (4.0, 2.5)], ids=["fall slower", "rise slower"])
def test_measure_slower_step(monkeypatch, tmp_path, settling):
    currents = np.linspace(0, 1e-3, 1001)
    nodes = {"in": 0.75 + 20 * currents, "out": 0.9 + np.minimum(500 * currents, 0.25)}
    zt = np.where(np.array(ONSET) < 20e-6, 4000.0, 3000.0)
    monkeypatch.setattr(agcbench, "sweep", lambda *arguments: (currents, nodes))
    monkeypatch.setattr(agcbench, "small_signal", lambda *arguments, **options: (np.array(ONSET), zt))
    monkeypatch.setattr(agcbench, "steps", lambda *arguments: settling)
    figures = agcbench.measure("", "", 1.5, tmp_path)
    assert figures["settle_us"] == 4.0
    assert figures["vin_shift_mv"] == pytest.approx(12.0) and figures["zt_600_ohm"] == pytest.approx(0.0, abs=1e-9)
    assert ONSET[10] * 1e6 < figures["onset_ua"] < ONSET[11] * 1e6


# the first guess on each form of the netlist

@pytest.mark.parametrize("netlist, inner", [
    (sheets.HIERARCHICAL, ["x1.xsig.n1", "x1.xsig.n2", "x1.xsig.n3", "x1.xsig.fsrc", "x1.xctl.ina", "x1.e",
                           "x1.xctl.sr"]),
    (sheets.FLATTENED, ["x1.xsig_n1", "x1.xsig_n2", "x1.xsig_n3", "x1.xsig_fsrc", "x1.xctl_ina", "x1.e", "x1.xctl_sr"]),
    (sheets.FLAT, ["x1.n1", "x1.n2", "x1.n3", "x1.fsrc", "x1.ina", "x1.e", "x1.sr"]),
    (sheets.RENAMED, []),
    (sheets.HIERARCHICAL.replace(" sr ", " net_7 "), []),
], ids=["hierarchical", "flattened", "old flat", "unnamed", "one missing"])
def test_start(netlist, inner):
    nodes = agcbench.start(netlist)
    assert sorted(nodes) == sorted(["in", "out", "agc"] + inner)
    assert nodes["agc"] == agcbench.GUESS["agc"]
    line = agcbench.circuit(netlist, 1.5).splitlines()[-1]
    assert line.startswith(".nodeset v(in)=0.750000 v(out)=0.750000 ")
    assert line.count("v(") == 3 + len(inner)


def test_start_on_a_garbled_netlist():
    with pytest.raises(ValueError, match="defines no tarps_tia"):
        agcbench.circuit(sheets.HIERARCHICAL.replace("tarps_tia in", "tarps_amp in"), 1.5)


# the onset's points end where zt has fallen 1 dB

def test_small_signal_stops_past_the_drop(monkeypatch, tmp_path):
    outputs = [cases.printout(0.752 + 20e-4 * step, 0.95 + 0.05 * step, zt)
               for step, zt in enumerate((4000, 3900, 3600, 3500, 3400))]
    folders = printed(monkeypatch, outputs)
    currents, zt = agcbench.small_signal("", "", 1.5, tmp_path, RESULT, currents=(1e-4, 2e-4, 3e-4, 4e-4, 5e-4),
                                         drop_db=1.0)
    # 3600 is 0.915 dB down and 3500 1.160 dB
    assert list(zt) == [4000, 3900, 3600, 3500] and folders == ["point0", "point1", "point2", "point3"]
    assert agcbench.onset(currents, zt) == pytest.approx(agcbench.onset([1e-4, 2e-4, 3e-4, 4e-4, 5e-4],
                                                                        [4000, 3900, 3600, 3500, 3400]))


def test_small_signal_runs_on_short_of_the_drop(monkeypatch, tmp_path):
    outputs = [cases.printout(0.752 + 20e-4 * step, 0.95 + 0.05 * step, zt)
               for step, zt in enumerate((4000, 3900, 3570, 3400))]
    folders = printed(monkeypatch, outputs)
    # 3570 is 0.988 dB down, so the next point runs
    agcbench.small_signal("", "", 1.5, tmp_path, RESULT, currents=(1e-4, 2e-4, 3e-4, 4e-4), drop_db=1.0)
    assert len(folders) == 4


def test_small_signal_keeps_three_points(monkeypatch, tmp_path):
    outputs = [cases.printout(0.752 + 20e-4 * step, 0.95 + 0.05 * step, zt)
               for step, zt in enumerate((4000, 3000, 2900, 2800))]
    folders = printed(monkeypatch, outputs)
    currents, zt = agcbench.small_signal("", "", 1.5, tmp_path, RESULT, currents=(1e-4, 2e-4, 3e-4, 4e-4),
                                         drop_db=1.0)
    assert len(folders) == 3 and len(currents) == 3


def test_measure_asks_for_the_drop(monkeypatch, tmp_path):
    asked = {}
    currents = np.linspace(0, 1e-3, 1001)
    nodes = {"in": 0.75 + 20 * currents, "out": 0.9 + np.minimum(500 * currents, 0.25)}
    zt = np.where(np.array(ONSET) < 20e-6, 4000.0, 3000.0)
    monkeypatch.setattr(agcbench, "sweep", lambda *arguments: (currents, nodes))
    monkeypatch.setattr(agcbench, "small_signal", lambda *arguments, **options: asked.update(options) or
                        (np.array(ONSET), zt))
    monkeypatch.setattr(agcbench, "steps", lambda *arguments: (1.0, 1.0))
    agcbench.measure("", "", 1.5, tmp_path)
    assert asked == {"drop_db": 1.0}
