"""Line plots to PNG through a KLayout view, for the design notes."""

import math
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import numpy as np

# tab10, with the olive and cyan darkened so that legend text stays readable on white
COLORS = ("#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b", "#e377c2", "#7f7f7f", "#9a9a10",
          "#0f9fb0")
GRID, MINOR_GRID, INK = "#c8c8c8", "#ebebeb", "#000000"
PREFIXES = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G", 12: "T"}

# the view's bitmap font, in pixels
CHAR_WIDTH = 8
ROW = 16
# slack, as a fraction of a step or span, when a value is compared with a tick
TOLERANCE = 1e-9


def si(value, digits=3):
    """A number with an SI prefix and at most digits significant figures: 1k, 470M, 10u, 0."""
    if value == 0:
        return "0"
    rounded = float(f"{value:.{digits}g}")
    power = math.floor(math.log10(abs(rounded)) / 3) * 3
    if power not in PREFIXES:
        return f"{rounded:g}"
    return f"{rounded / 10.0 ** power:.{digits}g}{PREFIXES[power]}"


def linear_ticks(low, high):
    """The rounded-out span (bottom, top) of low..high and its step, 1, 2 or 5 times a power of ten giving 4 to 8
    divisions, the tightest fit winning and then the larger step."""
    base = math.floor(math.log10((high - low) / 8))
    choices = []
    for exponent in range(base - 1, base + 3):
        for mantissa in (1, 2, 5):
            step = mantissa * 10.0 ** exponent
            choices.append((step, math.floor(low / step + TOLERANCE), math.ceil(high / step - TOLERANCE)))
    step, first, last = min(choices, key=lambda choice: (not 4 <= choice[2] - choice[1] <= 8,
                                                         (choice[2] - choice[1]) * choice[0], -choice[0]))
    return first * step, last * step, step


def log_ticks(low, high):
    """The first and last decade exponents around low..high, at least one decade apart."""
    first = math.floor(math.log10(low) + TOLERANCE)
    last = math.ceil(math.log10(high) - TOLERANCE)
    return first, max(last, first + 1)


class Axis:
    """One axis's span, its ticks and labels, and its mapping onto pixels."""

    def __init__(self, name, values, log, span):
        self.log = log
        if span is not None:
            low, high = (float(value) for value in span)
            if not (math.isfinite(low) and math.isfinite(high) and low < high):
                raise ValueError(f"the {name} range must be two finite numbers, the lower first")
            if log and low <= 0:
                raise ValueError(f"the {name} range must be above zero on a log axis")
        else:
            low, high = float(values.min()), float(values.max())
            if log:
                first, last = log_ticks(low, high)
                low, high = 10.0 ** first, 10.0 ** last
            else:
                if low == high:
                    low, high = low - (abs(low) / 10 or 1), high + (abs(high) / 10 or 1)
                low, high, _ = linear_ticks(low, high)
        self.low, self.high = low, high
        self.ticks, self.minor = self.marks()

    def marks(self):
        """The labelled ticks as (value, words), and the unlabelled minor ones of a log axis."""
        minor = []
        if self.log:
            first, last = log_ticks(self.low, self.high)
            decades = [10.0 ** exponent for exponent in range(first, last + 1)]
            minor = [mantissa * decade for decade in decades for mantissa in range(2, 10)
                     if self.inside(mantissa * decade)]
            ticks = [decade for decade in decades if self.inside(decade)]
            # a range within a decade or two gets 1-2-5 labels, or else linear ones, so it is never bare
            if len(ticks) < 2:
                ticks += [mantissa * decade for decade in decades for mantissa in (2, 5)
                          if self.inside(mantissa * decade)]
            if len(ticks) >= 2:
                return [(tick, si(tick)) for tick in sorted(ticks)], minor
        bottom, top, step = linear_ticks(self.low, self.high)
        ticks = [index * step for index in range(round(bottom / step), round(top / step) + 1)]
        ticks = [tick for tick in ticks if self.inside(tick) and (tick > 0 or not self.log)]
        digits = max((math.floor(math.log10(abs(tick)) + TOLERANCE) - math.floor(math.log10(step) + TOLERANCE) + 1
                      for tick in ticks if tick), default=3)
        return [(tick, si(tick, max(digits, 3))) for tick in ticks], minor

    def spacing(self, length):
        """Pixels per decade of a log axis length pixels long."""
        return length / math.log10(self.high / self.low) if self.log else 0

    def inside(self, value):
        slack = TOLERANCE * (self.high - self.low)
        return self.low - slack <= value <= self.high + slack

    def fraction(self, values):
        if self.log:
            return (np.log10(values) - math.log10(self.low)) / (math.log10(self.high) - math.log10(self.low))
        return (np.asarray(values) - self.low) / (self.high - self.low)


def checked(curves, xlog, ylog):
    """The curves as (label, x, y) float arrays, or a ValueError naming the first fault."""
    if not curves:
        raise ValueError("there are no curves to plot")
    if len(curves) > len(COLORS):
        raise ValueError(f"{len(curves)} curves are more than the {len(COLORS)} colours a plot has")
    result = []
    for label, x, y in curves:
        x, y = np.asarray(x, float), np.asarray(y, float)
        if x.ndim != 1 or y.ndim != 1:
            raise ValueError(f"curve '{label}' needs one-dimensional x and y")
        if len(x) != len(y):
            raise ValueError(f"curve '{label}' has {len(x)} x values but {len(y)} y values")
        if len(x) < 2:
            raise ValueError(f"curve '{label}' has {len(x)} points, and a line needs at least 2")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ValueError(f"curve '{label}' has a NaN or infinite value")
        for name, values, log in (("x", x, xlog), ("y", y, ylog)):
            if log and np.any(values <= 0):
                raise ValueError(f"curve '{label}' has {name} values at or below zero, which a log axis cannot show")
        result.append((str(label), x, y))
    return result


def lines(curves, output, *, xlabel, ylabel, title="", xlog=False, ylog=False, xrange=None, yrange=None,
          pixels=(560, 360)):
    """Draw curves, a list of (label, x, y), to the PNG output with a grid, tick labels and a legend at the right."""
    curves = checked(curves, xlog, ylog)
    xaxis = Axis("x", np.concatenate([x for _, x, _ in curves]), xlog, xrange)
    shown = np.concatenate([y[(x >= xaxis.low) & (x <= xaxis.high)] for _, x, y in curves])
    yaxis = Axis("y", shown if shown.size else np.concatenate([y for _, _, y in curves]), ylog, yrange)
    width, height = pixels

    # plot area in pixels, with the legend to its right
    left = CHAR_WIDTH * max(len(words) for _, words in yaxis.ticks) + 12
    bottom, top = 40, height - 26
    overhang = CHAR_WIDTH * len(xaxis.ticks[-1][1]) / 2 + 6
    legend = CHAR_WIDTH * max(len(label) for label, _, _ in curves) + 32 if any(label for label, _, _ in curves) else 0
    right = width - legend - max(overhang, 12)
    if right - left < 100 or top - bottom < max(60, ROW * len(curves) if legend else 0):
        raise ValueError(f"{width} x {height} pixels leave no room for the plot beside its labels and legend")
    area = db.DBox(left, bottom, right, top)

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("plot")
    styles = [("minor", MINOR_GRID, 1), ("grid", GRID, 1), ("frame", INK, 1), ("ink", INK, 0)]
    for index in range(len(curves)):
        styles += [(f"curve{index}", COLORS[index], 2), (f"label{index}", COLORS[index], 0)]
    layers = {name: layout.layer(number + 1, 0) for number, (name, _, _) in enumerate(styles)}

    def place(x, y):
        return (area.left + xaxis.fraction(x) * area.width(), area.bottom + yaxis.fraction(y) * area.height())

    def line(name, xs, ys, clip=False):
        shapes = cell.shapes(layers[name])
        for x0, y0, x1, y1 in zip(xs[:-1], ys[:-1], xs[1:], ys[1:]):
            edge = db.DEdge(x0, y0, x1, y1)
            edge = edge.clipped(area) if clip else edge
            if edge is not None:
                shapes.insert(edge)

    # a text layer has zero width, because the view marks a text's origin with a dot of the layer's width
    def text(name, words, x, y, halign=db.DText.HAlignCenter):
        if words:
            label = db.DText(words, x, y)
            label.halign, label.valign = halign, db.DText.VAlignCenter
            cell.shapes(layers[name]).insert(label)

    # grid and tick labels, dropping a label that would run into the one before
    for value in xaxis.minor if xaxis.spacing(area.width()) >= 30 else []:
        line("minor", [place(value, yaxis.low)[0]] * 2, [area.bottom, area.top])
    for value in yaxis.minor if yaxis.spacing(area.height()) >= 30 else []:
        line("minor", [area.left, area.right], [place(xaxis.low, value)[1]] * 2)
    reach = -math.inf
    for value, words in xaxis.ticks:
        x = place(value, yaxis.low)[0]
        line("grid", [x, x], [area.bottom, area.top])
        if x - CHAR_WIDTH * len(words) / 2 > reach + CHAR_WIDTH:
            text("ink", words, x, area.bottom - 0.75 * ROW)
            reach = x + CHAR_WIDTH * len(words) / 2
    reach = -math.inf
    for value, words in yaxis.ticks:
        y = place(xaxis.low, value)[1]
        line("grid", [area.left, area.right], [y, y])
        if y - ROW / 2 > reach:
            text("ink", words, area.left - 2, y, db.DText.HAlignRight)
            reach = y + ROW / 2
    line("frame", [area.left, area.right, area.right, area.left, area.left],
         [area.bottom, area.bottom, area.top, area.top, area.bottom])

    # curves and legend
    start = area.right + max(overhang, 12)
    for index, (label, x, y) in enumerate(curves):
        xs, ys = place(x, y)
        line(f"curve{index}", xs, ys, clip=True)
        if legend:
            row = area.top - ROW / 2 - index * ROW
            line(f"curve{index}", [start, start + 18], [row, row])
            text(f"label{index}", label, start + 22, row, db.DText.HAlignLeft)

    # axis names and title
    text("ink", xlabel, area.center().x, bottom / 3)
    text("ink", ylabel, 2, height - ROW / 2 - 2, db.DText.HAlignLeft)
    ylabel_end = 4 + CHAR_WIDTH * len(ylabel) + 2 * CHAR_WIDTH
    if area.center().x - CHAR_WIDTH * len(title) / 2 >= ylabel_end:
        text("ink", title, area.center().x, height - ROW / 2 - 2)
    else:
        text("ink", title, ylabel_end, height - ROW / 2 - 2, db.DText.HAlignLeft)

    view = lay.LayoutView()
    for key, setting in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                         ("text-font", "0"), ("text-lazy-rendering", "false")):
        view.set_config(key, setting)
    view.show_layout(layout, False)
    view.clear_layers()
    for number, (name, color, line_width) in enumerate(styles):
        props = lay.LayerPropertiesNode()
        props.name = name
        props.source = f"{number + 1}/0@1"
        props.fill_color = props.frame_color = int(color[1:], 16)
        props.width = line_width
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    extent = db.DBox(0, 0, width, height)
    view.zoom_box(extent)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(output), width, height, 0, 1, 0, extent, False)
    return output
