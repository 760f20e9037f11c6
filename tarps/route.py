"""Wires and via stacks between met1 and met4, for the blocks' own routing."""

from . import tech
from .contacts import contacts, snap
from .tech import rule

METALS = ("met1", "met2", "met3", "met4")

# the cut between each metal and the next, with the enclosure (nm) the lower and upper metal keep on every side
CUTS = {
    ("met1", "met2"): ("via", rule("via.5a"), rule("m2.5")),
    ("met2", "met3"): ("via2", rule("via2.5"), rule("m3.4")),
    ("met3", "met4"): ("via3", rule("via3.5"), rule("m4.3")),
}

WIDTH = {"met1": rule("m1.1"), "met2": rule("m2.1"), "met3": rule("m3.1"), "met4": rule("m4.1")}
AREA = {"met1": rule("m1.6"), "met2": rule("m2.6"), "met3": rule("m3.6"), "met4": rule("m4.4a")}


def _grid(values, what):
    for value in values:
        if not tech.on_grid(value):
            raise ValueError(f"{what}: {value} nm is off the {tech.GRID} nm grid")


def _metal(layer):
    if layer not in METALS:
        raise ValueError(f"{layer!r} is not one of {', '.join(METALS)}")
    return METALS.index(layer)


def pad_check(layer, box):
    """A ValueError where a box on layer is under the layer's width or area."""
    x1, y1, x2, y2 = box
    if min(x2 - x1, y2 - y1) < WIDTH[layer]:
        raise ValueError(f"{layer} box {box} is under the {WIDTH[layer]} nm width")
    if (x2 - x1) * (y2 - y1) < AREA[layer]:
        raise ValueError(f"{layer} box {box} is under the {AREA[layer] / 1e6:g} um2 area")


def stack(lib, cell, box, low, high):
    """Metal on every layer from low to high over box, and as many cuts as fit between each pair.

    Each layer's box is the same, so it must hold the cut with the larger of its two enclosures.
    """
    _grid(box, f"{cell.name}: stack")
    bottom, top = _metal(low), _metal(high)
    if top <= bottom:
        raise ValueError(f"{cell.name}: a stack from {low} to {high} climbs nothing")
    x1, y1, x2, y2 = box
    for layer in METALS[bottom:top + 1]:
        pad_check(layer, box)
        lib.box(cell, layer, *box)
    for lower, upper in zip(METALS[bottom:top], METALS[bottom + 1:top + 1]):
        kind, below, above = CUTS[(lower, upper)]
        inset = max(below, above)
        contacts(lib, cell, kind, x1 + inset, y1 + inset, x2 - inset, y2 - inset)
    return box


def wire(lib, cell, layer, points, width):
    """A Manhattan wire of width through points; each segment runs width/2 past its ends, so corners are filled."""
    _metal(layer)
    if width < WIDTH[layer]:
        raise ValueError(f"{cell.name}: a {layer} wire of {width} nm is under the {WIDTH[layer]} nm width")
    if width % (2 * tech.GRID):
        raise ValueError(f"{cell.name}: wire width {width} nm has no half on the grid")
    if len(points) < 2:
        raise ValueError(f"{cell.name}: a wire needs two points")
    _grid([value for point in points for value in point], f"{cell.name}: wire")
    half = width // 2
    boxes = []
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"{cell.name}: wire segment ({xa}, {ya}) to ({xb}, {yb}) is not Manhattan")
        box = (min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
        lib.box(cell, layer, *box)
        boxes.append(box)
    return boxes


class Block:
    """The top cell, and the ports of everything placed in it, in the cell's own nm."""

    def __init__(self, lib, name):
        self.lib = lib
        self.cell, new = lib.cell(name)
        if not new:
            raise ValueError(f"{name} is drawn twice")
        self.regions = {}

    def put(self, made, x, y, region=None, mirror=False):
        """Place a generator's cell, flipped top to bottom where mirror is set; region names the part of the
        floorplan it belongs to."""
        device, ports = made
        self.lib.place(self.cell, device, x, y, mirror=mirror)
        turn = flip if mirror else (lambda box: box)
        if region:
            box = shift(turn(self.lib.bbox(device)), x, y)
            if region in self.regions:
                old = self.regions[region]
                box = (min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3]))
            self.regions[region] = box
        return {key: shift(turn(value), x, y) for key, value in ports.items()
                if isinstance(value, tuple) and len(value) == 4}

    def box(self, layer, *box):
        self.lib.box(self.cell, layer, *box)

    def wire(self, layer, points, width):
        return wire(self.lib, self.cell, layer, points, width)

    def stack(self, box, low, high):
        return stack(self.lib, self.cell, box, low, high)


def flip(box):
    return (box[0], -box[3], box[2], -box[1])


def shift(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def pad(x, y, size=600):
    """A square pad centred on (x, y)."""
    half = size // 2
    return (snap(x) - half, snap(y) - half, snap(x) + half, snap(y) + half)


def middle(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)
