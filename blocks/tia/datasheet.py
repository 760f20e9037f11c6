"""Writes the TIA's datasheet and its plots from the last sign-off run, the block's and the model's curves and the
comparison of the two."""

import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from blocks.tia import characterise, compare
from tarps import plot, symbol

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/tia.limits.toml"
SHEET = ROOT / "blocks/tia/tia.sch"
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
LIMIT = re.compile(r"(at least|at most) ([-+\d.eE]+)")

# Rows that the sign-off run meets only because ngspice drops the res_xhigh_po temperature coefficient, with the
# point where a run with the coefficient restored misses them. The sign-off grid cannot show this, so it is held here.
RESTORED_MISSES = {"zt_wide": "sf_rlow, 1.5 V, 125 C"}

# the AGC state in which the pwd bench reads the eye
PWD_STATE = ("pwd and the eye are read one pattern period after a DC preset at the pattern's mean, before the AGC has "
             "settled on the data. The settled eye has less distortion and a smaller swing (TIA design note, The "
             "attack from the dark).")

PORTS = {"in": "photodiode cathode; light pulls current out of it",
         "out": "output, rising with the photocurrent",
         "agc": "AGC filter node, 0.85 of the averaged out; an external capacitor to vss slows the AGC",
         "vdd": "supply, 1.35 V to 1.65 V",
         "vss": "ground and p-substrate"}


def report(folder):
    """The sign-off run's report and its specification table as rows of the table's eight columns."""
    folder = Path(folder)
    try:
        found = json.loads((folder / "report.json").read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"{folder / 'report.json'}: {error}") from None
    if not isinstance(found, dict):
        raise ValueError(f"{folder / 'report.json'}: not a report")
    for key in ("name", "verdict", "version", "figures", "checks"):
        if key not in found:
            raise ValueError(f"{folder / 'report.json'}: no {key}")
    if found["name"] != "tia":
        raise ValueError(f"{folder / 'report.json'}: the report of {found['name']!r}, not of tia")
    if not isinstance(found["checks"], dict) or "spec" not in found["checks"]:
        raise ValueError(f"{folder / 'report.json'}: no spec check")

    path = folder / "spec/table.md"
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(rows) < 3 or rows[0] != HEADER or set("".join(rows[1])) - set("-"):
        raise ValueError(f"{path}: not signoff's specification table")
    for number, row in enumerate(rows[2:], 3):
        if len(row) != len(HEADER):
            raise ValueError(f"{path}:{number}: {len(row)} columns, not {len(HEADER)}")
        try:
            float(row[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: worst value {row[2]!r} is not a number") from None
    return found, rows[2:]


def names(table, path=LIMITS):
    """Each table row's name in the specification, matched on its description."""
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    by_about = {row["about"]: row["name"] for row in rows}
    missing = [row[0] for row in table if row[0] not in by_about]
    if missing:
        raise ValueError(f"the specification has no row described as {missing[0]!r}")
    return [by_about[row[0]] for row in table]


def margin(limit, worst):
    """Distance from the worst value to the nearer limit, negative where it is past it, and that as a fraction of
    the limit."""
    found = LIMIT.findall(limit)
    if not found:
        raise ValueError(f"unreadable limit {limit!r}")
    distances = []
    for sense, value in found:
        value = float(value)
        distance = worst - value if sense == "at least" else value - worst
        distances.append((distance, distance / abs(value) if value else math.nan))
    return min(distances)


def statuses(spec_names, table):
    """Each row's status, with the restored-coefficient caveat where it applies, and the rows to name as missed."""
    found, misses = [], []
    for name, row in zip(spec_names, table):
        status = row[7]
        if not status.startswith("met"):
            misses.append(f"``{name}``")
        elif name in RESTORED_MISSES:
            where = RESTORED_MISSES[name]
            status += f" as ngspice reads the kit; fails at {where} with the resistor temperature coefficient restored"
            misses.append(f"``{name}`` (at {where}, with the resistor temperature coefficient restored)")
        found.append(status)
    return found, misses


def rst_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def commit():
    """The commit the datasheet was made from, marked where the tree had changes."""
    def git(*words):
        result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if result.returncode:
            raise ValueError(f"git {' '.join(words)}: {result.stderr.strip()}")
        return result.stdout.strip()

    head = git("rev-parse", "--short=10", "HEAD")
    changed = [line for line in git("status", "--porcelain").splitlines() if not line[3:].startswith("doc/datasheet/")]
    return f"{head} with uncommitted changes" if changed else head


def plots(curves, folder):
    """The datasheet's line plots from the curves; their file names."""
    curves, folder = Path(curves), Path(folder)
    made = {}
    corners = []
    for corner in characterise.corners():
        data = characterise.read_columns(curves / "tia" / f"zt_{corner['name']}.csv", ("frequency_hz", "zt_ohm"))
        corners.append((f"{corner['name']} {corner['vdd']:g} V {corner['temp']:g} C", data["frequency_hz"],
                        data["zt_ohm"]))
    made["corners"] = plot.lines(corners, folder / "tarps_tia_zt.png", xlabel="frequency (Hz)",
                                 ylabel="transimpedance (ohm)", title="no light, 0.6 pF and 100 fF",
                                 xlog=True, ylog=True, yrange=(100, 10000)).name

    sides = {}
    for side in ("tia", "model"):
        sides[side] = {
            "density": characterise.read_columns(curves / side / "density.csv", ("frequency_hz", "density_a")),
            "agc": characterise.read_columns(curves / side / "agc.csv", ("current_a", "zt_ohm"))}
    label = {"tia": "extracted block", "model": "Verilog-A model"}
    made["noise"] = plot.lines(
        [(label[side], data["density"]["frequency_hz"], data["density"]["density_a"] * 1e12)
         for side, data in sides.items()], folder / "tarps_tia_noise.png", xlabel="frequency (Hz)",
        ylabel="input noise (pA/rtHz)", title="tt, 1.5 V, 27 C", xlog=True, ylog=True).name
    made["agc"] = plot.lines(
        [(label[side], data["agc"]["current_a"], data["agc"]["zt_ohm"]) for side, data in sides.items()],
        folder / "tarps_tia_agc.png", xlabel="average input current (A)", ylabel="zt at 10 MHz (ohm)",
        title="tt, 1.5 V, 27 C", xlog=True, ylog=True).name
    return made


def document(found, table, measured, comparison, pictures, made_from):
    spec_names = names(table)
    worst_of = {name: f"{row[2]} {row[3]}" for name, row in zip(spec_names, table)}
    gds_hash = str(found.get("inputs", {}).get("build/gds/tarps_tia.gds", "(not in the report)"))[:12]
    feedback = tomllib.loads((ROOT / "blocks/tia/params.toml").read_text())["feedback"]["ohm"]
    status_of, misses = statuses(spec_names, table)
    limits = []
    for name, row, status in zip(spec_names, table, status_of):
        about, limit, worst, unit, where = row[:5]
        distance, fraction = margin(limit, float(worst))
        limits.append([f"{name}: {about}", limit, f"{worst} {unit}", where, f"{distance:+.4g} {unit} "
                       f"({fraction * 100:+.1f} %)", status])

    pins = symbol.pins(SHEET.read_text())
    ports = [[f"``{name}``", direction, PORTS.get(name, "")] for name, direction in pins]
    tt = measured["tia"]
    rows_out = [[about, f"{reference:.4g} {unit}", f"{value:.4g} {unit}", f"{difference * 100:+.1f} %",
                 f"{tolerance * 100:.0f} %", "yes" if met else "no"]
                for _, about, unit, reference, value, difference, tolerance, met in comparison]
    corners = characterise.corners()

    text = f"""\
Datasheet: tarps_tia
====================

``tarps_tia`` is a transimpedance amplifier for a 0.6 pF photodiode at 0.9 A/W in SKY130, for a 1.35 V to 1.65 V
supply. Three resistor-loaded common-source stages and a native source follower are closed by a {feedback:.0f} ohm
feedback resistor. An AGC loop lowers the transimpedance once the average photocurrent passes its onset
({tt['onset_ua']:.1f} uA at tt), so that data up to 1 mA pass with little pulse-width distortion. The design is
described in the TIA's design note.

This sheet was written by ``make datasheet`` (``python3 -m blocks.tia.datasheet``) from commit {made_from},
from the sign-off run of its build (signoff {found['version']}, verdict {found['verdict']}, on the
``tarps_tia.gds`` whose SHA-256 begins {gds_hash}) and from ``make compare``'s curves of the same extraction. Every figure below comes from those runs.

Ports
-----

{rst_table("Ports of tarps_tia", ["port", "direction", "use"], ports)}
Operating conditions
--------------------

The specification holds at every corner below, at 1.35 V and 1.65 V and at 0 C and 85 C, after Magic's extraction,
with the 0.6 pF photodiode on ``in`` and 100 fF on ``out``. The wide-temperature rows are stretch rows at -40 C and
125 C.

{rst_table("Corners", ["corner", "MOS", "resistors", "capacitors", "listed at"],
           [[c["name"], c["process"], c["res"], c["cap"], f"{c['vdd']:g} V, {c['temp']:g} C"] for c in corners])}
At tt, 1.5 V, 27 C the extracted block reads {tt['zt_ohm']:.0f} ohm at 10 MHz, a bandwidth of {tt['bw_mhz']:.0f} MHz,
{tt['noise_na']:.1f} nA of integrated input noise, an input level of {tt['vin_v']:.3f} V, an AGC onset of
{tt['onset_ua']:.1f} uA and {tt['pwd_pct']:.2f} % pulse-width distortion with data from 0 to 1 mA. {PWD_STATE}

Specification
-------------

Every row of the locked specification with its worst value over all its points, where that was, and the margin to
the nearer limit (negative past it). Stretch rows are measured and printed but bind nothing. A row missed is marked
so in the last column, and these are missed: {", ".join(misses) if misses else "none"}.

{rst_table("Specification, sign-off run", ["row", "limit", "worst", "where", "margin", "status"], limits)}
Plots
-----

Transimpedance against frequency at each corner, with no light:

.. image:: {pictures['corners']}

Input-referred noise density at tt, 1.5 V, 27 C, the res_xhigh_po bodies given their thermal noise:

.. image:: {pictures['noise']}

Transimpedance at 10 MHz against average input current (the AGC curve):

.. image:: {pictures['agc']}

The eye of 622.08 Mb/s PRBS7 from 0 to 1 mA at tt, 1.5 V, 27 C, on ``out``. {PWD_STATE}

.. image:: tarps_tia_eye.png

The layout, {found['figures'].get('tarps_tia.area_um2', float('nan')):.0f} um2:

.. image:: tarps_tia_layout.png

Views
-----

.. list-table:: Views of tarps_tia
   :header-rows: 1

   * - view
     - file
   * - LEF abstract
     - ``lef/tarps_tia.lef``
   * - xschem symbol
     - ``blocks/tia/tia.sym`` (``x1 in out agc vdd vss tarps_tia``)
   * - schematic
     - ``blocks/tia/tia.sch``, netlisted by ``make gds`` into ``build/schematic/tarps_tia.spice``
   * - Verilog-A model
     - ``blocks/tia/tia.va`` with ``blocks/tia/tia_model.vams``, compiled by ``make va`` into ``build/va/tia.osdi``

Verilog-A model
---------------

The model holds the transimpedance and its compression by the AGC against the average input current, a two-pole
response, the input noise as a white and an f-squared density, the input DC level and the supply current. Its
figures are interpolated between the four typical points of the sign-off grid (0 C and 85 C, 1.35 V and 1.65 V), and
the curve shapes (compression, DC levels against current, the noise's white part) come from the extracted block at tt,
1.5 V, 27 C. To use it, load the compiled model and include ``blocks/tia/tia_model.spice``, which defines the
subcircuit ``tarps_tia`` with the block's ports:

.. code-block:: spice

   .control
   pre_osdi build/va/tia.osdi
   .endc
   .include blocks/tia/tia_model.spice
   X1 in out agc vdd 0 tarps_tia

Beside the extracted block at tt, 1.5 V, 27 C, with the sign-off benches' photodiode and load:

{rst_table("Model against the extracted block", ["figure", "extracted block", "model", "difference", "allowed",
                                                 "met"], rows_out)}
These figures are read at the point where the curve shapes were taken, so they test the model's equations and the
interpolation of the sign-off figures, not its reach to other corners. The model's gaps:

* It covers the typical corner only, and holds its supply and temperature dependence as a bilinear fit of four
  points, so outside 1.35 V to 1.65 V and 0 C to 85 C it extrapolates.
* Transimpedance, bandwidth, onset and supply current follow the rows with the kit's resistor temperature coefficient
  restored. ngspice drops it, so the plain rows read high when hot (the zt row's worst is {worst_of['zt']} against
  {worst_of['zt_tc']} restored). The peaking follows the plain rows, which have no restored twin.
* The noise follows the noise rows, which give the res_xhigh_po bodies the thermal noise that the kit's model leaves
  out, but leave their resistance without the coefficient.
* The response is fitted for the 0.6 pF photodiode and 100 fF load. The input is held through 1 ohm and the output
  driven through 10 ohm, so another photodiode capacitance or a heavier load does not move the poles as it would in
  the block.
* The ``agc`` port carries the block's filter (RAGC and ROFF onto CAGC, 2 us), and an external capacitor slows it as
  it does the block, but its voltage is the averaged current times 500 ohm above the dark level, not the block's.
* The AGC acts on the small-signal transimpedance around the average, so large swings see no slewing and no
  nonlinearity. The model's 1 mA eye shows {measured['model']['pwd_pct']:.2f} % pulse-width distortion where the
  block shows {tt['pwd_pct']:.2f} %.
"""
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff/tia", help="the sign-off run's folder")
    parser.add_argument("--curves", default="build/characterise", help="characterise's folders tia and model")
    parser.add_argument("--output", default="doc/datasheet/tarps_tia.rst")
    args = parser.parse_args(argv)
    output = Path(args.output)
    try:
        found, table = report(args.signoff)
        measured = {side: compare.load(Path(args.curves) / side) for side in ("tia", "model")}
        for side in measured.values():
            for name in ("zt_ohm", "bw_mhz", "noise_na", "vin_v", "onset_ua", "pwd_pct"):
                compare.figure(side, name, "curves")
        comparison = compare.judge(measured["tia"], measured["model"])
        output.parent.mkdir(parents=True, exist_ok=True)
        pictures = plots(args.curves, output.parent)
        text = document(found, table, measured, comparison, pictures, commit())
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"datasheet: {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
