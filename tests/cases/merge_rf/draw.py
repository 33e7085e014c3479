import sys

import klayout.db as db

# CELLS copies of a stand-in rfnmos, 10 um apart: NG vertical fingers w = 1 um, l = 0.13 um
# at x = 0.3 + 0.6 k on one Activ, inside a Metal1 frame that stands for the guard ring
ACTIV, GATPOLY, METAL1 = (1, 0), (5, 0), (8, 0)


def main(path, fingers, copies):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    unit = layout.create_cell("rfnmos")
    right = 0.3 + (fingers - 1) * 0.6 + 0.13 + 0.3
    unit.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, right, 1))
    for k in range(fingers):
        unit.shapes(layout.layer(*GATPOLY)).insert(db.DBox(0.3 + 0.6 * k, -0.2, 0.43 + 0.6 * k, 1.2))
    frame = db.DPolygon(db.DBox(-1, -1, right + 1, 2))
    frame.insert_hole(db.DBox(-0.5, -0.5, right + 0.5, 1.5))
    unit.shapes(layout.layer(*METAL1)).insert(frame)
    for copy in range(copies):
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(10.0 * copy, 0.0))))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1], int(sys.argv[2]), int(sys.argv[3]))
