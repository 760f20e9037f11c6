"""Figures of the post-amplifier's ac and acquire benches from their curves."""

import numpy as np

from tarps import agcbench

REFERENCE_HZ = 10e6
DROP_DB = 3.0
PEAK_DB = 1.0
BAND_FRACTION = 0.1
TAIL_FRACTION = 0.2
REST_FRACTION = 0.1


def fraction(value, name):
    value = agcbench.number(value, name)
    if not 0 < value < 1:
        raise ValueError(f"{name} {value:g} is not between 0 and 1")
    return value


def flow_khz(frequency, gain, reference_hz=REFERENCE_HZ, drop_db=DROP_DB, peak_db=PEAK_DB):
    """Lower corner in kHz of the closed offset loop: the lowest frequency where the gain, rising, comes within
    drop_db of its value at reference_hz.

    The crossing must lie between two sampled frequencies under reference_hz. Where only the reference itself is
    within drop_db, the gain is still climbing there and the corner is refused rather than read off its skirt.
    """
    frequency = agcbench.series(frequency, "frequency")
    gain = agcbench.series(gain, "gain", len(frequency))
    reference_hz = agcbench.number(reference_hz, "reference_hz")
    drop_db = agcbench.number(drop_db, "drop_db")
    peak_db = agcbench.number(peak_db, "peak_db")
    if len(frequency) < agcbench.MIN_ROWS:
        raise ValueError(f"{len(frequency)} frequencies, fewer than {agcbench.MIN_ROWS}")
    if frequency[0] <= 0:
        raise ValueError("the first frequency is not above zero")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency does not rise")
    if np.any(gain <= 0):
        raise ValueError("gain is not above zero")
    if drop_db <= 0:
        raise ValueError("drop_db is not above zero")
    if peak_db <= 0:
        raise ValueError("peak_db is not above zero")
    if not frequency[0] < reference_hz <= frequency[-1]:
        raise ValueError(f"reference_hz {reference_hz:g} Hz is not inside the sweep, {frequency[0]:g} Hz to "
                         f"{frequency[-1]:g} Hz")

    # dB against the reference, both interpolated in log f
    scale = np.log10(frequency)
    level = 20 * np.log10(gain)
    level = level - np.interp(np.log10(reference_hz), scale, level)

    below = frequency < reference_hz
    if level[0] >= -drop_db:
        if level[0] > drop_db:
            raise ValueError(f"the gain at {frequency[0]:g} Hz stands {level[0]:.3f} dB above the reference")
        raise ValueError(f"the gain at {frequency[0]:g} Hz is already within {drop_db:g} dB of the reference, "
                         f"so f_L lies below the sweep")
    within = np.flatnonzero(below & (level >= -drop_db))
    if not len(within):
        raise ValueError(f"the gain comes within {drop_db:g} dB of the reference only at reference_hz")

    # peaking of the loop between the corner and the reference
    after = within[0]
    high = level[after:np.count_nonzero(below)].max()
    if high > peak_db:
        raise ValueError(f"the gain peaks {high:.3f} dB above the reference, over {peak_db:g} dB")

    before = after - 1
    step = (-drop_db - level[before]) / (level[after] - level[before])
    return 10 ** (scale[before] + step * (scale[after] - scale[before])) / 1e3


def acquire_us(time, differential, step_s, band_fraction=BAND_FRACTION, tail_fraction=TAIL_FRACTION):
    """Time in us from the step of `in` at step_s until the differential output last leaves a band of
    band_fraction of its limited swing around its final value.

    The final value is the mean over the run's last tail_fraction, and the resting level is the mean over the tenth of
    the run just before the step.
    """
    time = agcbench.series(time, "time")
    differential = agcbench.series(differential, "differential", len(time))
    step_s = agcbench.number(step_s, "step_s")
    band_fraction = fraction(band_fraction, "band_fraction")
    tail_fraction = fraction(tail_fraction, "tail_fraction")
    if len(time) < agcbench.MIN_ROWS:
        raise ValueError(f"{len(time)} samples, fewer than {agcbench.MIN_ROWS}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise")
    if not time[0] < step_s < time[-1]:
        raise ValueError(f"step_s {step_s:g} s is not inside the run, {time[0]:g} s to {time[-1]:g} s")

    # windows
    length = time[-1] - time[0]
    tail_start = time[-1] - tail_fraction * length
    if step_s >= tail_start:
        raise ValueError(f"the step at {step_s:g} s lies in the run's last {tail_fraction:.0%}")
    rest = (time >= step_s - REST_FRACTION * length) & (time < step_s)
    tail = time >= tail_start
    for name, window in (("before the step", rest), ("in the tail", tail)):
        count = np.count_nonzero(window)
        if count < agcbench.MIN_ROWS:
            raise ValueError(f"{count} samples {name}, fewer than {agcbench.MIN_ROWS}")

    # swing, band and final value
    moved = time >= step_s
    swing = np.abs(differential[moved]).max()
    if swing == 0:
        raise ValueError("the output does not move after the step")
    band = band_fraction * swing
    final = differential[tail].mean()
    error = differential - final
    spread = np.abs(error[tail]).max()
    if spread > band:
        raise ValueError(f"the output has not settled, {spread * 1e3:.3f} mV off its final value in the tail, "
                         f"band {band * 1e3:.3f} mV")
    resting = differential[rest].mean()
    if abs(final - resting) > band:
        raise ValueError(f"the output settles {(final - resting) * 1e3:.3f} mV from its level before the step, "
                         f"band {band * 1e3:.3f} mV")

    # first return towards the band, then any swing through it
    times = time[moved]
    error = error[moved]
    outside = np.flatnonzero(np.abs(error) > band)
    if not len(outside):
        raise ValueError("the output never leaves the band after the step")
    side = np.sign(error[outside[0]])
    back = outside[0] + np.flatnonzero(side * error[outside[0]:] <= band)[0]
    over = -(side * error[back:]).min()
    if over > band:
        raise ValueError(f"the output rings, {over * 1e3:.3f} mV past its final value on the far side, "
                         f"band {band * 1e3:.3f} mV")

    # last exit; the settled tail puts a sample after it
    last = outside[-1]
    edge = np.copysign(band, error[last])
    part = (edge - error[last]) / (error[last + 1] - error[last])
    return (times[last] + part * (times[last + 1] - times[last]) - step_s) * 1e6
