import math
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
from layers import CUTS, LABEL_DATATYPE, LAYERS, METALS  # noqa: E402,F401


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



# VIAS
GRID = 0.005
CUT_SIZE = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
CUT_SPACE = {"Cont": 0.18, "Via1": 0.22, "Via2": 0.22, "Via3": 0.22, "Via4": 0.22, "TopVia1": 0.42}
# arrays of more than three by three cuts need the wider space (V1.b1, Vn.b1)
ARRAY_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29}
CUT_MARGIN = 0.05  # metal around Via1 to Via4 on every side, so endcaps hold too


def via_array(cell, cut, x1, y1, x2, y2, space=None, margin=0.0):
    """As many cuts as fit in the box less margin, centred on the grid; returns the count."""
    size = CUT_SIZE[cut]
    x1, y1, x2, y2 = x1 + margin, y1 + margin, x2 - margin, y2 - margin

    def fit(length, gap):
        return int(math.floor((length + gap) / (size + gap) + 1e-6))

    if space is None:
        space = CUT_SPACE[cut]
        if fit(x2 - x1, space) > 3 and fit(y2 - y1, space) > 3:
            space = ARRAY_SPACE.get(cut, space)
    columns, rows = fit(x2 - x1, space), fit(y2 - y1, space)
    if columns < 1 or rows < 1:
        raise RuntimeError(f"no room for {cut} in {x2 - x1:.3f} x {y2 - y1:.3f} um")

    # snapping inward keeps the enclosure; the space grows by at most one grid step
    pitch = math.ceil((size + space) / GRID - 1e-6) * GRID
    x0 = math.ceil((x1 + x2 - columns * size - (columns - 1) * space) / 2 / GRID - 1e-6) * GRID
    y0 = math.ceil((y1 + y2 - rows * size - (rows - 1) * space) / 2 / GRID - 1e-6) * GRID
    if x0 + (columns - 1) * pitch + size > x2 + 1e-6:
        columns -= 1
    if y0 + (rows - 1) * pitch + size > y2 + 1e-6:
        rows -= 1
    if columns < 1 or rows < 1:
        raise RuntimeError(f"no room for {cut} on the grid in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    for i in range(columns):
        for j in range(rows):
            x, y = round(x0 + i * pitch, 3), round(y0 + j * pitch, 3)
            box(cell, cut, x, y, round(x + size, 3), round(y + size, 3))
    return columns * rows


def stack(cell, bottom, top, x1, y1, x2, y2, space=None):
    """Metal on every layer from bottom to top over the box, with cuts between them."""
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last + 1):
        box(cell, METALS[index], x1, y1, x2, y2)
    for index in range(first, last):
        via_array(cell, CUTS[index], x1, y1, x2, y2, space, CUT_MARGIN)
