# ------------------------------------------------------------------------------
# cmp.py  Comparator layout: threshold capacitors, switches, latch
# ------------------------------------------------------------------------------

import klayout.db as db

import prims

# The latch is drawn once for the p side (x < 0) and copied mirrored, so that every net sees
# what its twin sees; only the crossings of the axis are drawn apart.

NAME = "cmp"
SIDES = ((-1, "p"), (1, "n"))

# ---- rows (um) ---------------------------------------------------------------
N_BOTTOM    = 0.0
N_TOP       = 4.0
P_BOTTOM    = 5.43
P_TOP       = 9.43
MIDDLE      = (N_TOP + P_BOTTOM) / 2
P_TAP       = (4.27, 4.56)
N_TAP       = (4.87, 5.16)
RING_BOTTOM = -2.89
RING_TOP    = 12.44
KIT_ROW     = 12.64
TOP_BAR     = 15.36

N_RAILS = {"ps": -1.3, "pa": -1.8, "pse": -2.3}
P_RAILS = {"psb": 10.35, "pab": 10.85, "pseb": 11.35}
RAIL_WIDTH = 0.3
KIT_VIA = 11.85
KIT_CLEAR = 4.7
VCMI_RAIL = 9.2

TRACK_LOW = 4.085
TRACK_MID = MIDDLE
TRACK_HIGH = 5.345

# ---- switches (um) -----------------------------------------------------------
SWITCH_L = 0.15
FINGER_W = 4.0
GAP = 0.35
INNER = 4.2
RING_X = 10.45

# name, n fingers and finger width, p fingers, column nets outer to inner, gates
SWITCHES = [
    ("xt2", 2, 4.0, 2, ["b2", "vcmi", "b2"], ("pa", "pab")),
    ("xs",  2, 4.0, 2, ["b2", "in", "b1"], ("ps", "psb")),
    ("xt1", 1, 2.0, 3, ["b1", "th", "b1", "th"], ("pa", "pab")),
    ("xtp", 1, 4.0, 1, ["vcmi", "t"], ("pse", "pseb")),
]

# ---- capacitors (um) ---------------------------------------------------------
UNIT = 3.39
CAP_GAP = 1.5
CAP_MIDDLE_GAP = 1.86
CAP_CENTRE = 1.9
CAP_LOW = MIDDLE - CAP_MIDDLE_GAP / 2 - UNIT
CAP_HIGH = MIDDLE + CAP_MIDDLE_GAP / 2
CAP_INNER = -CAP_CENTRE - UNIT
CAP_OUTER = CAP_INNER - CAP_GAP - UNIT
TAB = 0.325

# ---- latch (um) --------------------------------------------------------------
# input pair: two rows of two fingers, M1 lower left and upper right (cross-quad)
PAIR_W      = 2.0
PAIR_L      = 0.3
PAIR_ROWS   = (-1.5, 1.35)
PAIR_X      = -prims.mos_length(PAIR_L, 2) / 2
DUMMY_X     = -1.88

# tail half and cross-coupled nMOS beside the pair, pMOS in the n-ring
SIDE_X      = -3.18
TAIL_Y      = -1.25
CROSS_N_Y   = 2.2
CROSS_P_Y   = 5.5
RESET_Y     = 9.1
X_RESET_X   = -1.17

# vertical lines of the p side
X_LINE      = -1.02
GATE_LINE   = -2.08
LAT_LINE    = -3.55
DROP_X      = -0.35
HEAD_VIA_X  = -0.45
TOP_HEAD_X  = 0.30

# heights of horizontal runs: each pair of crossing runs lies between two runs
# that mirror into each other, so that both see the same neighbours
X_LOW       = -0.45
TAIL_STRAP  = 0.25
X_SHIELD    = (1.73, 3.23)
X_CROSS     = {"x1": 2.23, "x2": 2.73}
SHIELD_X    = 2.75
TN_CROSS    = 4.2
O_CROSS     = {"o2": 7.75, "o1": 8.25}
O_SHIELD    = (7.25, 8.75)

# switch straps and kit row tracks
XT2_STRAP   = 1.0
XT1_STRAPS  = (6.0, 6.6)
FRAME_VIA   = 1.0
R_TRACK     = 14.165
Q_TRACK     = 14.75
QB_TRACK    = 13.4

# port exits: in and th under the frame's foot, done past the right tap cell
IN_EXIT     = 0.45
TH_EXIT     = -0.3
DONE_RUN    = 13.785
DONE_X      = 4.6


class Placed:
    """A device on one side; col(i) counts its columns from the outer end."""

    def __init__(self, mos, side):
        self.mos, self.side = mos, side

    def index(self, i):
        return i if self.side < 0 else self.mos.nf - i

    def col(self, i):
        return self.mos.columns[self.index(i)]

    def x(self, i):
        return self.col(i).center().x

    def strap(self, cell, indices, y):
        return self.mos.strap(cell, [self.index(i) for i in indices], y)


def device(cell, side, model, w, l, nf, inner, y, gate="top", **options):
    """Place a device whose inner edge lies at |x| = inner on the given side."""
    length = prims.mos_length(l, nf)
    x = -inner - length if side < 0 else inner
    return Placed(prims.mosfet(cell, model, w, l, x=x, y=y, nf=nf, gate=gate, **options), side)


def vline(cell, x, y0, y1, name="met1", width=0.26):
    return prims.box(cell, name, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def hline(cell, y, x0, x1, name="met1", width=0.26):
    return prims.box(cell, name, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def via1(cell, x, y, direction="v"):
    return prims.via_stack(cell, x, y, "met1", "met2", direction=direction)


def mcon(cell, x, y, top="met1"):
    """Contact on li1 drawn by the caller, with a met1 pad and vias up to top."""
    prims.box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    prims.box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    if top != "met1":
        prims.via_stack(cell, x, y, "met1", top, direction="v")


def li_exit(cell, mos, x_to):
    """Run a li1-only gate pad sideways to x_to and contact it to met1 there."""
    pad = mos.gate_li[0]
    prims.box(cell, "li1", min(pad.left, x_to - 0.085), pad.bottom, max(pad.right, x_to + 0.085), pad.top)
    return prims.via_stack(cell, x_to, pad.center().y, "li1", "met1", direction="v")["met1"].center()


def both_sides(cell, draw):
    """Draw the p side on a scratch cell, copy it as drawn and mirrored about x = 0."""
    layout = cell.layout()
    scratch = layout.create_cell(NAME + "_side")
    result = draw(scratch)
    for index in layout.layer_indexes():
        shapes = scratch.shapes(index)
        if shapes.is_empty():
            continue
        for code in (db.Trans.R0, db.Trans.M90):
            cell.shapes(index).insert(shapes, db.ICplxTrans(db.Trans(code)))
    layout.delete_cell(scratch.cell_index())
    return result


# ---- rings and rails ---------------------------------------------------------

def draw_rings(cell):
    prims.guard_ring(cell, "p", -RING_X, RING_BOTTOM, RING_X, P_TAP[1], metal_sides=("bottom", "right", "left"))
    prims.guard_ring(cell, "n", -RING_X, N_TAP[0], RING_X, RING_TOP, metal_sides=("right", "left"))

    # top side: met1 over its whole length, contacted only clear of the kit
    # row, whose rail mcons would sit too close
    y = RING_TOP - prims.TAP_WIDTH / 2
    hline(cell, y, -RING_X, RING_X, "met1", prims.TAP_WIDTH)
    for side in (-1, 1):
        inner, outer = side * KIT_CLEAR, side * (RING_X - 0.3)
        prims.via_run(cell, "li1", "met1", db.DBox(min(inner, outer), y - 0.085, max(inner, outer), y + 0.085))


def draw_rails(cell):
    rails = {}
    for name, y in {**N_RAILS, **P_RAILS}.items():
        rails[name] = hline(cell, y, -9.95, 9.95, "met2", RAIL_WIDTH)
    rails["vcmi"] = hline(cell, VCMI_RAIL, -9.6, 9.6, "met2")
    return rails


def draw_frame(cell):
    """vss bar over the kit row, tied to the p-ring by met2 at both edges."""
    hline(cell, TOP_BAR, -RING_X, RING_X, "met1", 0.48)
    for side in (-1, 1):
        x = side * (RING_X - prims.TAP_WIDTH / 2)
        via1(cell, x, FRAME_VIA)
        via1(cell, x, TOP_BAR)
        vline(cell, x, FRAME_VIA, TOP_BAR, "met2")


# ---- switches ----------------------------------------------------------------

def draw_switches(cell, side, rails):
    """Transmission gates of one side, inner first; returns {name: (n, p)}."""
    placed = {}
    inner = INNER
    for name, n_fingers, n_width, p_fingers, columns, (gate_n, gate_p) in reversed(SWITCHES):
        outer = inner + prims.mos_length(SWITCH_L, p_fingers)
        n_inner = outer - prims.mos_length(SWITCH_L, n_fingers)
        n_y = N_TOP - n_width if name != "xt1" else N_BOTTOM
        nmos = device(cell, side, "nfet_01v8_lvt", n_width, SWITCH_L, n_fingers, n_inner, n_y, "bottom")
        pmos = device(cell, side, "pfet_01v8", FINGER_W, SWITCH_L, p_fingers, inner, P_BOTTOM, "top", well=False)
        placed[name] = (nmos, pmos)

        # shared columns through the middle band
        for i in range(n_fingers + 1):
            vline(cell, nmos.x(i), nmos.col(i).bottom, pmos.col(i).top)

        # gates to their rails
        for mos, rail in ((nmos, gate_n), (pmos, gate_p)):
            pad = mos.mos.gates[0].center()
            y = rails[rail].center().y
            vline(cell, pad.x, pad.y, y)
            via1(cell, pad.x, y)
        inner = outer + GAP
    return placed


def route_switches(cell, placed):
    """Straps, bridges and vcmi taps of one side; returns the met1 line of each net."""
    xt2_n, xt2_p = placed["xt2"]
    xs_n, xs_p = placed["xs"]
    xt1_n, xt1_p = placed["xt1"]
    xtp_n, xtp_p = placed["xtp"]

    # straps over the devices
    xt2_n.strap(cell, [0, 2], XT2_STRAP)
    xt1_p.strap(cell, [0, 2], XT1_STRAPS[0])
    xt1_p.strap(cell, [1, 3], XT1_STRAPS[1])

    # bridges between neighbouring columns of one net
    hline(cell, TRACK_MID, xt2_n.x(2), xs_n.x(0))
    hline(cell, TRACK_MID, xs_n.x(2), xt1_n.x(0))

    # vcmi rail taps
    for mos, i in ((xt2_p, 1), (xtp_p, 0)):
        via1(cell, mos.x(i), VCMI_RAIL)
    return {"b1": xt1_n.x(0), "b2": xs_n.x(0), "in": xs_n.x(1), "th": xt1_n.x(1), "t": xtp_n.x(1)}


# ---- capacitors --------------------------------------------------------------

def unit_x(side, column):
    left = CAP_INNER if column == 0 else CAP_OUTER
    return left if side < 0 else -left - UNIT


def draw_capacitors(cell):
    """Active units (column 0 inner, row 0 low) and a dummy row above and below."""
    units = {}
    for side, _ in SIDES:
        for column in (0, 1):
            for row in (0, 1):
                plate = (0, TAB, 0, 0) if row == 1 else (0, 0, 0, TAB)
                y = CAP_LOW if row == 0 else CAP_HIGH
                units[side, column, row] = prims.mim(cell, UNIT, UNIT, x=unit_x(side, column), y=y, plate=plate)

    dummies = {}
    for side, _ in SIDES:
        for row, y in ((-1, CAP_LOW - CAP_GAP - UNIT), (2, CAP_HIGH + UNIT + CAP_GAP)):
            caps = []
            for column in (0, 1):
                x = unit_x(side, column)
                caps.append(prims.box(cell, "capm", x, y, x + UNIT, y + UNIT))
                inside = prims.grown(caps[-1], -prims.MIM_CAPM_OVER_VIA3)
                prims.cut_array(cell, "via3", 0.2, 0.2, inside.left, inside.bottom, inside.right, inside.top)
                prims.fill(cell, "met4", caps[-1])
            plate = prims.fill(cell, "met3", prims.grown(caps[0] + caps[1], prims.MIM_METAL3_OVER_CAPM))
            hline(cell, caps[0].center().y, caps[0].center().x, caps[1].center().x, "met4", 1.0)
            dummies[side, row] = (plate, (caps[0].center().x + caps[1].center().x) / 2)
    return units, dummies


def route_capacitors(cell, units, dummies, ends):
    """Bottom plates to their switches, top plates to the centre drops, dummies to vss."""
    # C1 is the inner low unit on the p side and the inner high one on the n side, so that a
    # gradient moves the two thresholds in opposite directions
    for side, _ in SIDES:
        end = ends[side]
        c1 = (side, 0, 0) if side < 0 else (side, 0, 1)

        # bottom plates: outer units drop onto their net's line, inner ones run on met2
        for key in [key for key in units if key[0] == side]:
            _, column, row = key
            y = TRACK_LOW if row == 0 else TRACK_HIGH
            net = "b1" if key == c1 else "b2"
            if column == 1:
                prims.via_stack(cell, end[net], y, "met1", "met3", direction="h")
            else:
                x = side * (CAP_CENTRE + UNIT - 0.5)
                prims.via_stack(cell, x, y, "met2", "met3", direction="h")
                hline(cell, y, x, end[net], "met2")
                via1(cell, end[net], y, "h")

        # top plates: one met4 net a side, dropped in the centre gap
        inner_x = units[side, 0, 0].capm.center().x
        outer_x = units[side, 1, 0].capm.center().x
        low_y = units[side, 0, 0].capm.center().y
        high_y = units[side, 0, 1].capm.center().y
        for x in (inner_x, outer_x):
            vline(cell, x, low_y, high_y, "met4", 1.0)
        for y in (low_y, high_y):
            hline(cell, y, inner_x, outer_x, "met4", 1.0)
        drop = -side * DROP_X
        prims.box(cell, "met4", inner_x, MIDDLE - 0.25, drop - side * 0.165, MIDDLE + 0.25)
        prims.via_stack(cell, drop, MIDDLE, "met2", "met4", direction="v")
        hline(cell, MIDDLE, drop, end["t"], "met2")
        via1(cell, end["t"], MIDDLE, "h")

        # dummies: met4 to the plate in the gap, plate to vss
        for row in (-1, 2):
            plate, gap_x = dummies[side, row]
            prims.via_stack(cell, gap_x, plate.center().y, "met3", "met4")
            if row < 0:
                prims.via_stack(cell, gap_x, RING_BOTTOM + prims.TAP_WIDTH / 2, "met1", "met3", direction="h")
            else:
                prims.box(cell, "met3", gap_x - 0.37, plate.top - 0.1, gap_x + 0.37, TOP_BAR + 0.2)
                prims.via_stack(cell, gap_x, TOP_BAR, "met1", "met3", direction="h")


# ---- latch -------------------------------------------------------------------

def draw_pair(cell):
    """Input pair as a cross-quad, every head up; returns both rows."""
    # lower row: M1 left of the tail column, M2 right; the upper row the reverse
    rows = []
    for y in PAIR_ROWS:
        rows.append(prims.mosfet(cell, "nfet_01v8_lvt", PAIR_W, PAIR_L, x=PAIR_X, y=y, nf=2, gate=["top", "top"],
                                 gate_metal=False))

    # tail columns joined through the channel, and to the strap
    low, high = rows
    vline(cell, 0.0, low.columns[1].top - 0.1, high.columns[1].bottom + 0.1)
    via1(cell, 0.0, TAIL_STRAP)
    return rows


def draw_side(cell, rows):
    """Devices and wiring of the p side of the latch, mirrored for the n side."""
    side = {}

    # dummies at the outer ends of both pair rows, every terminal on vss
    ties = []
    for y, to_ring in zip(PAIR_ROWS, (RING_BOTTOM + prims.TAP_WIDTH / 2, (P_TAP[0] + P_TAP[1]) / 2)):
        dummy = prims.mosfet(cell, "nfet_01v8_lvt", PAIR_W, PAIR_L, x=DUMMY_X, y=y, gate=["top"], gate_metal=False,
                             sd_metal=False)
        pad = dummy.gate_li[0]
        left, right = dummy.li_columns[0], dummy.li_columns[-1]
        prims.box(cell, "li1", left.left, pad.bottom, right.right, pad.top)
        for column in dummy.li_columns:
            prims.box(cell, "li1", column.left, column.top - 0.1, column.right, pad.top)
        centre = pad.center().x
        if to_ring < y:
            prims.box(cell, "li1", left.left, to_ring, left.right, left.bottom + 0.1)
            ties.append(pad.center())
        else:
            prims.box(cell, "li1", centre - 0.085, pad.top - 0.1, centre + 0.085, to_ring)
            ties.append(db.DPoint(centre, pad.top + 0.23))

    # vss shields round the x-line crossings, taken from the dummy ties
    for tie, y in zip(ties, X_SHIELD):
        mcon(cell, tie.x, tie.y)
        vline(cell, tie.x, tie.y, y)
        via1(cell, tie.x, y)
        hline(cell, y, -SHIELD_X, 0.0, "met2")

    # tail half: vss down to the ring, gate out to the lat line, drain to the strap
    tail = prims.mosfet(cell, "nfet_01v8", 2.1, 0.15, x=SIDE_X, y=TAIL_Y, gate="bottom", gate_metal=False)
    vss, drain = tail.columns
    vline(cell, vss.center().x, RING_BOTTOM + prims.TAP_WIDTH / 2, vss.top)
    lat_y = li_exit(cell, tail, LAT_LINE).y
    via1(cell, drain.center().x, TAIL_STRAP)
    hline(cell, TAIL_STRAP, drain.center().x, 0.0, "met2")

    # x1 from the lower row's outer column to its line
    low, high = rows
    x_column = low.columns[0].center().x
    via1(cell, x_column, X_LOW)
    hline(cell, X_LOW, x_column, X_LINE, "met2")
    via1(cell, X_LINE, X_LOW)

    # top plate: lower-row head up to the met3 drop line
    head = low.gate_li[0]
    prims.box(cell, "li1", HEAD_VIA_X - 0.085, head.bottom, head.right, head.top)
    mcon(cell, HEAD_VIA_X, head.center().y, "met2")
    prims.via_stack(cell, DROP_X, head.center().y, "met2", "met3", direction="v")
    vline(cell, DROP_X, head.center().y, MIDDLE, "met3", 0.33)

    # cross-coupled nMOS: x1 inner, o1 outer, gate out to the gate line
    cross_n = prims.mosfet(cell, "nfet_01v8", 1.0, 0.15, x=SIDE_X, y=CROSS_N_Y, gate="top", gate_metal=False)
    o_x = cross_n.columns[0].center().x
    gate_low = li_exit(cell, cross_n, GATE_LINE).y
    side["x_inner"] = cross_n.columns[1].center().x

    # pMOS: cross-coupled load under the o-line crossings, resets above them
    cross_p = prims.mosfet(cell, "pfet_01v8", 1.0, 0.15, x=SIDE_X, y=CROSS_P_Y, gate="top", gate_metal=False,
                           well=False)
    reset_o = prims.mosfet(cell, "pfet_01v8", 0.5, 0.15, x=SIDE_X, y=RESET_Y, gate="top", gate_metal=False,
                           well=False)
    reset_x = prims.mosfet(cell, "pfet_01v8", 0.5, 0.15, x=X_RESET_X, y=RESET_Y, gate="top", gate_metal=False,
                           well=False)
    li_exit(cell, cross_p, GATE_LINE)

    # o1 line: nMOS drain through both pMOS drains up to the kit row
    vline(cell, o_x, cross_n.columns[0].top - 0.1, KIT_VIA)

    # gate line: cross nMOS and pMOS gates up to the o-line crossings
    vline(cell, GATE_LINE, gate_low, max(O_CROSS.values()))

    # x1 line: lower pair row up to the reset pMOS drain
    vline(cell, X_LINE, X_LOW, reset_x.columns[0].bottom + 0.1)

    # vdd: pMOS sources down to the n-ring, and the shields round the o-line crossings
    tap_y = (N_TAP[0] + N_TAP[1]) / 2
    vdd_x = [cross_p.columns[1].center().x, reset_x.columns[1].center().x]
    for x, top in zip(vdd_x, (reset_o.columns[1].top, reset_x.columns[1].top)):
        vline(cell, x, tap_y, top - 0.1)
        prims.via_stack(cell, x, tap_y, "li1", "met1", direction="v")
    for y in O_SHIELD:
        hline(cell, y, vdd_x[0], 0.0, "met2")
        for x in vdd_x:
            via1(cell, x, y)

    # lat: reset gates joined on li1 across the axis, down to the tail's gate
    reset_head = reset_o.gate_li[0]
    prims.box(cell, "li1", LAT_LINE - 0.085, reset_head.bottom, 0.0, reset_head.top)
    prims.via_stack(cell, LAT_LINE, reset_head.center().y, "li1", "met1", direction="v")
    vline(cell, LAT_LINE, lat_y, reset_head.center().y)
    side["o_x"] = o_x
    side["lat"] = db.DPoint(LAT_LINE, lat_y)
    return side


def draw_crossings(cell, rows, side):
    """Runs that reach the other side of the axis: x1/x2, tp/tn and o1/o2."""
    low, high = rows
    x_inner = side["x_inner"]
    o_x = side["o_x"]

    # x1 and x2 from the upper row's outer columns, across to their lines and nMOS
    for net, sign in (("x1", 1), ("x2", -1)):
        y = X_CROSS[net]
        column = high.columns[2 if sign > 0 else 0].center().x
        hline(cell, y, column, sign * x_inner, "met2")
        for x in (column, sign * X_LINE, sign * x_inner):
            via1(cell, x, y, "h")

    # tp to the upper right head on met2, tn to the upper left one from higher
    # up; both heads get the same met1 stub, so only the met2 runs differ
    head_y = high.gate_li[0].center().y
    prims.via_stack(cell, DROP_X, head_y, "met2", "met3", direction="v")
    hline(cell, head_y, DROP_X, TOP_HEAD_X, "met2")
    mcon(cell, TOP_HEAD_X, head_y, "met2")
    prims.via_stack(cell, -DROP_X, TN_CROSS, "met2", "met3", direction="v")
    hline(cell, TN_CROSS, -DROP_X, -TOP_HEAD_X, "met2")
    prims.via_stack(cell, -TOP_HEAD_X, TN_CROSS, "met1", "met2", direction="v")
    mcon(cell, -TOP_HEAD_X, head_y, "met1")
    prims.box(cell, "met1", TOP_HEAD_X - 0.13, TN_CROSS - 0.16, TOP_HEAD_X + 0.13, TN_CROSS + 0.16)
    for x in (TOP_HEAD_X, -TOP_HEAD_X):
        vline(cell, x, head_y, TN_CROSS)

    # o1 and o2 to the gate lines of the other side
    for net, sign in (("o1", 1), ("o2", -1)):
        y = O_CROSS[net]
        hline(cell, y, sign * o_x, -sign * GATE_LINE, "met2")
        for x in (sign * o_x, -sign * GATE_LINE):
            via1(cell, x, y, "h")


def draw_latch(cell):
    rows = draw_pair(cell)
    side = both_sides(cell, lambda half: draw_side(half, rows))
    draw_crossings(cell, rows, side)
    return side


# ---- kit row -----------------------------------------------------------------

def draw_kit_row(cell):
    """Inverters, SR latch and done gate in one flipped row over the n-ring."""
    # mirror-symmetric about x = 0, so that o1 and o2 meet alike inverters with alike neighbours
    layout = cell.layout()
    order = [("tapvpwrvgnd_1", False, None), ("inv_1", False, "i1"), ("nor2_1", False, "srq"),
             ("or2_1", True, "done"), ("nor2_1", True, "srqb"), ("inv_1", True, "i2"),
             ("tapvpwrvgnd_1", True, None)]
    x = -sum(prims.kit_width(layout, name) for name, _, _ in order) / 2
    cells, taps = {}, []
    for name, mirror, key in order:
        placed = prims.place_kit_cell(cell, name, x, KIT_ROW, flip=True, mirror=mirror)
        if key:
            cells[key] = placed
        else:
            taps.append(placed.outline)
        x += prims.kit_width(layout, name)

    def pin(key, name):
        return cells[key].pin(name).center()

    def contact(point, up=False):
        pin_contact(cell, point)
        if up:
            via1(cell, point.x, point.y)

    # r and s: inverter output to the SR latch and the done gate, one track each side
    for key, latch, gate in (("i1", "srq", "A"), ("i2", "srqb", "B")):
        output = cells[key].pins["Y"]
        column = [shape for shape in output if abs(shape.center().y - R_TRACK) < 0.1][0].center()
        points = [db.DPoint(column.x, R_TRACK), pin(latch, "A"), pin("done", gate)]
        for point in points:
            contact(db.DPoint(point.x, R_TRACK), up=True)
        hline(cell, R_TRACK, min(pt.x for pt in points), max(pt.x for pt in points), "met2")

    # q: nor2 output from its lower li1 to the other nor2's B, down over the s track
    output = db.DPoint(cells["srq"].outline.left + 0.68, Q_TRACK)
    b_in = pin("srqb", "B")
    contact(output, up=True)
    contact(b_in)
    via1(cell, b_in.x, Q_TRACK)
    vline(cell, b_in.x, b_in.y, Q_TRACK)
    ports = {"q": hline(cell, Q_TRACK, output.x, b_in.x, "met2")}

    # qb: the other output from its upper li1 back to this nor2's B, up over the r track
    output = db.DPoint(cells["srqb"].outline.right - 0.26, QB_TRACK)
    b_in = pin("srq", "B")
    contact(output, up=True)
    contact(b_in)
    via1(cell, b_in.x, QB_TRACK)
    vline(cell, b_in.x, QB_TRACK, b_in.y)
    ports["qb"] = hline(cell, QB_TRACK, b_in.x, output.x, "met2")

    # done: the q track covers the or2's output, so it leaves on a thin met1
    # run between the qb and s tracks and rises on met2 past the inverter
    out = db.DPoint(cells["done"].outline.left + 0.28, Q_TRACK)
    contact(out)
    vline(cell, out.x, DONE_RUN - 0.07, out.y)
    hline(cell, DONE_RUN, out.x, DONE_X, "met1", 0.14)
    via1(cell, DONE_X, DONE_RUN)
    ports["done"] = vline(cell, DONE_X, DONE_RUN, TOP_BAR + 0.24, "met2")
    return ports, taps, pin("i1", "A")


def pin_contact(cell, point):
    """mcon and met1 pad on a kit pin, with no li1 of its own beside the pin's."""
    prims.box(cell, "mcon", point.x - 0.085, point.y - 0.085, point.x + 0.085, point.y + 0.085)
    prims.box(cell, "met1", point.x - 0.13, point.y - 0.16, point.x + 0.13, point.y + 0.16)


def draw_inputs(cell, o_x, pin):
    """o1 into its inverter, and by the mirror o2 into the other."""
    hline(cell, KIT_VIA, o_x, pin.x)
    via1(cell, pin.x, KIT_VIA)
    vline(cell, pin.x, KIT_VIA, pin.y, "met2", 0.26)
    pin_contact(cell, pin)
    via1(cell, pin.x, pin.y)


# ---- port exits --------------------------------------------------------------

def draw_exits(cell, ends):
    """in and th from their columns to the side edges on met2, below the frame."""
    pins = {}
    for side, name in SIDES:
        edge = side * RING_X
        column = ends[side]["in"]
        via1(cell, column, IN_EXIT)
        hline(cell, IN_EXIT, column, edge, "met2")
        pins["in" + name] = db.DBox(edge - 0.1, IN_EXIT - 0.1, edge + 0.1, IN_EXIT + 0.1)

        column = ends[side]["th"]
        via1(cell, column, IN_EXIT)
        vline(cell, column, IN_EXIT, TH_EXIT, "met2")
        hline(cell, TH_EXIT, column, edge, "met2")
        pins["th" + name] = db.DBox(edge - 0.1, TH_EXIT - 0.1, edge + 0.1, TH_EXIT + 0.1)
    return pins


# ---- cell --------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell(NAME)
    draw_rings(cell)
    rails = draw_rails(cell)
    ends = {side: route_switches(cell, draw_switches(cell, side, rails)) for side, _ in SIDES}
    units, dummies = draw_capacitors(cell)
    route_capacitors(cell, units, dummies, ends)
    exits = draw_exits(cell, ends)
    side = draw_latch(cell)
    ports, taps, o_pin = draw_kit_row(cell)
    both_sides(cell, lambda half: draw_inputs(half, side["o_x"], o_pin))
    draw_frame(cell)

    # one psdm region over the latch pMOS, and nsdm from the ring to the kit taps
    prims.box(cell, "psdm", SIDE_X - 0.125, CROSS_P_Y - 0.125, -SIDE_X + 0.125, RESET_Y + 0.625)
    for outline in taps:
        prims.box(cell, "nsdm", outline.left, RING_TOP, outline.right, KIT_ROW + 0.3)
    prims.close_gaps(cell)

    # ports
    for name, shape in exits.items():
        prims.label(cell, "met2", shape, name)
    for rail, shape in rails.items():
        prims.label(cell, "met2", db.DBox(shape.left, shape.bottom, shape.left + 0.26, shape.top), rail)
    lat = side["lat"]
    prims.label(cell, "met1", db.DBox(lat.x - 0.1, lat.y + 0.3, lat.x + 0.1, lat.y + 0.5), "lat")
    for name, shape in ports.items():
        prims.label(cell, "met2", shape, name)
    prims.label(cell, "met1", db.DBox(-0.15, RING_TOP - 0.25, 0.15, RING_TOP - 0.05), "vdd")
    prims.label(cell, "met1", db.DBox(-0.15, RING_BOTTOM + 0.05, 0.15, RING_BOTTOM + 0.25), "vss")
    return cell
