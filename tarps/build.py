"""make gds: draws every cell, writes build/cells/ and assembles build/gds/CELL.gds for each top cell.

Also lists the top cells in build/tops.list, and in build/pairs.list the common-centroid pairs: the test cells and
each pair that a block's layout draws alone for the centroid check (its module's PAIRS; SHEETS names the sheets it
draws as cells of their own).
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
    tops, pairs, extra = [], [], []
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
        drawn = [top] + list(getattr(module, "SHEETS", ()))
        for cell in drawn:
            if cell not in cells:
                raise ValueError(f"blocks/{name}/layout.py draws {cell}, which is none of the sheets {', '.join(cells)}")
        tops.extend(drawn)
        extra += list(getattr(module, "PAIRS", ()))

    written = lib.write_cells(build / "cells")
    (build / "cells.list").write_text("".join(f"{path.stem}\n" for path in written))
    (build / "tops.list").write_text("".join(f"{top}\n" for top in tops))
    (build / "pairs.list").write_text("".join(f"{pair}\n" for pair in pairs + extra))
    for top in tops + extra:
        layout.assemble(build / "cells", top, build / "gds" / f"{top}.gds")
        print(f"built {top}")


if __name__ == "__main__":
    main()
