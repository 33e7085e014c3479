import math

import kit
from kit import db

# DEVICE SIZES
M1_W, M1_L, M1_NG, M1_COUNT = "8u", "0.13u", 4, 12
M2_W, M2_L, M2_NG = "16u", "0.13u", 8  # one above each M1 cell
MB_W, MB_L, MB_NG, MB_COUNT = "8u", "0.13u", 4, 2
MBC_W, MBC_L, MBC_NG = "32u", "0.13u", 16
RB_W, RB_L = "0.5u", "48u"
CB_W, CB_L = "30u", "30u"

# RULES USED BY THE ROUTING
GRID = 0.005
VIA_SIZE = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
VIA_SPACE = {"Cont": 0.18, "Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 0.42}
CUT_INSET = 0.05  # metal around Via1 to Via4 on every side, so endcaps hold too
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
TOP_VIA_INSET = 0.1  # Metal5 around TopVia1; TopMetal1 needs 0.42
TOP_METAL_MARGIN = 0.35  # plates beyond their Metal5 landings, so that TopMetal1 holds 0.42
STRAP_GAP = 0.5  # between the two Metal3 straps over one finger row, wide against coupling
SD_METAL1 = 0.28  # plain nmos strips widened to take Via1, as rfnmos draws its own
PAD = 0.22  # Metal2 under a strap, on the strips of that strap's net only; 0.7 x 0.22 meets M2.d
GATE_BAR = 0.32  # poly bar that joins the fingers of a plain nmos
RING_BAR = 0.30  # Metal1 gate ring of rfnmos

# FLOORPLAN
ROW_Y = 5.0  # bottom of the M1 row
BUS_GAP = 0.4
BUS_HEIGHT = 2.0
UNIT_SPACE = 0.32  # poly to poly between mirror units
TOP_METAL_SPACE = 1.64
X_BUS = 0.6
CB_GAP = 3.0
RB_Y = 1.0  # centre line of RB


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def floor_grid(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def rect(cell, name, x1, y1, x2, y2):
    kit.box(cell, name, snap(x1), snap(y1), snap(x2), snap(y2))
    return db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))


def cuts(cell, cut, x1, y1, x2, y2, space=None):
    """As many cuts as fit in the box (already inset for enclosure), centred on the grid."""
    size = VIA_SIZE[cut]
    space = VIA_SPACE[cut] if space is None else space
    columns = int(math.floor((x2 - x1 + space) / (size + space) + 1e-6))
    rows = int(math.floor((y2 - y1 + space) / (size + space) + 1e-6))
    if columns < 1 or rows < 1:
        raise RuntimeError(f"no room for {cut} in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    # snapping inward keeps the enclosure; the space grows by at most one grid step
    x0 = math.ceil(x0 / GRID - 1e-6) * GRID
    y0 = math.ceil(y0 / GRID - 1e-6) * GRID
    pitch = math.ceil((size + space) / GRID - 1e-6) * GRID
    if x0 + (columns - 1) * pitch + size > x2 + 1e-6:
        columns -= 1
    if y0 + (rows - 1) * pitch + size > y2 + 1e-6:
        rows -= 1
    for i in range(columns):
        for j in range(rows):
            rect(cell, cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return columns * rows


def stack(cell, bottom, top, x1, y1, x2, y2, space=None):
    """Metal on every layer from bottom to top over the box, with cuts between them."""
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last + 1):
        rect(cell, METALS[index], x1, y1, x2, y2)
    for index in range(first, last):
        cuts(cell, CUTS[index], x1 + CUT_INSET, y1 + CUT_INSET, x2 - CUT_INSET, y2 - CUT_INSET, space)


def shapes(cell, name, trans=None):
    """Merged shapes of one layer of a cell as boxes in um, after trans."""
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()
    if trans is not None:
        region.transform(trans.to_itrans(layout.dbu))
    return sorted((p.bbox().to_dtype(layout.dbu) for p in region.each()), key=lambda b: (b.bottom, b.left))


def moved(box, dx, dy):
    return db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)


def halves(left, right):
    """Two Metal3 straps side by side over a finger row from left to right."""
    width = floor_grid((right - left - STRAP_GAP) / 2)
    return (left, left + width), (right - width, right)


def pad(cell, x1, y1, x2, y2):
    """Metal2 with Via1 and Via2 where a Metal1 strip meets a strap of its own net."""
    # Metal2 is kept to these pads, because full-length Metal2 strips of both nets side
    # by side double the drain to source coupling of a finger row (rfnmos Met2Cont=No).
    rect(cell, "Metal2", x1, y1, x2, y2)
    for cut in ("Via1", "Via2"):
        if x2 - x1 > y2 - y1:
            cuts(cell, cut, x1 + 0.05, y1 + 0.005, x2 - 0.05, y2 - 0.005, space=0.22)
        else:
            cuts(cell, cut, x1 + 0.005, y1 + 0.05, x2 - 0.005, y2 - 0.05, space=0.22)


def strap(cell, strips, picks, x1, x2, y1, y2):
    """Metal3 strap over x1..x2 from y1 to y2, joined to the picked horizontal Metal1 strips."""
    rect(cell, "Metal3", x1, y1, x2, y2)
    for index in picks:
        centre = strips[index].center().y
        pad(cell, x1, centre - PAD / 2, x2, centre + PAD / 2)


# RF TRANSISTOR COLUMNS

class RfCell:
    """rfnmos cell with its S/D strips, gate ring and guard ring read back."""

    def __init__(self, layout, w, l, ng):
        self.cell = kit.pcell(layout, "rfnmos", w=w, l=l, ng=ng, Met2Cont="No")
        self.bbox = self.cell.dbbox()
        channel = min(shapes(self.cell, "Activ"), key=lambda b: b.width())
        metal1 = shapes(self.cell, "Metal1")
        self.strips = [b for b in metal1 if b.width() < channel.width() + 0.5]
        if len(self.strips) != ng + 1:
            raise RuntimeError(f"rfnmos w={w} ng={ng} has {len(self.strips)} S/D strips")
        self.gate_ring = min((b for b in metal1 if b.width() > channel.width() + 0.5), key=lambda b: b.width())

        # neighbours share the guard ring, so they overlap by the ring and its pSD margin
        middle = self.bbox.center().y
        probe = db.Region(self.cell.begin_shapes_rec(kit.layer(layout, "Activ")))
        probe &= db.Region(db.DBox(self.bbox.left, middle - 0.01, self.bbox.right, middle + 0.01).to_itype(layout.dbu))
        ring_bar = min((p.bbox().to_dtype(layout.dbu) for p in probe.merged().each()), key=lambda b: b.left)
        self.share = snap(ring_bar.right - self.bbox.left + ring_bar.left - self.bbox.left)


def rf_columns(top, layout):
    m1 = RfCell(layout, M1_W, M1_L, M1_NG)
    m2 = RfCell(layout, M2_W, M2_L, M2_NG)
    if abs(m1.bbox.width() - m2.bbox.width()) > 1e-6 or abs(m1.share - m2.share) > 1e-6:
        raise RuntimeError("M1 and M2 need the same finger width to share their guard rings")
    pitch = snap(m1.bbox.width() - m1.share)
    m2_y = snap(ROW_Y + m1.bbox.height() - m1.share)

    s_span = (ROW_Y + m1.strips[0].bottom - 0.1, ROW_Y + m1.strips[-1].top + 0.1)
    x_span = (ROW_Y + m1.strips[1].bottom - 0.1, m2_y + m2.strips[-1].top + 0.1)
    d_span = (m2_y + m2.strips[1].bottom - 0.1, m2_y + m2.strips[-2].top + 0.1)
    x_straps = []

    for column in range(M1_COUNT):
        x = column * pitch
        kit.place(top, m1.cell, x, ROW_Y)
        kit.place(top, m2.cell, x, m2_y)
        strips1 = [moved(b, x, ROW_Y) for b in m1.strips]
        strips2 = [moved(b, x, m2_y) for b in m2.strips]
        (left1, left2), (right1, right2) = halves(strips1[0].left, strips1[0].right)
        x_straps.append((right1, right2))

        # s, x and d straps
        strap(top, strips1, range(0, len(strips1), 2), left1, left2, *s_span)
        strap(top, strips1, range(1, len(strips1), 2), right1, right2, *x_span)
        strap(top, strips2, range(0, len(strips2), 2), right1, right2, *x_span)
        strap(top, strips2, range(1, len(strips2), 2), left1, left2, *d_span)
        for low, high in (s_span, d_span):
            stack(top, "Metal3", "Metal5", left1, low, left2, high, space=0.22)
            cuts(top, "TopVia1", left1 + TOP_VIA_INSET, low + TOP_VIA_INSET, left2 - TOP_VIA_INSET, high - TOP_VIA_INSET)

        # g from the bottom bar of M1's gate ring, vcas from the top bar of M2's
        ring = moved(m1.gate_ring, x, ROW_Y)
        gx1, gx2 = ring.left + 0.05, ring.right - 0.05
        rect(top, "Metal2", gx1, ROW_Y - BUS_GAP - 0.2, gx2, ring.bottom + RING_BAR)
        cuts(top, "Via1", gx1 + 0.05, ring.bottom + 0.055, gx2 - 0.05, ring.bottom + RING_BAR - 0.055, space=0.22)
        ring = moved(m2.gate_ring, x, m2_y)
        rect(top, "Metal2", gx1, ring.top - RING_BAR, gx2, m2_y + m2.bbox.height() + BUS_GAP + 0.2)
        cuts(top, "Via1", gx1 + 0.05, ring.top - RING_BAR + 0.055, gx2 - 0.05, ring.top - 0.055, space=0.22)

    last = (M1_COUNT - 1) * pitch
    return {
        "right": last + m1.bbox.width(),
        "guard_right": last + m1.bbox.width() - m1.share / 2,
        "strips": (m1.strips[0].left, last + m1.strips[0].right),
        "gates": (m1.gate_ring.left + 0.05, last + m1.gate_ring.right - 0.05),
        "s": s_span, "d": d_span,
        "top": m2_y + m2.bbox.height(),
        "activ_centre": ROW_Y + (m1.strips[0].bottom + m1.strips[-1].top) / 2,
        "x_straps": x_straps,
    }


def plates(top, row):
    """s and d plates on Metal4, Metal5 and TopMetal1 over the two rows."""
    x1, x2 = row["strips"]
    result = {}
    for net in ("s", "d"):
        low, high = row[net]
        result[net] = rect(top, "TopMetal1", x1 - TOP_METAL_MARGIN, low - TOP_METAL_MARGIN,
                           x2 + TOP_METAL_MARGIN, high + TOP_METAL_MARGIN)
        for name in ("Metal4", "Metal5"):
            rect(top, name, x1 - TOP_METAL_MARGIN, low - TOP_METAL_MARGIN, x2 + TOP_METAL_MARGIN, high + TOP_METAL_MARGIN)
    if result["d"].bottom - result["s"].top < TOP_METAL_SPACE:
        raise RuntimeError("s and d plates closer than the TopMetal1 space")

    # x joins the columns on Metal4 between the plates, clear of the g ring below
    middle = (result["s"].top + result["d"].bottom) / 2
    low, high = middle - X_BUS / 2, middle + X_BUS / 2
    rect(top, "Metal4", row["x_straps"][0][0], low, row["x_straps"][-1][1], high)
    for x1, x2 in row["x_straps"]:
        cuts(top, "Via3", x1 + 0.05, low + 0.05, x2 - 0.05, high - 0.05)
    return result


# BIAS MIRROR

def plain_unit(layout, w, l, ng, rotation):
    """Plain nmos PCell, turned about its origin and shifted so its Activ starts at (0, 0)."""
    cell = kit.pcell(layout, "nmos", w=w, l=l, ng=ng)
    trans = db.DCplxTrans(1.0, float(rotation), False, db.DVector(0, 0))
    activ = shapes(cell, "Activ", trans)[0]
    trans = db.DCplxTrans(db.DVector(-activ.left, -activ.bottom)) * trans
    return {
        "cell": cell, "trans": trans,
        "activ": shapes(cell, "Activ", trans)[0],
        "poly": shapes(cell, "GatPoly", trans),
        "sd": shapes(cell, "Metal1", trans),
    }


def place_unit(top, unit, x, y):
    trans = db.DCplxTrans(db.DVector(x, y)) * unit["trans"]
    top.insert(db.DCellInstArray(unit["cell"].cell_index(), trans))


def widen(top, unit, x, y, horizontal):
    """The 0.16 um S/D strips of a plain nmos widened on Metal1 to take Via1, as rfnmos draws them."""
    strips = []
    for sd in unit["sd"]:
        sd = moved(sd, x, y)
        if horizontal:
            centre = sd.center().y
            strips.append(rect(top, "Metal1", sd.left, centre - SD_METAL1 / 2, sd.right, centre + SD_METAL1 / 2))
        else:
            centre = sd.center().x
            strips.append(rect(top, "Metal1", centre - SD_METAL1 / 2, sd.bottom, centre + SD_METAL1 / 2, sd.top))
    return strips


def gate_bar(top, x1, y1, x2, y2):
    """GatPoly bar joining the fingers, with Cont and Metal1 along it."""
    rect(top, "GatPoly", x1, y1, x2, y2)
    cuts(top, "Cont", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
    if x2 - x1 > y2 - y1:
        return rect(top, "Metal1", x1 + 0.02, y1 + 0.03, x2 - 0.02, y2 - 0.03)
    return rect(top, "Metal1", x1 + 0.03, y1 + 0.02, x2 - 0.03, y2 - 0.02)


def mirror(top, layout, row):
    unit = plain_unit(layout, MB_W, MB_L, MB_NG, 90)
    activ, poly = unit["activ"], unit["poly"]
    finger_low = min(p.bottom for p in poly)
    finger_high = max(p.top for p in poly)
    poly_left = min(p.left for p in poly)
    poly_right = max(p.right for p in poly)
    unit_y = snap(row["activ_centre"] - activ.height() / 2)
    start = snap(row["right"] + 0.9 - poly_left + GATE_BAR)
    pitch = snap(poly_right - poly_left + GATE_BAR + UNIT_SPACE)

    ptap = (ROW_Y - 1.45, ROW_Y - 0.45)  # pSD must clear the guard ring's by 0.31
    icore_bus = (unit_y - 1.25, unit_y - 0.55)
    roles = ["dummy"] + ["mb"] * MB_COUNT + ["dummy"]
    group = {"xb": [], "gate_bars": []}
    for index, role in enumerate(roles):
        x = start + index * pitch
        place_unit(top, unit, x, unit_y)
        strips = widen(top, unit, x, unit_y, horizontal=True)
        (left1, left2), (right1, right2) = halves(strips[0].left + 0.05, strips[0].right - 0.05)
        bar = gate_bar(top, x + poly_left - GATE_BAR, unit_y + finger_low, x + poly_left, unit_y + finger_high)
        span = (strips[0].bottom - 0.1, strips[-1].top + 0.1)

        # sources down to the tie strip
        # The landing takes 2 x 2 cuts a layer, which puts MB's source resistance near
        # six times that of M1's source route, so both drop about the same voltage.
        strap(top, strips, range(0, len(strips), 2), left1, left2, ptap[0] + 0.1, span[1])
        stack(top, "Metal1", "Metal3", left1, ptap[0] + 0.1, left2, ptap[1] - 0.1, space=0.22)
        if role == "mb":
            strap(top, strips, range(1, len(strips), 2), right1, right2, strips[1].bottom - 0.1, span[1])
            group["xb"].append((right1, right2, strips[1].bottom - 0.1))
            rect(top, "Metal2", bar.left, icore_bus[0], bar.right, bar.top)
            cuts(top, "Via1", bar.left + 0.035, bar.bottom + 0.05, bar.right - 0.035, bar.top - 0.05, space=0.22)
            group["gate_bars"].append(bar)
        else:
            strap(top, strips, range(1, len(strips), 2), right1, right2, ptap[0] + 0.1, span[1])
            stack(top, "Metal1", "Metal3", right1, ptap[0] + 0.1, right2, ptap[1] - 0.1)
            rect(top, "Metal1", bar.left, ptap[1] - 0.1, bar.right, bar.top)

    group["left"] = start + poly_left - GATE_BAR
    group["right"] = start + (len(roles) - 1) * pitch + poly_right
    group["ptap"] = ptap
    group["icore_bus"] = icore_bus
    return group


def ties(top, layout, row, group):
    """Tie strip under the mirror, joined to the guard rings of the RF columns."""
    x1 = row["guard_right"] - 0.16
    length = snap(group["right"] - x1)
    tie = kit.pcell(layout, "ptap1", w=f"{length:.3f}u", l="1u")
    kit.place(top, tie, snap(x1), snap(group["ptap"][0]))
    rect(top, "Metal1", row["guard_right"] - 0.1, group["ptap"][1] - 0.2, row["guard_right"] + 0.1, ROW_Y + 0.3)


def cascode(top, layout, row, group, vcas_bottom):
    unit = plain_unit(layout, MBC_W, MBC_L, MBC_NG, 0)
    activ, poly = unit["activ"], unit["poly"]
    poly_top = max(p.top for p in poly)
    x = snap((group["left"] + group["right"]) / 2 - activ.width() / 2)
    y = snap(vcas_bottom - 0.6 - GATE_BAR - poly_top)
    place_unit(top, unit, x, y)
    strips = widen(top, unit, x, y, horizontal=False)

    # gate bar over the fingers, up into the vcas bus
    poly_left = x + min(p.left for p in poly)
    poly_right = x + max(p.right for p in poly)
    bar = gate_bar(top, poly_left, y + poly_top, poly_right, y + poly_top + GATE_BAR)
    rect(top, "Metal1", bar.left, bar.bottom, bar.right, vcas_bottom + 0.5)

    # xb strap low, icore strap high
    half = floor_grid((activ.height() - 0.1 - STRAP_GAP) / 2)
    low = (y + 0.05, y + 0.05 + half)
    high = (y + activ.top - 0.05 - half, y + activ.top - 0.05)
    rect(top, "Metal3", x - 0.05, low[0], x + activ.right + 0.05, low[1])
    for index, strip in enumerate(strips):
        band = low if index % 2 == 0 else high
        centre = strip.center().x
        pad(top, centre - PAD / 2, band[0], centre + PAD / 2, band[1])
    for x1, x2, bottom in group["xb"]:
        rect(top, "Metal3", x1, bottom, x2, low[1])

    icore_x = snap(group["right"] + 0.6)
    rect(top, "Metal3", x - 0.05, high[0], icore_x + 1.0, high[1])
    group["icore_x"] = (icore_x, icore_x + 1.0)
    group["icore_top"] = y + activ.top - 0.05


def buses(top, row, group):
    """g under the M1 row, vcas over the M2 row and MBC."""
    # g keeps off Metal1: Metal2 and Metal3 conduct as well and sit further from the substrate
    x1, x2 = row["gates"]
    g_bus = (ROW_Y - BUS_GAP - BUS_HEIGHT, ROW_Y - BUS_GAP)
    stack(top, "Metal2", "Metal3", x1, g_bus[0], x2, g_bus[1])
    vcas_bus = (row["top"] + BUS_GAP, row["top"] + BUS_GAP + BUS_HEIGHT)
    stack(top, "Metal1", "Metal2", x1, vcas_bus[0], group["right"], vcas_bus[1])
    return g_bus, vcas_bus


def icore(top, layout, group):
    """icore: the MB gates, MBC's drain, RB and the top plate of CB."""
    x1, x2 = group["icore_x"]
    bus = group["icore_bus"]
    first = group["gate_bars"][0]
    rect(top, "Metal2", first.left, bus[0], x2, bus[1])
    rect(top, "Metal3", x1, RB_Y - 0.23, x2, group["icore_top"])
    cuts(top, "Via2", x1 + 0.05, bus[0] + 0.05, x2 - 0.05, bus[1] - 0.05)

    # RB along the bottom, its icore head under the vertical and its g head under the g bus
    rb = kit.pcell(layout, "rppd", w=RB_W, l=RB_L, b=0)
    heads = shapes(rb, "Metal1", db.DCplxTrans(1.0, 90.0, False, db.DVector(0, 0)))
    right_head = max(heads, key=lambda b: b.left)
    left_head = min(heads, key=lambda b: b.left)
    rb_x = snap(x1 + 0.5 - right_head.center().x)
    rb_y = snap(RB_Y - right_head.center().y)
    kit.place(top, rb, rb_x, rb_y, rotation=90)
    head = moved(right_head, rb_x, rb_y)
    stack(top, "Metal1", "Metal3", head.left, head.bottom, x2, head.top)
    head = moved(left_head, rb_x, rb_y)

    # CB right of the mirror; TopMetal1 is its top plate
    cb = kit.pcell(layout, "cmim", w=CB_W, l=CB_L)
    cb_box = cb.dbbox()
    cb_x = snap(x2 + CB_GAP - cb_box.left)
    cb_y = snap(-cb_box.bottom)
    kit.place(top, cb, cb_x, cb_y)
    tab = (group["icore_top"] - TOP_METAL_SPACE, group["icore_top"])
    stack(top, "Metal3", "Metal5", x1, tab[0], x2, tab[1])
    cuts(top, "TopVia1", x1 + TOP_VIA_INSET, tab[0] + TOP_VIA_INSET, x2 - TOP_VIA_INSET, tab[1] - TOP_VIA_INSET)
    plate = shapes(cb, "TopMetal1")[0]
    rect(top, "TopMetal1", x1 - 0.4, tab[0] - 0.3, cb_x + plate.left + 1.0, tab[1] + 0.3)
    return {"g_head": head, "cb": moved(cb_box, cb_x, cb_y)}


def cb_ground(top, group, parts):
    """Bottom plate of CB down to the tie strip."""
    x1 = group["icore_x"][1] + 0.5
    x2 = parts["cb"].left + 0.3
    low, high = group["ptap"][0] + 0.03, group["ptap"][1] - 0.03
    stack(top, "Metal1", "Metal5", x1, low, x2, high)
    rect(top, "Metal1", group["right"] - 0.5, low, x1 + 0.5, high)


def draw(layout):
    top = layout.create_cell("lna_core")
    row = rf_columns(top, layout)
    plate = plates(top, row)
    group = mirror(top, layout, row)
    ties(top, layout, row, group)
    g_bus, vcas_bus = buses(top, row, group)
    cascode(top, layout, row, group, vcas_bus[0])
    parts = icore(top, layout, group)
    cb_ground(top, group, parts)

    # RB's g head up into the g bus
    head = parts["g_head"]
    rect(top, "Metal1", head.left, head.bottom, head.right, g_bus[0] + 0.6)
    stack(top, "Metal1", "Metal2", head.left - 0.2, g_bus[0], head.right + 0.2, g_bus[0] + 0.6)

    # PORTS
    x1, x2 = row["gates"]
    kit.label(top, "Metal2", "g", x1 + 0.5, (g_bus[0] + g_bus[1]) / 2)
    kit.label(top, "Metal2", "vcas", x1 + 0.5, (vcas_bus[0] + vcas_bus[1]) / 2)
    centre = plate["s"].center()
    kit.label(top, "TopMetal1", "s", centre.x, centre.y)
    centre = plate["d"].center()
    kit.label(top, "TopMetal1", "d", centre.x, centre.y)
    kit.label(top, "Metal3", "icore", sum(group["icore_x"]) / 2, (group["icore_bus"][0] + group["icore_bus"][1]) / 2)
    kit.label(top, "Metal1", "vss", group["right"] - 0.25, sum(group["ptap"]) / 2)
    return top
