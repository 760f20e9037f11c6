"""The post-amplifier's benches (ac, noise, acquire) on a copy of its netlist with the res_xhigh_po temperature
coefficient restored, and for noise the body noise as well; run by signoff as command-form benches and by the
sizing code.

Every run starts from an operating point found from the nodes at the end of a power-up transient, because a plain
operating point on this netlist lands on false solutions of the res_xhigh_po voltage coefficient (nodes above
vdd, amperes from the supply). A run whose operating point still leaves the supply range fails.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from tarps import kit, tempco, tiabench

from . import readers

CELL = "tarps_postamp"
SOURCE_OHM = 150
LOAD_OHM = 50
LOAD_F = 1e-12
REFERENCE_HZ = 10e6
NOISE_FROM_HZ = 1e6
NOISE_TO_HZ = 470e6
POWER_UP_S = 1e-6
PRESET_S = 3e-6
RANGE_MARGIN_V = 0.1
ACQUIRE_VCM = 0.6
ACQUIRE_STEP_V = 0.2
ACQUIRE_EDGE_S = 1e-6
ACQUIRE_AT_S = 10e-6
ACQUIRE_STOP_S = 150e-6
ACQUIRE_STEP_MAX_S = 20e-9
LEVEL_NET = "x1.ref"


def surroundings(vdd, source):
    """The bench around the block: the driven input through 150 ohm, 50 ohm and 1 pF on each output."""
    return (f"X1 in outp outn vdd vdd vss {CELL}\n"
            f"Vdd vdd 0 {vdd}\nVss vss 0 0\n{source}\n"
            f"Rs src in {SOURCE_OHM}\n"
            f"RLP outp vdd {LOAD_OHM}\nRLN outn vdd {LOAD_OHM}\n"
            f"CLP outp 0 {LOAD_F}\nCLN outn 0 {LOAD_F}\n")


def restored(text, temp, res):
    """The netlist with the kit's res_xhigh_po body coefficient put back; refused without any such resistor."""
    text, count = tempco.rescale(text, temp, res)
    if not count:
        raise RuntimeError("no res_xhigh_po in the netlist to rescale")
    return text


VECTOR = re.compile(r"^v\((.+)\)$|^([A-Za-z_][\w.]*)$")


def final_nodes(table, vdd):
    """Node voltages in the last row of wrdata's table with vector names; refused when a node lies outside the
    supply range by more than RANGE_MARGIN_V or the table is garbled."""
    lines = [line for line in table.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError("the power-up table has no rows")
    names = lines[0].split()
    try:
        last = [float(word) for word in lines[-1].split()]
    except ValueError as error:
        raise ValueError(f"the power-up table's last row is not numbers: {error}") from None
    if len(last) != len(names):
        raise ValueError(f"the power-up table's last row has {len(last)} values for {len(names)} names")
    out = {}
    for name, value in zip(names, last):
        match = VECTOR.match(name)
        if name == "time" or "#" in name or not match:
            continue
        node = match.group(1) or match.group(2)
        if node in ("vdd", "vss", "src", "0"):
            continue
        if not np.isfinite(value) or not -RANGE_MARGIN_V <= value <= vdd + RANGE_MARGIN_V:
            raise ValueError(f"{node} ends the power-up at {value:g} V, outside 0 V to {vdd:g} V")
        out[node] = value
    if not out:
        raise ValueError("the power-up table names no node")
    return out


def preset(text, header, vdd, vcm, folder):
    """Every node at the end of a power-up transient: vdd ramps in POWER_UP_S, `in` sits at vcm and the level
    node starts there."""
    deck = (f"* post-amplifier power-up\n{header}{text}\n"
            + surroundings(vdd, f"Vin src 0 {vcm}").replace(f"Vdd vdd 0 {vdd}", f"Vdd vdd 0 pwl(0 0 {POWER_UP_S} {vdd})")
            + f".ic v({LEVEL_NET})={vcm}\n"
            ".control\nset wr_vecnames\nset wr_singlescale\n"
            f"tran 2n {PRESET_S} uic\nwrdata power_up.txt all\n.endc\n.end\n")
    kit.ngspice(deck, folder)
    return final_nodes((Path(folder) / "power_up.txt").read_text(), vdd)


def nodesets(nodes):
    return "".join(f".nodeset v({node})={value:.6f}\n" for node, value in nodes.items())


OP = re.compile(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def operating_point(output, vdd):
    """The values ngspice printed after op, every node's voltage among them (``print all`` gives bare node names,
    ``print v(x)`` gives v(x)); refused when any node lies outside the supply range."""
    values = {name.lower(): float(value) for name, value in OP.findall(output)}
    nodes = {name: value for name, value in values.items()
             if name.startswith("v(") or not any(mark in name for mark in "()#@[")}
    if not nodes:
        raise ValueError("the run printed no operating point")
    for name, value in nodes.items():
        if not -RANGE_MARGIN_V <= value <= vdd + RANGE_MARGIN_V:
            raise ValueError(f"the operating point puts {name} at {value:g} V, outside 0 V to {vdd:g} V")
    return values


PRINTED = "v(outp) v(outn) v(in) v(x1.ref) v(x1.nb) i(vdd)"
# every node of the operating point, each judged against the supply range
EVERY_NODE = "print all\n"


def operating(text, header, vdd, vcm, folder, probes=()):
    """The operating point at vcm, with the values of probes."""
    folder = Path(folder)
    nodes = preset(text, header, vdd, vcm, folder / "preset")
    deck = (f"* post-amplifier operating point\n{header}{text}\n" + surroundings(vdd, f"Vin src 0 dc {vcm}")
            + nodesets(nodes) + f".control\nop\n{EVERY_NODE}print {' '.join((PRINTED,) + tuple(probes))}\n.endc\n.end\n")
    return operating_point(kit.ngspice(deck, folder), vdd)


def gain_bw(frequency, gain, reference_hz=REFERENCE_HZ):
    """Gain in dB at reference_hz and the first frequency above it where the gain has fallen 3 dB below that, in MHz,
    both interpolated in log f."""
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, float)
    if len(frequency) < 3 or len(gain) != len(frequency) or np.any(np.diff(frequency) <= 0) or np.any(gain <= 0):
        raise ValueError("the ac table is garbled")
    if not frequency[0] < reference_hz < frequency[-1]:
        raise ValueError(f"{reference_hz:g} Hz is outside the sweep")
    level = 20 * np.log10(gain)
    scale = np.log10(frequency)
    middle = np.interp(np.log10(reference_hz), scale, level)
    above = np.flatnonzero((frequency > reference_hz) & (level < middle - 3))
    if not len(above):
        raise ValueError("the gain never falls 3 dB below its 10 MHz value within the sweep")
    after = above[0]
    before = after - 1
    step = (middle - 3 - level[before]) / (level[after] - level[before])
    return middle, 10 ** (scale[before] + step * (scale[after] - scale[before])) / 1e6


def ac(text, header, vdd, vcm, folder, probes=()):
    """gain_db, bw_mhz and flow_khz at vcm, with the operating point's supply current (idd_ma) and the values of
    probes (ngspice's names, such as @m.x1.xchain.xm2a.msky130_fd_pr__nfet_01v8_lvt[gm]) under op."""
    folder = Path(folder)
    nodes = preset(text, header, vdd, vcm, folder / "preset")
    deck = (f"* post-amplifier ac\n{header}{text}\n" + surroundings(vdd, f"Vin src 0 dc {vcm} ac 1")
            + nodesets(nodes)
            + f".control\nop\n{EVERY_NODE}print {' '.join((PRINTED,) + tuple(probes))}\nac dec 20 1k 10g\nwrdata ac.txt mag(v(outp)-v(outn))\n.endc\n.end\n")
    output = kit.ngspice(deck, folder)
    op = operating_point(output, vdd)
    data = np.loadtxt(folder / "ac.txt", ndmin=2)
    if data.shape[1] < 2:
        raise ValueError("the ac table has fewer than two columns")
    gain_db, bw_mhz = gain_bw(data[:, 0], data[:, 1])
    flow = readers.flow_khz(data[:, 0], data[:, 1])
    return {"gain_db": gain_db, "bw_mhz": bw_mhz, "flow_khz": flow, "idd_ma": -op["i(vdd)"] * 1e3, "op": op}


def noise(text, header, vdd, res, vcm, folder):
    """noise_uv: input-referred noise from NOISE_FROM_HZ to NOISE_TO_HZ, the 150 ohm source's own included, on a
    copy with the res_xhigh_po body noise put back."""
    folder = Path(folder)
    nodes = preset(text, header, vdd, vcm, folder / "preset")
    noisy, count = tempco.noisy(text, res)
    if not count:
        raise RuntimeError("no res_xhigh_po in the netlist to give noise")
    deck = (f"* post-amplifier noise\n{header}{noisy}\n" + surroundings(vdd, f"Vin src 0 dc {vcm} ac 1")
            + nodesets(nodes)
            + f".control\nop\n{EVERY_NODE}print {PRINTED}\nnoise v(outp,outn) Vin dec 50 {NOISE_FROM_HZ:g} {NOISE_TO_HZ:g}\n"
              "setplot noise2\nprint inoise_total onoise_total\n.endc\n.end\n")
    output = kit.ngspice(deck, folder)
    operating_point(output.split("inoise_total")[0], vdd)
    found = re.search(r"^inoise_total\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)
    if not found:
        raise ValueError("the noise run printed no inoise_total")
    value = float(found.group(1))
    if not value > 0:
        raise ValueError(f"inoise_total {value:g} V is not above zero")
    return {"noise_uv": value * 1e6}


def acquire(text, header, vdd, folder, vcm=ACQUIRE_VCM):
    """acquire_us after `in` steps ACQUIRE_STEP_V in ACQUIRE_EDGE_S from vcm, and the limited swing seen."""
    folder = Path(folder)
    nodes = preset(text, header, vdd, vcm, folder / "preset")
    top = vcm + ACQUIRE_STEP_V
    source = f"Vin src 0 pwl(0 {vcm} {ACQUIRE_AT_S} {vcm} {ACQUIRE_AT_S + ACQUIRE_EDGE_S} {top})"
    deck = (f"* post-amplifier acquisition\n{header}{text}\n" + surroundings(vdd, source) + nodesets(nodes)
            + f".control\nset wr_singlescale\nop\n{EVERY_NODE}print {PRINTED}\n"
              f"tran 5n {ACQUIRE_STOP_S} 0 {ACQUIRE_STEP_MAX_S}\nwrdata acquire.txt v(outp)-v(outn)\n.endc\n.end\n")
    operating_point(kit.ngspice(deck, folder).split("Initial Transient Solution")[0], vdd)
    data = np.loadtxt(folder / "acquire.txt", ndmin=2)
    if data.shape[1] < 2:
        raise ValueError("the acquire table has fewer than two columns")
    time, differential = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        keep = np.concatenate(([True], np.diff(time) > 0))
        time, differential = time[keep], differential[keep]
    value = readers.acquire_us(time, differential, ACQUIRE_AT_S)
    return {"acquire_us": value, "swing_mv": np.abs(differential[time > ACQUIRE_AT_S]).max() * 1e3}


def environment():
    """The run's corner from signoff's variables, as the TIA's command benches read them, and vcm where it is set."""
    run = tiabench.environment()
    if os.environ.get("SIGNOFF_VCM"):
        run["vcm"] = float(os.environ["SIGNOFF_VCM"])
    return run


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("ac", "noise", "acquire"):
        print("usage: python3 -m blocks.postamp.bench ac|noise|acquire", file=sys.stderr)
        return 2
    run = environment()
    text = restored(run["netlist"], run["temp"], run["res"])
    (run["folder"] / "restored.spice").write_text(text)
    if argv[0] != "acquire" and "vcm" not in run:
        raise RuntimeError("not set: SIGNOFF_VCM")
    if argv[0] == "ac":
        found = ac(text, run["header"], run["vdd"], run["vcm"], run["folder"] / "ac")
        names = ("gain_db", "bw_mhz", "flow_khz")
    elif argv[0] == "noise":
        found = noise(text, run["header"], run["vdd"], run["res"], run["vcm"], run["folder"] / "noise")
        names = ("noise_uv",)
    else:
        found = acquire(text, run["header"], run["vdd"], run["folder"] / "acquire")
        names = ("acquire_us",)
    for name in names:
        print(f"{name} = {found[name]:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
