import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cases import files, pairs
from tarps import check_centroids

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "shift_pair.py"


def run(capsys, folder, cases, names=None):
    for case in cases:
        case.write(folder)
    listed = pairs.write_list(folder, names if names is not None else [case.name for case in cases])
    status = check_centroids.main(["--list", str(listed), str(folder)])
    output = capsys.readouterr()
    return status, output.out + output.err


@pytest.mark.parametrize("dummy", ["tied", None])
def test_good_pair(tmp_path, capsys, dummy):
    status, output = run(capsys, tmp_path, [pairs.Pair(dummy=dummy)])
    assert status == 0, output
    assert output.strip() == "centroid check: 1 pair has A and B centroids within 5 nm in x and y"


@pytest.mark.parametrize("side", ["A", "B"])
@pytest.mark.parametrize("dx, dy", [(5, 0), (-5, 0), (0, 5), (0, -5)])
def test_side_moved_one_step(tmp_path, capsys, side, dx, dy):
    status, output = run(capsys, tmp_path, [pairs.Pair(move=(side, dx, dy))])
    assert status == 1
    line = next(line for line in output.splitlines() if "the centroids of A" in line)
    assert "tarps_case_pair.gds: tarps_case_pair:" in line
    a, b = (1.125 + dx / 1000, 1.75 + dy / 1000), (1.125, 1.75)
    if side == "B":
        a, b = b, a
    assert f"A ({a[0]:.4f}, {a[1]:.4f}) um and B ({b[0]:.4f}, {b[1]:.4f}) um" in line
    assert "5.00 nm apart" in line or "5.00 nm in y" in line


@pytest.mark.parametrize("shift, status", [(5, 0), (15, 0), (-15, 0), (20, 1), (-20, 1)])
def test_one_of_four_moved(tmp_path, capsys, shift, status):
    """One A gate of four moves; the centroid moves a quarter as far, and fails from 5 nm on."""
    found, output = run(capsys, tmp_path, [pairs.Pair(move=("A", shift, 0), first_only=True)])
    assert found == status, output


def test_open_dummy_is_a_real_device(tmp_path, capsys):
    """Untied, the dummy's far column is a net of its own, so the dummy is an A device off centre."""
    status, output = run(capsys, tmp_path, [pairs.Pair(dummy="open")])
    assert status == 1
    assert "the centroids of A" in output


@pytest.mark.parametrize("side, labels", [
    ("B", {(0, 2): "", (1, 0): "", (1, 4): ""}),
    ("A", {(0, 0): "", (0, 4): "", (0, 5): "", (1, 2): ""}),
])
def test_missing_side(tmp_path, capsys, side, labels):
    status, output = run(capsys, tmp_path, [pairs.Pair(labels=labels)])
    assert status == 1
    assert f"tarps_case_pair has no {side} device (none with a source or drain on D{side})" in output


def test_device_on_both(tmp_path, capsys):
    status, output = run(capsys, tmp_path, [pairs.Pair(labels={(0, 1): "DB"})])
    assert status == 1
    assert "the device with its gate at (0.4050, 0.5000) um is on both DA and DB" in output


def test_missing_list(tmp_path, capsys):
    assert check_centroids.main(["--list", str(tmp_path / "pairs.list"), str(tmp_path)]) == 1
    assert "pairs.list: no such list" in capsys.readouterr().err


@pytest.mark.parametrize("content", ["", "\n  \n"])
def test_empty_list(tmp_path, capsys, content):
    listed = tmp_path / "pairs.list"
    listed.write_text(content)
    assert check_centroids.main(["--list", str(listed), str(tmp_path)]) == 1
    assert "names no top cell" in capsys.readouterr().err


def test_missing_file(tmp_path, capsys):
    status, output = run(capsys, tmp_path, [pairs.Pair()], ["tarps_case_pair", "tarps_case_absent"])
    assert status == 1
    assert "tarps_case_absent.gds: no such file" in output


def test_missing_cell(tmp_path, capsys):
    case = pairs.Pair()
    (tmp_path / "tarps_case_elsewhere.gds").write_bytes(case.write(tmp_path).read_bytes())
    status, output = run(capsys, tmp_path, [], ["tarps_case_elsewhere"])
    assert status == 1
    assert "no cell tarps_case_elsewhere" in output


@pytest.mark.parametrize("damage", [files.truncated, files.scrambled])
def test_garbled_file(tmp_path, capsys, damage):
    damage(pairs.Pair().write(tmp_path))
    listed = pairs.write_list(tmp_path, ["tarps_case_pair"])
    assert check_centroids.main(["--list", str(listed), str(tmp_path)]) == 1
    assert "unreadable GDS" in capsys.readouterr().err


def make(build):
    return subprocess.run(["make", "check-centroids", f"BUILD={build}", f"PYTHON={sys.executable}"], cwd=ROOT,
                          capture_output=True, text=True)


def test_make_target_fails_without_a_list(tmp_path):
    result = make(tmp_path)
    assert result.returncode != 0
    assert "pairs.list: no such list" in result.stderr


def test_make_target_reads_the_build(tmp_path):
    (tmp_path / "gds").mkdir()
    pairs.Pair().write(tmp_path / "gds")
    pairs.write_list(tmp_path, ["tarps_case_pair"])
    result = make(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "1 pair has A and B centroids within 5 nm" in result.stdout


def test_build_lists_the_common_centroid_pairs(real_build):
    assert (real_build / "pairs.list").read_text() == "tarps_test_pair_centroid\ntarps_tia_error_pair\n"


def test_real_build(real_build):
    result = make(real_build)
    assert result.returncode == 0, result.stderr
    # a make run inside make test adds its own directory lines
    assert "centroid check: 2 pairs have A and B centroids within 5 nm in x and y" in result.stdout.splitlines()


def test_planted_fault(real_build, tmp_path):
    project = tmp_path / "project"
    project.mkdir()
    shutil.copy(ROOT / "Makefile", project)
    shutil.copytree(ROOT / "tarps", project / "tarps", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(real_build, project / "build")

    planted = subprocess.run([sys.executable, str(FAULT), "build/gds/tarps_test_pair_centroid.gds"], cwd=project,
                             check=True, capture_output=True, text=True)
    assert "moved 10 fingers on GA by 5 nm in x" in planted.stdout
    result = subprocess.run(["make", "check-centroids", f"PYTHON={sys.executable}"], cwd=project, capture_output=True,
                            text=True)
    assert result.returncode != 0
    broken = [line for line in result.stderr.splitlines() if "not under 5 nm" in line]
    assert len(broken) == 1 and "tarps_test_pair_centroid.gds" in broken[0], result.stderr
    assert "5.00 nm apart in x and 0.00 nm in y" in broken[0]
