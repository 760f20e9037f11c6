import importlib.util
from pathlib import Path

import klayout.db as db

from tarps import layout

ROOT = Path(__file__).resolve().parent.parent


def script():
    spec = importlib.util.spec_from_file_location("tia_layout", ROOT / "blocks/tia/layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def labels(lib, cell):
    found = {}
    for metal in ("li", "met1", "met2", "met3", "met4"):
        for shape in cell.shapes(lib.layers[f"{metal}_label"]).each():
            found[shape.text.string] = metal
    return found


def test_each_cell_labels_its_ports_on_metal():
    lib = layout.Library()
    module = script()
    block = module.drawn(lib)
    signal, control = (lib.cell(name)[0] for name in module.SHEETS)
    assert labels(lib, signal) == {"in": "met3", "out": "met3", "e": "met1", "vdd": "met1", "vss": "met1"}
    assert labels(lib, control) == {"in": "met4", "out": "met3", "agc": "met4", "e": "met2", "vdd": "met1",
                                    "vss": "met1"}
    assert labels(lib, block.cell) == {"in": "met4", "out": "met3", "agc": "met4", "vdd": "met3", "vss": "met1"}


def test_top_pins_lie_at_the_edge():
    lib = layout.Library()
    block = script().drawn(lib)
    outer = block.cell.bbox()
    sides = {"in": "top", "vdd": "top", "out": "right", "agc": "left", "vss": "bottom"}
    for metal in ("met1", "met3", "met4"):
        for shape in block.cell.shapes(lib.layers[f"{metal}_pin"]).each():
            box = shape.box
            text = next(label.text.string for label in block.cell.shapes(lib.layers[f"{metal}_label"]).each()
                        if box.contains(label.text.trans.disp.to_p()))
            edge = {"top": box.top == outer.top, "bottom": box.bottom == outer.bottom,
                    "left": box.left == outer.left, "right": box.right == outer.right}
            assert edge[sides.pop(text)], text
    assert not sides


def test_pair_view_is_the_pair_in_the_control():
    lib = layout.Library()
    module = script()
    module.drawn(lib)
    view = lib.cell(module.PAIRS[0])[0]
    control = lib.cell(module.SHEETS[1])[0]
    (placed,) = [lib.layout.cell(index).name for index in view.each_child_cell()]
    assert placed in [lib.layout.cell(index).name for index in control.each_child_cell()]
    assert set(labels(lib, view)) == {"DA", "DB", "GA", "GB", "S"}


def test_regions_lie_inside_the_ring():
    lib = layout.Library()
    block = script().drawn(lib)
    outer = block.cell.bbox()
    names = set(block.regions)
    assert {"stage 1", "stage 2", "stage 3", "MF", "MCX", "CCX", "MAGC1", "Rf", "MRF", "MAP MAN", "CAGI", "CAGC"} <= names
    for name, (x1, y1, x2, y2) in block.regions.items():
        assert outer.contains(db.Point(x1, y1)) and outer.contains(db.Point(x2, y2)), name
