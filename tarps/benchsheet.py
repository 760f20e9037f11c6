"""The TIA's ac bench as drawn in xschem (benches/tia/tia_ac.sch) against the plain ac deck, both on one netlist."""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

from . import agcbench, kit, netlist, nets, tiabench

ROOT = Path(__file__).resolve().parent.parent
SHEET = ROOT / "benches/tia/tia_ac.sch"
BLOCK = ROOT / "build/extracted/tarps_tia.spice"
CORNER = {"process": "tt", "res": "typ", "cap": "typ", "vdd": 1.5, "temp": 27}
LIMIT = 0.01

PLACED = re.compile(r"^x1 in out agc vdd (?:GND|0) tarps_tia$", re.M)


def sheet_netlist(folder):
    """xschem's netlist of the sheet, which must place the block by its symbol and leave its netlist out."""
    text = netlist.xschem(SHEET, folder)
    if not PLACED.search(text):
        raise ValueError(f"{SHEET.name}: xschem's netlist has no line x1 in out agc vdd GND tarps_tia")
    if re.search(r"^\.subckt\s+tarps_tia\s", text, re.M | re.I):
        raise ValueError(f"{SHEET.name}: xschem's netlist defines tarps_tia itself")
    return text


def starts(text):
    """The node voltages of every .nodeset statement in text."""
    lines = text.splitlines()
    groups = [group for group in nets.statements(lines) if lines[group[0]].strip().casefold().startswith(".nodeset")]
    return {node.casefold(): float(value) for group in groups for number in group
            for node, value in tiabench.NODESET.findall(lines[number])}


def control():
    """The ac deck's .control block, its analysis and measurements."""
    text = (tiabench.BENCHES / "ac.sp").read_text()
    found = re.findall(r"^\.control\b.*?^\.endc\b[^\n]*\n", text, re.M | re.S | re.I)
    if len(found) != 1:
        raise ValueError(f"ac.sp has {len(found)} .control blocks, not one")
    return found[0]


def deck(sheet_text, cell_text, header):
    """The sheet's netlist run as the ac deck: models and the block's netlist ahead of it, ac.sp's analysis after."""
    deck_starts = starts((tiabench.BENCHES / "ac.sp").read_text())
    if starts(sheet_text) != deck_starts:
        raise ValueError(f"{SHEET.name} starts the TIA from another .nodeset than ac.sp")
    body = tiabench.nodesets(sheet_text, cell_text)
    body = re.sub(r"^\.end\s*\Z", "", body.rstrip(), flags=re.M | re.I).rstrip()
    return f"* TIA ac from the bench sheet {SHEET.name}\n{header}{cell_text}\n{body}\n{control()}.end\n"


def figures(output, label):
    """zt_ohm and bw_mhz as ngspice printed them; a figure missing or unreadable stops the comparison."""
    values = agcbench.printed(output, ("zt_ohm", "bw_mhz"), label)
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{label}: {name} = {value} is no figure")
    return values


def judge(sheet, deck_value, limit=LIMIT, name="zt"):
    """(passed, relative difference) of the sheet's figure against the deck's."""
    for whose, value in (("the sheet's", sheet), ("the deck's", deck_value)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{whose} {name} is {value!r}, no figure")
    difference = (sheet - deck_value) / deck_value
    return abs(difference) <= limit, difference


def compare(netlist_path, folder, limit=LIMIT):
    """Both benches on the netlist at tt, 1.5 V, 27 C: zt and bw of each, their relative differences and whether
    both lie within limit."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise RuntimeError(f"{netlist_path} is missing; make extract writes it from the built GDS")
    cell_text = netlist_path.read_text()
    folder = Path(folder)
    header = kit.header(**CORNER)

    plain = tiabench.ac(cell_text, header, CORNER["vdd"], folder / "deck")
    sheet_text = sheet_netlist(folder / "xschem")
    try:
        drawn = figures(kit.ngspice(deck(sheet_text, cell_text, header), folder / "sheet"), "the sheet's run")
    except ValueError as error:
        raise RuntimeError(str(error)) from error
    # zt at 10 MHz barely sees the photodiode and load capacitors (a tenth of Cpd moves it 0.01 %), so the
    # bandwidth is held to the same limit to catch a capacitor drawn wrong
    result = {"passed": True}
    for name, figure in (("zt", "zt_ohm"), ("bw", "bw_mhz")):
        passed, difference = judge(drawn[figure], plain[figure], limit, name)
        unit = figure.split("_")[1]
        result.update({f"{name}_sheet_{unit}": drawn[figure], f"{name}_deck_{unit}": plain[figure],
                       f"{name}_difference": difference})
        result["passed"] = result["passed"] and passed
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=BLOCK, help="the block's netlist (default: the extracted one)")
    parser.add_argument("--work", type=Path, help="run folder; a temporary one when not given")
    args = parser.parse_args(argv)
    try:
        if args.work:
            result = compare(args.netlist, args.work)
        else:
            with tempfile.TemporaryDirectory(prefix="benchsheet") as work:
                result = compare(args.netlist, work)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"benchsheet: {error}", file=sys.stderr)
        return 2

    print(f"zt_sheet_ohm = {result['zt_sheet_ohm']:.4f}")
    print(f"zt_deck_ohm = {result['zt_deck_ohm']:.4f}")
    print(f"zt_difference_pct = {100 * result['zt_difference']:.4f}")
    print(f"bw_sheet_mhz = {result['bw_sheet_mhz']:.4f}")
    print(f"bw_deck_mhz = {result['bw_deck_mhz']:.4f}")
    print(f"bw_difference_pct = {100 * result['bw_difference']:.4f}")
    if not result["passed"]:
        print(f"# the sheet's zt or bw is more than {100 * LIMIT:g} % off the deck's", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
