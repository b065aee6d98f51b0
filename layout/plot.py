#!/usr/bin/env python3
# =============================================================================
# plot.py  Layout pictures of the drawn leaves
# =============================================================================
"""Render build/gds/<cell>.gds to doc/layout_<cell>.png.

    python3 layout/plot.py build/gds/vref_route.gds [more.gds ...] [--out doc]

The PNG files are generated: they are committed with this script, and are
written again by it after every change of a leaf. Colours and stipples are
the kit's own layer properties.
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

LONG_SIDE      = 900         # pixels
LONG_SIDE_MIN  = 400
SHORT_SIDE_MIN = 160
LONG_CELL      = 6           # length over width that gets end views
GAP            = 8
SIZE_LIMIT     = 100_000     # bytes

# Device markers and annotations clutter a small picture: Substrate, TEXT,
# HeatTrans, HeatRes and prBoundary. Port labels stay.
HIDDEN = {(40, 0), (63, 0), (51, 0), (52, 0), (189, 0)}

CONFIG = [
    ("background-color", "#ffffff"),
    ("text-color",       "#000000"),
    ("grid-visible",     "true"),
    ("grid-style0",      "invisible"),
    ("grid-style1",      "invisible"),
    ("grid-style2",      "invisible"),
    ("grid-show-ruler",  "true"),
]


class PlotError(Exception):
    """A GDS file that can't be rendered."""


def picture_size(box, long_side=LONG_SIDE):
    width, height = box.width(), box.height()
    if width >= height:
        return long_side, max(SHORT_SIDE_MIN, round(long_side * height / width))
    return max(SHORT_SIDE_MIN, round(long_side * width / height)), long_side


def open_view(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise PlotError(f"{gds}: no such GDS file")
    if not LAYER_PROPERTIES.is_file():
        raise PlotError(f"{LAYER_PROPERTIES}: the kit's layer properties are missing (is PDK_ROOT set?)")

    view = lay.LayoutView()
    for name, value in CONFIG:
        view.set_config(name, value)
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()
    cell = layout.cell(gds.stem)
    if cell is None or cell.bbox().empty():
        raise PlotError(f"{gds}: no cell {gds.stem} with shapes")
    view.select_cell(cell.cell_index(), index)
    view.load_layer_props(str(LAYER_PROPERTIES))

    # ---- layer list ----
    # Only layers that hold shapes are shown, without the kit's device
    # markers and their annotations.
    used = {(info.layer, info.datatype) for info in (layout.get_info(i) for i in layout.layer_indexes())
            if not cell.bbox_per_layer(layout.layer(info)).empty()}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current().dup()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in used and key not in HIDDEN
        view.set_layer_properties(iterator, node)
        iterator.next()
    view.max_hier()
    return view, cell.dbbox()


def snapshot(view, box, width, height):
    view.zoom_box(box)
    return view.get_pixels(width, height)


def paste(target, source, x0, y0):
    for y in range(source.height()):
        for x in range(source.width()):
            target.set_pixel(x0 + x, y0 + y, source.pixel(x, y))


def long_cell(view, box, long_side):
    # A cell many times longer than wide is a thin line when whole: the
    # picture adds its two ends below, each a window one and a half widths long.
    horizontal = box.width() >= box.height()
    short = box.height() if horizontal else box.width()
    window = 1.5 * short
    if horizontal:
        ends = [db.DBox(box.left, box.bottom, box.left + window, box.top),
                db.DBox(box.right - window, box.bottom, box.right, box.top)]
    else:
        ends = [db.DBox(box.left, box.top - window, box.right, box.top),
                db.DBox(box.left, box.bottom, box.right, box.bottom + window)]
    whole_width, whole_height = picture_size(box, long_side)
    half = long_side // 2
    end_height = round(half * short / window) if horizontal else half
    end_width = half if horizontal else round(half * short / window)
    if not horizontal:
        whole_width, whole_height = whole_height, whole_width
    whole = snapshot(view, box, long_side, whole_height if horizontal else whole_width)
    picture = lay.PixelBuffer(long_side, whole.height() + GAP + end_height)
    picture.fill(0xffffffff)
    paste(picture, whole, 0, 0)
    for k, end in enumerate(ends):
        paste(picture, snapshot(view, end, end_width, end_height), k * half, whole.height() + GAP)
    return picture


def render(gds, out_folder):
    gds = Path(gds)
    view, box = open_view(gds)
    out = Path(out_folder) / f"layout_{gds.stem}.png"
    long_side = LONG_SIDE
    while True:
        if max(box.width(), box.height()) > LONG_CELL * min(box.width(), box.height()):
            picture = long_cell(view, box, long_side)
        else:
            picture = snapshot(view, box, *picture_size(box, long_side))
        picture.write_png(str(out))
        size = out.stat().st_size
        if size <= SIZE_LIMIT:
            return out, picture.width(), picture.height(), size
        # Dense cells make large files: shrink until the picture fits.
        if long_side <= LONG_SIDE_MIN:
            raise PlotError(f"{out}: {size} bytes at {long_side} px, over the {SIZE_LIMIT} allowed")
        long_side = max(LONG_SIDE_MIN, int(long_side * 0.85))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot.py", description="PNG pictures of drawn leaves")
    parser.add_argument("gds", nargs="+", help="GDS files, each with a top cell named after the file")
    parser.add_argument("--out", default="doc", help="folder for layout_<cell>.png")
    args = parser.parse_args(argv)

    status = 0
    for gds in args.gds:
        try:
            out, width, height, size = render(gds, args.out)
        except PlotError as error:
            print(f"plot: error: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{out}  {width} x {height} px  {size} bytes")
    return status


if __name__ == "__main__":
    sys.exit(main())
