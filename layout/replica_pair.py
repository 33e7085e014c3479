import kit

RS_W = "20u"
RS_L = "4.7u"
DUMMY_RS_W = "2u"
DUMMY_RS_GAP = 1.0
UNIT = {"w": "8u", "l": "0.13u", "ng": 4}

# Rows from top to bottom. A is an MA unit (drain and gate on va, source on vss),
# R an MR unit (vb, source on rs), D a dummy with every terminal on vss.
FLOORPLAN = [
    "DDDDDDDD",
    "DRRRRRRD",
    "DRRAARRD",
    "DRRAARRD",
    "DRRAARRD",
    "DRRRRRRD",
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
# Vertical straps in Metal3 to Metal5, two over each column. The va and vb taps sit
# over the middle of the array, so that neither branch reaches its units through a
# long Metal2 track.
STRAPS = ["rs vss", "rs vss", "rs vss", "vb va", "va vb", "vss rs", "vss rs", "vss rs"]
STRAP_X = (-0.28, 1.32)                 # from the unit's origin, symmetric about its centre
STRAP_WIDTH = 1.3
PAD_HEIGHT = 2.4                        # metal beyond each head of RS
VIA = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
       "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}
VIA_SIZE = 0.19
VIA_SPACE = 0.22
VIA_ARRAY_SPACE = 0.29
VIA_MARGIN = 0.05


def um(value):
    return float(value.rstrip("u"))


def via_array(cell, via, x1, y1, x2, y2):
    """Fills the box with as many vias as fit, centred."""
    def fit(length, space):
        return int((length - 2 * VIA_MARGIN + space) / (VIA_SIZE + space) + 1e-9)

    # arrays larger than three by three need the wider array spacing (V1.b1, Vn.b1)
    space = VIA_SPACE
    columns, rows = fit(x2 - x1, space), fit(y2 - y1, space)
    if columns > 3 and rows > 3:
        space = VIA_ARRAY_SPACE
        columns, rows = fit(x2 - x1, space), fit(y2 - y1, space)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {via} in ({x1}, {y1}; {x2}, {y2})")
    pitch = VIA_SIZE + space
    left = (x1 + x2 - columns * pitch + space) / 2
    bottom = (y1 + y2 - rows * pitch + space) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            kit.box(cell, via, x, y, x + VIA_SIZE, y + VIA_SIZE)


def stack(cell, bottom, top, x1, y1, x2, y2):
    """Vias and landing metal from one metal up to another over the same box."""
    names = list(VIA)
    first = names.index(next(v for v in names if VIA[v][0] == bottom))
    last = names.index(next(v for v in names if VIA[v][1] == top))
    for via in names[first:last + 1]:
        lower, upper = VIA[via]
        kit.box(cell, lower, x1, y1, x2, y2)
        kit.box(cell, upper, x1, y1, x2, y2)
        via_array(cell, via, x1, y1, x2, y2)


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
    return cell, left, right


def draw(layout):
    top = layout.create_cell("replica_pair")
    transistor = kit.pcell(layout, "nmos", **UNIT)
    active_unit, bus_left, bus_right = unit_cell(layout, transistor, "replica_unit", False)
    dummy_unit, _, _ = unit_cell(layout, transistor, "replica_dummy", True)

    rows = list(reversed(FLOORPLAN))
    columns = len(rows[0])
    array_right = (columns - 1) * COLUMN_PITCH + transistor.dbbox(kit.layer(layout, "Activ")).right
    track_left = STRAP_X[0] - 0.1
    track_right = (columns - 1) * COLUMN_PITCH + STRAP_X[1] + STRAP_WIDTH + 0.1

    # TRANSISTORS
    for row, line in enumerate(rows):
        for column, kind in enumerate(line):
            x = column * COLUMN_PITCH
            y = row * ROW_PITCH
            kit.place(top, dummy_unit if kind == "D" else active_unit, x, y)

    # TRACKS
    # each boundary carries only the nets its two rows need; below row 0 sits vss alone
    tracks = []
    for boundary in range(-1, len(rows)):
        below = rows[boundary] if boundary >= 0 else ""
        above = rows[boundary + 1] if boundary + 1 < len(rows) else ""
        nets = {DRAIN_NET[kind] for kind in below if kind in DRAIN_NET}
        nets |= {SOURCE_NET[kind] for kind in above}
        for net in sorted(nets):
            y1, y2 = (boundary * ROW_PITCH + offset for offset in TRACK_Y[net])
            tracks.append((net, y1, y2))
    for net, y1, y2 in tracks:
        kit.box(top, "Metal2", track_left, y1, track_right, y2)

    # PLATES
    # a unit's bus runs out in Metal1 to its own track, passing under the other one
    for row, line in enumerate(rows):
        for column, kind in enumerate(line):
            x = column * COLUMN_PITCH
            y = row * ROW_PITCH
            ends = [(SOURCE_NET[kind], y - ROW_PITCH, y + SOURCE_BUS[1])]
            if kind in DRAIN_NET:
                ends.append((DRAIN_NET[kind], y, y + DRAIN_BUS[0]))
            for net, boundary_y, bus_y in ends:
                track_y1 = boundary_y + TRACK_Y[net][0]
                track_y2 = boundary_y + TRACK_Y[net][1]
                kit.box(top, "Metal1", x + bus_left, min(bus_y, track_y1), x + bus_right, max(bus_y, track_y2))
                via_array(top, "Via1", x + bus_left, track_y1, x + bus_right, track_y2)

    # SUBSTRATE TIES
    ring_bottom = (-3.2, -2.2)
    ring_top = ((len(rows) - 1) * ROW_PITCH + 3.6, (len(rows) - 1) * ROW_PITCH + 4.6)
    ring_left = (-2.2, -1.2)
    ring_right = (array_right + 1.0, array_right + 2.0)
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
    length = um(RS_L)
    rs_x = (array_right - um(RS_W)) / 2
    rs_y = ring_bottom[0] - 0.6 - (length + 0.13 + PAD_HEIGHT)
    kit.place(top, rs, rs_x, rs_y)
    dummy_left_x = rs_x - DUMMY_RS_GAP - um(DUMMY_RS_W)
    dummy_right_x = rs_x + um(RS_W) + DUMMY_RS_GAP
    kit.place(top, dummy_rs, dummy_left_x, rs_y)
    kit.place(top, dummy_rs, dummy_right_x, rs_y)

    rs_pad = (rs_y + length + 0.13, rs_y + length + 0.13 + PAD_HEIGHT)
    vss_pad = (rs_y - 0.13 - PAD_HEIGHT, rs_y - 0.13)
    kit.box(top, "Metal1", rs_x + 0.02, rs_pad[0], rs_x + um(RS_W) - 0.02, rs_pad[1])
    via_array(top, "Via1", rs_x + 0.02, rs_pad[0] + 0.35, rs_x + um(RS_W) - 0.02, rs_pad[1])
    kit.box(top, "Metal2", track_left, rs_pad[0], track_right, rs_pad[1])

    # both dummies are shorted to vss by an outer strap from head to head
    outer_left = dummy_left_x - 0.8
    outer_right = dummy_right_x + um(DUMMY_RS_W) + 0.8
    kit.box(top, "Metal1", outer_left, vss_pad[0], outer_right, vss_pad[1])
    via_array(top, "Via1", rs_x + 0.02, vss_pad[0], rs_x + um(RS_W) - 0.02, vss_pad[1] - 0.35)
    kit.box(top, "Metal2", min(track_left, outer_left), vss_pad[0], max(track_right, outer_right), vss_pad[1])
    head = (rs_y + length + 0.13, rs_y + length + 0.43)
    for strap_x, head_x in ((outer_left, dummy_left_x + 0.02), (outer_right - 0.4, dummy_right_x + um(DUMMY_RS_W) - 0.02)):
        kit.box(top, "Metal1", strap_x, vss_pad[1], strap_x + 0.4, head[1])
        kit.box(top, "Metal1", min(strap_x, head_x), head[0], max(strap_x + 0.4, head_x), head[1])

    # STRAPS
    # rs ends on the pad above RS, vss runs on over RS to the pad below it
    crossings = {net: [(y1, y2) for name, y1, y2 in tracks if name == net] for net in TRACK_Y}
    crossings["vss"] += [ring_bottom, ring_top]
    landings = {"rs": rs_pad, "vss": vss_pad}
    taps = {}
    for column, nets in enumerate(STRAPS):
        for net, offset in zip(nets.split(), STRAP_X):
            x1 = column * COLUMN_PITCH + offset
            x2 = x1 + STRAP_WIDTH
            spans = crossings[net] + ([landings[net]] if net in landings else [])
            y1 = min(y for y, _ in spans)
            y2 = max(y for _, y in spans)
            for metal in ("Metal3", "Metal4", "Metal5"):
                kit.box(top, metal, x1, y1, x2, y2)
            for span in spans:
                stack(top, "Metal2", "Metal5", x1, span[0], x2, span[1])
            taps.setdefault(net, (x1, x2, y1, y2))
    for y1, y2 in (ring_bottom, ring_top):
        for column, nets in enumerate(STRAPS):
            if "vss" in nets.split():
                x1 = column * COLUMN_PITCH + STRAP_X[nets.split().index("vss")]
                via_array(top, "Via1", x1, y1 + 0.18, x1 + STRAP_WIDTH, y2 - 0.18)

    # PORTS
    for net in ("va", "vb"):
        x1, x2, y1, y2 = taps[net]
        kit.label(top, "Metal3", net, (x1 + x2) / 2, (y1 + y2) / 2)
    kit.label(top, "Metal2", "vss", rs_x + um(RS_W) / 2, (vss_pad[0] + vss_pad[1]) / 2)
    return top
