"""A small PNG of the folded eye of a pwd run's measured period, or of an attack run's settled period, two UI
wide."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import numpy as np

# the package, without an install
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tarps import eye, pwdbench  # noqa: E402

# plot area in layout units (um), and the layers the view draws
WIDTH, HEIGHT = 200.0, 120.0
MARGIN = (34.0, 8.0, 12.0, 22.0)  # left, right, top, bottom
STYLE = {"grid": ((1, 0), "#c8c8c8"), "frame": ((2, 0), "#000000"), "threshold": ((3, 0), "#e31a1c"),
         "trace": ((4, 0), "#1f78b4"), "text": ((5, 0), "#000000")}
SPAN_UI = 2


def fold(time, out, start, count, delay, ui=pwdbench.UI_S, edge=pwdbench.EDGE_S, span=SPAN_UI):
    """The measured period cut into windows of span UI, one starting at every bit, placed so that the output's
    crossings fall half a UI from each window's ends; a list of (phase in UI, value) pairs."""
    time = np.asarray(time, float)
    out = np.asarray(out, float)
    origin = start + edge / 2 + delay - ui / 2
    if time[0] > origin or time[-1] < origin + (count - 1 + span) * ui:
        raise ValueError("the waveform does not cover the measured period and one window past it")
    traces = []
    for bit in range(count):
        begin, end = origin + bit * ui, origin + (bit + span) * ui
        inside = (time > begin) & (time < end)
        moments = np.concatenate(([begin], time[inside], [end]))
        traces.append(((moments - begin) / ui, np.interp(moments, time, out)))
    return traces


def render(traces, threshold, title, output, pixels=(560, 360)):
    """The traces in mV against UI, with the threshold, a frame, ticks and a title."""
    values = np.concatenate([value for _, value in traces]) * 1e3
    low, high = float(values.min()), float(values.max())
    step = next(size for size in (10, 20, 50, 100, 200, 500) if (high - low) / size <= 6)
    bottom, top = np.floor(low / step) * step, np.ceil(high / step) * step
    if top == bottom:
        top += step

    def place(phase, millivolts):
        return db.DPoint(phase / SPAN_UI * WIDTH, (millivolts - bottom) / (top - bottom) * HEIGHT)

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("eye")
    layers = {name: layout.layer(*source) for name, (source, _) in STYLE.items()}

    def line(name, points):
        for first, second in zip(points[:-1], points[1:]):
            cell.shapes(layers[name]).insert(db.DEdge(first, second))

    def text(words, x, y, halign=1, valign=1):
        label = db.DText(words, x, y)
        label.halign, label.valign = halign, valign
        cell.shapes(layers["text"]).insert(label)

    for phase in np.arange(0, SPAN_UI + 0.25, 0.25):
        line("grid", [place(phase, bottom), place(phase, top)])
        text(f"{phase:g}", phase / SPAN_UI * WIDTH, -4, 1, 0)
    for level in np.arange(bottom, top + step / 2, step):
        line("grid", [place(0, level), place(SPAN_UI, level)])
        text(f"{level:g}", -3, (level - bottom) / (top - bottom) * HEIGHT, 2, 1)
    for phase, value in traces:
        line("trace", [place(x, y) for x, y in zip(phase, value * 1e3)])
    line("threshold", [place(0, threshold * 1e3), place(SPAN_UI, threshold * 1e3)])
    line("frame", [place(0, bottom), place(SPAN_UI, bottom), place(SPAN_UI, top), place(0, top), place(0, bottom)])
    text("UI", WIDTH / 2, -13, 1, 0)
    # the view marks each text's origin with a dot, so the title starts at one
    text("out (mV)", -30, HEIGHT + 6, 0, 1)
    text(title, WIDTH / 4, HEIGHT + 6, 0, 1)

    view = lay.LayoutView()
    for key, setting in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                         ("text-font", "0"), ("default-text-size", "3"), ("text-lazy-rendering", "false")):
        view.set_config(key, setting)
    view.show_layout(layout, False)
    view.clear_layers()
    for name, ((number, datatype), color) in STYLE.items():
        props = lay.LayerPropertiesNode()
        props.name = name
        props.source = f"{number}/{datatype}@1"
        props.fill_color = props.frame_color = props.text_color = int(color[1:], 16)
        props.width = 2 if name == "threshold" else 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    left, right, over, under = MARGIN
    extent = db.DBox(-left, -under, WIDTH + right, HEIGHT + over)
    view.zoom_box(extent)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(output), pixels[0], pixels[1], 0, 1, 0, extent, False)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="the pwd run's wrdata file, POINT/eyeAMPLITUDEua/tran/pwd.txt under the eye "
                                         "study's folder")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--title", default="", help="text over the plot")
    parser.add_argument("--attack", type=int, metavar="PERIODS",
                        help="the waveform is an attack run's (attack/tran/attack.txt) of this many periods")
    args = parser.parse_args(argv)
    try:
        time, out, agc, _ = pwdbench.read(args.waveform)
        bits = pwdbench.pattern()
        start = (pwdbench.PERIODS - 1) * len(bits) * pwdbench.UI_S
        if args.attack is not None:
            if args.attack < 2:
                raise ValueError("an attack run has at least two periods")
            start = eye.sequence(bits, args.attack)[1] * pwdbench.UI_S
        found = pwdbench.measure(time, out, agc, bits, start)
        if found.closed:
            raise ValueError(f"the eye is closed ({found.closed}), so it has no crossings to centre on")
        one, zero = eye.levels(time, out, bits, start)
        render(fold(time, out, start, len(bits), found.delay_s), (one + zero) / 2, args.title, args.output)
    except ValueError as error:
        print(f"eyeplot: {error}", file=sys.stderr)
        return 1
    print(f"eyeplot: {args.output}, pwd {found.pwd_pct:.2f} %, {Path(args.output).stat().st_size:,} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
