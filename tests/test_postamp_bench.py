import math

import numpy as np
import pytest

from blocks.postamp import bench, sizing

# the power-up table

TABLE = "time v(x1.n1) x1.ref i(vdd)\n0 0 0 0\n3e-06 1.25 0.75 -0.008\n"


def test_final_nodes():
    found = bench.final_nodes(TABLE, 1.5)
    assert found == {"x1.n1": 1.25, "x1.ref": 0.75}


@pytest.mark.parametrize("value, refused", [(1.59, False), (1.61, True), (-0.09, False), (-0.11, True)])
def test_final_nodes_range(value, refused):
    table = TABLE.replace("1.25", str(value))
    if refused:
        with pytest.raises(ValueError, match="outside 0 V to 1.5 V"):
            bench.final_nodes(table, 1.5)
    else:
        assert bench.final_nodes(table, 1.5)["x1.n1"] == value


@pytest.mark.parametrize("table, match", [
    ("", "no rows"),
    ("time v(a)\n", "no rows"),
    ("time v(a)\n0 x\n", "not numbers"),
    ("time v(a) v(b)\n0 1\n", "2 values for 3 names"),
    ("time i(vdd)\n0 1\n", "names no node"),
    ("time v(a)\n0 nan\n", "outside"),
])
def test_final_nodes_garbled(table, match):
    with pytest.raises(ValueError, match=match):
        bench.final_nodes(table, 1.5)


def test_operating_point():
    found = bench.operating_point("v(outp) = 1.36\ni(vdd) = -7.9e-03\n@m.x[gm] = 2e-3\nx1.xchain.n6 = 1.59\n"
                                  "vdd#branch = -0.55\n", 1.5)
    assert found["i(vdd)"] == -7.9e-3 and found["@m.x[gm]"] == 2e-3 and found["x1.xchain.n6"] == 1.59


@pytest.mark.parametrize("output, match", [
    ("v(outp) = 15.2\n", "outside 0 V to 1.5 V"),
    ("v(outp) = -0.2\n", "outside"),
    ("i(vdd) = -0.5\n", "no operating point"),
    # print all gives bare node names: an inner node on a false solution is refused, branches are not nodes
    ("v(outp) = 1.36\nx1.xchain.n6 = 15.2\n", "x1.xchain.n6 at 15.2 V"),
    ("x1.xchain.n6 = -0.11\nvdd#branch = -0.55\n", "x1.xchain.n6 at -0.11 V"),
    ("", "no operating point"),
])
def test_operating_point_refused(output, match):
    with pytest.raises(ValueError, match=match):
        bench.operating_point(output, 1.5)


# gain and upper corner

FREQUENCY = np.geomspace(1e3, 1e10, 141)


def two_poles(pole=1e9, flat=200.0):
    return flat / (1 + (FREQUENCY / pole) ** 2)


def test_gain_bw_hand():
    # two equal real poles at p: |H| = 1/(1 + (f/p)^2) falls 3 dB where 1 + (f/p)^2 = sqrt(2), f = 0.6436 p
    gain_db, bw_mhz = bench.gain_bw(FREQUENCY, two_poles())
    assert gain_db == pytest.approx(20 * math.log10(200 / (1 + 0.01 ** 2)), abs=1e-3)
    assert bw_mhz == pytest.approx(643.6, rel=0.01)


def test_gain_bw_scales():
    assert bench.gain_bw(FREQUENCY, two_poles(0.5e9))[1] == pytest.approx(321.8, rel=0.01)


@pytest.mark.parametrize("frequency, gain, match", [
    (FREQUENCY[:2], two_poles()[:2], "garbled"),
    (FREQUENCY[::-1], two_poles(), "garbled"),
    (FREQUENCY, -two_poles(), "garbled"),
    (FREQUENCY, np.full(len(FREQUENCY), 5.0), "never falls 3 dB"),
    (FREQUENCY[FREQUENCY < 5e6], two_poles()[FREQUENCY < 5e6], "outside the sweep"),
])
def test_gain_bw_refused(frequency, gain, match):
    with pytest.raises(ValueError, match=match):
        bench.gain_bw(frequency, gain)


# the sizing code's picks and comparisons

@pytest.mark.parametrize("values", [(3.0, 1.0, 2.0), (1.0, 3.0, 2.0)])
def test_worst_both_orders(values):
    items = [{"v": value} for value in values]
    assert sizing.worst(items, lambda item: item["v"])["v"] == 1.0
    assert sizing.worst(items, lambda item: item["v"], max)["v"] == 3.0


@pytest.mark.parametrize("items, match", [([], "no points"), ([{"v": float("nan")}], "not a number"),
                                          ([{"v": "1"}], "not a number")])
def test_worst_refused(items, match):
    with pytest.raises(ValueError, match=match):
        sizing.worst(items, lambda item: item["v"])


@pytest.mark.parametrize("hand, found, inside", [(125.1, 100, False), (124.9, 100, True), (75.1, 100, True),
                                                 (74.9, 100, False), (50, 100, False), (200, 100, False)])
def test_agree_limit(hand, found, inside):
    # a factor of two either way is far outside
    assert (abs(sizing.agree(hand, found)) <= sizing.AGREE) is inside


@pytest.mark.parametrize("hand, found", [(1.0, 0.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_agree_refused(hand, found):
    with pytest.raises(ValueError, match="cannot compare"):
        sizing.agree(hand, found)


def test_tap_divider_hand():
    # ra 20 kohm each side (10 kohm together) over rb 10 kohm, fraction 0.085: (10 + 10) / 0.915 - 10 = 11.858 kohm
    assert sizing.tap_ohm({"ra_ohm": 20e3, "rb_ohm": 10e3, "fraction": 0.085}) == pytest.approx(11857.9, rel=1e-4)


def test_cascade_hand():
    # one pole alone: -3 dB at the pole; two equal poles: at 0.6436 of it
    assert sizing.cascade_mhz([500e6]) == pytest.approx(500, rel=0.005)
    assert sizing.cascade_mhz([1e9, 1e9]) == pytest.approx(643.6, rel=0.005)
    with pytest.raises(ValueError, match="no -3 dB point"):
        sizing.cascade_mhz([1e12])


def test_acquire_hand():
    # tau 5 us, gain 1000, swing 0.25 V: 0.5 us + 5 us x ln(0.2 x 1000 / 0.025) = 0.5 + 5 x 8.987 = 45.44 us
    assert sizing.acquire_us(5e-6, 1000, 0.25) == pytest.approx(45.44, rel=1e-3)


# the sizing checks, on made-up results just inside and just past each limit

ROWS = {"gain": {"min": 40}, "bw": {"min": 450}, "flow": {"min": 10, "max": 200}, "noise": {"max": 200},
        "acquire": {"max": 100}, "swing": {"min": 400}, "idd": {"max": 10}}


def made_up(**change):
    """tt and two more points with comfortable figures; change sets one figure at the second point."""
    def one(name, vdd):
        figures = {"gain_db": 50.0, "bw_mhz": 600.0, "flow_khz": 30.0, "idd_ma": 9.0}
        hand = {"gains": [1.5] + [2.4] * 5 + [2.2, 0.9], "gain": 10 ** 2.5, "gain_db": 50.0, "bw_mhz": 650.0, "flow_khz": 31.0,
                "swing_v": 0.22, "slew_v_per_s": 4e4, "ripple_v": 1e-5}
        result = {"point": (name, name, "typ", vdd, 27), "ac": {vcm: dict(figures) for vcm in sizing.ROW_VCM},
                  "hand": {vcm: dict(hand) for vcm in sizing.ROW_VCM}, "noise": 150.0, "hand_noise": 140.0,
                  "acquire": {"acquire_us": 30.0}, "hand_acquire": 28.0,
                  "powerup": {"ref_ua": 40.0, "startup_v": 0.002}}
        if vdd == min(sizing.SUPPLIES):
            device = {"vds": 0.5, "vdsat": 0.1}
            result["range"] = {vcm: {"tail1": dict(device), "m1": dict(device)} for vcm in sizing.RANGE_VCM}
            result.update(range_gain=1000.0, range_swing=0.25, range_stage1=0.3)
        return result
    results = [one("tt", 1.5), one("a", 1.35), one("b", 1.65)]
    target = results[1]
    for key, value in change.items():
        if key in ("gain_db", "bw_mhz", "flow_khz", "idd_ma"):
            target["ac"][0.9][key] = value
        elif key in ("swing_v", "ripple_v"):
            target["hand"][0.6][key] = value
        elif key == "acquire_us":
            target["acquire"][key] = value
            target["hand_acquire"] = value
        elif key == "hand_acquire":
            target["hand_acquire"] = value
        elif key in ("ref_ua", "startup_v"):
            target["powerup"][key] = value
        elif key == "noise":
            target["noise"] = value
            target["hand_noise"] = value
        elif key == "hand_gain":
            target["hand"][0.9]["gain"] = value
    return results


def verdict(name, extra=(), **change):
    found = {check[0]: check for check in sizing.checks(made_up(**change), ROWS, extra)}
    return found[name][3]


@pytest.mark.parametrize("name, key, inside, outside", [
    ("gain_db", "gain_db", 40.01, 39.99),
    ("bw_mhz", "bw_mhz", 450.1, 449.9),
    ("flow_least_khz", "flow_khz", 10.01, 9.99),
    ("flow_most_khz", "flow_khz", 189.9, 190.1),
    ("acquire_us", "acquire_us", 49.9, 50.1),
    ("noise_uv", "noise", 199.9, 200.1),
    ("swing_mv", "swing_v", 0.20001, 0.19999),
    ("idd_ma", "idd_ma", 9.99, 10.01),
    ("ripple_mv", "ripple_v", 0.399e-3, 0.401e-3),
    # the other points sit at 50 dB, so the spread is taken against them in both orders
    ("gain_spread_db", "gain_db", 61.99, 62.01),
    ("gain_spread_db", "gain_db", 38.01, 37.99),
    # tt's reference runs at 40 uA; a quarter of it is the floor
    ("powerup_reference", "ref_ua", 10.01, 9.99),
    ("startup_off_mv", "startup_v", 0.0999, 0.1001),
    # the bench's 30 us, the hand figure 25 % either side
    ("agree_acquire_worst", "hand_acquire", 37.49, 37.51),
    ("agree_acquire_worst", "hand_acquire", 22.51, 22.49),
])
def test_check_limits(name, key, inside, outside):
    assert verdict(name, **{key: inside}) is True
    assert verdict(name, **{key: outside}) is False


def test_check_agreement():
    # the worst gain point is the second one; its hand gain 25 % over the bench's passes, a factor of two fails
    bench_gain = 10 ** (39.0 / 20)
    assert verdict("agree_gain_worst", gain_db=39.0, hand_gain=bench_gain * 1.249) is True
    assert verdict("agree_gain_worst", gain_db=39.0, hand_gain=bench_gain * 2) is False


def test_check_agreement_most():
    # the greatest gain is at the second point; its hand gain a quarter over passes, a factor of two fails
    bench_gain = 10 ** (55.0 / 20)
    assert verdict("agree_gain_most", gain_db=55.0, hand_gain=bench_gain * 1.249) is True
    assert verdict("agree_gain_most", gain_db=55.0, hand_gain=bench_gain * 2) is False


def test_check_powerup_outside_grid():
    # a point outside the rows' grid (tt at 125 C) whose reference stayed off fails the power-up checks
    off = {"point": ("tt", "tt", "typ", 1.5, 125), "powerup": {"ref_ua": 0.0, "startup_v": 1.5}}
    assert verdict("powerup_reference", extra=[off]) is False
    assert verdict("startup_off_mv", extra=[off]) is False
    assert verdict("powerup_reference") is True


def test_reference_state():
    # 60 mV on rs at tt and 27 C; rs is drawn for 1200 ohm, so about 50 uA
    params = sizing.design()
    nodes = {sizing.SOURCE_NET: 0.06, sizing.STARTUP_NET: 0.001}
    state = sizing.reference_state(nodes, params, "typ", 27)
    assert state["ref_ua"] == pytest.approx(50, rel=0.03)
    assert state["startup_v"] == 0.001
    with pytest.raises(ValueError, match="no x1.xbias.su"):
        sizing.reference_state({sizing.SOURCE_NET: 0.06}, params, "typ", 27)


def test_gain_table():
    lines = sizing.gain_table(made_up(gain_db=47.5))
    assert len(lines) == 1 + 3 * len(sizing.ROW_VCM)
    assert "47.50" in lines[3] + lines[4]


def test_check_garbled():
    with pytest.raises(ValueError, match="not a number"):
        sizing.checks(made_up(gain_db=float("nan")), ROWS)


# the eye CPU measure's source

def test_eyecost_source():
    from blocks.postamp import eyecost
    text = eyecost.source(0.75, 0.004)
    values = [float(word) for word in text[text.index("(") + 1:text.rindex(")")].split()]
    times, levels = values[0::2], values[1::2]
    assert text.startswith("Vin src 0 pwl(")
    assert min(levels) == pytest.approx(0.748) and max(levels) == pytest.approx(0.752)
    # PRBS7 has 64 ones in 127 bits, so it starts at 0.748 + 0.004 x 64 / 127
    assert levels[0] == pytest.approx(0.748 + 0.004 * 64 / 127)
    assert times[-1] == pytest.approx(2 * 127 / 622.08e6)
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))


def test_eyecost_needs_a_netlist(tmp_path):
    from blocks.postamp import eyecost
    with pytest.raises(OSError):
        eyecost.run(tmp_path / "missing.spice", tmp_path)
