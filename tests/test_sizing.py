import math
import re

import numpy as np
import pytest

from cases import sizing as cases
from tarps import sizing

HIGH = len(sizing.STATES_A) - 1


def result(point, t0s, pm=60.0, idd=0.004, rf=3800.0, **agc):
    states = [{"t0": t0, "pm": 65.0, "idd": idd, "nodes": {"in": 0.75, "out": 1.05}} for t0 in t0s]
    states[HIGH]["pm"] = pm
    return {"point": point, "ohms": {"rf": rf}, "states": states, "agc": {**cases.AGC, **agc}}


def baseline():
    results = [result(cases.STRONG, cases.STRONG_T0, cases.STRONG_PM),
               result(cases.WEAK, cases.WEAK_T0, cases.WEAK_PM), result(cases.ROOM, cases.ROOM_T0)]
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
                                                "rf_low_hot"] + list(cases.AGC_CHECKS))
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


# AGC rows

def agc_row(results, name):
    _, restored, rooms = baseline()
    return row(run_checks(results, restored, rooms), name)


@pytest.mark.parametrize("name, key, value, ok", [
    ("idle_margin_min_mv", "margin_mv", 59.9, False), ("idle_margin_min_mv", "margin_mv", 60.1, True),
    ("idle_margin_max_mv", "margin_mv", 140.1, False), ("idle_margin_max_mv", "margin_mv", 139.9, True),
    ("gate_travel_mv", "travel_mv", 249.9, False), ("gate_travel_mv", "travel_mv", 250.1, True),
    ("onset_hand_min_ua", "onset_ua", 9.9, False), ("onset_hand_min_ua", "onset_ua", 10.1, True),
    ("onset_hand_max_ua", "onset_ua", 50.1, False), ("onset_hand_max_ua", "onset_ua", 49.9, True),
    ("agc_loop_pm_deg", "pm_deg", 44.9, False), ("agc_loop_pm_deg", "pm_deg", 45.1, True),
])
def test_agc_limits(name, key, value, ok):
    results, _, _ = baseline()
    results[1]["agc"][key] = value
    found = agc_row(results, name)
    assert found[1] == value and found[3] == ok and found[4].startswith("ss_rlow 1.35 V 85 C")


def test_agc_limit_strings():
    results, restored, rooms = baseline()
    found = run_checks(results, restored, rooms)
    assert [row(found, name)[2] for name in cases.AGC_CHECKS] == [">= 60", "<= 140", ">= 250", ">= 10", "<= 50",
                                                                  "<= 300", ">= 45"]


@pytest.mark.parametrize("name, key, worse, better", [
    ("idle_margin_min_mv", "margin_mv", 70.0, 80.0), ("idle_margin_max_mv", "margin_mv", 130.0, 120.0),
    ("gate_travel_mv", "travel_mv", 260.0, 270.0), ("onset_hand_min_ua", "onset_ua", 12.0, 13.0),
    ("onset_hand_max_ua", "onset_ua", 45.0, 44.0), ("agc_loop_pm_deg", "pm_deg", 50.0, 55.0),
])
@pytest.mark.parametrize("order", ["worse first", "worse second"])
def test_agc_worst_point(name, key, worse, better, order):
    pair = [result(cases.STRONG, cases.STRONG_T0, **{key: worse}),
            result(cases.WEAK, cases.WEAK_T0, **{key: better})]
    results = (pair if order == "worse first" else pair[::-1]) + [result(cases.ROOM, cases.ROOM_T0, **{key: better})]
    found = agc_row(results, name)
    assert found[1] == worse and found[4].startswith("ff_rhigh 1.65 V 0 C")


@pytest.mark.parametrize("rfb, ok", [(299.9, True), (300.1, False)])
def test_feedback_drop_against_the_room(rfb, ok):
    results, _, _ = baseline()
    results[2]["agc"]["rfb_ohm"] = rfb
    name, value, limit, passed, where = agc_row(results, "rfb_drop_1ma_mv")
    assert value == pytest.approx(rfb) and (limit, passed, where) == ("<= 300", ok, "fs_rhigh 1.35 V 0 C")


def test_feedback_drop_at_each_room_point():
    results, restored, _ = baseline()
    results[1]["agc"]["rfb_ohm"] = 280.0
    rooms = {cases.ROOM: (cases.ROOM_VALUE, cases.ROOM_NEED), cases.WEAK: (0.27, cases.ROOM_NEED)}
    found = [entry for entry in run_checks(results, restored, rooms) if entry[0] == "rfb_drop_1ma_mv"]
    assert [(entry[4], entry[3]) for entry in found] == [("fs_rhigh 1.35 V 0 C", True),
                                                          ("ss_rlow 1.35 V 85 C", False)]


@pytest.mark.parametrize("peaks, ok, where", [
    ((-3.0, -1.0, -2.0), True, "ss_rlow 1.35 V 85 C, |T| at most -1.0 dB"),
    ((-3.0, 0.0, -2.0), False, "ss_rlow 1.35 V 85 C, |T| 0.0 dB, no crossing"),
], ids=["under 0 dB", "reaches 0 dB"])
def test_agc_loop_without_crossing(peaks, ok, where):
    results, _, _ = baseline()
    for entry, peak in zip(results, peaks):
        entry["agc"].update(pm_deg=None, peak_db=peak, loop_db=peak)
    name, value, limit, passed, found = agc_row(results, "agc_loop_pm_deg")
    assert math.isnan(value) and (passed, found) == (ok, where)


def test_agc_loop_fails_where_one_point_never_crosses():
    results, _, _ = baseline()
    results[2]["agc"].update(pm_deg=None, peak_db=25.0)
    name, value, limit, passed, where = agc_row(results, "agc_loop_pm_deg")
    assert math.isnan(value) and not passed and where.startswith("fs_rhigh 1.35 V 0 C")


def test_agc_loop_reports_its_gain():
    results, _, _ = baseline()
    results[0]["agc"].update(pm_deg=50.0, loop_db=21.25)
    assert agc_row(results, "agc_loop_pm_deg")[4] == "ff_rhigh 1.65 V 0 C, 21.2 dB at 1 kHz"


@pytest.mark.parametrize("key, value", [
    ("margin_mv", float("nan")), ("travel_mv", float("inf")), ("onset_ua", None), ("rfb_ohm", "240"),
    ("rfb_ohm", float("nan")), ("loop_db", float("nan")), ("peak_db", None), ("pm_deg", float("nan")),
    ("pm_deg", "60"),
])
def test_garbled_agc_figure_raises(key, value):
    results, restored, rooms = baseline()
    results[2]["agc"][key] = value
    with pytest.raises(ValueError):
        run_checks(results, restored, rooms)


@pytest.mark.parametrize("key", list(cases.AGC))
def test_missing_agc_figure_raises(key):
    results, restored, rooms = baseline()
    del results[2]["agc"][key]
    with pytest.raises(ValueError):
        run_checks(results, restored, rooms)


@pytest.mark.parametrize("missing", ["agc", "room point", "results"])
def test_agc_rows_without_input_raise(missing):
    results, restored, rooms = baseline()
    if missing == "agc":
        del results[0]["agc"]
    elif missing == "room point":
        results = results[:2]
    else:
        results = []
    with pytest.raises(ValueError):
        sizing.agc_checks(results, rooms, cases.ROWS)


# onset from MAGC1's conductance

def test_onset_by_hand():
    # Rfb falls 1 dB from 4000 ohm between 20 and 40 uA, half way in log current
    rf = 4000.0
    low, high = 10 ** (-0.5 / 20), 10 ** (-1.5 / 20)
    gds = [0.0, 0.0, 1 / (rf * low) - 1 / rf, 1 / (rf * high) - 1 / rf]
    currents = [1e-6, 10e-6, 20e-6, 40e-6]
    assert sizing.onset_by_hand(currents, gds, rf) == pytest.approx(math.sqrt(20 * 40), rel=1e-9)


def test_onset_by_hand_is_the_bench_reading_on_rfb():
    currents = np.logspace(-6, -3, 25)
    gds = 1e-7 * (currents / 1e-6) ** 1.3
    rfb = 1 / (1 / 4366.0 + gds)
    assert sizing.onset_by_hand(currents, gds, 4366.0) == sizing.agcbench.onset(currents, rfb)


@pytest.mark.parametrize("gds, rf", [
    ([0.0, float("nan"), 1e-3], 4000.0), ([], 4000.0), ([0.0, 1e-4], 4000.0), ([0.0, 1e-4, 1e-3], float("nan")),
    ([0.0, 1e-4, 1e-3], None), ([0.0, 1e-9, 2e-9], 4000.0),
], ids=["nan gds", "empty", "unequal", "nan rf", "no rf", "never falls"])
def test_onset_by_hand_garbled(gds, rf):
    with pytest.raises(ValueError):
        sizing.onset_by_hand([1e-6, 10e-6, 100e-6], gds, rf)


# states on the ramp and the broken AGC loop

RAMP = (np.array([0.0, 1e-6, 2e-6]),
        {name: np.array([0.7, 0.8, 0.9]) for name in sizing.NODES + sizing.AGC_NODES
         + ("agc", "vdd", sizing.GATE, "m.x1.xsig.xma1.msky130_fd_pr__nfet_03v3_nvt#body")})


def test_settled_states():
    short, full = sizing.settled_states(RAMP, [1.5e-6]), sizing.settled_states(RAMP, [1.5e-6], every=True)
    assert short[0]["agc"] == full[0]["agc"] == pytest.approx(0.85)
    assert list(short[0]["nodeset"]) == list(sizing.NODES + sizing.AGC_NODES)
    assert sorted(full[0]["nodeset"]) == sorted(sizing.NODES + sizing.AGC_NODES + (sizing.GATE,))


def test_settled_states_without_agc_raises():
    currents, nodes = RAMP
    with pytest.raises(RuntimeError):
        sizing.settled_states((currents, {name: values for name, values in nodes.items() if name != "agc"}), [0.0])


@pytest.mark.parametrize("shift, off", [(0.0049, False), (0.0051, True), (-0.0051, True)])
@pytest.mark.parametrize("node", ["in", "out"])
def test_off_ramp(node, shift, off):
    settled = {"in": 0.75, "out": 0.9}
    found = dict(settled)
    found[node] += shift
    assert sizing.off_ramp(found, settled) is off


def test_broken_at_agc():
    text = sizing.broken_at_agc(sizing.schematic(sizing.design(2500)))
    lines = text.splitlines()
    assert ".subckt tarps_tia in out agc vdd vss agc_loop" in lines
    assert ".subckt tarps_tia_control in out agc e vdd vss agc_loop" in lines
    assert "xctl in out agc e vdd vss agc_loop tarps_tia_control" in lines
    assert [line.split()[:3] for line in lines if line.startswith("XRAGC")] == [
        ["XRAGC1", "agc_loop", "ragc_1"], ["XRAGC2", "ragc_1", "ragc_2"], ["XRAGC3", "ragc_2", "out"]]
    on_agc = [line.split()[0] for line in lines if line[:1] == "X" and " agc " in line]
    assert on_agc == ["XROFF1", "XCAGC", "XMAP", "XMAPD"]


def test_broken_at_agc_on_one_body():
    text = sizing.schematic(sizing.design(2500))
    lines = [line for line in text.splitlines() if not line.startswith(("XRAGC2", "XRAGC3"))]
    text = "\n".join(lines).replace("XRAGC1 agc ragc_1", "XRAGC agc out")
    broken = sizing.broken_at_agc(text).splitlines()
    assert [line.split()[:3] for line in broken if line.startswith("XRAGC")] == [["XRAGC", "agc_loop", "out"]]


@pytest.mark.parametrize("edit", [lambda text: text.replace("XRAGC1 agc ragc_1", "XRAGC1 n9 ragc_1"),
                                  lambda text: text.replace("XRAGC1 agc ragc_1", "XRAGC1 agc agc"),
                                  lambda text: text.replace("XRAGC3 ragc_2 out", "XRAGC3 ragc_2 agc"),
                                  lambda text: "\n".join(line for line in text.splitlines() if "XRAGC" not in line)],
                         ids=["not on agc", "both ends on agc", "two segments on agc", "no RAGC"])
def test_broken_at_agc_refused(edit):
    with pytest.raises(ValueError):
        sizing.broken_at_agc(edit(sizing.schematic(sizing.design(2500))))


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
                                  cases.limits_text(without="onset"), cases.limits_text(corner=False)],
                         ids=["missing", "garbled", "no zt row", "no onset row", "no tt corner"])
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
    assert (rows["zt"]["min"], rows["idd"]["max"], rows["onset"]["min"], rows["onset"]["max"]) == (2500, 6, 10, 50)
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


SEGMENTED = {"ragc": ("filter", 588e3, 3), "roff": ("filter", 3333e3, 14), "ragi": ("filter", 500e3, 2),
             "load": ("reference", 450e3, 2)}


@pytest.mark.parametrize("name", SEGMENTED)
def test_segment_lengths(name):
    section, ohms, segments = SEGMENTED[name]
    params = sizing.design(2500)[section]
    assert params[f"{name}_segments"] == segments
    assert params[f"{name}_l"] == sizing.length(ohms / segments, 0.35)
    # each segment has its own heads, and is off by at most half a grid step
    half_step = 2000 * 0.0025 / (0.35 - 0.056)
    assert abs(segments * sizing.resistance(0.35, params[f"{name}_l"]) - ohms) <= segments * half_step + 1e-9


def test_transconductor_source_is_one_body():
    params = sizing.design(2500)["transconductor"]
    assert params["source_l"] == sizing.length(100e3, 0.35) and "source_segments" not in params


# the segments' chains in the control sheet, from the end on its filter or reference node to the far end
CHAINS = {"ragc": ("filter", ["agc", "out"]), "roff": ("filter", ["agc", "vss"]), "ragi": ("filter", ["ina", "in"]),
          "rref": ("reference", ["nr", "vdd"])}


def test_schematic_draws_the_segments():
    params = sizing.design(2500)
    text = sizing.schematic(params).split(".subckt tarps_tia_control ")[1].split(".ends")[0]
    resistors = {line.split()[0]: line.split() for line in text.splitlines()
                 if line.startswith("XR") and "res_xhigh_po_0p35" in line}
    for name, (section, (first, last)) in CHAINS.items():
        key = "load" if name == "rref" else name
        segments = params[section][f"{key}_segments"]
        chain = [resistors.pop(f"X{name.upper()}{index}") for index in range(1, segments + 1)]
        assert all(words[3] == "vss" and f"L={params[section][f'{key}_l']:g}" in words for words in chain)
        ends = [set(words[1:3]) for words in chain]
        middle = [f"{name}_{index}" for index in range(1, segments)]
        assert ends == [{a, b} for a, b in zip([first] + middle, middle + [last])]
        for net in middle:
            assert len(re.findall(rf"\s{net}(?=\s)", text)) == 2
    assert sorted(resistors) == ["XRGR", "XRGS"]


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


OP = {"devices": {"m1": {"gm": 0.02, "gmbs": 0.004}, "m2": {"gm": 0.01, "gmbs": 0.002}, "cx": {"gds": 0.0}}}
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


def test_noise_counts_the_switch_channel():
    four_kt = 4 * 1.380649e-23 * 300.15
    shunt = four_kt / 3800 * 470e6
    switched = {"devices": dict(OP["devices"], cx={"gds": 1 / 3800})}
    added = sizing.noise(switched, OHMS, CT_F, 27) ** 2 - sizing.noise(OP, OHMS, CT_F, 27) ** 2
    assert added == pytest.approx(shunt, rel=1e-6)


def test_noise_source_resistor_with_body_effect():
    four_kt = 4 * 1.380649e-23 * 300.15
    band = 470e6
    series = series_by_hand(four_kt)
    power = four_kt / 3800 * band + series * (2 * math.pi * CT_F) ** 2 * band ** 3 / 3
    assert sizing.noise(OP, OHMS, CT_F, 27) == pytest.approx(math.sqrt(power), rel=1e-6)
