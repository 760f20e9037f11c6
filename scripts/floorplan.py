"""A small PNG of a built cell's main layers, with named boxes outlined and labelled."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# the package, without an install
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tarps import tech  # noqa: E402

# drawn bottom up: layer, fill and frame colour, stipple (KLayout's dither pattern index)
STYLE = [
    ("diff", "#33a02c", 2),
    ("poly", "#e31a1c", 2),
    ("poly_res", "#ff7f00", 0),
    ("li", "#6a3d9a", 3),
    ("met1", "#1f78b4", 5),
    ("met2", "#b15928", 9),
    ("met3", "#17becf", 10),
    ("met4", "#7f7f7f", 11),
    ("capm", "#d4b000", 1),
]
LABELS = (1000, 0)  # a layer of the view's own copy only
BOX = re.compile(r"([^=]+)=([-+\d.]+),([-+\d.]+),([-+\d.]+),([-+\d.]+)")


def box(text):
    """NAME=x1,y1,x2,y2 in um."""
    match = BOX.fullmatch(text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=x1,y1,x2,y2 (um)")
    return match.group(1), db.DBox(*(float(value) for value in match.groups()[1:]))


def layer(view, name, source, color, dither, width=1):
    props = lay.LayerPropertiesNode()
    props.name = name
    props.source = source
    props.fill_color = props.frame_color = int(color[1:], 16)
    props.dither_pattern = dither
    props.width = width
    view.insert_layer(view.end_layers(), props)


def render(gds, cell, output, width=800, boxes=()):
    gds = Path(gds)
    if not gds.is_file():
        raise ValueError(f"{gds}: no such file")
    view = lay.LayoutView()
    for key, setting in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                         ("default-text-size", "0.5"), ("text-font", "0"), ("bitmap-oversampling", "2")):
        view.set_config(key, setting)
    try:
        index = view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise ValueError(f"{gds}: unreadable GDS ({str(error).splitlines()[0]})") from None
    cellview = view.cellview(index)
    layout = cellview.layout()
    if not layout.has_cell(cell):
        raise ValueError(f"{gds}: no cell {cell}")
    top = layout.cell(cell)
    cellview.cell = top

    labels = layout.layer(*LABELS)
    for name, outline in boxes:
        top.shapes(labels).insert(outline)
        top.shapes(labels).insert(db.DText(name, outline.left + 0.2, outline.top - 0.2))

    view.clear_layers()
    for name, color, dither in STYLE:
        number, datatype = tech.LAYERS[name]
        layer(view, name, f"{number}/{datatype}@1", color, dither)
    layer(view, "labels", f"{LABELS[0]}/{LABELS[1]}@1", "#000000", 1, 2)

    view.max_hier()
    extent = top.dbbox()
    if extent.empty():
        raise ValueError(f"{gds}: {cell} is empty")
    extent = extent.enlarged(0.03 * max(extent.width(), extent.height()))
    height = max(100, round(width * extent.height() / extent.width()))
    view.zoom_box(extent)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(output), width, height, 0, 2, 0, extent, False)
    return height


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="built layout, build/gds/CELL.gds")
    parser.add_argument("cell")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--width", type=int, default=800, help="pixels")
    parser.add_argument("--box", type=box, action="append", default=[],
                        help="NAME=x1,y1,x2,y2 in um, outlined and labelled; may be repeated")
    args = parser.parse_args(argv)
    try:
        height = render(args.gds, args.cell, args.output, args.width, args.box)
    except ValueError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    print(f"floorplan: {args.output}, {args.width} x {height} px, {Path(args.output).stat().st_size:,} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
