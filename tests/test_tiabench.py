import pytest

from cases import tiabench as cases
from tarps import kit, tiabench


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
        tiabench.ac("", "", 1.65, tmp_path)


@pytest.mark.parametrize("garbled", ["bw_mhz = nan", "bw_mhz = ", "bw_mhz = 512.3 MHz"])
def test_ac_garbled_figure(monkeypatch, tmp_path, garbled):
    canned(monkeypatch, cases.AC_OUTPUT.replace("bw_mhz = 512.3456", garbled))
    with pytest.raises(RuntimeError, match="printed no bw_mhz"):
        tiabench.ac("", "", 1.65, tmp_path)


def test_ac_value_on_the_next_line(monkeypatch, tmp_path):
    canned(monkeypatch, "zt_ohm =\n4000\nbw_mhz = 900\npeaking_db = 0.5\nvin_v = 0.7\n")
    with pytest.raises(RuntimeError):
        tiabench.ac(".subckt tarps_tia\n.ends\n", "* header\n", 1.5, tmp_path)
