import re
import shutil
from pathlib import Path

import pytest

from cases import resistors as cases
from tarps import check_resistors

FIXTURES = Path(__file__).resolve().parent / "fixtures"


def run(capsys, paths, cell=None):
    status = check_resistors.main([str(path) for path in paths] + (["--cell", cell] if cell else []))
    output = capsys.readouterr()
    return status, output.out + output.err


def test_good(tmp_path, capsys):
    status, output = run(capsys, cases.write(tmp_path))
    assert status == 0, output
    assert "tarps_case_res: 6 resistors with the schematic's width and length" in output
    assert "XR3+XR4 (c, a) res_xhigh_po: w 0.35 um, l 20 um, 2 segments; extracted X3+X2" in output
    assert "RSTRAP (a, c) res_generic_m1: w 2 um, l 2 um, 1 segment; extracted R6" in output
    assert len(re.findall(r"; ok$", output, re.M)) == 6
    assert "differs" not in output


@pytest.mark.parametrize("scale, status", [(1.011, 1), (1.009, 0), (0.989, 1), (0.991, 0)])
@pytest.mark.parametrize("index", [0, 6])
def test_length_limit(tmp_path, capsys, index, scale, status):
    length = cases.BODIES[index].length * scale
    found, output = run(capsys, cases.write(tmp_path, bodies=cases.changed(index, length=length)))
    assert found == status, output
    if status:
        percent = f"{100 * (scale - 1):+.2f} %"
        assert f"{cases.NAMES[index]} (" in output and f"um, {percent} from the schematic's" in output


@pytest.mark.parametrize("scale, status", [(1.011, 1), (1.009, 0), (0.989, 1), (0.991, 0)])
def test_metal_width_limit(tmp_path, capsys, scale, status):
    found, output = run(capsys, cases.write(tmp_path, bodies=cases.changed(6, width=2 * scale)))
    assert found == status, output
    if status:
        assert "RSTRAP (a, c): extracted R6: w" in output


def test_poly_width(tmp_path, capsys):
    bodies = cases.changed(0, model="sky130_fd_pr__res_xhigh_po_1p41")
    status, output = run(capsys, cases.write(tmp_path, bodies=bodies))
    assert status == 1
    assert "XR1 (a, b): extracted X0: w 1.41 um, +104.35 % from the schematic's 0.69 um" in output


def test_swapped_between_nets(tmp_path, capsys):
    """XR1's body drawn where XR2 belongs and the other way round."""
    bodies = cases.changed(0, length=4)
    bodies[1] = cases.replace(bodies[1], length=2)
    status, output = run(capsys, cases.write(tmp_path, bodies=bodies))
    assert status == 1
    assert "XR1 (a, b): extracted X0: l 4 um, +100.00 % from the schematic's 2 um" in output
    assert "XR2 (b, c): extracted X1: l 2 um, -50.00 % from the schematic's 4 um" in output


@pytest.mark.parametrize("order", [(4, 5), (5, 4)])
def test_parallel_pair_in_both_orders(tmp_path, capsys, order):
    """Two unequal bodies on the same nets pass in either order of the extraction."""
    bodies = [body for index, body in enumerate(cases.BODIES) if index not in order]
    bodies += [cases.BODIES[index] for index in order]
    status, output = run(capsys, cases.write(tmp_path, bodies=bodies))
    assert status == 0, output


@pytest.mark.parametrize("first", [1, 1.5])
def test_parallel_pair_made_equal(tmp_path, capsys, first):
    """With both bodies one length, the one left without its length is named, whichever was changed."""
    bodies = cases.changed(4 if first == 1 else 5, length=first)
    status, output = run(capsys, cases.write(tmp_path, bodies=bodies))
    assert status == 1
    name = "XP2" if first == 1 else "XP1"
    assert f"{name} (c, vss): extracted" in output
    assert output.count("differs") == 1


def test_missing_resistor(tmp_path, capsys):
    bodies = [body for index, body in enumerate(cases.BODIES) if index != 1]
    status, output = run(capsys, cases.write(tmp_path, bodies=bodies))
    assert status == 1
    assert ("XR2 (b, c): the schematic's res_xhigh_po, w 0.69 um, l 4 um, 1 segment, has no body in the extraction"
            in output)


def test_extra_resistor(tmp_path, capsys):
    bodies = cases.BODIES + [cases.Body("sky130_fd_pr__res_xhigh_po_0p69", 4, ("a", "c"))]
    status, output = run(capsys, cases.write(tmp_path, bodies=bodies))
    assert status == 1
    assert "X7 (a, c): the extraction's res_xhigh_po, w 0.69 um, l 4 um, 1 segment, is not in the schematic" in output


@pytest.mark.parametrize("segments", [1, 3])
def test_segment_count_off_by_one(tmp_path, capsys, segments):
    """XR3+XR4 drawn as one body or three, at the same total length."""
    model = cases.BODIES[2].model
    nets = ["c"] + [f"net_0_1_{index}" for index in range(segments - 1)] + ["a"]
    chain = [cases.Body(model, 20 / segments, (nets[index], nets[index + 1])) for index in range(segments)]
    bodies = [body for index, body in enumerate(cases.BODIES) if index not in (2, 3)] + chain
    status, output = run(capsys, cases.write(tmp_path, bodies=bodies))
    assert status == 1
    assert "XR3+XR4 (c, a): extracted X5" in output
    assert f": {segments} segment{'s' if segments > 1 else ''} where the schematic has 2" in output


def test_schematic_m_against_parallel_bodies(tmp_path, capsys):
    schematic = cases.SCHEMATIC.replace("XP2 c vss vss sky130_fd_pr__res_xhigh_po_5p73 L=1.5 mult=1 m=1\n", "")
    schematic = schematic.replace("L=1 mult=1 m=1", "L=1 mult=2 m=2")
    bodies = cases.changed(4, length=1)
    status, output = run(capsys, cases.write(tmp_path, schematic=schematic, bodies=bodies))
    assert status == 0, output
    assert "XP1 (c, vss) [2 of 2] res_xhigh_po" in output


def test_m_and_mult_disagree(tmp_path, capsys):
    schematic = cases.SCHEMATIC.replace("L=1 mult=1 m=1", "L=1 mult=2 m=1")
    status, output = run(capsys, cases.write(tmp_path, schematic=schematic))
    assert status == 1
    assert "XP1 has m=1 and mult=2" in output


@pytest.mark.parametrize("side", [0, 1])
def test_missing_netlist(tmp_path, capsys, side):
    paths = cases.write(tmp_path)
    paths[side].unlink()
    status, output = run(capsys, paths)
    assert status == 1
    assert f"{paths[side]}: no such file" in output


@pytest.mark.parametrize("side, old, new, says", [
    (0, "L=2 mult=1", "L=%stage1.l% mult=1", "'%stage1.l%' is not a plain number"),
    (0, "L=4 mult=1", "L=4u mult=1", "'4u' is not a plain number"),
    (0, "XR2 b c vss sky130_fd_pr__res_xhigh_po_0p69 L=4 mult=1 m=1", "XR2 b c",
     "XR2 is an instance of c, which is not a kit device"),
    (0, "XR2 b c vss sky130_fd_pr__res_xhigh_po_0p69 L=4 mult=1 m=1", "XR2 L=4", "an instance needs nodes"),
    (0, "L=2 mult=1 m=1", "mult=1 m=1", "XR1 has no l"),
    (0, "RSTRAP a c sky130_fd_pr__res_generic_m1 W=2", "RSTRAP a c sky130_fd_pr__res_generic_m1", "RSTRAP has no w"),
    (0, ".ends", "", "has no .ends"),
    (1, "Cw0 a__label0xt0 vss 1.7465e-16", "Cw0 a__label0xt0 vss 1.74x5e-16", "cannot read the value"),
    (1, "Rw0 a a__label0xt0 0.0647857", "Rw0 a a__label0xt0", "cannot read 'Rw0"),
    (1, "l=2\n", "l=2 l=3\n", "l is given twice"),
    (1, "tarps_case_res", "tarps_case_other", "no .subckt tarps_case_res"),
    (1, ".ends tarps_case_res", ".ends tarps_case_other", ".ends tarps_case_other closes .subckt tarps_case_res"),
    (1, "Rfloat0 net_0_0_32_m1 0 1e15", "V1 net_0_0_32_m1 0 1", "a V element is not read"),
    (1, "Rfloat0 net_0_0_32_m1 0 1e15", "XR9 a b vss sky130_fd_pr__res_high_po_0p69 l=2",
     "XR9 is a sky130_fd_pr__res_high_po_0p69, which the check does not read"),
])
def test_garbled_line(tmp_path, capsys, side, old, new, says):
    paths = cases.write(tmp_path)
    text = paths[side].read_text()
    assert old in text
    paths[side].write_text(text.replace(old, new))
    status, output = run(capsys, paths)
    assert status == 1
    assert says in output


def test_no_resistors(tmp_path, capsys):
    text = "\n".join(line for line in cases.SCHEMATIC.splitlines() if not line.startswith(("XR", "XP", "R", "+")))
    status, output = run(capsys, cases.write(tmp_path, schematic=text, text=text))
    assert status == 1
    assert "neither netlist holds a res_xhigh_po or res_generic_m1" in output


INNER = ".subckt inner p q\nXR1 p m q sky130_fd_pr__res_xhigh_po_0p69 L=2\nXR2 m q q sky130_fd_pr__res_xhigh_po_0p69 L=3\n.ends\n"


def test_hierarchy_flattened(tmp_path, capsys):
    schematic = (cases.SCHEMATIC + INNER).replace("XM1 b c", "XI1 b c inner\nXM1 b c")
    status, output = run(capsys, cases.write(tmp_path, schematic=schematic))
    assert status == 1
    assert "XI1.XR1+XI1.XR2 (b, c): the schematic's res_xhigh_po, w 0.69 um, l 5 um, 2 segments, has no body" in output


@pytest.mark.parametrize("instance, says", [
    ("XI1 b c inner W=2", "XI1 is an instance of inner, with parameters, which are not read"),
    ("XI1 b inner", "XI1 is an instance of inner, with 1 nodes for its 2 ports"),
    ("XI1 b c d inner", "XI1 is an instance of inner, with 3 nodes for its 2 ports"),
])
def test_hierarchy_refused(tmp_path, capsys, instance, says):
    schematic = (cases.SCHEMATIC + INNER).replace("XM1 b c", f"{instance}\nXM1 b c")
    status, output = run(capsys, cases.write(tmp_path, schematic=schematic))
    assert status == 1
    assert says in output


def test_hierarchy_that_holds_itself_refused(tmp_path, capsys):
    schematic = (cases.SCHEMATIC + INNER.replace("XR2 m q q", "XI2 m q inner\nXR2 m q q"))
    schematic = schematic.replace("XM1 b c", "XI1 b c inner\nXM1 b c")
    status, output = run(capsys, cases.write(tmp_path, schematic=schematic))
    assert status == 1
    assert "XI2 is an instance of inner, which holds itself" in output


@pytest.mark.parametrize("cell", ["tarps_tia_stage", "tarps_test_res_4k", "tarps_test_rm1_strap"])
def test_real_extraction(capsys, cell):
    paths = FIXTURES / "schematic" / f"{cell}.spice", FIXTURES / "extracted" / f"{cell}.spice"
    status, output = run(capsys, paths)
    assert status == 0, output
    assert f"resistor check: {cell}: 1 resistor" in output


def test_real_extraction_one_percent_long(tmp_path, capsys):
    """The stage's load, 1.35 um in the schematic, at 1.365 um in its real extraction."""
    shutil.copytree(FIXTURES / "schematic", tmp_path / "schematic")
    extracted = tmp_path / "extracted" / "tarps_tia_stage.spice"
    extracted.parent.mkdir()
    text = (FIXTURES / "extracted" / "tarps_tia_stage.spice").read_text()
    assert text.count("sky130_fd_pr__res_xhigh_po_5p73 l=1.35\n") == 1
    extracted.write_text(text.replace("sky130_fd_pr__res_xhigh_po_5p73 l=1.35\n",
                                      "sky130_fd_pr__res_xhigh_po_5p73 l=1.365\n"))
    status, output = run(capsys, [tmp_path / "schematic" / "tarps_tia_stage.spice", extracted])
    assert status == 1
    assert "XR1 (out, vdd): extracted X18: l 1.365 um, +1.11 % from the schematic's 1.35 um" in output


def test_real_multi_segment_shape():
    """Magic writes the two segments as two bodies, one end on an unnamed net and the other on a piece of it."""
    text = (FIXTURES / "extracted" / "tarps_test_res_4k.spice").read_text()
    bodies = [line.split() for line in text.splitlines() if "res_xhigh_po" in line]
    assert len(bodies) == 2
    ends = [[word.split("__")[0] for word in words[1:3]] for words in bodies]
    assert ends == [["net_0_2_69", "B"], ["net_0_2_69", "A"]]
    assert bodies[1][1] != "net_0_2_69"
