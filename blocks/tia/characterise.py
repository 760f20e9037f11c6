"""The TIA's curves on one netlist, for its model and datasheet: transimpedance against frequency at each corner, and at
tt, 1.5 V, 27 C the input noise density, the AGC curve to 1 mA, the DC levels, the 1 mA eye and the figures that the
model is compared on."""

import argparse
import json
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from tarps import agcbench, kit, pwdbench, tempco, tiabench

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/tia.limits.toml"
NOMINAL = {"process": "tt", "res": "typ", "cap": "typ", "vdd": 1.5, "temp": 27}

# 8 a decade from 1 uA to 1 mA, the onset bench's grid carried on to the top of the ramp
AGC_CURRENTS_A = tuple(float(f"{value:.4g}") for value in np.logspace(-6, -3, 25))
CURVE_START_HZ, CURVE_STOP_HZ, CURVE_POINTS = 1e6, 10e9, 20
NOISE_START_HZ, NOISE_STOP_HZ, NOISE_POINTS = 10e3, 470e6, 20


def corners(path=LIMITS):
    """The specification's corners, each at its own supply and temperature."""
    try:
        found = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    if not found:
        raise ValueError(f"{path}: no corners")
    return [{key: corner[key] for key in ("name", "process", "res", "cap", "vdd", "temp")} for corner in found]


def write_columns(path, names, columns):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = zip(*columns)
    path.write_text(",".join(names) + "\n" + "".join(",".join(f"{value:.6e}" for value in row) + "\n" for row in rows))


def read_columns(path, names):
    """The columns of a file that write_columns made, by name; a wrong header or a bad number fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    if not lines or lines[0].split(",") != list(names):
        raise ValueError(f"{path}: header is not {','.join(names)}")
    try:
        table = np.array([[float(value) for value in line.split(",")] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 2:
        raise ValueError(f"{path}: fewer than two whole rows")
    if not np.isfinite(table).all():
        raise ValueError(f"{path}: NaN or infinite values")
    return {name: table[:, index] for index, name in enumerate(names)}


def written(header, circuit, analysis, vector, folder):
    """The vector that analysis leaves, against its frequency, from ngspice's wrdata file."""
    deck = [header, circuit, ".control", "set num_threads=1", *analysis, "set wr_singlescale", "set wr_vecnames",
            f"wrdata curve.txt {vector}", ".endc", ".end"]
    kit.ngspice("\n".join(deck) + "\n", folder)
    data = agcbench.read(Path(folder) / "curve.txt", ["frequency", vector])
    return data[:, 0], data[:, 1]


def curve(cell_text, corner, folder):
    """|v(out)| in ohm for a 1 A input from CURVE_START_HZ to CURVE_STOP_HZ, no light."""
    header = kit.header(corner["process"], corner["res"], corner["cap"], corner["vdd"], corner["temp"])
    analysis = [f"ac dec {CURVE_POINTS} {CURVE_START_HZ:g} {CURVE_STOP_HZ:g}", "let zt = mag(v(out))"]
    return written(header, agcbench.circuit(cell_text, corner["vdd"]), analysis, "zt", folder)


def bodies_noisy(cell_text, model):
    """The netlist with its res_xhigh_po bodies given their noise, as the sign-off noise bench has them; a model's
    netlist as it stands."""
    if model:
        return cell_text
    text, count = tempco.noisy(cell_text, NOMINAL["res"])
    if not count:
        raise ValueError("no res_xhigh_po in the netlist to give noise")
    return text


def noise_density(cell_text, folder, model=False):
    """Input-referred current noise density in A/sqrt(Hz) at tt."""
    circuit = agcbench.circuit(bodies_noisy(cell_text, model), NOMINAL["vdd"])
    analysis = [f"noise v(out) Iin dec {NOISE_POINTS} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}", "setplot noise1"]
    return written(kit.header(**NOMINAL), circuit, analysis, "inoise_spectrum", folder)


def figures(cell_text, folder, model=False):
    """zt, bw, peaking and vin from the ac deck and noise_na from the noise deck, as signoff runs them, at tt."""
    header = kit.header(**NOMINAL)
    found = tiabench.ac(cell_text, header, NOMINAL["vdd"], Path(folder) / "ac")
    text = bodies_noisy(cell_text, model)
    found.update(tiabench.deck("noise", ("noise_na",), text, header, NOMINAL["vdd"], Path(folder) / "noise"))
    return found


def large_signal(cell_text, folder):
    """At tt: the ramp's DC levels, zt at 10 MHz from 1 uA to 1 mA with the onset, and the 1 mA eye."""
    folder = Path(folder)
    header = kit.header(**NOMINAL)
    ramp = agcbench.sweep(cell_text, header, NOMINAL["vdd"], folder / "sweep")
    currents, zt = agcbench.small_signal(cell_text, header, NOMINAL["vdd"], folder / "zt", ramp, AGC_CURRENTS_A)
    eye = pwdbench.bench(cell_text, header, NOMINAL["vdd"], folder / "eye", ramp=ramp)
    return {"ramp": ramp, "currents": currents, "zt": zt, "onset_ua": agcbench.onset(currents, zt),
            "pwd_pct": eye.pwd_pct, "eye": folder / "eye" / "tran" / "pwd.txt"}


def run(netlist, folder, jobs=4, model=None):
    """Every curve on netlist into folder; model, when given, is an OSDI file the netlist loads."""
    folder = Path(folder)
    cell_text = Path(netlist).read_text()
    if model is not None:
        cell_text = f".control\npre_osdi {Path(model).resolve()}\n.endc\n" + cell_text
    listed = corners()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        slow = pool.submit(large_signal, cell_text, folder / "agc")
        density = pool.submit(noise_density, cell_text, folder / "density", model is not None)
        nominal = pool.submit(figures, cell_text, folder / "figures", model is not None)
        curves = [pool.submit(curve, cell_text, corner, folder / "curves" / corner["name"]) for corner in listed]
        large = slow.result()
        found = nominal.result()
        frequency, density = density.result()
        curves = [job.result() for job in curves]

    write_columns(folder / "density.csv", ("frequency_hz", "density_a"), (frequency, density))
    for corner, (frequency, zt) in zip(listed, curves):
        write_columns(folder / f"zt_{corner['name']}.csv", ("frequency_hz", "zt_ohm"), (frequency, zt))
    write_columns(folder / "agc.csv", ("current_a", "zt_ohm"), (large["currents"], large["zt"]))
    currents, nodes = large["ramp"]
    write_columns(folder / "ramp.csv", ("current_a", "in_v", "out_v", "agc_v"),
                  (currents, nodes["in"], nodes["out"], nodes["agc"]))
    found.update(onset_ua=large["onset_ua"], pwd_pct=large["pwd_pct"])
    (folder / "figures.json").write_text(json.dumps(found, indent=1, sort_keys=True) + "\n")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="the block's netlist, such as build/extracted/tarps_tia.spice")
    parser.add_argument("--work", required=True, help="folder for the runs and the curves")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time")
    parser.add_argument("--model", help="an OSDI file for a netlist that places the Verilog-A model")
    args = parser.parse_args(argv)
    try:
        found = run(args.netlist, args.work, args.jobs, args.model)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in sorted(found.items()):
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
