"""make gds: draws every cell, writes build/cells/ and assembles build/gds/CELL.gds for each top cell.

Also lists the top cells in build/tops.list and the common-centroid pairs among them in build/pairs.list.
"""

import argparse
import importlib.util
from pathlib import Path

from . import layout, netlist, testcells

ROOT = Path(__file__).resolve().parent.parent


def blocks():
    """Each blocks/NAME/ that holds the sheet NAME.sch, with its layout module, or None before it has one."""
    for folder in sorted(path for path in (ROOT / "blocks").iterdir() if (path / f"{path.name}.sch").is_file()):
        script = folder / "layout.py"
        if not script.exists():
            yield folder.name, None
            continue
        spec = importlib.util.spec_from_file_location(f"block_{folder.name}", script)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        yield folder.name, module


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    build = Path(args.build)

    lib = layout.Library()
    tops, pairs = [], []
    for name, kind, params in testcells.load():
        testcells.draw(lib, name, kind, params)
        tops.append(name)
        if testcells.KINDS[kind].get("centroid"):
            pairs.append(name)
        schematic = build / "schematic" / f"{name}.spice"
        schematic.parent.mkdir(parents=True, exist_ok=True)
        schematic.write_text(testcells.schematic(name, kind, params))
    # a block's layout may draw the block itself or one of its sheets, so each sheet's subcircuit has a file
    for name, module in blocks():
        cells = netlist.block(name, build / "schematic" / f"tarps_{name}.spice")
        if module is None:
            continue
        top = module.draw(lib).name
        if top not in cells:
            raise ValueError(f"blocks/{name}/layout.py draws {top}, which is none of the sheets {', '.join(cells)}")
        tops.append(top)

    written = lib.write_cells(build / "cells")
    (build / "cells.list").write_text("".join(f"{path.stem}\n" for path in written))
    (build / "tops.list").write_text("".join(f"{top}\n" for top in tops))
    (build / "pairs.list").write_text("".join(f"{pair}\n" for pair in pairs))
    for top in tops:
        layout.assemble(build / "cells", top, build / "gds" / f"{top}.gds")
        print(f"built {top}")


if __name__ == "__main__":
    main()
