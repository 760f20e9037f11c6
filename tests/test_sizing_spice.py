import math

import numpy as np
import pytest

from tarps import agcbench, kit, sizing, tempco, tiabench

TOLERANCE = 0.25
TT = ("tt", "tt", "typ", 1.5, 27)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing")
    params = sizing.design(2500)
    cell = sizing.schematic(params)
    header = kit.header("tt", "typ", "typ", 1.5, 27)
    hand = sizing.evaluate(cell, TT, params, folder / "hand")
    dark = hand["states"][0]
    settled, _ = sizing.agc_states(cell, header, 1.5, [0.0], folder / "dark")
    op = sizing.operating_points(cell, header, 1.5, settled, folder / "op")[0]
    spice = tiabench.ac(cell, header, 1.5, folder / "ac")
    noisy, _ = tempco.noisy(cell)
    spice.update(tiabench.deck("noise", ("noise_na",), noisy, header, 1.5, folder / "noise"))
    states = tiabench.stability(cell, header, 1.5, folder / "stb", currents=[0.0])
    loop10 = abs(sizing.loop(hand_op(cell, header, params, folder), hand["ohms"], [10e6])[0])
    ramp = agcbench.sweep(cell, header, 1.5, folder / "ramp")
    onset = agcbench.onset(*agcbench.small_signal(cell, header, 1.5, folder / "zt", ramp))
    return {"hand": hand, "dark": dark, "spice": spice, "states": states, "ohms": hand["ohms"],
            "noise": sizing.noise(op, hand["ohms"], dark["ct"], 27), "loop10": loop10, "onset": onset}


def hand_op(cell, header, params, folder):
    gates, _ = sizing.agc_states(cell, header, 1.5, [0.0], folder / "gates10")
    return sizing.operating_points(cell, header, 1.5, gates, folder / "op10")[0]


def within(hand, spice):
    return abs(hand / spice - 1) <= TOLERANCE


def test_noise_integral_against_ngspice_noise(typical):
    assert within(typical["noise"] * 1e9, typical["spice"]["noise_na"])


def test_bandwidth_against_the_ac_bench(typical):
    assert within(typical["dark"]["bandwidth"] / 1e6, typical["spice"]["bw_mhz"])


def test_loop_gain_against_the_probe(typical):
    probed = 10 ** (typical["states"][0]["lg10_db"] / 20)
    assert within(typical["loop10"], probed)


def test_transimpedance_against_the_ac_bench(typical):
    assert within(typical["dark"]["zt"], typical["spice"]["zt_ohm"])


def test_onset_by_hand_against_the_agc_bench(typical):
    assert within(typical["hand"]["agc"]["onset_ua"], typical["onset"])


def test_a_factor_of_two_would_fail(typical):
    assert not within(2 * typical["noise"] * 1e9, typical["spice"]["noise_na"])
    assert not within(typical["dark"]["bandwidth"] / 2e6, typical["spice"]["bw_mhz"])
    assert not within(2 * typical["hand"]["agc"]["onset_ua"], typical["onset"])
    assert not within(typical["hand"]["agc"]["onset_ua"] / 2, typical["onset"])


def test_resistor_formula_against_the_kit_model(tmp_path):
    deck = kit.header() + "Vt a 0 1\nX1 a 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=4.0 mult=1 m=1\n" \
        "X2 b 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=1.35 mult=1 m=1\nVu b 0 0.1\n" \
        ".control\nset num_threads=1\nop\nlet ra = 1/(-i(Vt))\nlet rb = 0.1/(-i(Vu))\n" \
        "echo \"ra = $&ra\"\necho \"rb = $&rb\"\n.endc\n.end\n"
    output = kit.ngspice(deck, tmp_path)
    values = dict(line.split(" = ") for line in output.splitlines() if line.startswith(("ra = ", "rb = ")))
    assert sizing.resistance(0.69, 4.0) == pytest.approx(float(values["ra"]), rel=0.01)
    assert sizing.resistance(5.73, 1.35) == pytest.approx(float(values["rb"]), rel=0.01)
