import klayout.db as db
import pytest

from tarps import layout, rings, route
from tarps.tech import rule


@pytest.fixture
def lib():
    return layout.Library()


@pytest.fixture
def cell(lib):
    return lib.cell("tarps_case_route")[0]


def region(lib, cell, layer):
    return db.Region(cell.begin_shapes_rec(lib.layers[layer])).merged()


def count(lib, cell, layer):
    return region(lib, cell, layer).count()


# stacks

def test_stack_puts_every_metal_and_cut(lib, cell):
    route.stack(lib, cell, (0, 0, 600, 600), "met1", "met4")
    for layer in ("met1", "met2", "met3", "met4"):
        assert region(lib, cell, layer).bbox() == db.Box(0, 0, 600, 600)
    # one cut of each kind fits in 600 nm with the larger enclosure on both sides
    for layer in ("via", "via2", "via3"):
        assert count(lib, cell, layer) == 1
    assert region(lib, cell, "mcon").is_empty()


def test_stack_cuts_keep_their_enclosures(lib, cell):
    route.stack(lib, cell, (0, 0, 2000, 600), "met1", "met3")
    vias, via2s = region(lib, cell, "via"), region(lib, cell, "via2")
    # 1830 nm inside the enclosures: (1830 + 170) // 320 vias and (1830 + 200) // 400 via2s
    assert count(lib, cell, "via") == 6 and count(lib, cell, "via2") == 5
    pad = db.Region(db.Box(0, 0, 2000, 600))
    assert (vias.sized(rule("via.5a")) - pad).is_empty()
    assert (via2s.sized(rule("m3.4")) - pad).is_empty()


def test_stack_of_one_pair_leaves_the_rest(lib, cell):
    route.stack(lib, cell, (0, 0, 600, 600), "met2", "met3")
    assert region(lib, cell, "met1").is_empty() and region(lib, cell, "met4").is_empty()
    assert count(lib, cell, "via2") == 1


@pytest.mark.parametrize("box, low, high, words", [
    ((0, 0, 600, 600), "met3", "met3", "climbs nothing"),
    ((0, 0, 600, 600), "met4", "met2", "climbs nothing"),
    ((0, 0, 600, 600), "li", "met2", "not one of"),
    ((0, 0, 600, 603), "met1", "met2", "off the 5 nm grid"),
    # met3 needs 0.24 um2: 480 by 480 holds a via2 but not the area
    ((0, 0, 480, 480), "met2", "met3", "under the 0.24 um2 area"),
    ((0, 0, 2000, 290), "met3", "met4", "under the 300 nm width"),
])
def test_stack_refuses(lib, cell, box, low, high, words):
    with pytest.raises(ValueError, match=words):
        route.stack(lib, cell, box, low, high)


def test_stack_just_wide_enough_for_met3(lib, cell):
    # 490 by 490 is 0.2401 um2, just over met3's area
    route.stack(lib, cell, (0, 0, 490, 490), "met2", "met3")
    assert count(lib, cell, "via2") == 1


def test_stack_too_small_for_a_cut(lib, cell):
    # 360 nm holds no via2 with 85 nm on both sides (370 nm)
    with pytest.raises(ValueError, match="no room for a via2"):
        route.stack(lib, cell, (0, 0, 360, 1000), "met2", "met3")


# wires

def test_wire_fills_its_corner(lib, cell):
    boxes = route.wire(lib, cell, "met1", [(0, 0), (1000, 0), (1000, 2000)], 300)
    assert boxes == [(-150, -150, 1150, 150), (850, -150, 1150, 2150)]
    merged = region(lib, cell, "met1")
    assert merged.count() == 1
    assert merged.area() == 1300 * 300 + 300 * 2000


def test_wire_either_direction_is_the_same(lib):
    forward, _ = lib.cell("forward")
    backward, _ = lib.cell("backward")
    route.wire(lib, forward, "met2", [(0, 0), (0, 1000)], 200)
    route.wire(lib, backward, "met2", [(0, 1000), (0, 0)], 200)
    assert (region(lib, forward, "met2") ^ region(lib, backward, "met2")).is_empty()


@pytest.mark.parametrize("points, width, words", [
    ([(0, 0), (1000, 1000)], 300, "not Manhattan"),
    ([(0, 0)], 300, "two points"),
    ([(0, 0), (1002, 0)], 300, "off the 5 nm grid"),
    ([(0, 0), (1000, 0)], 130, "under the 140 nm width"),
    ([(0, 0), (1000, 0)], 145, "no half on the grid"),
])
def test_wire_refuses(lib, cell, points, width, words):
    with pytest.raises(ValueError, match=words):
        route.wire(lib, cell, "met1", points, width)


def test_wire_at_the_met3_width(lib, cell):
    route.wire(lib, cell, "met3", [(0, 0), (1000, 0)], 300)
    with pytest.raises(ValueError, match="under the 300 nm width"):
        route.wire(lib, cell, "met3", [(0, 0), (1000, 0)], 290)


# tap strips

def test_strip_is_contacted_tap_under_psdm(lib):
    cell, ports = rings.ptap_strip(lib, 10)
    assert ports["tap"] == (0, 0, 10000, 290)
    tap = region(lib, cell, "tap")
    assert tap.bbox() == db.Box(0, 0, 10000, 290)
    assert (tap.sized(rule("nsd.5a")) - region(lib, cell, "psdm")).is_empty()
    for layer in ("li", "met1"):
        assert (region(lib, cell, layer) ^ tap).is_empty()
    assert count(lib, cell, "licon") > 20 and count(lib, cell, "mcon") > 20
    assert cell.name.startswith(rings.STRIP_PREFIX) and not cell.name.startswith(rings.RING_PREFIX)


@pytest.mark.parametrize("length, width, words", [
    (10, 0.285, "under 0.29 um"),
    (0.405, 0.29, "under 0.41 um"),
    (10.002, 0.29, "off the 5 nm grid"),
])
def test_strip_refuses(lib, length, width, words):
    with pytest.raises(ValueError, match=words):
        rings.ptap_strip(lib, length, width)


def test_shortest_strip(lib):
    cell, _ = rings.ptap_strip(lib, 0.41)
    assert count(lib, cell, "licon") == 1
