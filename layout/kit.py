import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "SalBlock": (28, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "EXTBlock": (111, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "PolyRes": (128, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
LABEL_DATATYPE = 25


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def pcell(layout, name, **parameters):
    """One kit PCell; sizes as strings with a unit ("8u"). Every value is read back,
    because a misspelt or unitless parameter is silently replaced by the default."""
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    drawn = cell.pcell_parameters_by_name()
    for key, value in parameters.items():
        if str(drawn.get(key)) != str(value):
            raise RuntimeError(f"{name}: {key} drawn as {drawn.get(key)!r}, asked {value!r}")
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    """Instance of child with its origin at (x, y) um; rotation in degrees."""
    trans = db.DCplxTrans(1.0, float(rotation), mirror, db.DVector(float(x), float(y)))
    return parent.insert(db.DCellInstArray(child.cell_index(), trans))


def box(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    return cell.shapes(layer(layout, name)).insert(db.DBox(x1, y1, x2, y2))


def label(cell, name, text, x, y):
    """Port label on a metal, in the top cell, where the sign-off reads it."""
    layout = cell.layout()
    number, _ = LAYERS[name]
    cell.shapes(layout.layer(number, LABEL_DATATYPE)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

