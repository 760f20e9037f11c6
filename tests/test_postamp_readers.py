import math

import numpy as np
import pytest

from blocks.postamp import readers

# flow

FREQUENCY = np.geomspace(1e3, 1e10, 141)
REFERENCE = int(np.argmin(np.abs(FREQUENCY - 10e6)))


def response(corner=50e3, pole=1.5e9, flat=300.0):
    """A single-pole high-pass at corner, a flat gain and two poles at pole."""
    ratio = FREQUENCY / corner
    return flat * ratio / np.sqrt(1 + ratio ** 2) / (1 + (FREQUENCY / pole) ** 2)


def test_flow_hand():
    # At 10 MHz the high-pass stands 200 / sqrt(1 + 200^2), 0.0001 dB down, and the poles 0.0004 dB more.
    # 3 dB under that is |H|^2 = 10^-0.3 x 0.99989 = 0.50113, so (f / f_L)^2 = 0.50113 / 0.49887 = 1.0045
    # and f = 1.0023 f_L, 50.11 kHz.
    found = readers.flow_khz(FREQUENCY, response())
    assert found == pytest.approx(50.0, rel=0.01)
    assert found == pytest.approx(50.11, rel=0.002)


@pytest.mark.parametrize("corner", [12e3, 180e3])
def test_flow_scales(corner):
    assert readers.flow_khz(FREQUENCY, response(corner)) == pytest.approx(corner / 1e3, rel=0.01)


def test_flow_lowest_crossing():
    # within 3 dB at the 30 kHz sample, out again from 40 kHz to 80 kHz, then back for good
    gain = response(10e3)
    dip = (FREQUENCY > 40e3) & (FREQUENCY < 80e3)
    gain[dip] *= 10 ** (-6 / 20)
    assert readers.flow_khz(FREQUENCY, gain) == pytest.approx(10.0, rel=0.01)


@pytest.mark.parametrize("peak, refused", [(0.99, False), (1.01, True)])
def test_flow_peaking(peak, refused):
    gain = response()
    bump = int(np.argmin(np.abs(FREQUENCY - 1e6)))
    gain[bump] = gain[REFERENCE] * 10 ** (peak / 20)
    if refused:
        with pytest.raises(ValueError, match="peaks 1.010 dB"):
            readers.flow_khz(FREQUENCY, gain)
    else:
        assert readers.flow_khz(FREQUENCY, gain) == pytest.approx(50.0, rel=0.01)


@pytest.mark.parametrize("first, match", [
    (-3.01, None),
    (-2.99, "already within 3 dB"),
    (2.99, "already within 3 dB"),
    (3.01, "stands 3.010 dB above"),
])
def test_flow_first_point(first, match):
    # the second point at the reference level, so that a first point just outside crosses at once
    gain = response()
    gain[0] = gain[REFERENCE] * 10 ** (first / 20)
    gain[1] = gain[REFERENCE]
    if match is None:
        assert 1 < readers.flow_khz(FREQUENCY, gain) < 1.001
    else:
        with pytest.raises(ValueError, match=match):
            readers.flow_khz(FREQUENCY, gain)


def test_flow_no_crossing():
    gain = response()
    gain[:REFERENCE] *= 10 ** (-3.01 / 20)
    with pytest.raises(ValueError, match="only at reference_hz"):
        readers.flow_khz(FREQUENCY, gain)


@pytest.mark.parametrize("frequency, gain, options, match", [
    ([1e3, 1e6, 1e9], [1, 2], {}, "2 values"),
    ([1e3, 1e6], [1, 2], {}, "fewer than 3"),
    ([], [], {}, "empty"),
    ([1e3, math.nan, 1e9], [1, 2, 2], {}, "NaN"),
    ([1e3, 1e6, 1e9], [1, math.inf, 2], {}, "NaN"),
    ("abc", [1, 2, 3], {}, "not a list of numbers"),
    ([1e3, 1e6, 1e9], ["a", "b", "c"], {}, "not a list of numbers"),
    ([1e3, 1e9, 1e6], [1, 2, 2], {}, "rise"),
    ([1e3, 1e6, 1e6], [1, 2, 2], {}, "rise"),
    ([0, 1e6, 1e9], [1, 2, 2], {}, "first frequency"),
    ([1e3, 1e6, 1e9], [1, 0, 2], {}, "gain is not above zero"),
    ([1e3, 1e6, 1e9], [1, 2, 2], {"reference_hz": 2e10}, "not inside the sweep"),
    ([1e3, 1e6, 1e9], [1, 2, 2], {"reference_hz": 1e3}, "not inside the sweep"),
    ([1e3, 1e6, 1e9], [1, 2, 2], {"reference_hz": "10e6"}, "not a finite number"),
    ([1e3, 1e6, 1e9], [1, 2, 2], {"drop_db": 0}, "drop_db"),
    ([1e3, 1e6, 1e9], [1, 2, 2], {"peak_db": -1}, "peak_db"),
], ids=["unequal", "two points", "empty", "nan", "inf", "string", "strings", "falls", "repeats", "zero hz",
        "zero gain", "reference above", "reference at start", "reference string", "no drop", "negative peak"])
def test_flow_refused(frequency, gain, options, match):
    with pytest.raises(ValueError, match=match):
        readers.flow_khz(frequency, gain, **options)


# acquire

TIME = np.arange(0, 200e-6, 50e-9)
# on a sample, so that the limited level itself is sampled
STEP = TIME[400]
TAU = 10e-6
AFTER = np.clip(TIME - STEP, 0, None)


def acquire(plateau=0.0, size=0.4, offset=0.0):
    """Rest at zero, a jump to size held for plateau, then an exponential return to offset."""
    decay = np.exp(-np.clip(AFTER - plateau, 0, None) / TAU)
    return np.where(TIME < STEP, 0.0, offset + (size - offset) * decay)


@pytest.mark.parametrize("plateau", [0.0, 15e-6])
@pytest.mark.parametrize("size", [0.4, -0.4])
def test_acquire_hand(plateau, size):
    # swing 0.4, band 0.04, final 0.4 e^-14 = 0.3 uV: 0.4 e^(-t / tau) = 0.04 at t = tau ln 10 = 23.03 us
    found = readers.acquire_us(TIME, acquire(plateau, size), STEP)
    assert found == pytest.approx((plateau + TAU * math.log(10)) * 1e6, rel=1e-3)


@pytest.mark.parametrize("size", [0.4, -0.4])
def test_acquire_largest_swing(size):
    # an edge of 1.25 x size over the limited level sets the band at 0.05, and 0.4 e^(-t / tau) = 0.05 at tau ln 8
    value = acquire(size=size)
    value[(TIME >= STEP) & (TIME < STEP + 0.2e-6)] = 1.25 * size
    assert readers.acquire_us(TIME, value, STEP) == pytest.approx(TAU * math.log(8) * 1e6, rel=1e-3)


def test_acquire_kick_against():
    # a first kick the other way counts as the first excursion, so the limited level after it is read as ringing
    value = acquire()
    value[(TIME >= STEP) & (TIME < STEP + 0.2e-6)] = -0.1
    with pytest.raises(ValueError, match="rings"):
        readers.acquire_us(TIME, value, STEP)


@pytest.mark.parametrize("depth, refused", [(0.99, False), (1.01, True)])
@pytest.mark.parametrize("size", [0.4, -0.4])
def test_acquire_overshoot(depth, size, refused):
    # a dip of depth x band through the final value at 100 us, well after the return
    value = acquire(size=size) - np.sign(size) * depth * 0.04 * np.exp(-((TIME - 100e-6) / 3e-6) ** 2)
    if refused:
        with pytest.raises(ValueError, match="rings"):
            readers.acquire_us(TIME, value, STEP)
    else:
        assert readers.acquire_us(TIME, value, STEP) == pytest.approx(TAU * math.log(10) * 1e6, rel=1e-3)


def test_acquire_second_hump():
    # out again on the same side at 100 us: no ringing, and the last exit is where 0.08 e^(-(t / 3 us)^2) = 0.04,
    # 3 us x sqrt(ln 2) = 2.50 us after its top, 82.50 us after the step
    value = acquire() + 0.08 * np.exp(-((TIME - 100e-6) / 3e-6) ** 2)
    assert readers.acquire_us(TIME, value, STEP) == pytest.approx(80 + 3 * math.sqrt(math.log(2)), rel=1e-3)


@pytest.mark.parametrize("amplitude, refused", [(0.99, False), (1.01, True)])
def test_acquire_tail(amplitude, refused):
    # one whole period of a sine in the tail leaves the final value at zero
    wobble = (TIME >= 170e-6) & (TIME < 180e-6)
    value = acquire()
    value[wobble] += amplitude * 0.04 * np.sin(2 * np.pi * (TIME[wobble] - 170e-6) / 10e-6)
    if refused:
        with pytest.raises(ValueError, match="not settled"):
            readers.acquire_us(TIME, value, STEP)
    else:
        assert readers.acquire_us(TIME, value, STEP) == pytest.approx(TAU * math.log(10) * 1e6, rel=1e-3)


@pytest.mark.parametrize("offset, refused", [(0.99, False), (-0.99, False), (1.01, True), (-1.01, True)])
def test_acquire_settles_away(offset, refused):
    value = acquire(offset=offset * 0.04)
    if refused:
        with pytest.raises(ValueError, match="from its level before the step"):
            readers.acquire_us(TIME, value, STEP)
    else:
        assert readers.acquire_us(TIME, value, STEP) > 0


@pytest.mark.parametrize("time, value, step, options, match", [
    (TIME[:-1], acquire(), STEP, {}, "values, expected"),
    ([], [], STEP, {}, "empty"),
    ([0, 1e-6], [0, 1], 0.5e-6, {}, "fewer than 3"),
    (TIME, np.where(TIME > 50e-6, math.nan, acquire()), STEP, {}, "NaN"),
    (TIME, "abc", STEP, {}, "not a list of numbers"),
    (TIME[::-1], acquire(), STEP, {}, "rise"),
    (TIME, acquire(), "20e-6", {}, "not a finite number"),
    (TIME, acquire(), 0.0, {}, "not inside the run"),
    (TIME, acquire(), 1e-3, {}, "not inside the run"),
    (TIME, acquire(), 170e-6, {}, "last 20%"),
    (TIME, acquire(), 0.1e-6, {}, "2 samples before the step"),
    (TIME, np.zeros(len(TIME)), STEP, {}, "does not move"),
    (TIME, acquire(size=0.02) + 0.5, STEP, {}, "never leaves the band"),
    (TIME, acquire(), STEP, {"band_fraction": 0}, "band_fraction"),
    (TIME, acquire(), STEP, {"tail_fraction": 1.5}, "tail_fraction"),
], ids=["unequal", "empty", "two points", "nan", "string", "falls", "step string", "step at start",
        "step after end", "step in tail", "short rest", "flat", "offset output", "no band", "tail too long"])
def test_acquire_refused(time, value, step, options, match):
    with pytest.raises(ValueError, match=match):
        readers.acquire_us(time, value, step, **options)
