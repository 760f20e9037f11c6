import struct
import subprocess
import sys
from pathlib import Path

import pytest

from cases import files

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "floorplan.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def size(path):
    """Width and height of a PNG, from its header."""
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_stage(real_build, tmp_path):
    output = tmp_path / "stage.png"
    result = run(real_build / "gds" / "tarps_tia_stage.gds", "tarps_tia_stage", output,
                 "--box", "M1=0,0,17.5,5", "--box", "R1=6,6.5,12,11")
    assert result.returncode == 0, result.stderr
    width, height = size(output)
    assert width == 800 and 300 < height < 800
    assert output.stat().st_size < 200_000


def test_small_cell(tmp_path):
    path = files.good(tmp_path)
    result = run(path, "tarps_case_cell", tmp_path / "cell.png", "--width", "200")
    assert result.returncode == 0, result.stderr
    assert size(tmp_path / "cell.png") == (200, 200)


@pytest.mark.parametrize("cell, says", [("tarps_case_other", "no cell tarps_case_other"),
                                        ("tarps_case_child", "tarps_case_child is empty")])
def test_wrong_cell(tmp_path, cell, says):
    path = files.good(tmp_path)
    result = run(path, cell, tmp_path / "cell.png")
    assert result.returncode == 1
    assert says in result.stderr
    assert not (tmp_path / "cell.png").exists()


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds", "tarps_case_cell", tmp_path / "cell.png")
    assert result.returncode == 1
    assert "absent.gds: no such file" in result.stderr


def test_garbled_file(tmp_path):
    path = files.scrambled(tmp_path / "cell.gds")
    result = run(path, "tarps_case_cell", tmp_path / "cell.png")
    assert result.returncode == 1
    assert "unreadable GDS" in result.stderr


def test_garbled_box(tmp_path):
    path = files.good(tmp_path)
    result = run(path, "tarps_case_cell", tmp_path / "cell.png", "--box", "M1=0,0,1")
    assert result.returncode == 2
    assert "'M1=0,0,1' is not NAME=x1,y1,x2,y2 (um)" in result.stderr
