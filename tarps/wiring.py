"""make wiring: the capacitance that extraction adds on named nets, and on the whole cell."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from . import spice

NETS = ("in", "n1", "n2", "n3", "fsrc", "out")


def find(name, nets):
    """The one net of nets that name means: the net itself, or a net inside an instance, xNAME_name.

    A name that could mean two nets raises ValueError rather than picking one.
    """
    wanted = spice.net(name)
    found = sorted(net for net in nets if net == wanted or (net.startswith("x") and net.endswith("_" + wanted)))
    if not found:
        raise ValueError(f"no net {name}")
    if len(found) > 1:
        raise ValueError(f"{name} could be any of {', '.join(found)}; give the whole name")
    return found[0]


def wiring(circuit):
    """(farads on each net, farads in all) of the plain capacitors; a coupling one counts on both its nets."""
    nets = {spice.net(port) for port in circuit.ports}
    on = defaultdict(float)
    total = 0.0
    for element in circuit.elements:
        touched = {spice.net(node) for node in element.nodes}
        nets |= touched
        if element.letter == "C" and element.parasitic:
            total += element.value
            for net in touched:
                on[net] += element.value
    return {net: on[net] for net in nets}, total


def report(path, names, cell=None):
    """Lines of the report; ValueError or spice.Unreadable where it cannot be made."""
    circuit = spice.read(path, cell)
    on, total = wiring(circuit)
    lines, missing = [], []
    for name in names:
        try:
            net = find(name, on)
        except ValueError as error:
            missing.append(str(error))
            continue
        shown = name if net == spice.net(name) else f"{name} ({net})"
        lines.append(f"wiring_fF {shown} = {on[net] * 1e15:.4g}")
    if missing:
        raise ValueError(f"{path}: {circuit.name}: {'; '.join(missing)}")
    lines.append(f"wiring_fF total = {total * 1e15:.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Magic's extracted netlist, build/extracted/CELL.spice")
    parser.add_argument("nets", nargs="*", default=list(NETS), help=f"nets to report (default: {' '.join(NETS)})")
    parser.add_argument("--cell", help="subcircuit name (default: the file's only one)")
    args = parser.parse_args(argv)
    try:
        lines = report(args.netlist, args.nets, args.cell)
    except (ValueError, spice.Unreadable) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
