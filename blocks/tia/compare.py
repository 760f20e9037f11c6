"""The Verilog-A model against the extracted block at tt, 1.5 V, 27 C, from the figures that characterise wrote."""

import argparse
import json
import math
import sys
from pathlib import Path

# figure, what it is, unit, largest allowed difference as a fraction of the block's value
TOLERANCES = (("zt_ohm", "transimpedance at 10 MHz", "ohm", 0.10),
              ("bw_mhz", "-3 dB bandwidth", "MHz", 0.20),
              ("noise_na", "integrated input noise", "nA", 0.20),
              ("onset_ua", "AGC onset", "uA", 0.25))


def load(folder):
    path = Path(folder) / "figures.json"
    try:
        found = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if not isinstance(found, dict):
        raise ValueError(f"{path}: not a table of figures")
    return found


def figure(found, name, side):
    value = found.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"the {side} has no finite {name}: {value!r}")
    return float(value)


def judge(block, model):
    """(name, about, unit, block value, model value, difference, tolerance, met) for each figure; a missing or
    unreadable figure on either side fails."""
    rows = []
    for name, about, unit, tolerance in TOLERANCES:
        reference = figure(block, name, "block")
        value = figure(model, name, "model")
        if reference <= 0:
            raise ValueError(f"the block's {name} is not above zero: {reference!r}")
        difference = (value - reference) / reference
        rows.append((name, about, unit, reference, value, difference, tolerance, abs(difference) <= tolerance))
    return rows


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - figure", "     - extracted block", "     - model", "     - difference", "     - allowed",
             "     - met"]
    for _, about, unit, reference, value, difference, tolerance, met in rows:
        lines += [f"   * - {about}", f"     - {reference:.4g} {unit}", f"     - {value:.4g} {unit}",
                  f"     - {difference * 100:+.1f} %", f"     - {tolerance * 100:.0f} %",
                  f"     - {'yes' if met else 'no'}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", help="characterise's folder for the extracted block")
    parser.add_argument("model", help="characterise's folder for the model")
    parser.add_argument("--rst", help="write the comparison as a table here")
    args = parser.parse_args(argv)
    try:
        rows = judge(load(args.block), load(args.model))
    except ValueError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    for name, _, unit, reference, value, difference, tolerance, met in rows:
        print(f"{name}: block {reference:.4f} {unit}, model {value:.4f} {unit}, {difference * 100:+.2f} % "
              f"(within {tolerance * 100:.0f} %) {'met' if met else 'MISSED'}")
    if args.rst:
        Path(args.rst).parent.mkdir(parents=True, exist_ok=True)
        Path(args.rst).write_text(table(rows))
    return 0 if all(row[-1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
