import shutil
from pathlib import Path

import pytest

from tarps import build, netlist, symbol

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "block"


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project whose only block, amp, places the sheet amp_core; its layout script draws that sheet."""
    root = tmp_path / "project"
    folder = root / "blocks" / "amp"
    shutil.copytree(CASE, folder)
    shutil.copy(ROOT / "xschemrc", root / "xschemrc")
    symbol.write(folder / "amp_core.sch")
    monkeypatch.setattr(build, "ROOT", root)
    monkeypatch.setattr(netlist, "ROOT", root)
    return root


def test_layout_of_a_sheet(project):
    output = project / "build"
    build.main(["--build", str(output)])
    assert (output / "tops.list").read_text().splitlines()[-1] == "tarps_amp_core"
    assert (output / "gds" / "tarps_amp_core.gds").is_file()

    whole = (output / "schematic" / "tarps_amp.spice").read_text()
    heads = [line for line in whole.splitlines() if line.startswith(".subckt")]
    assert heads == [".subckt tarps_amp_core a b vss", ".subckt tarps_amp a b vss"]
    assert "xcore a b vss tarps_amp_core" in whole.splitlines()
    alone = (output / "schematic" / "tarps_amp_core.spice").read_text().splitlines()
    start = whole.splitlines().index(heads[0])
    assert alone[0].startswith("* tarps_amp_core: ") and alone[-1] == ".ends"
    assert alone[1:] == whole.splitlines()[start:start + len(alone) - 1]
    assert "L=7 " in "\n".join(alone) and "%" not in whole


def test_block_without_layout(project):
    (project / "blocks" / "amp" / "layout.py").unlink()
    output = project / "build"
    build.main(["--build", str(output)])
    assert "tarps_amp" not in (output / "tops.list").read_text()
    assert "tarps_amp_core" not in (output / "tops.list").read_text()
    assert (output / "schematic" / "tarps_amp.spice").is_file()
    assert (output / "schematic" / "tarps_amp_core.spice").is_file()


def test_layout_of_no_sheet(project):
    script = project / "blocks" / "amp" / "layout.py"
    script.write_text(script.read_text().replace('"tarps_amp_core"', '"tarps_amp_other"'))
    with pytest.raises(ValueError, match="draws tarps_amp_other, which is none of the sheets tarps_amp, tarps_amp_"):
        build.main(["--build", str(project / "build")])


def test_stale_symbol(project):
    sheet = project / "blocks" / "amp" / "amp_core.sch"
    sheet.write_text(sheet.read_text().replace("{name=p1 lab=a}", "{name=p1 lab=c}"))
    with pytest.raises(ValueError, match="amp_core.sym does not match the pins of amp_core.sch"):
        build.main(["--build", str(project / "build")])


def test_fresh_block_symbol(project):
    symbol.write(project / "blocks" / "amp" / "amp.sch")
    build.main(["--build", str(project / "build")])
    assert 'format="@name @pinlist tarps_amp"' in (project / "blocks" / "amp" / "amp.sym").read_text()


def test_stale_block_symbol(project):
    sheet = project / "blocks" / "amp" / "amp.sch"
    symbol.write(sheet)
    sheet.write_text(sheet.read_text().replace("lab=a}", "lab=c}", 1))
    with pytest.raises(ValueError, match="amp.sym does not match the pins of amp.sch"):
        build.main(["--build", str(project / "build")])


def test_block_symbol_drawn_as_a_sheet(project):
    """A block's symbol that descends into the sheets, as a sheet's symbol does, is refused."""
    sheet = project / "blocks" / "amp" / "amp.sch"
    (project / "blocks" / "amp" / "amp.sym").write_text(symbol.draw(sheet.read_text(), sheet.name))
    with pytest.raises(ValueError, match="amp.sym does not match the pins of amp.sch"):
        build.main(["--build", str(project / "build")])
