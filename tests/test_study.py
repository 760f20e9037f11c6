import pytest

from tarps import study
from tests.cases import study as cases


def test_splice_swaps_only_the_drawn_cell():
    text = study.splice(cases.SCHEMATIC, cases.EXTRACTED, "tarps_tia_signal")
    assert "Cw4 fsrc n3" in text and "R86 fsrc out" in text
    assert "RSTRAP" not in text
    assert "XMAP da agc ta vss" in text and "xsig in out e vdd vss tarps_tia_signal" in text
    assert text.count(".subckt") == 3
    # the extracted cell keeps its place ahead of its user
    assert text.index("Cw4") < text.index(".subckt tarps_tia in")


@pytest.mark.parametrize("schematic, extracted, words", [
    (cases.SCHEMATIC, cases.TURNED, "ports out in e vdd vss are not the schematic's in out e vdd vss"),
    (cases.SCHEMATIC, cases.CUT, "the extraction: tarps_tia_signal has no .ends"),
    (cases.SCHEMATIC, "", "the extraction defines tarps_tia_signal 0 times"),
    (cases.SCHEMATIC + cases.EXTRACTED, cases.EXTRACTED, "the schematic defines tarps_tia_signal 2 times"),
    (cases.SCHEMATIC.replace(".subckt tarps_tia_signal in out e vdd vss", ".subckt tarps_tia_signal in out\n+ e vdd vss"),
     cases.EXTRACTED, "runs on to a second line"),
])
def test_splice_refuses(schematic, extracted, words):
    with pytest.raises(ValueError, match=words):
        study.splice(schematic, extracted, "tarps_tia_signal")


def test_points_read_the_specification_corners():
    table = study.corners()
    where = study.point("ss_rhigh temp=0 vdd=1.65", table)
    assert where == {"label": "ss_rhigh temp=0 vdd=1.65", "process": "ss", "res": "high", "cap": "high",
                     "vdd": 1.65, "temp": 0.0}
    assert study.point("fs_rlow temp=85 vdd=1.35", table)["res"] == "low"


@pytest.mark.parametrize("text, words", [
    ("nokit_rhigh temp=0 vdd=1.65", "no corner nokit_rhigh"),
    ("ss_rhigh vdd=1.65", "unreadable point"),
    ("ss_rhigh temp=0 vdd=", "unreadable point"),
])
def test_points_refuse(text, words):
    with pytest.raises(ValueError, match=words):
        study.point(text, study.corners())


def test_corners_need_a_readable_file(tmp_path):
    with pytest.raises(ValueError, match="No such file"):
        study.corners(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(ValueError, match="garbled.toml"):
        study.corners(garbled)


def state(current, pm, average=None):
    return {"current": current, "average": current if average is None else average, "pm_deg": pm,
            "reason": "" if pm is not None else "|T| stays under 0 dB"}


@pytest.mark.parametrize("results", [
    [state(0, 61.0), state(50e-6, 54.1, 50e-6), state(0, 54.2, 50e-6)],
    [state(0, 54.2, 50e-6), state(50e-6, 54.1, 50e-6), state(0, 61.0)],
])
def test_least_margin_either_order(results):
    assert study.least_margin(results)["pm_deg"] == 54.1


def test_least_margin_refuses_a_state_without_crossing():
    with pytest.raises(ValueError, match="1000 uA on the 1000 uA state has no phase margin"):
        study.least_margin([state(0, 61.0), state(1e-3, None)])
    with pytest.raises(ValueError, match="no AGC state"):
        study.least_margin([])


def test_without_takes_out_every_capacitor_on_the_net():
    text = cases.EXTRACTED + "Cw5 n3__2 vss 2e-15\nCw6 n1 vss 3e-15\n"
    left = study.without(text, ["n3"])
    assert "Cw4" not in left and "Cw5" not in left
    assert "Cw6 n1 vss" in left and "R86 fsrc out" in left and "X0 n1 in s1" in left


def test_without_refuses_a_net_with_no_capacitor():
    with pytest.raises(ValueError, match="no parasitic capacitor touches n9"):
        study.without(cases.EXTRACTED, ["n3", "n9"])


def test_noise_needs_a_resistor_body_to_restore(tmp_path):
    where = study.point("fs_rhigh temp=85 vdd=1.35", study.corners())
    with pytest.raises(ValueError, match="no res_xhigh_po"):
        study.run((cases.SCHEMATIC, "schematic", "noise", where, tmp_path))


def test_tc_needs_a_resistor_body_to_rescale(tmp_path):
    where = study.point("ss_rhigh temp=0 vdd=1.65", study.corners())
    with pytest.raises(ValueError, match="no res_xhigh_po"):
        study.run((cases.SCHEMATIC, "schematic", "tc_stb", where, tmp_path))


def test_points_with_res_and_cap_apart():
    where = study.point("ss res=high cap=low temp=0 vdd=1.35", study.corners())
    assert where == {"label": "ss res=high cap=low temp=0 vdd=1.35", "process": "ss", "res": "high", "cap": "low",
                     "vdd": 1.35, "temp": 0.0}
    assert study.point("tt res=typ cap=typ temp=27 vdd=1.5", study.corners())["process"] == "tt"


def test_points_expand_every_combination_in_order():
    found = study.points("ss,ff res=high,low cap=low temp=0,85 vdd=1.35,1.65", study.corners())
    assert len(found) == 16
    assert [where["label"] for where in found[:3]] == ["ss res=high cap=low temp=0 vdd=1.35",
                                                       "ss res=high cap=low temp=0 vdd=1.65",
                                                       "ss res=high cap=low temp=85 vdd=1.35"]
    assert found[-1]["label"] == "ff res=low cap=low temp=85 vdd=1.65"
    corners = study.points("ss_rhigh,fs_rlow temp=-40 vdd=1.35", study.corners())
    assert [(where["process"], where["res"], where["temp"]) for where in corners] == [("ss", "high", -40.0),
                                                                                   ("fs", "low", -40.0)]


@pytest.mark.parametrize("text, words", [
    ("ss res=high temp=0 vdd=1.35", "unreadable point"),
    ("ss cap=low res=high temp=0 vdd=1.35", "unreadable point"),
    ("ss_rhigh res=high cap=low temp=0 vdd=1.35", "ss_rhigh is not a process"),
    ("ss res=hot cap=low temp=0 vdd=1.35", "res hot is not one of"),
    ("ss res=high cap=high,mid temp=0 vdd=1.35", "cap mid is not one of"),
    ("ss_rhigh,ss_rhigh temp=0 vdd=1.35", "name list"),
    ("ss_rhigh temp=0,,85 vdd=1.35", "unreadable point"),
    ("ss_rhigh temp=0 vdd=1.35,", "unreadable point"),
    ("ss_rhigh temp=0 vdd=1.3.5", "vdd '1.3.5' is not a number"),
    ("ss_rhigh,ff_rlow temp=0 vdd=1.35", "names 2 points, not one"),
])
def test_points_refuse_more(text, words):
    with pytest.raises(ValueError, match=words):
        study.point(text, study.corners())


def test_limits_of_the_judged_rows():
    bounds = study.limits()
    assert bounds["zt"] == (2500, None) and bounds["bw"] == (400, None)
    assert bounds["pm"] == (45, None) and bounds["pm_tc"] == (45, None)
    assert bounds["pwd"] == (None, 20)


def test_limits_refuse(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(cases.LIMITS)
    with pytest.raises(ValueError, match="no row bw"):
        study.limits(path)
    with pytest.raises(ValueError, match="none.toml"):
        study.limits(tmp_path / "none.toml")


def test_limits_refuse_a_row_without_bound(tmp_path):
    text = "".join(f'[[spec]]\nname = "{name}"\nmin = 1\n' for name in ("zt", "bw", "pm_tc", "noise", "pwd"))
    path = tmp_path / "limits.toml"
    path.write_text(text + '[[spec]]\nname = "pm"\n')
    with pytest.raises(ValueError, match="row pm has no bound"):
        study.limits(path)


def row(bench, **figures):
    return {"point": "ss res=high cap=low temp=0 vdd=1.35", "variant": "extracted", "bench": bench, **figures}


@pytest.mark.parametrize("bench, figures, met", [
    ("ac", {"zt_ohm": 2500.0, "bw_mhz": 400.0}, [True, True]),
    ("ac", {"zt_ohm": 2499.9, "bw_mhz": 400.1}, [False, True]),
    ("ac", {"zt_ohm": 2500.1, "bw_mhz": 399.9}, [True, False]),
    ("stb", {"pm_deg": 44.99}, [False]),
    ("tc_stb", {"pm_deg": 45.01}, [True]),
    ("pwd", {"pwd_pct": 20.0, "agc_drift_mv": 4.99}, [True]),
    ("pwd", {"pwd_pct": 20.01, "agc_drift_mv": 0.0}, [False]),
    ("tc_pwd", {"pwd_pct": 12.0, "agc_drift_mv": -5.01}, [False]),
    ("tc_pwd", {"pwd_pct": 100.0, "agc_drift_mv": 0.0}, [False]),
])
def test_judge_each_figure_at_its_bound(bench, figures, met):
    verdicts = study.judge(row(bench, **figures), study.limits())
    assert [verdict[3] for verdict in verdicts] == met


def test_judge_names_rows_and_bounds():
    verdicts = study.judge(row("ac", zt_ohm=3000.0, bw_mhz=500.0), study.limits())
    assert verdicts == [("zt", 3000.0, ">= 2500", True), ("bw", 500.0, ">= 400", True)]
    assert study.judge(row("pwd", pwd_pct=21.0, agc_drift_mv=0.0), study.limits())[0][2] == "<= 20"


@pytest.mark.parametrize("figures", [{"bw_mhz": 500.0}, {"zt_ohm": float("nan"), "bw_mhz": 500.0},
                                     {"zt_ohm": "3000", "bw_mhz": 500.0}])
def test_judge_refuses_a_missing_figure(figures):
    with pytest.raises(ValueError, match="has no zt_ohm"):
        study.judge(row("ac", **figures), study.limits())


def test_execute_keeps_the_order_and_lists_failures():
    results, failed = study.execute(cases.square, [3, -1, 2, -4, 5], 2)
    assert results == [9, None, 4, None, 25]
    assert failed == [(1, "-1 is negative"), (3, "-4 is negative")]


def test_table_lists_every_figure_and_failure():
    rows = [row("ac", zt_ohm=2499.6, bw_mhz=636.14), row("stb", pm_deg=51.123, state="0 uA of 50 uA"),
            row("pwd", pwd_pct=12.449, agc_drift_mv=0.78)]
    text = study.table(rows, [("fs res=low cap=high temp=85 vdd=1.35", "stb", "1000 uA on the\n1000 uA state has no "
                                                                               "phase margin")], study.limits())
    lines = text.splitlines()
    assert lines[0] == lines[2] == lines[-1] and set(lines[0]) == {"=", " "}
    body = [line.split("  ") for line in lines[3:-1]]
    assert len(body) == 5
    assert "2500 ohm" in lines[3] and lines[3].endswith("missed")
    assert "636.1 MHz" in lines[4] and lines[4].endswith("met")
    assert "51.12 deg (0 uA of 50 uA)" in lines[5] and "12.45 %" in lines[6] and "<= 20 %" in lines[6]
    assert lines[7].startswith("fs res=low cap=high temp=85 vdd=1.35") and lines[7].endswith(
        "missed, 1000 uA on the 1000 uA state has no phase margin")
    # every column starts where the rule's column does
    starts = [index for index, char in enumerate(lines[0]) if char == "=" and (index == 0 or lines[0][index - 1] == " ")]
    for line in lines[3:-1]:
        assert all(line[start - 2:start] in ("  ", "") or start == 0 for start in starts)


def test_table_refuses_a_bench_no_row_judges():
    with pytest.raises(ValueError, match="no row judges the agc bench"):
        study.table([], [("tt temp=27 vdd=1.5", "agc", "crashed")], study.limits())


def test_tc_pwd_needs_a_resistor_body_to_rescale(tmp_path):
    where = study.point("ff res=high cap=low temp=85 vdd=1.35", study.corners())
    with pytest.raises(ValueError, match="no res_xhigh_po"):
        study.run((cases.SCHEMATIC, "extracted", "tc_pwd", where, tmp_path))


def test_main_lists_a_failed_run_as_a_miss(tmp_path, capsys):
    netlist = tmp_path / "block.spice"
    netlist.write_text(cases.SCHEMATIC)
    rst = tmp_path / "study.rst"
    status = study.main(["--netlist", str(netlist), "--work", str(tmp_path / "work"), "--jobs", "1", "--rst", str(rst),
                         "--benches", "tc_pwd", "--", "ff_rhigh temp=85 vdd=1.35"])
    assert status == 1
    assert "failed: extracted tc_pwd at ff_rhigh temp=85 vdd=1.35: no res_xhigh_po" in capsys.readouterr().out
    lines = rst.read_text().splitlines()
    assert len(lines) == 5 and lines[3].startswith("ff_rhigh temp=85 vdd=1.35")
    assert lines[3].endswith("missed, no res_xhigh_po in the netlist to rescale")


def fake_runs(monkeypatch, margins):
    """study.main with every stb run replaced by a made-up phase margin, in the order of its points."""
    figures = iter(margins)

    def execute(function, tasks, jobs):
        return [{"variant": task[1], "bench": task[2], "point": task[3]["label"], "pm_deg": next(figures),
                 "state": "0 uA of 300 uA", "cpu_s": 0.0} for task in tasks], []
    monkeypatch.setattr(study, "execute", execute)


@pytest.mark.parametrize("margins, strict, status", [
    ((45.01, 60.0), True, 0), ((44.99, 60.0), True, 1), ((60.0, 44.99), True, 1), ((44.99, 60.0), False, 0)])
def test_strict_fails_on_a_figure_just_under_its_limit(tmp_path, monkeypatch, capsys, margins, strict, status):
    netlist = tmp_path / "block.spice"
    netlist.write_text(cases.SCHEMATIC)
    fake_runs(monkeypatch, margins)
    argv = ["--netlist", str(netlist), "--work", str(tmp_path / "work"), "--benches", "stb", "--",
            "ss res=high cap=low temp=0 vdd=1.65", "ss_rhigh temp=0 vdd=1.65"]
    assert study.main((["--strict"] if strict else []) + argv) == status
    assert f"{sum(value < 45 for value in margins)} figures missed" in capsys.readouterr().out
