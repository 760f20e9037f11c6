import math

import numpy as np
import pytest

from cases import sizing as cases
from tarps import sizing

HIGH = len(sizing.STATES_A) - 1


def result(point, t0s, pm=60.0, idd=0.004, rf=3800.0):
    states = [{"t0": t0, "pm": 65.0, "idd": idd, "nodes": {"in": 0.75, "out": 1.05}} for t0 in t0s]
    states[HIGH]["pm"] = pm
    return {"point": point, "ohms": {"rf": rf}, "states": states}


def baseline():
    results = [result(cases.STRONG, cases.STRONG_T0, cases.STRONG_PM),
               result(cases.WEAK, cases.WEAK_T0, cases.WEAK_PM)]
    restored = [result(cases.RESTORED, [cases.RESTORED_T0] * len(sizing.STATES_A), idd=cases.RESTORED_IDD_A,
                       rf=cases.RESTORED_RF)]
    rooms = {cases.ROOM: (cases.ROOM_VALUE, cases.ROOM_NEED)}
    return results, restored, rooms


def run_checks(results, restored, rooms):
    return sizing.checks(results, restored, rooms, cases.ROWS, {})


def row(found, name):
    hits = [entry for entry in found if entry[0] == name]
    assert len(hits) == 1, f"{len(hits)} rows named {name}"
    return hits[0]


# checks

def test_baseline_passes():
    found = run_checks(*baseline())
    assert [entry[0] for entry in found] == (["t0_strongest", "t0_weakest"] + list(cases.STATE_CHECKS)
                                             + ["pm_highest_state", "idd_1ma_restored", "room_above_in_mv",
                                                "rf_low_hot"])
    assert all(entry[3] for entry in found)
    assert row(found, "t0_strongest")[1:] == (20.0, "<= 25", True, "ff_rhigh 1.65 V 0 C")
    assert row(found, "t0_weakest")[1:] == (10.0, ">= 8", True, "ss_rlow 1.35 V 85 C")


@pytest.mark.parametrize("value, ok", [(25, True), (25.01, False)])
def test_dark_strongest_limit(value, ok):
    results, restored, rooms = baseline()
    results[0]["states"][0]["t0"] = value
    assert row(run_checks(results, restored, rooms), "t0_strongest")[1:4] == (value, "<= 25", ok)


@pytest.mark.parametrize("value, ok", [(8, True), (7.99, False)])
def test_dark_weakest_limit(value, ok):
    results, restored, rooms = baseline()
    results[1]["states"][0]["t0"] = value
    assert row(run_checks(results, restored, rooms), "t0_weakest")[1:4] == (value, ">= 8", ok)


@pytest.mark.parametrize("state", range(len(sizing.STATES_A)))
@pytest.mark.parametrize("value, ok", [(2, True), (1.99, False)])
def test_state_weakest_limit(state, value, ok):
    results, restored, rooms = baseline()
    results[1]["states"][state]["t0"] = value
    name, found, limit, passed, where = row(run_checks(results, restored, rooms), cases.STATE_CHECKS[state])
    assert (found, limit, passed, where) == (value, ">= 2", ok, "ss_rlow 1.35 V 85 C")


@pytest.mark.parametrize("value, ok", [(45, True), (44.99, False)])
def test_margin_at_strongest_point(value, ok):
    results, restored, rooms = baseline()
    results[0]["states"][HIGH]["pm"] = value
    assert row(run_checks(results, restored, rooms), "pm_highest_state")[1:] == (value, ">= 45", ok,
                                                                                 "ff_rhigh 1.65 V 0 C")


def test_no_crossing_fails():
    results, restored, rooms = baseline()
    results[0]["states"][HIGH]["pm"] = None
    name, value, limit, ok, where = row(run_checks(results, restored, rooms), "pm_highest_state")
    assert math.isnan(value) and not ok


@pytest.mark.parametrize("idd, ok", [(0.006, True), (0.00601, False)])
def test_supply_current_limit(idd, ok):
    results, restored, rooms = baseline()
    restored[0]["states"][HIGH]["idd"] = idd
    name, value, limit, passed, where = row(run_checks(results, restored, rooms), "idd_1ma_restored")
    assert value == pytest.approx(idd * 1e3) and (limit, passed) == ("<= 6", ok)


@pytest.mark.parametrize("value, ok", [(0.25, True), (0.249, False)])
def test_room_against_its_need(value, ok):
    results, restored, _ = baseline()
    rooms = {cases.ROOM: (value, cases.ROOM_NEED)}
    name, found, limit, passed, where = row(run_checks(results, restored, rooms), "room_above_in_mv")
    assert found == pytest.approx(value * 1e3) and (limit, passed, where) == (">= 250", ok, "fs_rhigh 1.35 V 0 C")


@pytest.mark.parametrize("rf, ok", [(3125.0, True), (3124.99, False)])
def test_feedback_at_low_hot(rf, ok):
    results, restored, rooms = baseline()
    restored[0]["ohms"]["rf"] = rf
    name, value, limit, passed, where = row(run_checks(results, restored, rooms), "rf_low_hot")
    assert value == pytest.approx(rf * 4 / 5) and (limit, passed) == (">= 2500", ok)


def test_rf_low_hot_only_at_low_resistors():
    results, restored, rooms = baseline()
    restored.append(result(cases.STRONG, [4.0] * len(sizing.STATES_A), rf=1000.0))
    found = run_checks(results, restored, rooms)
    assert row(found, "rf_low_hot")[4] == "sf_rlow 1.65 V 85 C"
    assert len([entry for entry in found if entry[0] == "idd_1ma_restored"]) == 2


def test_nan_loop_gain_raises():
    results, restored, rooms = baseline()
    results[1]["states"][0]["t0"] = float("nan")
    with pytest.raises(ValueError):
        run_checks(results, restored, rooms)


@pytest.mark.parametrize("missing", ["restored", "low", "rooms"])
def test_check_that_cannot_run_raises(missing):
    results, restored, rooms = baseline()
    if missing == "restored":
        restored = []
    elif missing == "low":
        restored = [result(cases.STRONG, [4.0] * len(sizing.STATES_A), rf=cases.RESTORED_RF)]
    else:
        rooms = {}
    with pytest.raises(ValueError):
        run_checks(results, restored, rooms)


# strongest and weakest

@pytest.mark.parametrize("state", [0, 6])
@pytest.mark.parametrize("order", ["larger first", "larger second"])
def test_strongest_and_weakest(state, order):
    larger = result(cases.STRONG, [5.0] * len(sizing.STATES_A))
    smaller = result(cases.WEAK, [5.0] * len(sizing.STATES_A))
    larger["states"][state]["t0"], smaller["states"][state]["t0"] = 12.0, 11.0
    results = [larger, smaller] if order == "larger first" else [smaller, larger]
    assert sizing.strongest(results, state) is larger
    assert sizing.weakest(results, state) is smaller


def test_other_states_do_not_pick():
    first = result(cases.STRONG, [9.0, 1.0] + [5.0] * 7)
    second = result(cases.WEAK, [3.0, 7.0] + [5.0] * 7)
    assert sizing.strongest([first, second]) is first and sizing.strongest([first, second], 1) is second
    assert sizing.weakest([first, second]) is second and sizing.weakest([first, second], 1) is first


# room above in

def test_room_by_hand():
    assert sizing.room([0.10, 0.20, 0.35, 0.30, 0.60], [5.0, 4.0, 2.0, 1.5, 0.5]) == 0.35


@pytest.mark.parametrize("last, expected", [(1.0, 0.4), (0.999, 0.3)])
def test_room_cut_at_a_fifth(last, expected):
    assert sizing.room([0.1, 0.2, 0.3, 0.4], [5.0, 4.0, 2.0, last]) == expected


@pytest.mark.parametrize("difference, stage3", [
    ([0.1, 0.2, 0.3], [5.0, 4.0]),
    ([0.1, float("nan"), 0.3], [5.0, 4.0, 3.0]),
    ([0.1, float("inf"), 0.3], [5.0, 4.0, 3.0]),
    ([0.1], [5.0]),
    ([], []),
], ids=["unequal", "nan", "inf", "one point", "empty"])
def test_room_garbled(difference, stage3):
    with pytest.raises(ValueError):
        sizing.room(difference, stage3)


def test_room_nan_current_raises():
    with pytest.raises(ValueError):
        sizing.room([0.1, 0.2, 0.9, 0.3], [5.0, 4.0, float("nan"), 3.0])


def test_room_stops_at_the_first_cut():
    assert sizing.room([0.1, 0.2, 0.3, 0.4, 0.6], [5.0, 4.0, 0.5, 2.0, 3.0]) == 0.2


# limits file

@pytest.mark.parametrize("text", [None, cases.GARBLED, cases.limits_text(without="zt"),
                                  cases.limits_text(corner=False)],
                         ids=["missing", "garbled", "no zt row", "no tt corner"])
def test_limits_refused(tmp_path, text):
    path = tmp_path / "tia.limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=str(path)):
        sizing.limits(path)


def test_smallest_limits_file(tmp_path):
    path = tmp_path / "tia.limits.toml"
    path.write_text(cases.limits_text())
    rows, corners = sizing.limits(path)
    assert rows["zt"]["min"] == 2500 and list(corners) == ["tt"]
    assert sizing.points(corners) == [("tt", "tt", "typ", 1.5, 27)]


def test_locked_limits_points():
    rows, corners = sizing.limits()
    assert (rows["zt"]["min"], rows["idd"]["max"]) == (2500, 6)
    found = sizing.points(corners)
    assert len(found) == 33 == 1 + 8 * 2 * 2
    assert [point for point in found if point[0] == "tt"] == [("tt", "tt", "typ", 1.5, 27)]
    for name in corners:
        if name != "tt":
            assert sorted(point[3:] for point in found if point[0] == name) == [
                (1.35, 0), (1.35, 85), (1.65, 0), (1.65, 85)]
    assert len(set(found)) == 33


# resistors

@pytest.mark.parametrize("ohms, width", [(840, 5.73), (266, 5.73), (1547, 5.73), (3260, 0.69), (3800, 0.69),
                                         (100e3, 0.35)])
def test_length_and_resistance_inverse(ohms, width):
    body = sizing.length(ohms, width)
    assert body == pytest.approx(round(body / 0.005) * 0.005, abs=1e-9)
    # half a grid step of body at the typical 2000 ohm sheet
    half_step = 2000 * 0.0025 / (width - 0.056)
    assert abs(sizing.resistance(width, body) - ohms) <= half_step + 1e-9


@pytest.mark.parametrize("body, width", [(0.5, 5.73), (2.29, 5.73), (4.0, 0.69), (37.5, 0.35)])
def test_resistance_and_length_inverse(body, width):
    assert sizing.length(sizing.resistance(width, body), width) == body


def test_body_under_minimum():
    assert sizing.length(sizing.resistance(5.73, 0.5), 5.73) == 0.5
    with pytest.raises(ValueError, match="under the 0.5 um minimum"):
        sizing.length(sizing.resistance(5.73, 0.49), 5.73)
    with pytest.raises(ValueError, match="under the 0.5 um minimum"):
        sizing.length(100, 5.73)


def test_rf_needed_by_hand():
    # low sheet 1700 against 2000, body factor at 85 C, T0 of 8
    tc1 = -1.47e-3 - 5e-7 * 1700
    body = 1 + tc1 * (85 - 25) + 2.7e-6 * (85 - 25) ** 2
    closed = 1700 / 2000 * body * 8 / 9
    assert sizing.rf_needed(2500) == pytest.approx(2500 / closed, rel=1e-12)
    assert sizing.rf_needed(2500) == pytest.approx(3801.0, abs=0.5)
    assert sizing.rf_needed(2500, 4) == pytest.approx(2500 / (1700 / 2000 * body * 4 / 5), rel=1e-12)


# sensitivity and noise

def test_sensitivity_thesis_number():
    expected = 10 * math.log10(1000 * 6.5 * 50e-9 / 0.9)
    assert sizing.sensitivity_dbm(50e-9) == pytest.approx(expected, rel=1e-12)
    assert sizing.sensitivity_dbm(50e-9) == pytest.approx(-34.42, abs=0.01)
    assert sizing.sensitivity_dbm(100e-9) - sizing.sensitivity_dbm(50e-9) == pytest.approx(3.0103, abs=1e-4)


OP = {"devices": {"m1": {"gm": 0.02, "gmbs": 0.004}, "m2": {"gm": 0.01, "gmbs": 0.002}}}
OHMS = {"rf": 3800.0, "rs1": 66.5, "r1": 840.0, "rs2": 285.0, "r2": 1042.0}


def series_by_hand(four_kt):
    first = 0.02 / (1 + 0.024 * 66.5)
    second = 0.01 / (1 + 0.012 * 285.0)
    one = four_kt * (1.0 / 0.02 + 66.5 * 1.2 ** 2 + 1 / (840 * first ** 2))
    two = four_kt * (1.0 / 0.01 + 285.0 * 1.2 ** 2 + 1 / (1042 * second ** 2))
    return one + two / (first * 840) ** 2
CT_F = 0.9e-12


def test_noise_by_hand():
    four_kt = 4 * 1.380649e-23 * 300.15
    band = 470e6
    series = series_by_hand(four_kt)
    shunt = four_kt / 3800 * band
    front = series * (2 * math.pi * CT_F) ** 2 * band ** 3 / 3
    # both terms weigh in, so a slip in either shows
    assert 0.3 < shunt / front < 3
    assert sizing.noise(OP, OHMS, CT_F, 27) == pytest.approx(math.sqrt(shunt + front), rel=1e-9)
    assert sizing.noise(OP, OHMS, CT_F, 27) == pytest.approx(73.5e-9, rel=0.02)


def test_noise_scales_with_capacitance():
    four_kt = 4 * 1.380649e-23 * 300.15
    shunt = four_kt / 3800 * 470e6
    single = sizing.noise(OP, OHMS, CT_F, 27) ** 2 - shunt
    double = sizing.noise(OP, OHMS, 2 * CT_F, 27) ** 2 - shunt
    assert double / single == pytest.approx(4, rel=1e-6)


def test_noise_source_resistor_with_body_effect():
    four_kt = 4 * 1.380649e-23 * 300.15
    band = 470e6
    series = series_by_hand(four_kt)
    power = four_kt / 3800 * band + series * (2 * math.pi * CT_F) ** 2 * band ** 3 / 3
    assert sizing.noise(OP, OHMS, CT_F, 27) == pytest.approx(math.sqrt(power), rel=1e-6)
