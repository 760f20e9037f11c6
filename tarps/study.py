"""Extracted signal path against the schematic: ac, stb and the tc bench's stb at chosen points.

The netlist under study is the block's schematic with one subcircuit swapped for Magic's extraction of its layout,
so a drawn part of the block can be judged before the rest of it is drawn.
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

from . import kit, tempco, tiabench

ROOT = Path(__file__).resolve().parent.parent
POINT = re.compile(r"^(\w+) temp=(-?[\d.]+) vdd=([\d.]+)$")
BENCHES = ("ac", "stb", "tc_stb", "noise")
DEFAULT_BENCHES = ("ac", "stb", "tc_stb")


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


def corners(limits=ROOT / "signoff/tia.limits.toml"):
    """The specification's corners by name: process, res and cap."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{limits}: {error}") from error
    return {corner["name"]: corner for corner in table.get("corner", [])}


def point(text, table):
    """A point written as signoff writes it, 'ss_rhigh temp=0 vdd=1.65', as header arguments."""
    match = POINT.match(text.strip())
    if not match:
        raise ValueError(f"unreadable point {text!r}")
    name, temp, vdd = match.groups()
    if name not in table:
        raise ValueError(f"{text!r}: no corner {name} in the specification")
    corner = table[name]
    return {"label": text.strip(), "process": corner["process"], "res": corner["res"], "cap": corner["cap"],
            "vdd": float(vdd), "temp": float(temp)}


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
    if bench == "ac":
        figures = tiabench.ac(netlist, header, where["vdd"], folder)
        found = {"bw_mhz": figures["bw_mhz"], "zt_ohm": figures["zt_ohm"]}
    elif bench == "noise":
        text, count = tempco.noisy(netlist, where["res"])
        if not count:
            raise ValueError("no res_xhigh_po in the netlist to give noise")
        found = {"noise_na": tiabench.deck("noise", ("noise_na",), text, header, where["vdd"], folder)["noise_na"]}
    else:
        text = netlist
        if bench == "tc_stb":
            text, count = tempco.rescale(netlist, where["temp"], where["res"])
            if not count:
                raise ValueError("no res_xhigh_po in the netlist to rescale")
        worst = least_margin(tiabench.stability(text, header, where["vdd"], folder))
        found = {"pm_deg": worst["pm_deg"], "state": f"{worst['current'] * 1e6:g} uA of {worst['average'] * 1e6:g} uA"}
    return {"variant": variant, "bench": bench, "point": where["label"], **found, "cpu_s": _cpu() - before}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", default=str(ROOT / "build/schematic/tarps_tia.spice"))
    parser.add_argument("--extracted", default=str(ROOT / "build/extracted/tarps_tia_signal.spice"))
    parser.add_argument("--cell", default="tarps_tia_signal")
    parser.add_argument("--work", default=str(ROOT / "build/study"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--without", nargs="*", default=[], help="nets whose parasitic capacitors are taken out")
    parser.add_argument("--benches", nargs="*", default=list(DEFAULT_BENCHES), choices=BENCHES)
    parser.add_argument("--drawn-only", action="store_true", help="run the extracted netlist alone")
    parser.add_argument("points", nargs="+", help="points as signoff names them, 'ss_rhigh temp=0 vdd=1.65'")
    args = parser.parse_args(argv)

    table = corners()
    points = [point(text, table) for text in args.points]
    schematic = Path(args.schematic).read_text()
    extracted = Path(args.extracted).read_text()
    if args.without:
        extracted = without(extracted, args.without)
    netlists = {"schematic": schematic, "extracted": splice(schematic, extracted, args.cell)}
    if args.drawn_only:
        del netlists["schematic"]
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "extracted.spice").write_text(netlists["extracted"])
    tasks = []
    for index, where in enumerate(points):
        for variant, text in netlists.items():
            for bench in args.benches:
                tasks.append((text, variant, bench, where, work / variant / f"point{index}" / bench))

    started = time.time()
    rows, failed = [], []
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run, task): task for task in tasks}
        for future in concurrent.futures.as_completed(futures):
            _, variant, bench, where, _ = futures[future]
            try:
                rows.append(future.result())
            except Exception as error:  # noqa: BLE001 - each failure is printed and fails the study
                failed.append(f"{variant} {bench} at {where['label']}: {error}")
    order = {(where["label"], variant, bench): index for index, (_, variant, bench, where, _) in enumerate(tasks)}
    rows.sort(key=lambda row: order[(row["point"], row["variant"], row["bench"])])
    with open(work / "study.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, ["point", "variant", "bench", "bw_mhz", "zt_ohm", "pm_deg", "state", "noise_na",
                                         "cpu_s"])
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        if row["bench"] == "ac":
            figure = f"bw {row['bw_mhz']:.1f} MHz, zt {row['zt_ohm']:.0f} ohm"
        elif row["bench"] == "noise":
            figure = f"noise {row['noise_na']:.1f} nA"
        else:
            figure = f"pm {row['pm_deg']:.2f} deg at {row['state']}"
        print(f"{row['point']:28s} {row['variant']:9s} {row['bench']:6s} {figure}  ({row['cpu_s']:.1f} s CPU)")
    print(f"{len(rows)} runs in {time.time() - started:.0f} s")
    for line in failed:
        print(f"failed: {line}")
    return 1 if failed or not rows else 0


if __name__ == "__main__":
    sys.exit(main())
