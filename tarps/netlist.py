"""Schematic netlists for LVS: xschem's netlist of a block with the parameter file's numbers put in."""

import argparse
import re
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

from . import mos, symbol

ROOT = Path(__file__).resolve().parent.parent
TOKEN = re.compile(r"%([A-Za-z_][\w]*)\.([A-Za-z_]\w*)%")


def parameters(path):
    """The parameter file, with the junction sizes of every section that describes an nfet added."""
    try:
        values = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    return with_junctions(values)


def with_junctions(values):
    """values with ad, as, pd and ps added to every section that describes a MOS device."""
    values = {name: dict(section) if isinstance(section, dict) else section for name, section in values.items()}
    for section in values.values():
        if isinstance(section, dict) and {"w_finger", "fingers", "l"} <= section.keys():
            section.update(mos.junctions(section["w_finger"], section["l"], section["fingers"]))
    return values


def substitute(text, values, cell):
    """Numbers for every %section.key% token, the top subcircuit opened and named cell, and each sheet under it
    named tarps_SHEET and put ahead of it."""
    def number(match):
        section, key = match.groups()
        try:
            value = values[section][key]
        except KeyError:
            raise ValueError(f"{cell}: the parameter file has no {section}.{key}") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{cell}: {section}.{key} = {value!r} is not a number")
        return f"{value:.6g}"

    text = TOKEN.sub(number, text)
    if "%" in text:
        raise ValueError(f"{cell}: an unread parameter token is left in the netlist")
    heads = re.findall(r"^\*\*\.subckt (\S+)(.*)$", text, re.M)
    if len(heads) != 1:
        raise ValueError(f"{cell}: xschem's netlist has {len(heads)} top subcircuits")
    text = re.sub(r"^\*\*\.subckt \S+", f".subckt {cell}", text, flags=re.M)
    text = re.sub(r"^\*\*\.ends", ".ends", text, flags=re.M)
    return _sheets_first(text, cell)


# xschem's comments above a sheet's subcircuit go with it
SHEET = re.compile(r"^((?:\*(?!\*?\.)[^\n]*\n)*)\.subckt[ \t]+(\S+)[^\n]*\n.*?^\.ends\b[^\n]*\n?", re.M | re.S)


def _sheets_first(text, cell):
    """The sheets' subcircuits renamed tarps_SHEET and moved ahead of cell's."""
    found = list(SHEET.finditer(text))
    tops = [match for match in found if match[2] == cell]
    if len(tops) != 1:
        raise ValueError(f"{cell}: the netlist defines it {len(tops)} times, not once")
    sheets = [match for match in found if match[2] != cell]
    names = {match[2]: match[2] if match[2].startswith("tarps_") else f"tarps_{match[2]}" for match in sheets}
    if len(names) != len(sheets):
        raise ValueError(f"{cell}: a sheet's subcircuit is defined twice")
    for match in reversed(sheets):
        text = text[:match.start()] + text[match.end():]
    start = tops[0].start()
    text = text[:start] + "".join(match[0].rstrip("\n") + "\n\n" for match in sheets) + text[start:]

    def renamed(line):
        words = line.split()
        if not words:
            return line
        if words[0].casefold() == ".subckt":
            return " ".join(words[:1] + [names.get(words[1], words[1])] + words[2:])
        if words[0][0] not in "xX":
            return line
        last = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
        if last < 1 or words[last] not in names:
            return line
        return " ".join(words[:last] + [names[words[last]]] + words[last + 1:])

    return re.sub(r"\n{3,}", "\n\n", "\n".join(renamed(line) for line in text.split("\n")))


def subcircuit(text, cell):
    """The one .subckt of cell in a netlist, through its .ends."""
    found = [match for match in re.finditer(rf"^\.subckt[ \t]+{re.escape(cell)}(?=\s).*?^\.ends\b[^\n]*\n?",
                                            text, re.M | re.S | re.I)]
    if len(found) != 1:
        raise ValueError(f"the netlist defines {cell} {len(found)} times, not once")
    return found[0][0].rstrip("\n") + "\n"


# xschem -x writes its ERC report to the -l log alone; "Error:" lines are what make it exit 10
REPORTED = re.compile(r"^(?:Error:.*|.*Symbol not found.*)$", re.M)


def xschem(schematic, folder):
    """xschem's SPICE netlist of schematic, with the kit's symbol library and our blocks' symbols.

    Refused when xschem exits non-zero (an ERC error such as an undriven net gives 10) or leaves out a symbol it
    cannot find, which it reports but exits 0 for."""
    if shutil.which("xschem") is None:
        raise RuntimeError("xschem is not on PATH")
    _pdk()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rcfile = ROOT / "xschemrc"
    log = folder / f"{Path(schematic).stem}.xschem.log"
    netlist = folder / f"{Path(schematic).stem}.spice"
    for stale in (log, netlist):
        stale.unlink(missing_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
               "-o", str(folder), "-l", str(log), str(schematic)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    reported = REPORTED.findall(log.read_text()) if log.is_file() else []
    text = netlist.read_text() if netlist.is_file() else None
    missing = [line.lstrip("* ") for line in re.findall(r"^\*.*IS MISSING.*$", text or "", re.M)]
    if result.returncode != 0 or text is None or missing:
        found = list(dict.fromkeys(reported + missing)) or [result.stderr.strip() or "no report"]
        raise RuntimeError(f"xschem did not netlist {schematic} (exit {result.returncode}): {'; '.join(found)}")
    return text


def _pdk():
    import os
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return root


def schematic(name, values):
    """The block's xschem netlist with values put in, as the subcircuit tarps_NAME after those of its sheets."""
    folder = ROOT / "blocks" / name
    # a stale symbol would connect the sheet's ports in the wrong order
    for sheet in sorted(folder.glob("*.sch")):
        drawn = sheet.with_suffix(".sym")
        expected = symbol.draw(sheet.read_text(), sheet.name, symbol.block_cell(sheet))
        if drawn.exists() and drawn.read_text() != expected:
            raise ValueError(f"{drawn.relative_to(ROOT)} does not match the pins of {sheet.name}; "
                             f"rerun python3 -m tarps.symbol {sheet.relative_to(ROOT)}")
    with tempfile.TemporaryDirectory() as work:
        raw = xschem(folder / f"{name}.sch", work)
    return substitute(raw, with_junctions(values), f"tarps_{name}")


def block(name, output):
    """Writes the block's netlist to output, and each sheet under it alone beside it as tarps_SHEET.spice.

    Returns the cells written, the block's own first.
    """
    values = parameters(ROOT / "blocks" / name / "params.toml")
    text = schematic(name, values)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(f"* tarps_{name}: xschem netlist of blocks/{name}/{name}.sch with params.toml, by tarps.netlist\n"
                      + text)
    cells = [f"tarps_{name}"]
    for sheet in re.findall(r"^\.subckt[ \t]+(\S+)", text, re.M):
        if sheet == cells[0]:
            continue
        (output.parent / f"{sheet}.spice").write_text(
            f"* {sheet}: one sheet of the xschem netlist of blocks/{name}/{name}.sch, by tarps.netlist\n"
            + subcircuit(text, sheet))
        cells.append(sheet)
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    block(args.block, args.output)


if __name__ == "__main__":
    main()
