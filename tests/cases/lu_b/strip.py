import sys

import klayout.db as db

# N+ strip 41 um x 1 um from x = 0, one 1 um substrate tie whose near edge is at x = -GAP
ACTIVE, P_IMPLANT = (1, 0), (14, 0)


def main(path, gap):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("strip")
    active = layout.layer(*ACTIVE)
    p_implant = layout.layer(*P_IMPLANT)
    top.shapes(active).insert(db.DBox(0, 0, 41, 1))
    tie = db.DBox(-gap - 1, 0, -gap, 1)
    top.shapes(active).insert(tie)
    top.shapes(p_implant).insert(tie.enlarged(0.1, 0.1))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1], float(sys.argv[2]))
