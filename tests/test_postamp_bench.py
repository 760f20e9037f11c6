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
    found = bench.operating_point("v(outp) = 1.36\ni(vdd) = -7.9e-03\n@m.x[gm] = 2e-3\n", 1.5)
    assert found["i(vdd)"] == -7.9e-3 and found["@m.x[gm]"] == 2e-3


@pytest.mark.parametrize("output, match", [
    ("v(outp) = 15.2\n", "outside 0 V to 1.5 V"),
    ("v(outp) = -0.2\n", "outside"),
    ("i(vdd) = -0.5\n", "no operating point"),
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
