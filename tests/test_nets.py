import pytest

from cases import nets as cases
from tarps import nets

SIGNAL = ("n1", "n2", "n3", "fsrc", "g1", "g2", "g3")
CONTROL = ("ina", "sr", "da", "d0", "ta", "sgs", "sgr")


# the three forms

def test_hierarchical():
    found = nets.resolve(cases.HIERARCHICAL)
    assert list(found) == list(nets.HOMES)
    assert {name: found[name] for name in SIGNAL} == {name: f"x1.xsig.{name}" for name in SIGNAL}
    assert {name: found[name] for name in CONTROL} == {name: f"x1.xctl.{name}" for name in CONTROL}
    assert found["e"] == "x1.e" and not nets.missing(found)


def test_flattened():
    found = nets.resolve(cases.FLATTENED)
    assert found["n1"] == "x1.xsig_n1" and found["ina"] == "x1.xctl_ina" and found["e"] == "x1.e"
    assert not nets.missing(found)


def test_old_flat():
    found = nets.resolve(cases.FLAT)
    assert found == {name: f"x1.{name}" for name in nets.HOMES}


def test_hierarchical_names_are_those_of_the_schematic():
    assert {name: nets.hierarchical(name) for name in nets.HOMES} == nets.resolve(cases.HIERARCHICAL)


def test_other_instance_name():
    assert nets.resolve(cases.HIERARCHICAL, ["n1"], instance="xdut") == {"n1": "xdut.xsig.n1"}


def test_upper_case_netlist():
    found = nets.resolve(cases.HIERARCHICAL.upper().replace("X1.", "x1."), ["n1", "ina", "e"])
    assert found == {"n1": "x1.xsig.n1", "ina": "x1.xctl.ina", "e": "x1.e"}


# missing nets

def test_renamed_nets_are_missing():
    found = nets.resolve(cases.RENAMED)
    assert nets.missing(found) == list(nets.HOMES)


def test_one_net_missing():
    text = cases.HIERARCHICAL.replace(" sgs ", " net_9 ")
    found = nets.resolve(text)
    assert nets.missing(found) == ["sgs"] and found["sgr"] == "x1.xctl.sgr"


def test_port_of_a_sheet_is_not_its_inner_net():
    # ina made a port of the control sheet, and no net of the top
    text = cases.HIERARCHICAL.replace("agc e vdd vss\n", "agc e vdd vss ina\n")
    text = text.replace("vdd vss tarps_tia_control", "vdd vss xina tarps_tia_control")
    assert nets.resolve(text, ["ina"]) == {"ina": None}


def test_net_in_the_wrong_sheet_is_missing():
    text = cases.HIERARCHICAL.replace("xsig in out e vdd vss", "xctl2 in out e vdd vss")
    assert nets.resolve(text, ["n1", "ina"]) == {"n1": None, "ina": "x1.xctl.ina"}


def test_comment_is_no_net():
    text = cases.HIERARCHICAL.replace(" sgs ", " net_9 ").replace("XRGR", "* sgs\nXRGR")
    assert nets.resolve(text, ["sgs"]) == {"sgs": None}


def test_note():
    assert nets.note([]) is None
    assert nets.note(["n1", "ina"]) == "# the netlist has no n1, ina, so the bench used the ports alone where it " \
        "names inner nets"
    assert nets.note(["ina"], held=True).endswith("where it names inner nets, and held agc alone")


def test_unknown_logical_net():
    with pytest.raises(ValueError, match="n9 is no inner net"):
        nets.resolve(cases.HIERARCHICAL, ["n9"])


# garbled netlists

@pytest.mark.parametrize("text, match", [
    ("", "defines no tarps_tia"),
    (cases.HIERARCHICAL.replace(".subckt tarps_tia in", ".subckt tarps_amp in"), "defines no tarps_tia"),
    (cases.HIERARCHICAL + cases.FLAT, "defines tarps_tia twice"),
    (cases.HIERARCHICAL.replace(".ends\n.subckt tarps_tia_control", ".subckt tarps_tia_control"), "opens inside"),
    (cases.HIERARCHICAL.replace(".ends\n.end", ".end"), "tarps_tia has no .ends"),
    (".ends\n" + cases.HIERARCHICAL, ".ends with no .subckt"),
    (cases.HIERARCHICAL.replace("xsig in out e vdd vss tarps_tia_signal", "xsig L=1"), "places no subcircuit"),
    (cases.HIERARCHICAL.replace("RSTRAP out fsrc sky130_fd_pr__res_generic_m1", "RSTRAP out"), "fewer than 2"),
    (".subckt\n.ends\n", "no name"),
], ids=["empty", "no top", "twice", "nested", "no ends", "stray ends", "no model", "short element", "no name"])
def test_garbled(text, match):
    with pytest.raises(ValueError, match=match):
        nets.resolve(text)


# statements

def test_continuation_joins_its_statement():
    lines = ["* head", "XM1 a b", "+ c d model", "", "+ stray", "R1 a b 1k"]
    assert nets.statements(lines) == [[0], [1, 2], [3], [4], [5]]


def test_instances_and_their_nets():
    netlist = nets.Netlist(cases.HIERARCHICAL)
    top = netlist.cell("TARPS_TIA")
    assert [(name, nets_, child.name) for name, nets_, child in netlist.placed(top)] == [
        ("xsig", ["in", "out", "e", "vdd", "vss"], "tarps_tia_signal"),
        ("xctl", ["in", "out", "agc", "e", "vdd", "vss"], "tarps_tia_control")]
    assert netlist.inner(top) == {"e"}
    assert netlist.uses("tarps_tia_signal") == 1 and netlist.uses("tarps_tia") == 0
    assert netlist.inner(netlist.cell("tarps_tia_signal")) == set(cases.SIGNAL_INNER)
    assert netlist.inner(netlist.cell("tarps_tia_control")) == set(cases.CONTROL_INNER)
