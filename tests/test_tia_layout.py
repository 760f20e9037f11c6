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


def test_signal_path_labels_its_ports_on_metal():
    lib = layout.Library()
    block = script().drawn(lib)
    found = {}
    for metal in ("li", "met1", "met2", "met3", "met4"):
        for shape in block.cell.shapes(lib.layers[f"{metal}_label"]).each():
            found[shape.text.string] = metal
    assert found == {"in": "met3", "out": "met3", "e": "met1", "vdd": "met1", "vss": "met1"}


def test_regions_lie_inside_the_ring():
    lib = layout.Library()
    block = script().drawn(lib)
    outer = block.cell.bbox()
    names = set(block.regions)
    assert {"stage 1", "stage 2", "stage 3", "MF", "MCX", "CCX", "MAGC1", "Rf"} <= names
    for name, (x1, y1, x2, y2) in block.regions.items():
        assert outer.contains(db.Point(x1, y1)) and outer.contains(db.Point(x2, y2)), name
