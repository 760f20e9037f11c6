import subprocess
import sys
from pathlib import Path

import pytest

from cases import files, rings
from tarps import check_files

ROOT = Path(__file__).resolve().parent.parent


def run(capsys, folder, names):
    listed = rings.write_list(folder, names, "cells.list")
    status = check_files.main(["--list", str(listed), str(folder)])
    output = capsys.readouterr()
    return status, output.out + output.err


def test_good_file(tmp_path, capsys):
    path = files.good(tmp_path)
    status, output = run(capsys, tmp_path, [path.stem])
    assert status == 0, output
    assert "file check: 1 cell file" in output


@pytest.mark.parametrize("size, status", [(49_998, 0), (50_000, 0), (50_002, 1)])
def test_size_limit(tmp_path, capsys, size, status):
    path = files.sized(tmp_path, size)
    assert path.stat().st_size == size
    found, output = run(capsys, tmp_path, [path.stem])
    assert found == status, output
    if status:
        assert "50,002 bytes is over the 50,000 byte limit" in output


def test_two_defined_cells(tmp_path, capsys):
    path = files.doubled(tmp_path)
    status, output = run(capsys, tmp_path, [path.stem])
    assert status == 1
    assert "2 defined cells" in output


def test_misnamed_cell(tmp_path, capsys):
    path = files.misnamed(tmp_path)
    status, output = run(capsys, tmp_path, [path.stem])
    assert status == 1
    assert "defines cell tarps_case_other, expected tarps_case_file" in output


def test_missing_file(tmp_path, capsys):
    path = files.good(tmp_path)
    status, output = run(capsys, tmp_path, [path.stem, "tarps_case_absent"])
    assert status == 1
    assert "tarps_case_absent.gds: no such file" in output


@pytest.mark.parametrize("damage", [files.truncated, files.scrambled])
def test_garbled_file(tmp_path, capsys, damage):
    path = damage(files.good(tmp_path))
    status, output = run(capsys, tmp_path, [path.stem])
    assert status == 1
    assert "unreadable GDS" in output


def test_empty_list(tmp_path, capsys):
    status, output = run(capsys, tmp_path, [])
    assert status == 1
    assert "names no cell" in output


def test_missing_list(tmp_path, capsys):
    assert check_files.main(["--list", str(tmp_path / "cells.list"), str(tmp_path)]) == 1
    assert "no such list" in capsys.readouterr().err


def test_real_build(real_build):
    result = subprocess.run([sys.executable, "-m", "tarps.check_files", "--list", str(real_build / "cells.list"),
                             str(real_build / "cells")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "file check:" in result.stdout
