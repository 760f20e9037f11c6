import numpy as np
import pytest

from tarps import agcbench, kit, pwdbench, sizing

VDD = 1.5
GRID_S = 1e-12


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pwd")
    cell = sizing.schematic(sizing.design(2500))
    header = kit.header("tt", "typ", "typ", VDD, 27)
    bits, start, waveform, nodeset = pwdbench.simulate(cell, header, VDD, folder)
    return {"folder": folder, "bits": bits, "start": start, "waveform": waveform, "nodeset": nodeset}


def second_reading(path, bits, start, ui=pwdbench.UI_S):
    """pwd from the raw file on a 1 ps grid: levels at the ends of the 1111111 and 000000 runs, crossings by sign,
    run lengths by rounding each width to whole bits."""
    vectors = agcbench.raw(path)
    grid = np.arange(start, start + (len(bits) + 2) * ui, GRID_S)
    out = np.interp(grid, vectors["time"], vectors["v(out)"])

    text = "".join(map(str, bits * 2))
    ends = [(start + (text.index(run) + len(run)) % len(bits) * ui) for run in ("0" + "1" * 7, "1" + "0" * 6)]
    levels = [np.median(out[(grid > end - ui / 4) & (grid <= end)]) for end in ends]
    middle = sum(levels) / 2

    above = out > middle
    where = np.flatnonzero(above[1:] != above[:-1])
    where = where[grid[where] > start + 2 * ui]
    times = grid[where] + (middle - out[where]) / (out[where + 1] - out[where]) * GRID_S
    rising = above[where + 1]
    widths = np.diff(np.append(times, times[0] + len(bits) * ui))
    lengths = np.round(widths / ui)
    excess = widths - lengths * ui
    return abs(excess[rising].mean() - excess[~rising].mean()) / (2 * ui) * 100, len(times), lengths, rising


def test_pwd_against_a_second_reading(typical):
    time, out, agc, _ = typical["waveform"]
    eye = pwdbench.measure(time, out, agc, typical["bits"], typical["start"])
    pwd, count, lengths, rising = second_reading(typical["folder"] / "tran" / "pwd.raw", typical["bits"],
                                                 typical["start"])
    assert eye.closed == "" and count == 64
    runs = pwdbench.runs(typical["bits"])
    assert list(lengths) == [length for _, length, _ in runs]
    assert list(rising) == [bool(value) for _, _, value in runs]
    # within 0.5 % of a UI, and not the same figure by chance
    assert eye.pwd_pct == pytest.approx(pwd, abs=0.5)
    assert eye.pwd_pct > 1


def test_the_preset_holds(typical):
    time, _, agc, _ = typical["waveform"]
    assert agc[0] == pytest.approx(typical["nodeset"]["agc"], abs=pwdbench.JUMP_V)
    assert abs(pwdbench.measure(*typical["waveform"][:3], typical["bits"], typical["start"]).agc_drift_mv) < 5
