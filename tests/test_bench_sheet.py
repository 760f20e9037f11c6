import re

import pytest

from tarps import benchsheet, kit

SHEET_TEXT = benchsheet.SHEET.read_text()


def test_sheet_places_the_block(tmp_path):
    text = benchsheet.sheet_netlist(tmp_path)
    assert re.search(r"^x1 in out agc vdd GND tarps_tia$", text, re.M)
    for line in ("Iin in GND dc 0 ac 1", "Cpd in GND 0.6p m=1", "Cload out GND 100f m=1", "Vdd vdd GND 1.5"):
        assert line in text.splitlines()
    assert ".subckt tarps_tia" not in text.casefold()


def test_sheet_holds_no_paths():
    assert "{tia/tia.sym}" in SHEET_TEXT
    assert str(benchsheet.ROOT) not in SHEET_TEXT and ".include" not in SHEET_TEXT and ".lib" not in SHEET_TEXT
    assert not re.search(r"\{/", SHEET_TEXT)


def test_sheet_starts_like_the_deck(tmp_path):
    drawn = benchsheet.starts(benchsheet.sheet_netlist(tmp_path))
    assert drawn == benchsheet.starts((benchsheet.tiabench.BENCHES / "ac.sp").read_text()) and len(drawn) == 10


def test_other_start_refused(tmp_path):
    text = benchsheet.sheet_netlist(tmp_path).replace("v(agc)=0.6", "v(agc)=0.7")
    with pytest.raises(ValueError, match="another .nodeset"):
        benchsheet.deck(text, PLAIN_CELL, "")


def test_sheet_against_deck(tmp_path, real_build):
    """On the schematic netlist of a fresh build; make bench-sheet runs the same on the extracted block."""
    result = benchsheet.compare(real_build / "schematic/tarps_tia.spice", tmp_path)
    assert result["passed"]
    assert abs(result["zt_difference"]) <= benchsheet.LIMIT and abs(result["bw_difference"]) <= benchsheet.LIMIT


# judge

@pytest.mark.parametrize("factor, passed", [(1.0101, False), (0.9899, False), (1.0099, True), (0.9901, True),
                                            (1.0, True)])
def test_judge_at_the_limit(factor, passed):
    verdict, difference = benchsheet.judge(3697.21 * factor, 3697.21)
    assert verdict is passed and difference == pytest.approx(factor - 1)


@pytest.mark.parametrize("sheet, deck", [(None, 3697.21), (3697.21, None), (float("nan"), 3697.21),
                                         (3697.21, float("inf")), (0.0, 3697.21), (-3697.21, 3697.21),
                                         ("3697.21", 3697.21), (True, 1)])
def test_judge_refuses_a_missing_figure(sheet, deck):
    with pytest.raises(ValueError, match="no figure"):
        benchsheet.judge(sheet, deck)


@pytest.mark.parametrize("output", ["bw_mhz = 724.044\n", "zt_ohm = 3.69.7\nbw_mhz = 724.044\n",
                                    "zt_ohm = nan\nbw_mhz = 724.044\n", "zt_ohm = 3697.21 ohm\nbw_mhz = 724.044\n",
                                    "zt_ohm = 0\nbw_mhz = 724.044\n"],
                         ids=["missing", "two points", "nan", "unit", "zero"])
def test_garbled_figure_refused(output):
    with pytest.raises(ValueError, match="zt_ohm"):
        benchsheet.figures(output, "the sheet's run")


# the command, with ngspice replaced by printed figures

PLAIN_CELL = ".subckt tarps_tia in out agc vdd vss\nR1 in out 3.7k\nR2 agc vss 1meg\n.ends\n"


def printing(sheet_zt, deck_zt="3697.21", bw="724.044"):
    def ngspice(deck, folder):
        zt = sheet_zt if "bench sheet" in deck.splitlines()[0] else deck_zt
        return f"vin_v = 0.774\nzt_ohm = {zt}\nbw_mhz = {bw}\npeaking_db = 0\n"
    return ngspice


@pytest.mark.parametrize("sheet_zt, status", [("3697.21", 0), ("3734.1", 0), ("3734.3", 1), ("3660.3", 0),
                                              ("3660.1", 1), ("garbled", 2)])
def test_command_status(tmp_path, monkeypatch, capsys, sheet_zt, status):
    block = tmp_path / "tarps_tia.spice"
    block.write_text(PLAIN_CELL)
    monkeypatch.setattr(kit, "ngspice", printing(sheet_zt))
    assert benchsheet.main(["--netlist", str(block), "--work", str(tmp_path / "work")]) == status
    out = capsys.readouterr().out
    if status < 2:
        assert f"zt_sheet_ohm = {float(sheet_zt):.4f}" in out and "zt_deck_ohm = 3697.2100" in out
        assert "zt_difference_pct = " in out


def test_command_without_netlist(tmp_path, capsys):
    assert benchsheet.main(["--netlist", str(tmp_path / "absent.spice"), "--work", str(tmp_path)]) == 2
    assert "absent.spice is missing" in capsys.readouterr().err
