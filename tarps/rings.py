"""Guard rings: closed tap rings contacted all round and strapped on li and met1, and the deep n-well island."""

from . import tech
from .contacts import MCON, contacts, snap
from .tech import rule

RING_PREFIX = "tarps_ring_"
ISLAND_PREFIX = "tarps_island_"
STRIP_PREFIX = "tarps_strip_ptap_"
# narrowest ring: an mcon row with met1's one-direction enclosure (m1.5) on both sides
NARROWEST = MCON + 2 * rule("m1.5")
# smallest inner box: the implant reaches nsd.5a into it from each side, and the hole it leaves must be nsd.2 wide
SMALLEST = max(rule("difftap.3"), 2 * rule("nsd.5a") + rule("nsd.2"))


def ptap_ring(lib, inner, width=0.29):
    """A p-tap ring around inner (x1, y1, x2, y2 in nm), width in um. Returns (cell, ports).

    Each side is one tap rectangle; the top and bottom ones run the full width and overlap the sides at the
    corners. ports gives the ring's outer and inner boxes and its four met1 sides.
    """
    ring = _ring_width(width)
    _check_inner(inner)
    x1, y1, x2, y2 = inner
    return _ring(lib, f"{RING_PREFIX}ptap_{x2 - x1}x{y2 - y1}_w{ring}", inner, ring, "psdm", [])


def nwell_ring(lib, inner, width=0.29, margin=None):
    """An n-tap ring in an n-well, for the body of a pfet drawn inside inner; inner and width as for ptap_ring.

    The n-well is one box that reaches margin (um) past the ring's outer edge on every side and covers the ring
    and the whole inner box, so a pfet placed in inner sits in this same n-well and draws none of its own. margin
    is at least the n-tap enclosure difftap.10, 0.18 um, which is also its default; a pfet keeps its own p+
    diffusion, implant and spacing to the tap inside inner. ports are those of ptap_ring and nwell, the n-well box.
    """
    ring = _ring_width(width)
    _check_inner(inner)
    least = rule("difftap.10")
    well = least if margin is None else tech.nm(margin, "n-well margin")
    if well < least:
        raise ValueError(f"n-well margin = {margin} um is under the n-tap enclosure of {least / 1000:g} um "
                         f"(difftap.10)")
    x1, y1, x2, y2 = inner
    box = around(inner, ring + well)
    cell, ports = _ring(lib, f"{RING_PREFIX}nwell_{x2 - x1}x{y2 - y1}_w{ring}_m{well}", inner, ring, "nsdm", [box])
    return cell, {**ports, "nwell": box}


def dnwell_island(lib, inner, width=0.29, ntap_width=0.29):
    """A deep n-well island around inner (x1, y1, x2, y2 in nm), for an nfet with a body of its own.

    Returns (cell, ports).

    From the inside out: a p-tap ring of width (um) around inner ties the isolated p-well, difftap.11 further out
    the n-well ring begins, and an n-tap ring of ntap_width runs along the middle of it to tie the n-well and the
    deep n-well to vdd. The deep n-well reaches nwell.6 past the n-well's hole into the ring, and the n-well reaches
    nwell.5 past the deep n-well. ports gives inner, the n-well ring's outer box (outer), the deep n-well box
    (dnwell), and the ports of the two rings: ptap as from ptap_ring, nwell as from nwell_ring with the n-well's
    hole added.
    """
    ptap, ntap = _ring_width(width, "p-tap ring width"), _ring_width(ntap_width, "n-tap ring width")
    _check_inner(inner)
    # the n-well hole is then always wider than nwell.2a and the deep n-well than dnwell.2
    hole = ptap + rule("difftap.11")
    well = max(rule("nwell.6") + rule("nwell.5"), ntap + 2 * rule("difftap.10"), rule("nwell.1"))
    inside = snap((well - ntap) / 2)
    outside = well - ntap - inside
    x1, y1, x2, y2 = inner
    name = f"{ISLAND_PREFIX}{x2 - x1}x{y2 - y1}_p{ptap}_n{ntap}"
    hole_box, well_box = around(inner, hole), around(inner, hole + well)
    dnwell = around(inner, hole + rule("nwell.6"))
    ptap_cell, ptap_ports = ptap_ring(lib, inner, width)
    ntap_inner = around(inner, hole + inside)
    size = f"{ntap_inner[2] - ntap_inner[0]}x{ntap_inner[3] - ntap_inner[1]}"
    ntap_name = f"{RING_PREFIX}nwell_{size}_w{ntap}_m{outside}_i{inside}"
    ntap_cell, ntap_ports = _ring(lib, ntap_name, ntap_inner, ntap, "nsdm", _frame(well_box, hole_box))
    ports = {"inner": inner, "outer": well_box, "dnwell": dnwell, "ptap": ptap_ports,
             "nwell": {**ntap_ports, "nwell": well_box, "hole": hole_box}}
    cell, new = lib.cell(name)
    if new:
        lib.box(cell, "dnwell", *dnwell)
        lib.place(cell, ptap_cell)
        lib.place(cell, ntap_cell)
    return cell, ports


def ptap_strip(lib, length, width=0.29):
    """A straight p-tap strip along x, length and width in um, contacted along its length on li and met1.

    It ties the substrate where a device lies too far from its ring (LU.2 wants a p-tap within 15 um of every
    n-diffusion); the caller joins its met1 to vss. Returns (cell, ports), ports giving the tap and met1 box (nm)
    under "tap", with the cell's origin at the strip's lower left.
    """
    strip = _ring_width(width, "strip width")
    span = tech.nm(length, "strip length")
    least = 2 * rule("licon.7") + rule("licon.1")
    if span < least:
        raise ValueError(f"strip length = {length} um is under {least / 1000:g} um, the shortest that holds a licon")
    box = (0, 0, span, strip)
    cell, new = lib.cell(f"{STRIP_PREFIX}{span}_w{strip}")
    if new:
        for layer in ("tap", "li", "met1"):
            lib.box(cell, layer, *box)
        contacts(lib, cell, "licon", rule("licon.7"), 0, span - rule("licon.7"), strip)
        contacts(lib, cell, "mcon", rule("m1.5"), 0, span - rule("m1.5"), strip)
        enclosure = rule("nsd.5a")
        lib.box(cell, "psdm", -enclosure, -enclosure, span + enclosure, strip + enclosure)
    return cell, {"tap": box}


def around(box, margin):
    x1, y1, x2, y2 = box
    return snap(x1 - margin), snap(y1 - margin), -snap(-(x2 + margin)), -snap(-(y2 + margin))


def _ring_width(width, what="ring width"):
    ring = tech.nm(width, what)
    if ring < NARROWEST:
        raise ValueError(f"{what} = {width} um is under {NARROWEST / 1000:g} um (licon, mcon and met1 enclosures)")
    return ring


def _check_inner(inner):
    for value in inner:
        if not tech.on_grid(value):
            raise ValueError(f"inner box corner {value} nm is off the {tech.GRID} nm grid")
    x1, y1, x2, y2 = inner
    if min(x2 - x1, y2 - y1) < SMALLEST:
        raise ValueError(f"inner box {inner} is under {SMALLEST / 1000:g} um across (the implant's hole, nsd.2)")


def _frame(outer, hole):
    """Four boxes covering outer less hole; top and bottom run the full width."""
    ox1, oy1, ox2, oy2 = outer
    hx1, hy1, hx2, hy2 = hole
    return [(ox1, oy1, ox2, hy1), (ox1, hy2, ox2, oy2), (ox1, oy1, hx1, oy2), (hx2, oy1, ox2, oy2)]


def _ring(lib, name, inner, ring, implant, wells):
    """The ring cell: tap, li and met1 sides, contacts, the implant over the tap and the n-well boxes given."""
    x1, y1, x2, y2 = inner
    sides = {
        "bottom": (x1 - ring, y1 - ring, x2 + ring, y1),
        "top": (x1 - ring, y2, x2 + ring, y2 + ring),
        "left": (x1 - ring, y1 - ring, x1, y2 + ring),
        "right": (x2, y1 - ring, x2 + ring, y2 + ring),
    }
    ports = {"outer": (x1 - ring, y1 - ring, x2 + ring, y2 + ring), "inner": inner, **sides}
    cell, new = lib.cell(name)
    if not new:
        return cell, ports
    for side, box in sides.items():
        lib.box(cell, "tap", *box)
        lib.box(cell, "li", *box)
        lib.box(cell, "met1", *box)
        bx1, by1, bx2, by2 = box
        if side in ("bottom", "top"):
            # the end licons sit in the corners, where only the ring's run along the row can give licon.7
            contacts(lib, cell, "licon", bx1 + rule("licon.7"), by1, bx2 - rule("licon.7"), by2)
            contacts(lib, cell, "mcon", bx1 + rule("m1.5"), by1, bx2 - rule("m1.5"), by2)
        else:
            # the corners already carry the rows of top and bottom
            contacts(lib, cell, "licon", bx1, by1 + ring + rule("licon.2"), bx2, by2 - ring - rule("licon.2"))
            contacts(lib, cell, "mcon", bx1, by1 + ring + rule("ct.2"), bx2, by2 - ring - rule("ct.2"))
    enclosure = rule("nsd.5a")
    for box in _frame(around(ports["outer"], enclosure), around(inner, -enclosure)):
        lib.box(cell, implant, *box)
    for box in wells:
        lib.box(cell, "nwell", *box)
    return cell, ports
