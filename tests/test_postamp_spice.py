"""The post-amplifier's ac bench on its schematic at tt, beside the sizing code's hand figures."""

import re
from pathlib import Path

import numpy as np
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


def test_reference_current_against_the_device(schematic, tmp_path):
    # the reference's current read as the voltage on rs over rs by the kit's formula, against MGB's own drain current
    # at the same operating point
    params, text = schematic
    probe = "@m.x1.xbias.xmgb.msky130_fd_pr__nfet_01v8_lvt[id]"
    op = bench.operating(text, kit.header(), 1.5, 0.75, tmp_path, (probe,))
    state = sizing.reference_state(op, params, "typ", 27)
    assert state["ref_ua"] == pytest.approx(op[probe] * 1e6, rel=0.01)
    assert state["startup_v"] < sizing.STARTUP_OFF_V


def zero_start(text, folder, stop=2e-6):
    """The reference's current through rs over a transient that starts at its zero-current state with vdd up: the
    bias sheet alone, `in` at 0.75 V, the nfet gates at vss and the pfet gates at vdd (uic)."""
    held = {"x1.ga": 0, "x1.gc": 0, "x1.gs": 0, "nb": 0, "x1.gb": 1.5, "x1.pa": 1.5, "x1.pb": 1.5, "x1.su": 1.5}
    deck = (f"* reference from its zero state\n{kit.header()}{text}\nX1 in ref nb vdd vss tarps_postamp_bias\n"
            "Vdd vdd 0 1.5\nVss vss 0 0\nVin in 0 0.75\n" + "".join(f".ic v({net})={value}\n" for net, value in held.items())
            + f".control\nset wr_singlescale\ntran 1n {stop} uic\nwrdata zero.txt v(x1.gs)\n.endc\n.end\n")
    kit.ngspice(deck, folder)
    data = np.loadtxt(Path(folder) / "zero.txt", ndmin=2)
    return data[:, 0], data[:, 1]


def test_startup_leaves_the_zero_state(schematic, tmp_path):
    # A DC operating point cannot show the start-up path: the zero state is not stable in the kit's models, and a
    # slow ramp of vdd starts the loop without it too. From the zero state with vdd up, the path brings the
    # reference to its running current within 1 us; on a copy whose start-up device has its drain moved to vss (a
    # deliberate change made by this test) the current is still near zero after 2 us.
    params, text = schematic
    rs = sizing.resistance(sizing.WIDTHS["reference"], params["reference"]["rs_l"], "typ", 27)
    running = sizing.reference_state(bench.preset(text, kit.header(), 1.5, 0.75, tmp_path / "powerup"), params, "typ",
                                     27)["ref_ua"]
    time, source = zero_start(text, tmp_path / "on")
    assert source[time >= 1e-6] / rs * 1e6 == pytest.approx(running, rel=0.02)
    broken = re.sub(r"^(XMSU )gb ", r"\1vss ", text, flags=re.M)
    assert broken != text
    time, source = zero_start(broken, tmp_path / "off")
    assert source[-1] / rs * 1e6 < 0.05 * running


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
