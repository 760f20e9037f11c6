"""Pulse-width distortion of the TIA at 622.08 Mb/s: the PRBS7 pattern, its input current and the figures read
from the output waveform (pwd_pct, ddj_pct, swing_mv, lost_bits, agc_drift_mv)."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import agcbench, kit

RATE_HZ = 622.08e6
UI_S = 1 / RATE_HZ
EDGE_S = 100e-12
HIGH_A = 1e-3
ORDER = 7
# the transient's longest step; UI/40 read pwd within 0.1 % of a UI of a run at UI/320 at tt
STEP_S = UI_S / 40
# one period to settle in, one measured, and a few bits more so that a late slicer phase still has samples
PERIODS = 2
TAIL_BITS = 3
# the settled levels: the last quarter of a UI of the longest runs, before the input's next edge
LEVEL_UI = 0.25
LEVEL_SAMPLES = 32
# the slicer looks for the output's delay over two UI, in 64 phases a UI
DELAY_MAX_UI = 2
PHASES = 64
DRIFT_MAX_MV = 5.0
# the operating point at t = 0 must be the ramp's, as the agc bench asks of its own
JUMP_V = agcbench.JUMP_V
COLUMNS = ("time", "v(out)", "v(agc)", "v(in)")
RAMP_MARGIN = 1.1


def prbs7():
    """One period of PRBS7 (x^7 + x^6 + 1): a(n) = a(n - 6) xor a(n - 7), from seven ones."""
    bits = [1] * ORDER
    while len(bits) < 2 ** ORDER - 1:
        bits.append(bits[-6] ^ bits[-7])
    return bits


def runs(bits):
    """The runs of equal bits in a cyclic pattern, as (first bit, length, value), from the first edge on."""
    count = len(bits)
    edges = [index for index in range(count) if bits[index] != bits[index - 1]]
    if not edges:
        raise ValueError("the pattern has no edge")
    return [(edge, (edges[(number + 1) % len(edges)] - edge) % count or count, bits[edge])
            for number, edge in enumerate(edges)]


def longest(bits, value):
    """The longest run of value in a cyclic pattern, the first one where two are as long."""
    found = [run for run in runs(bits) if run[2] == value]
    if not found:
        raise ValueError(f"the pattern has no {value}")
    return max(found, key=lambda run: run[1])


def pattern():
    """PRBS7 turned so that its longest run of ones straddles the period's start, four ones before the first edge
    and three at the end, so that no edge comes near the ends of the measured period."""
    bits = prbs7()
    first, length, _ = longest(bits, 1)
    start = (first + length - 4) % len(bits)
    return bits[start:] + bits[:start]


def source(bits, amplitude=HIGH_A, periods=PERIODS, tail=TAIL_BITS, ui=UI_S, edge=EDGE_S):
    """The photocurrent as a PWL source: the pattern's mean at t = 0, then the pattern NRZ from 0 to amplitude with
    linear edges of edge, repeated periods times and tail bits more."""
    sequence = list(bits) * (periods + 1)
    sequence = sequence[:periods * len(bits) + tail]
    level = amplitude * sum(bits) / len(bits)
    points = [(0.0, level)]
    for index, bit in enumerate(sequence):
        value = amplitude * bit
        if value != level:
            # the first edge leaves the mean at t = 0, which is already a point
            points += [(index * ui, level)] if index else []
            points.append((index * ui + edge, value))
            level = value
    points.append((len(sequence) * ui, level))
    return "Iin in 0 pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


@dataclass
class Eye:
    """What the measured period shows; pwd_pct and ddj_pct are 100 where the eye is closed."""
    pwd_pct: float
    ddj_pct: float
    swing_mv: float
    lost_bits: int
    agc_drift_mv: float
    closed: str = ""
    delay_s: float = float("nan")

    def figures(self):
        return {"pwd_pct": self.pwd_pct, "ddj_pct": self.ddj_pct, "swing_mv": self.swing_mv,
                "lost_bits": self.lost_bits, "agc_drift_mv": self.agc_drift_mv}


def _level(time, out, end, ui):
    moments = np.linspace(end - LEVEL_UI * ui, end, LEVEL_SAMPLES)
    return float(np.interp(moments, time, out).mean())


def crossings(time, value, threshold, start, stop):
    """Times where value crosses threshold between start and stop, by linear interpolation, with their senses
    (+1 rising)."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if len(inside) < 2:
        raise ValueError(f"fewer than two samples from {start:g} s to {stop:g} s")
    t, v = time[inside], value[inside] - threshold
    above = v > 0
    where = np.flatnonzero(above[1:] != above[:-1])
    moments = t[where] - v[where] * (t[where + 1] - t[where]) / (v[where + 1] - v[where])
    senses = np.where(above[where + 1], 1, -1)
    return moments, senses


def slicer(time, out, threshold, bits, start, ui):
    """The fewest bits a mid-level slicer reads wrong over its phases, and the phase at the middle of the widest
    span of phases that reads that few."""
    bits = np.asarray(bits)
    phases = np.arange(DELAY_MAX_UI * PHASES) * ui / PHASES
    centres = start + (np.arange(len(bits)) + 0.5) * ui
    read = np.interp(centres[None, :] + phases[:, None], time, out) > threshold
    errors = np.count_nonzero(read != bits.astype(bool)[None, :], axis=1)
    fewest = int(errors.min())
    begin, width = widest(errors == fewest)
    return fewest, float(phases[begin] + (width - 1) / 2 * ui / PHASES)


def widest(flags):
    """First index and length of the longest run of true flags, the earlier one where two are as long."""
    spans, begin = [], None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and begin is None:
            begin = index
        elif not flag and begin is not None:
            spans.append((begin, index - begin))
            begin = None
    if not spans:
        raise ValueError("no flag is set")
    return max(spans, key=lambda span: (span[1], -span[0]))


def measure(time, out, agc, bits, start, ui=UI_S, edge=EDGE_S):
    """The eye of the period of bits that the input sends from start on (input time), read from out and agc."""
    time = agcbench.series(time, "time")
    out = agcbench.series(out, "out", len(time))
    agc = agcbench.series(agc, "agc", len(time))
    start, ui, edge = (agcbench.number(value, name) for value, name in ((start, "start"), (ui, "ui"), (edge, "edge")))
    bits = list(bits)
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("the pattern holds a value other than 0 and 1")
    if ui <= 0 or not 0 <= edge < ui:
        raise ValueError("the UI is not above zero or the edge not shorter than it")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise")
    count = len(bits)
    stop = start + count * ui
    if time[0] > start or time[-1] < stop + DELAY_MAX_UI * ui:
        raise ValueError(f"the waveform runs from {time[0]:g} s to {time[-1]:g} s, not over the measured period "
                         f"{start:g} s to {stop + DELAY_MAX_UI * ui:g} s")
    pieces = runs(bits)

    one_first, one_length, _ = longest(bits, 1)
    zero_first, zero_length, _ = longest(bits, 0)
    one = _level(time, out, start + ((one_first + one_length - 1) % count + 1) * ui, ui)
    zero = _level(time, out, start + ((zero_first + zero_length - 1) % count + 1) * ui, ui)
    swing = one - zero
    threshold = (one + zero) / 2
    drift = (np.interp(stop, time, agc) - np.interp(start, time, agc)) * 1e3

    def closed(reason, lost):
        return Eye(100.0, 100.0, swing * 1e3, lost, float(drift), reason)

    lost, phase = slicer(time, out, threshold, bits, start, ui)
    if swing <= 0:
        return closed(f"the one level is {-swing * 1e3:.3f} mV under the zero level", lost)
    if lost:
        return closed(f"the slicer reads {lost} of {count} bits wrong at its best phase", lost)

    # the measured period in output time: the slicer samples at the middle of each output bit
    begin = start + phase
    moments, senses = crossings(time, out, threshold, begin, begin + count * ui)
    if len(moments) != len(pieces):
        return closed(f"{len(moments)} crossings for {len(pieces)} edges", lost)
    expected = np.array([1 if value else -1 for _, _, value in pieces])
    if np.any(senses != expected):
        return closed("a crossing runs the other way from its edge", lost)

    ideal = start + np.array([first for first, _, _ in pieces]) * ui + edge / 2
    errors = moments - ideal
    widths = np.diff(np.append(moments, moments[0] + count * ui))
    lengths = np.array([length for _, length, _ in pieces])
    values = np.array([value for _, _, value in pieces], bool)
    excess = widths - lengths * ui
    pwd = abs(excess[values].mean() - excess[~values].mean()) / (2 * ui) * 100
    return Eye(float(pwd), float(np.ptp(errors) / ui * 100), swing * 1e3, 0, float(drift),
               delay_s=float(np.median(errors)))


def read(path):
    """time, out, agc and in of the bench's wrdata file."""
    data = agcbench.read(path, COLUMNS)
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def preset(ramp, current):
    """Every node of the ramp at current, for the transient's nodeset."""
    return {name: value for name, value in agcbench.guess(ramp, current).items() if "#" not in name}


def simulate(cell_text, header, vdd, folder, amplitude=HIGH_A, ramp=None, step=STEP_S):
    """The transient from the ramp's state at the pattern's mean; the bits of the measured period, its start, the
    waveform and the ramp's preset."""
    folder = Path(folder)
    bits = pattern()
    mean = amplitude * sum(bits) / len(bits)
    if ramp is None:
        # the agc bench's own ramp, run on past the mean where a larger amplitude needs it
        stop = max(agcbench.SWEEP_STOP_A, round(mean * RAMP_MARGIN / agcbench.SWEEP_STEP_A) * agcbench.SWEEP_STEP_A)
        ramp = agcbench.sweep(cell_text, header, vdd, folder / "sweep", stop=stop)
    nodeset = preset(ramp, mean)
    stop = (PERIODS * len(bits) + TAIL_BITS) * UI_S
    deck = [header, agcbench.circuit(cell_text, vdd, source=source(bits, amplitude), nodeset=nodeset),
            ".control", "set num_threads=1", f"tran {step:.6e} {stop:.6e} 0 {step:.6e}", "set wr_singlescale",
            "set wr_vecnames", "wrdata pwd.txt " + " ".join(COLUMNS[1:]), "set filetype=ascii",
            "write pwd.raw " + " ".join(COLUMNS[1:]), ".endc", ".end"]
    kit.ngspice("\n".join(deck) + "\n", folder / "tran")
    waveform = read(folder / "tran" / "pwd.txt")
    time = waveform[0]
    if time[0] != 0:
        raise ValueError(f"the transient starts at {time[0]:g} s")
    for name, values in zip(("out", "agc", "in"), waveform[1:]):
        if abs(values[0] - nodeset[name]) > JUMP_V:
            raise RuntimeError(f"v({name}) starts at {values[0]:.4f} V, off the ramp's {nodeset[name]:.4f} V at "
                               f"{mean * 1e6:g} uA: another operating point")
    return bits, (PERIODS - 1) * len(bits) * UI_S, waveform, nodeset


def bench(cell_text, header, vdd, folder, amplitude=HIGH_A, ramp=None):
    """The eye of one run at one corner."""
    bits, start, (time, out, agc, _), _ = simulate(cell_text, header, vdd, folder, amplitude, ramp)
    return measure(time, out, agc, bits, start)


def report(eye):
    """The bench's figure lines; 1 where agc drifts past its bound with the eye open, so that no run passes on a
    preset the AGC would not hold."""
    if eye.closed:
        print(f"# the eye is closed: {eye.closed}")
    for name, value in eye.figures().items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    if abs(eye.agc_drift_mv) > DRIFT_MAX_MV:
        if eye.closed:
            print(f"# agc drifts {eye.agc_drift_mv:.3f} mV over the measured period, past {DRIFT_MAX_MV:g} mV; "
                  "the closed eye already fails the row")
            return 0
        print(f"# agc drifts {eye.agc_drift_mv:.3f} mV over the measured period, past {DRIFT_MAX_MV:g} mV: the "
              "preset is not the state the data holds")
        return 1
    return 0
