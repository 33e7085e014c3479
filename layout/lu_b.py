import math
import os
import sys

import klayout.db as db

REACH_UM = 20.0
CIRCLE_POINTS = 64


def layer(layout, number, datatype):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(number, datatype)))


def stranded_area(path):
    """N+ active in PWell that lies farther than 20 um from every substrate tie, in um2."""
    layout = db.Layout()
    layout.read(path)
    active = layer(layout, 1, 0)
    p_implant = layer(layout, 14, 0)
    n_block = layer(layout, 7, 21)
    nwell = layer(layout, 31, 0)
    pwell_block = layer(layout, 46, 21)

    pwell = db.Region(layout.top_cell().bbox()) - nwell - pwell_block
    n_active = (active - p_implant - n_block) & pwell
    ties = (active & p_implant) & pwell

    # Grown by a true 20 um circle, so that any part of an N+ area beyond reach is left
    # over; the kit's deck only asks that some part of each area is within reach.
    radius = round(REACH_UM / layout.dbu)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    return (n_active - reach).area() * layout.dbu ** 2


def main(paths):
    if not paths:
        print("usage: lu_b.py GDS [GDS ...]", file=sys.stderr)
        return 2
    for path in paths:
        if not os.path.isfile(path):
            print(f"ERROR: no layout {path}", file=sys.stderr)
            return 1
        cell = os.path.splitext(os.path.basename(path))[0]
        print(f"lu_b_{cell}_um2 = {stranded_area(path):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
