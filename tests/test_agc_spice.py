import re

import numpy as np
import pytest

from tarps import agcbench, kit, sizing

VDD = 1.5
STEP_V = 0.002


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("agc")
    cell = sizing.schematic(sizing.design(2500))
    header = kit.header("tt", "typ", "typ", VDD, 27)
    ramp = agcbench.sweep(cell, header, VDD, folder / "ramp")
    return {"cell": cell, "header": header, "ramp": ramp, "folder": folder}


def operating_point(typical, current, agc=None, name="op"):
    """in and out from a plain op, agc free or held, started from the ramp's node voltages."""
    settled = agcbench.guess(typical["ramp"], current)
    nodeset = {node: value for node, value in settled.items() if "#" not in node and node not in ("vdd", "agc")}
    bench = agcbench.circuit(typical["cell"], VDD, current, nodeset=nodeset, ac=False)
    if agc is not None:
        bench += f"Vagc agc 0 {agc:.6f}\n"
    deck = [typical["header"], bench, ".control", "set num_threads=1", "op", "print v(in)", "print v(out)",
            ".endc", ".end"]
    output = kit.ngspice("\n".join(deck) + "\n", typical["folder"] / name)
    return [float(re.search(rf"^v\({node}\) = (\S+)", output, re.M).group(1)) for node in ("in", "out")]


# the ramp's DC figures against plain operating points

def test_input_shift_against_operating_points(typical):
    currents, nodes = typical["ramp"]
    dark, lit = operating_point(typical, 0.0, name="dark"), operating_point(typical, 600e-6, name="lit")
    assert agcbench.shift(currents, nodes["in"]) == pytest.approx(abs(lit[0] - dark[0]) * 1e3, abs=0.5)


def test_incremental_transimpedance_against_operating_points(typical):
    currents, nodes = typical["ramp"]
    low, high = operating_point(typical, 500e-6, name="low"), operating_point(typical, 600e-6, name="high")
    # zt_600 is the difference of two outputs 100 uA apart, so 0.5 mV of ramp lag is 5 ohm
    assert agcbench.incremental(currents, nodes["out"]) == pytest.approx((high[1] - low[1]) / 100e-6, abs=5)


# the AGC loop's gain at low frequency against a DC step of agc

def test_agc_loop_gain_against_a_dc_step(typical):
    found = sizing.agc_loop(typical["cell"], typical["header"], VDD, typical["ramp"], typical["folder"] / "loop")
    settled = agcbench.guess(typical["ramp"], sizing.AGC_HIGH_A)["agc"]
    outs = [operating_point(typical, sizing.AGC_HIGH_A, settled + sign * STEP_V, f"held{sign}")[1] for sign in (-1, 1)]
    choice = sizing.DESIGN["filter"]
    divider = choice["roff_ohm"] / (choice["ragc_ohm"] + choice["roff_ohm"])
    # agc up, gates up, out down: the return through the divider opposes the step
    dc = -(outs[1] - outs[0]) * divider / (2 * STEP_V)
    assert dc > 1
    assert 10 ** (found["loop_db"] / 20) == pytest.approx(dc, rel=0.1)
    assert not 10 ** (found["loop_db"] / 20) == pytest.approx(2 * dc, rel=0.1)


# start-up: a supply ramp from 0 V must land on the idle gate that the ramp's dark point holds

@pytest.mark.parametrize("corner", [("tt", "typ", 1.5, 27), ("ff", "high", 1.35, 85)], ids=["tt", "ff_rhigh"])
def test_power_up_lands_on_the_idle_gate(tmp_path, corner):
    process, res, vdd, temp = corner
    cell = sizing.schematic(sizing.design(2500))
    header = kit.header(process, res, res, vdd, temp)
    dark = agcbench.guess(agcbench.sweep(cell, header, vdd, tmp_path / "ramp"), 0.0)
    bench = agcbench.circuit(cell, vdd, 0.0).replace(f"Vdd vdd 0 {vdd}", f"Vdd vdd 0 pwl(0 0 20u {vdd})")
    deck = [header, bench, ".control", "set num_threads=1", "tran 10n 60u uic", "set wr_singlescale",
            f"wrdata up.txt v({sizing.GATE}) v(in)", ".endc", ".end"]
    kit.ngspice("\n".join(deck) + "\n", tmp_path / "up")
    gate, level = np.loadtxt(tmp_path / "up" / "up.txt")[-1, [1, 2]]
    assert gate - level == pytest.approx(dark[sizing.GATE] - dark["in"], abs=0.01)
