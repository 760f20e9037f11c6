import math

import numpy as np
import pytest

from tarps import plot

PNG = b"\x89PNG\r\n\x1a\n"
FREQUENCY = np.logspace(5, 10, 200)


def response(pole):
    return 5e3 / np.sqrt(1 + (FREQUENCY / pole) ** 2)


def test_log_log_plot_of_two_curves(tmp_path):
    output = tmp_path / "sub" / "response.png"
    written = plot.lines([("tt", FREQUENCY, response(1e9)), ("ss", FREQUENCY, response(4.7e8))], output,
                         xlabel="frequency (Hz)", ylabel="transimpedance (ohm)", title="tia", xlog=True, ylog=True)
    data = output.read_bytes()
    assert written == output
    assert data[:8] == PNG and 1_000 < len(data) < 60_000


def test_linear_plot_with_ranges(tmp_path):
    time = np.linspace(0, 2e-9, 50)
    output = tmp_path / "out.png"
    plot.lines([("out", time, np.sin(time * 3e9))], output, xlabel="time (s)", ylabel="v(out) (V)",
               xrange=(0, 1e-9), yrange=(-1.5, 1.5), pixels=(400, 300))
    assert output.read_bytes()[:8] == PNG


def test_flat_curve_gets_a_span(tmp_path):
    output = tmp_path / "flat.png"
    plot.lines([("dc", [0, 1, 2], [1.2, 1.2, 1.2])], output, xlabel="step", ylabel="v (V)")
    assert output.read_bytes()[:8] == PNG


@pytest.mark.parametrize("curves, options, words", [
    ([], {}, "no curves"),
    ([("a", [1, 2, 3], [1, 2])], {}, "3 x values but 2 y values"),
    ([("a", [1], [1])], {}, "1 points"),
    ([("a", [1, 2], [1, math.nan])], {}, "NaN or infinite"),
    ([("a", [1, math.inf], [1, 2])], {}, "NaN or infinite"),
    ([("a", [0, 1, 2], [1, 2, 3])], {"xlog": True}, "x values at or below zero"),
    ([("a", [1, 2, 3], [1, -2, 3])], {"ylog": True}, "y values at or below zero"),
    ([("a", [1, 2], [1, 2])], {"xrange": (2, 1)}, "the lower first"),
    ([("a", [1, 2], [1, 2])], {"pixels": (120, 80)}, "no room"),
])
def test_lines_refuses(tmp_path, curves, options, words):
    output = tmp_path / "wrong.png"
    with pytest.raises(ValueError, match=words):
        plot.lines(curves, output, xlabel="x", ylabel="y", **options)
    assert not output.exists()


def test_lines_refuses_more_curves_than_colours(tmp_path):
    curves = [(f"c{index}", [1, 2], [index, index + 1]) for index in range(len(plot.COLORS) + 1)]
    with pytest.raises(ValueError, match="more than the 10 colours"):
        plot.lines(curves, tmp_path / "wrong.png", xlabel="x", ylabel="y")


@pytest.mark.parametrize("value, words", [(1e3, "1k"), (1e6, "1M"), (4.7e8, "470M"), (1e9, "1G"), (1e-5, "10u"),
                                          (0, "0"), (1e-3, "1m"), (-2.2e-9, "-2.2n"), (999.95, "1k")])
def test_si(value, words):
    assert plot.si(value) == words


def test_si_digits():
    assert plot.si(1.02, 2) == "1" and plot.si(1.02, 3) == "1.02"


@pytest.mark.parametrize("low, high", [(0, 1), (0, 7), (-2.1, 20.7), (0.6, 1.0), (1000.1, 1000.3), (0, 2e-9),
                                       (-1.5e-3, -1.2e-3), (3, 97)])
def test_linear_ticks(low, high):
    bottom, top, step = plot.linear_ticks(low, high)
    mantissa = step / 10 ** math.floor(math.log10(step) + 1e-9)
    divisions = (top - bottom) / step
    assert min(abs(mantissa - choice) for choice in (1, 2, 5)) < 1e-9
    assert abs(divisions - round(divisions)) < 1e-6 and 4 <= round(divisions) <= 8
    assert bottom <= low + 1e-12 and top >= high - 1e-12


@pytest.mark.parametrize("low, high, step", [(0, 1, 0.2), (0, 4, 1), (-2.1, 20.7, 5), (0, 2e-9, 5e-10)])
def test_linear_ticks_steps(low, high, step):
    assert plot.linear_ticks(low, high)[2] == pytest.approx(step)


@pytest.mark.parametrize("low, high, decades", [(1e5, 1e10, (5, 10)), (2.2e5, 3e9, (5, 10)), (2, 8, (0, 1)),
                                                (1e-6, 1e-6, (-6, -5))])
def test_log_ticks(low, high, decades):
    assert plot.log_ticks(low, high) == decades


def test_log_axis_within_a_decade_is_labelled():
    axis = plot.Axis("x", None, True, (2e6, 8e6))
    assert [words for _, words in axis.ticks] == ["2M", "5M"]
