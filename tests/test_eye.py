import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tarps import eye, pwdbench
from tests.cases import eye as cases

ROOT = Path(__file__).resolve().parent.parent
PERIODS = 4
DATA, SETTLED = eye.sequence(cases.PATTERN, PERIODS)
COUNT = len(cases.PATTERN)
# the first whole period after the lead, whose edges the cases move
FIRST = COUNT - cases.PATTERN.index(0)
EDGES = [index for index in range(1, len(DATA)) if DATA[index] != DATA[index - 1]]


def count(**options):
    time, out, agc = cases.waveform(DATA, **options)
    return eye.attack(time, out, agc, DATA, SETTLED, COUNT)


def test_sequence_starts_dark_and_repeats():
    data, settled = eye.sequence(cases.PATTERN, PERIODS)
    assert data[0] == 0 and data[:4] == [0, 0, 1, 0]
    assert len(data) == FIRST + PERIODS * COUNT + pwdbench.TAIL_BITS
    assert data[settled:settled + COUNT] == cases.PATTERN
    assert settled == FIRST + (PERIODS - 1) * COUNT
    assert all(data[index] == data[index - COUNT] for index in range(COUNT, len(data)))


def test_sequence_needs_both_levels():
    with pytest.raises(ValueError, match="both a zero and a one"):
        eye.sequence([1, 1, 1], 2)


def test_source_starts_dark_with_rising_times():
    text = eye.source([0, 1, 1, 0, 1], 1e-3)
    values = [float(word) for word in text[text.index("(") + 1:-1].split()]
    times, currents = values[0::2], values[1::2]
    assert (times[0], currents[0]) == (0.0, 0.0)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[1:3] == pytest.approx([cases.UI, cases.UI + cases.EDGE])
    assert currents[-1] == pytest.approx(1e-3) and max(currents) == pytest.approx(1e-3)


def test_source_refuses_data_that_start_lit():
    with pytest.raises(ValueError, match="start with a zero"):
        eye.source([1, 0, 1], 1e-3)


def test_every_edge_on_time():
    found = count()
    assert (found.bits, found.late_edges, found.stray_crossings) == (0, 0, 0)
    assert found.threshold_v == pytest.approx(0.5)
    assert found.offsets_s == pytest.approx(np.full(len(found.offsets_s), cases.DELAY_UI * cases.UI), abs=1e-15)


@pytest.mark.parametrize("shift, bits", [(0.29, 0), (-0.29, 0), (0.31, None), (-0.31, None)])
def test_edge_just_inside_and_just_past_the_limit(shift, bits):
    index = next(edge for edge in EDGES if edge > FIRST + 2)
    found = count(shifts={index: shift})
    assert found.bits == (index + 1 if bits is None else bits)
    assert found.late_edges == (0 if bits == 0 else 1)


def test_a_missing_crossing_is_late():
    # the output never leaves the one level in one zero bit of the first whole period
    index = next(edge for edge in EDGES if edge > FIRST and DATA[edge] == 0 and DATA[edge + 1] == 1)
    data = list(DATA)
    data[index] = 1
    time, out, agc = cases.waveform(data)
    found = eye.attack(time, out, agc, DATA, SETTLED, COUNT)
    assert found.late_edges == 2 and found.bits == index + 2


def test_a_dip_in_a_run_of_ones_is_two_strays():
    first, length, _ = pwdbench.longest(cases.PATTERN, 1)
    middle = FIRST + first + length / 2 + cases.DELAY_UI
    found = count(dips=[middle])
    assert (found.stray_crossings, found.late_edges) == (2, 0)
    assert found.bits == int(np.floor(middle - cases.DELAY_UI)) + 1


@pytest.mark.parametrize("late, dip, bits", [(16, 29.5, 30), (38, 13.5, 39)])
def test_the_last_fault_decides_in_either_order(late, dip, bits):
    # a late edge and a dip in a run of ones, one in each of the first two whole periods
    assert DATA[late] != DATA[late - 1] and DATA[int(dip) - 1:int(dip) + 2] == [1, 1, 1]
    found = count(shifts={late: 0.4}, dips=[dip + cases.DELAY_UI])
    # the late edge's own crossing is a stray too
    assert found.late_edges == 1 and found.stray_crossings == 3
    assert found.bits == bits


def test_a_late_edge_next_to_the_settled_period_is_refused():
    index = max(edge for edge in EDGES if edge < SETTLED)
    with pytest.raises(eye.AttackError, match="too short"):
        count(shifts={index: 0.4})


@pytest.mark.parametrize("drift", [4.99e-3, -4.99e-3, 5.01e-3, -5.01e-3])
def test_drift_just_past_the_bound_is_refused(drift):
    time, out, agc = cases.waveform(DATA)
    begin, stop = SETTLED * cases.UI, (SETTLED + COUNT) * cases.UI
    agc = agc + drift * np.clip((time - begin) / (stop - begin), 0, 1)
    if abs(drift) < 5e-3:
        assert eye.attack(time, out, agc, DATA, SETTLED, COUNT).agc_drift_mv == pytest.approx(drift * 1e3)
    else:
        with pytest.raises(eye.AttackError, match=f"drifts {drift * 1e3:.2f}"):
            eye.attack(time, out, agc, DATA, SETTLED, COUNT)


def test_a_closed_settled_eye_is_refused():
    time, out, agc = cases.waveform(DATA)
    out = np.where(time > SETTLED * cases.UI, 0.8, out)
    with pytest.raises(eye.AttackError):
        eye.attack(time, out, agc, DATA, SETTLED, COUNT)


@pytest.mark.parametrize("change, words", [
    (lambda t, o, a, d, s, c: (t[:-400], o[:-400], a[:-400], d, s, c), "not from 0 s to"),
    (lambda t, o, a, d, s, c: (t[::-1], o, a, d, s, c), "time does not rise"),
    (lambda t, o, a, d, s, c: (t, np.where(t > 1e-9, np.nan, o), a, d, s, c), "NaN"),
    (lambda t, o, a, d, s, c: (t, o[:-1], a, d, s, c), "out has"),
    (lambda t, o, a, d, s, c: (t, ["x"] * len(t), a, d, s, c), "not a list of numbers"),
    (lambda t, o, a, d, s, c: (t, o, a, [1] + d[1:], s, c), "start with a zero"),
    (lambda t, o, a, d, s, c: (t, o, a, d[:5] + [2] + d[6:], s, c), "other than 0 and 1"),
    (lambda t, o, a, d, s, c: (t, o, a, d[:30] + [1 - d[30]] + d[31:], s, c), "do not repeat"),
    (lambda t, o, a, d, s, c: (t, o, a, d, c - 1, c), "not a whole period"),
    (lambda t, o, a, d, s, c: (t, o, a, d, len(d), c), "not a whole period"),
    (lambda t, o, a, d, s, c: (t, o, a, d, s, 1), "two bits or more"),
    (lambda t, o, a, d, s, c: (t, o, a, d, s, 16.0), "two bits or more"),
])
def test_garbled_input_fails(change, words):
    arguments = change(*cases.waveform(DATA), list(DATA), SETTLED, COUNT)
    with pytest.raises(ValueError, match=words):
        eye.attack(*arguments)


@pytest.mark.parametrize("limit", [0.0, 0.5, float("nan")])
def test_limit_out_of_range(limit):
    time, out, agc = cases.waveform(DATA)
    with pytest.raises(ValueError):
        eye.attack(time, out, agc, DATA, SETTLED, COUNT, limit=limit)


ROWS = [{"point": "tt temp=27 vdd=1.5", "amplitude_ua": 20.0, "pwd_pct": 3.5, "ddj_pct": 9.0, "swing_mv": 70.2,
         "lost_bits": 0, "agc_drift_mv": 0.1, "cpu_s": 20.5},
        {"point": "ff_rhigh temp=85 vdd=1.35", "amplitude_ua": 2000.0, "pwd_pct": 100.0, "ddj_pct": 100.0,
         "swing_mv": 80.0, "lost_bits": 3, "agc_drift_mv": -6.0, "cpu_s": 22.0}]


def test_table_round_trip(tmp_path):
    eye.write(tmp_path / "eye.csv", ROWS, eye.EYE_COLUMNS)
    assert eye.table(tmp_path / "eye.csv", eye.EYE_COLUMNS) == ROWS


@pytest.mark.parametrize("row, words", [
    ({key: value for key, value in ROWS[0].items() if key != "ddj_pct"}, "lacks ddj_pct"),
    ({**ROWS[0], "noise_na": 1.0}, "holds noise_na"),
])
def test_write_refuses_another_row(tmp_path, row, words):
    with pytest.raises(ValueError, match=words):
        eye.write(tmp_path / "eye.csv", [row], eye.EYE_COLUMNS)


@pytest.mark.parametrize("text, words", [
    (None, "No such file"),
    ("point,amplitude_ua\n", "header is not"),
    (",".join(eye.EYE_COLUMNS) + "\n", "no rows"),
    (",".join(eye.EYE_COLUMNS) + "\ntt,20,3.5,9,70\n", "5 values, expected 8"),
    (",".join(eye.EYE_COLUMNS) + "\ntt,20,3.5,9,seventy,0,0.1,20\n", "swing_mv 'seventy' is not a number"),
    (",".join(eye.EYE_COLUMNS) + "\ntt,20,nan,9,70,0,0.1,20\n", "pwd_pct is not finite"),
])
def test_table_refuses(tmp_path, text, words):
    path = tmp_path / "eye.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=words):
        eye.table(path, eye.EYE_COLUMNS)


sys.path.insert(0, str(ROOT / "scripts"))
import eyeplot  # noqa: E402


def test_fold_puts_the_crossings_half_a_ui_in():
    time, out, _ = cases.waveform(DATA)
    start = SETTLED * cases.UI
    delay = cases.DELAY_UI * cases.UI
    traces = eyeplot.fold(time, out, start, COUNT, delay)
    assert len(traces) == COUNT
    for phase, value in traces:
        assert phase[0] == 0 and phase[-1] == pytest.approx(eyeplot.SPAN_UI)
        above = value > 0.5
        moments = phase[1:][above[1:] != above[:-1]]
        assert np.all(np.abs(((moments + 0.5) % 1) - 1 + 0.5) < 0.05) or np.all(np.abs(moments % 1 - 0.5) < 0.05)


def test_fold_needs_the_window_past_the_period():
    time, out, _ = cases.waveform(DATA)
    with pytest.raises(ValueError, match="does not cover"):
        eyeplot.fold(time, out, (len(DATA) - COUNT) * cases.UI, COUNT, cases.DELAY_UI * cases.UI)


def plot(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "eyeplot.py"), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_plot_of_a_synthetic_run(tmp_path):
    output = tmp_path / "eye.png"
    result = plot(cases.pwd_file(tmp_path / "pwd.txt"), output, "--title", "synthetic")
    assert result.returncode == 0, result.stderr
    data = output.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 60_000


def test_plot_of_a_synthetic_attack(tmp_path):
    data, _ = eye.sequence(pwdbench.pattern(), 3)
    output = tmp_path / "eye.png"
    result = plot(cases.pwd_file(tmp_path / "attack.txt", data), output, "--attack", 3)
    assert result.returncode == 0, result.stderr
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    # one period leaves no settled period after the first
    assert plot(tmp_path / "attack.txt", tmp_path / "wrong.png", "--attack", 1).returncode == 1


@pytest.mark.parametrize("text, words", [(None, "No such file"), ("time v(out)\n1 2\n", "header is not"),
                                         ("time v(out) v(agc) v(in)\n0 1 2 x\n", "unreadable number")])
def test_plot_refuses(tmp_path, text, words):
    path = tmp_path / "pwd.txt"
    if text is not None:
        path.write_text(text)
    result = plot(path, tmp_path / "eye.png")
    assert result.returncode == 1 and words in result.stderr
    assert not (tmp_path / "eye.png").exists()
