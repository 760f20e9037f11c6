import numpy as np
import pytest

from cases import nets as sheets
from cases import probe as cases
from tarps import kit, probe

FREQ = np.logspace(6, np.log10(20e9), 300)


def header(text, cell="tarps_tia_probed"):
    return next(line.split() for line in text.splitlines() if line.startswith(f".subckt {cell} "))


def two_pole(freq, gain, first, second):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


# insertion

def test_schematic_strap_taken_out():
    text = probe.insert(cases.SCHEMATIC)
    assert header(text) == [".subckt", "tarps_tia_probed", "in", "out", "agc", "vdd", "vss", "fsrc", "out_probe"]
    assert cases.STRAP not in text and "Vtie_out out_probe out 0" in text
    assert "R9 vdd nbias sky130_fd_pr__res_generic_m1" in text
    assert "+ nrd=0.0725" in text and ".subckt tarps_tia " not in text
    assert ".ends tarps_tia_probed\n" in probe.insert(cases.SCHEMATIC.replace(".ends\n.end", ".ends tarps_tia\n.end"))


def test_subcircuit_and_continued_straps():
    for strap in (cases.SUBCIRCUIT, cases.CONTINUED):
        text = probe.insert(cases.SCHEMATIC.replace(cases.STRAP, strap))
        assert header(text)[-2:] == ["fsrc", "out_probe"]
        assert "res_generic_m1 W=1" not in text.split(".subckt tarps_tia_probed")[1]


def test_continued_header():
    text = probe.insert(cases.SCHEMATIC.replace("in out agc vdd vss\n*.ipin", "in out\n+ agc vdd vss\n*.ipin"))
    assert header(text)[2:] == ["in", "out", "agc", "vdd", "vss", "fsrc", "out_probe"]
    assert "\n+ agc vdd vss" not in text


def test_extracted_strap_turned_round():
    assert header(probe.insert(cases.EXTRACTED))[-2:] == ["net_3_1_12", "out_probe"]
    text = probe.insert(cases.LABELLED)
    assert header(text)[-2:] == ["net_3_1_12", "out__label1xt0"] and "Vtie" not in text


@pytest.mark.parametrize("text, message", [
    (cases.SCHEMATIC.replace(cases.STRAP, "").replace("R9 vdd nbias sky130_fd_pr__res_generic_m1", "R9 vdd nbias 1k"),
     "0 sky130_fd_pr__res_generic_m1 straps"),
    (cases.SCHEMATIC.replace(cases.STRAP, ""), "out does not reach tarps_bias"),
    (cases.SCHEMATIC.replace(cases.STRAP, cases.STRAP + "\n" + cases.STRAP.replace("R1", "R2")), "holds 2 "),
    (cases.SCHEMATIC.replace(cases.STRAP, cases.STRAP.replace("fsrc out", "fsrc agc")), "0 of its nets are on out"),
    (cases.SCHEMATIC.replace(cases.STRAP, cases.STRAP.replace("fsrc out", "out__a out")), "2 of its nets"),
    (cases.SCHEMATIC.replace("tarps_tia in", "tarps_amp in"), "defines no tarps_tia"),
])
def test_insertion_fails(text, message):
    with pytest.raises(ValueError, match=message):
        probe.insert(text)


# the strap one level down

def test_strap_in_the_signal_sheet():
    text = probe.insert(sheets.HIERARCHICAL)
    assert header(text)[1:] == ["tarps_tia_probed", "in", "out", "agc", "vdd", "vss", "fsrc", "out_probe"]
    assert header(text, "tarps_tia_signal_probed")[2:] == ["in", "out", "e", "vdd", "vss", "fsrc", "out_probe"]
    lines = text.splitlines()
    assert "xsig in out e vdd vss fsrc out_probe tarps_tia_signal_probed" in lines
    assert "xctl in out agc e vdd vss tarps_tia_control" in lines
    signal = text.split(".subckt tarps_tia_signal_probed")[1].split(".ends")[0]
    assert "Vtie_out out_probe out 0" in signal
    assert "RSTRAP" not in text and ".subckt tarps_tia_signal " not in text and ".subckt tarps_tia " not in text


def test_strap_in_the_flat_extraction():
    assert header(probe.insert(sheets.FLATTENED))[-2:] == ["xsig_fsrc", "out_probe"]


def test_names_taken_in_the_top():
    text = sheets.HIERARCHICAL.replace("xctl in out", "R9 fsrc out_probe 1k\nxctl in out")
    text = probe.insert(text)
    assert header(text)[-2:] == ["fsrc_probe", "out_probe_probe"]
    assert "xsig in out e vdd vss fsrc_probe out_probe_probe tarps_tia_signal_probed" in text.splitlines()


@pytest.mark.parametrize("text, message", [
    (sheets.HIERARCHICAL.replace("RSTRAP out fsrc sky130_fd_pr__res_generic_m1", "RSTRAP out fsrc 1"),
     "0 sky130_fd_pr__res_generic_m1 straps"),
    (sheets.HIERARCHICAL.replace("XRAGC1", "R2 agc ta sky130_fd_pr__res_generic_m1 W=2 L=2\nXRAGC1"), "holds 2 "),
    (sheets.HIERARCHICAL.replace("xctl in out", "xsig2 in out e vdd vss tarps_tia_signal\nxctl in out"),
     "holds 2 "),
    (sheets.HIERARCHICAL.replace("RSTRAP out fsrc", "RSTRAP n1 fsrc"), "0 of its nets are on out"),
    (sheets.HIERARCHICAL.replace("xsig in out e", "xsig in agc e"), "out does not reach tarps_tia_signal"),
    (sheets.HIERARCHICAL.replace("xsig in out e vdd vss", "xsig in out e vdd"), "connects 4 nets to the 5 ports"),
    (sheets.HIERARCHICAL.replace(".end\n", ".subckt other a\nx9 a a a a a tarps_tia_signal\n.ends\n.end\n"),
     "placed 2 times"),
    (sheets.HIERARCHICAL.replace("RSTRAP out fsrc sky130_fd_pr__res_generic_m1", "RSTRAP out fsrc 1").replace(
        "XRBP g1 e vss", "xloop in out e vdd vss tarps_tia_signal\nXRBP g1 e vss"), "places itself"),
], ids=["none", "one in each sheet", "sheet placed twice in the top", "not on out", "out not carried",
        "short instance", "placed elsewhere", "loop"])
def test_insertion_below_fails(text, message):
    with pytest.raises(ValueError, match=message):
        probe.insert(text)


# margin

def test_two_pole_margin():
    gain, first, second = 300.0, 3e6, 2e9
    # |T| = 1 as a quadratic in f squared
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))
    result = probe.margin(FREQ, two_pole(FREQ, gain, first, second))
    assert result["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert result["crossing_hz"] == pytest.approx(crossing, rel=0.02)
    assert probe.lg_db(FREQ, two_pole(FREQ, gain, first, second)) == pytest.approx(
        20 * np.log10(abs(two_pole(np.array(10e6), gain, first, second))), abs=0.05)


def test_phase_past_minus_180_is_unwrapped():
    gain, poles = 1e4, (1e6, 3e8, 1e9)
    loop = two_pole(FREQ, gain, *poles[:2]) / (1 + 1j * FREQ / poles[2])

    # |T| = 1 by bisection, phase from the three poles
    low, high = 1e6, 20e9
    for _ in range(100):
        middle = np.sqrt(low * high)
        size = gain / np.prod([np.hypot(1, middle / pole) for pole in poles])
        low, high = (middle, high) if size > 1 else (low, middle)
    pm = 180 - np.degrees(sum(np.arctan(low / pole) for pole in poles))

    assert pm < 0 and np.degrees(np.angle(loop[np.flatnonzero(np.abs(loop) < 1)[0]])) > 0
    assert probe.margin(FREQ, loop)["pm_deg"] == pytest.approx(pm, abs=0.5)


@pytest.mark.parametrize("phases, pm", [((-150, -120), 30), ((-120, -150), 30)])
def test_two_crossings_smallest_margin(phases, pm):
    decade = np.log10(FREQ)
    gain = np.interp(decade, [6, 7, 8, 9, np.log10(20e9)], [20, -6, 6, -20, -40])
    phase = np.interp(decade, [6, 6.5, 7.6, 7.7], [0, phases[0], phases[0], phases[1]])
    result = probe.margin(FREQ, 10 ** (gain / 20) * np.exp(1j * np.radians(phase)))
    assert result["pm_deg"] == pytest.approx(pm, abs=0.01)
    assert (result["crossing_hz"] < 10 ** 7.6) == (phases[0] == -150)


@pytest.mark.parametrize("loop", [two_pole(FREQ, 0.5, 1e6, 1e9), two_pole(FREQ, 1e10, 1e6, 1e9)],
                         ids=["below", "above"])
def test_no_crossing(loop):
    with pytest.raises(probe.NoCrossing):
        probe.margin(FREQ, loop)


def test_positive_feedback_refused():
    with pytest.raises(ValueError, match="starts at"):
        probe.margin(FREQ, -two_pole(FREQ, 300.0, 3e6, 2e9))


# wrdata file

def written(path, rows=20, value="1.0e-01"):
    lines = [" ".join(probe.HEADER)]
    lines += [" ".join([f"{1e6 * (index + 1):e}"] + [value] * 8) for index in range(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read(tmp_path):
    freq, measured = probe.read(written(tmp_path / "loop.dat"))
    assert len(freq) == 20 and len(measured) == 4 and measured[0][0] == pytest.approx(0.1 + 0.1j)


@pytest.mark.parametrize("change", ["missing", "garbled", "nan", "short", "header"])
def test_read_fails(tmp_path, change):
    path = tmp_path / "loop.dat"
    if change == "garbled":
        written(path)
        path.write_text(path.read_text().replace("1.0e-01", "1.0e-0x", 1))
    elif change == "nan":
        written(path, value="nan")
    elif change == "short":
        written(path, rows=probe.MIN_POINTS - 1)
    elif change == "header":
        path.write_text(written(path).read_text().split("\n", 1)[1])
    with pytest.raises(ValueError):
        probe.read(path)


# ngspice

@pytest.mark.parametrize("ideal", [cases.IDEAL, cases.IDEAL_SHEETS], ids=["flat", "in a sheet"])
def test_ideal_loop_against_analytic(tmp_path, ideal):
    deck = cases.BENCH + probe.insert(ideal) + "\n".join(probe.deck_lines()) + "\n.end\n"
    kit.ngspice(deck, tmp_path)
    freq, measured = probe.read(tmp_path / "loop.dat")
    expected = cases.loop_gain(freq)
    loop = probe.loop_gain(*measured)
    assert len(freq) > 150 and freq[0] == pytest.approx(1e6) and freq[-1] == pytest.approx(20e9, rel=0.03)
    assert np.abs(loop / expected - 1).max() < 0.02
    assert np.degrees(np.abs(np.angle(loop / expected))).max() < 2

    # voltage injection alone misses by the source-to-load ratio
    vx, vy, _, _ = measured
    assert abs(-vy[0] / vx[0] / expected[0] - 1) > 0.2

    assert probe.margin(freq, loop)["pm_deg"] == pytest.approx(probe.margin(freq, expected)["pm_deg"], abs=0.5)
