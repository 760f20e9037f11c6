"""Cell files for the file check: good, oversized, doubled, misnamed and garbled."""

from pathlib import Path

import klayout.db as db

from tarps import layout


def good(folder, name="tarps_case_cell"):
    """A cell with a child written the build's way, so the child is only a reference."""
    lib = layout.Library()
    cell, _ = lib.cell(name)
    child, _ = lib.cell("tarps_case_child")
    lib.box(child, "licon", 0, 0, 170, 170)
    lib.box(cell, "li", -100, -100, 270, 270)
    lib.place(cell, child)
    lib.write_cells(folder)
    return Path(folder) / f"{name}.gds"


def sized(folder, size, name="tarps_case_sized"):
    """A one-cell file of exactly size bytes, filled with boxes and trimmed with a text of the right length."""
    path = Path(folder) / f"{name}.gds"

    def write(boxes, text):
        drawing = db.Layout()
        drawing.dbu = 0.001
        cell = drawing.create_cell(name)
        li = drawing.layer(67, 20)
        for index in range(boxes):
            cell.shapes(li).insert(db.Box(index * 400, 0, index * 400 + 200, 200))
        if text:
            cell.shapes(drawing.layer(67, 5)).insert(db.Text(text, db.Trans()))
        drawing.write(str(path))
        return path.stat().st_size

    empty = write(0, "")
    box = write(1, "") - empty
    boxes = max(0, (size - empty) // box - 2)
    for length in range(1, 4 * box):
        if write(boxes, "x" * length) == size:
            return path
    raise ValueError(f"no file of exactly {size} bytes")


def doubled(folder, name="tarps_case_double"):
    """Two defined cells in one file, the parent and its child."""
    lib = layout.Library()
    cell, _ = lib.cell(name)
    child, _ = lib.cell("tarps_case_child")
    lib.box(child, "licon", 0, 0, 170, 170)
    lib.place(cell, child)
    path = Path(folder) / f"{name}.gds"
    lib.layout.write(str(path))
    return path


def misnamed(folder, name="tarps_case_file", inside="tarps_case_other"):
    lib = layout.Library()
    cell, _ = lib.cell(inside)
    lib.box(cell, "li", 0, 0, 500, 500)
    path = Path(folder) / f"{name}.gds"
    lib.layout.write(str(path))
    return path


def truncated(path):
    """Cut a file in half, mid-record."""
    data = Path(path).read_bytes()
    Path(path).write_bytes(data[: len(data) // 2 + 1])
    return path


def scrambled(path):
    Path(path).write_bytes(b"this is not a stream file\n" * 8)
    return path
