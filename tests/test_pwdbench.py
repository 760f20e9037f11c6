import re
from pathlib import Path

import numpy as np
import pytest

from cases import agcbench as ramps
from cases import nets as sheets
from cases import pwdbench as waves
from tarps import agcbench, kit, pwdbench, tiabench

UI = pwdbench.UI_S
BITS = pwdbench.pattern()
START = len(BITS) * UI


def eye(*args, **kwargs):
    return pwdbench.measure(*waves.nrz(BITS, *args, **kwargs), BITS, START)


# the pattern

def test_prbs7_is_a_maximal_sequence():
    bits = pwdbench.prbs7()
    assert len(bits) == 127 and sum(bits) == 64
    words = {tuple((bits * 2)[index:index + 7]) for index in range(127)}
    assert len(words) == 127 and (0,) * 7 not in words


def test_prbs7_recurrence():
    bits = pwdbench.prbs7() * 2
    assert all(bits[index] == bits[index - 6] ^ bits[index - 7] for index in range(7, 254))


def test_pattern_turned_into_its_longest_run():
    assert BITS[:5] == [1, 1, 1, 1, 0] and BITS[-4:] == [0, 1, 1, 1]
    assert sorted(BITS) == sorted(pwdbench.prbs7())
    assert pwdbench.longest(BITS, 1)[1:] == (7, 1) and pwdbench.longest(BITS, 0)[1:] == (6, 0)
    assert len(pwdbench.runs(BITS)) == 64


@pytest.mark.parametrize("bits, value, found", [
    ([1, 1, 1, 0, 1, 0, 0], 1, (0, 3, 1)),
    ([1, 0, 1, 1, 1, 0, 0], 1, (2, 3, 1)),
    ([1, 1, 0, 1, 1, 0, 0], 1, (0, 2, 1)),
    ([1, 1, 0, 1, 1, 0, 0], 0, (5, 2, 0)),
    ([1, 1, 0, 1, 1, 0, 1], 1, (6, 3, 1)),
], ids=["longer first", "longer second", "as long", "zeros", "across the end"])
def test_longest_run(bits, value, found):
    assert pwdbench.longest(bits, value) == found


@pytest.mark.parametrize("bits, match", [([1, 1, 1], "no edge"), ([0, 0], "no edge")])
def test_runs_refused(bits, match):
    with pytest.raises(ValueError, match=match):
        pwdbench.runs(bits)


@pytest.mark.parametrize("flags, found", [
    ([True, True, False, True, True, True], (3, 3)),
    ([True, True, True, False, True, True], (0, 3)),
    ([False, True, True, False, True, True], (1, 2)),
], ids=["wider second", "wider first", "as wide"])
def test_widest(flags, found):
    assert pwdbench.widest(flags) == found


def test_widest_of_nothing():
    with pytest.raises(ValueError, match="no flag"):
        pwdbench.widest([False, False])


def test_source():
    text = pwdbench.source([1, 0, 0, 1], amplitude=2e-3, periods=2, tail=1)
    values = [float(token) for token in re.search(r"pwl\((.*)\)", text).group(1).split()]
    points = list(zip(values[::2], values[1::2]))
    assert points[:2] == [(0.0, pytest.approx(1e-3)), (pytest.approx(100e-12), pytest.approx(2e-3))]
    assert points[2:4] == [(pytest.approx(UI), pytest.approx(2e-3)), (pytest.approx(UI + 100e-12), 0.0)]
    # edges at bits 0, 1, 3, 5 and 7 of the nine sent; the last point holds the level to the end
    assert len(points) == 2 + 2 * 4 + 1 and points[-1] == (pytest.approx(9 * UI), pytest.approx(2e-3))
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))


# the eye of known waveforms

def test_clean_eye():
    found = eye()
    assert found.closed == "" and found.lost_bits == 0
    assert found.pwd_pct == pytest.approx(0, abs=1e-6) and found.ddj_pct == pytest.approx(0, abs=1e-6)
    assert found.swing_mv == pytest.approx(250, abs=1e-6)
    assert found.delay_s == pytest.approx(waves.DELAY, abs=1e-15)


@pytest.mark.parametrize("pwd", [19.9, 20.1])
@pytest.mark.parametrize("sense", [1, -1], ids=["wide ones", "wide zeros"])
def test_pwd_of_known_widths(pwd, sense):
    # a one run wide longer and a zero run wide shorter is wide/UI of pwd
    found = eye(wide=sense * pwd / 100 * UI)
    assert found.pwd_pct == pytest.approx(pwd, abs=0.01)
    assert found.ddj_pct == pytest.approx(pwd, abs=0.01)


def test_pwd_is_the_mean_over_runs():
    # one falling edge late by 0.4 UI: one run 0.4 UI longer of 32, one zero run 0.4 UI shorter of 32
    offsets = np.zeros(64)
    falling = [number for number, (_, value) in enumerate(waves.edges(BITS)) if not value]
    offsets[falling[5]] = 0.4 * UI
    found = eye(offsets)
    assert found.pwd_pct == pytest.approx(100 * (0.4 / 32 + 0.4 / 32) / 2, abs=1e-6)
    assert found.ddj_pct == pytest.approx(40, abs=1e-6)


def test_ddj_of_known_crossing_errors():
    offsets = np.random.default_rng(7).uniform(-0.15, 0.1, 64) * UI
    found = eye(offsets)
    assert found.ddj_pct == pytest.approx(np.ptp(offsets) / UI * 100, abs=1e-6)
    assert found.closed == ""


def test_lost_bit():
    # a lone zero whose two edges never come through the mid level
    found_edges = waves.edges(BITS)
    lone = next(number for number, (first, value) in enumerate(found_edges)
                if not value and found_edges[number + 1][0] == first + 1)
    found = eye(drop=(lone, lone + 1))
    assert found.lost_bits == 1 and found.pwd_pct == 100 and found.ddj_pct == 100
    assert found.closed == "the slicer reads 1 of 127 bits wrong at its best phase"


def test_extra_crossing():
    # a 30 ps pulse in the run of six zeros, between two samples of the slicer
    first = pwdbench.longest(BITS, 0)[0]
    found = eye(extra=[START + (first + 3) * UI + waves.DELAY])
    assert found.lost_bits == 0 and found.pwd_pct == 100
    assert found.closed == "66 crossings for 64 edges"


def test_flat_output():
    time = np.linspace(0, 2.1 * START, 500)
    found = pwdbench.measure(time, np.full_like(time, 0.8), np.full_like(time, 0.7), BITS, START)
    assert found.pwd_pct == 100 and found.lost_bits == 64 and found.swing_mv == 0


def test_upside_down_output():
    found = eye(low=waves.ONE, high=waves.ZERO)
    assert found.pwd_pct == 100 and found.lost_bits > 0 and found.swing_mv == pytest.approx(-250)


def test_clipped_output_reads_as_a_closed_eye():
    found = pwdbench.measure(*waves.clipped(BITS), BITS, START)
    assert found.pwd_pct == 100 and found.lost_bits > 0
    # 1.3 V against 0.75 V + 0.55 V exp(-3) at the end of six zeros
    assert found.swing_mv == pytest.approx(521, abs=10)


@pytest.mark.parametrize("drift", [4.9, -4.9, 5.1, -5.1])
def test_drift(capsys, drift):
    found = eye(drift_mv=drift)
    assert found.agc_drift_mv == pytest.approx(drift)
    assert pwdbench.report(found) == (1 if abs(drift) > 5 else 0)
    lines = capsys.readouterr().out.splitlines()
    assert len([line for line in lines if " = " in line]) == 5
    assert ("drifts" in lines[-1]) == (abs(drift) > 5)


def test_drift_past_its_bound_with_a_closed_eye(capsys):
    found = eye(drop=(0, 1), drift_mv=8)
    assert pwdbench.report(found) == 0
    out = capsys.readouterr().out
    assert "pwd_pct = 100.0000" in out and "the closed eye already fails the row" in out


def test_report_lines(capsys):
    assert pwdbench.report(pwdbench.Eye(6.9494, 10.255, 274.34, 0, 0.5261)) == 0
    assert capsys.readouterr().out == ("pwd_pct = 6.9494\nddj_pct = 10.2550\nswing_mv = 274.3400\nlost_bits = 0\n"
                                       "agc_drift_mv = 0.5261\n")


@pytest.mark.parametrize("change, match", [
    (lambda t, o, a: (t[:-1], o, a), "out has"),
    (lambda t, o, a: (t, np.where(t > START * 1.5, np.nan, o), a), "NaN"),
    (lambda t, o, a: (t[::-1], o, a), "time does not rise"),
    (lambda t, o, a: (t[t < 2 * START], o[t < 2 * START], a[t < 2 * START]), "not over the measured period"),
    (lambda t, o, a: (t[t > START * 1.01], o[t > START * 1.01], a[t > START * 1.01]), "not over the measured period"),
], ids=["short", "nan", "falling time", "ends early", "starts late"])
def test_measure_refused(change, match):
    with pytest.raises(ValueError, match=match):
        pwdbench.measure(*change(*waves.nrz(BITS)), BITS, START)


def test_measure_refuses_a_pattern_of_other_values():
    with pytest.raises(ValueError, match="other than 0 and 1"):
        pwdbench.measure(*waves.nrz(BITS), [2] + BITS[1:], START)


# the wrdata file

def test_read(tmp_path):
    waves.wrdata(tmp_path / "pwd.txt", pwdbench.COLUMNS, [[0, 0.8, 0.7, 0.75], [1e-12, 0.81, 0.7, 0.75],
                                                          [2e-12, 0.82, 0.7, 0.75]])
    time, out, agc, vin = pwdbench.read(tmp_path / "pwd.txt")
    assert list(out) == [0.8, 0.81, 0.82] and list(vin) == [0.75] * 3


@pytest.mark.parametrize("columns, rows, match", [
    (pwdbench.COLUMNS, [[0, 0.8, 0.7, 0.75], [1e-12, "0.8x1", 0.7, 0.75], [2e-12, 0.82, 0.7, 0.75]], "unreadable"),
    (pwdbench.COLUMNS, [[0, 0.8, 0.7, 0.75], [1e-12, 0.81, 0.7], [2e-12, 0.82, 0.7, 0.75]], "3 values"),
    (("time", "v(out)", "v(in)", "v(agc)"), [[0, 0.8, 0.7, 0.75]] * 3, "header"),
], ids=["garbled number", "short line", "columns swapped"])
def test_read_refused(tmp_path, columns, rows, match):
    lines = [" " + " ".join(columns)] + [" " + " ".join(str(value) for value in row) for row in rows]
    (tmp_path / "pwd.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=match):
        pwdbench.read(tmp_path / "pwd.txt")


def test_read_missing(tmp_path):
    with pytest.raises(ValueError, match="No such file"):
        pwdbench.read(tmp_path / "pwd.txt")


# the bench on each form of the netlist, ngspice stood in for

RAMP_NODES = {"in": 0.75, "out": 0.76, "agc": 0.73}


def served(monkeypatch, names, start=None, waveform=None):
    """A ramp whose nodes stay at RAMP_NODES (0.8 V for the others), and a clean eye for the transient."""
    decks = []
    time, out, agc = waveform or waves.nrz(BITS, periods=3)
    end = (2 * len(BITS) + pwdbench.TAIL_BITS) * UI
    keep = time < end
    time, out, agc = (np.append(values[keep], np.interp(end, time, values)) for values in (time, out, agc))
    start = start or {}

    def ngspice(deck, folder):
        decks.append(deck)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if "write sweep.raw" in deck:
            times = (0.0, agcbench.RAMP_START_S, agcbench.RAMP_START_S + 2 * agcbench.RAMP_S)
            rows = [[moment] + [RAMP_NODES.get(name, 0.8) for name in names] for moment in times]
            (folder / "sweep.raw").write_text(ramps.raw(["time"] + [f"v({name})" for name in names], rows))
            return ""
        first = {**RAMP_NODES, **start}
        rows = [[moment, first["out"] if index == 0 else value, first["agc"] if index == 0 else level,
                 first["in"]] for index, (moment, value, level) in enumerate(zip(time, out, agc))]
        waves.wrdata(folder / "pwd.txt", pwdbench.COLUMNS, rows)
        return ""

    monkeypatch.setattr(kit, "ngspice", ngspice)
    return decks


def signoff_run(monkeypatch, folder, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tia.spice").write_text(netlist)
    (folder / "header.spice").write_text("* tt, res typ\n")
    values = {"SIGNOFF_NETLIST": folder / "tia.spice", "SIGNOFF_HEADER": folder / "header.spice",
              "SIGNOFF_DIR": folder / "run", "SIGNOFF_VDD": "1.5", "SIGNOFF_TEMP": "27", "SIGNOFF_RES": "typ"}
    for name, value in values.items():
        monkeypatch.setenv(name, str(value))


NODESET = re.compile(r"^\.nodeset (.*)$", re.M)


def set_nodes(deck):
    return {name for line in NODESET.findall(deck) for name in re.findall(r"v\(([^)]+)\)", line)}


def test_pwd_on_named_nets(monkeypatch, tmp_path, capsys):
    inner = ("x1.xsig.n1", "x1.xsig.n2", "x1.xsig.n3", "x1.xsig.fsrc", "x1.xctl.ina", "x1.e", "x1.xctl.sr")
    decks = served(monkeypatch, ("in", "out", "agc") + inner)
    signoff_run(monkeypatch, tmp_path, sheets.HIERARCHICAL)
    assert tiabench.pwd_command() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "pwd_pct = 0.0000" and "lost_bits = 0" in lines and len(lines) == 5

    sweep, transient = decks
    assert set_nodes(sweep) == {"in", "out", "agc"} | set(inner)
    # every node of the ramp, at the pattern's mean
    assert set_nodes(transient) == {"in", "out", "agc"} | set(inner)
    assert "Iin in 0 pwl(0.000000e+00 5.039370e-04 " in transient
    assert f"tran {pwdbench.STEP_S:.6e} {(254 + 3) * UI:.6e} 0 {pwdbench.STEP_S:.6e}" in transient


def test_pwd_on_unnamed_nets(monkeypatch, tmp_path, capsys):
    decks = served(monkeypatch, ("in", "out", "agc", "net_0", "net_8"))
    signoff_run(monkeypatch, tmp_path, sheets.RENAMED)
    assert tiabench.pwd_command() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("# the netlist has no ") and "used the ports alone" in lines[0]
    assert lines[1] == "pwd_pct = 0.0000"
    sweep, transient = decks
    assert set_nodes(sweep) == {"in", "out", "agc"}
    assert set_nodes(transient) == {"in", "out", "agc", "net_0", "net_8"}


@pytest.mark.parametrize("node", ["agc", "out", "in"])
def test_pwd_off_the_ramp(monkeypatch, tmp_path, node):
    # 5.1 mV off the ramp at t = 0 is another operating point
    served(monkeypatch, ("in", "out", "agc"), start={node: RAMP_NODES[node] + 0.0051})
    signoff_run(monkeypatch, tmp_path, sheets.HIERARCHICAL)
    with pytest.raises(RuntimeError, match=f"v\\({node}\\) starts at .* another operating point"):
        tiabench.pwd_command()


def test_pwd_just_on_the_ramp(monkeypatch, tmp_path):
    served(monkeypatch, ("in", "out", "agc"), start={"agc": RAMP_NODES["agc"] + 0.0049, "out": 0.76, "in": 0.75})
    signoff_run(monkeypatch, tmp_path, sheets.HIERARCHICAL)
    assert tiabench.pwd_command() == 0


def test_pwd_drifting(monkeypatch, tmp_path, capsys):
    served(monkeypatch, ("in", "out", "agc"), waveform=waves.nrz(BITS, drift_mv=5.1))
    signoff_run(monkeypatch, tmp_path, sheets.HIERARCHICAL)
    assert tiabench.pwd_command() == 1
    assert "past 5 mV: the preset is not the state" in capsys.readouterr().out


def served_ramp(deck, folder):
    """The ramp alone; the transient writes nothing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "write sweep.raw" in deck:
        times = (0.0, agcbench.RAMP_START_S, agcbench.RAMP_START_S + agcbench.RAMP_S)
        rows = [[moment] + list(RAMP_NODES.values()) for moment in times]
        (folder / "sweep.raw").write_text(ramps.raw(["time"] + [f"v({name})" for name in RAMP_NODES], rows))
    return ""


def test_pwd_without_a_waveform(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "ngspice", served_ramp)
    signoff_run(monkeypatch, tmp_path, sheets.HIERARCHICAL)
    with pytest.raises(ValueError, match="pwd.txt"):
        tiabench.pwd_command()


def test_ramp_past_a_larger_mean(monkeypatch, tmp_path):
    decks = served(monkeypatch, ("in", "out", "agc"))
    pwdbench.simulate(sheets.HIERARCHICAL, "* header\n", 1.5, tmp_path, amplitude=2e-3)
    # 1.008 mA of mean needs the ramp past 1 mA, at the agc bench's rate
    stop = 1.109e-3
    assert f"pwl(0 0 {agcbench.RAMP_START_S:g} 0 {agcbench.RAMP_START_S + agcbench.RAMP_S * stop / 1e-3:g} " \
           f"{stop:g})" in decks[0]
