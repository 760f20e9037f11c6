import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from blocks.tia import characterise, compare, datasheet, model
from tarps import agcbench, kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
VALUES = CASES / "tia_values.csv"
BLOCK = {"zt_ohm": 3700.0, "bw_mhz": 720.0, "noise_na": 110.0, "onset_ua": 22.0}


# comparison of model and block

def test_every_figure_within_tolerance_is_met():
    rows = compare.judge(BLOCK, dict(BLOCK))
    assert [row[0] for row in rows] == ["zt_ohm", "bw_mhz", "noise_na", "onset_ua"]
    assert all(row[-1] for row in rows)


@pytest.mark.parametrize("name, tolerance", [("zt_ohm", 0.10), ("bw_mhz", 0.20), ("noise_na", 0.20),
                                             ("onset_ua", 0.25)])
@pytest.mark.parametrize("sense", [1, -1])
def test_just_past_each_tolerance_fails(name, tolerance, sense):
    inside = dict(BLOCK, **{name: BLOCK[name] * (1 + sense * (tolerance - 0.002))})
    outside = dict(BLOCK, **{name: BLOCK[name] * (1 + sense * (tolerance + 0.002))})
    assert all(row[-1] for row in compare.judge(BLOCK, inside))
    missed = [row[0] for row in compare.judge(BLOCK, outside) if not row[-1]]
    assert missed == [name]


def test_difference_is_taken_against_the_block():
    row = compare.judge(BLOCK, dict(BLOCK, zt_ohm=4070.0))[0]
    assert row[5] == pytest.approx(0.1) and row[3] == 3700.0 and row[4] == 4070.0
    # the same two values the other way round miss, since the block is the reference
    assert not compare.judge(dict(BLOCK, zt_ohm=4070.0), dict(BLOCK, zt_ohm=3660.0))[0][-1]


@pytest.mark.parametrize("value", [None, "3700", float("nan"), float("inf"), True])
def test_missing_or_garbled_figure_fails(value):
    broken = dict(BLOCK, noise_na=value)
    if value is None:
        del broken["noise_na"]
    with pytest.raises(ValueError, match="noise_na"):
        compare.judge(BLOCK, broken)
    with pytest.raises(ValueError, match="noise_na"):
        compare.judge(broken, BLOCK)


def test_command_exit_status(tmp_path):
    for side, figures in (("block", BLOCK), ("good", BLOCK), ("bad", dict(BLOCK, onset_ua=30.0))):
        (tmp_path / side).mkdir()
        (tmp_path / side / "figures.json").write_text(json.dumps(figures))
    (tmp_path / "garbled").mkdir()
    (tmp_path / "garbled" / "figures.json").write_text("{zt_ohm: 3700")
    assert compare.main([str(tmp_path / "block"), str(tmp_path / "good"), "--rst", str(tmp_path / "t.rst")]) == 0
    assert "AGC onset" in (tmp_path / "t.rst").read_text()
    assert compare.main([str(tmp_path / "block"), str(tmp_path / "bad")]) == 1
    assert compare.main([str(tmp_path / "block"), str(tmp_path / "garbled")]) == 1
    assert compare.main([str(tmp_path / "block"), str(tmp_path / "absent")]) == 1


# the generator's reading of the sign-off values

def test_tt_values_take_the_dark_state_first():
    values = model.tt_values(VALUES)
    assert values["idd"][(0.0, 1.35)] == pytest.approx(2.098e-3)
    assert values["zt"][(85.0, 1.35)] == pytest.approx(3067.08)
    assert values["bw"][(0.0, 1.65)] == pytest.approx(767.367e6)
    assert values["noise"][(85.0, 1.65)] == pytest.approx(121.423e-9)


def edited(tmp_path, old, new):
    text = VALUES.read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, match", [
    ("onset_tc,tt temp=85 vdd=1.65", "onset_tc,tt temp=86 vdd=1.65", "no onset_tc at tt temp=85 vdd=1.65"),
    ("3067.08,ohm", "3067.o8,ohm", "not a number"),
    ("3067.08,ohm", "nan,ohm", "not finite"),
    ("3067.08,ohm", "3.06708,kohm", "in kohm, not ohm"),
    ("row,where,value,unit", "row,point,value,unit", "no row, where"),
])
def test_tt_values_refuse_missing_or_garbled_rows(tmp_path, old, new, match):
    with pytest.raises(ValueError, match=match):
        model.tt_values(edited(tmp_path, old, new))


def test_tt_values_refuse_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="values.csv"):
        model.tt_values(tmp_path / "values.csv")


def test_bilinear_goes_through_the_points_and_their_middle():
    points = {(0.0, 1.35): 10.0, (0.0, 1.65): 14.0, (85.0, 1.35): 30.0, (85.0, 1.65): 42.0}
    c0, ct, cv, ctv = model.bilinear(points)
    for (temp, vdd), value in points.items():
        dt, dv = temp - 27, vdd - 1.5
        assert c0 + ct * dt + cv * dv + ctv * dt * dv == pytest.approx(value)
    # by hand at 27 C, 1.5 V: a fraction 27/85 of the way along each supply's line, then the mean of the two
    low, high = 10 + 20 * 27 / 85, 14 + 28 * 27 / 85
    assert c0 == pytest.approx((low + high) / 2)


def test_two_pole_shape_by_hand():
    assert model.quality(0.0) == pytest.approx(1 / math.sqrt(2))
    assert model.corner_ratio(1 / math.sqrt(2)) == pytest.approx(1.0)
    # Q = 1 peaks at 1/sqrt(1 - 1/4), 1.2494 dB, and falls 3 dB at sqrt((1 + sqrt 5) / 2) of its natural frequency
    assert model.quality(20 * math.log10(1 / math.sqrt(0.75))) == pytest.approx(1.0)
    assert model.corner_ratio(1.0) == pytest.approx(1.27202, rel=1e-5)


def test_noise_parts_integrate_to_the_total():
    frequency = np.logspace(4, math.log10(470e6), 60)
    density = np.full(60, 2.3e-12)
    white, rise = model.noise_parts(frequency, density, 110e-9)
    low, high = model.NOISE_BAND_HZ
    assert white == pytest.approx(2.3e-12 ** 2)
    assert white * (high - low) + rise * (high ** 3 - low ** 3) / 3 == pytest.approx(110e-9 ** 2)
    with pytest.raises(ValueError, match="no point between"):
        model.noise_parts(frequency[:10], density[:10], 110e-9)


def evaluate(pieces, logarithmic, current, below=None, above=None):
    """What the generated function computes, read back from its text."""
    for line in model.function("f", pieces, logarithmic, below, above).splitlines():
        match = re.search(r"(?:if \(current <= (\S+)\) |else )f = (\S+?)"
                          r"(?: \+ (\S+) \* (?:ln\(current\)|current))?;", line)
        if not match:
            continue
        upper, constant, slope = match.groups()
        if upper is None or current <= float(upper):
            argument = math.log(current) if logarithmic else current
            return float(constant) + (float(slope) * argument if slope else 0.0)
    raise AssertionError("the function has no branch for this current")


def test_tables_interpolate_between_their_points():
    currents = np.array([1e-6, 1e-5, 1e-4])
    ratio = np.array([1.0, 0.9, 0.5])
    pieces = model.segments(currents, ratio, True)
    assert evaluate(pieces, True, math.sqrt(1e-5 * 1e-4), (1e-6, 1.0), 0.5) == pytest.approx(0.7)
    assert evaluate(pieces, True, 1e-7, (1e-6, 1.0), 0.5) == pytest.approx(1.0)
    assert evaluate(pieces, True, 1e-3, (1e-6, 1.0), 0.5) == pytest.approx(0.5)
    linear = model.segments(np.array([0.0, 1e-4, 2e-4]), np.array([0.0, 0.3, 0.4]), False)
    assert evaluate(linear, False, 1.5e-4) == pytest.approx(0.35)
    assert evaluate(linear, False, 3e-4) == pytest.approx(0.5)


# the model itself, against hand figures from its own parameters

def parameters():
    text = (ROOT / "blocks/tia/tia_model.vams").read_text()
    return {name: float(value) for name, value in re.findall(r"parameter real (\w+) = (\S+);", text)}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("va")
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    subprocess.run(["openvaf", str(ROOT / "blocks/tia/tia.va"), "-o", str(folder / "tia.osdi")], check=True,
                   capture_output=True)
    return folder / "tia.osdi"


def model_deck(osdi, body, current=0.0):
    circuit = agcbench.circuit((ROOT / "blocks/tia/tia_model.spice").read_text(), 1.5, current)
    lines = ["* tarps_tia model", f".control\npre_osdi {osdi}\n.endc", kit.header(), circuit, ".control",
             "set num_threads=1", *body, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_model_small_signal_by_hand(compiled, tmp_path):
    found = parameters()
    deck = model_deck(compiled, ["op", "print v(in)", "print -i(vdd)", "ac dec 200 1meg 10g", "let zt = mag(v(out))",
                                 "meas ac zt10 find zt at=10meg", "let edge = zt10 / sqrt(2)",
                                 "meas ac corner when zt = edge fall=1", "print zt10 corner"])
    output = kit.ngspice(deck, tmp_path)
    values = agcbench.printed(output, ("v(in)", "-i(vdd)", "zt10", "corner"), "model")
    assert values["v(in)"] == pytest.approx(found["VIN_0"], abs=1e-4)
    assert values["-i(vdd)"] == pytest.approx(found["IDD_0"], rel=1e-3)
    assert values["zt10"] == pytest.approx(found["ZT_0"], rel=2e-3)
    assert values["corner"] == pytest.approx(found["F0_0"] * model.corner_ratio(found["Q_0"]), rel=0.01)


def test_model_noise_by_hand(compiled, tmp_path):
    found = parameters()
    deck = model_deck(compiled, ["noise v(out) Iin dec 200 10k 470meg", "setplot noise2", "print inoise_total"])
    total = agcbench.printed(kit.ngspice(deck, tmp_path), ("inoise_total",), "model")["inoise_total"]
    low, high = model.NOISE_BAND_HZ
    hand = math.sqrt(found["NOISE_WHITE"] * (high - low) + found["NOISE_RISE"] * (high ** 3 - low ** 3) / 3)
    assert hand == pytest.approx(found["NOISE_0"], rel=1e-6)
    assert total == pytest.approx(hand, rel=0.01)


def test_model_compression_by_hand(compiled, tmp_path):
    """At 100 uA the AGC has settled zt to the table's ratio at the current scaled by the onset."""
    found = parameters()
    text = (ROOT / "blocks/tia/tia_model.vams").read_text()
    scaled = 100e-6 * found["ONSET_REF"] / found["ONSET_0"]
    for line in text.split("analog function real compression;")[1].splitlines():
        match = re.search(r"if \(current <= (\S+)\) compression = (\S+) \+ (\S+) \* ln", line)
        if match and scaled <= float(match.group(1)):
            ratio = float(match.group(2)) + float(match.group(3)) * math.log(scaled)
            break
    deck = model_deck(compiled, ["op", "ac lin 1 10meg 10meg", "print mag(v(out))"], current=100e-6)
    zt = agcbench.printed(kit.ngspice(deck, tmp_path), ("mag(v(out))",), "model")["mag(v(out))"]
    assert 0.2 < ratio < 0.9
    assert zt == pytest.approx(found["ZT_0"] * ratio, rel=0.01)


# the datasheet

def test_margin_to_the_nearer_limit():
    assert datasheet.margin("at least 2500", 2971.0) == pytest.approx((471.0, 471 / 2500))
    assert datasheet.margin("at most 200", 138.75) == pytest.approx((61.25, 61.25 / 200))
    assert datasheet.margin("at least 20", 11.7)[0] == pytest.approx(-8.3)
    # either limit of a band may be the nearer one
    assert datasheet.margin("at least 10, at most 50", 13.116)[0] == pytest.approx(3.116)
    assert datasheet.margin("at least 10, at most 50", 48.0)[0] == pytest.approx(2.0)
    with pytest.raises(ValueError, match="unreadable limit"):
        datasheet.margin("between 10 and 50", 20.0)


def test_report_reads_signoff_table():
    found, table = datasheet.report(CASES / "datasheet")
    assert found["verdict"] == "PASS" and len(table) == 3
    assert datasheet.names(table) == ["zt", "onset", "psrr"]


def test_restored_miss_is_named_only_where_the_row_is_met():
    met = ["", "", "", "", "", "", "", "met (stretch)"]
    missed = met[:7] + ["missed (stretch)"]
    found, misses = datasheet.statuses(["zt", "zt_wide", "psrr"], [met[:7] + ["met"], met, missed])
    assert found[0] == "met" and found[2] == "missed (stretch)"
    assert found[1].startswith("met (stretch) as ngspice reads the kit; fails at sf_rlow, 1.5 V, 125 C")
    assert misses == ["``zt_wide`` (at sf_rlow, 1.5 V, 125 C, with the resistor temperature coefficient restored)",
                      "``psrr``"]
    # a zt_wide that the sign-off run itself misses is listed once, with no caveat
    found, misses = datasheet.statuses(["zt_wide"], [missed])
    assert found == ["missed (stretch)"] and misses == ["``zt_wide``"]


def broken_report(tmp_path, name, old, new):
    folder = tmp_path / "report"
    shutil.copytree(CASES / "datasheet", folder)
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return folder


@pytest.mark.parametrize("name, old, new, match", [
    ("spec/table.md", "| Row | Limit |", "| Name | Limit |", "not signoff's specification table"),
    ("spec/table.md", "| 2971 |", "| 2971 | 2971 |", "9 columns"),
    ("spec/table.md", "| 13.116 | uA", "| n/a | uA", "is not a number"),
    ("report.json", '"verdict"', '"outcome"', "no verdict"),
    ("report.json", '"name": "tia"', '"name": "primitives"', "not of tia"),
    ("report.json", '"version"', '"version', "report.json"),
])
def test_garbled_report_fails(tmp_path, name, old, new, match):
    with pytest.raises(ValueError, match=match):
        datasheet.report(broken_report(tmp_path, name, old, new))


def test_missing_report_fails_the_command(tmp_path):
    assert datasheet.main(["--signoff", str(tmp_path), "--curves", str(tmp_path),
                           "--output", str(tmp_path / "sheet.rst")]) == 1
    assert not (tmp_path / "sheet.rst").exists()


def test_unknown_row_fails(tmp_path):
    folder = broken_report(tmp_path, "spec/table.md", "supply rejection at 10 MHz", "supply rejection at 1 MHz")
    _, table = datasheet.report(folder)
    with pytest.raises(ValueError, match="no row described as 'supply rejection at 1 MHz'"):
        datasheet.names(table)


# characterise's files

def test_columns_round_trip_and_refuse_garbage(tmp_path):
    path = tmp_path / "curve.csv"
    characterise.write_columns(path, ("frequency_hz", "zt_ohm"), ([1e6, 1e7], [3700.0, 3690.0]))
    assert characterise.read_columns(path, ("frequency_hz", "zt_ohm"))["zt_ohm"].tolist() == [3700.0, 3690.0]
    with pytest.raises(ValueError, match="header"):
        characterise.read_columns(path, ("frequency_hz", "density_a"))
    path.write_text("frequency_hz,zt_ohm\n1e6,3700\n1e7,x\n")
    with pytest.raises(ValueError, match="curve.csv"):
        characterise.read_columns(path, ("frequency_hz", "zt_ohm"))
    path.write_text("frequency_hz,zt_ohm\n1e6,3700\n")
    with pytest.raises(ValueError, match="fewer than two"):
        characterise.read_columns(path, ("frequency_hz", "zt_ohm"))
    with pytest.raises(ValueError, match="absent.csv"):
        characterise.read_columns(tmp_path / "absent.csv", ("frequency_hz", "zt_ohm"))


def test_corners_are_the_specification_s():
    names = [corner["name"] for corner in characterise.corners()]
    assert names[0] == "tt" and len(names) == 9 and "fs_rlow" in names
