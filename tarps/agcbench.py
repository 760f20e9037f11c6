"""Figures of the TIA's agc bench from its wrdata files."""

import math
import re
from numbers import Real
from pathlib import Path

import numpy as np

from . import kit, nets

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
MIN_ROWS = 3
TAIL = 0.2
MIN_TAIL_SAMPLES = 10
MATCH_A = 1e-12
ONSET_DROP_DB = 1.0


class SettleError(ValueError):
    """The node has not settled by the end of the window."""


def series(values, name, count=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of numbers") from error
    if array.ndim != 1:
        raise ValueError(f"{name} is not one-dimensional")
    if count is not None and len(array) != count:
        raise ValueError(f"{name} has {len(array)} values, expected {count}")
    if not len(array):
        raise ValueError(f"{name} is empty")
    if not np.isfinite(array).all():
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number: {value!r}")
    return float(value)


def read(path, columns):
    """Rows of a wr_singlescale, wr_vecnames wrdata file whose header is columns."""
    if isinstance(columns, str) or not columns:
        raise ValueError("columns is not a list of names")
    columns = [str(name).lower() for name in columns]
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    if not lines or [name.lower() for name in lines[0].split()] != columns:
        raise ValueError(f"{path}: header is not {' '.join(columns)}")

    rows = []
    for index, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        tokens = line.split()
        if len(tokens) != len(columns):
            raise ValueError(f"{path}:{index}: {len(tokens)} values, expected {len(columns)}")
        values = []
        for token in tokens:
            if NUMBER.fullmatch(token):
                values.append(float(token))
                continue
            # float() also reads nan, inf and 1_000, so only the non-finite ones get their own message
            try:
                special = not math.isfinite(float(token))
            except ValueError:
                special = False
            if special:
                raise ValueError(f"{path}:{index}: NaN or infinite value {token!r}")
            raise ValueError(f"{path}:{index}: unreadable number {token!r}")
        rows.append(values)

    if len(rows) < MIN_ROWS:
        raise ValueError(f"{path}: {len(rows)} rows, fewer than {MIN_ROWS}")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise ValueError(f"{path}: values out of range")
    return data


def onset(currents, zt, drop_db=ONSET_DROP_DB):
    """Input current in uA where zt first falls drop_db under its value at the smallest current."""
    currents = series(currents, "currents")
    zt = series(zt, "zt", len(currents))
    drop_db = number(drop_db, "drop_db")
    if len(currents) < MIN_ROWS:
        raise ValueError(f"{len(currents)} currents, fewer than {MIN_ROWS}")
    if currents[0] <= 0:
        raise ValueError("the first current is not above zero")
    if np.any(np.diff(currents) <= 0):
        raise ValueError("currents do not rise")
    if np.any(zt <= 0):
        raise ValueError("zt is not above zero")
    if drop_db <= 0:
        raise ValueError("drop_db is not above zero")

    level = 20 * np.log10(zt / zt[0])
    below = np.flatnonzero(level <= -drop_db)
    if not len(below):
        raise ValueError(f"zt falls at most {-level.min():.3f} dB, never {drop_db:g} dB")

    # level[0] is 0 dB, so the first point below always has a point above it
    after = below[0]
    before = after - 1
    scale = np.log10(currents)
    fraction = (-drop_db - level[before]) / (level[after] - level[before])
    return 10 ** (scale[before] + fraction * (scale[after] - scale[before])) * 1e6


def position(currents, current, name):
    found = np.flatnonzero(np.abs(currents - current) <= MATCH_A)
    if not len(found):
        raise ValueError(f"no point at {name} = {current * 1e6:g} uA")
    if len(found) > 1:
        raise ValueError(f"{len(found)} points at {name} = {current * 1e6:g} uA")
    return found[0]


def pair(currents, values, name, low, high):
    currents = series(currents, "currents")
    values = series(values, name, len(currents))
    low = number(low, "low")
    high = number(high, "high")
    first = position(currents, low, "low")
    second = position(currents, high, "high")
    if first == second:
        raise ValueError("low and high are the same point")
    return values[first], values[second], currents[second] - currents[first]


def shift(currents, vin, low=0.0, high=600e-6):
    """Input DC shift in mV between the low and high currents."""
    start, end, _ = pair(currents, vin, "vin", low, high)
    return abs(end - start) * 1e3


def incremental(currents, vout, low=500e-6, high=600e-6):
    """Slope of out against input current in ohm, sign kept."""
    start, end, step = pair(currents, vout, "vout", low, high)
    return (end - start) / step


def settle(time, value, start, stop, target, band):
    """Settling time in us after the step at start, to within band of target by stop."""
    time = series(time, "time")
    value = series(value, "value", len(time))
    start = number(start, "start")
    stop = number(stop, "stop")
    target = number(target, "target")
    band = number(band, "band")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} s to {stop:g} s is not inside {time[0]:g} s to {time[-1]:g} s")
    if band <= 0:
        raise ValueError("band is not above zero")

    # last fifth of the window
    tail = (time >= start + (1 - TAIL) * (stop - start)) & (time <= stop)
    count = np.count_nonzero(tail)
    if count < MIN_TAIL_SAMPLES:
        raise ValueError(f"{count} samples in the last 20 % of the window, fewer than {MIN_TAIL_SAMPLES}")
    swing = np.ptp(value[tail])
    if swing > band:
        raise SettleError(f"still rings, {swing * 1e3:.3f} mV peak to peak at the end of the window")
    miss = abs(value[tail].mean() - target)
    if miss > band:
        raise SettleError(f"misses its DC value by {miss * 1e3:.3f} mV")

    # last exit from the band
    window = (time >= start) & (time <= stop)
    times = time[window]
    error = value[window] - target
    outside = np.flatnonzero(np.abs(error) > band)
    if not len(outside):
        return 0.0
    last = outside[-1]
    # a quiet tail can still sit partly outside the band, and then there is no time to report
    if last == len(times) - 1:
        raise SettleError(f"misses its DC value by {abs(error[last]) * 1e3:.3f} mV at the end of the window")
    edge = math.copysign(band, error[last])
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    return (times[last] + fraction * (times[last + 1] - times[last]) - start) * 1e6


def report(figures):
    """Figure lines, name = value."""
    if not isinstance(figures, dict) or not figures:
        raise ValueError("no figures to report")
    for name, value in figures.items():
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise ValueError(f"figure name {name!r} is not a plain word")
        number(value, name)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


# the bench around the TIA: photodiode, load and the input current; agc is left to the block

DIODE_F = 0.6e-12
LOAD_F = 100e-15
SWEEP_STOP_A = 1e-3
SWEEP_STEP_A = 1e-6
RAMP_START_S = 10e-6
RAMP_S = 2e-3
RAMP_PRINT_S = 1e-6
RAMP_MAX_S = 2e-6
# eight points a decade from 1 uA, up to 178 uA, which is past the row's 50 uA by more than three grid steps
ONSET_CURRENTS_A = tuple(float(f"{value:.4g}") for value in np.logspace(-6, -3, 25)[:19])
ZT_HZ = 10e6
STEP_A = 0.5e-3
STEP_START_S = 10e-9
# With steps of up to 20 ns the solver left the devices' reach on an edge: n1 at -1.05 V at
# ss_rlow, 1.65 V, 0 C with a 10 ns edge, and out above 6 V at fs_rhigh, 1.65 V, 0 C with the
# coefficient restored and a 100 ns edge. Steps of 5 ns keep both runs physical.
STEP_EDGE_S = 100e-9
STEP_HOLD_S = 10e-6
STEP_MAX_S = 5e-9
BAND_V = 3e-3
JUMP_V = 5e-3
# a first guess, by port or inner net
GUESS = {"in": 0.75, "out": 0.75, "n1": 0.8, "n2": 0.8, "n3": 0.75, "fsrc": 0.75, "ina": 0.75, "agc": 0.6,
         "e": 0.55, "sr": 0.75}
PORTS = ("in", "out", "agc")


def start(cell_text):
    """GUESS on the netlist's own nodes, or on the ports alone where it lacks one of the inner nets."""
    found = nets.resolve(cell_text, [name for name in GUESS if name not in PORTS])
    if nets.missing(found):
        return {name: value for name, value in GUESS.items() if name in PORTS}
    return {found.get(name, name): value for name, value in GUESS.items()}


def circuit(cell_text, vdd, current=0.0, source=None, nodeset=None, ac=True):
    """The TIA with its photodiode and load; source replaces the DC input current when given."""
    nodeset = start(cell_text) if nodeset is None else nodeset
    lines = [cell_text, f"Vdd vdd 0 {vdd}", source or f"Iin in 0 dc {current}" + (" ac 1" if ac else ""),
             f"Cpd in 0 {DIODE_F}", f"Cload out 0 {LOAD_F}", "X1 in out agc vdd 0 tarps_tia",
             ".nodeset " + " ".join(f"v({node})={value:.6f}" for node, value in nodeset.items())]
    return "\n".join(lines) + "\n"


def raw(path):
    """Vectors of an ASCII ngspice raw file, by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    fields = {}
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key in ("No. Variables", "No. Points"):
            fields[key] = value.strip()
        if key == "Variables":
            start = index + 1
            break
    else:
        raise ValueError(f"{path}: no Variables section")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: no variable or point count") from error
    if count < 1 or points < 1:
        raise ValueError(f"{path}: {count} variables and {points} points")
    names = []
    for line in lines[start:start + count]:
        tokens = line.split()
        if len(tokens) < 2:
            raise ValueError(f"{path}: unreadable variable line {line!r}")
        names.append(tokens[1].lower())
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{path}: {', '.join(repeated)} named more than once")
    if lines[start + count:start + count + 1] != ["Values:"]:
        raise ValueError(f"{path}: no Values section after {count} variables")
    tokens = " ".join(lines[start + count + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    try:
        table = np.array([float(token) for token in tokens]).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if not np.isfinite(table).all():
        raise ValueError(f"{path}: NaN or infinite values")
    return {name: table[:, column] for column, name in enumerate(names)}


def sweep(cell_text, header, vdd, folder, stop=SWEEP_STOP_A, step=SWEEP_STEP_A):
    """Every node against DC input current, on a grid of step from 0 to stop.

    The input is ramped slowly in a transient rather than swept in DC. A DC sweep loses its way in
    the AGC's high-impedance nodes under ngspice's HSPICE mode, and lands on solutions above vdd.
    Another stop keeps the rate of the ramp to SWEEP_STOP_A.
    """
    start, length = RAMP_START_S, RAMP_S * stop / SWEEP_STOP_A
    source = f"Iin in 0 pwl(0 0 {start:g} 0 {start + length:g} {stop:g})"
    deck = [header, circuit(cell_text, vdd, source=source), ".control", "set num_threads=1", "set filetype=ascii",
            f"tran {RAMP_PRINT_S:g} {start + length:g} 0 {RAMP_MAX_S:g}", "linearize", "write sweep.raw",
            ".endc", ".end"]
    kit.ngspice("\n".join(deck) + "\n", folder)
    vectors = raw(Path(folder) / "sweep.raw")
    if "time" not in vectors:
        raise ValueError("the ramp has no time scale")
    time = vectors.pop("time")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the ramp's time does not rise")
    if time[0] > start:
        raise ValueError(f"the ramp starts at {time[0] * 1e6:g} us")
    if time[-1] < start + length * (1 - 1e-6):
        raise ValueError(f"the ramp stopped at {time[-1] * 1e6:g} us")
    currents = np.arange(int(round(stop / step)) + 1) * step
    moments = start + currents / stop * length
    nodes = {name[2:-1]: np.interp(moments, time, values) for name, values in vectors.items()
             if name.startswith("v(") and name.endswith(")")}
    for name in ("in", "out"):
        if name not in nodes:
            raise ValueError(f"the ramp has no v({name})")
    return currents, nodes


def printed(output, names, label):
    """The values that ngspice printed as name = number, each on a line of its own."""
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}[ \t]*=[ \t]*({NUMBER.pattern})[ \t]*$", output, re.M)
        if not match:
            raise ValueError(f"{label}: ngspice printed no {name}")
        values[name] = float(match.group(1))
    return values


def guess(sweep_result, current):
    """Node voltages at one current, interpolated on the sweep, for a nodeset."""
    currents, nodes = sweep_result
    if not currents[0] <= current <= currents[-1]:
        raise ValueError(f"{current * 1e6:g} uA is outside the sweep")
    return {name: float(np.interp(current, currents, values)) for name, values in nodes.items()}


def small_signal(cell_text, header, vdd, folder, sweep_result, currents=ONSET_CURRENTS_A, drop_db=None):
    """|v(out)| at 10 MHz for a 1 A input at each DC current, on the sweep's operating point; with drop_db, up to the
    first current where it has fallen that far below the first one's, since the onset reads no further."""
    found = []
    for index, current in enumerate(currents):
        if drop_db is not None and len(found) >= MIN_ROWS and 0 < found[-1] <= found[0] * 10 ** (-drop_db / 20):
            break
        start = guess(sweep_result, current)
        nodeset = {name: value for name, value in start.items() if "#" not in name}
        deck = [header, circuit(cell_text, vdd, current, nodeset=nodeset), ".control", "set num_threads=1",
                "op", "print v(in)", "print v(out)", f"ac lin 1 {ZT_HZ:g} {ZT_HZ:g}", "print mag(v(out))", ".endc", ".end"]
        output = kit.ngspice("\n".join(deck) + "\n", Path(folder) / f"point{index}")
        values = printed(output, ("v(in)", "v(out)", "mag(v(out))"), f"{current * 1e6:g} uA")
        for name in ("in", "out"):
            if abs(values[f"v({name})"] - start[name]) > JUMP_V:
                raise ValueError(f"{current * 1e6:g} uA: v({name}) {values[f'v({name})']:.4f} V is off the sweep's "
                                 f"{start[name]:.4f} V, another operating point")
        found.append(values["mag(v(out))"])
    return np.array(currents[:len(found)]), np.array(found)


def steps(cell_text, header, vdd, folder, sweep_result, high=STEP_A, hold=STEP_HOLD_S):
    """Average input stepped from the dark to high and back; the settling time of out after each step, in us."""
    currents, nodes = sweep_result
    targets = {level: float(np.interp(level, currents, nodes["out"])) for level in (0.0, high)}
    up, down, stop = STEP_START_S, STEP_START_S + hold, 2 * hold
    source = (f"Iin in 0 pwl(0 0 {up:g} 0 {up + STEP_EDGE_S:g} {high:g} {down:g} {high:g} "
              f"{down + STEP_EDGE_S:g} 0)")
    dark = {name: value for name, value in guess(sweep_result, 0.0).items() if "#" not in name}
    deck = [header, circuit(cell_text, vdd, source=source, nodeset=dark), ".control",
            "set num_threads=1", f"tran {STEP_MAX_S:g} {stop:g} 0 {STEP_MAX_S:g}",
            "set wr_singlescale", "set wr_vecnames", "wrdata step.txt v(out)", ".endc", ".end"]
    kit.ngspice("\n".join(deck) + "\n", folder)
    data = read(Path(folder) / "step.txt", ["time", "v(out)"])
    time, out = data[:, 0], data[:, 1]
    rising = settle(time, out, up, down, targets[high], BAND_V)
    falling = settle(time, out, down, stop, targets[0.0], BAND_V)
    return rising, falling


def measure(cell_text, header, vdd, folder, result=None):
    """The agc bench's figures on one netlist at one corner; result is the ramp where one has been run already."""
    folder = Path(folder)
    if result is None:
        result = sweep(cell_text, header, vdd, folder / "sweep")
    currents, nodes = result
    figures = {"onset_ua": onset(*small_signal(cell_text, header, vdd, folder / "zt", result, drop_db=ONSET_DROP_DB)),
               "vin_shift_mv": shift(currents, nodes["in"]),
               "zt_600_ohm": incremental(currents, nodes["out"])}
    figures["settle_us"] = max(steps(cell_text, header, vdd, folder / "step", result))
    return figures
