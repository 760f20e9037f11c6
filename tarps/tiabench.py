"""The TIA's command-form benches: loop gain in every AGC state (stb), noise with the res_xhigh_po
body noise restored (noise), ac and stb with its temperature coefficient restored (tc), the AGC's
figures (agc) and pulse-width distortion (pwd)."""

import os
import re
import sys
from pathlib import Path

from . import agcbench, kit, nets, probe, pwdbench, sizing, tempco
from .probe import expose

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches/tia"


def environment():
    """The run's corner from signoff's variables; a missing one stops the bench."""
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RES")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not set: {', '.join(missing)}")
    return {"netlist": Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
            "header": Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "res": os.environ["SIGNOFF_RES"]}


REPEAT_MAX_A = 0.5e-3


# the held AGC drives these, so a run at another input current starts them at the state's values
GATE_NETS = ("e", "sr", "g1", "g2", "g3", "da", "d0", "ta", "sgs", "sgr")


def hierarchy():
    """Every inner net at its place in the schematic's hierarchy."""
    return {name: nets.hierarchical(name) for name in nets.HOMES}


def states(sweep_result, currents=sizing.STATES_A, repeat_max=REPEAT_MAX_A, found=None):
    """Each AGC state with its held voltages, then for each average current up to repeat_max the
    runs at zero and at twice that current with the same held voltages.

    found gives the ramp's node of each inner net (nets.resolve); where one is missing, agc alone is held and
    no node is carried over from the state."""
    found = hierarchy() if found is None else found
    alone = bool(nets.missing(found))
    ina = None if alone else found["ina"]
    missing = [name for name in ("agc", ina) if name and name not in sweep_result[1]]
    if missing:
        raise ValueError(f"the sweep has no {' or '.join(missing)}")
    gates = [] if alone else [found[name] for name in GATE_NETS]
    out = []
    for current in currents:
        settled = agcbench.guess(sweep_result, current)
        held = {"agc": settled["agc"]}
        if ina:
            held["ina"] = settled[ina]
        out.append({"current": current, "average": current, "held": held, "nodeset": settled})
    for current in currents:
        if 0 < current <= repeat_max:
            state = out[currents.index(current)]
            for level in (0.0, 2 * current):
                nodeset = agcbench.guess(sweep_result, level)
                nodeset.update({name: state["nodeset"][name] for name in gates if name in nodeset})
                out.append({"current": level, "average": current, "held": state["held"], "nodeset": nodeset})
    return out


def _below(node, instance="x1"):
    """A bench node x1.xctl.ina as a net of the placed cell, xctl.ina."""
    return node[len(instance) + 1:]


def stability(cell_text, header, vdd, folder, currents=sizing.STATES_A, result=None):
    """pm_deg, lg10_db and idd_ma in each AGC state and data level; pm_deg is None where |T| never
    falls through 0 dB. Without one of the inner nets the runs start from the ports alone and hold agc alone.
    result is the ramp where one has been run already on the same netlist."""
    folder = Path(folder)
    found = nets.resolve(cell_text)
    alone = bool(nets.missing(found))
    if result is None:
        result = agcbench.sweep(cell_text, header, vdd, folder / "sweep")
    probed = probe.insert(cell_text)
    if not alone:
        probed = expose(probed, "tarps_tia_probed", [_below(found["ina"])])
    # the follower and ina turn into ports of the probed cell, so ngspice no longer knows their inner names
    left_out = {"vdd", "agc"} | ({found["ina"], found["fsrc"]} if not alone else set())
    results = []
    for index, state in enumerate(states(result, list(currents), found=found)):
        if alone:
            nodeset = {name: state["nodeset"][name] for name in ("in", "out")}
        else:
            nodeset = {name: value for name, value in state["nodeset"].items()
                       if "#" not in name and name not in left_out}
        nodeset["probe_follower"] = state["nodeset"]["out" if alone else found["fsrc"]]
        nodeset["probe_out"] = state["nodeset"]["out"]
        bench = agcbench.circuit(probed, vdd, state["current"], nodeset=nodeset, ac=False)
        held = "".join(f"V{name} {name} 0 {value:.6f}\n" for name, value in state["held"].items())
        bench = bench.replace("X1 in out agc vdd 0 tarps_tia\n",
                              f"X1 in out agc vdd 0 probe_follower probe_out{'' if alone else ' ina'} "
                              f"tarps_tia_probed\n{held}")
        control = probe.deck_lines()
        at = control.index("set num_threads=1") + 1
        control[at:at] = ["op", "print i(Vdd)", "print v(in)", "print v(out)"]
        run = folder / f"state{index}"
        output = kit.ngspice(header + bench + "\n".join(control) + "\n.end\n", run)
        printed = agcbench.printed(output, ("i(vdd)", "v(in)", "v(out)"), f"state {index}")
        # a settled state must land where the ramp found it
        if state["current"] == state["average"]:
            for name in ("in", "out"):
                if abs(printed[f"v({name})"] - state["nodeset"][name]) > agcbench.JUMP_V:
                    raise RuntimeError(f"{state['current'] * 1e6:g} uA: v({name}) {printed[f'v({name})']:.4f} V is off "
                                       f"the ramp's {state['nodeset'][name]:.4f} V, another operating point")
        frequency, (vx, vy, ix, iy) = probe.read(run / "loop.dat")
        loop = probe.loop_gain(vx, vy, ix, iy)
        try:
            pm = probe.margin(frequency, loop)["pm_deg"]
        except probe.NoCrossing as error:
            pm, reason = None, str(error)
        else:
            reason = ""
        results.append({"current": state["current"], "average": state["average"], "agc": state["held"]["agc"],
                        "pm_deg": pm, "reason": reason, "lg10_db": probe.lg_db(frequency, loop),
                        "idd_ma": -printed["i(vdd)"] * 1e3})
    return results


NODESET = re.compile(r"v\(([^)]+)\)\s*=\s*(\S+)", re.I)


def nodesets(body, cell_text):
    """A plain deck's .nodeset lines on this netlist: each inner net under the name it has here, or the ports alone
    where the netlist lacks one of them."""
    lines = body.splitlines()
    groups = [group for group in nets.statements(lines) if lines[group[0]].strip().casefold().startswith(".nodeset")]
    if not groups:
        return body
    places = {node: name for name, node in hierarchy().items()}
    named = {node.casefold(): value for group in groups for number in group
             for node, value in NODESET.findall(lines[number])}
    unknown = [node for node in named if node not in places and node not in agcbench.PORTS]
    if unknown:
        raise ValueError(f"the deck sets {', '.join(unknown)}, which is no port or inner net of tarps_tia")
    found = nets.resolve(cell_text, [places[node] for node in named if node in places])
    alone = bool(nets.missing(found))
    kept = [(node if node in agcbench.PORTS else found[places[node]], value) for node, value in named.items()
            if node in agcbench.PORTS or not alone]
    joined = ".nodeset " + " ".join(f"v({node})={value}" for node, value in kept)
    dropped = {number for group in groups for number in group}
    out = []
    for number, line in enumerate(lines):
        if number == groups[0][0]:
            out.append(joined)
        elif number not in dropped:
            out.append(line)
    return "\n".join(out)


def deck(bench, names, cell_text, header, vdd, folder):
    """One of the plain decks on this netlist, as signoff would run it; the figures in names."""
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    body = nodesets("\n".join(lines[1:]), cell_text).replace("{vdd}", f"{vdd:g}")
    output = kit.ngspice(f"{lines[0]}\n{header}{cell_text}\n{body}\n", folder)
    try:
        return agcbench.printed(output, names, f"the {bench} deck")
    except ValueError as error:
        raise RuntimeError(str(error)) from error


def ac(cell_text, header, vdd, folder):
    """The ac deck: zt_ohm, bw_mhz, peaking_db and vin_v."""
    return deck("ac", ("zt_ohm", "bw_mhz", "peaking_db", "vin_v"), cell_text, header, vdd, folder)


def note(cell_text, held=False):
    """Prints the bench's line on inner nets the netlist lacks, if any."""
    line = nets.note(nets.missing(nets.resolve(cell_text)), held)
    if line:
        print(line)


def report(results):
    """The bench's figure lines; 1 where a state has no crossing or nothing was measured."""
    status = 0 if results else 1
    for result in results:
        label = f"{result['current'] * 1e6:g} uA, agc {result['agc']:.3f} V"
        if result.get("average", result["current"]) != result["current"]:
            label = f"{result['current'] * 1e6:g} uA on the {result['average'] * 1e6:g} uA state, agc {result['agc']:.3f} V"
        if result["pm_deg"] is None:
            print(f"# {label}: no phase margin, {result['reason']}")
            status = 1
        else:
            print(f"pm_deg = {result['pm_deg']:.3f}")
        print(f"lg10_db = {result['lg10_db']:.3f}")
        print(f"idd_ma = {result['idd_ma']:.4f}")
    return status


def stb_command():
    run = environment()
    note(run["netlist"], held=True)
    return report(stability(run["netlist"], run["header"], run["vdd"], run["folder"]))


def agc_command():
    run = environment()
    note(run["netlist"])
    agcbench.report(agcbench.measure(run["netlist"], run["header"], run["vdd"], run["folder"]))
    return 0


def noise_command():
    run = environment()
    note(run["netlist"])
    text, count = tempco.noisy(run["netlist"], run["res"])
    if not count:
        raise RuntimeError("no res_xhigh_po in the netlist to give noise")
    (run["folder"] / "noisy.spice").write_text(text)
    figures = deck("noise", ("noise_na", "sens_dbm"), text, run["header"], run["vdd"], run["folder"] / "noise")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def tc_command():
    run = environment()
    note(run["netlist"], held=True)
    text, count = tempco.rescale(run["netlist"], run["temp"], run["res"])
    if not count:
        raise RuntimeError("no res_xhigh_po in the netlist to rescale")
    (run["folder"] / "restored.spice").write_text(text)
    figures = ac(text, run["header"], run["vdd"], run["folder"] / "ac")
    for name in ("zt_ohm", "bw_mhz"):
        print(f"{name} = {figures[name]:.4f}")
    # one ramp serves the agc figures and the stability states
    ramp = agcbench.sweep(text, run["header"], run["vdd"], run["folder"] / "sweep")
    onset = agcbench.measure(text, run["header"], run["vdd"], run["folder"] / "agc", ramp)["onset_ua"]
    print(f"onset_ua = {onset:.4f}")
    return report(stability(text, run["header"], run["vdd"], run["folder"] / "stb", result=ramp))


def pwd_command():
    run = environment()
    note(run["netlist"])
    return pwdbench.report(pwdbench.bench(run["netlist"], run["header"], run["vdd"], run["folder"]))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"stb": stb_command, "tc": tc_command, "noise": noise_command, "agc": agc_command, "pwd": pwd_command}
    if len(argv) != 1 or argv[0] not in commands:
        print("usage: python3 -m tarps.tiabench stb|tc|noise|agc|pwd", file=sys.stderr)
        return 2
    return commands[argv[0]]()


if __name__ == "__main__":
    raise SystemExit(main())
