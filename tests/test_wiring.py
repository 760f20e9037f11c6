import json
import subprocess
import sys
from pathlib import Path

import pytest

from cases import wiring as cases
from tarps import wiring

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"


def run(capsys, path, names, cell=None):
    status = wiring.main([str(path), *names] + (["--cell", cell] if cell else []))
    output = capsys.readouterr()
    return status, output.out, output.err


def figures(text):
    lines = [line.split(" = ") for line in text.splitlines()]
    assert all(len(line) == 2 and line[0].startswith("wiring_fF ") for line in lines), text
    return {line[0][len("wiring_fF "):]: float(line[1]) for line in lines}


def test_nets_and_total(tmp_path, capsys):
    status, out, err = run(capsys, cases.write(tmp_path), ["in", "n1", "n2", "n3", "out", "vss"])
    assert status == 0, err
    found = figures(out)
    assert list(found) == [*cases.FIGURES, "total"]
    for name, value in cases.FIGURES.items():
        assert found[name] == pytest.approx(value, abs=1e-9)
    assert found["total"] == pytest.approx(cases.TOTAL, abs=1e-9)
    assert "wiring_fF n2 = 0\n" in out


def test_whole_name_and_case(tmp_path, capsys):
    status, out, err = run(capsys, cases.write(tmp_path), ["x1_n4", "IN"], cell=cases.CELL)
    assert status == 0, err
    assert out.splitlines()[:2] == ["wiring_fF x1_n4 = 0", "wiring_fF IN = 1.75"]


def test_absent_net(tmp_path, capsys):
    """The default list names fsrc, which this netlist lacks."""
    status, out, err = run(capsys, cases.write(tmp_path), [])
    assert status == 1
    assert out == ""
    assert f"{cases.CELL}: no net fsrc" in err


@pytest.mark.parametrize("text, name, candidates", [
    (cases.NETLIST, "n4", "x1_n4, x2_n4"),
    (cases.NETLIST.replace("Cw5 out vss", "Cw5 n5 x1_n5"), "n5", "n5, x1_n5"),
])
def test_name_of_two_nets(tmp_path, capsys, text, name, candidates):
    status, out, err = run(capsys, cases.write(tmp_path, text), ["in", name])
    assert status == 1
    assert f"{name} could be any of {candidates}; give the whole name" in err


@pytest.mark.parametrize("old, new, says", [
    ("Cw5 out vss 1.5e-15", "Cw5 out vss 1.5e-1S", "cannot read the value of 'Cw5 out vss 1.5e-1S'"),
    ("Cw5 out vss 1.5e-15", "Cw5 out 1.5e-15", "cannot read 'Cw5 out 1.5e-15'"),
    ("Cw5 out vss 1.5e-15", "Cw5 out vss c=1.5e-15", "cannot read 'Cw5 out vss c=1.5e-15'"),
    ("Cw5 out vss 1.5e-15", "L5 out vss 1n", "a L element is not read"),
    (".ends", "", "has no .ends"),
])
def test_garbled_line(tmp_path, capsys, old, new, says):
    assert old in cases.NETLIST
    status, out, err = run(capsys, cases.write(tmp_path, cases.NETLIST.replace(old, new)), ["in"])
    assert status == 1
    assert out == ""
    assert says in err


def test_missing_file(tmp_path, capsys):
    status, out, err = run(capsys, tmp_path / "absent.spice", ["in"])
    assert status == 1
    assert "absent.spice: no such file" in err


def test_real_total_against_signoff():
    """Our total on the stage's real extraction is signoff's figure of the same run."""
    report = json.loads((FIXTURES / "signoff" / "primitives_report.json").read_text())
    figure = report["figures"]["tarps_tia_stage.wiring_fF"]
    netlist = FIXTURES / "extracted" / "tarps_tia_stage.spice"
    result = subprocess.run([sys.executable, "-m", "tarps.wiring", str(netlist), "in", "out"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["total"] == pytest.approx(figure, rel=1e-3)
    assert found["in"] == pytest.approx(12.59, abs=0.01)
    assert found["out"] == pytest.approx(17.71, abs=0.01)
