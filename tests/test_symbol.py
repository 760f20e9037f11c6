import re
from pathlib import Path

import pytest

from tarps import symbol

ROOT = Path(__file__).resolve().parent.parent
TIA = ROOT / "blocks" / "tia"


def symbol_pins(text):
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=(\S+)\}", text, re.M)


def test_sheet_pins_in_order():
    assert symbol.pins((TIA / "tia_signal.sch").read_text()) == [
        ("in", "in"), ("out", "out"), ("e", "in"), ("vdd", "inout"), ("vss", "inout")]
    assert [label for label, _ in symbol.pins((TIA / "tia_control.sch").read_text())] == [
        "in", "out", "agc", "e", "vdd", "vss"]


@pytest.mark.parametrize("sheet", ["tia_signal.sch", "tia_control.sch"])
def test_committed_symbols_are_generated(sheet):
    drawn = (TIA / sheet).with_suffix(".sym").read_text()
    assert drawn == symbol.draw((TIA / sheet).read_text(), sheet)
    assert f"written by python3 -m tarps.symbol from {sheet}" in drawn.splitlines()[1]
    assert symbol_pins(drawn) == symbol.pins((TIA / sheet).read_text())


@pytest.mark.parametrize("block", ["tia", "tia_stage"])
def test_block_symbols_name_the_cell(block):
    sheet = ROOT / "blocks" / block / f"{block}.sch"
    drawn = sheet.with_suffix(".sym").read_text()
    assert symbol.block_cell(sheet) == f"tarps_{block}"
    assert drawn == symbol.draw(sheet.read_text(), sheet.name, f"tarps_{block}")
    assert f'format="@name @pinlist tarps_{block}"' in drawn and "spice_primitive=true" in drawn
    assert symbol_pins(drawn) == symbol.pins(sheet.read_text())


def test_sheet_is_no_block():
    assert symbol.block_cell(TIA / "tia_signal.sch") is None


@pytest.mark.xfail(raises=RuntimeError, strict=True,
                   reason="xschem writes the right netlist for this bench but exits 10, which tarps.netlist.xschem "
                          "refuses; the cause is not found yet")
def test_bench_places_the_block(tmp_path):
    """xschem netlists the TIA's symbol as one line naming tarps_tia, its nets in the block's port order."""
    from tarps import netlist
    bench = tmp_path / "bench.sch"
    placed, _ = symbol.places(symbol.pins((TIA / "tia.sch").read_text()))
    nets = {"vss": "GND"}
    bench.write_text("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                     "C {tia/tia.sym} 0 0 0 0 {name=x1}\n"
                     + "".join(f"C {{lab_pin.sym}} {x} {y} 0 {1 if x > 0 else 0} "
                               f"{{name=l{row} lab={nets.get(label, label)}}}\n"
                               for row, (label, _, x, y) in enumerate(placed)))
    text = netlist.xschem(bench, tmp_path)
    assert re.search(r"^x1 in out agc vdd GND tarps_tia$", text, re.M)
    assert ".subckt tarps_tia" not in text and "sky130_fd_pr" not in text


def test_outputs_on_the_right():
    placed, rows = symbol.places([("a", "in"), ("y", "out"), ("vdd", "inout")])
    assert placed == [("a", "in", -120, 0), ("y", "out", 120, 0), ("vdd", "inout", -120, 20)] and rows == 2


def test_write(tmp_path):
    sheet = tmp_path / "cell.sch"
    sheet.write_text("C {ipin.sym} 0 0 0 0 {name=p1 lab=a}\nC {iopin.sym} 0 40 0 0 {name=p2 lab=vss}\n")
    assert symbol.write(sheet) == tmp_path / "cell.sym"
    assert symbol_pins((tmp_path / "cell.sym").read_text()) == [("a", "in"), ("vss", "inout")]


@pytest.mark.parametrize("text, match", [
    ("C {lab_pin.sym} 0 0 0 0 {name=l1 lab=a}\n", "no pins"),
    ("C {ipin.sym} 0 0 0 0 {name=p1}\n", "no plain lab="),
    ("C {ipin.sym} 0 0 0 0 {name=p1 lab=a[3:0]}\n", "no plain lab="),
    ("C {ipin.sym} 0 0 0 0 {name=p1 lab=a}\nC {opin.sym} 0 0 0 0 {name=p2 lab=A}\n", "pin a is placed twice"),
], ids=["no pins", "no label", "bus", "twice"])
def test_refused(text, match):
    with pytest.raises(ValueError, match=match):
        symbol.draw(text, "cell.sch")


def test_missing_sheet(tmp_path):
    with pytest.raises(ValueError, match="absent.sch"):
        symbol.write(tmp_path / "absent.sch")
