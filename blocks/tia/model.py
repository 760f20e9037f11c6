"""Writes blocks/tia/tia_model.vams, the parameters and tables of the Verilog-A model, from the sign-off run's values
at tt and the characterisation's curves at tt, 1.5 V, 27 C."""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from blocks.tia import characterise
from tarps import sizing

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "blocks/tia/tia_model.vams"

T_REF, VDD_REF = 27.0, 1.5
POINTS = [(0.0, 1.35), (0.0, 1.65), (85.0, 1.35), (85.0, 1.65)]
WHERE = re.compile(r"tt temp=([-\d.]+) vdd=([\d.]+)")

# the rows each figure comes from, with the unit signoff gives and the factor to SI; the model follows the rows
# with the resistor coefficient restored where there is one, as the silicon will
ROWS = {"zt": ("zt_tc", "ohm", 1.0), "bw": ("bw_tc", "MHz", 1e6), "peaking": ("peaking", "dB", 1.0),
        "vin": ("vin", "V", 1.0), "idd": ("idd_tc", "mA", 1e-3), "onset": ("onset_tc", "uA", 1.0),
        "noise": ("noise", "nA", 1e-9)}

# the model's own impedances, small or large against what the benches hang on the ports
R_IN_OHM = 1.0
R_OUT_OHM = 10.0
R_SENSE_OHM = 500.0

# white part of the input noise read from the density over this band, where it is flat
WHITE_BAND_HZ = (1e6, 10e6)
NOISE_BAND_HZ = (10e3, 470e6)


def tt_values(path):
    """Each figure's values at the four typical points, {figure: {(temp, vdd): value}}, in SI units. Where a row
    has several values at a point (idd, one for each AGC state) the first, the dark state's, is taken."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ValueError(f"{path}: {error}") from error
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise ValueError(f"{path}: no row, where, value and unit columns")
    found = {}
    for name, (row_name, unit, scale) in ROWS.items():
        points = {}
        for row in rows:
            if row["row"] != row_name:
                continue
            match = WHERE.fullmatch(row["where"] or "")
            if not match:
                continue
            point = (float(match.group(1)), float(match.group(2)))
            if point in points:
                continue
            if row["unit"] != unit:
                raise ValueError(f"{path}: {row_name} at {row['where']} is in {row['unit']}, not {unit}")
            try:
                value = float(row["value"])
            except ValueError:
                raise ValueError(f"{path}: {row_name} at {row['where']} is not a number: {row['value']!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: {row_name} at {row['where']} is not finite")
            points[point] = value * scale
        missing = [point for point in POINTS if point not in points]
        if missing:
            raise ValueError(f"{path}: no {row_name} at tt " + ", ".join(f"temp={t:g} vdd={v:g}" for t, v in missing))
        found[name] = {point: points[point] for point in POINTS}
    return found


def bilinear(points):
    """Coefficients (c0, cT, cV, cTV) of c0 + cT dt + cV dv + cTV dt dv, dt and dv from T_REF and VDD_REF, through
    the four points."""
    matrix = np.array([[1, t - T_REF, v - VDD_REF, (t - T_REF) * (v - VDD_REF)] for t, v in POINTS])
    return tuple(float(value) for value in np.linalg.solve(matrix, np.array([points[point] for point in POINTS])))


def quality(peaking_db):
    """Q of the two-pole response whose peak stands peaking_db over its low-frequency level; 1/sqrt(2) for none."""
    if peaking_db <= 0.01:
        return 1 / math.sqrt(2)
    peak = 10 ** (peaking_db / 20)
    return math.sqrt((peak ** 2 + peak * math.sqrt(peak ** 2 - 1)) / 2)


def corner_ratio(q):
    """The -3 dB frequency over the natural frequency of a two-pole response of this Q."""
    middle = 2 - 1 / q ** 2
    return math.sqrt((middle + math.sqrt(middle ** 2 + 4)) / 2)


def noise_parts(frequency, density, total):
    """White and rising (f squared) power densities whose integral over NOISE_BAND_HZ is total squared, the white
    one read from the density over WHITE_BAND_HZ."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    flat = (frequency >= WHITE_BAND_HZ[0]) & (frequency <= WHITE_BAND_HZ[1])
    if not flat.any():
        raise ValueError("the density has no point between "
                         f"{WHITE_BAND_HZ[0]:g} Hz and {WHITE_BAND_HZ[1]:g} Hz")
    low, high = NOISE_BAND_HZ
    white = float(np.median(density[flat] ** 2))
    white = min(white, total ** 2 / (high - low))
    rise = 3 * (total ** 2 - white * (high - low)) / (high ** 3 - low ** 3)
    return white, rise


def segments(x, y, logarithmic):
    """(upper x, a, b) for each piece of y = a + b u between neighbouring points, u = ln(x) or x."""
    u = np.log(x) if logarithmic else np.asarray(x, float)
    pieces = []
    for index in range(len(x) - 1):
        slope = (y[index + 1] - y[index]) / (u[index + 1] - u[index])
        pieces.append((float(x[index + 1]), float(y[index] - slope * u[index]), float(slope)))
    return pieces


def function(name, pieces, logarithmic, below=None, above=None):
    """An analog function of one current, piecewise linear on the pieces; below and above hold it flat outside,
    or the end pieces carry on where they are None."""
    argument = "ln(current)" if logarithmic else "current"
    lines = [f"  analog function real {name};", "    input current;", "    real current;", "    begin"]
    if below is not None:
        lines.append(f"      if (current <= {below[0]:.6e}) {name} = {below[1]:.9e};")
        keyword = "else if"
    else:
        keyword = "if"
    for upper, a, b in pieces[:-1]:
        lines.append(f"      {keyword} (current <= {upper:.6e}) {name} = {a:.9e} + {b:.9e} * {argument};")
        keyword = "else if"
    upper, a, b = pieces[-1]
    if above is not None:
        lines.append(f"      {keyword} (current <= {upper:.6e}) {name} = {a:.9e} + {b:.9e} * {argument};")
        lines.append(f"      else {name} = {above:.9e};")
    else:
        lines.append(f"      else {name} = {a:.9e} + {b:.9e} * {argument};")
    lines += ["    end", "  endfunction", ""]
    return "\n".join(lines)


def parameters(values, work):
    """Every value of the include, by name, and the tables as (name, pieces, logarithmic, below, above)."""
    work = Path(work)
    agc = characterise.read_columns(work / "agc.csv", ("current_a", "zt_ohm"))
    ramp = characterise.read_columns(work / "ramp.csv", ("current_a", "in_v", "out_v", "agc_v"))
    density = characterise.read_columns(work / "density.csv", ("frequency_hz", "density_a"))
    try:
        measured = json.loads((work / "figures.json").read_text())
        onset_ref = float(measured["onset_ua"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{work / 'figures.json'}: no onset_ua ({error})") from None

    found = {"T_REF": T_REF, "VDD_REF": VDD_REF, "R_IN": R_IN_OHM, "R_OUT": R_OUT_OHM, "R_SENSE": R_SENSE_OHM}
    natural = {point: values["bw"][point] / corner_ratio(quality(values["peaking"][point])) for point in POINTS}
    figures = {"ZT": values["zt"], "F0": natural,
               "Q": {point: quality(values["peaking"][point]) for point in POINTS},
               "VIN": values["vin"], "IDD": values["idd"], "ONSET": values["onset"], "NOISE": values["noise"]}
    for name, points in figures.items():
        for suffix, value in zip(("0", "T", "V", "TV"), bilinear(points)):
            found[f"{name}_{suffix}"] = value
    found["ONSET_REF"] = onset_ref
    found["TAU"] = 1 / (2 * math.pi * found["F0_0"])

    white, rise = noise_parts(density["frequency_hz"], density["density_a"], found["NOISE_0"])
    found["NOISE_WHITE"], found["NOISE_RISE"] = white, rise

    # the AGC filter is the block's RAGC and ROFF in parallel onto CAGC
    design = sizing.DESIGN["filter"]
    found["R_AGC"] = design["ragc_ohm"] * design["roff_ohm"] / (design["ragc_ohm"] + design["roff_ohm"])
    found["C_AGC"] = (sizing.MIM_F_PER_UM2 * (design["cap_w"] + sizing.MIM_GROWTH_UM)
                      * (design["cap_l"] + sizing.MIM_GROWTH_UM))
    found["VAGC_0"] = float(ramp["agc_v"][0])
    found["VOUT_OFFSET"] = float(ramp["out_v"][0] - ramp["in_v"][0])

    # the ramp's DC levels on the AGC grid, from the dark up
    currents = np.concatenate(([0.0], agc["current_a"]))
    in_shift = np.interp(currents, ramp["current_a"], ramp["in_v"] - ramp["in_v"][0])
    out_shift = np.interp(currents, ramp["current_a"], ramp["out_v"] - ramp["out_v"][0])
    if agc["current_a"][-1] > ramp["current_a"][-1] * (1 + 1e-9):
        raise ValueError("the AGC curve runs past the ramp")
    ratio = agc["zt_ohm"] / agc["zt_ohm"][0]
    tables = [("compression", segments(agc["current_a"], ratio, True), True,
               (float(agc["current_a"][0]), 1.0), float(ratio[-1])),
              ("in_shift", segments(currents, in_shift, False), False, None, None),
              ("out_shift", segments(currents, out_shift, False), False, None, None)]
    return found, tables


def include(found, tables, source):
    lines = [f"// generated by python3 -m blocks.tia.model from {source}; rerun it, never edit", ""]
    for name, value in found.items():
        lines.append(f"  parameter real {name} = {value:.9e};")
    lines.append("")
    for name, pieces, logarithmic, below, above in tables:
        lines.append(function(name, pieces, logarithmic, below, above))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff/tia", help="the sign-off run's folder")
    parser.add_argument("--work", default="build/characterise/tia", help="the characterisation of the extracted block")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args(argv)
    signoff = Path(args.signoff)
    try:
        report = json.loads((signoff / "report.json").read_text())
        if report.get("verdict") not in ("PASS", "OPEN"):
            raise ValueError(f"the sign-off run's verdict is {report.get('verdict')!r}")
        values = tt_values(signoff / "spec/values.csv")
        found, tables = parameters(values, args.work)
    except (OSError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    source = (f"the sign-off run of {report.get('name', 'tia')} (signoff {report.get('version', '?')}) and "
              "the characterisation of the extracted block at tt, 1.5 V, 27 C")
    Path(args.output).write_text(include(found, tables, source) + "\n")
    print(f"model: {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
