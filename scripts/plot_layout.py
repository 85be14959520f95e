#!/usr/bin/env python3
"""Draw a cell of a GDS as a PNG in the kit's layer colours, captioned with the GDS's name.

usage: plot_layout.py GDS CELL PNG
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 480
MAX_HEIGHT = 960
MARGIN = 0.04
CAPTION = 0.08


def fail(message):
    print(f"plot_layout: {message}", file=sys.stderr)
    sys.exit(1)


def main(arguments):
    if len(arguments) != 3:
        fail("usage: plot_layout.py GDS CELL PNG")
    gds, cell_name, png = arguments
    if not Path(gds).is_file():
        fail(f"no such file: {gds}")
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")
    colours = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not colours.is_file():
        fail(f"no layer properties at {colours}")

    view = lay.LayoutView()
    try:
        index = view.load_layout(gds, True)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    cellview = view.cellview(index)
    cell = cellview.layout().cell(cell_name)
    if cell is None:
        fail(f"no cell {cell_name} in {gds}")
    cellview.cell = cell
    if cell.bbox().empty():
        fail(f"cell {cell_name} in {gds} is empty")

    view.load_layer_props(str(colours))
    view.set_config("background-color", "#ffffff")
    view.set_config("ruler-color", "#000000")
    view.set_config("grid-visible", "false")
    view.max_hier()

    # frame with room below the cell for the caption
    box = cell.dbbox()
    size = max(box.width(), box.height())
    frame = db.DBox(box.left - MARGIN * size, box.bottom - (MARGIN + CAPTION) * size,
                    box.right + MARGIN * size, box.top + MARGIN * size)

    # the caption is a ruler of no length, which draws only its text
    caption = lay.Annotation()
    caption.p1 = caption.p2 = db.DPoint(box.left, box.bottom - (MARGIN + CAPTION / 2) * size)
    caption.style = lay.Annotation.StyleLine
    caption.outline = lay.Annotation.OutlineDiag
    caption.fmt = f"{gds}, cell {cell_name}"
    caption.main_xalign = lay.Annotation.AlignLeft
    view.insert_annotation(caption)

    height = min(MAX_HEIGHT, round(WIDTH * frame.height() / frame.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 2, 0, frame, False)
    if not Path(png).is_file():
        fail(f"no image written to {png}")


if __name__ == "__main__":
    main(sys.argv[1:])
