import kit
from kit import db

# ROWS (um, Activ bottom edges; the centre line is x = 0)
TAIL_Y = 2.0
INPUT_Y = [6.6 + 4.3 * row for row in range(6)]   # dummy, A, B, B, A, dummy
LATCH_N_Y = 32.5
LATCH_P_Y = 38.0
VDD_RAIL = (40.9, 41.9)
LOGIC_P_TOP = 44.9
LOGIC_N_BOTTOM = 47.4
VSS_RAIL = (49.0, 49.8)
TIE_X = (13.6, 14.4)                               # substrate tie columns, both sides
NWELL = (-11.0, 37.4, 11.0, 45.3)

# TRACKS
CLK_X = -12.5                                      # Metal3 risers, both sides
CLK_Y = LATCH_P_Y + 2.33                           # Metal3 over the precharge gates
GATE_X = 11.69                                     # Metal2 input gate lines, inp left, inn right
DRAIN_X = 4.2                                      # Metal2 dp left, dn right
LATCH_GATE_X = 1.16                                # Metal2 cross-coupled gate lines
LATCH_DRAIN_X = 3.0                                # Metal1 om left, op right
RISER_X = 3.0                                      # Metal2 om and op up to the buffers
BUFFER_Y = LOGIC_P_TOP + 0.33                      # Metal3 om and op into the buffers
QB_Y = 45.85                                       # Metal3 qb
Q_Y = 46.45                                        # Metal3 q

# CAPACITORS
CAP_X = 17.1                                       # inner MIM edge
CAP_Y = 6.4
CAP_SIZE = 44.0
STACK_X = 15.3                                     # plate via stacks
TOP_PLATE_Y = 15.0
BOTTOM_PLATE_Y = [30.0, 45.0]

# INPUT SERIES RESISTORS
RESISTOR_X = 30.0                                  # inner head, both sides
RESISTOR_Y = 1.0
INP_RESISTOR_L = 7.9                               # 52 ohm longer than inn's, for the replica's RS
INN_RESISTOR_L = 7.7


def via1(cell, x, y):
    kit.via_array(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    kit.box(cell, "Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    kit.box(cell, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via2(cell, x, y):
    kit.via_array(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    kit.box(cell, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    kit.box(cell, "Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def wire(cell, layer, x1, y1, x2, y2, width=0.3):
    """Straight horizontal or vertical wire between two centre points."""
    half = width / 2
    kit.box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


class Cells:
    """Kit PCells, each variant made once."""

    def __init__(self, layout):
        self.layout = layout
        self.made = {}

    def __call__(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.made:
            self.made[key] = kit.pcell(self.layout, name, **parameters)
        return self.made[key]


class Device:
    """A MOS PCell placed by the lower left corner of its Activ, mirrored by sx and sy,
    with helpers that draw its gate bar and source/drain buses in local coordinates."""

    def __init__(self, top, cell, x, y, sx=1, sy=1):
        self.top, self.x, self.y, self.sx, self.sy = top, x, y, sx, sy
        layout = top.layout()

        def boxes(name):
            region = db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()
            return sorted((p.bbox().to_dtype(layout.dbu) for p in region.each()), key=lambda b: b.left)

        activ = boxes("Activ")[0]
        self.width, self.height = activ.width(), activ.height()
        self.strips = [(b.left, b.right) for b in boxes("Metal1")]
        self.fingers = [(b.left, b.right) for b in boxes("GatPoly")]
        rotation = 180 if sx < 0 else 0
        mirror = (sx < 0) != (sy < 0)
        trans = db.DCplxTrans(1.0, rotation, mirror, db.DVector(x, y))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def point(self, u, v):
        return self.x + self.sx * u, self.y + self.sy * v

    def box(self, layer, u1, v1, u2, v2):
        x1, y1 = self.point(u1, v1)
        x2, y2 = self.point(u2, v2)
        kit.box(self.top, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        return min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)

    def gate(self, side="start"):
        """Poly bar over the finger ends beyond the Activ top, with a contact pad at one end."""
        top = self.height
        left, right = self.fingers[0][0], self.fingers[-1][1]
        pad = (-0.66, -0.34) if side == "start" else (self.width + 0.34, self.width + 0.66)
        self.box("GatPoly", min(left, pad[0]), top + 0.18, max(right, pad[1]), top + 0.48)
        centre = (pad[0] + pad[1]) / 2
        self.box("Cont", centre - 0.08, top + 0.25, centre + 0.08, top + 0.41)
        self.box("Metal1", pad[0], top + 0.18, pad[1], top + 0.48)
        return self.point(centre, top + 0.33)

    def terminal(self, parity, direction, reach=1.0, extend=(0.0, 0.0), bus=0.3):
        """Runs every other strip (0: even, 1: odd) out of the Activ by reach and joins them in a bus."""
        strips = self.strips[parity::2]
        if direction == "down":
            span, rail = (-reach, 0.0), (-reach, -reach + bus)
        else:
            span, rail = (self.height, self.height + reach), (self.height + reach - bus, self.height + reach)
        for left, right in strips:
            self.box("Metal1", left, span[0], right, span[1])
        return self.box("Metal1", strips[0][0] - extend[0], rail[0], strips[-1][1] + extend[1], rail[1])


def centre(rectangle):
    return (rectangle[0] + rectangle[2]) / 2, (rectangle[1] + rectangle[3]) / 2


def draw(layout):
    top = layout.create_cell("comparator")
    cells = Cells(layout)
    nmos = lambda w, l, ng: cells("nmos", w=w, l=l, ng=ng)
    pmos = lambda w, l, ng: cells("pmos", w=w, l=l, ng=ng)

    # SUBSTRATE TIES
    # Bottom and top rails and a column on each side, all vss; every N+ area lies
    # within 13 um of one of them.
    rail = cells("ptap1", w="28.8u", l="0.8u")
    kit.place(top, rail, -TIE_X[1], 0.0)
    column = cells("ptap1", w="0.8u", l=f"{VSS_RAIL[0] - 1.6:.2f}u")
    for side in (-1, 1):
        x = TIE_X[0] if side > 0 else -TIE_X[1]
        kit.place(top, column, x, 0.8)
        kit.box(top, "Metal1", x, 0.0, x + 0.8, VSS_RAIL[1])
    kit.box(top, "Metal1", -TIE_X[1], 0.0, TIE_X[1], 0.8)
    kit.place(top, rail, -TIE_X[1], VSS_RAIL[0])
    kit.box(top, "Metal1", -TIE_X[1], VSS_RAIL[0], TIE_X[1], VSS_RAIL[1])

    # TAIL
    tail = Device(top, nmos("8u", "0.13u", 4), -1.17, TAIL_Y)
    tail.terminal(0, "down", TAIL_Y - 0.8)
    tail_bus = tail.terminal(1, "up", 0.7)
    tail_gate = tail.gate("start")

    # INPUT PAIR
    # Halves of the two input devices in rows A B B A, with a dummy row above and
    # below. The second and fourth rows are flipped, so that each drain bus faces
    # the other side's drain bus, and the tail buses face each other or vss.
    half = nmos("32u", "1u", 16)
    rows = []
    for index, y in enumerate(INPUT_Y):
        flipped = index in (2, 4)
        row = Device(top, half, -11.19, y + 2.0 if flipped else y, sy=-1 if flipped else 1)
        source = row.terminal(0, "down", 1.0)
        drain = row.terminal(1, "up", 1.0)
        if index in (0, 5):
            row.gate("start")
            kit.box(top, "Metal1", -TIE_X[0] - 0.1, source[1], source[0] + 0.1, source[3])
            kit.box(top, "Metal1", -TIE_X[0] - 0.1, y + 2.18, -11.53, drain[3])
            kit.box(top, "Metal1", -11.6, drain[1], drain[0] + 0.1, drain[3])
            continue
        gate = row.gate("start" if index in (1, 4) else "end")
        rows.append((source, drain, gate))
    tail_top = max(centre(source)[1] for source, _, _ in rows)
    gate_top = max(gate[1] for _, _, gate in rows)

    # tail line, centre
    wire(top, "Metal2", 0.0, centre(tail_bus)[1], 0.0, tail_top, width=0.4)
    via1(top, 0.0, centre(tail_bus)[1])
    for source, _, _ in rows:
        via1(top, 0.0, centre(source)[1])

    # input gate lines, equal in length so that they load the two sides alike
    for _, _, gate in rows:
        via1(top, *gate)
    for side in (-1, 1):
        wire(top, "Metal2", side * GATE_X, RESISTOR_Y + 4.01, side * GATE_X, gate_top)

    # drain lines, up to the latch and the precharge devices
    for (_, drain, _), side in zip(rows, (-1, 1, 1, -1)):
        via1(top, side * DRAIN_X, centre(drain)[1])

    # NMOS LATCH
    latch_n, latch_p = [], []
    for side in (-1, 1):
        device = Device(top, nmos("16u", "0.5u", 8), side * 1.66, LATCH_N_Y, sx=side)
        source = device.terminal(0, "down", 1.0)
        drain = device.terminal(1, "up", 1.0)
        gate = device.gate("start")
        latch_n.append((source, drain, gate))

    # PMOS LATCH AND PRECHARGE
    precharge = []
    for side in (-1, 1):
        device = Device(top, pmos("8u", "0.5u", 4), side * 1.66, LATCH_P_Y, sx=side)
        drain = device.terminal(0, "down", 1.0)
        device.terminal(1, "up", VDD_RAIL[0] + 0.1 - LATCH_P_Y - 2.0)
        gate = device.gate("start")
        latch_p.append((drain, gate))
        inner = Device(top, pmos("2u", "0.13u", 1), side * 7.2, LATCH_P_Y, sx=-side)
        inner_drain = inner.terminal(0, "down", 1.0, extend=(0.08, 0.08))
        inner.terminal(1, "up", VDD_RAIL[0] + 0.1 - LATCH_P_Y - 2.0)
        inner_gate = inner.gate("start")
        outer = Device(top, pmos("2u", "0.13u", 1), side * 9.4, LATCH_P_Y, sx=-side)
        outer_drain = outer.terminal(0, "down", 1.0, extend=(0.08, 0.08))
        outer.terminal(1, "up", VDD_RAIL[0] + 0.1 - LATCH_P_Y - 2.0)
        outer_gate = outer.gate("start")
        precharge.append((inner_drain, inner_gate, outer_drain, outer_gate))
        # om (op) bus from the precharge device to the latch device
        kit.box(top, "Metal1", min(inner_drain[0], drain[0]), drain[1], max(inner_drain[2], drain[2]), drain[3])

    vdd_tap = cells("ntap1", w="22u", l="1u")
    kit.place(top, vdd_tap, -11.0, VDD_RAIL[0])
    kit.box(top, "NWell", *NWELL)

    # LATCH WIRING
    for side, (source, drain, gate), (p_drain, p_gate), (_, inner_gate, outer_drain, outer_gate) in zip(
            (-1, 1), latch_n, latch_p, precharge):
        # drain line: input pair, latch source, precharge
        y_dp = centre(outer_drain)[1]
        wire(top, "Metal2", side * DRAIN_X, centre(rows[0][1])[1], side * DRAIN_X, y_dp)
        via1(top, side * DRAIN_X, centre(source)[1])
        wire(top, "Metal2", side * DRAIN_X, y_dp, centre(outer_drain)[0], y_dp)
        via1(top, centre(outer_drain)[0], y_dp)
        # om (op): NMOS drain bus to PMOS drain bus
        wire(top, "Metal1", side * LATCH_DRAIN_X, centre(drain)[1], side * LATCH_DRAIN_X, centre(p_drain)[1])
        # cross-coupled gate line
        via1(top, *gate)
        via1(top, *p_gate)
        wire(top, "Metal2", gate[0], gate[1], p_gate[0], p_gate[1])
        # clock to both precharge devices
        for pad in (inner_gate, outer_gate):
            via1(top, *pad)
            via2(top, *pad)

    # connectors: om from the left drains to the right gate line, op the other way
    connector = {-1: 35.9, 1: 36.6}
    for side, y in connector.items():
        via1(top, side * LATCH_DRAIN_X, y)
        via2(top, side * LATCH_DRAIN_X, y)
        via2(top, -side * LATCH_GATE_X, y)
        wire(top, "Metal3", side * LATCH_DRAIN_X, y, -side * LATCH_GATE_X, y)

    # latch dummies at the outer ends, tied to vss
    for side in (-1, 1):
        dummy = Device(top, nmos("2u", "0.5u", 1), side * 9.5, LATCH_N_Y, sx=side)
        low = dummy.terminal(0, "down", 1.0)
        high = dummy.terminal(1, "up", 1.0)
        pad = dummy.gate("end")
        outer = side * (TIE_X[0] + 0.1)
        kit.box(top, "Metal1", min(outer, low[0]), low[1], max(outer, low[2]), low[3])
        kit.box(top, "Metal1", min(outer, high[0]), high[1], max(outer, high[2]), high[3])
        kit.box(top, "Metal1", pad[0] - 0.16, pad[1] - 0.15, pad[0] + 0.16, high[3])

    # CLOCK
    # Risers on both sides, so that clk couples equally into the two input gate lines.
    via1(top, *tail_gate)
    via2(top, *tail_gate)
    wire(top, "Metal3", CLK_X, tail_gate[1], -CLK_X, tail_gate[1])
    for side in (-1, 1):
        wire(top, "Metal3", side * CLK_X, tail_gate[1], side * CLK_X, CLK_Y)
    wire(top, "Metal3", CLK_X, CLK_Y, -CLK_X, CLK_Y)

    # BUFFERS, SR LATCH, OUTPUT INVERTER
    # Columns of a PMOS above the vdd rail and an NMOS below the top vss rail.
    # The NMOS is flipped, so that both gate bars face the channel between them.
    def column(x, sx, p_width, n_width):
        p_height, n_height = float(p_width[:-1]), float(n_width[:-1])
        p = Device(top, pmos(p_width, "0.13u", 1), x, LOGIC_P_TOP - p_height, sx=sx)
        n = Device(top, nmos(n_width, "0.13u", 1), x, LOGIC_N_BOTTOM + n_height, sx=sx, sy=-1)
        p_gate, n_gate = p.gate("start"), n.gate("start")
        kit.box(top, "Metal1", p_gate[0] - 0.16, p_gate[1] - 0.15, p_gate[0] + 0.16, n_gate[1] + 0.15)
        n.terminal(0, "down", VSS_RAIL[0] + 0.1 - LOGIC_N_BOTTOM - n_height)
        return p, n, p_gate

    def rail_source(p):
        p.terminal(0, "down", LOGIC_P_TOP - p.height - VDD_RAIL[1] + 0.1)

    def through_drain(p):
        bus = p.terminal(1, "up", LOGIC_N_BOTTOM - LOGIC_P_TOP)
        return (bus[0] + bus[2]) / 2

    stub = dict(reach=0.65, extend=(0.08, 0.08))
    logic = {}
    for side in (-1, 1):
        # buffer: om to sm (op to rp)
        p, n, gate = column(side * 9.5, -side, "1u", "0.5u")
        rail_source(p)
        buffer_drain = through_drain(p)
        logic[side, "buffer"] = gate
        # NOR input device: sm to sn1 and qb (rp to rn1 and q)
        p, n, gate = column(side * 7.5, -side, "2u", "0.5u")
        rail_source(p)
        series_high = p.terminal(1, "down", **stub)
        track = QB_Y if side < 0 else Q_Y
        output = n.terminal(1, "up", LOGIC_N_BOTTOM - track + 0.15, extend=(0.08, 0.08))
        logic[side, "nor out"] = centre(output)
        kit.box(top, "Metal1", min(buffer_drain, gate[0]) - 0.08, 46.0, max(buffer_drain, gate[0]) + 0.08, 46.3)
        # NOR feedback device: q to qb (qb to q)
        p, n, gate = column(side * 5.5, -side, "2u", "0.5u")
        series_low = p.terminal(0, "down", **stub)
        logic[side, "feedback drain"] = through_drain(p)
        logic[side, "feedback gate"] = gate
        kit.box(top, "Metal1", min(series_high[0], series_low[0]), series_high[1],
                max(series_high[2], series_low[2]), series_high[3])

    p, n, out_gate = column(-1.0, 1, "2u", "1u")
    rail_source(p)
    out_x = through_drain(p)

    # om and op risers into the buffers
    for side, (drain, _) in zip((-1, 1), latch_p):
        via1(top, side * RISER_X, centre(drain)[1])
        wire(top, "Metal2", side * RISER_X, connector[side], side * RISER_X, BUFFER_Y, width=0.4)
        via2(top, side * RISER_X, BUFFER_Y)
        gate = logic[side, "buffer"]
        wire(top, "Metal3", side * RISER_X, BUFFER_Y, gate[0], BUFFER_Y)
        via1(top, gate[0], BUFFER_Y)
        via2(top, gate[0], BUFFER_Y)

    # qb and q
    qb = [(logic[-1, "nor out"][0], QB_Y), (logic[-1, "feedback drain"], QB_Y),
          (out_gate[0], QB_Y), (logic[1, "feedback gate"][0], QB_Y)]
    q = [(logic[1, "nor out"][0], Q_Y), (logic[1, "feedback drain"], Q_Y), (logic[-1, "feedback gate"][0], Q_Y)]
    for points in (qb, q):
        for point in points:
            via1(top, *point)
            via2(top, *point)
        xs = [point[0] for point in points]
        wire(top, "Metal3", min(xs), points[0][1], max(xs), points[0][1])

    # INPUT CAPACITORS
    # Top plates face the signal. Plate connections sit just inside the caps on
    # both sides, so that the two are mirror images.
    capacitor = cells("cmim", w=f"{CAP_SIZE:g}u", l=f"{CAP_SIZE:g}u")
    top_plate = cells("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    bottom_plate = cells("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    for side in (-1, 1):
        kit.place(top, capacitor, CAP_X if side > 0 else -CAP_X - CAP_SIZE, CAP_Y)
        kit.place(top, top_plate, side * STACK_X, TOP_PLATE_Y)
        kit.box(top, "TopMetal1", min(side * (CAP_X + 0.2), side * STACK_X), TOP_PLATE_Y - 0.82,
                max(side * (CAP_X + 0.2), side * STACK_X), TOP_PLATE_Y + 0.82)
        wire(top, "Metal2", side * STACK_X, TOP_PLATE_Y, side * GATE_X, TOP_PLATE_Y)
        for y in BOTTOM_PLATE_Y:
            kit.place(top, bottom_plate, side * STACK_X, y)
            wire(top, "Metal5", side * STACK_X, y, side * (CAP_X - 0.5), y, width=0.6)
            wire(top, "Metal1", side * STACK_X, y, side * TIE_X[0], y, width=0.6)

    # INPUT SERIES RESISTORS
    # Turned along x below the capacitors, inner heads to the gate lines, mirror images
    inner, outer = {}, {}
    for side, length in ((-1, INP_RESISTOR_L), (1, INN_RESISTOR_L)):
        resistor = cells("rppd", w="1u", l=f"{length:g}u", b=0)
        kit.place(top, resistor, side * RESISTOR_X, RESISTOR_Y, rotation=90, mirror=side > 0)
        inner[side] = side * (RESISTOR_X - 0.28)
        outer[side] = side * (RESISTOR_X + length + 0.28)
        y = RESISTOR_Y + 0.5
        via1(top, inner[side], y)
        wire(top, "Metal2", inner[side], y, inner[side], RESISTOR_Y + 4.01)
        wire(top, "Metal2", inner[side], RESISTOR_Y + 4.01, side * GATE_X, RESISTOR_Y + 4.01)

    # PORTS
    kit.box(top, "Metal1", -11.0, VDD_RAIL[0], 11.0, VDD_RAIL[1])
    kit.label(top, "Metal1", "inp", outer[-1], RESISTOR_Y + 0.5)
    kit.label(top, "Metal1", "inn", outer[1], RESISTOR_Y + 0.5)
    kit.label(top, "Metal3", "clk", -6.0, tail_gate[1])
    kit.label(top, "Metal1", "out", out_x, 46.2)
    kit.label(top, "Metal1", "vdd", 0.0, sum(VDD_RAIL) / 2)
    kit.label(top, "Metal1", "vss", 0.0, 0.4)
    return top
