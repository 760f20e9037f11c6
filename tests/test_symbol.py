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


def bench(path, driven=True):
    """A bench sheet with the TIA's symbol and a label on each pin; driven adds a current source into in."""
    placed, _ = symbol.places(symbol.pins((TIA / "tia.sch").read_text()))
    nets = {"vss": "GND"}
    text = ("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
            "C {tia/tia.sym} 0 0 0 0 {name=x1}\n"
            + "".join(f"C {{lab_pin.sym}} {x} {y} 0 {1 if x > 0 else 0} {{name=l{row} lab={nets.get(label, label)}}}\n"
                      for row, (label, _, x, y) in enumerate(placed)))
    if driven:
        text += ("C {isource.sym} -300 30 0 0 {name=Iin value=\"dc 0 ac 1\"}\n"
                 "C {lab_pin.sym} -300 0 0 0 {name=a lab=in}\nC {gnd.sym} -300 60 0 0 {name=b lab=GND}\n")
    path.write_text(text)
    return path


def test_bench_places_the_block(tmp_path):
    """xschem netlists the TIA's symbol as one line naming tarps_tia, its nets in the block's port order."""
    from tarps import netlist
    text = netlist.xschem(bench(tmp_path / "bench.sch"), tmp_path)
    assert re.search(r"^x1 in out agc vdd GND tarps_tia$", text, re.M)
    assert ".subckt tarps_tia" not in text and "sky130_fd_pr" not in text


# an input pin's net with nothing to drive it is an ERC error, so xschem exits 10 though it writes the netlist
def test_bench_with_undriven_input_refused(tmp_path):
    from tarps import netlist
    with pytest.raises(RuntimeError, match=r"exit 10\): Error: undriven node: in"):
        netlist.xschem(bench(tmp_path / "bench.sch", driven=False), tmp_path)
    assert re.search(r"^x1 in out agc vdd GND tarps_tia$", (tmp_path / "bench.spice").read_text(), re.M)


# xschem exits 0 for a symbol it cannot find and leaves a comment where the instance would be
def test_bench_with_missing_symbol_refused(tmp_path):
    from tarps import netlist
    sheet = tmp_path / "bench.sch"
    sheet.write_text("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                     "C {tia/absent.sym} 0 0 0 0 {name=x1}\n")
    with pytest.raises(RuntimeError, match=r"exit 0\): .*Symbol not found: tia/absent.sym; x1 - +absent +IS MISSING"):
        netlist.xschem(sheet, tmp_path)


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
