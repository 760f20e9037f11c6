"""Post-amplifier sizing: blocks/postamp/params.toml from our choices, and its checks on the kit's models.

Each check is computed twice where the issue asks for it, by hand from the operating point (gm, gds and device
capacitances that ngspice reports, resistor values from the kit's formula at the corner and temperature) and by the
benches on the schematic, and the two must agree within AGREE.
"""

import argparse
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tarps import kit, netlist, tempco
from tarps import sizing as tia_sizing

from . import bench

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/postamp.limits.toml"
PARAMS = ROOT / "blocks/postamp/params.toml"

BOLTZMANN = 1.380649e-23
AGREE = 0.25
SUPPLIES = (1.35, 1.65)
TEMPS = (0, 85)
RANGE_VCM = (0.6, 1.1)
ROW_VCM = (0.6, 0.9)
NOISE_VCM = 0.75
RUN_S = 7 / 622.08e6           # seven equal bits of PRBS7
RIPPLE_MAX = 0.1 * 0.004       # a tenth of the 4 mV input
RANGE_VPP = 0.3                # the large-signal eye rows' input at the top of the range
RANGE_OVERDRIVE = 10           # the chain's gain there against the gain that just brings RANGE_VPP to the swing
SWING_MIN_V = 0.4
IDD_MAX_A = 10e-3
SETTLE_FRACTION = 0.1          # the acquire row's band, a tenth of the limited swing
SPREAD_MAX_DB = 12             # the gain over every point and both vcm: A_max at most four times A_min
ACQUIRE_SHARE = 0.5            # of the acquire row; the rest is left for the trim's drift
FU2_ROOM_KHZ = 10              # room under the flow row's top for the trim's own unity-gain frequency
WIDE_TEMPS = (-40, 125)        # the power-up also runs at tt, 1.5 V, at these
STARTUP_OFF_V = 0.1            # the start-up node once the reference runs
REFERENCE_FLOOR = 0.25         # the reference's current after power-up against its value at tt, 1.5 V, 27 C

# our choices; the sizing code turns them into lengths and checks them
DESIGN = {
    # stage 1: native pair between `in` and `ref`, resistor loads; every tail mirrors ref_diode, a unit of 4 um by 1 um
    "stage1": {"w_finger": 9.0, "fingers": 8, "l": 0.9, "load_ohm": 1200},
    "tail1": {"w_finger": 4.0, "fingers": 48, "l": 1.0},
    # stages 2 to 6
    "gain": {"w_finger": 2.5, "fingers": 4, "l": 0.15, "load_ohm": 2500},
    "tail": {"w_finger": 4.0, "fingers": 16, "l": 1.0},
    "pre": {"w_finger": 3.4, "fingers": 6, "l": 0.15, "load_ohm": 960},
    "tail_pre": {"w_finger": 4.0, "fingers": 40, "l": 1.0},
    "driver": {"w_finger": 5.0, "fingers": 12, "l": 0.15},
    "driver_tail": {"w_finger": 5.0, "fingers": 40, "l": 0.5},
    # swing loop: the outputs' mean through ra (each side) and rb, against vddo through rt and rb; the tail then
    # draws fraction * vdd / 25 ohm
    "swing": {"ra_ohm": 60e3, "rb_ohm": 70e3, "fraction": 0.091},
    "ota": {"w_finger": 2.0, "fingers": 4, "l": 1.0},
    "ota_load": {"w_finger": 4.0, "fingers": 8, "l": 2.0},
    "ota_tail": {"w_finger": 4.0, "fingers": 1, "l": 1.0},
    # constant-gm reference: gm_core's gm is set by rs, a res_xhigh_po of the loads' width, so gm R of every stage
    # holds over process, temperature and the resistor corners; gm_wide is four times gm_core
    "reference": {"rs_ohm": 1200},
    "gm_core": {"w_finger": 3.0, "fingers": 2, "l": 0.25},
    "gm_wide": {"w_finger": 3.0, "fingers": 8, "l": 0.25},
    "gm_cascode": {"w_finger": 4.0, "fingers": 4, "l": 0.9},
    "ref_mirror": {"w_finger": 4.0, "fingers": 8, "l": 1.0},
    "ref_cascode": {"w_finger": 4.0, "fingers": 16, "l": 0.5},
    "ref_diode": {"w_finger": 4.0, "fingers": 4, "l": 1.0},
    # start-up: rsu holds startup_pull on until gm_core conducts and startup_sense pulls its gate down
    "startup": {"rsu_ohm": 500e3, "rsu_segments": 4},
    "startup_sense": {"w_finger": 2.0, "fingers": 8, "l": 0.5},
    "startup_pull": {"w_finger": 0.42, "fingers": 1, "l": 2.0},
    # level: `ref` is the mean of `in`, through rm and the gate of level_cap
    "level": {"rm_ohm": 500e3, "rm_segments": 4},
    "level_cap": {"w_finger": 10.0, "fingers": 6, "l": 10.0},
}
STAGES = 6
WIDTHS = {"stage1": 5.73, "gain": 5.73, "pre": 5.73, "swing": 0.69, "reference": 5.73, "startup": 0.35,
          "level": 0.35}


def design(choice=DESIGN):
    """The parameter file's sections: device sizes as chosen, resistors as body lengths."""
    out = {}
    for name, section in choice.items():
        values = {key: value for key, value in section.items() if not key.endswith(("_ohm", "fraction"))}
        out[name] = values
    for name in ("stage1", "gain", "pre"):
        out[name]["load_l"] = tia_sizing.length(choice[name]["load_ohm"], WIDTHS[name])
    swing = choice["swing"]
    out["swing"] = {"ra_l": tia_sizing.length(swing["ra_ohm"], 0.69),
                    "rb_l": tia_sizing.length(swing["rb_ohm"], 0.69),
                    "rt_l": tia_sizing.length(tap_ohm(swing), 0.69)}
    out["reference"] = {"rs_l": tia_sizing.length(choice["reference"]["rs_ohm"], WIDTHS["reference"])}
    for name, key in (("startup", "rsu"), ("level", "rm")):
        section = choice[name]
        out[name] = {f"{key}_l": tia_sizing.length(section[f"{key}_ohm"] / section[f"{key}_segments"], WIDTHS[name]),
                     f"{key}_segments": section[f"{key}_segments"]}
    return out


def tap_ohm(swing):
    """The upper resistor of the tap divider: the tap sits where the outputs' mean sits when the tail draws
    fraction * vdd / 25 ohm (each output's ra in parallel is ra / 2, over rb)."""
    upper = swing["ra_ohm"] / 2
    return (upper + swing["rb_ohm"]) / (1 - swing["fraction"]) - swing["rb_ohm"]


def write(params, figures, path=PARAMS):
    lines = ["# post-amplifier sizes and figures, written by python3 -m blocks.postamp.sizing; edit DESIGN there", ""]
    for name, section in list(params.items()) + [("figures", figures)]:
        lines.append(f"[{name}]")
        for key, value in section.items():
            lines.append(f"{key} = {value!r}" if not isinstance(value, str) else f'{key} = "{value}"')
        lines.append("")
    Path(path).write_text("\n".join(lines))


def schematic(params):
    """The block's netlist from its sheets with these sizes."""
    return netlist.schematic("postamp", params)


ROWS = ("gain", "bw", "flow", "noise", "acquire", "swing", "idd")


def limits(path=LIMITS):
    """The post-amplifier's corners and rows from the locked limits file."""
    return tia_sizing.limits(path, ROWS)


def points(corners):
    """Every corner at both supplies and both temperatures, as the rows' grid, and tt at its own point first."""
    out = [("tt", corners["tt"]["process"], corners["tt"]["res"], corners["tt"]["vdd"], corners["tt"]["temp"])]
    for name, corner in corners.items():
        for vdd in SUPPLIES:
            for temp in TEMPS:
                out.append((name, corner["process"], corner["res"], vdd, temp))
    return out


# the operating point's figures that the hand model reads

LVT = "msky130_fd_pr__nfet_01v8_lvt"
NATIVE = "msky130_fd_pr__nfet_03v3_nvt"
DEVICES = {"m1": ("xchain.xm1a", NATIVE), "m1b": ("xchain.xm1b", NATIVE), "tail1": ("xchain.xmt1", LVT),
           **{f"m{k}": (f"xchain.xm{k}a", LVT) for k in range(2, STAGES + 1)},
           "pre": ("xchain.xmqa", LVT), "driver": ("xchain.xmda", LVT), "driver_tail": ("xchain.xmtd", LVT),
           "cap": ("xbias.xmc", LVT)}
SECTIONS = {"m1": "stage1", "m1b": "stage1", "tail1": "tail1", **{f"m{k}": "gain" for k in range(2, STAGES + 1)},
            "pre": "pre", "driver": "driver", "driver_tail": "driver_tail", "cap": "level_cap"}
# ngspice's BSIM4 cgg is the intrinsic gate capacitance; the overlaps cgso and cgdo come on top
QUANTITIES = ("gm", "gds", "cgg", "cgso", "cgdo", "capbd", "id", "vds", "vdsat")


def probe(device, quantity):
    path, model = DEVICES[device]
    return f"@m.x1.{path}.{model}[{quantity}]"


PROBES = tuple(probe(device, quantity) for device in DEVICES for quantity in QUANTITIES)


def devices(op, params):
    """{device: {quantity: value}} from an operating point printed with PROBES, capacitances for all fingers."""
    out = {}
    for device in DEVICES:
        out[device] = {}
        for quantity in QUANTITIES:
            name = probe(device, quantity).lower()
            if name not in op:
                raise ValueError(f"the operating point has no {name}")
            out[device][quantity] = op[name]
    return out


def resistance(width, body_l, res, temp):
    """res_xhigh_po at the corner and temperature by the kit's formula: two heads, and the body with its
    temperature coefficient."""
    heads = 2 * tempco.head_ohms(width, res)
    body = tia_sizing.resistance(width, body_l, res) - heads
    return heads + body * tempco.factor(temp, res)


def resistor_f(width, body_l):
    """The kit's polysilicon-to-substrate capacitance of a res_xhigh_po, half at each end."""
    return (width - 0.056) * (body_l + 2.08) * 1.06e-4 * 1e-12


def ohms(params, res, temp):
    return {"r1": resistance(5.73, params["stage1"]["load_l"], res, temp),
            "r": resistance(5.73, params["gain"]["load_l"], res, temp),
            "rq": resistance(5.73, params["pre"]["load_l"], res, temp),
            "rm": params["level"]["rm_segments"] * resistance(0.35, params["level"]["rm_l"], res, temp),
            "ra": resistance(0.69, params["swing"]["ra_l"], res, temp)}


def parallel(*values):
    return 1 / sum(1 / value for value in values)


def stage_gains(dev, r):
    """Differential gain of each stage: gm times its load in parallel with the device's output resistance."""
    gains = [dev["m1"]["gm"] * parallel(r["r1"], 1 / dev["m1"]["gds"])]
    gains += [dev[f"m{k}"]["gm"] * parallel(r["r"], 1 / dev[f"m{k}"]["gds"]) for k in range(2, STAGES + 1)]
    gains.append(dev["pre"]["gm"] * parallel(r["rq"], 1 / dev["pre"]["gds"]))
    gains.append(dev["driver"]["gm"] * load(dev, r))
    return gains


def load(dev, r):
    """Each output's load: 50 ohm in parallel with its swing-sense resistor and the driver's output resistance."""
    return parallel(bench.LOAD_OHM, r["ra"], 1 / dev["driver"]["gds"])


def poles(dev, r, params):
    """Each node's pole in Hz: the input, every stage's output and the loads. A node's capacitance is its own
    drain junction and overlap, half its load resistor's, and the next gate's with its overlap times that stage's
    gain (Miller)."""
    gains = stage_gains(dev, r)
    chain = ["m1"] + [f"m{k}" for k in range(2, STAGES + 1)] + ["pre", "driver"]
    loads = [(r["r1"], 5.73, params["stage1"]["load_l"])] + [(r["r"], 5.73, params["gain"]["load_l"])] * (STAGES - 1) \
        + [(r["rq"], 5.73, params["pre"]["load_l"])]

    def gate(index):
        device = dev[chain[index]]
        return device["cgg"] + device["cgso"] + device["cgdo"] * (1 + gains[index])

    out = [1 / (2 * math.pi * bench.SOURCE_OHM * gate(0))]
    for index, (ohm, width, body_l) in enumerate(loads):
        device = dev[chain[index]]
        resistance_out = parallel(ohm, 1 / device["gds"])
        node = device["capbd"] + device["cgdo"] + resistor_f(width, body_l) / 2 + gate(index + 1)
        out.append(1 / (2 * math.pi * resistance_out * node))
    node = bench.LOAD_F + dev["driver"]["capbd"] + dev["driver"]["cgdo"]
    out.append(1 / (2 * math.pi * load(dev, r) * node))
    return out


def cascade_mhz(pole_hz):
    """-3 dB frequency of the poles in cascade, in MHz."""
    frequency = np.logspace(6, 11, 4000)
    level = np.zeros_like(frequency)
    for pole in pole_hz:
        level += -10 * np.log10(1 + (frequency / pole) ** 2)
    below = np.flatnonzero(level < -3)
    if not len(below):
        raise ValueError("the poles leave no -3 dB point under 100 GHz")
    return frequency[below[0]] / 1e6


def level_tau(dev, r):
    """The level's time constant: rm into the gate of level_cap and of stage 1's ref device."""
    return r["rm"] * sum(dev[name]["cgg"] + dev[name]["cgso"] + dev[name]["cgdo"] for name in ("cap", "m1b"))


def noise_uv(dev, r, temp):
    """Input-referred white noise from NOISE band, by hand: the source, each stage's pair and loads referred through
    the gains before it."""
    kt4 = 4 * BOLTZMANN * (temp + 273.15)
    gains = stage_gains(dev, r)
    density = kt4 * bench.SOURCE_OHM
    loads = [r["r1"]] + [r["r"]] * (STAGES - 1) + [r["rq"]]
    ahead = 1.0
    for index, device in enumerate(["m1"] + [f"m{k}" for k in range(2, STAGES + 1)] + ["pre"]):
        gm = dev[device]["gm"]
        density += 2 * (kt4 * tia_sizing.GAMMA / gm + kt4 / (gm ** 2 * loads[index])) / ahead ** 2
        ahead *= gains[index]
    return math.sqrt(density * (bench.NOISE_TO_HZ - bench.NOISE_FROM_HZ)) * 1e6


def acquire_us(tau, gain, swing):
    """The level's settling after the step: half the step's edge, then until the gain times what is left of the
    0.2 V falls under a tenth of the limited swing."""
    return (bench.ACQUIRE_EDGE_S / 2 + tau * math.log(bench.ACQUIRE_STEP_V * gain / (SETTLE_FRACTION * swing))) * 1e6


# the reference's state: its current is the voltage on rs over rs, and the start-up node must sit low once it runs
SOURCE_NET = "x1.xbias.gs"
STARTUP_NET = "x1.xbias.su"


def reference_state(nodes, params, res, temp):
    """ref_ua, the reference's current through rs, and startup_v from a table of node voltages."""
    for net in (SOURCE_NET, STARTUP_NET):
        if net not in nodes:
            raise ValueError(f"no {net} among the nodes")
    rs = resistance(WIDTHS["reference"], params["reference"]["rs_l"], res, temp)
    return {"ref_ua": nodes[SOURCE_NET] / rs * 1e6, "startup_v": nodes[STARTUP_NET]}


def hand(op, params, point):
    """The hand figures at one point from its operating point."""
    _, _, res, vdd, temp = point
    dev = devices(op, params)
    r = ohms(params, res, temp)
    gains = stage_gains(dev, r)
    tau = level_tau(dev, r)
    swing = dev["driver_tail"]["id"] * load(dev, r)
    total = math.prod(gains)
    return {"gains": gains, "gain": total, "gain_db": 20 * math.log10(total), "bw_mhz": cascade_mhz(poles(dev, r, params)),
            "flow_khz": 1 / (2 * math.pi * tau) / 1e3, "tau_s": tau, "noise_uv": noise_uv(dev, r, temp),
            "swing_v": swing, "acquire_us": acquire_us(tau, total, swing),
            "ripple_v": 0.002 * (1 - math.exp(-RUN_S / tau)), "slew_v_per_s": bench.ACQUIRE_STEP_V / tau}


# the runs at every point

def label(point, vcm=None):
    name, _, _, vdd, temp = point
    return f"{name} {vdd:g} V {temp:g} C" + (f" vcm {vcm:g} V" if vcm is not None else "")


def _slug(point, vcm=None):
    name, _, _, vdd, temp = point
    return f"{name}_{vdd:g}_{temp:g}" + (f"_{vcm:g}" if vcm is not None else "")


def evaluate(cell_text, point, params, folder):
    """The benches and the hand figures at one point, on a copy with the resistor coefficient restored."""
    name, process, res, vdd, temp = point
    text = bench.restored(cell_text, temp, res)
    header = kit.header(process, res, res, vdd, temp)
    folder = Path(folder)
    out = {"point": point, "ac": {}, "hand": {}}
    for vcm in ROW_VCM:
        found = bench.ac(text, header, vdd, vcm, folder / f"ac_{vcm:g}", PROBES)
        out["ac"][vcm] = found
        out["hand"][vcm] = hand(found["op"], params, point)
    out["noise"] = bench.noise(text, header, vdd, res, NOISE_VCM, folder / "noise")["noise_uv"]
    op = bench.operating(text, header, vdd, NOISE_VCM, folder / "op_noise", PROBES)
    out["hand_noise"] = hand(op, params, point)["noise_uv"]
    out["idd_noise"] = -op["i(vdd)"]
    out["acquire"] = bench.acquire(text, header, vdd, folder / "acquire")
    settled = bench.ACQUIRE_VCM + bench.ACQUIRE_STEP_V
    out["hand_acquire"] = hand(bench.operating(text, header, vdd, settled, folder / "op_acquire", PROBES), params,
                               point)["acquire_us"]
    out.update(start(text, header, point, params, folder))
    if vdd == min(SUPPLIES):
        out["range"] = {vcm: devices(bench.operating(text, header, vdd, vcm, folder / f"op_{vcm:g}", PROBES), params)
                        for vcm in RANGE_VCM}
        top = stage_gains(out["range"][RANGE_VCM[1]], ohms(params, res, temp))
        out["range_gain"] = math.prod(top)
        out["range_swing"] = out["range"][RANGE_VCM[1]]["driver_tail"]["id"] * load(out["range"][RANGE_VCM[1]],
                                                                                   ohms(params, res, temp))
        out["range_stage1"] = top[0]
    return out


def start(text, header, point, params, folder):
    """The reference at the end of the power-up from 0 V."""
    _, _, res, vdd, temp = point
    nodes = bench.preset(text, header, vdd, NOISE_VCM, Path(folder) / "powerup")
    return {"powerup": reference_state(nodes, params, res, temp)}


def wide(cell_text, point, params, folder):
    """The power-up alone, for the points outside the rows' grid."""
    name, process, res, vdd, temp = point
    text = bench.restored(cell_text, temp, res)
    return {"point": point, **start(text, kit.header(process, res, res, vdd, temp), point, params, folder)}


def range_needed(result):
    """The chain's gain at the top of the range that RANGE_OVERDRIVE asks: its times the swing's peak over the
    input's."""
    return RANGE_OVERDRIVE * result["range_swing"] / (RANGE_VPP / 2)


def headroom(device):
    return device["vds"] - device["vdsat"]


def worst(items, key, pick=min):
    """The item whose key is least (pick=min) or greatest (max); refused for no items or a value that is no
    number."""
    items = list(items)
    if not items:
        raise ValueError("no points to pick from")
    values = [key(item) for item in items]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError("a figure is not a number")
    return items[values.index(pick(values))]


def agree(hand_value, bench_value):
    """Relative difference of the hand figure from the bench's."""
    if not bench_value or not math.isfinite(hand_value) or not math.isfinite(bench_value):
        raise ValueError(f"cannot compare {hand_value!r} with {bench_value!r}")
    return hand_value / bench_value - 1


def checks(results, rows, extra=()):
    """(name, value, limit text, passed, where) for every sizing check; extra holds the power-up of the points
    outside the rows' grid."""
    found = []
    cases = [(result, vcm) for result in results[1:] for vcm in ROW_VCM]

    def add(name, value, limit, ok, where):
        found.append((name, float(value), limit, bool(ok), where))

    # input range at the lowest supply: the tail in saturation at 0.6 V, the pair at 1.1 V
    low = [result for result in results[1:] if "range" in result]
    tail = worst(low, lambda result: headroom(result["range"][RANGE_VCM[0]]["tail1"]))
    add("range_tail_v", headroom(tail["range"][RANGE_VCM[0]]["tail1"]), ">= 0", headroom(tail["range"][RANGE_VCM[0]]["tail1"]) >= 0,
        label(tail["point"], RANGE_VCM[0]))
    # at the top of the range stage 1's drains have little room and its gain falls; the chain must still limit the
    # large-signal eye rows' 300 mV there, with RANGE_OVERDRIVE times the gain that just brings it to the swing
    top = worst(low, lambda result: result["range_gain"] / range_needed(result))
    top_db = 20 * math.log10(top["range_gain"])
    needed_db = 20 * math.log10(range_needed(top))
    add("range_gain_db", top_db, f">= {needed_db:.1f}", top_db >= needed_db, label(top["point"], RANGE_VCM[1]))
    add("range_stage1", top["range_stage1"], "> 0", top["range_stage1"] > 0, label(top["point"], RANGE_VCM[1]))

    # gain of each stage and of the whole, at its worst point
    names = ["stage1"] + [f"stage{k}" for k in range(2, STAGES + 1)] + ["pre", "driver"]
    for index, name in enumerate(names):
        result, vcm = worst(cases, lambda case: case[0]["hand"][case[1]]["gains"][index])
        add(f"gain_{name}", result["hand"][vcm]["gains"][index], "> 0", result["hand"][vcm]["gains"][index] > 0,
            label(result["point"], vcm))
    gain_min = rows["gain"]["min"]
    result, vcm = worst(cases, lambda case: case[0]["ac"][case[1]]["gain_db"])
    add("gain_db", result["ac"][vcm]["gain_db"], f">= {gain_min:g}", result["ac"][vcm]["gain_db"] >= gain_min,
        label(result["point"], vcm))
    most, most_vcm = worst(cases, lambda case: case[0]["ac"][case[1]]["gain_db"], max)
    spread = most["ac"][most_vcm]["gain_db"] - result["ac"][vcm]["gain_db"]
    add("gain_spread_db", spread, f"<= {SPREAD_MAX_DB:g}", spread <= SPREAD_MAX_DB,
        f"{label(most['point'], most_vcm)} over {label(result['point'], vcm)}")
    bw_min = rows["bw"]["min"]
    result, vcm = worst(cases, lambda case: case[0]["ac"][case[1]]["bw_mhz"])
    add("bw_mhz", result["ac"][vcm]["bw_mhz"], f">= {bw_min:g}", result["ac"][vcm]["bw_mhz"] >= bw_min,
        label(result["point"], vcm))

    # the level: lower corner, acquisition, its initial rate and ripple over seven equal bits
    flow = rows["flow"]
    result, vcm = worst(cases, lambda case: case[0]["ac"][case[1]]["flow_khz"])
    add("flow_least_khz", result["ac"][vcm]["flow_khz"], f">= {flow['min']:g}", result["ac"][vcm]["flow_khz"] >= flow["min"],
        label(result["point"], vcm))
    result, vcm = worst(cases, lambda case: case[0]["ac"][case[1]]["flow_khz"], max)
    flow_top = flow["max"] - FU2_ROOM_KHZ
    add("flow_most_khz", result["ac"][vcm]["flow_khz"], f"<= {flow_top:g}", result["ac"][vcm]["flow_khz"] <= flow_top,
        label(result["point"], vcm))
    acquire_max = rows["acquire"]["max"] * ACQUIRE_SHARE
    result = worst(results[1:], lambda result: result["acquire"]["acquire_us"], max)
    add("acquire_us", result["acquire"]["acquire_us"], f"<= {acquire_max:g}", result["acquire"]["acquire_us"] <= acquire_max,
        label(result["point"], bench.ACQUIRE_VCM))
    result = worst(results, lambda result: abs(agree(result["hand_acquire"], result["acquire"]["acquire_us"])), max)
    difference = agree(result["hand_acquire"], result["acquire"]["acquire_us"])
    add("agree_acquire_worst", difference * 100, f"|x| <= {AGREE * 100:g}", abs(difference) <= AGREE,
        f"{label(result['point'])}: hand {result['hand_acquire']:.4g}, bench {result['acquire']['acquire_us']:.4g}")
    result, vcm = worst(cases, lambda case: case[0]["hand"][case[1]]["slew_v_per_s"])
    add("level_rate_v_per_ms", result["hand"][vcm]["slew_v_per_s"] / 1e3, "> 0", result["hand"][vcm]["slew_v_per_s"] > 0,
        label(result["point"], vcm))
    result, vcm = worst(cases, lambda case: case[0]["hand"][case[1]]["ripple_v"], max)
    add("ripple_mv", result["hand"][vcm]["ripple_v"] * 1e3, f"<= {RIPPLE_MAX * 1e3:g}", result["hand"][vcm]["ripple_v"] <= RIPPLE_MAX,
        label(result["point"], vcm))

    # noise
    noise_max = rows["noise"]["max"]
    result = worst(results[1:], lambda result: result["noise"], max)
    add("noise_uv", result["noise"], f"<= {noise_max:g}", result["noise"] <= noise_max, label(result["point"], NOISE_VCM))

    # the driver at its lowest current and the supply at its highest
    result, vcm = worst(cases, lambda case: case[0]["hand"][case[1]]["swing_v"])
    swing = 2 * result["hand"][vcm]["swing_v"]
    add("swing_mv", swing * 1e3, f">= {SWING_MIN_V * 1e3:g}", swing >= SWING_MIN_V, label(result["point"], vcm))
    result, vcm = worst(cases, lambda case: case[0]["ac"][case[1]]["idd_ma"], max)
    add("idd_ma", result["ac"][vcm]["idd_ma"], f"<= {IDD_MAX_A * 1e3:g}", result["ac"][vcm]["idd_ma"] <= IDD_MAX_A * 1e3,
        label(result["point"], vcm))

    # the reference after power-up from 0 V, at every point and at tt's wide temperatures
    started = results + list(extra)
    reference_tt = results[0]["powerup"]["ref_ua"]
    result = worst(started, lambda result: result["powerup"]["ref_ua"])
    ratio = result["powerup"]["ref_ua"] / reference_tt
    add("powerup_reference", ratio, f">= {REFERENCE_FLOOR:g}", ratio >= REFERENCE_FLOOR,
        f"{label(result['point'])}: {result['powerup']['ref_ua']:.4g} uA against {reference_tt:.4g} uA at tt")
    result = worst(started, lambda result: result["powerup"]["startup_v"], max)
    high = result["powerup"]["startup_v"]
    add("startup_off_mv", high * 1e3, f"<= {STARTUP_OFF_V * 1e3:g}", high <= STARTUP_OFF_V, label(result["point"]))

    # hand against the benches at tt and at the worst point of each
    typical = results[0]
    gain_pair = (lambda case: (case[0]["hand"][case[1]]["gain"], 10 ** (case[0]["ac"][case[1]]["gain_db"] / 20)))
    comparisons = (
        ("gain", lambda case: case[0]["ac"][case[1]]["gain_db"], min, gain_pair),
        ("bw", lambda case: case[0]["ac"][case[1]]["bw_mhz"], min,
         lambda case: (case[0]["hand"][case[1]]["bw_mhz"], case[0]["ac"][case[1]]["bw_mhz"])),
        ("flow", lambda case: case[0]["ac"][case[1]]["flow_khz"], min,
         lambda case: (case[0]["hand"][case[1]]["flow_khz"], case[0]["ac"][case[1]]["flow_khz"])),
    )
    for name, key, pick, pair_of in comparisons:
        for where, case in (("tt", (typical, ROW_VCM[0])), ("worst", worst(cases, key, pick))):
            hand_value, bench_value = pair_of(case)
            difference = agree(hand_value, bench_value)
            add(f"agree_{name}_{where}", difference * 100, f"|x| <= {AGREE * 100:g}", abs(difference) <= AGREE,
                f"{label(case[0]['point'], case[1])}: hand {hand_value:.4g}, bench {bench_value:.4g}")
    case = worst(cases, lambda case: case[0]["ac"][case[1]]["gain_db"], max)
    hand_value, bench_value = gain_pair(case)
    difference = agree(hand_value, bench_value)
    add("agree_gain_most", difference * 100, f"|x| <= {AGREE * 100:g}", abs(difference) <= AGREE,
        f"{label(case[0]['point'], case[1])}: hand {hand_value:.4g}, bench {bench_value:.4g}")
    for where, result in (("tt", typical), ("worst", worst(results[1:], lambda result: result["noise"], max))):
        difference = agree(result["hand_noise"], result["noise"])
        add(f"agree_noise_{where}", difference * 100, f"|x| <= {AGREE * 100:g}", abs(difference) <= AGREE,
            f"{label(result['point'], NOISE_VCM)}: hand {result['hand_noise']:.4g}, bench {result['noise']:.4g}")
    return found


def run(folder, write_params=True, jobs=8):
    rows, corners = limits()
    params = design()
    cell_text = schematic(netlist.with_junctions(params))
    every = points(corners)
    folder = Path(folder)
    values = netlist.with_junctions(params)
    tt = corners["tt"]
    outside = [("tt", tt["process"], tt["res"], tt["vdd"], temp) for temp in WIDE_TEMPS]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda point: evaluate(cell_text, point, values, folder / _slug(point)), every))
        extra = list(pool.map(lambda point: wide(cell_text, point, values, folder / _slug(point)), outside))
    found = checks(results, rows, extra)
    typical = results[0]
    summary = {"gain_tt_db": typical["ac"][ROW_VCM[0]]["gain_db"], "bw_tt_mhz": typical["ac"][ROW_VCM[0]]["bw_mhz"],
               "flow_tt_khz": typical["ac"][ROW_VCM[0]]["flow_khz"], "noise_tt_uv": typical["noise"],
               "acquire_tt_us": typical["acquire"]["acquire_us"], "idd_tt_ma": typical["ac"][ROW_VCM[0]]["idd_ma"]}
    tails = [case["ac"][vcm]["op"][probe("driver_tail", "id").lower()] for case in results[1:] for vcm in ROW_VCM]
    summary["driver_tail_least_ma"] = min(tails) * 1e3
    summary["driver_tail_most_ma"] = max(tails) * 1e3
    for name, value, limit, ok, where in found:
        summary[name] = value
    if write_params:
        write(params, {key: float(value) for key, value in summary.items()})
    return params, summary, found, results, extra


def gain_table(results):
    """Lines of the gain at every point and both vcm, with each stage's gm R by hand."""
    lines = [f"{'point':34s} {'bench dB':>9s} {'hand dB':>8s}  gm R of stage 1 to 6, pre-driver, driver"]
    for result in results:
        for vcm in ROW_VCM:
            hand_figures = result["hand"][vcm]
            stages = " ".join(f"{gain:5.2f}" for gain in hand_figures["gains"])
            lines.append(f"{label(result['point'], vcm):34s} {result['ac'][vcm]['gain_db']:9.2f} "
                         f"{hand_figures['gain_db']:8.2f}  {stages}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/sizing/postamp")
    parser.add_argument("--no-write", action="store_true")
    parser.add_argument("--jobs", type=int, default=8, help="ngspice runs at once")
    args = parser.parse_args(argv)
    params, summary, found, results, extra = run(args.work, write_params=not args.no_write, jobs=args.jobs)
    print("\n".join(gain_table(results)))
    for result in results + extra:
        state = result["powerup"]
        print(f"power-up {label(result['point']):24s} reference {state['ref_ua']:7.3f} uA, start-up node "
              f"{state['startup_v'] * 1e3:6.2f} mV")
    for name in ("gain_tt_db", "bw_tt_mhz", "flow_tt_khz", "noise_tt_uv", "acquire_tt_us", "idd_tt_ma",
                 "driver_tail_least_ma", "driver_tail_most_ma"):
        print(f"{name} = {summary[name]:.4g}")
    return 1 if tia_sizing.report(found, width=12) else 0


if __name__ == "__main__":
    raise SystemExit(main())
