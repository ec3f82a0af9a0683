#!/usr/bin/python3
"""Draw a GDS layout to a PNG with the KLayout module"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    # Read the layout, which must hold exactly one top cell
    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no file {args.gds}")
    layout = db.Layout()
    layout.read(args.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"plot_layout: {args.gds} has {len(tops)} top cells, not one")
    top = tops[0]
    print(f"plot_layout: {args.gds}, top cell {top.name}, "
          f"{top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

    # Size the picture to the drawing with a margin at the top for the cell names
    box = top.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    box = db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + 4 * margin)
    height = round(args.width * box.height() / box.width())

    # Show every level of the hierarchy without labels
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    view.max_hier()
    view.zoom_box(box)

    # Name each cell placed in the top cell above its drawing
    for instance in top.each_inst():
        cell_box = instance.dbbox()
        position = db.DPoint(cell_box.center().x, cell_box.top + 1.5 * margin)
        text = lay.Annotation()
        text.fmt = instance.cell.name
        text.style = lay.Annotation.StyleLine
        text.outline = lay.Annotation.OutlineDiag
        text.p1 = position
        text.p2 = position
        text.xlabel_xalign = lay.Annotation.AlignCenter
        view.insert_annotation(text)

    # Write the picture
    view.save_image(args.png, args.width, height)
    print(f"plot_layout: wrote {args.png} ({os.path.getsize(args.png) // 1024} kB)")


if __name__ == "__main__":
    main()
