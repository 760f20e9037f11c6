import re
from pathlib import Path

import numpy as np
import pytest

from cases import agcbench as ramps
from cases import nets as sheets
from cases import tiabench as cases
from tarps import agcbench, kit, nets, probe, tiabench


def state(current, agc, pm, lg10=24.5, idd=4.25):
    return {"current": current, "agc": agc, "pm_deg": pm, "reason": "" if pm is not None else
            "|T| stays under 0 dB, at most -3.2 dB", "lg10_db": lg10, "idd_ma": idd}


# report

def test_report_every_margin(capsys):
    results = [state(0, 0.31, 62.5), state(3e-6, 0.31, 61.25), state(1e-3, 1.2, 55.0, 12.0, 5.5)]
    assert tiabench.report(results) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if line.startswith("pm_deg = ")] == [
        "pm_deg = 62.500", "pm_deg = 61.250", "pm_deg = 55.000"]
    assert len([line for line in lines if line.startswith("lg10_db = ")]) == 3
    assert lines[-2:] == ["lg10_db = 12.000", "idd_ma = 5.5000"]
    assert not [line for line in lines if line.startswith("#")]


def test_report_state_without_crossing(capsys):
    results = [state(0, 0.31, 62.5), state(1e-3, 1.2, None, -3.2, 5.75)]
    assert tiabench.report(results) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["pm_deg = 62.500", "lg10_db = 24.500", "idd_ma = 4.2500",
                     "# 1000 uA, agc 1.200 V: no phase margin, |T| stays under 0 dB, at most -3.2 dB",
                     "lg10_db = -3.200", "idd_ma = 5.7500"]


def test_report_repeat_labels(capsys):
    results = [state(300e-6, 0.6, None), state(0, 0.6, None), state(600e-6, 0.6, 48.0)]
    for result in results[1:]:
        result["average"] = 300e-6
    assert tiabench.report(results) == 1
    notes = [line for line in capsys.readouterr().out.splitlines() if line.startswith("#")]
    assert notes == ["# 300 uA, agc 0.600 V: no phase margin, |T| stays under 0 dB, at most -3.2 dB",
                     "# 0 uA on the 300 uA state, agc 0.600 V: no phase margin, |T| stays under 0 dB, at most -3.2 dB"]


def test_report_nothing(capsys):
    assert tiabench.report([]) == 1
    assert capsys.readouterr().out == ""


# expose

def test_expose_before_parameters():
    text = tiabench.expose(cases.NETLIST, "tarps_tia_probed", ["ina", "GATE"])
    lines = text.splitlines()
    assert lines[5] == ".subckt tarps_tia_probed in out agc vdd vss probe_follower probe_out ina GATE mult=1"
    assert lines[:5] + lines[6:] == cases.NETLIST.splitlines()[:5] + cases.NETLIST.splitlines()[6:]
    assert text.endswith(".end\n")


def test_expose_without_parameters():
    text = cases.NETLIST.replace(" mult=1\n", "\n").rstrip("\n")
    found = tiabench.expose(text, "TARPS_TIA_PROBED", ["ina"])
    assert found.splitlines()[5].endswith("probe_follower probe_out ina") and not found.endswith("\n")


def test_expose_upper_case():
    text = cases.NETLIST.replace(".subckt", ".SUBCKT").replace(".ends", ".ENDS")
    assert "probe_out ina mult=1" in tiabench.expose(text, "tarps_tia_probed", ["ina"])


def test_expose_prefix_of_another_cell():
    text = cases.NETLIST.replace("tarps_bias", "tarps_tia_probed_bias")
    assert "probe_out ina mult=1" in tiabench.expose(text, "tarps_tia_probed", ["ina"])


@pytest.mark.parametrize("nets, match", [
    (["agc"], "agc is already a port"),
    (["ina", "PROBE_OUT"], "PROBE_OUT is already a port"),
    (["mid"], "has no net mid"),
    (["sense"], "has no net sense"),
    (["ina", "gate", "INA"], "named twice"),
], ids=["port", "port, other case", "other cell", "comment only", "twice"])
def test_expose_net_refused(nets, match):
    with pytest.raises(ValueError, match=match):
        tiabench.expose(cases.NETLIST, "tarps_tia_probed", nets)


@pytest.mark.parametrize("change, match", [
    (lambda text: text + text, "twice"),
    (lambda text: text.replace("tarps_tia_probed", "tarps_tia"), "defines no tarps_tia_probed"),
    (lambda text: text.replace("R2 mid nbias 10k\n.ends\n", "R2 mid nbias 10k\n"), "opens inside tarps_bias"),
    (lambda text: text.replace("x1 vdd vss nbias tarps_bias\n.ends\n.end", "x1 vdd vss nbias tarps_bias\n.end"),
     "has no .ends"),
], ids=["twice", "absent", "no ends", "no ends at the end"])
def test_expose_cell_refused(change, match):
    with pytest.raises(ValueError, match=match):
        tiabench.expose(change(cases.NETLIST), "tarps_tia_probed", ["ina"])


def test_expose_continued_header():
    text = cases.NETLIST.replace(" probe_out mult=1\n", "\n+ probe_out mult=1\n")
    found = tiabench.expose(text, "tarps_tia_probed", ["ina"])
    assert ".subckt tarps_tia_probed in out agc vdd vss probe_follower probe_out ina mult=1" in found.splitlines()
    assert "\n+ probe_out" not in found


def test_expose_through_a_sheet():
    lines = tiabench.expose(sheets.HIERARCHICAL, "tarps_tia", ["xctl.ina", "xsig.fsrc"]).splitlines()
    assert ".subckt tarps_tia in out agc vdd vss ina fsrc" in lines
    assert ".subckt tarps_tia_control in out agc e vdd vss ina" in lines
    assert ".subckt tarps_tia_signal in out e vdd vss fsrc" in lines
    assert "xctl in out agc e vdd vss ina tarps_tia_control" in lines
    assert "xsig in out e vdd vss fsrc tarps_tia_signal" in lines


def test_expose_flattened_net():
    text = tiabench.expose(sheets.FLATTENED, "tarps_tia", ["xctl_ina"])
    assert ".subckt tarps_tia in out agc vdd vss xctl_ina" in text.splitlines()


@pytest.mark.parametrize("text, names, match", [
    (sheets.HIERARCHICAL, ["xnone.ina"], "places no subcircuit as xnone"),
    (sheets.HIERARCHICAL, ["xctl.agc"], "tarps_tia_control has no inner net agc"),
    (sheets.HIERARCHICAL, ["xctl.n1"], "tarps_tia_control has no inner net n1"),
    (sheets.HIERARCHICAL, ["xctl.ina", "xctl.ina"], "named twice"),
    (sheets.HIERARCHICAL.replace("xctl in out", "R9 ina vss 1k\nxctl in out"), ["xctl.ina"], "ina is already a net"),
    (sheets.HIERARCHICAL.replace(".end\n", ".subckt other a\nx9 a a a a a a tarps_tia_control\n.ends\n.end\n"),
     ["xctl.ina"], "placed 2 times"),
], ids=["no instance", "port", "other sheet", "twice", "taken", "placed elsewhere"])
def test_expose_through_a_sheet_refused(text, names, match):
    with pytest.raises(ValueError, match=match):
        tiabench.expose(text, "tarps_tia", names)


# states

GRID = np.linspace(0, 1e-3, 11)
NODES = {"in": 0.75 + 20 * GRID, "out": 0.9 + 500 * GRID, "agc": 0.3 + 1000 * GRID, "x1.xctl.ina": 0.7 + 100 * GRID}


def runs(found):
    return np.array([(run["current"], run["average"], run["held"]["agc"], run["held"]["ina"], run["nodeset"]["agc"])
                     for run in found])


def test_states_order():
    found = runs(tiabench.states((GRID, NODES), [0, 1e-4, 3e-4, 6e-4], repeat_max=5e-4))
    assert found == pytest.approx(np.array([
        (0, 0, 0.3, 0.7, 0.3), (1e-4, 1e-4, 0.4, 0.71, 0.4), (3e-4, 3e-4, 0.6, 0.73, 0.6),
        (6e-4, 6e-4, 0.9, 0.76, 0.9),
        (0, 1e-4, 0.4, 0.71, 0.3), (2e-4, 1e-4, 0.4, 0.71, 0.5),
        (0, 3e-4, 0.6, 0.73, 0.3), (6e-4, 3e-4, 0.6, 0.73, 0.9)]))


def test_states_order_reversed():
    found = runs(tiabench.states((GRID, NODES), [3e-4, 0, 1e-4], repeat_max=5e-4))
    assert found[3:, :3] == pytest.approx(np.array([
        (0, 3e-4, 0.6), (6e-4, 3e-4, 0.6), (0, 1e-4, 0.4), (2e-4, 1e-4, 0.4)]))


def test_states_repeat_limit():
    assert len(tiabench.states((GRID, NODES), [5e-4], repeat_max=5e-4)) == 3
    assert len(tiabench.states((GRID, NODES), [5e-4 * (1 + 1e-9)], repeat_max=5e-4)) == 1


def test_states_default():
    found = tiabench.states((GRID, NODES))
    assert len(found) == 9 + 2 * 7
    assert [run["current"] for run in found[-2:]] == pytest.approx([0, 600e-6])


def test_states_repeat_outside_the_sweep():
    with pytest.raises(ValueError, match="outside the sweep"):
        tiabench.states((GRID[:7], {name: values[:7] for name, values in NODES.items()}), [4e-4], repeat_max=5e-4)


@pytest.mark.parametrize("name", ["x1.xctl.ina", "agc"])
def test_states_node_missing(name):
    nodes = {key: value for key, value in NODES.items() if key != name}
    with pytest.raises(ValueError, match=f"the sweep has no {name}"):
        tiabench.states((GRID, nodes), [0, 1e-4])


# signoff variables

def signoff(monkeypatch, folder):
    (folder / "tia.spice").write_text(".subckt tarps_tia in out agc vdd vss\n.ends\n")
    (folder / "header.spice").write_text("* tt, res typ\n")
    values = {"SIGNOFF_NETLIST": folder / "tia.spice", "SIGNOFF_HEADER": folder / "header.spice",
              "SIGNOFF_DIR": folder / "run", "SIGNOFF_VDD": "1.35", "SIGNOFF_TEMP": "85", "SIGNOFF_RES": "low"}
    for name, value in values.items():
        monkeypatch.setenv(name, str(value))


def test_environment_read(monkeypatch, tmp_path):
    signoff(monkeypatch, tmp_path)
    run = tiabench.environment()
    assert run["netlist"].startswith(".subckt tarps_tia") and run["header"] == "* tt, res typ\n"
    assert (run["folder"], run["vdd"], run["temp"], run["res"]) == (tmp_path / "run", 1.35, 85.0, "low")


@pytest.mark.parametrize("name", cases.SIGNOFF)
@pytest.mark.parametrize("empty", [False, True], ids=["unset", "empty"])
def test_environment_missing(monkeypatch, tmp_path, name, empty):
    signoff(monkeypatch, tmp_path)
    if empty:
        monkeypatch.setenv(name, "")
    else:
        monkeypatch.delenv(name)
    with pytest.raises(RuntimeError, match=f"not set: {name}$"):
        tiabench.environment()


# ac output

TOP = ".subckt tarps_tia in out agc vdd vss\n.ends\n"


def canned(monkeypatch, output):
    decks = []

    def ngspice(deck, folder):
        decks.append(deck)
        return output

    monkeypatch.setattr(kit, "ngspice", ngspice)
    return decks


def test_ac_figures(monkeypatch, tmp_path):
    decks = canned(monkeypatch, cases.AC_OUTPUT)
    found = tiabench.ac(".subckt tarps_tia\n.ends\n", "* header\n", 1.65, tmp_path)
    assert found == pytest.approx(cases.AC_FIGURES, rel=1e-12)
    assert list(found) == ["zt_ohm", "bw_mhz", "peaking_db", "vin_v"]
    assert decks[0].startswith("* TIA ac: transimpedance, bandwidth, peaking and input level, no light\n* header\n.subckt tarps_tia\n")
    assert "Vdd vdd 0 1.65\n" in decks[0] and "{vdd}" not in decks[0]


@pytest.mark.parametrize("name", ["zt_ohm", "bw_mhz", "peaking_db", "vin_v"])
def test_ac_missing_figure(monkeypatch, tmp_path, name):
    lines = [line for line in cases.AC_OUTPUT.splitlines() if not line.startswith(f"{name} =")]
    canned(monkeypatch, "\n".join(lines))
    with pytest.raises(RuntimeError, match=f"printed no {name}"):
        tiabench.ac(TOP, "", 1.65, tmp_path)


@pytest.mark.parametrize("garbled", ["bw_mhz = nan", "bw_mhz = ", "bw_mhz = 512.3 MHz"])
def test_ac_garbled_figure(monkeypatch, tmp_path, garbled):
    canned(monkeypatch, cases.AC_OUTPUT.replace("bw_mhz = 512.3456", garbled))
    with pytest.raises(RuntimeError, match="printed no bw_mhz"):
        tiabench.ac(TOP, "", 1.65, tmp_path)


def test_ac_value_on_the_next_line(monkeypatch, tmp_path):
    canned(monkeypatch, "zt_ohm =\n4000\nbw_mhz = 900\npeaking_db = 0.5\nvin_v = 0.7\n")
    with pytest.raises(RuntimeError):
        tiabench.ac(".subckt tarps_tia\n.ends\n", "* header\n", 1.5, tmp_path)


# the benches on each form of the netlist

NODESET = re.compile(r"^\.nodeset (.*)$", re.M)


def set_nodes(deck):
    return {name for line in NODESET.findall(deck) for name in re.findall(r"v\(([^)]+)\)", line)}


def loop_file():
    frequency = np.logspace(6, 10.3, 60)
    loop = 30 / ((1 + 1j * frequency / 1e7) * (1 + 1j * frequency / 2e9))
    # with a huge current ratio the double injection reads the voltage ratio alone
    columns = [np.ones_like(loop), -loop, np.ones_like(loop), np.full_like(loop, 1e12)]
    rows = [" ".join([f"{point:e}"] + [f"{part:e}" for column in columns for part in (column[k].real, column[k].imag)])
            for k, point in enumerate(frequency)]
    return " ".join(probe.HEADER) + "\n" + "\n".join(rows) + "\n"


def served(monkeypatch, names):
    """ngspice stood in for: a flat ramp over the named nodes, and a two-pole loop in every state."""
    decks = []

    def ngspice(deck, folder):
        decks.append(deck)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if "write sweep.raw" in deck:
            times = (0.0, agcbench.RAMP_START_S, agcbench.RAMP_START_S + agcbench.RAMP_S)
            rows = [[time] + [0.75 + 0.01 * index for index in range(len(names))] for time in times]
            (folder / "sweep.raw").write_text(ramps.raw(["time"] + [f"v({name})" for name in names], rows))
            return ""
        (folder / "loop.dat").write_text(loop_file())
        return "i(vdd) = -2.000000e-03\nv(in) = 7.500000e-01\nv(out) = 7.600000e-01\n"

    monkeypatch.setattr(kit, "ngspice", ngspice)
    return decks


def signoff_run(monkeypatch, folder, netlist):
    signoff(monkeypatch, folder)
    (folder / "tia.spice").write_text(netlist)


FORMS = {
    "hierarchical": (sheets.HIERARCHICAL, {name: nets.hierarchical(name) for name in nets.HOMES}),
    "flattened": (sheets.FLATTENED, nets.resolve(sheets.FLATTENED)),
    "old flat": (sheets.FLAT, {name: f"x1.{name}" for name in nets.HOMES}),
}


@pytest.mark.parametrize("form", FORMS)
def test_stb_on_named_nets(monkeypatch, tmp_path, capsys, form):
    netlist, found = FORMS[form]
    decks = served(monkeypatch, ("in", "out", "agc") + tuple(found.values()))
    signoff_run(monkeypatch, tmp_path, netlist)
    assert tiabench.stb_command() == 0
    lines = capsys.readouterr().out.splitlines()
    assert not [line for line in lines if line.startswith("#")]
    assert len([line for line in lines if line.startswith("pm_deg = ")]) == 9 + 2 * 7

    sweep, runs = decks[0], decks[1:]
    guessed = ("n1", "n2", "n3", "fsrc", "ina", "e", "sr")
    assert set_nodes(sweep) == {"in", "out", "agc"} | {found[name] for name in guessed}
    for deck in runs:
        assert "X1 in out agc vdd 0 probe_follower probe_out ina tarps_tia_probed\nVagc agc 0 " in deck
        assert "\nVina ina 0 " in deck
        held = set_nodes(deck)
        assert found["n1"] in held and found["g1"] in held and "probe_follower" in held
        assert not held & {found["fsrc"], found["ina"], "agc", "vdd"}


def test_stb_on_unnamed_nets(monkeypatch, tmp_path, capsys):
    decks = served(monkeypatch, ("in", "out", "agc", "net_0", "net_8"))
    signoff_run(monkeypatch, tmp_path, sheets.RENAMED)
    assert tiabench.stb_command() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == ("# the netlist has no " + ", ".join(nets.HOMES) + ", so the bench used the ports alone where "
                        "it names inner nets, and held agc alone")
    assert len([line for line in lines if line.startswith("#")]) == 1
    assert len([line for line in lines if line.startswith("pm_deg = ")]) == 9 + 2 * 7

    sweep, runs = decks[0], decks[1:]
    assert set_nodes(sweep) == {"in", "out", "agc"}
    for deck in runs:
        assert "X1 in out agc vdd 0 probe_follower probe_out tarps_tia_probed\nVagc agc 0 " in deck
        assert "Vina" not in deck and set_nodes(deck) == {"in", "out", "probe_follower", "probe_out"}


def test_stb_on_a_garbled_netlist(monkeypatch, tmp_path):
    served(monkeypatch, ("in", "out", "agc"))
    signoff_run(monkeypatch, tmp_path, sheets.HIERARCHICAL.replace(".ends\n.end", ".end"))
    with pytest.raises(ValueError, match="has no .ends"):
        tiabench.stb_command()


def test_states_without_the_inner_nets():
    found = dict.fromkeys(nets.HOMES)
    runs = tiabench.states((GRID, {name: NODES[name] for name in ("in", "out", "agc")}), [0, 1e-4], found=found)
    assert [sorted(run["held"]) for run in runs] == [["agc"]] * 4


@pytest.mark.parametrize("form", ["hierarchical", "flattened", "unnamed"])
def test_plain_deck_nodesets(form):
    netlist = {"hierarchical": sheets.HIERARCHICAL, "flattened": sheets.FLATTENED, "unnamed": sheets.RENAMED}[form]
    body = (tiabench.BENCHES / "ac.sp").read_text()
    names = set_nodes(tiabench.nodesets(body, netlist))
    inner = {"n1", "n2", "n3", "fsrc", "ina", "e", "sr"}
    expected = {"hierarchical": {nets.hierarchical(name) for name in inner},
                "flattened": {nets.resolve(sheets.FLATTENED)[name] for name in inner}, "unnamed": set()}[form]
    assert names == {"in", "out", "agc"} | expected
    assert tiabench.nodesets(body, netlist).count(".nodeset") == 1 and "\n+ v(" not in tiabench.nodesets(body, netlist)


def test_plain_deck_names_an_unknown_node():
    body = (tiabench.BENCHES / "psrr.sp").read_text().replace("v(x1.xsig.n2)", "v(x1.n7)")
    with pytest.raises(ValueError, match="x1.n7, which is no port or inner net"):
        tiabench.nodesets(body, sheets.HIERARCHICAL)


def test_the_decks_name_the_hierarchy():
    for bench in ("ac", "noise", "psrr"):
        body = (tiabench.BENCHES / f"{bench}.sp").read_text()
        assert tiabench.nodesets(body, sheets.HIERARCHICAL).split(".nodeset")[1].split("\n")[0] == \
            " " + " ".join(f"v({node})={value}" for node, value in tiabench.NODESET.findall(body))


def test_ac_deck_on_unnamed_nets(monkeypatch, tmp_path):
    decks = canned(monkeypatch, cases.AC_OUTPUT)
    tiabench.ac(sheets.RENAMED, "* header\n", 1.5, tmp_path)
    assert set_nodes(decks[0]) == {"in", "out", "agc"}


@pytest.mark.parametrize("netlist, line", [
    (sheets.HIERARCHICAL, None),
    (sheets.HIERARCHICAL.replace(" sgs ", " net_9 "), "# the netlist has no sgs, so the bench used the ports alone "
                                                     "where it names inner nets"),
])
def test_note(capsys, netlist, line):
    tiabench.note(netlist)
    assert capsys.readouterr().out == (f"{line}\n" if line else "")


# tc: one ramp for the agc figures and the stability states

def test_tc_one_ramp(monkeypatch, tmp_path, capsys):
    run = {"netlist": "text", "header": "header", "folder": tmp_path, "vdd": 1.5, "temp": 27.0, "res": "typ"}
    ramp = ("currents", "nodes")
    calls = []
    monkeypatch.setattr(tiabench, "environment", lambda: run)
    monkeypatch.setattr(tiabench, "note", lambda *args, **kwargs: None)
    monkeypatch.setattr(tiabench.tempco, "rescale", lambda text, temp, res: ("restored", 3))
    monkeypatch.setattr(tiabench, "ac", lambda *args: {"zt_ohm": 3000.0, "bw_mhz": 500.0})
    monkeypatch.setattr(agcbench, "sweep", lambda *args: calls.append("sweep") or ramp)

    def measure(text, header, vdd, folder, result=None):
        calls.append(("measure", result))
        return {"onset_ua": 20.0}

    def stability(text, header, vdd, folder, result=None):
        calls.append(("stability", result))
        return [state(0, 0.31, 62.5)]

    monkeypatch.setattr(agcbench, "measure", measure)
    monkeypatch.setattr(tiabench, "stability", stability)
    assert tiabench.tc_command() == 0
    assert calls == ["sweep", ("measure", ramp), ("stability", ramp)]
    assert "onset_ua = 20.0000" in capsys.readouterr().out
