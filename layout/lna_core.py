import math

import kit
from kit import db

# DEVICE SIZES
M1_W, M1_L, M1_NG, M1_COUNT = "8u", "0.13u", 4, 12
M2_W, M2_L, M2_NG = "16u", "0.13u", 8  # one above each M1 cell
VCAS_COLUMNS = (1, 6, 10)  # M2 cells on vcas, spread over the row; the other nine are on vcash
MBC_W, MBC_L, MBC_NG = "16u", "0.13u", 8  # one above each MB cell, MB being M1's kind
RSB_W, RSB_L = "10u", "0.625u"
RB_W, RB_L = "0.5u", "48u"
CB_W, CB_L = "30u", "30u"
DIODE_W, DIODE_L, DIODE_NG = "8u", "0.13u", 4  # the pair and the floor diode of each switched bias
OFF_W, OFF_L, OFF_NG = "1u", "0.13u", 1
LINE_RESISTOR_W, LINE_RESISTOR_L = "0.5u", "20u"
LINE_CAP_W, LINE_CAP_L = "40u", "40u"

# RULES USED BY THE ROUTING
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
ROLES = ["dummy", "mb"] + ["m1"] * M1_COUNT + ["mb", "dummy"]  # the row from left to right
MBC_CLEARANCE = 0.9  # Activ of MBC to the M2 guard ring
DIODE_COLUMN_GAP = 0.6  # floor diode to diode pair
HEAD_LANDING = 2.5  # source landing on RSB's head, beyond MB's source strap
TOP_METAL_SPACE = 1.64
X_BUS = 0.6
CB_GAP = 3.0  # xcl to CB, room for icore's rise
ICORE_RUN = 2.0  # bottom of icore's Metal3 run to CB
RB_Y = 1.0  # centre line of RB


def snap(value):
    return round(round(value / kit.GRID) * kit.GRID, 3)


def floor_grid(value):
    return round(math.floor(value / kit.GRID + 1e-6) * kit.GRID, 3)


def rect(cell, name, x1, y1, x2, y2):
    kit.box(cell, name, snap(x1), snap(y1), snap(x2), snap(y2))
    return db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))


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
            kit.via_array(cell, cut, x1 + 0.05, y1 + 0.005, x2 - 0.05, y2 - 0.005, space=0.22)
        else:
            kit.via_array(cell, cut, x1 + 0.005, y1 + 0.05, x2 - 0.005, y2 - 0.05, space=0.22)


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
    m2 = RfCell(layout, M2_W, M2_L, M2_NG)  # M3 is drawn with M2's cell
    if abs(m1.bbox.width() - m2.bbox.width()) > 1e-6 or abs(m1.share - m2.share) > 1e-6:
        raise RuntimeError("M1 and M2 need the same finger width to share their guard rings")
    pitch = snap(m1.bbox.width() - m1.share)
    m2_y = snap(ROW_Y + m1.bbox.height() - m1.share)
    m2_top = m2_y + m2.bbox.height()

    # vcas and vcash run between the M2 and M3 rows, vcasl over M3
    vcas_bus = (m2_top + BUS_GAP, m2_top + BUS_GAP + BUS_HEIGHT)
    vcash_bus = (vcas_bus[1] + BUS_GAP, vcas_bus[1] + BUS_GAP + BUS_HEIGHT)
    m3_y = snap(vcash_bus[1] + BUS_GAP)
    m3_top = m3_y + m2.bbox.height()
    vcasl_bus = (m3_top + BUS_GAP, m3_top + BUS_GAP + BUS_HEIGHT)

    s_span = (ROW_Y + m1.strips[0].bottom - 0.1, ROW_Y + m1.strips[-1].top + 0.1)
    x_span = (ROW_Y + m1.strips[1].bottom - 0.1, m2_y + m2.strips[-1].top + 0.1)
    x3_span = (x_span[0], m3_y + m2.strips[-1].top + 0.1)
    d_span = (m2_y + m2.strips[1].bottom - 0.1, m2_y + m2.strips[-2].top + 0.1)
    vdd_span = (m3_y + m2.strips[1].bottom - 0.1, m3_y + m2.strips[-2].top + 0.1)
    x_straps, mirror_cells, vcash_gates = [], [], []
    first = -ROLES.index("m1")

    for index, role in enumerate(ROLES):
        x = (first + index) * pitch
        kit.place(top, m1.cell, x, ROW_Y)
        strips1 = [moved(b, x, ROW_Y) for b in m1.strips]
        ring = moved(m1.gate_ring, x, ROW_Y)
        (left1, left2), (right1, right2) = halves(strips1[0].left, strips1[0].right)
        if role == "dummy":
            dummy(top, strips1, ring, x)
            continue
        if role == "mb":
            mirror_cells.append({"x": x, "strips": strips1, "ring": ring, "source": (left1, left2), "drain": (right1, right2)})
            continue

        column = index + first
        steered = column not in VCAS_COLUMNS
        kit.place(top, m2.cell, x, m2_y)
        kit.place(top, m2.cell, x, m3_y)
        strips2 = [moved(b, x, m2_y) for b in m2.strips]
        strips3 = [moved(b, x, m3_y) for b in m2.strips]
        x_straps.append((right1, right2))

        # s, x and d straps; x runs on up to M3's sources where there is an M3 cell
        reach = x3_span if steered else x_span
        strap(top, strips1, range(0, len(strips1), 2), left1, left2, *s_span)
        strap(top, strips1, range(1, len(strips1), 2), right1, right2, *reach)
        strap(top, strips2, range(0, len(strips2), 2), right1, right2, *reach)
        strap(top, strips2, range(1, len(strips2), 2), left1, left2, *d_span)
        for low, high in (s_span, d_span):
            kit.stack(top, "Metal3", "Metal5", left1, low, left2, high, space=0.22)
            kit.via_array(top, "TopVia1", left1 + TOP_VIA_INSET, low + TOP_VIA_INSET, left2 - TOP_VIA_INSET, high - TOP_VIA_INSET)

        # g from the bottom bar of M1's gate ring
        gx1, gx2 = ring.left + 0.05, ring.right - 0.05
        rect(top, "Metal2", gx1, ROW_Y - BUS_GAP - 0.2, gx2, ring.bottom + RING_BAR)
        kit.via_array(top, "Via1", gx1 + 0.05, ring.bottom + 0.055, gx2 - 0.05, ring.bottom + RING_BAR - 0.055, space=0.22)

        # M2's gate from the top bar of its ring: onto the Metal1 vcas bus, or across it to vcash
        ring = moved(m2.gate_ring, x, m2_y)
        kit.via_array(top, "Via1", gx1 + 0.05, ring.top - RING_BAR + 0.055, gx2 - 0.05, ring.top - 0.055, space=0.22)
        if steered:
            rect(top, "Metal2", gx1, ring.top - RING_BAR, gx2, vcash_bus[1])
            vcash_gates.append((gx1, gx2))
        else:
            rect(top, "Metal2", gx1, ring.top - RING_BAR, gx2, vcas_bus[1])
            kit.via_array(top, "Via1", gx1, vcas_bus[0], gx2, vcas_bus[1], margin=kit.CUT_MARGIN)

        # M3 above each switched M2 cell, a dummy above the others
        ring = moved(m2.gate_ring, x, m3_y)
        if not steered:
            dummy(top, strips3, ring, x)
            continue
        strap(top, strips3, range(0, len(strips3), 2), right1, right2, *x3_span)
        strap(top, strips3, range(1, len(strips3), 2), left1, left2, *vdd_span)
        kit.stack(top, "Metal3", "Metal5", left1, vdd_span[0], left2, vdd_span[1], space=0.22)
        kit.via_array(top, "TopVia1", left1 + TOP_VIA_INSET, vdd_span[0] + TOP_VIA_INSET, left2 - TOP_VIA_INSET, vdd_span[1] - TOP_VIA_INSET)
        rect(top, "Metal2", gx1, ring.top - RING_BAR, gx2, vcasl_bus[1])
        kit.via_array(top, "Via1", gx1 + 0.05, ring.top - RING_BAR + 0.055, gx2 - 0.05, ring.top - 0.055, space=0.22)

    last = (M1_COUNT - 1) * pitch
    return {
        "left": first * pitch,
        "right": (first + len(ROLES) - 1) * pitch + m1.bbox.width(),
        "m1_right": last + m1.bbox.width(),
        "strips": (m1.strips[0].left, last + m1.strips[0].right),
        "gates": (m1.gate_ring.left + 0.05, last + m1.gate_ring.right - 0.05),
        "s": s_span, "d": d_span, "vdd": vdd_span,
        "top": m2_top,
        "cell_top": ROW_Y + m1.bbox.height(),
        "m3_y": m3_y,
        "x_straps": x_straps,
        "vcash_gates": vcash_gates,
        "mirror": mirror_cells,
        "vcas_bus": vcas_bus, "vcash_bus": vcash_bus, "vcasl_bus": vcasl_bus,
    }


def dummy(top, strips, ring, x):
    """Every strip onto the gate ring, and the gate ring onto the guard ring."""
    for strip in strips:
        rect(top, "Metal1", ring.left, strip.bottom, strip.left + 0.1, strip.top)
    middle = ring.center().y
    rect(top, "Metal1", x + 0.03, middle - 0.15, ring.left + 0.1, middle + 0.15)


def plates(top, row):
    """s and d plates on Metal4, Metal5 and TopMetal1 over the M1 and M2 rows, vdd over M3."""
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

    # vdd on TopMetal1 alone, so that no Metal4 plate lies over x's straps in the M3 row
    low, high = row["vdd"]
    result["vdd"] = rect(top, "TopMetal1", x1 - TOP_METAL_MARGIN, low - TOP_METAL_MARGIN,
                         x2 + TOP_METAL_MARGIN, high + TOP_METAL_MARGIN)

    # x joins the columns on Metal4 between the plates, clear of the g ring below
    middle = (result["s"].top + result["d"].bottom) / 2
    low, high = middle - X_BUS / 2, middle + X_BUS / 2
    rect(top, "Metal4", row["x_straps"][0][0], low, row["x_straps"][-1][1], high)
    for x1, x2 in row["x_straps"]:
        kit.via_array(top, "Via3", x1 + 0.05, low + 0.05, x2 - 0.05, high - 0.05)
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
    kit.via_array(top, "Cont", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
    if x2 - x1 > y2 - y1:
        return rect(top, "Metal1", x1 + 0.02, y1 + 0.03, x2 - 0.02, y2 - 0.03)
    return rect(top, "Metal1", x1 + 0.03, y1 + 0.02, x2 - 0.03, y2 - 0.02)


def mirror(top, layout, row, vcas_bus, icore_y):
    """MBC above each MB cell, MB's source resistor below it, and the icore feeds."""
    cascode_unit = plain_unit(layout, MBC_W, MBC_L, MBC_NG, 0)
    activ, poly = cascode_unit["activ"], cascode_unit["poly"]
    poly_top = max(p.top for p in poly)
    resistor = kit.pcell(layout, "rppd", w=RSB_W, l=RSB_L, b=0)
    heads = sorted(shapes(resistor, "Metal1"), key=lambda b: b.bottom)
    body = resistor.dbbox()
    half = floor_grid((activ.height() - 0.1 - STRAP_GAP) / 2)
    y = snap(row["cell_top"] + 1.0)
    resistor_y = snap(ROW_Y - 0.5 - heads[1].top)
    feeds = []

    for side, cell in zip(("left", "right"), row["mirror"]):
        ring, strips = cell["ring"], cell["strips"]
        if side == "left":
            x = snap(-MBC_CLEARANCE - activ.width())
            resistor_x = snap(row["left"] - body.left)
        else:
            x = snap(row["m1_right"] + MBC_CLEARANCE)
            resistor_x = snap(row["right"] - body.right)

        # MBC
        place_unit(top, cascode_unit, x, y)
        cascode_strips = widen(top, cascode_unit, x, y, horizontal=False)
        poly_left = x + min(p.left for p in poly)
        poly_right = x + max(p.right for p in poly)
        bar = gate_bar(top, poly_left, y + poly_top, poly_right, y + poly_top + GATE_BAR)
        rect(top, "Metal1", bar.left, bar.bottom, bar.left + 1.0, vcas_bus[0] + 0.5)
        low = (y + 0.05, y + 0.05 + half)
        high = (y + activ.top - 0.05 - half, y + activ.top - 0.05)
        band = (x - 0.05, x + activ.right + 0.05)
        rect(top, "Metal3", band[0], low[0], band[1], low[1])
        rect(top, "Metal3", band[0], high[0], band[1], high[1])
        for index, strip in enumerate(cascode_strips):
            level = low if index % 2 == 0 else high
            centre = strip.center().x
            pad(top, centre - PAD / 2, level[0], centre + PAD / 2, level[1])

        # MB drain up to MBC's source band
        x1, x2 = cell["drain"]
        strap(top, strips, range(1, len(strips), 2), x1, x2, strips[1].bottom - 0.1, low[1])

        # MB gate from the top bar of its ring on Metal2, then Metal4 over the xb band to MBC's drain band
        x1, x2 = cell["source"]
        top_bar = ring.top - RING_BAR
        rect(top, "Metal2", x1, top_bar, x2, row["cell_top"] + 0.6)
        kit.via_array(top, "Via1", x1 + 0.05, top_bar + 0.055, x2 - 0.05, ring.top - 0.055, space=0.22)
        kit.stack(top, "Metal2", "Metal4", x1, row["cell_top"] + 0.1, x2, row["cell_top"] + 0.6)
        rect(top, "Metal4", x1, row["cell_top"] + 0.1, x2, high[1])
        kit.via_array(top, "Via3", max(x1, band[0]), high[0], min(x2, band[1]), high[1], margin=kit.CUT_MARGIN)

        # source resistor: its far head ties to the guard ring of the row's end
        kit.place(top, resistor, resistor_x, resistor_y)
        near = moved(heads[1], resistor_x, resistor_y)
        far = moved(heads[0], resistor_x, resistor_y)
        strap(top, strips, range(0, len(strips), 2), x1, x2, near.bottom, strips[-1].top + 0.1)
        # the landing runs along the head, so that its cuts add about as much as an M1 cell's route
        kit.stack(top, "Metal1", "Metal3", x1, near.bottom, x2 + HEAD_LANDING, near.top)
        if side == "left":
            riser = (row["left"] - 0.8, row["left"] - 0.4)
            rect(top, "Metal1", riser[0], far.bottom, far.left + 0.3, far.top)
        else:
            riser = (row["right"] + 0.4, row["right"] + 0.8)
            rect(top, "Metal1", far.right - 0.3, far.bottom, riser[1], far.top)
        rect(top, "Metal1", riser[0], far.bottom, riser[1], ROW_Y + 0.6)
        rect(top, "Metal1", min(riser[0], row["left"] + 0.03) if side == "left" else row["right"] - 0.4,
             ROW_Y + 0.3, riser[1] if side == "right" else row["left"] + 0.4, ROW_Y + 0.6)

        # icore up from MBC's drain band past the gate buses
        outer = (band[0], band[0] + 0.7) if side == "left" else (band[1] - 0.7, band[1])
        rect(top, "Metal3", outer[0], high[0], outer[1], icore_y[1])
        feeds.append(outer)

        # inner nets named for the benches' probes
        number = len(feeds)
        kit.label(top, "Metal3", f"xb{number}", sum(cell["drain"]) / 2, row["cell_top"] + 0.5)
        kit.label(top, "Metal3", f"sb{number}", sum(cell["source"]) / 2, ROW_Y - 0.3)
    return feeds


def buses(top, row):
    """g under the M1 row, vcas over the M2 row and both MBC, icore's height over everything."""
    # g keeps off Metal1: Metal2 and Metal3 conduct as well and sit further from the substrate
    x1, x2 = row["gates"]
    g_bus = (ROW_Y - BUS_GAP - BUS_HEIGHT, ROW_Y - BUS_GAP)
    kit.stack(top, "Metal2", "Metal3", x1, g_bus[0], x2, g_bus[1])

    # vcas stays on Metal1, so that the vcash feeds cross it on Metal2
    vcas_bus = row["vcas_bus"]
    rect(top, "Metal1", row["left"] + 1.5, vcas_bus[0], row["right"] - 1.5, vcas_bus[1])
    icore_y = (row["vcasl_bus"][1] + BUS_GAP, row["vcasl_bus"][1] + BUS_GAP + 0.6)
    return g_bus, vcas_bus, icore_y


def m3_ring_to_vss(top, row):
    """The M3 row's guard ring onto the M1 row's, past the right end of the gate buses."""
    right = row["right"] - 0.03
    ring = (row["m1_right"] - 0.35, row["m3_y"] + 0.03, row["m1_right"] - 0.03, row["m3_y"] + 0.35)
    rect(top, "Metal1", ring[0], ring[1], right, ring[3])
    rect(top, "Metal1", right - 0.65, row["cell_top"] - 0.35, right, ring[3])


def icore(top, layout, row, feeds, icore_y, g_bus):
    """icore across the top and down the right edge to RB. Returns the riser's x span."""
    x1 = snap(row["right"] + 1.6)
    x2 = x1 + 1.0
    rect(top, "Metal3", feeds[0][0], icore_y[0], x2, icore_y[1])
    rect(top, "Metal3", x1, RB_Y - 0.23, x2, icore_y[1])

    # RB along the bottom, its icore head under the vertical and its g head under the g bus
    rb = kit.pcell(layout, "rppd", w=RB_W, l=RB_L, b=0)
    heads = shapes(rb, "Metal1", db.DCplxTrans(1.0, 90.0, False, db.DVector(0, 0)))
    right_head = max(heads, key=lambda b: b.left)
    left_head = min(heads, key=lambda b: b.left)
    rb_x = snap(x1 + 0.5 - right_head.center().x)
    rb_y = snap(RB_Y - right_head.center().y)
    kit.place(top, rb, rb_x, rb_y, rotation=90)
    head = moved(right_head, rb_x, rb_y)
    kit.stack(top, "Metal1", "Metal3", head.left, head.bottom, x2, head.top)
    head = moved(left_head, rb_x, rb_y)
    if head.left < row["gates"][0]:
        raise RuntimeError("RB's g head falls outside the g bus")
    rect(top, "Metal1", head.left, head.bottom, head.right, g_bus[0] + 0.6)
    kit.stack(top, "Metal1", "Metal2", head.left - 0.2, g_bus[0], head.right + 0.2, g_bus[0] + 0.6)
    return x1, x2


def bypass(top, layout, icore_x, beside):
    """CB beyond the cmim outline beside, its top plate fed from icore's riser by a Metal3 run
    under that cmim, and its bottom plate tied to the neighbour's. Returns CB's outline."""
    cb = kit.pcell(layout, "cmim", w=CB_W, l=CB_L)
    outline = cb.dbbox()
    cb_x = snap(beside.right + CB_GAP - outline.left)
    cb_y = snap(-outline.bottom)
    kit.place(top, cb, cb_x, cb_y)
    plate = moved(shapes(cb, "TopMetal1")[0], cb_x, cb_y)
    outline = moved(outline, cb_x, cb_y)

    # icore run and its rise to TopMetal1 in the gap between the two cmims
    rise = (beside.right + 1.0, beside.right + 2.0)
    tab = (ICORE_RUN, ICORE_RUN + TOP_METAL_SPACE)
    rect(top, "Metal3", icore_x[0], ICORE_RUN, rise[1], ICORE_RUN + 1.0)
    kit.stack(top, "Metal3", "Metal5", rise[0], tab[0], rise[1], tab[1])
    kit.via_array(top, "TopVia1", rise[0] + TOP_VIA_INSET, tab[0] + TOP_VIA_INSET, rise[1] - TOP_VIA_INSET, tab[1] - TOP_VIA_INSET)
    rect(top, "TopMetal1", rise[0] - 0.4, tab[0] - 0.3, plate.left + 1.0, tab[1] + 0.3)

    # bottom plates joined on Metal5 above the rise
    middle = outline.center().y
    rect(top, "Metal5", beside.right - 0.6, middle - 2.0, outline.left + 0.6, middle + 2.0)
    return outline


# SWITCHED CASCODE BIASES

class Side:
    """x from a distance u outward from the array, measured from the vss conductor's outer edge."""

    def __init__(self, edge, sign):
        self.edge, self.sign = edge, sign

    def span(self, u1, u2):
        a, b = self.edge + self.sign * u1, self.edge + self.sign * u2
        return snap(min(a, b)), snap(max(a, b))


def switched_bias(top, layout, side, bus, names, ground_y=None):
    """Floor diode under the pull-down, diode pair and rppd of one switched gate line outward
    from its vss conductor, then the pad that takes the bus up to TopMetal1 and the cmim.
    Returns the pad's x span and the cmim's outline."""
    feed, middle, floor, gate = names
    resistor = kit.pcell(layout, "rppd", w=LINE_RESISTOR_W, l=LINE_RESISTOR_L, b=0)
    heads = sorted(shapes(resistor, "Metal1"), key=lambda b: b.bottom)
    centre = (bus[0] + bus[1]) / 2
    resistor_y = snap(centre - heads[1].center().y)
    base = snap(resistor_y + heads[0].bottom)

    # columns outward from the conductor: floor diode and pull-down, diode pair, rppd, pad, cmim
    diode = plain_unit(layout, DIODE_W, DIODE_L, DIODE_NG, 0)
    width = diode["activ"].width()
    floor_u = 0.8
    pair_u = floor_u + width + DIODE_COLUMN_GAP
    body_u = pair_u + width + 1.36
    floor_x = side.span(floor_u, floor_u + width)[0]
    pair_x = side.span(pair_u, pair_u + width)[0]
    lower_y, upper_y = base + 0.5, base + 3.4
    reach = -min(p.bottom for p in diode["poly"])
    middle_bar = (upper_y - reach - GATE_BAR, upper_y - reach)

    # vss conductor, down to its landing where one is given
    conductor = side.span(-0.5, 0.0)
    rect(top, "Metal1", conductor[0], base if ground_y is None else ground_y, conductor[1], base + 6.2)

    # diodes in two columns, each gate bar below its own fingers; the feed's bar runs under both
    place_unit(top, diode, floor_x, lower_y)
    place_unit(top, diode, pair_x, lower_y)
    place_unit(top, diode, pair_x, upper_y)
    left, right = min(floor_x, pair_x), max(floor_x, pair_x) + width
    feed_bar = gate_bar(top, left - 0.1, lower_y - reach - GATE_BAR, right + 0.1, lower_y - reach)
    gate_bar(top, pair_x - 0.1, middle_bar[0], pair_x + width + 0.1, middle_bar[1])
    ground = (upper_y + 2.4, upper_y + 2.8)
    for index, strip in enumerate(sorted(diode["sd"], key=lambda b: b.left)):
        floor_strip = moved(strip, floor_x, lower_y)
        lower, upper = moved(strip, pair_x, lower_y), moved(strip, pair_x, upper_y)
        if index % 2:
            for drain in (floor_strip, lower):
                rect(top, "Metal1", drain.left, base + 0.03, drain.right, drain.bottom + 0.1)
            rect(top, "Metal1", upper.left, middle_bar[0] + 0.03, upper.right, upper.bottom + 0.1)
        else:
            for source in (floor_strip, lower):
                rect(top, "Metal1", source.left, source.top - 0.1, source.right, middle_bar[1] - 0.03)
            rect(top, "Metal1", upper.left, upper.top - 0.1, upper.right, ground[1])
    edges = sorted(diode["sd"], key=lambda b: b.left)
    floor_strap = rect(top, "Metal1", floor_x + edges[0].left, middle_bar[0] + 0.03,
                       floor_x + edges[-1].right, middle_bar[1] - 0.03)

    # pull-down over the floor diode at the conductor's side: drain down onto the floor
    # strap, source across to the conductor, gate bar above
    off = plain_unit(layout, OFF_W, OFF_L, OFF_NG, 0)
    x = side.span(floor_u, floor_u + off["activ"].width())[0]
    place_unit(top, off, x, upper_y)
    strips = sorted((moved(b, x, upper_y) for b in off["sd"]), key=lambda b: b.left)
    inner, outer = (strips[-1], strips[0]) if side.sign < 0 else (strips[0], strips[-1])
    rect(top, "Metal1", outer.left, floor_strap.bottom, outer.right, outer.bottom + 0.1)
    rect(top, "Metal1", min(inner.left, conductor[0]), upper_y + 0.35, max(inner.right, conductor[1]), upper_y + 0.65)
    poly = off["poly"][0]
    switch = gate_bar(top, x + 0.1, upper_y + poly.top, x + off["activ"].width() - 0.1, upper_y + poly.top + GATE_BAR)

    # a substrate tie over both columns serves the bulk and LU.b; the vss bus runs up into
    # the tie's Metal1, to leave no notch between them
    tie = kit.pcell(layout, "ptap1", w=f"{right - left:.2f}u", l="1u")
    kit.place(top, tie, left, ground[1] + 0.1)
    rect(top, "Metal1", min(conductor[0], left), ground[0], max(conductor[1], right), ground[1] + 0.3)

    # rppd, its foot on the feed strap and its far head in the gate bus
    body = side.span(body_u, body_u + 0.5)
    kit.place(top, resistor, body[0], resistor_y)
    foot = moved(heads[0], body[0], resistor_y)
    rect(top, "Metal1", min(foot.left, feed_bar.left), base + 0.03, max(foot.right, feed_bar.right), base + 0.29)

    # pad from the bus up to TopMetal1
    pad = side.span(body_u + 1.2, body_u + 4.2)
    pad_box = (pad[0], centre - 2.0, pad[1], centre + 2.0)
    kit.stack(top, "Metal1", "Metal5", *pad_box)
    kit.via_array(top, "TopVia1", pad_box[0] + TOP_VIA_INSET, pad_box[1] + TOP_VIA_INSET,
                  pad_box[2] - TOP_VIA_INSET, pad_box[3] - TOP_VIA_INSET)

    # cmim beyond the pad, its top plate joined to the pad on TopMetal1
    cap = kit.pcell(layout, "cmim", w=LINE_CAP_W, l=LINE_CAP_L)
    outline = cap.dbbox()
    inner_edge = side.span(body_u + 4.8, body_u + 4.8)[0]
    cap_x = snap(inner_edge - outline.left if side.sign > 0 else inner_edge - outline.right)
    cap_y = snap(-outline.bottom)
    kit.place(top, cap, cap_x, cap_y)
    plate = moved(shapes(cap, "TopMetal1")[0], cap_x, cap_y)
    if side.sign > 0:
        rect(top, "TopMetal1", pad[0] - TOP_METAL_MARGIN, pad_box[1] - TOP_METAL_MARGIN, plate.left + 1.0, pad_box[3] + TOP_METAL_MARGIN)
    else:
        rect(top, "TopMetal1", plate.right - 1.0, pad_box[1] - TOP_METAL_MARGIN, pad[1] + TOP_METAL_MARGIN, pad_box[3] + TOP_METAL_MARGIN)

    # names
    kit.label(top, "Metal1", feed, pair_x + width / 2, base + 0.16)
    kit.label(top, "Metal1", gate, switch.center().x, switch.center().y)
    kit.label(top, "Metal1", middle, pair_x + width / 2, sum(middle_bar) / 2)
    kit.label(top, "Metal1", floor, floor_strap.center().x, floor_strap.center().y)
    return pad, moved(outline, cap_x, cap_y)


def bus(top, y, x1, x2, pad):
    """Metal1 and Metal2 gate bus from x1 to x2 into a pad, whose cuts lie on a grid of their own."""
    inner = (pad[1] + 0.3, x2) if pad[1] < x2 else (x1, pad[0] - 0.3)
    kit.stack(top, "Metal1", "Metal2", inner[0], y[0], inner[1], y[1])
    for name in ("Metal1", "Metal2"):
        rect(top, name, min(x1, pad[0]), y[0], max(x2, pad[1]), y[1])


def draw(layout):
    top = layout.create_cell("lna_core")
    row = rf_columns(top, layout)
    plate = plates(top, row)
    g_bus, vcas_bus, icore_y = buses(top, row)
    m3_ring_to_vss(top, row)
    feeds = mirror(top, layout, row, vcas_bus, icore_y)
    icore_x = icore(top, layout, row, feeds, icore_y, g_bus)

    # vcash's bias and cmim left of the row
    vcash_bus, vcasl_bus = row["vcash_bus"], row["vcasl_bus"]
    riser = row["left"] - 0.8  # outer edge of the left RSB riser
    pad, cap = switched_bias(top, layout, Side(riser, -1), vcash_bus, ("ish", "ishm", "offh", "gain_low"))
    bus(top, vcash_bus, pad[1], row["vcash_gates"][-1][1], pad)
    # bottom plate onto the row's left guard ring on Metal5
    ring = (row["left"] - 0.3, ROW_Y + 1.5, row["left"] + 0.35, ROW_Y + 4.5)
    kit.stack(top, "Metal1", "Metal5", *ring)
    rect(top, "Metal5", cap.right - 0.6, ring[1], ring[2], ring[3])

    # vcasl's bias and cmim right of icore's riser, CB beyond them
    landing = (icore_x[1] + 0.5, ROW_Y + 0.3, icore_x[1] + 3.0, ROW_Y + 1.1)
    pad, cap = switched_bias(top, layout, Side(snap(icore_x[1] + 1.0), 1), vcasl_bus, ("isl", "islm", "offl", "gain_high"),
                             ground_y=landing[1])
    bus(top, vcasl_bus, row["gates"][0], pad[0], pad)
    bypass(top, layout, icore_x, cap)
    # the conductor and xcl's bottom plate onto the row's right guard ring
    kit.stack(top, "Metal1", "Metal5", *landing)
    rect(top, "Metal1", row["right"] - 0.4, landing[1], landing[0] + 0.1, landing[1] + 0.3)
    rect(top, "Metal5", landing[0], landing[1], cap.left + 0.6, landing[1] + 3.0)

    # PORTS
    x1, x2 = row["gates"]
    kit.label(top, "Metal2", "g", x1 + 0.5, (g_bus[0] + g_bus[1]) / 2)
    kit.label(top, "Metal1", "vcas", row["left"] + 2.0, (vcas_bus[0] + vcas_bus[1]) / 2)
    centre = plate["s"].center()
    kit.label(top, "TopMetal1", "s", centre.x, centre.y)
    centre = plate["d"].center()
    kit.label(top, "TopMetal1", "d", centre.x, centre.y)
    centre = plate["vdd"].center()
    kit.label(top, "TopMetal1", "vdd", centre.x, centre.y)
    kit.label(top, "Metal3", "icore", sum(icore_x) / 2, RB_Y + 2.0)
    kit.label(top, "Metal1", "vss", row["left"] - 0.6, ROW_Y + 0.45)

    # inner nets named for the benches' probes
    kit.label(top, "Metal3", "x", sum(row["x_straps"][0]) / 2, row["top"] + BUS_GAP / 2)
    kit.label(top, "Metal2", "vcash", row["left"] - 2.0, (vcash_bus[0] + vcash_bus[1]) / 2)
    kit.label(top, "Metal2", "vcasl", x1 + 0.5, (vcasl_bus[0] + vcasl_bus[1]) / 2)
    return top
