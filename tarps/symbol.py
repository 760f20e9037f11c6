"""xschem symbols of our sheets, drawn from the sheet's pins in their order."""

import argparse
import re
from pathlib import Path

DIRECTIONS = {"ipin.sym": "in", "opin.sym": "out", "iopin.sym": "inout"}
PIN = re.compile(r"^C \{((?:i|o|io)pin\.sym)\}[^{]*\{([^}]*)\}", re.M)
PITCH = 20
HALF_WIDTH = 100
STUB = 20


def pins(text, name="the sheet"):
    """(label, direction) of each pin of a sheet, in the sheet's order."""
    found = []
    for symbol, attributes in PIN.findall(text):
        labels = re.findall(r"(?:^|\s)lab=(\S+)", attributes)
        if len(labels) != 1 or not re.fullmatch(r"[A-Za-z_]\w*", labels[0]):
            raise ValueError(f"{name}: a pin has no plain lab= ({attributes.strip()!r})")
        found.append((labels[0], DIRECTIONS[symbol]))
    if not found:
        raise ValueError(f"{name}: no pins")
    seen = [label.casefold() for label, _ in found]
    twice = sorted({label for label in seen if seen.count(label) > 1})
    if twice:
        raise ValueError(f"{name}: pin {', '.join(twice)} is placed twice")
    return found


def places(ports):
    """Where each pin's end lies: inputs and supplies down the left side, outputs down the right."""
    rows = {"left": 0, "right": 0}
    out = []
    for label, direction in ports:
        side = "right" if direction == "out" else "left"
        x = HALF_WIDTH + STUB if side == "right" else -HALF_WIDTH - STUB
        out.append((label, direction, x, rows[side] * PITCH))
        rows[side] += 1
    return out, max(rows.values())


def draw(sheet_text, sheet_name, cell=None):
    """The symbol's text for a sheet; with cell, a block's symbol for users, which names the subcircuit cell and
    which xschem does not descend into, so a bench includes the block's netlist (schematic or extracted) itself."""
    placed, rows = places(pins(sheet_text, sheet_name))
    top, bottom = -PITCH, rows * PITCH
    lines = ["v {xschem version=3.4.5 file_version=1.2",
             f"* written by python3 -m tarps.symbol from {sheet_name}; rerun it after changing the sheet's pins",
             "}",
             "G {}",
             "K {type=subcircuit"]
    if cell:
        lines += [f'format="@name @pinlist {cell}"', "spice_primitive=true"]
    else:
        lines.append('format="@name @pinlist @symname"')
    lines += ['template="name=x1"',
              "}",
             "V {}", "S {}", "E {}"]

    # body
    for x1, y1, x2, y2 in ((-HALF_WIDTH, top, HALF_WIDTH, top), (-HALF_WIDTH, bottom, HALF_WIDTH, bottom),
                           (-HALF_WIDTH, top, -HALF_WIDTH, bottom), (HALF_WIDTH, top, HALF_WIDTH, bottom)):
        lines.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")

    # pins
    for label, direction, x, y in placed:
        inner = HALF_WIDTH if x > 0 else -HALF_WIDTH
        lines.append(f"L 4 {x} {y} {inner} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={label} dir={direction}}}")
        if x > 0:
            lines.append(f"T {{{label}}} {inner - 5} {y - 6} 0 1 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{label}}} {inner + 5} {y - 6} 0 0 0.2 0.2 {{}}")

    lines.append(f"T {{@symname}} {-HALF_WIDTH} {top - 30} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {-HALF_WIDTH} {bottom + 5} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def block_cell(sheet):
    """tarps_NAME for a block's top sheet blocks/NAME/NAME.sch, None for any other sheet."""
    sheet = Path(sheet)
    return f"tarps_{sheet.stem}" if sheet.stem == sheet.parent.name else None


def write(sheet):
    sheet = Path(sheet)
    try:
        text = sheet.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{sheet}: {error}") from error
    symbol = sheet.with_suffix(".sym")
    symbol.write_text(draw(text, sheet.name, block_cell(sheet)))
    return symbol


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sheets", nargs="+")
    args = parser.parse_args(argv)
    for sheet in args.sheets:
        print(f"wrote {write(sheet)}")


if __name__ == "__main__":
    main()
