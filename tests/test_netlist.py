import pytest

from tarps import netlist, nets

RAW = """** sch_path: tia_stage.sch
**.subckt tia_stage in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8_lvt L=%input.l% W=%input.w_finger% mult=%input.fingers%
**.ends
.end
"""


def test_numbers_replace_tokens():
    values = {"input": {"l": 0.15, "w_finger": 4.0, "fingers": 30}}
    text = netlist.substitute(RAW, values, "tarps_tia_stage")
    assert "L=0.15 W=4 mult=30" in text
    assert ".subckt tarps_tia_stage in out vdd vss" in text and "\n.ends" in text


def test_missing_parameter_fails():
    with pytest.raises(ValueError, match="no input.fingers"):
        netlist.substitute(RAW, {"input": {"l": 0.15, "w_finger": 4.0}}, "tarps_tia_stage")


def test_text_parameter_fails():
    with pytest.raises(ValueError, match="is not a number"):
        netlist.substitute(RAW, {"input": {"l": "0.15", "w_finger": 4.0, "fingers": 30}}, "tarps_tia_stage")


def test_leftover_token_fails():
    with pytest.raises(ValueError, match="unread parameter"):
        netlist.substitute(RAW.replace("%input.l%", "%input.l"), {"input": {"w_finger": 4, "fingers": 3}}, "x")


def test_no_top_subcircuit_fails():
    with pytest.raises(ValueError, match="0 top subcircuits"):
        netlist.substitute("XR1 a b c r\n.end\n", {}, "x")


def test_parameter_file_garbled_or_missing(tmp_path):
    broken = tmp_path / "params.toml"
    broken.write_text("[input\nw_finger = 4\n")
    with pytest.raises(ValueError):
        netlist.parameters(broken)
    with pytest.raises(ValueError):
        netlist.parameters(tmp_path / "absent.toml")


def test_junctions_join_an_nfet_section(tmp_path):
    path = tmp_path / "params.toml"
    path.write_text("[input]\nw_finger = 4.0\nfingers = 8\nl = 0.15\n")
    values = netlist.parameters(path)
    assert values["input"]["ad"] == pytest.approx(0.56)


def test_stage_netlist_from_xschem(tmp_path):
    assert netlist.block("tia_stage", tmp_path / "tarps_tia_stage.spice") == ["tarps_tia_stage"]
    text = (tmp_path / "tarps_tia_stage.spice").read_text()
    assert ".subckt tarps_tia_stage in out vdd vss" in text
    assert "%" not in text
    assert "sky130_fd_pr__res_xhigh_po_5p73 L=1.35" in text


# a block of sheets

SHEETS = """** sch_path: amp.sch
**.subckt amp a b vss
*.ipin a
xcore a b vss amp_core
xfar b vss amp_far L=2
**.ends

* expanding   symbol:  amp/amp_core.sym # of pins=3
** sym_path: amp/amp_core.sym
** sch_path: amp/amp_core.sch
.subckt amp_core a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 L=%core.l% mult=1 m=1
.ends


* expanding   symbol:  amp/amp_far.sym # of pins=2
** sym_path: amp/amp_far.sym
.subckt amp_far b vss
XR2 b vss vss sky130_fd_pr__res_xhigh_po_0p35 L=%core.l% mult=1 m=1
.ends

.end
"""


def test_sheets_come_first_and_named_tarps():
    text = netlist.substitute(SHEETS, {"core": {"l": 7.0}}, "tarps_amp")
    heads = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert heads == [".subckt tarps_amp_core a b vss", ".subckt tarps_amp_far b vss", ".subckt tarps_amp a b vss"]
    assert "xcore a b vss tarps_amp_core" in text.splitlines() and "xfar b vss tarps_amp_far L=2" in text.splitlines()
    assert text.index("** sym_path: amp/amp_core.sym") < text.index(".subckt tarps_amp_core")
    assert text.index("** sch_path: amp.sch") > text.index(".subckt tarps_amp_far")
    assert text.rstrip().endswith(".ends\n\n.end") and "\n\n\n" not in text and text.count("L=7 ") == 2


def test_sheet_twice_fails():
    text = SHEETS.replace(".subckt amp_far", ".subckt amp_core")
    with pytest.raises(ValueError, match="defined twice"):
        netlist.substitute(text, {"core": {"l": 7.0}}, "tarps_amp")


def test_one_subcircuit():
    text = netlist.substitute(SHEETS, {"core": {"l": 7.0}}, "tarps_amp")
    assert netlist.subcircuit(text, "tarps_amp_far") == (".subckt tarps_amp_far b vss\nXR2 b vss vss "
                                                         "sky130_fd_pr__res_xhigh_po_0p35 L=7 mult=1 m=1\n.ends\n")
    with pytest.raises(ValueError, match="defines tarps_amp_near 0 times"):
        netlist.subcircuit(text, "tarps_amp_near")
    with pytest.raises(ValueError, match="defines tarps_amp_far 2 times"):
        netlist.subcircuit(text + text, "tarps_amp_far")


def test_tia_netlist_from_xschem(tmp_path):
    assert netlist.block("tia", tmp_path / "tarps_tia.spice") == ["tarps_tia", "tarps_tia_signal", "tarps_tia_control"]
    text = (tmp_path / "tarps_tia.spice").read_text()
    heads = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert heads == [".subckt tarps_tia_signal in out e vdd vss", ".subckt tarps_tia_control in out agc e vdd vss",
                     ".subckt tarps_tia in out agc vdd vss"]
    assert "xsig in out e vdd vss tarps_tia_signal" in text and "xctl in out agc e vdd vss tarps_tia_control" in text
    assert "%" not in text
    assert nets.resolve(text) == {name: nets.hierarchical(name) for name in nets.HOMES}
    for cell in ("tarps_tia_signal", "tarps_tia_control"):
        alone = (tmp_path / f"{cell}.spice").read_text()
        assert alone.count(".subckt") == 1 and alone.endswith(netlist.subcircuit(text, cell))


def test_pair_and_its_dummies(tmp_path):
    from tarps import pairs
    netlist.block("tia", tmp_path / "tarps_tia.spice")
    text = (tmp_path / "tarps_tia_control.spice").read_text().replace("\n+", " ")
    params = netlist.parameters(netlist.ROOT / "blocks/tia/params.toml")["pair"]
    assert params["fingers"] % 4 == 0 and params["dummies"] == pairs.DUMMIES["common_centroid"]
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("XMA")}
    assert lines["XMAP"][1:5] == ["da", "agc", "ta", "vss"] and lines["XMAN"][1:5] == ["vdd", "ina", "ta", "vss"]
    assert lines["XMAPD"][1:5] == ["ta", "agc", "ta", "vss"] and lines["XMAND"][1:5] == ["ta", "ina", "ta", "vss"]
    for name, count in (("XMAP", params["fingers"]), ("XMAN", params["fingers"]), ("XMAPD", params["dummies"]),
                        ("XMAND", params["dummies"])):
        assert f"m={count}" in lines[name] and f"W={params['w_finger']:g}" in lines[name]
