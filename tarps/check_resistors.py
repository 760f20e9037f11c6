"""make check-resistors: every resistor body of the extracted netlist has the schematic's width, length and segments."""

import argparse
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .check_rings import finish, plural

TOLERANCE = 0.01  # relative, on width and length
XHIGH = re.compile(r"sky130_fd_pr__res_xhigh_po(?:_(0p35|0p69|1p41|2p85|5p73))?", re.I)
METAL = re.compile(r"sky130_fd_pr__res_generic_m1", re.I)
KIT_RESISTOR = re.compile(r"sky130_fd_pr__res_", re.I)


@dataclass(frozen=True)
class Body:
    name: str
    kind: str
    width: float
    length: float
    count: int  # m, bodies in parallel
    ends: tuple  # the two end nets
    others: tuple  # nets of its other terminals


@dataclass(frozen=True)
class Resistor:
    """Bodies of one kind and width in series, joined through nets that nothing else touches."""
    bodies: tuple
    kind: str
    width: float
    ends: tuple

    @property
    def name(self):
        return "+".join(body.name for body in self.bodies)

    @property
    def length(self):
        return sum(body.length for body in self.bodies)

    @property
    def segments(self):
        return len(self.bodies)

    @property
    def count(self):
        return self.bodies[0].count

    @property
    def key(self):
        return self.kind, tuple(sorted(self.ends))

    def figures(self):
        return f"w {self.width:g} um, l {self.length:.6g} um, {plural(self.segments, 'segment')}"

    def label(self, copy=0):
        where = f"{self.name} ({', '.join(self.ends)})"
        return f"{where} [{copy + 1} of {self.count}]" if self.count > 1 else where


def body(element):
    """The Body of a kit resistor element, None for any other element; ValueError if it cannot be read."""
    model = element.model or ""
    xhigh, metal = XHIGH.fullmatch(model), METAL.fullmatch(model)
    if not (xhigh or metal):
        if KIT_RESISTOR.match(model):
            raise ValueError(f"{element.name} is a {model}, which the check does not read")
        return None
    kind, terminals = ("res_xhigh_po", 3) if xhigh else ("res_generic_m1", 2)
    if len(element.nodes) != terminals:
        raise ValueError(f"{element.name} has {len(element.nodes)} terminals, where a {kind} has {terminals}")
    params = element.params
    if "l" not in params:
        raise ValueError(f"{element.name} has no l")
    length = spice.plain(params["l"])
    named = float(xhigh.group(1).replace("p", ".")) if xhigh and xhigh.group(1) else None
    width = spice.plain(params["w"]) if "w" in params else named
    if width is None:
        raise ValueError(f"{element.name} has no w")
    if named is not None and abs(width - named) > 1e-9:
        raise ValueError(f"{element.name} has w={params['w']} on a {model}")
    if length <= 0 or width <= 0:
        raise ValueError(f"{element.name} has a size that is not positive")

    counts = {key: params[key] for key in ("m", "mult") if key in params}
    if len(set(counts.values())) > 1:
        raise ValueError(f"{element.name} has m={counts['m']} and mult={counts['mult']}")
    count = spice.plain(next(iter(counts.values()), "1"))
    if count < 1 or count != int(count):
        raise ValueError(f"{element.name} has m={count:g}, not a whole number of bodies")
    nets = tuple(spice.net(node) for node in element.nodes)
    return Body(element.name, kind, width, length, int(count), nets[:2], nets[2:])


def resistors(circuit):
    """(resistors, problems) of a circuit, series bodies joined."""
    bodies, problems = [], []
    touches = Counter()
    for element in circuit.elements:
        try:
            found = body(element)
        except ValueError as error:
            problems.append(f"{circuit.path}: line {element.line}: {error}")
            continue
        if found is not None:
            bodies.append(found)
            touches.update(found.others)
        elif not element.parasitic:
            touches.update(spice.net(node) for node in element.nodes)

    ends = defaultdict(list)
    for index, found in enumerate(bodies):
        for side in (0, 1):
            ends[found.ends[side]].append((index, side))
    ports = {spice.net(port) for port in circuit.ports}

    def joined(net, index):
        """The body that continues a series chain from body index through net, or None."""
        if net in ports or touches[net] or len(ends[net]) != 2:
            return None
        (first, first_side), (second, second_side) = ends[net]
        if index not in (first, second) or first == second:
            return None
        other, side = (second, second_side) if first == index else (first, first_side)
        here, there = bodies[index], bodies[other]
        if (here.kind, here.width, here.count) != (there.kind, there.width, there.count):
            return None
        return other, 1 - side

    used, found = set(), []
    for start in range(len(bodies)):
        if start in used:
            continue
        chain, tips, closed = [start], [], False
        for side in (0, 1):
            index, net = start, bodies[start].ends[side]
            while (step := joined(net, index)) is not None:
                index, far = step
                if index in chain:
                    closed = True
                    break
                if side == 0:
                    chain.insert(0, index)
                else:
                    chain.append(index)
                net = bodies[index].ends[far]
            tips.append(net)
        used.update(chain)
        first = bodies[start]
        resistor = Resistor(tuple(bodies[index] for index in chain), first.kind, first.width, tuple(tips))
        if closed:
            problems.append(f"{circuit.path}: {resistor.name} is a closed loop of {first.kind} bodies")
            continue
        found.append(resistor)
    return found, problems


def apart(ours, theirs):
    return abs(theirs - ours) > TOLERANCE * ours


def differences(drawn, extracted):
    """What differs between a schematic resistor and its extracted one."""
    found = []
    for what, ours, theirs in (("w", drawn.width, extracted.width), ("l", drawn.length, extracted.length)):
        if apart(ours, theirs):
            found.append(f"{what} {theirs:.6g} um, {100 * (theirs - ours) / ours:+.2f} % from the schematic's "
                         f"{ours:.6g} um")
    if extracted.segments != drawn.segments:
        found.append(f"{plural(extracted.segments, 'segment')} where the schematic has {drawn.segments}")
    return found


def pair(drawn, extracted):
    """Pairs of (schematic, extracted) entries of one kind and end nets, unmatched ones against None.

    Both lists are sorted by their figures first, so the pairing does not follow the netlists' order, and
    entries within the tolerance are paired ahead of any that differ.
    """
    order = lambda entry: (entry[0].width, entry[0].length, entry[0].segments, entry[0].name)
    drawn, extracted = sorted(drawn, key=order), sorted(extracted, key=order)
    pairs, left = [], []
    for entry in drawn:
        match = next((other for other in extracted if not differences(entry[0], other[0])), None)
        if match is None:
            left.append(entry)
        else:
            extracted.remove(match)
            pairs.append((entry, match))
    for index, entry in enumerate(left):
        pairs.append((entry, extracted[index] if index < len(extracted) else None))
    pairs += [(None, entry) for entry in extracted[len(left):]]
    return pairs


def compare(schematic, extracted):
    """(report lines, problems) of the two circuits' resistors."""
    lines, problems = [], []
    groups = defaultdict(lambda: ([], []))
    for side, resistors_found in enumerate((schematic, extracted)):
        for resistor in resistors_found:
            for copy in range(resistor.count):
                groups[resistor.key][side].append((resistor, copy))

    for key in sorted(groups):
        for ours, theirs in pair(*groups[key]):
            if theirs is None:
                problems.append(f"{ours[0].label(ours[1])}: the schematic's {ours[0].kind}, {ours[0].figures()}, "
                                f"has no body in the extraction")
            elif ours is None:
                problems.append(f"{theirs[0].label(theirs[1])}: the extraction's {theirs[0].kind}, "
                                f"{theirs[0].figures()}, is not in the schematic")
            else:
                wrong = differences(ours[0], theirs[0])
                verdict = "differs" if wrong else "ok"
                lines.append(f"{ours[0].label(ours[1])} {ours[0].kind}: {ours[0].figures()}; extracted "
                             f"{theirs[0].name}: {theirs[0].figures()}; {verdict}")
                problems += [f"{ours[0].label(ours[1])}: extracted {theirs[0].name}: {text}" for text in wrong]
    return lines, problems


def check(schematic_path, extracted_path, cell):
    """(report lines, problems, resistors compared)."""
    circuits, problems = [], []
    for path in (schematic_path, extracted_path):
        try:
            circuits.append(spice.read(path, cell))
        except spice.Unreadable as error:
            problems.append(str(error))
    if problems:
        return [], problems, 0

    found = []
    for circuit in circuits:
        resistors_found, wrong = resistors(circuit)
        found.append(resistors_found)
        problems += wrong
    if problems:
        return [], problems, 0
    if not found[0] and not found[1]:
        return [], [f"{cell}: neither netlist holds a res_xhigh_po or res_generic_m1, so nothing was compared"], 0
    lines, problems = compare(*found)
    return lines, problems, sum(resistor.count for resistor in found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", type=Path, help="schematic netlist, build/schematic/CELL.spice")
    parser.add_argument("extracted", type=Path, help="Magic's extracted netlist, build/extracted/CELL.spice")
    parser.add_argument("--cell", help="subcircuit name (default: the schematic file's name)")
    args = parser.parse_args(argv)

    cell = args.cell or args.schematic.stem
    lines, problems, count = check(args.schematic, args.extracted, cell)
    for line in lines:
        print(line)
    return finish("resistor check", problems,
                  f"{cell}: {plural(count, 'resistor')} with the schematic's width and length within "
                  f"{100 * TOLERANCE:g} % and its segments")


if __name__ == "__main__":
    sys.exit(main())
