"""TIA sizing: blocks/tia/params.toml from the specification and our choices, and its checks on the kit's models."""

import argparse
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import agcbench, kit, netlist, nets, pairs, probe, tempco
from .probe import expose

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/tia.limits.toml"
PARAMS = ROOT / "blocks/tia/params.toml"

BOLTZMANN = 1.380649e-23
DIODE_F = 0.6e-12
LOAD_F = 100e-15
RESPONSIVITY = 0.9
NOISE_BAND_HZ = 470e6
GAMMA = 1.0                     # channel noise factor of a short-channel MOSFET (thesis chapter 3)
STATES_A = (0, 3e-6, 10e-6, 20e-6, 30e-6, 50e-6, 100e-6, 300e-6, 1e-3)

# loop-gain window (architecture, loop gain and stability)
T0_STRONGEST_MAX = 25
T0_WEAKEST_MIN = 8
T0_STATE_MIN = 2
PM_HIGH_MIN = 45
RF_MARGIN = 1.15

# AGC (architecture, automatic transimpedance control)
IDLE_MARGIN_MV = (60, 140)
GATE_TRAVEL_MIN_MV = 250
AGC_PM_MIN = 45
AGC_HIGH_A = 0.5e-3
AGC_LOOP_SWEEP = "dec 20 1e3 1e9"

# our choices; the sizing code turns them into lengths and checks them
DESIGN = {
    "stage1": {"w_finger": 4.0, "fingers": 20, "l": 0.15, "load_ohm": 840, "source_ohm": 133, "sources": 2},
    "stage2": {"w_finger": 4.0, "fingers": 10, "l": 0.15, "load_ohm": 1042, "source_ohm": 285},
    "stage3": {"w_finger": 4.0, "fingers": 6, "l": 0.15, "load_ohm": 1547, "source_ohm": 335},
    "follower": {"w_finger": 5.0, "fingers": 32, "l": 0.5},
    "sink": {"w_finger": 4.0, "fingers": 4, "l": 0.5},
    "bias": {"w_finger": 4.0, "fingers": 1, "l": 0.5, "load_ohm": 3260},
    "agc1": {"w_finger": 5.0, "fingers": 8, "l": 0.5},
    "agc2": {"w_finger": 2.0, "fingers": 1, "l": 0.5},
    "agc3": {"w_finger": 4.0, "fingers": 2, "l": 0.5},
    "gate": {"rbp_ohm": 100e3, "cbp_w": 10.0, "cbp_l": 10.0},
    "strap": {"w": 2.0, "l": 2.0},
    # AGC: averaging with the set-point divider, resistor reference, error amplifier, native replica
    # the long resistors are drawn as segments in series, short enough to lie under the 44.7 um capacitors
    "filter": {"ragc_ohm": 588e3, "ragc_segments": 3, "roff_ohm": 3333e3, "roff_segments": 14,
               "ragi_ohm": 500e3, "ragi_segments": 2, "cap_w": 44.7, "cap_l": 44.7},
    "reference": {"w_finger": 1.0, "fingers": 1, "l": 2.0, "load_ohm": 450e3, "load_segments": 2},
    "tail": {"w_finger": 1.0, "fingers": 2, "l": 2.0},
    "bleed": {"w_finger": 1.0, "fingers": 1, "l": 8.0},
    # common-centroid pair, with its generator's dummies on each gate
    "pair": {"w_finger": 1.0, "fingers": 4, "l": 0.5, "dummies": pairs.DUMMIES["common_centroid"]},
    "mirror": {"w_finger": 1.0, "fingers": 1, "l": 1.0},
    "mirror_out": {"w_finger": 1.0, "fingers": 2, "l": 1.0},
    "transconductor": {"w_finger": 1.0, "fingers": 1, "l": 4.0, "source_ohm": 100e3},
    "replica": {"w_finger": 5.0, "fingers": 4, "l": 0.5},
    # input capacitor switched in with MAGC1's gate, so the input pole stays dominant as Rf is shunted
    "compensation": {"w_finger": 6.0, "fingers": 56, "l": 0.5, "cap_w": 45.0, "cap_l": 45.0},
}

LOAD_WIDTH = 5.73
SMALL_WIDTH = 0.69
GATE_WIDTH = 0.35
WIDTH_TRIM_UM = 0.056


ROWS = ("zt", "bw", "noise", "idd", "sensitivity", "onset")


def limits(path=LIMITS, needed=ROWS):
    """The corners and the rows we size against (needed), from a locked limits file."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    rows = {row["name"]: row for row in table.get("spec", [])}
    for name in needed:
        if name not in rows:
            raise ValueError(f"{path}: no spec row {name}")
    corners = {corner["name"]: corner for corner in table.get("corner", [])}
    if "tt" not in corners:
        raise ValueError(f"{path}: no tt corner")
    return rows, corners


def points(corners):
    """Every corner at the row's supply and temperature extremes, tt at its own point."""
    out = []
    for name, corner in corners.items():
        if name == "tt":
            out.append((name, corner["process"], corner["res"], corner["vdd"], corner["temp"]))
            continue
        for vdd in (1.35, 1.65):
            for temp in (0, 85):
                out.append((name, corner["process"], corner["res"], vdd, temp))
    return out


# resistors

def resistance(width, length, res="typ"):
    """res_xhigh_po resistance at 25 C by the kit's formula: two heads and the body."""
    body = tempco.read(res)
    return 2 * tempco.head_ohms(width, res) + body.sheet * (length - body.trim) / (width - WIDTH_TRIM_UM)


def length(ohms, width):
    """Body length (um, on the 5 nm grid) that gives ohms at the typical corner."""
    body = tempco.read("typ")
    value = body.trim + (ohms - 2 * tempco.head_ohms(width)) * (width - WIDTH_TRIM_UM) / body.sheet
    if value < 0.5:
        raise ValueError(f"{ohms:g} ohm needs a {value:.3f} um body at {width} um, under the 0.5 um minimum")
    return round(round(value / 0.005) * 0.005, 3)


def segmented(choice, name, width=GATE_WIDTH):
    """Body length of one segment and the count, for a resistor drawn as segments in series.

    Every segment has its own two heads, so each is sized for the ohms divided by the count.
    """
    segments = choice[f"{name}_segments"]
    return {f"{name}_l": length(choice[f"{name}_ohm"] / segments, width), f"{name}_segments": segments}


def rf_needed(zt_min, weakest_t0=T0_WEAKEST_MIN):
    """Typical Rf for zt_min at low resistors and 85 C with the kit's coefficient, at the weakest loop."""
    low = tempco.read("low")
    typical = tempco.read("typ")
    factor = low.sheet / typical.sheet * low.factor(85)
    return zt_min / (factor * weakest_t0 / (1 + weakest_t0))


def design(zt_min):
    """The parameter file's sections: sizes as numbers, lengths from ohms."""
    params = {}
    for name in ("stage1", "stage2", "stage3"):
        choice = DESIGN[name]
        params[name] = {key: choice[key] for key in ("w_finger", "fingers", "l")}
        params[name]["load_l"] = length(choice["load_ohm"], LOAD_WIDTH)
        params[name]["source_l"] = length(choice["source_ohm"] * choice.get("sources", 1), LOAD_WIDTH)
    for name in ("follower", "sink", "agc1", "agc2", "agc3"):
        params[name] = dict(DESIGN[name])
    params["bias"] = {key: DESIGN["bias"][key] for key in ("w_finger", "fingers", "l")}
    params["bias"]["load_l"] = length(DESIGN["bias"]["load_ohm"], SMALL_WIDTH)
    rf = RF_MARGIN * rf_needed(zt_min)
    params["feedback"] = {"ohm": round(rf), "l": length(rf, SMALL_WIDTH)}
    gate = DESIGN["gate"]
    rbp = length(gate["rbp_ohm"], GATE_WIDTH)
    params["gate"] = {"rbp_l": rbp, "rbp2_l": rbp, "rbp3_l": rbp, "cbp_w": gate["cbp_w"], "cbp_l": gate["cbp_l"]}
    params["strap"] = dict(DESIGN["strap"])
    for name in ("tail", "bleed", "pair", "mirror", "mirror_out", "replica", "compensation"):
        params[name] = dict(DESIGN[name])
    for name in ("reference", "transconductor"):
        params[name] = {key: DESIGN[name][key] for key in ("w_finger", "fingers", "l")}
    params["reference"].update(segmented(DESIGN["reference"], "load"))
    params["transconductor"]["source_l"] = length(DESIGN["transconductor"]["source_ohm"], GATE_WIDTH)
    choice = DESIGN["filter"]
    params["filter"] = {}
    for name in ("ragc", "roff", "ragi"):
        params["filter"].update(segmented(choice, name))
    params["filter"].update(cap_w=choice["cap_w"], cap_l=choice["cap_l"])
    return params


def write(params, figures, path=PARAMS):
    lines = ["# TIA sizes and figures, written by tarps.sizing (python3 -m tarps.sizing); edit DESIGN there", ""]
    for name, section in list(params.items()) + [("figures", figures)]:
        lines.append(f"[{name}]")
        for key, value in section.items():
            if isinstance(value, str):
                lines.append(f'{key} = "{value}"')
            elif isinstance(value, float):
                lines.append(f"{key} = {value:.6g}")
            else:
                lines.append(f"{key} = {value}")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def schematic(params):
    """The tarps_tia netlist with params put in, as LVS and the benches see it."""
    return netlist.schematic("tia", params)


# ngspice runs

NODES = ("in", "out") + tuple(nets.hierarchical(name) for name in ("n1", "n2", "n3", "fsrc"))
GATE = nets.hierarchical("g1")
PRINTED = NODES + (GATE,)
# the signal path's devices, under the instance of its sheet
DEVICES = {key: f"{nets.SIGNAL}.{name}" for key, name in (
    ("m1", "xm1"), ("m2", "xm2"), ("m3", "xm3"), ("mf", "xmf"), ("ms", "xms"),
    ("a1", "xma1"), ("a2", "xma2"), ("a3", "xma3"), ("cx", "xmcx"))}
MODEL = {"m1": "nfet_01v8_lvt", "m2": "nfet_01v8_lvt", "m3": "nfet_01v8_lvt", "ms": "nfet_01v8_lvt",
         "mf": "nfet_03v3_nvt", "a1": "nfet_03v3_nvt", "a2": "nfet_03v3_nvt", "a3": "nfet_03v3_nvt",
         "cx": "nfet_03v3_nvt"}
# cap_mim_m3_1 at the typical corner: 2 fF/um2 over the drawn size grown by 0.15 um
MIM_F_PER_UM2 = 2e-15
MIM_GROWTH_UM = 0.15
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "capbd", "capbs", "vth")


def bench(cell_text, vdd, current=0.0, agc=0.0, nodeset=None):
    """The TIA in its bench: photodiode current out of in, 0.6 pF, 100 fF load, agc held."""
    if nodeset is None:
        nodeset = dict(zip(NODES, (0.75, 0.75, 0.8, 0.8, 0.75, 0.75)))
    lines = [cell_text,
             f"Vdd vdd 0 {vdd}", f"Vagc agc 0 {agc}", f"Iin in 0 dc {current}",
             f"Cpd in 0 {DIODE_F}", f"Cload out 0 {LOAD_F}",
             "X1 in out agc vdd 0 tarps_tia",
             ".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in nodeset.items())]
    return "\n".join(lines) + "\n"


def _values(output, names):
    return agcbench.printed(output, names, "sizing run")


AGC_NODES = tuple(nets.hierarchical(name) for name in ("ina", "e", "sr"))


def _sweep(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"{path}: {error}") from error
    if data.shape[1] != count + 1 or len(data) < 3 or not np.isfinite(data).all():
        raise RuntimeError(f"{path}: not a readable sweep")
    return data


def agc_states(cell_text, header, vdd, currents, folder):
    """The AGC's settled filter voltage and the node voltages for each DC input, from a slow ramp."""
    result = agcbench.sweep(cell_text, header, vdd, Path(folder) / "ramp")
    return settled_states(result, currents, every=True), result


def settled_states(result, currents, every=False):
    """The states at currents on a ramp; with every, the nodeset holds every circuit node of the ramp.

    The signal-path nodes alone let some ops at fast and slow corners jump to another solution, with in
    a volt or more off the ramp, and a full nodeset keeps them on it.
    """
    states = []
    for current in currents:
        settled = agcbench.guess(result, current)
        missing = [node for node in NODES + AGC_NODES + ("agc",) if node not in settled]
        if missing:
            raise RuntimeError(f"the ramp has no {', '.join(missing)}")
        if every:
            names = [name for name in settled if "#" not in name and name not in ("vdd", "agc")]
        else:
            names = NODES + AGC_NODES
        states.append({"current": current, "agc": settled["agc"],
                       "nodeset": {node: settled[node] for node in names}})
    return states


def off_ramp(found, settled):
    """Whether in or out of an op lies further than the agc bench allows from the ramp."""
    return max(abs(found[node] - settled[node]) for node in ("in", "out")) > agcbench.JUMP_V


def operating_points(cell_text, header, vdd, states, folder):
    """Device small-signal values and node voltages in each state."""
    prints = []
    for key, name in DEVICES.items():
        prints += [f"@m.x1.{name}.msky130_fd_pr__{MODEL[key]}[{quantity}]" for quantity in QUANTITIES]
    results = []
    for index, state in enumerate(states):
        deck = [header, bench(cell_text, vdd, state["current"], state["agc"], state["nodeset"]),
                ".control", "set num_threads=1", "op",
                "print " + " ".join(f"v({node})" for node in PRINTED) + " i(Vdd)"]
        deck += [f"print {name}" for name in prints]
        deck += [".endc", ".end"]
        output = kit.ngspice("\n".join(deck) + "\n", Path(folder) / f"op{index}")
        values = _values(output, [f"v({node})" for node in PRINTED] + ["i(vdd)"] + prints)
        devices = {key: {quantity: values[f"@m.x1.{name}.msky130_fd_pr__{MODEL[key]}[{quantity}]"]
                         for quantity in QUANTITIES} for key, name in DEVICES.items()}
        results.append({"nodes": {node: values[f"v({node})"] for node in PRINTED},
                        "idd": -values["i(vdd)"], "devices": devices, **state})
    return results


# the hand model: the small-signal circuit from the operating point

def resistors(params, res, temp=None):
    """Every resistor of the signal path at a res corner; with temp, the kit's coefficient restored."""
    scale = tempco.read(res).factor(temp) if temp is not None else 1.0

    def ohms(width, body):
        total = resistance(width, body, res)
        head = resistance(width, tempco.read(res).trim, res)
        return head + (total - head) * scale

    return {"r1": ohms(LOAD_WIDTH, params["stage1"]["load_l"]),
            "rs1": ohms(LOAD_WIDTH, params["stage1"]["source_l"]) / DESIGN["stage1"].get("sources", 1),
            "r2": ohms(LOAD_WIDTH, params["stage2"]["load_l"]),
            "rs2": ohms(LOAD_WIDTH, params["stage2"]["source_l"]),
            "r3": ohms(LOAD_WIDTH, params["stage3"]["load_l"]),
            "rs3": ohms(LOAD_WIDTH, params["stage3"]["source_l"]),
            "rf": ohms(SMALL_WIDTH, params["feedback"]["l"])}


def _caps(device):
    gate_source = abs(device["cgs"])
    return gate_source, max(device["cgg"] - gate_source, 0.0), device["capbd"], device["capbs"]


def network(op, ohms):
    """Node list and stamp functions for the linear circuit at one operating point."""
    names = ["in", "n1", "s1", "n2", "s2", "n3", "s3", "out", "gate", "xc"]
    index = {name: k for k, name in enumerate(names)}
    size = len(names)
    conductance = np.zeros((size, size))
    capacitance = np.zeros((size, size))

    def branch(matrix, a, b, value):
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x in index and y in index:
                matrix[index[x], index[y]] += sign * value

    def device(key, drain, gate, source):
        values = op["devices"][key]
        for row, sign in ((drain, 1), (source, -1)):
            if row not in index:
                continue
            for column, value in ((gate, values["gm"]), (drain, values["gds"]),
                                  (source, -values["gm"] - values["gmbs"] - values["gds"])):
                if column in index:
                    conductance[index[row], index[column]] += sign * value
        gate_source, gate_drain, drain_bulk, source_bulk = _caps(values)
        branch(capacitance, gate, source, gate_source)
        branch(capacitance, gate, drain, gate_drain)
        branch(capacitance, drain, "ground", drain_bulk)
        branch(capacitance, source, "ground", source_bulk)

    for key, drain, gate, source in (("m1", "n1", "in", "s1"), ("m2", "n2", "n1", "s2"),
                                     ("m3", "n3", "n2", "s3"), ("ms", "out", "ground", "ground"),
                                     ("a1", "out", "ground", "in"), ("a2", "n2", "ground", "n1"),
                                     ("a3", "n1", "ground", "in"), ("cx", "xc", "ground", "in")):
        device(key, drain, gate, source)
    compensation = DESIGN["compensation"]
    branch(capacitance, "xc", "ground", MIM_F_PER_UM2 * (compensation["cap_w"] + MIM_GROWTH_UM)
           * (compensation["cap_l"] + MIM_GROWTH_UM))
    for a, b, key in (("n1", "ground", "r1"), ("s1", "ground", "rs1"), ("n2", "ground", "r2"),
                      ("s2", "ground", "rs2"), ("n3", "ground", "r3"), ("s3", "ground", "rs3"),
                      ("out", "in", "rf")):
        branch(conductance, a, b, 1 / ohms[key])
    branch(capacitance, "in", "ground", DIODE_F)
    branch(capacitance, "out", "ground", LOAD_F)
    return names, index, conductance, capacitance


def loop(op, ohms, frequencies):
    """Loop gain broken at the follower gate: 1 V on the gate, T = -v(n3)."""
    names, index, conductance, capacitance = network(op, ohms)
    follower = op["devices"]["mf"]
    matrix_g, matrix_c = conductance.copy(), capacitance.copy()
    gate_source, gate_drain, _, source_bulk = _caps(follower)
    out, gate, third = index["out"], index["gate"], index["n3"]
    matrix_g[out, gate] += follower["gm"]
    matrix_g[out, out] -= follower["gm"] + follower["gmbs"] + follower["gds"]
    matrix_c[out, out] += source_bulk
    matrix_c[third, third] += gate_drain + gate_source * 0.2
    result = []
    for frequency in frequencies:
        system = matrix_g + 2j * math.pi * frequency * matrix_c
        system[gate, :] = 0
        system[gate, gate] = 1
        rhs = np.zeros(len(names), complex)
        rhs[gate] = 1
        result.append(-np.linalg.solve(system, rhs)[third])
    return np.array(result)


def transimpedance(op, ohms, frequencies):
    """Closed-loop v(out)/i(in) with the follower gate on n3."""
    names, index, conductance, capacitance = network(op, ohms)
    follower = op["devices"]["mf"]
    gate_source, gate_drain, _, source_bulk = _caps(follower)
    out, gate, third = index["out"], index["gate"], index["n3"]
    conductance[gate, :] = 0
    capacitance[gate, :] = 0
    conductance[gate, gate], conductance[gate, third] = 1, -1
    conductance[out, third] += follower["gm"]
    conductance[out, out] -= follower["gm"] + follower["gmbs"] + follower["gds"]
    capacitance[out, out] += source_bulk
    capacitance[third, third] += gate_drain
    capacitance[third, third] += gate_source
    capacitance[third, out] -= gate_source
    capacitance[out, out] += gate_source
    capacitance[out, third] -= gate_source
    result = []
    for frequency in frequencies:
        system = conductance + 2j * math.pi * frequency * capacitance
        rhs = np.zeros(len(names), complex)
        rhs[index["in"]] = 1
        result.append(np.linalg.solve(system, rhs)[out])
    return np.array(result)


FREQUENCIES = np.logspace(6, 10.3, 200)


def figures(op, ohms):
    """Hand figures at one operating point: T0, crossing and margin, bandwidth, input capacitance, noise."""
    gain = loop(op, ohms, FREQUENCIES)
    t0 = abs(loop(op, ohms, [1e3])[0])
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    falls = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    pm = None
    if falls.size:
        k = falls[0]
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        pm = 180 + phase[k] + share * (phase[k + 1] - phase[k])
    zt = np.abs(transimpedance(op, ohms, FREQUENCIES))
    reference = float(np.interp(7.0, np.log10(FREQUENCIES), zt))
    below = np.flatnonzero((FREQUENCIES > 10e6) & (zt < reference / math.sqrt(2)))
    bandwidth = float(FREQUENCIES[below[0]]) if below.size else float("inf")

    first = op["devices"]["m1"]
    gate_source, gate_drain, _, _ = _caps(first)
    stage_gain = first["gm"] * ohms["r1"] / (1 + (first["gm"] + first["gmbs"]) * ohms["rs1"])
    capacitance = DIODE_F + gate_source + gate_drain * (1 + stage_gain)
    for key in ("a1", "a3", "cx"):
        capacitance += _caps(op["devices"][key])[3]
    return {"t0": t0, "pm": pm, "zt": reference, "bandwidth": bandwidth, "ct": capacitance,
            "cgs_cgd": gate_source + gate_drain, "stage1_gain": stage_gain}


def noise(op, ohms, ct, temp):
    """Input noise current to 470 MHz by the FET front-end integral (thesis chapter 3, equation 12).

    A brick-wall band gives I2 = 1 and I3 = 1/3. The series voltage noise of the degenerated input
    stage (channel, source resistor and the load referred back), with the second stage's referred
    through the first stage's gain, takes the place of 4 k T Gamma/gm.
    """
    kelvin = temp + 273.15

    def stage(key, load, source):
        device = op["devices"][key]
        effective = device["gm"] / (1 + (device["gm"] + device["gmbs"]) * ohms[source])
        body = (device["gm"] + device["gmbs"]) / device["gm"]
        voltage = 4 * BOLTZMANN * kelvin * (GAMMA / device["gm"] + ohms[source] * body ** 2
                                            + 1 / (ohms[load] * effective ** 2))
        return voltage, effective * ohms[load]

    first, gain = stage("m1", "r1", "rs1")
    second, _ = stage("m2", "r2", "rs2")
    series = first + second / gain ** 2
    band = NOISE_BAND_HZ
    # MCX's channel reaches CCX, which is a short across most of the band, so it adds as a resistor on in
    shunt = 1 / ohms["rf"] + op["devices"]["cx"]["gds"]
    power = 4 * BOLTZMANN * kelvin * shunt * band + series * (2 * math.pi * ct) ** 2 * band ** 3 / 3
    return math.sqrt(power)


def sensitivity_dbm(noise_a):
    """10 log10(1000 x 6.5 in/R) at 0.9 A/W, for 1e-10 BER (thesis chapter 1, equation 6)."""
    return 10 * math.log10(1000 * 6.5 * noise_a / RESPONSIVITY)


# the AGC at one point

def onset_by_hand(currents, gds, rf):
    """Input current in uA where Rf in parallel with MAGC1's gds falls 1 dB under its value at the first current.

    CBP carries in onto MAGC1's gate at signal frequencies, so its gm and gmbs drop out and only gds shunts Rf.
    """
    gds = agcbench.series(gds, "gds")
    rf = agcbench.number(rf, "rf")
    return float(agcbench.onset(currents, 1 / (1 / rf + gds)))


RAGC_SEGMENT = re.compile(r"xragc\d*")


def broken_at_agc(cell_text):
    """The netlist with the end of RAGC on agc moved to a new net agc_loop, which comes out as a port of tarps_tia
    after its own ports. RAGC may be one body (XRAGC) or segments in series (XRAGC1, XRAGC2, ...)."""
    netlist = nets.Netlist(cell_text)
    top = netlist.cell("tarps_tia")
    holders = [top] + [child for _, _, child in netlist.placed(top)]
    found = [(cell, index) for cell in holders for index in cell.members
             if RAGC_SEGMENT.fullmatch("".join(netlist.words[index][:1])) and "agc" in netlist.words[index][1:3]]
    if len(found) != 1 or netlist.words[found[0][1]][1:3].count("agc") != 1:
        raise ValueError("the netlist has no single RAGC segment with one end on agc")
    holder, index = found[0]
    words = netlist.tokens[index]
    words[words.index("agc", 1)] = "agc_loop"
    text = netlist.rebuilt({index: [" ".join(words)]})
    instance = next((name for name, _, child in netlist.placed(top) if child is holder), "")
    return expose(text, "tarps_tia", [f"{instance}.agc_loop" if instance else "agc_loop"])


def agc_loop(cell_text, header, vdd, ramp, folder, current=AGC_HIGH_A):
    """The AGC loop broken by double injection where RAGC meets agc, at a DC input on the ramp's operating point.

    Gives T at 1 kHz in dB, the phase margin (None where |T| never falls through 0 dB) and the largest |T| in dB.
    """
    settled = agcbench.guess(ramp, current)
    nodeset = settled_states(ramp, [current], every=True)[0]["nodeset"]
    nodeset.update(agc=settled["agc"], agc_loop=settled["agc"])
    bench = agcbench.circuit(broken_at_agc(cell_text), vdd, current, nodeset=nodeset, ac=False)
    bench = bench.replace("X1 in out agc vdd 0 tarps_tia\n", "X1 in out agc vdd 0 agc_loop tarps_tia\n")
    control = probe.deck_lines(follower="agc_loop", out="agc", sweep=AGC_LOOP_SWEEP)
    at = control.index("set num_threads=1") + 1
    control[at:at] = ["op", "print v(in) v(out)"]
    output = kit.ngspice(header + bench + "\n".join(control) + "\n.end\n", folder)
    values = _values(output, ["v(in)", "v(out)"])
    if off_ramp({node: values[f"v({node})"] for node in ("in", "out")}, settled):
        raise RuntimeError(f"{folder}: the op at {current * 1e6:g} uA lands off the ramp")

    frequency, measured = probe.read(Path(folder) / "loop.dat")
    loop = probe.loop_gain(*measured)
    try:
        pm = probe.margin(frequency, loop)["pm_deg"]
    except probe.NoCrossing:
        pm = None
    return {"loop_db": probe.lg_db(frequency, loop, 1e3), "pm_deg": pm,
            "peak_db": float(20 * np.log10(np.abs(loop)).max())}


def agc(cell_text, header, vdd, ramp, rf, folder):
    """Idle margin of MAGC1's gate under its threshold in the dark, gate travel and feedback resistance at 0.5 mA
    from the ramp, the onset from MAGC1's conductance and the AGC loop."""
    folder = Path(folder)
    currents = (0.0,) + agcbench.ONSET_CURRENTS_A
    ops = operating_points(cell_text, header, vdd, settled_states(ramp, currents, every=True), folder / "ops")
    landed = [not off_ramp(op["nodes"], op["nodeset"]) for op in ops]
    if not landed[0]:
        raise RuntimeError(f"{folder}: the dark op lands off the ramp")
    dark = ops[0]
    idle = dark["devices"]["a1"]["vth"] - (dark["nodes"][GATE] - dark["nodes"]["in"])

    # an op off the ramp ends the onset series, so the 1 dB point must come before it
    end = landed.index(False) if False in landed else len(ops)
    try:
        onset = onset_by_hand(currents[1:end], [op["devices"]["a1"]["gds"] for op in ops[1:end]], rf)
    except ValueError as error:
        if end == len(ops):
            raise
        raise RuntimeError(f"{folder}: {error}, and the op at {currents[end] * 1e6:.3g} uA is off the ramp") \
            from error

    start, high = agcbench.guess(ramp, 0.0), agcbench.guess(ramp, AGC_HIGH_A)
    found = {"margin_mv": idle * 1e3, "travel_mv": (high[GATE] - start[GATE]) * 1e3,
             "rfb_ohm": (high["out"] - high["in"]) / AGC_HIGH_A, "onset_ua": onset}
    found.update(agc_loop(cell_text, header, vdd, ramp, folder / "loop"))
    return found


# one point, every state

def evaluate(cell_text, point, params, folder, restore=False):
    name, process, res, vdd, temp = point
    text = cell_text
    if restore:
        text, _ = tempco.rescale(cell_text, temp, res)
    header = kit.header(process, res, res, vdd, temp)
    states, ramp = agc_states(text, header, vdd, STATES_A, Path(folder) / "gates")
    ops = operating_points(text, header, vdd, states, folder)
    ohms = resistors(params, res, temp if restore else None)
    out = []
    for op in ops:
        found = figures(op, ohms)
        found.update(current=op["current"], agc=op["agc"], idd=op["idd"], nodes=op["nodes"],
                     stage3_id=op["devices"]["m3"]["id"], gm1=op["devices"]["m1"]["gm"])
        out.append(found)
    result = {"point": point, "ohms": ohms, "states": out}
    if not restore:
        result["agc"] = agc(text, header, vdd, ramp, ohms["rf"], Path(folder) / "agc")
    return result


def label(point):
    name, _, _, vdd, temp = point
    return f"{name} {vdd:g} V {temp:g} C"


def _loop_gains(results, state):
    if not results:
        raise ValueError("no points to pick from")
    values = [result["states"][state]["t0"] for result in results]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"a loop gain in state {state} is not a number")
    return values


def strongest(results, state=0):
    values = _loop_gains(results, state)
    return results[values.index(max(values))]


def weakest(results, state=0):
    values = _loop_gains(results, state)
    return results[values.index(min(values))]


# the headroom input rises from 0 to ROOM_STOP_A in ROOM_RAMP_S, slow against every pole with the AGC held
ROOM_STOP_A = 1.2e-3
ROOM_RAMP_S = 100e-6
ROOM_STEP_S = 0.2e-6


def headroom(cell_text, point, folder):
    """Room above in with stage 3 still conducting: the largest out - in over a slow input ramp to 1.2 mA
    with the AGC held off, up to where stage 3 falls to a fifth of its dark current.

    A DC sweep in steps of 5 uA, and one of 2.5 uA, each stopped at a slow point on an overflow in a res_xhigh_po
    body under gmin stepping, so the input is ramped in a transient instead."""
    name, process, res, vdd, temp = point
    current = f"@m.x1.{DEVICES['m3']}.msky130_fd_pr__nfet_01v8_lvt[id]"
    ramp = f"Iin in 0 pwl(0 0 {ROOM_STEP_S:g} 0 {ROOM_STEP_S + ROOM_RAMP_S:g} {ROOM_STOP_A:g})"
    circuit = bench(cell_text, vdd).replace("Iin in 0 dc 0.0\n", ramp + "\n")
    if ramp not in circuit:
        raise RuntimeError("the bench has no DC input to ramp")
    deck = [kit.header(process, res, res, vdd, temp), circuit, ".control", "set num_threads=1",
            "set wr_singlescale", f"save all {current}",
            f"tran {ROOM_STEP_S:g} {ROOM_STEP_S + ROOM_RAMP_S:g} 0 {ROOM_STEP_S:g}",
            f"wrdata room.txt v(out) v(in) {current}", ".endc", ".end"]
    kit.ngspice("\n".join(deck) + "\n", folder)
    data = _sweep(Path(folder) / "room.txt", 3)
    return room(data[:, 1] - data[:, 2], data[:, 3])


def room(difference, stage3):
    """The largest out - in while stage 3 carries at least a fifth of its dark current."""
    difference, stage3 = np.asarray(difference, float), np.asarray(stage3, float)
    if (len(difference) < 2 or len(difference) != len(stage3) or not np.isfinite(difference).all()
            or not np.isfinite(stage3).all()):
        raise ValueError("unreadable headroom sweep")
    cut = np.flatnonzero(stage3 < stage3[0] / 5)
    end = cut[0] if cut.size else len(stage3)
    return float(difference[:end].max())


CHECK_POINTS = {"idd": (("sf_rlow", 1.65, 85), ("ff_rlow", 1.65, 85)),
                "room": (("fs_rhigh", 1.35, 0), ("fs_rlow", 1.35, 85), ("ss_rhigh", 1.35, 0),
                         ("ss_rlow", 1.35, 85))}


def checks(results, restored, rooms, rows, params):
    """Each check with its value, limit and where; ok is False where it fails."""
    if not restored or not rooms or not any(result["point"][2] == "low" for result in restored):
        raise ValueError("the supply, room and low-resistor checks have no points to run on")
    out = []
    dark_strong, dark_weak = strongest(results), weakest(results)
    out.append(("t0_strongest", dark_strong["states"][0]["t0"], f"<= {T0_STRONGEST_MAX}",
                dark_strong["states"][0]["t0"] <= T0_STRONGEST_MAX, label(dark_strong["point"])))
    out.append(("t0_weakest", dark_weak["states"][0]["t0"], f">= {T0_WEAKEST_MIN}",
                dark_weak["states"][0]["t0"] >= T0_WEAKEST_MIN, label(dark_weak["point"])))
    for state, current in enumerate(STATES_A):
        weak = weakest(results, state)
        value = weak["states"][state]["t0"]
        out.append((f"t0_state_{current * 1e6:g}ua", value, f">= {T0_STATE_MIN}", value >= T0_STATE_MIN,
                    label(weak["point"])))
    high = len(STATES_A) - 1
    strong = strongest(results, high)
    pm = strong["states"][high]["pm"]
    out.append(("pm_highest_state", pm if pm is not None else float("nan"), f">= {PM_HIGH_MIN}",
                pm is not None and pm >= PM_HIGH_MIN, label(strong["point"])))
    idd_max = rows["idd"]["max"]
    for result in restored:
        value = result["states"][high]["idd"] * 1e3
        out.append(("idd_1ma_restored", value, f"<= {idd_max}", value <= idd_max, label(result["point"])))
    for point, (value, need) in rooms.items():
        out.append(("room_above_in_mv", value * 1e3, f">= {need * 1e3:.0f}", value >= need, label(point)))
    zt_min = rows["zt"]["min"]
    low_hot = [result for result in restored if result["point"][2] == "low"]
    for result in low_hot:
        state = result["states"][0]
        value = result["ohms"]["rf"] * state["t0"] / (1 + state["t0"])
        out.append(("rf_low_hot", value, f">= {zt_min}", value >= zt_min, label(result["point"])))
    return out + agc_checks(results, rooms, rows)


def _agc_values(results, key):
    if not results:
        raise ValueError(f"no points to pick an AGC {key} from")
    try:
        return [agcbench.number(result["agc"][key], key) for result in results]
    except KeyError as error:
        raise ValueError(f"a point has no AGC {key}") from error


def agc_checks(results, rooms, rows):
    """The AGC rows: the worst point of each, and the drop of 1 mA on the feedback resistance at 0.5 mA
    against the room at each room point."""
    out = []
    onset = rows["onset"]
    for name, key, sign, limit in (("idle_margin_min_mv", "margin_mv", ">=", IDLE_MARGIN_MV[0]),
                                   ("idle_margin_max_mv", "margin_mv", "<=", IDLE_MARGIN_MV[1]),
                                   ("gate_travel_mv", "travel_mv", ">=", GATE_TRAVEL_MIN_MV),
                                   ("onset_hand_min_ua", "onset_ua", ">=", onset["min"]),
                                   ("onset_hand_max_ua", "onset_ua", "<=", onset["max"])):
        values = _agc_values(results, key)
        value = min(values) if sign == ">=" else max(values)
        ok = value >= limit if sign == ">=" else value <= limit
        out.append((name, value, f"{sign} {limit:g}", ok, label(results[values.index(value)]["point"])))

    by_point = {result["point"]: result for result in results}
    for point, (available, _) in rooms.items():
        if point not in by_point:
            raise ValueError(f"no AGC result at the room point {label(point)}")
        drop = 1e-3 * _agc_values([by_point[point]], "rfb_ohm")[0]
        out.append(("rfb_drop_1ma_mv", drop * 1e3, f"<= {available * 1e3:.0f}", drop <= available, label(point)))
    return out + [agc_loop_check(results)]


def agc_loop_check(results):
    """The AGC loop's row: the smallest phase margin over the points whose |T| falls through 0 dB.

    A loop that stays under 0 dB at every frequency cannot oscillate, so it passes with no margin to show.
    One that has no downward crossing but reaches 0 dB, or is still above it at 1 GHz, fails.
    """
    gains, peaks = _agc_values(results, "loop_db"), _agc_values(results, "peak_db")
    try:
        margins = [result["agc"]["pm_deg"] for result in results]
    except KeyError as error:
        raise ValueError("a point has no AGC pm_deg") from error
    margins = [None if pm is None else agcbench.number(pm, "pm_deg") for pm in margins]
    name, limit = "agc_loop_pm_deg", f">= {AGC_PM_MIN}"
    for result, pm, peak in zip(results, margins, peaks):
        if pm is None and peak >= 0:
            return name, float("nan"), limit, False, f"{label(result['point'])}, |T| {peak:.1f} dB, no crossing"
    crossing = [index for index, pm in enumerate(margins) if pm is not None]
    if not crossing:
        top = peaks.index(max(peaks))
        return name, float("nan"), limit, True, f"{label(results[top]['point'])}, |T| at most {peaks[top]:.1f} dB"
    worst = min(crossing, key=lambda index: margins[index])
    return (name, margins[worst], limit, margins[worst] >= AGC_PM_MIN,
            f"{label(results[worst]['point'])}, {gains[worst]:.1f} dB at 1 kHz")


def run(folder, write_params=True, jobs=8):
    rows, corners = limits()
    params = design(rows["zt"]["min"])
    cell_text = schematic(params)
    every = points(corners)
    folder = Path(folder)

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda point: evaluate(cell_text, point, params, folder / _slug(point)), every))
        picked = [point for point in every if (point[0], point[3], point[4]) in CHECK_POINTS["idd"]]
        restored = list(pool.map(lambda point: evaluate(cell_text, point, params, folder / ("tc_" + _slug(point)),
                                                        restore=True), picked))
        low = [point for point in every if point[2] == "low" and point[4] == 85 and point[3] == 1.65]
        restored += list(pool.map(lambda point: evaluate(cell_text, point, params, folder / ("tc_" + _slug(point)),
                                                         restore=True), [p for p in low if p not in picked]))
        room_points = [point for point in every if (point[0], point[3], point[4]) in CHECK_POINTS["room"]]
        measured = list(pool.map(lambda point: headroom(cell_text, point, folder / ("room_" + _slug(point))),
                                 room_points))
    by_point = {result["point"]: result for result in results}
    rooms = {}
    for point, value in zip(room_points, measured):
        state = by_point[point]["states"][-1]
        rooms[point] = (value, state["nodes"]["out"] - state["nodes"]["in"])

    found = checks(results, restored, rooms, rows, params)
    typical = by_point[next(point for point in every if point[0] == "tt")]
    dark = typical["states"][0]
    op_noise = noise_at(cell_text, typical, params, folder / "noise_tt")
    summary = {
        "rf_ohm": params["feedback"]["ohm"],
        "rin_ohm": typical["ohms"]["rf"] / (1 + dark["t0"]),
        "t0_tt": dark["t0"],
        "ct_ff": dark["ct"] * 1e15,
        "cgs_cgd_ff": dark["cgs_cgd"] * 1e15,
        "bandwidth_eq3_mhz": dark["t0"] / (2 * math.pi * typical["ohms"]["rf"] * dark["ct"]) / 1e6,
        "bandwidth_mhz": dark["bandwidth"] / 1e6,
        "pm_tt_deg": dark["pm"] if dark["pm"] is not None else float("nan"),
        "noise_na": op_noise * 1e9,
        "sensitivity_dbm": sensitivity_dbm(op_noise),
        "tc1_per_k": tempco.read("typ").tc1,
        "tc2_per_k2": tempco.read("typ").tc2,
        "rf_low_85c_ratio": tempco.read("low").sheet / tempco.read("typ").sheet * tempco.read("low").factor(85),
        "rf_high_0c_ratio": tempco.read("high").sheet / tempco.read("typ").sheet * tempco.read("high").factor(0),
    }
    # the worst of each check
    for name, value, limit, ok, where in found:
        keep = min if limit.startswith(">=") else max
        summary[name] = keep(summary.get(name, value), value)
    if write_params:
        write(params, {key: float(value) if not isinstance(value, str) else value for key, value in summary.items()})
    return params, summary, found, results


def noise_at(cell_text, result, params, folder):
    state = result["states"][0]
    rows, corners = limits()
    point = result["point"]
    header = kit.header(point[1], point[2], point[2], point[3], point[4])
    gates, _ = agc_states(cell_text, header, point[3], [0.0], Path(folder) / "gates")
    op = operating_points(cell_text, header, point[3], gates, folder)[0]
    return noise(op, result["ohms"], state["ct"], point[4])


def _slug(point):
    name, _, _, vdd, temp = point
    return f"{name}_{vdd:g}_{temp:g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/sizing")
    parser.add_argument("--no-write", action="store_true")
    parser.add_argument("--jobs", type=int, default=8, help="ngspice runs at once")
    args = parser.parse_args(argv)
    params, summary, found, results = run(args.work, write_params=not args.no_write, jobs=args.jobs)
    for key, value in summary.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    return 1 if report(found) else 0


def report(found, width=10):
    """Prints each sizing check (name, value, limit, passed, where) as pass or FAIL; the count that fail."""
    failed = 0
    for name, value, limit, ok, where in found:
        print(f"{'pass' if ok else 'FAIL'}  {name:22s} {value:10.3f}  {limit:>{width}s}  {where}")
        failed += not ok
    print(f"{failed} of {len(found)} sizing checks fail")
    return failed


if __name__ == "__main__":
    raise SystemExit(main())
