"""The post-amplifier's ac bench on its schematic at tt, beside the sizing code's hand figures."""

import pytest

from blocks.postamp import bench, sizing
from tarps import kit, netlist

TT = ("tt", "tt", "typ", 1.5, 27)


@pytest.fixture(scope="module")
def schematic():
    params = netlist.parameters(sizing.PARAMS)
    return params, bench.restored(sizing.schematic(params), 27, "typ")


def test_ac_against_hand(schematic, tmp_path):
    # gain and the lower corner from the operating point by hand (sizing.hand) against the ac bench, within the
    # sizing code's 25 %, which a factor of two in either fails
    params, text = schematic
    found = bench.ac(text, kit.header(), 1.5, 0.6, tmp_path, sizing.PROBES)
    figures = sizing.hand(found["op"], params, TT)
    assert abs(sizing.agree(figures["gain"], 10 ** (found["gain_db"] / 20))) <= sizing.AGREE
    assert abs(sizing.agree(figures["flow_khz"], found["flow_khz"])) <= sizing.AGREE
    assert found["gain_db"] >= 40 and found["bw_mhz"] >= 450 and 10 <= found["flow_khz"] <= 200


def test_restored_needs_resistors():
    with pytest.raises(RuntimeError, match="no res_xhigh_po"):
        bench.restored("* empty\n.subckt tarps_postamp in outp outn vdd vddo vss\n.ends\n", 27, "typ")


def test_command_needs_its_corner(monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RES"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError, match="not set: SIGNOFF_NETLIST"):
        bench.main(["ac"])


def test_command_usage():
    assert bench.main(["eye"]) == 2
