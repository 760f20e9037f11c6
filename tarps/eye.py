"""The TIA's eye over the input range and its attack from the dark, outside signoff."""

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import agcbench, kit, pwdbench, study

ROOT = Path(__file__).resolve().parent.parent
AMPLITUDES_A = (20e-6, 60e-6, 200e-6, 1e-3, 2e-3)
POINTS = ("tt temp=27 vdd=1.5", "ff_rhigh temp=85 vdd=1.35")
ATTACK_A = 1e-3
ATTACK_LIMIT_UI = 0.3
# 50 periods are 10.2 us, five times the AGC filter's time constant
ATTACK_PERIODS = 50
WAVEFORM = ("time", "v(out)", "v(agc)", "v(in)")
EYE_COLUMNS = ("point", "amplitude_ua", "pwd_pct", "ddj_pct", "swing_mv", "lost_bits", "agc_drift_mv", "cpu_s")
ATTACK_TABLE = ("point", "amplitude_ua", "bits", "attack_ns", "late_edges", "stray_crossings", "settled_pwd_pct",
                "agc_drift_mv", "agc_preset_mv", "cpu_s")


class AttackError(ValueError):
    """The run cannot give an attack count: the waveform is unreadable or the output never settles in it."""


@dataclass
class Attack:
    """Bits sent before every later edge is on time, with what was found on the way."""
    bits: int
    late_edges: int
    stray_crossings: int
    threshold_v: float
    offsets_s: np.ndarray
    agc_drift_mv: float

    def attack_ns(self, ui=pwdbench.UI_S):
        return self.bits * ui * 1e9


def sequence(bits, periods, tail=pwdbench.TAIL_BITS):
    """The data sent from the dark: the pattern from its first zero on, so that the dark level is the first bit and
    the first edge is one of the pattern's own, then periods whole periods and tail bits. Also the index of the
    last whole period's first bit."""
    bits = list(bits)
    if 0 not in bits or 1 not in bits:
        raise ValueError("the pattern needs both a zero and a one")
    first = bits.index(0)
    count = len(bits)
    lead = count - first
    total = lead + periods * count + tail
    return [bits[(first + index) % count] for index in range(total)], lead + (periods - 1) * count


def source(data, amplitude, ui=pwdbench.UI_S, edge=pwdbench.EDGE_S):
    """The photocurrent as a PWL source, dark at t = 0 and NRZ data from 0 to amplitude with linear edges."""
    if not data or data[0] != 0:
        raise ValueError("the data must start with a zero, the dark level")
    level, points = 0.0, [(0.0, 0.0)]
    for index, bit in enumerate(data):
        value = amplitude * bit
        if value != level:
            points += [(index * ui, level), (index * ui + edge, value)]
            level = value
    points.append((len(data) * ui, level))
    return "Iin in 0 pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def levels(time, out, bits, start, ui=pwdbench.UI_S):
    """The one and zero levels of one period from start, read at the end of its longest runs as the pwd bench
    reads them."""
    count = len(bits)
    found = []
    for value in (1, 0):
        first, length, _ = pwdbench.longest(bits, value)
        found.append(pwdbench._level(time, out, start + ((first + length - 1) % count + 1) * ui, ui))
    return tuple(found)


def attack(time, out, agc, data, settled, count, ui=pwdbench.UI_S, edge=pwdbench.EDGE_S, limit=ATTACK_LIMIT_UI):
    """The attack of a run from the dark: data are the bits sent from t = 0, repeating every count bits, and the
    period from bit settled on is the settled one.

    An edge is on time where exactly one crossing of the settled mid level, in its own sense, lies within limit UI
    of the time at which the same edge of the settled period crosses, counted from its own bit. A crossing that is
    no edge's is a stray, and belongs to the bit it falls in. The count is the number of bits up to the last late
    edge or stray, so 0 where every edge is on time from the first."""
    time = agcbench.series(time, "time")
    out = agcbench.series(out, "out", len(time))
    agc = agcbench.series(agc, "agc", len(time))
    ui, edge, limit = (agcbench.number(value, name) for value, name in ((ui, "ui"), (edge, "edge"), (limit, "limit")))
    data = list(data)
    if any(bit not in (0, 1) for bit in data):
        raise AttackError("the data hold a value other than 0 and 1")
    if not data or data[0] != 0:
        raise AttackError("the data do not start with a zero, the dark level")
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise AttackError(f"the period {count!r} is not a count of two bits or more")
    if isinstance(settled, bool) or not isinstance(settled, int) or settled < count or settled + count > len(data):
        raise AttackError(f"the settled period from bit {settled!r} is not a whole period after the first one")
    if any(data[index] != data[index - count] for index in range(count, len(data))):
        raise AttackError(f"the data do not repeat every {count} bits")
    if ui <= 0 or not 0 <= edge < ui:
        raise AttackError("the UI is not above zero or the edge not shorter than it")
    if not 0 < limit < 0.5:
        raise AttackError(f"the limit {limit:g} UI is not between 0 and 0.5")
    if np.any(np.diff(time) <= 0):
        raise AttackError("time does not rise")
    begin, stop = settled * ui, (settled + count) * ui
    if time[0] > 0 or time[-1] < stop + pwdbench.DELAY_MAX_UI * ui:
        raise AttackError(f"the waveform runs from {time[0]:g} s to {time[-1]:g} s, not from 0 s to "
                          f"{stop + pwdbench.DELAY_MAX_UI * ui:g} s")

    # the settled period: levels, slicer phase and each edge's crossing
    period = data[settled:settled + count]
    one, zero = levels(time, out, period, begin, ui)
    if one <= zero:
        raise AttackError("the settled period's one level is not above its zero level")
    threshold = (one + zero) / 2
    lost, phase = pwdbench.slicer(time, out, threshold, period, begin, ui)
    if lost:
        raise AttackError(f"the settled period's eye is closed, {lost} bits read wrong")
    pieces = pwdbench.runs(period)
    moments, senses = pwdbench.crossings(time, out, threshold, begin + phase, begin + phase + count * ui)
    expected = np.array([1 if value else -1 for _, _, value in pieces])
    if len(moments) != len(pieces) or np.any(senses != expected):
        raise AttackError(f"the settled period has {len(moments)} crossings for its {len(pieces)} edges")
    offsets = moments - (begin + np.array([first for first, _, _ in pieces]) * ui + edge / 2)
    place = {first: number for number, (first, _, _) in enumerate(pieces)}

    # every edge of the run up to the settled period's end, against its settled crossing
    edges = [index for index in range(1, settled + count) if data[index] != data[index - 1]]
    numbers = [place.get((index - settled) % count) for index in edges]
    if None in numbers:
        raise AttackError("an edge of the run has no edge in the settled period")
    due = np.array(edges) * ui + edge / 2 + offsets[numbers]
    rising = np.array([1 if data[index] else -1 for index in edges])
    found, way = pwdbench.crossings(time, out, threshold, 0.0, begin + phase + count * ui)
    owned = np.zeros(len(found), bool)
    late = []
    for index, moment, sense in zip(edges, due, rising):
        near = np.flatnonzero((np.abs(found - moment) <= limit * ui) & (way == sense))
        owned[near] = True
        if len(near) != 1:
            late.append(index)
    delay = float(np.median(offsets)) + edge / 2
    strays = [max(0, int(np.floor((moment - delay) / ui))) for moment in found[~owned]]
    bad = late + strays
    bits = max(bad) + 1 if bad else 0
    if bits > settled - count:
        raise AttackError(f"edges are still off at bit {bits - 1}, within a period of the settled one; the run is "
                          "too short to count the attack")
    drift = (np.interp(stop, time, agc) - np.interp(begin, time, agc)) * 1e3
    if abs(drift) > pwdbench.DRIFT_MAX_MV:
        raise AttackError(f"agc still drifts {drift:.3f} mV over the settled period, past "
                          f"{pwdbench.DRIFT_MAX_MV:g} mV")
    return Attack(bits, len(late), len(strays), float(threshold), offsets, float(drift))


def simulate(cell_text, header, vdd, folder, amplitude=ATTACK_A, periods=ATTACK_PERIODS, ramp=None,
             step=pwdbench.STEP_S):
    """The transient from the dark operating point; the data, the settled period's first bit, the waveform and the
    preset."""
    folder = Path(folder)
    bits = pwdbench.pattern()
    if ramp is None:
        ramp = agcbench.sweep(cell_text, header, vdd, folder / "sweep")
    nodeset = pwdbench.preset(ramp, 0.0)
    data, settled = sequence(bits, periods)
    stop = len(data) * pwdbench.UI_S
    deck = [header, agcbench.circuit(cell_text, vdd, source=source(data, amplitude), nodeset=nodeset),
            ".control", "set num_threads=1", f"tran {step:.6e} {stop:.6e} 0 {step:.6e}", "set wr_singlescale",
            "set wr_vecnames", "wrdata attack.txt " + " ".join(WAVEFORM[1:]), ".endc", ".end"]
    kit.ngspice("\n".join(deck) + "\n", folder / "tran")
    waveform = agcbench.read(folder / "tran" / "attack.txt", WAVEFORM)
    time = waveform[:, 0]
    if time[0] != 0:
        raise ValueError(f"the transient starts at {time[0]:g} s")
    for column, name in enumerate(("out", "agc", "in"), 1):
        if abs(waveform[0, column] - nodeset[name]) > pwdbench.JUMP_V:
            raise RuntimeError(f"v({name}) starts at {waveform[0, column]:.4f} V, off the ramp's "
                               f"{nodeset[name]:.4f} V in the dark: another operating point")
    return data, settled, waveform, nodeset, ramp


def run(task):
    """One amplitude run or one attack run at one point; its row and the CPU seconds its ngspice runs took."""
    kind, netlist, where, amplitude, folder = task
    header = kit.header(where["process"], where["res"], where["cap"], where["vdd"], where["temp"])
    before = study._cpu()
    row = {"point": where["label"], "amplitude_ua": round(amplitude * 1e6, 6)}
    if kind == "eye":
        bits, start, (time, out, agc, _), _ = pwdbench.simulate(netlist, header, where["vdd"], folder, amplitude)
        row.update(pwdbench.measure(time, out, agc, bits, start).figures())
    else:
        data, settled, waveform, _, ramp = simulate(netlist, header, where["vdd"], folder, amplitude)
        time, out, agc = waveform[:, 0], waveform[:, 1], waveform[:, 2]
        found = attack(time, out, agc, data, settled, len(pwdbench.pattern()))
        period = data[settled:settled + len(pwdbench.pattern())]
        eye = pwdbench.measure(time, out, agc, period, settled * pwdbench.UI_S)
        mean = amplitude * sum(period) / len(period)
        preset = agcbench.guess(ramp, mean)["agc"]
        row.update({"bits": found.bits, "attack_ns": found.attack_ns(), "late_edges": found.late_edges,
                    "stray_crossings": found.stray_crossings, "settled_pwd_pct": eye.pwd_pct,
                    "agc_drift_mv": found.agc_drift_mv,
                    "agc_preset_mv": (np.interp(time[-1], time, agc) - preset) * 1e3})
    row["cpu_s"] = study._cpu() - before
    return row


def write(path, rows, columns):
    """rows as CSV with the given columns; a row that lacks one of them, or holds another, is refused."""
    for row in rows:
        missing = [name for name in columns if name not in row]
        extra = [name for name in row if name not in columns]
        if missing or extra:
            raise ValueError(f"a row at {row.get('point', '?')} lacks {', '.join(missing) or 'nothing'} and holds "
                             f"{', '.join(extra) or 'nothing'} besides")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        writer.writerows(rows)


def table(path, columns):
    """The rows of a CSV that write made, numbers as floats; a missing file, another header or an unreadable
    number is refused."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            lines = list(reader)
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ValueError(f"{path}: {error}") from error
    if header != list(columns):
        raise ValueError(f"{path}: header is not {','.join(columns)}")
    if not lines:
        raise ValueError(f"{path}: no rows")
    rows = []
    for number, values in enumerate(lines, 2):
        if len(values) != len(columns):
            raise ValueError(f"{path}:{number}: {len(values)} values, expected {len(columns)}")
        row = {"point": values[0]}
        for name, value in zip(columns[1:], values[1:]):
            try:
                row[name] = float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} {value!r} is not a number") from None
            if row[name] != row[name] or abs(row[name]) == float("inf"):
                raise ValueError(f"{path}:{number}: {name} is not finite")
        rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/tarps_tia.spice"))
    parser.add_argument("--work", default=str(ROOT / "build/eye"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--amplitudes", nargs="*", type=float, default=[value * 1e6 for value in AMPLITUDES_A],
                        help="peak-to-peak currents in uA")
    parser.add_argument("--no-attack", action="store_true", help="leave out the attack runs")
    parser.add_argument("points", nargs="*", default=list(POINTS), help="points as the study writes them")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    if any(value <= 0 for value in args.amplitudes):
        parser.error("every amplitude must be above zero")

    table_of_corners = study.corners()
    where_all = [where for text in args.points for where in study.points(text, table_of_corners)]
    netlist = Path(args.netlist).read_text()
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    tasks = []
    for index, where in enumerate(where_all):
        for amplitude in args.amplitudes:
            tasks.append(("eye", netlist, where, amplitude * 1e-6, work / f"point{index}" / f"eye{amplitude:g}ua"))
        if not args.no_attack:
            tasks.append(("attack", netlist, where, ATTACK_A, work / f"point{index}" / "attack"))
    # the long attack runs go first, so that the short ones fill the other workers
    tasks.sort(key=lambda task: task[0] != "attack")

    results, failed = study.execute(run, tasks, args.jobs)
    rows = [result for result in results if result is not None]
    eyes = [row for row in rows if "pwd_pct" in row]
    attacks = [row for row in rows if "bits" in row]
    eyes.sort(key=lambda row: ([where["label"] for where in where_all].index(row["point"]), row["amplitude_ua"]))
    write(work / "eye.csv", eyes, EYE_COLUMNS)
    write(work / "attack.csv", attacks, ATTACK_TABLE)
    for row in eyes:
        print(f"{row['point']:28s} {row['amplitude_ua']:7g} uA  pwd {row['pwd_pct']:6.2f} %  ddj {row['ddj_pct']:6.2f} %  "
              f"swing {row['swing_mv']:7.1f} mV  lost {row['lost_bits']}  drift {row['agc_drift_mv']:.2f} mV  "
              f"({row['cpu_s']:.1f} s CPU)")
    for row in attacks:
        print(f"{row['point']:28s} attack {row['bits']} bits ({row['attack_ns']:.1f} ns), {row['late_edges']} late "
              f"edges, {row['stray_crossings']} strays, settled pwd {row['settled_pwd_pct']:.2f} %, drift "
              f"{row['agc_drift_mv']:.2f} mV, agc {row['agc_preset_mv']:+.1f} mV from the preset "
              f"({row['cpu_s']:.1f} s CPU)")
    print(f"{len(rows)} runs, {sum(row['cpu_s'] for row in rows):.0f} s of ngspice CPU")
    for index, reason in failed:
        kind, _, where, amplitude, _ = tasks[index]
        print(f"failed: {kind} at {where['label']}, {amplitude * 1e6:g} uA: {reason}")
    return 1 if failed or not rows else 0


if __name__ == "__main__":
    sys.exit(main())
