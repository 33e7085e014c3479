import kit

RS_W = "20u"
RS_L = "4.7u"
DUMMY_RS_W = "2u"
DUMMY_RS_GAP = 1.0
UNIT = {"w": "8u", "l": "0.13u", "ng": 4}

# Rows from top to bottom. A is an MA unit (drain and gate on va, source on vss),
# R an MR unit (vb, source on rs), D a dummy with every terminal on vss.
# MA's units come in pairs mirrored through the array centre, one in each inner column,
# so that MA and MR share their centroid and their mean r^2 about it.
FLOORPLAN = [
    "DDDDDDDD",
    "DRRARRRD",
    "DARRRARD",
    "DRRRRRRD",
    "DRARRRAD",
    "DRRRARRD",
    "DDDDDDDD",
]
DRAIN_NET = {"A": "va", "R": "vb"}
SOURCE_NET = {"A": "vss", "R": "rs", "D": "vss"}

COLUMN_PITCH = 3.2
ROW_PITCH = 6.1

# Metal2 tracks between rows, relative to the origin of the row below.
# The lower two take that row's drains, the upper two the next row's sources.
TRACK_Y = {"va": (2.2, 2.9), "vb": (3.2, 3.9), "vss": (4.2, 4.9), "rs": (5.2, 5.9)}

DRAIN_BUS = (2.2, 2.6)
SOURCE_BUS = (-0.6, -0.2)
GATE_BAR = (2.18, 2.48)

# Every column carries the same four straps in Metal3 to Metal5, so every unit has the
# same metal above it whichever branch it belongs to.
STRAP_NETS = ("vss", "va", "vb", "rs")
STRAP_X = (-0.28, 0.52, 1.32, 2.12)     # from the unit's origin, symmetric about its centre
STRAP_WIDTH = 0.5
PORT_COLUMN = {"va": 3, "vb": 4}        # mirror images about the array centre
PAD_HEIGHT = 2.4                        # metal beyond each head of RS
SIDE_GAP = 0.3                          # from the track ends to the vss side bars


def um(value):
    return float(value.rstrip("u"))


def metal1_strips(transistor):
    layout = transistor.layout()
    shapes = transistor.shapes(kit.layer(layout, "Metal1"))
    return sorted((shape.dbox.left, shape.dbox.right) for shape in shapes.each())


def unit_cell(layout, transistor, name, dummy):
    """One four-finger transistor with its gates joined to the drain bus above."""
    cell = layout.create_cell(name)
    kit.place(cell, transistor, 0.0, 0.0)
    strips = metal1_strips(transistor)
    active = transistor.dbbox(kit.layer(layout, "Activ"))
    left, right = strips[0][0], strips[-1][1]

    # GATE BAR
    fingers = transistor.shapes(kit.layer(layout, "GatPoly"))
    gate_left = min(shape.dbox.left for shape in fingers.each())
    gate_right = max(shape.dbox.right for shape in fingers.each())
    kit.box(cell, "GatPoly", gate_left, GATE_BAR[0], gate_right, GATE_BAR[1])
    for strip_left, _ in strips[1:-1]:
        kit.box(cell, "Cont", strip_left, GATE_BAR[0] + 0.07, strip_left + 0.16, GATE_BAR[0] + 0.23)

    # BUSES
    kit.box(cell, "Metal1", left, DRAIN_BUS[0], right, DRAIN_BUS[1])
    kit.box(cell, "Metal1", left, SOURCE_BUS[0], right, SOURCE_BUS[1])
    for index, (strip_left, strip_right) in enumerate(strips):
        if dummy or index % 2 == 1:
            kit.box(cell, "Metal1", strip_left, active.top, strip_right, DRAIN_BUS[0])
        if dummy or index % 2 == 0:
            kit.box(cell, "Metal1", strip_left, SOURCE_BUS[1], strip_right, active.bottom)

    # PLATES
    # MA and MR units get the same plates, which pass under both tracks of their kind;
    # only the Via1 placed in draw() decides the net
    kit.box(cell, "Metal1", left, TRACK_Y["vss"][0] - ROW_PITCH, right, SOURCE_BUS[1])
    if not dummy:
        kit.box(cell, "Metal1", left, DRAIN_BUS[0], right, TRACK_Y["vb"][1])
    return cell, left, right


def draw(layout):
    top = layout.create_cell("replica_pair")
    transistor = kit.pcell(layout, "nmos", **UNIT)
    active_unit, bus_left, bus_right = unit_cell(layout, transistor, "replica_unit", False)
    dummy_unit, _, _ = unit_cell(layout, transistor, "replica_dummy", True)

    rows = list(reversed(FLOORPLAN))
    columns = len(rows[0])
    active = transistor.dbbox(kit.layer(layout, "Activ"))
    array_right = (columns - 1) * COLUMN_PITCH + active.right
    centre_x = array_right / 2
    track_left = STRAP_X[0] - 0.1
    track_right = 2 * centre_x - track_left

    # TRANSISTORS
    for row, line in enumerate(rows):
        for column, kind in enumerate(line):
            kit.place(top, dummy_unit if kind == "D" else active_unit, column * COLUMN_PITCH, row * ROW_PITCH)

    # RING AND RS PLACES
    ring_bottom = (-3.2, -2.2)
    ring_top = ((len(rows) - 1) * ROW_PITCH + 3.6, (len(rows) - 1) * ROW_PITCH + 4.6)
    ring_left = (-2.2, -1.2)
    ring_right = (2 * centre_x - ring_left[1], 2 * centre_x - ring_left[0])
    length = um(RS_L)
    rs_x = centre_x - um(RS_W) / 2
    rs_y = ring_bottom[0] - 0.6 - (length + 0.13 + PAD_HEIGHT)
    rs_pad = (rs_y + length + 0.13, rs_y + length + 0.13 + PAD_HEIGHT)
    vss_pad = (rs_y - 0.13 - PAD_HEIGHT, rs_y - 0.13)

    # TRACKS
    # every boundary between rows 0 and 6 carries all four nets, so that the straps cross
    # the same tracks in every row; below row 0 sits vss alone
    boundaries = [(-1, "vss")] + [(boundary, net) for boundary in range(len(rows) - 1) for net in TRACK_Y]
    crossings = {net: [] for net in TRACK_Y}
    for boundary, net in boundaries:
        y1, y2 = (boundary * ROW_PITCH + offset for offset in TRACK_Y[net])
        crossings[net].append((y1, y2))
        if net == "vss":
            kit.box(top, "Metal2", ring_left[0], y1, ring_right[1], y2)
        else:
            kit.box(top, "Metal2", track_left, y1, track_right, y2)

    # VIAS ONTO THE TRACKS
    for row, line in enumerate(rows):
        for column, kind in enumerate(line):
            x = column * COLUMN_PITCH
            y = row * ROW_PITCH
            ends = [(SOURCE_NET[kind], y - ROW_PITCH)]
            if kind in DRAIN_NET:
                ends.append((DRAIN_NET[kind], y))
            for net, boundary_y in ends:
                y1, y2 = (boundary_y + offset for offset in TRACK_Y[net])
                kit.via_array(top, "Via1", x + bus_left, y1, x + bus_right, y2, margin=kit.CUT_MARGIN)

    # SUBSTRATE TIES
    ring_height = ring_top[1] - ring_bottom[0]
    side = kit.pcell(layout, "ptap1", w="1u", l=f"{ring_height:.2f}u")
    kit.place(top, side, ring_left[0], ring_bottom[0])
    kit.place(top, side, ring_right[0], ring_bottom[0])
    span = ring_right[0] - ring_left[1] - 1.0
    across = kit.pcell(layout, "ptap1", w=f"{span:.2f}u", l="1u")
    for y1, _ in (ring_bottom, ring_top):
        kit.place(top, across, ring_left[1] + 0.5, y1)
        kit.box(top, "Metal1", ring_left[0] + 0.08, y1 + 0.18, ring_right[1] - 0.08, y1 + 0.82)

    # RS AND ITS DUMMIES
    rs = kit.pcell(layout, "rppd", w=RS_W, l=RS_L, b=0)
    dummy_rs = kit.pcell(layout, "rppd", w=DUMMY_RS_W, l=RS_L, b=0)
    kit.place(top, rs, rs_x, rs_y)
    dummy_left_x = rs_x - DUMMY_RS_GAP - um(DUMMY_RS_W)
    dummy_right_x = rs_x + um(RS_W) + DUMMY_RS_GAP
    kit.place(top, dummy_rs, dummy_left_x, rs_y)
    kit.place(top, dummy_rs, dummy_right_x, rs_y)

    # rs and vss pads span the array in Metal2 to Metal5
    kit.box(top, "Metal1", rs_x + 0.02, rs_pad[0], rs_x + um(RS_W) - 0.02, rs_pad[1])
    kit.via_array(top, "Via1", rs_x + 0.02, rs_pad[0] + 0.35, rs_x + um(RS_W) - 0.02, rs_pad[1], margin=kit.CUT_MARGIN)
    kit.stack(top, "Metal2", "Metal5", track_left, rs_pad[0], track_right, rs_pad[1])

    # both dummies are shorted to vss by an outer strap from head to head
    outer_left = dummy_left_x - 0.8
    outer_right = dummy_right_x + um(DUMMY_RS_W) + 0.8
    kit.box(top, "Metal1", outer_left, vss_pad[0], outer_right, vss_pad[1])
    kit.via_array(top, "Via1", rs_x + 0.02, vss_pad[0], rs_x + um(RS_W) - 0.02, vss_pad[1] - 0.35, margin=kit.CUT_MARGIN)
    kit.stack(top, "Metal2", "Metal5", ring_left[0], vss_pad[0], ring_right[1], vss_pad[1])
    head = (rs_y + length + 0.13, rs_y + length + 0.43)
    for strap_x, head_x in ((outer_left, dummy_left_x + 0.02), (outer_right - 0.4, dummy_right_x + um(DUMMY_RS_W) - 0.02)):
        kit.box(top, "Metal1", strap_x, vss_pad[1], strap_x + 0.4, head[1])
        kit.box(top, "Metal1", min(strap_x, head_x), head[0], max(strap_x + 0.4, head_x), head[1])

    # VSS SIDE BARS
    # RS's lower head reaches vss through two bars beside the array and never under a strap,
    # so no metal crosses RS's body; the bars also take every vss track and the ring
    for x1, x2 in ((ring_left[0], track_left - SIDE_GAP), (track_right + SIDE_GAP, ring_right[1])):
        kit.stack(top, "Metal2", "Metal5", x1, vss_pad[1], x2, ring_top[1])
    for x1, x2 in (ring_left, ring_right):
        kit.via_array(top, "Via1", x1 + 0.08, ring_bottom[0] + 0.19, x2 - 0.08, ring_top[1] - 0.19, margin=kit.CUT_MARGIN)

    # STRAPS
    # all four run over the whole array and the ring, and rs goes on down to its pad above RS
    for column in range(columns):
        for net, offset in zip(STRAP_NETS, STRAP_X):
            x1 = column * COLUMN_PITCH + offset
            x2 = x1 + STRAP_WIDTH
            y1 = rs_pad[0] if net == "rs" else ring_bottom[0]
            for metal in ("Metal3", "Metal4", "Metal5"):
                kit.box(top, metal, x1, y1, x2, ring_top[1])
            for y_low, y_high in crossings[net]:
                kit.stack(top, "Metal2", "Metal5", x1, y_low, x2, y_high)
            if net == "vss":
                for y_low, y_high in (ring_bottom, ring_top):
                    kit.stack(top, "Metal2", "Metal5", x1, y_low, x2, y_high)
                    kit.via_array(top, "Via1", x1, y_low + 0.18, x2, y_high - 0.18, margin=kit.CUT_MARGIN)

    # PORTS
    for net, column in PORT_COLUMN.items():
        x = column * COLUMN_PITCH + STRAP_X[STRAP_NETS.index(net)] + STRAP_WIDTH / 2
        kit.label(top, "Metal3", net, x, (len(rows) // 2) * ROW_PITCH + active.center().y)
    kit.label(top, "Metal2", "vss", centre_x, (vss_pad[0] + vss_pad[1]) / 2)
    return top
