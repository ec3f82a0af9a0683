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
    parser.add_argument("--height", type=int, default=800)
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

    # Show every level of the hierarchy without labels
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    view.max_hier()
    view.zoom_fit()

    # Write the picture
    view.save_image(args.png, args.width, args.height)
    print(f"plot_layout: wrote {args.png} ({os.path.getsize(args.png) // 1024} kB)")


if __name__ == "__main__":
    main()
