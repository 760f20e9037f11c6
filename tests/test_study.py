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
