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
