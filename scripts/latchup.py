#!/usr/bin/python3
"""Latch-up distance of a drawn cell: every part of its diffusion within 20 um of a tie

The kit's rules LU.a and LU.b ask that each part of P+ Activ inside NWell lie within 20 um of a contacted
NWell tie, and each part of N+ Activ outside NWell within 20 um of a contacted substrate tie. The sign-off
command's drawn checks do not hold the layout to these per part, so this script does: it grows the ties
by 20 um, takes the diffusion that stays outside them, and prints each such part with its centre. When
no part is too far, it prints how far the farthest part lies from a tie, to 0.1 um.

Exit status: 0 when no part is too far, 1 when some are, 2 when the cell can't be read or holds no
diffusion of either kind (a wrong file or layer map must not pass).
"""

import argparse
import math
import os
import sys

import klayout.db as db

# IHP SG13G2 drawing layers (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

# LU.a and LU.b: maximum distance from any part of the diffusion to a tie, in um
MAX_DISTANCE = 20.0

# Sides of the polygon that stands for the circle of that distance
PEN_SIDES = 64

# The farthest distance is searched to 0.01 um and printed to 0.1 um
RESOLUTION = 0.01


def region(layout, cell, layer):
    """All shapes of one layer in the cell and its children, merged"""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def diffusions(layout, cell):
    """Each rule's diffusion and the ties that it must lie near: {rule: (diffusion, ties)}"""
    activ = region(layout, cell, ACTIV)
    cont = region(layout, cell, CONT)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    p_inside = activ & psd & nwell
    n_outside = activ - psd - nwell
    if n_outside.is_empty() and p_inside.is_empty():
        raise ValueError("no N+ Activ outside NWell and no P+ Activ inside NWell")
    well_ties = (activ & nwell - psd).interacting(cont)
    substrate_ties = (activ & psd - nwell).interacting(cont)
    return {"LU.a": (p_inside, well_ties), "LU.b": (n_outside, substrate_ties)}


def far(diffusion, ties, distance, dbu):
    """The diffusion farther than distance (um) from every tie.

    The ties grow by a polygon drawn inside the circle of that radius, so the growth never reaches
    farther than the distance and a part is never passed that the rule fails."""
    radius = distance / dbu
    pen = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / PEN_SIDES)),
                               round(radius * math.sin(2 * math.pi * k / PEN_SIDES)))
                      for k in range(PEN_SIDES)])
    if ties.is_empty():
        return diffusion.dup()
    return diffusion - ties.minkowski_sum(pen).merged()


def parts(region_far, dbu):
    """Each part of a region as (x, y, width, height) in um, sorted"""
    found = []
    for polygon in region_far.each():
        box = polygon.bbox()
        found.append((round(box.center().x * dbu, 3), round(box.center().y * dbu, 3),
                      round(box.width() * dbu, 3), round(box.height() * dbu, 3)))
    return sorted(found)


def farthest(diffusion, ties, dbu, limit=MAX_DISTANCE):
    """Least distance, to RESOLUTION or just over, within which every part of the diffusion lies near a tie.

    Only called when every part lies within limit; None when the rule has no diffusion."""
    if diffusion.is_empty():
        return None
    low, high = 0.0, limit
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if far(diffusion, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


def check(gds, top_name):
    """Read one cell of a GDS file: {rule: (far parts, farthest distance or None)}.

    Raises ValueError on a missing or unreadable file, a missing cell or a cell with no diffusion."""
    if not os.path.isfile(gds):
        raise ValueError(f"no file {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise ValueError(f"{gds} can't be read: {error}") from None
    cell = layout.cell(top_name)
    if cell is None:
        raise ValueError(f"{gds} has no cell {top_name}")
    result = {}
    for rule, (diffusion, ties) in diffusions(layout, cell).items():
        found = parts(far(diffusion, ties, MAX_DISTANCE, layout.dbu), layout.dbu)
        result[rule] = (found, None if found else farthest(diffusion, ties, layout.dbu))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args()
    try:
        result = check(args.gds, args.cell)
    except ValueError as error:
        print(f"latchup: {error}")
        return 2
    failed = False
    for rule, (found, distance) in result.items():
        if found:
            failed = True
            where = ", ".join(f"({x:.2f}, {y:.2f})" for x, y, _, _ in found)
            print(f"latchup: {args.cell} {rule}: {len(found)} parts farther than {MAX_DISTANCE:g} um "
                  f"from a tie, centred at {where}")
        elif distance is None:
            print(f"latchup: {args.cell} {rule}: no diffusion of this kind")
        else:
            print(f"latchup: {args.cell} {rule}: every part within {MAX_DISTANCE:g} um of a tie; "
                  f"the farthest lies {distance:.1f} um from one")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
