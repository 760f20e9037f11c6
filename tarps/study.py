"""The TIA's benches at chosen points outside signoff: ac, stb, noise and pwd, and stb and pwd with the resistor
temperature coefficient restored.

The netlist under study is the block's schematic with one subcircuit swapped for Magic's extraction of its layout,
so a drawn part of the block can be judged before the rest of it is drawn, or with --netlist one netlist as it
stands, such as the extraction of the whole block.
"""

import argparse
import concurrent.futures
import csv
import re
import resource
import sys
import time
import tomllib
from pathlib import Path

from . import kit, pwdbench, tempco, tiabench

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/tia.limits.toml"
POINT = re.compile(r"^([\w,]+)(?: res=([\w,]+) cap=([\w,]+))? temp=(-?[\d.]+(?:,-?[\d.]+)*) "
                   r"vdd=([\d.]+(?:,[\d.]+)*)$")
BENCHES = ("ac", "stb", "tc_stb", "noise", "pwd", "tc_pwd")
DEFAULT_BENCHES = ("ac", "stb", "tc_stb")
# the specification row that judges each figure; pwd has no row with the coefficient restored, so tc_pwd takes pwd's
ROWS = {("ac", "zt_ohm"): "zt", ("ac", "bw_mhz"): "bw", ("stb", "pm_deg"): "pm", ("tc_stb", "pm_deg"): "pm_tc",
        ("noise", "noise_na"): "noise", ("pwd", "pwd_pct"): "pwd", ("tc_pwd", "pwd_pct"): "pwd"}
UNITS = {"zt_ohm": "ohm", "bw_mhz": "MHz", "pm_deg": "deg", "noise_na": "nA", "pwd_pct": "%"}
FORMATS = {"zt_ohm": ".0f", "bw_mhz": ".1f", "pm_deg": ".2f", "noise_na": ".1f", "pwd_pct": ".2f"}
COLUMNS = ("point", "variant", "bench", "bw_mhz", "zt_ohm", "pm_deg", "state", "noise_na", "pwd_pct", "ddj_pct",
           "swing_mv", "lost_bits", "agc_drift_mv", "cpu_s")


def _subcircuit(text, cell, what):
    """The span of .subckt cell ... .ends in text, and its ports."""
    lines = text.splitlines(keepends=True)
    heads = [index for index, line in enumerate(lines)
             if [word.casefold() for word in line.split()[:2]] == [".subckt", cell.casefold()]]
    if len(heads) != 1:
        raise ValueError(f"{what} defines {cell} {len(heads)} times, not once")
    head = heads[0]
    if head + 1 < len(lines) and lines[head + 1].lstrip().startswith("+"):
        raise ValueError(f"{what}: the .subckt line of {cell} runs on to a second line")
    ends = next((index for index in range(head + 1, len(lines))
                 if lines[index].split()[:1] and lines[index].split()[0].casefold() == ".ends"), None)
    if ends is None:
        raise ValueError(f"{what}: {cell} has no .ends")
    ports = [word.casefold() for word in lines[head].split()[2:] if "=" not in word]
    start = sum(len(line) for line in lines[:head])
    stop = sum(len(line) for line in lines[:ends + 1])
    return start, stop, ports


def splice(schematic, extracted, cell):
    """The schematic netlist with cell's subcircuit replaced by the extracted one, whose ports must be the same."""
    start, stop, ports = _subcircuit(schematic, cell, "the schematic")
    begin, end, drawn = _subcircuit(extracted, cell, "the extraction")
    if ports != drawn:
        raise ValueError(f"{cell}: the extraction's ports {' '.join(drawn)} are not the schematic's {' '.join(ports)}")
    body = extracted[begin:end]
    if not body.endswith("\n"):
        body += "\n"
    return schematic[:start] + body + schematic[stop:]


def without(extracted, nets):
    """The extraction with every parasitic capacitor on the given nets taken out, to see what their wiring costs."""
    wanted = {net.casefold() for net in nets}
    found, kept = set(), []
    for line in extracted.splitlines(keepends=True):
        words = line.split()
        if words and words[0][0] in "cC" and len(words) >= 4:
            ends = {word.casefold().split("__")[0] for word in words[1:3]}
            if ends & wanted:
                found |= ends & wanted
                continue
        kept.append(line)
    missing = sorted(wanted - found)
    if missing:
        raise ValueError(f"no parasitic capacitor touches {', '.join(missing)}")
    return "".join(kept)


def corners(limits=LIMITS):
    """The specification's corners by name: process, res and cap."""
    return {corner["name"]: corner for corner in _table(limits).get("corner", [])}


def _table(limits):
    try:
        return tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{limits}: {error}") from error


def _number(text, name, label):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{label!r}: {name} {text!r} is not a number") from None


def points(text, table):
    """Every point that a line names, as header arguments.

    A line is a corner as signoff writes it ('ss_rhigh temp=0 vdd=1.65'), or a process with its res and cap corners
    chosen apart ('ss res=high cap=low temp=0 vdd=1.35'). Commas list several values of a field, and the line
    stands for every combination, in the order written with the supply varying fastest."""
    label = text.strip()
    match = POINT.match(label)
    if not match:
        raise ValueError(f"unreadable point {text!r}")
    names, res, cap, temps, vdds = (None if group is None else group.split(",") for group in match.groups())
    for field, values in (("name", names), ("res", res), ("cap", cap), ("temp", temps), ("vdd", vdds)):
        if values is not None and (not all(values) or len(set(values)) != len(values)):
            raise ValueError(f"{label!r}: the {field} list is empty somewhere or names a value twice")
    found = []
    for name in names:
        if res is None:
            if name not in table:
                raise ValueError(f"{label!r}: no corner {name} in the specification")
            corner = table[name]
            pairs, process = [(corner["res"], corner["cap"])], corner["process"]
        else:
            if name not in kit.PROCESSES:
                raise ValueError(f"{label!r}: {name} is not a process ({', '.join(kit.PROCESSES)})")
            for field, values in (("res", res), ("cap", cap)):
                wrong = [value for value in values if value not in kit.EXTREMES]
                if wrong:
                    raise ValueError(f"{label!r}: {field} {wrong[0]} is not one of {', '.join(kit.EXTREMES)}")
            pairs, process = [(one, other) for one in res for other in cap], name
        for resistor, capacitor in pairs:
            for temp in temps:
                for vdd in vdds:
                    where = name if res is None else f"{name} res={resistor} cap={capacitor}"
                    found.append({"label": f"{where} temp={temp} vdd={vdd}", "process": process, "res": resistor,
                                  "cap": capacitor, "vdd": _number(vdd, "vdd", label),
                                  "temp": _number(temp, "temp", label)})
    return found


def point(text, table):
    """A point that the line names alone, as header arguments."""
    found = points(text, table)
    if len(found) != 1:
        raise ValueError(f"{text.strip()!r} names {len(found)} points, not one")
    return found[0]


def limits(path=LIMITS):
    """The bound of each row in ROWS, as (min, max) with None where the row has no such bound."""
    rows = {row.get("name"): row for row in _table(path).get("spec", [])}
    found = {}
    for name in sorted(set(ROWS.values())):
        if name not in rows:
            raise ValueError(f"{path}: no row {name}")
        low, high = rows[name].get("min"), rows[name].get("max")
        if low is None and high is None:
            raise ValueError(f"{path}: row {name} has no bound")
        found[name] = (low, high)
    return found


def _bound(low, high):
    return " and ".join(part for part in (low is not None and f">= {low:g}", high is not None and f"<= {high:g}")
                        if part)


def judge(row, bounds):
    """Each judged figure of a study row, as (row name, value, bound text, met); a figure the row lacks fails."""
    found = []
    for (bench, figure), name in ROWS.items():
        if bench != row["bench"]:
            continue
        low, high = bounds[name]
        value = row.get(figure)
        text = _bound(low, high)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value != value:
            raise ValueError(f"{row['bench']} at {row['point']} has no {figure}")
        met = (low is None or value >= low) and (high is None or value <= high)
        if figure == "pwd_pct" and met and abs(row["agc_drift_mv"]) > pwdbench.DRIFT_MAX_MV:
            # an open eye on a preset that agc leaves is no pass, as in the bench
            met = False
            text += f", agc drift <= {pwdbench.DRIFT_MAX_MV:g} mV"
        found.append((name, value, text, met))
    return found


def least_margin(results):
    """The state with the smallest phase margin; a state with no crossing stops the study."""
    if not results:
        raise ValueError("no AGC state was measured")
    missing = [result for result in results if result["pm_deg"] is None]
    if missing:
        state = missing[0]
        raise ValueError(f"{state['current'] * 1e6:g} uA on the {state['average'] * 1e6:g} uA state has no phase "
                         f"margin: {state['reason']}")
    return min(results, key=lambda result: result["pm_deg"])


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(task):
    """One bench on one netlist at one point; its figures and the CPU seconds its ngspice runs took."""
    netlist, variant, bench, where, folder = task
    header = kit.header(where["process"], where["res"], where["cap"], where["vdd"], where["temp"])
    before = _cpu()
    text = netlist
    if bench.startswith("tc_"):
        text, count = tempco.rescale(netlist, where["temp"], where["res"])
        if not count:
            raise ValueError("no res_xhigh_po in the netlist to rescale")
    if bench == "ac":
        figures = tiabench.ac(text, header, where["vdd"], folder)
        found = {"bw_mhz": figures["bw_mhz"], "zt_ohm": figures["zt_ohm"]}
    elif bench == "noise":
        text, count = tempco.noisy(netlist, where["res"])
        if not count:
            raise ValueError("no res_xhigh_po in the netlist to give noise")
        found = {"noise_na": tiabench.deck("noise", ("noise_na",), text, header, where["vdd"], folder)["noise_na"]}
    elif bench in ("pwd", "tc_pwd"):
        found = pwdbench.bench(text, header, where["vdd"], folder).figures()
    else:
        worst = least_margin(tiabench.stability(text, header, where["vdd"], folder))
        found = {"pm_deg": worst["pm_deg"], "state": f"{worst['current'] * 1e6:g} uA of {worst['average'] * 1e6:g} uA"}
    return {"variant": variant, "bench": bench, "point": where["label"], **found, "cpu_s": _cpu() - before}


def execute(function, tasks, jobs):
    """function on every task, jobs at a time in worker processes; the results in the order of tasks, None where a
    task raised, and (index, error) for each of those."""
    results, failed = [None] * len(tasks), []
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(function, task): index for index, task in enumerate(tasks)}
        for future in concurrent.futures.as_completed(futures):
            index = futures[future]
            try:
                results[index] = future.result()
            except Exception as error:  # noqa: BLE001 - each failure is printed and fails the study
                failed.append((index, str(error)))
    return results, sorted(failed)


def table(rows, failed, bounds):
    """Every judged figure as a line of a reStructuredText simple table: point, bench, row, figure, limit and
    result. failed holds (point, bench, reason) for each run that gave no figure, a miss of every row it feeds."""
    lines = [("point", "bench", "row", "figure", "limit", "result")]
    for row in rows:
        for name, value, bound, met in judge(row, bounds):
            figure = next(figure for (bench, figure), row_name in ROWS.items()
                          if bench == row["bench"] and row_name == name)
            text = f"{value:{FORMATS[figure]}} {UNITS[figure]}"
            if figure == "pm_deg":
                text += f" ({row['state']})"
            lines.append((row["point"], row["bench"], name, text, f"{bound} {UNITS[figure]}",
                          "met" if met else "missed"))
    for where, bench, reason in failed:
        judged = [(figure, name) for (kind, figure), name in ROWS.items() if kind == bench]
        if not judged:
            raise ValueError(f"no row judges the {bench} bench")
        for figure, name in judged:
            lines.append((where, bench, name, "none", f"{_bound(*bounds[name])} {UNITS[figure]}",
                          f"missed, {' '.join(reason.split())}"))
    widths = [max(len(line[column]) for line in lines) for column in range(5)]
    rule = "  ".join("=" * width for width in widths) + "  " + "=" * len(lines[0][5])
    out = [rule, "  ".join(text.ljust(width) for text, width in zip(lines[0], widths)) + "  " + lines[0][5], rule]
    out += ["  ".join(text.ljust(width) for text, width in zip(line, widths)) + "  " + line[5] for line in lines[1:]]
    return "\n".join(out + [rule]) + "\n"


def line(row, bounds):
    """A row as the study prints it, with each judged figure's bound and verdict."""
    if row["bench"] == "ac":
        figure = f"bw {row['bw_mhz']:.1f} MHz, zt {row['zt_ohm']:.0f} ohm"
    elif row["bench"] == "noise":
        figure = f"noise {row['noise_na']:.1f} nA"
    elif row["bench"] in ("pwd", "tc_pwd"):
        figure = (f"pwd {row['pwd_pct']:.2f} %, ddj {row['ddj_pct']:.2f} %, swing {row['swing_mv']:.1f} mV, "
                  f"agc drift {row['agc_drift_mv']:.2f} mV")
    else:
        figure = f"pm {row['pm_deg']:.2f} deg at {row['state']}"
    verdicts = ", ".join(f"{name} {'met' if met else 'MISSED'}" for name, _, _, met in judge(row, bounds))
    return (f"{row['point']:36s} {row['variant']:9s} {row['bench']:6s} {figure}  ({row['cpu_s']:.1f} s CPU)"
            + (f"  [{verdicts}]" if verdicts else ""))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", default=str(ROOT / "build/schematic/tarps_tia.spice"))
    parser.add_argument("--extracted", default=str(ROOT / "build/extracted/tarps_tia_signal.spice"))
    parser.add_argument("--cell", default="tarps_tia_signal")
    parser.add_argument("--netlist", help="run this netlist as it stands (build/extracted/tarps_tia.spice), "
                                          "in place of the schematic and the splice")
    parser.add_argument("--work", default=str(ROOT / "build/study"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--without", nargs="*", default=[], help="nets whose parasitic capacitors are taken out")
    parser.add_argument("--benches", nargs="*", default=list(DEFAULT_BENCHES), choices=BENCHES)
    parser.add_argument("--drawn-only", action="store_true", help="run the extracted netlist alone")
    parser.add_argument("--rst", help="also write every judged figure as a reStructuredText table to this file")
    parser.add_argument("--strict", action="store_true", help="exit 1 when a figure misses its row's limit too")
    parser.add_argument("points", nargs="+", help="points as signoff names them, 'ss_rhigh temp=0 vdd=1.65', or "
                                                  "with res and cap apart, 'ss res=high cap=low temp=0 vdd=1.35'; "
                                                  "commas list values, 'ss,ff res=high cap=low temp=0,85 vdd=1.35'")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    corner_table = corners()
    bounds = limits()
    where_all = [where for text in args.points for where in points(text, corner_table)]
    labels = [where["label"] for where in where_all]
    repeated = sorted({label for label in labels if labels.count(label) > 1})
    if repeated:
        parser.error(f"a point is named twice: {', '.join(repeated)}")
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    if args.netlist:
        netlist = Path(args.netlist).read_text()
        if args.without:
            netlist = without(netlist, args.without)
        netlists = {"extracted": netlist}
    else:
        schematic = Path(args.schematic).read_text()
        extracted = Path(args.extracted).read_text()
        if args.without:
            extracted = without(extracted, args.without)
        netlists = {"schematic": schematic, "extracted": splice(schematic, extracted, args.cell)}
        if args.drawn_only:
            del netlists["schematic"]
    (work / "extracted.spice").write_text(netlists["extracted"])
    tasks = []
    for index, where in enumerate(where_all):
        for variant, text in netlists.items():
            for bench in args.benches:
                tasks.append((text, variant, bench, where, work / variant / f"point{index}" / bench))

    started = time.time()
    results, failed = execute(run, tasks, args.jobs)
    rows = [result for result in results if result is not None]
    with open(work / "study.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    missed = 0
    for row in rows:
        print(line(row, bounds))
        missed += sum(not met for _, _, _, met in judge(row, bounds))
    cpu = sum(row["cpu_s"] for row in rows)
    print(f"{len(rows)} runs in {time.time() - started:.0f} s, {cpu:.0f} s of ngspice CPU, {missed} figures missed")
    for index, reason in failed:
        _, variant, bench, where, _ = tasks[index]
        print(f"failed: {variant} {bench} at {where['label']}: {reason}")
    if args.rst:
        Path(args.rst).write_text(table([row for row in rows if row["variant"] == "extracted"],
                                        [(tasks[index][3]["label"], tasks[index][2], reason)
                                         for index, reason in failed if tasks[index][1] == "extracted"], bounds))
    return 1 if failed or not rows or (args.strict and missed) else 0


if __name__ == "__main__":
    sys.exit(main())
