#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mdac.py  MDAC layout: capacitor array, bootstrapped switches, gates
# ------------------------------------------------------------------------------


import klayout.db as db

import prims

NAME = "mdac"
PORTS = ("inp inn sump sumn outp outn refp refn vcmi ps psb pse pseb pa pab sp spb sn snb sz szb "
         "vdd vss").split()

# ---- capacitor array (um) ----------------------------------------------------
# 4 x 4 units of 75 fF in a ring of vss dummies, row 0 on top. Cs and Cf of one side share
# rows and columns, so their ratio holds under a quadratic gradient.

UNIT = 5.97
HALF = UNIT / 2
PITCH_X = 7.47
PITCH_Y = 7.74
PLATE = prims.MIM_METAL3_OVER_CAPM

# The bottom plate reaches 0.275 um further down for its via2 pair, which Magic
# keeps 0.14 um from capm; the rows are spaced for that tab.
TAB = 0.275
VIA2_TO_CAPM = 0.15

PATTERN = ["ACDB",
           "BDCA",
           "BDCA",
           "ACDB"]

UNIT_NETS = {"A": ("sump", "bsp"), "B": ("sump", "bfp"),
             "C": ("sumn", "bsn"), "D": ("sumn", "bfn")}

RING_MARGIN = 0.5
TIE = 0.14
CHANNEL = 0.9
EXIT = 0.7
DROP_Y = 24.3
BRIDGE_X = 5.5

# bottom-plate buses under the dummy columns
BUS_X = {"bsp": -18.2, "bfp": -19.2, "bsn": 18.2, "bfn": 19.2}

# track heights from the row centre: to the far bus on the left, to the far bus
# on the right, to the near bus
TRACK_OFFSET = {"far_left": 1.0, "far_right": 0.0, "near": -1.0}


def unit_x(column):
    return (column - 1.5) * PITCH_X


def unit_y(row):
    return (1.5 - row) * PITCH_Y


def unit_box(row, column):
    x, y = unit_x(column), unit_y(row)
    return db.DBox(x - HALF, y - HALF, x + HALF, y + HALF)


def drop_x(side):
    """x of a summing node's drop above the array (side -1: sump, 1: sumn)."""
    return -side * (unit_x(0) + unit_x(1)) / 2


def array_extent():
    """Outer edge of the dummy ring's bottom plate."""
    left = unit_x(-1) - HALF - RING_MARGIN
    bottom = unit_y(4) - HALF - RING_MARGIN
    return db.DBox(left, bottom, -left, -bottom)


# ---- capacitor array: drawing ------------------------------------------------

def draw_array(cell):
    """Units, dummies and plates; returns the bottom-plate tracks' ends."""
    for row, line in enumerate(PATTERN):
        for column in range(len(line)):
            capm = unit_box(row, column)
            prims.mim(cell, UNIT, UNIT, x=capm.left, y=capm.bottom, plate=(0, TAB, 0, 0))
    draw_dummies(cell)
    draw_top_plates(cell)
    return route_bottom_plates(cell)


def draw_dummies(cell):
    # one plate under the whole ring
    outer = array_extent()
    inner = db.DBox(unit_x(-1) + HALF + PLATE, unit_y(4) + HALF + PLATE,
                    unit_x(4) - HALF - PLATE, unit_y(-1) - HALF - PLATE)
    for shape in (db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
                  db.DBox(outer.left, inner.top, outer.right, outer.top),
                  db.DBox(outer.left, outer.bottom, inner.left, outer.top),
                  db.DBox(inner.right, outer.bottom, outer.right, outer.top)):
        prims.fill(cell, "met3", shape)

    # each top plate tied to the ring's plate just outside its capm
    for row in range(-1, 5):
        for column in range(-1, 5):
            if 0 <= row <= 3 and 0 <= column <= 3:
                continue
            capm = prims.fill(cell, "capm", unit_box(row, column))
            inside = prims.grown(capm, -prims.MIM_CAPM_OVER_VIA3)
            prims.cut_array(cell, "via3", 0.2, 0.2, inside.left, inside.bottom, inside.right, inside.top)
            prims.fill(cell, "met4", capm)
            centre = capm.center()
            if row in (-1, 4):
                side = 1 if row < 0 else -1
                edge = capm.top if side > 0 else capm.bottom
                cut = db.DBox(centre.x - 0.1, edge + side * TIE, centre.x + 0.1, edge + side * (TIE + 0.2))
                tab = db.DBox(cut.left - 0.065, min(edge, cut.bottom - 0.065),
                              cut.right + 0.065, max(edge, cut.top + 0.065))
            else:
                side = 1 if column > 0 else -1
                edge = capm.right if side > 0 else capm.left
                cut = db.DBox(edge + side * TIE, centre.y - 0.1, edge + side * (TIE + 0.2), centre.y + 0.1)
                tab = db.DBox(min(edge, cut.left - 0.065), cut.bottom - 0.065,
                              max(edge, cut.right + 0.065), cut.top + 0.065)
            prims.fill(cell, "met4", tab)
            prims.fill(cell, "via3", cut)


def draw_top_plates(cell):
    top = unit_y(0) + HALF
    bottom = unit_y(3) - HALF
    channel_low = top + (PITCH_Y - UNIT - CHANNEL) / 2
    channel_high = channel_low + CHANNEL

    # sumn: the inner columns as one plate
    prims.box(cell, "met4", unit_x(1) - HALF, bottom, unit_x(2) + HALF, top)

    # sump: outer columns and the channel over row 0
    for column in (0, 3):
        prims.box(cell, "met4", unit_x(column) - HALF, bottom, unit_x(column) + HALF, channel_high)
    prims.box(cell, "met4", unit_x(0) - HALF, channel_low, unit_x(3) + HALF, channel_high)

    # sump leaves between two dummies of the top row
    x = drop_x(-1)
    prims.box(cell, "met4", x - EXIT / 2, channel_low, x + EXIT / 2, DROP_Y)
    prims.via_stack(cell, x, DROP_Y, "met2", "met4", direction="h")

    # sumn rises to met5 in the gap under row 0 and crosses the channel and the dummies
    gap_y = (unit_y(0) + unit_y(1)) / 2
    x = drop_x(1)
    prims.via_stack(cell, BRIDGE_X, gap_y, "met4", "met5")
    prims.box(cell, "met5", BRIDGE_X - 0.8, gap_y - 0.8, BRIDGE_X + 0.8, DROP_Y + 0.8)
    prims.box(cell, "met5", BRIDGE_X - 0.8, DROP_Y - 0.8, x + 0.8, DROP_Y + 0.8)
    prims.via_stack(cell, x, DROP_Y, "met4", "met5")
    prims.via_stack(cell, x, DROP_Y, "met2", "met4", direction="h")


def route_bottom_plates(cell):
    ends = {}
    for row, line in enumerate(PATTERN):
        for column, kind in enumerate(line):
            net = UNIT_NETS[kind][1]
            x, y = unit_x(column), unit_y(row)
            bus = BUS_X[net]

            # via2 pair on the tab, met2 up into the row
            cut_top = y - HALF - VIA2_TO_CAPM
            cuts = prims.cut_array(cell, "via2", 0.2, 0.2, x - 0.3, cut_top - 0.2, x + 0.3, cut_top)
            prims.fill(cell, "met2", db.DBox(cuts.left - 0.085, cuts.bottom - 0.04,
                                             cuts.right + 0.085, cuts.top + 0.04))

            # met1 track under the row out to the bus
            if (bus < 0) == (column < 2):
                track_y = y + TRACK_OFFSET["near"]
            else:
                track_y = y + TRACK_OFFSET["far_left" if bus < 0 else "far_right"]
            prims.box(cell, "met2", x - 0.14, cuts.bottom, x + 0.14, track_y + 0.16)
            prims.via_stack(cell, x, track_y, "met1", "met2", direction="v")
            prims.wire(cell, "met1", x, track_y, bus, track_y, 0.26)
            prims.via_stack(cell, bus, track_y, "met1", "met2", direction="v")
            ends.setdefault(net, []).append((bus, track_y))
    return ends


# ---- common drawing ----------------------------------------------------------

L = 0.15
FINGER_MAX = 4.0
RING = prims.TAP_WIDTH
TRACK = 0.45
DEVICE_GAP = 0.45
IMPLANT_GAP = 0.6
TAP_GAP = 0.45


class Device:
    """One row of a device table, with its fingers of at most finger_max um."""

    def __init__(self, name, model, width, drain, gate, source, body, finger_max=FINGER_MAX):
        self.name, self.model = name, model
        self.drain, self.gate, self.source, self.body = drain, gate, source, body
        self.fingers = max(1, int(-(-width // finger_max)))

        # more fingers where the finger width would fall off the 5 nm grid
        while abs(prims.snap(width / self.fingers) * self.fingers - width) > 1e-6:
            self.fingers += 1
        self.w = width / self.fingers
        self.length = prims.mos_length(L, self.fingers)
        self.nmos = prims.MODELS[model]["type"] == "n"
        self.mos = None

    def net(self, column):
        return self.source if column % 2 == 0 else self.drain

    def nets(self):
        return [self.net(i) for i in range(self.fingers + 1)]


class Block:
    """A drawn sub-cell: the cell, its port points {net: (x, y)} and its size."""

    def __init__(self, cell, ports, width, height):
        self.cell, self.ports, self.width, self.height = cell, ports, width, height
        self.implant = None


def via1(cell, x, y, direction="h"):
    return prims.via_stack(cell, x, y, "met1", "met2", direction=direction)


def vline(cell, x, y0, y1, name="met1", width=0.26):
    return prims.box(cell, name, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def hline(cell, y, x0, x1, name="met1", width=0.26):
    return prims.box(cell, name, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


# ---- bootstrapped switch -----------------------------------------------------
# One row for each device of mdac_bsw in ip/mdac.spice: name, model, width (um,
# or "wms", the switch's parameter), drain, gate, source, body. A pfet's body
# names its n-well, which gets its own ring.

BSW_DEVICES = [
    ("MS",   "nfet_01v8_lvt", "wms", "a",   "g",   "b",   "vss"),
    ("MPT",  "pfet_01v8",     2,     "vdd", "g",   "t",   "t"),
    ("MPG",  "pfet_01v8",     4,     "g",   "p",   "t",   "t"),
    ("MNA",  "nfet_01v8_lvt", 4,     "x",   "g",   "a",   "vss"),
    ("MNX",  "nfet_01v8",     2,     "x",   "pa",  "vss", "vss"),
    ("MPP",  "pfet_01v8",     0.5,   "p",   "m",   "vdd", "vdd"),
    ("MNP1", "nfet_01v8",     2,     "p",   "m",   "x",   "vss"),
    ("MCM",  "nfet_01v8",     16,    "vss", "m",   "vss", "vss"),
    ("MNP2", "nfet_01v8",     1,     "p",   "g",   "x",   "vss"),
    ("MNG1", "nfet_01v8",     6,     "g",   "t",   "n",   "vss"),
    ("MNG2", "nfet_01v8",     6,     "n",   "vdd", "m",   "vss"),
    ("MNG3", "nfet_01v8",     6,     "m",   "psb", "vss", "vss"),
    ("MNK",  "nfet_01v8",     10,    "vdd", "ps",  "m",   "vss"),
    ("MPK",  "pfet_01v8",     4,     "m",   "psb", "vdd", "vdd"),
]

# the widest switch (its MS in um), which sets every switch's width
BSW_WMS_MAX = 16

# nfets drawn right of the wells in a p-ring of their own, as the lower row has
# no room left; their source and drain nets already run in the wells' region
BSW_UPPER = ("MNK",)

# boost capacitor: top net, bottom net, 75 fF units on one plate
BSW_BOOST = ("t", "x", 4)

# Gate tracks, bottom to top. Lower gate lines rise to them and upper ones come down, so two
# lines of different nets that share an x keep a track between their ends.
GATE_TRACKS = ["g", "t", "m", "psb", "vdd", "ps", "pa", "p"]

BSW_LEFT = ("a", "ps", "psb", "pa", "vdd")
BSW_RIGHT = ("b",)
EDGE = 1.0
BOOST_GAP = 0.84
BOOST_PLATE = 2 * UNIT + BOOST_GAP + 2 * PLATE
CELL_PITCH = BOOST_PLATE + prims.MIM_PLATE_SPACE

# upper row fingers: the pfets' region is no taller than its tracks
UPPER_FINGER_MAX = 2.5

# p-tap to a ring's n-tap: nwell overhang 0.18, p-tap to nwell 0.13
WELL_TO_TAP = 0.31

# centre distance at which two gate lines and their via pads stand clear
LINE_CLEAR = 0.46


class Tracks:
    """Horizontal met2 tracks of one region, one a net, from 'low' upwards."""

    def __init__(self, low, nets):
        self.y = {net: low + i * TRACK for i, net in enumerate(nets)}
        self.span = {}

    def top(self):
        return max(self.y.values())

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def draw(self, cell):
        for net, (low, high) in self.span.items():
            prims.box(cell, "met2", low - 0.185, self.y[net] - 0.14, high + 0.185, self.y[net] + 0.14)


def first_seen(nets):
    result = []
    for net in nets:
        if net != "vss" and net not in result:
            result.append(net)
    return result


def check_lines(lines):
    """Vertical met1 lines (x, bottom, top, net) of different nets must not meet."""
    for i, (x, low, high, net) in enumerate(lines):
        for other_x, other_low, other_high, other in lines[i + 1:]:
            if net == other or abs(x - other_x) >= LINE_CLEAR:
                continue
            assert low >= other_high + 0.14 or other_low >= high + 0.14, \
                f"the gate lines of {net} and {other} meet at x = {x:.2f}"


def draw_bsw(layout, wms):
    """Bootstrapped switch of switch width wms."""
    # nfets in a p-ring, each pfet well in its own n-ring above, the boost capacitor over both.
    # A met1 jumper at the left joins the met2 tracks of a net that leaves the nfets' region.
    cell = layout.create_cell(f"mdac_bsw_w{int(wms)}")
    devices = []
    for name, model, width, d, g, s, b in BSW_DEVICES:
        lower = prims.MODELS[model]["type"] == "n" and name not in BSW_UPPER
        devices.append(Device(name, model, wms if width == "wms" else width, d, g, s, b,
                              FINGER_MAX if lower else UPPER_FINGER_MAX))
    nmos = [d for d in devices if d.nmos and d.name not in BSW_UPPER]
    pmos = [d for d in devices if not d.nmos]
    upper = [d for d in devices if d.name in BSW_UPPER]
    wells = {}
    for device in pmos:
        wells.setdefault(device.body, []).append(device)

    # regions, bottom to top: nfet sources and drains, gates, upper row sources and drains
    n_bottom = RING + TAP_GAP
    n_top = n_bottom + max(d.w for d in nmos)
    n_tracks = Tracks(n_bottom + 0.4, first_seen(n for d in nmos for n in d.nets()))
    assert n_tracks.top() + 0.13 <= n_top - 0.235, "the nfet tracks do not fit beside the widest nfet"
    assert sorted(GATE_TRACKS) == sorted(set(d.gate for d in devices)), "GATE_TRACKS misses a gate net"
    gates = Tracks(n_top + 0.88, GATE_TRACKS)
    ring_top = gates.top() + 0.33
    well_bottom = ring_top + RING + WELL_TO_TAP
    p_bottom = well_bottom + RING + 0.75
    p_tracks = Tracks(p_bottom + 0.35, first_seen(n for d in pmos + upper for n in d.nets()))
    well_top = max(p_bottom + max(d.w for d in pmos + upper), p_tracks.top() + 0.3) + 0.3 + RING
    regions = [n_tracks, gates, p_tracks]

    # jumper slots, one for each net that leaves the nfets' region
    jumped = sorted(net for net in n_tracks.y if net in gates.y or net in p_tracks.y)
    slots = {net: RING + 0.4 + i * TRACK for i, net in enumerate(jumped)}
    slots_right = max(slots.values(), default=RING)
    for net in set(gates.y) & set(p_tracks.y) - set(jumped):
        assert net in wells, f"{net} needs a jumper from the gates to the upper row"

    # pfets bottom-aligned, a ring for each well
    ring_x = slots_right + 0.33
    wells_right = ring_x
    rings = {}
    for body, group in wells.items():
        x = ring_x + RING + TAP_GAP
        for i, device in enumerate(group):
            if i:
                x += DEVICE_GAP
            device.mos = prims.mosfet(cell, device.model, device.w, L, x=x, y=p_bottom, nf=device.fingers,
                                      gate="bottom", well=False)
            x += device.length
        right = x + TAP_GAP + RING
        rings[body] = prims.guard_ring(cell, "n", ring_x, well_bottom, right, well_top,
                                       metal_sides=("right", "top", "left"))
        wells_right = right
        ring_x = right + 2 * prims.NWELL_OVER_NTAP + 1.4

    # upper nfets right of the wells
    upper_left = wells_right + WELL_TO_TAP
    x = upper_left + RING + TAP_GAP
    for i, device in enumerate(upper):
        if i:
            x += DEVICE_GAP
        device.mos = prims.mosfet(cell, device.model, device.w, L, x=x, y=p_bottom, nf=device.fingers,
                                  gate="bottom")
        x += device.length
    upper_right = x + TAP_GAP + RING if upper else 0

    # nfets top-aligned, so that every gate pad sits on one line, and right-aligned,
    # so that only MS moves with wms and the gate lines keep their places
    gaps = [IMPLANT_GAP if prims.MODELS[a.model]["lvt"] != prims.MODELS[b.model]["lvt"] else DEVICE_GAP
            for a, b in zip(nmos, nmos[1:])]
    row = sum(d.length for d in nmos) + sum(gaps)
    # every switch as wide as the widest, so that the column's cells line up
    ms = next(d for d in nmos if d.name == "MS")
    widest = Device(ms.name, ms.model, BSW_WMS_MAX, ms.drain, ms.gate, ms.source, ms.body)
    row_widest = row - ms.length + widest.length
    width = max(slots_right + 0.13 + DEVICE_GAP + row_widest + TAP_GAP + RING, wells_right, upper_right)
    x = width - TAP_GAP - RING - row
    for device, gap in zip(nmos, gaps + [0]):
        device.mos = prims.mosfet(cell, device.model, device.w, L, x=x, y=n_top - device.w, nf=device.fingers,
                                  gate="top")
        x += device.length + gap

    # p-rings, the upper one joined to the lower one up its right side
    prims.guard_ring(cell, "p", 0, 0, width, ring_top + RING, metal_sides=("bottom", "right", "left"))
    if upper:
        prims.guard_ring(cell, "p", upper_left, well_bottom, width, well_top, metal_sides=("right", "top", "left"))
        prims.box(cell, "met1", width - RING, ring_top, width, well_bottom + RING)

    # sources and drains to their tracks; vss straight down to the ring
    for device in nmos:
        for i, net in enumerate(device.nets()):
            column = device.mos.columns[i]
            if net == "vss":
                prims.box(cell, "met1", column.left, RING / 2, column.right, column.top)
                continue
            y = n_tracks.y[net]
            prims.box(cell, "met1", column.left, min(column.bottom, y - 0.16), column.right, column.top)
            via1(cell, column.center().x, y)
            n_tracks.reach(net, column.center().x)
    for device in pmos + upper:
        for i, net in enumerate(device.nets()):
            column = device.mos.columns[i]
            y = p_tracks.y[net]
            prims.box(cell, "met1", column.left, column.bottom, column.right, max(column.top, y + 0.16))
            via1(cell, column.center().x, y)
            p_tracks.reach(net, column.center().x)

    # gates to their tracks: the lower row's lines rise, the upper row's come down
    lines = []
    landed = {}
    for group, up in ((nmos, True), (pmos + upper, False)):
        for device in group:
            pad = device.mos.gates[0]
            x, y = pad.center().x, gates.y[device.gate]
            line = vline(cell, x, pad.bottom if up else pad.top, y + (0.16 if up else -0.16))
            near = [other for other in landed.get(device.gate, []) if abs(other - x) < LINE_CLEAR]
            if near:
                # one via for two lines of a net this close, as two would break the via spacing
                hline(cell, y, x, near[0])
            else:
                via1(cell, x, y)
                landed.setdefault(device.gate, []).append(x)
            gates.reach(device.gate, x)
            lines.append((x, line.bottom, line.top, device.gate))

    # jumpers
    for net, x in slots.items():
        ys = [r.y[net] for r in regions if net in r.y]
        vline(cell, x, min(ys) - 0.16, max(ys) + 0.16)
        for region in regions:
            if net in region.y:
                via1(cell, x, region.y[net])
                region.reach(net, x)

    # wells tied through their rings' left sides, which come down to the gate tracks
    for body, ring in rings.items():
        x = ring.sides[3].center().x
        via1(cell, x, p_tracks.y[body])
        p_tracks.reach(body, x)
        if body in gates.y:
            y = gates.y[body]
            line = vline(cell, x, y - 0.16, well_bottom + RING, "met1", RING)
            via1(cell, x, y)
            gates.reach(body, x)
            lines.append((x, line.bottom, line.top, body))
    check_lines(lines)

    # boost capacitor; its top plate comes down to met2 left of the bottom plate
    top_net, bottom_net, count = BSW_BOOST
    plate = prims.fill(cell, "met3", db.DBox(EDGE, 0.2, EDGE + BOOST_PLATE, 0.2 + BOOST_PLATE))
    top = None
    for i in range(count):
        x0 = plate.left + PLATE + (i % 2) * (UNIT + BOOST_GAP)
        y0 = plate.bottom + PLATE + (i // 2) * (UNIT + BOOST_GAP)
        unit = prims.mim(cell, UNIT, UNIT, x=x0, y=y0)
        top = unit.top if top is None else top + unit.top
    prims.fill(cell, "met4", top)
    x, y = plate.left + PLATE + UNIT + BOOST_GAP / 2, n_tracks.y[bottom_net]
    prims.via_stack(cell, x, y, "met2", "met3", direction="h")
    n_tracks.reach(bottom_net, x)
    x, y = -0.6, p_tracks.y[top_net]
    prims.via_stack(cell, x, y, "met2", "met4", direction="h")
    prims.box(cell, "met4", x - 0.37, y - 0.2, top.left + 0.5, y + 0.2)
    p_tracks.reach(top_net, x)

    # ports at the edges
    ports = {"vss": (RING / 2, RING + 0.3)}
    for net in BSW_LEFT:
        region = next(r for r in regions if net in r.y)
        region.reach(net, -EDGE)
        ports[net] = (-EDGE, region.y[net])
    for net in BSW_RIGHT:
        region = next(r for r in regions if net in r.y)
        region.reach(net, width + EDGE)
        ports[net] = (width + EDGE, region.y[net])

    for region in regions:
        region.draw(cell)
    prims.close_gaps(cell)
    block = Block(cell, ports, width, well_top)
    if upper:
        block.implant = (upper_left - prims.IMPLANT_OVER_DIFF, width + prims.IMPLANT_OVER_DIFF)
    return block


# ---- transmission gate -------------------------------------------------------
# mdac_tg in ip/mdac.spice: nfet and pfet side by side, each in its ring, gates
# down. a leaves on the left, b on the right.

TG_DEVICES = [
    ("MN", "nfet_01v8_lvt", "wn", "a", "c",  "b", "vss"),
    ("MP", "pfet_01v8",     "wp", "a", "cb", "b", "vdd"),
]

TG_PAD = 1.01
TG_SIDE_GAP = 0.35
TG_EDGE = 0.5
TG_TIE = 0.6


def draw_tg(layout, wn, wp):
    cell = layout.create_cell(f"mdac_tg_w{int(wn)}")
    n, p = [Device(name, model, {"wn": wn, "wp": wp}[width], d, g, s, b)
            for name, model, width, d, g, s, b in TG_DEVICES]
    height = TG_PAD + max(n.w, p.w) + TAP_GAP + RING

    # devices in their rings
    x = RING + TAP_GAP
    n.mos = prims.mosfet(cell, n.model, n.w, L, x=x, y=TG_PAD, nf=n.fingers, gate="bottom")
    p_ring = x + n.length + TAP_GAP + RING
    prims.guard_ring(cell, "p", 0, 0, p_ring, height, metal_sides=("right", "top", "left"))
    n_ring = p_ring + TG_SIDE_GAP
    x = n_ring + RING + TAP_GAP
    p.mos = prims.mosfet(cell, p.model, p.w, L, x=x, y=TG_PAD, nf=p.fingers, gate="bottom", well=False)
    width = x + p.length + TAP_GAP + RING
    prims.guard_ring(cell, "n", n_ring, 0, width, height, metal_sides=("right", "top", "left"))

    # columns to the a and b straps
    straps = {"a": TG_PAD + 0.3 * min(n.w, p.w), "b": TG_PAD + 0.7 * min(n.w, p.w)}
    xs = {"a": [], "b": []}
    for device in (n, p):
        for i, net in enumerate(device.nets()):
            x = device.mos.columns[i].center().x
            via1(cell, x, straps[net])
            xs[net].append(x)
    hline(cell, straps["a"], -TG_EDGE, max(xs["a"]) + 0.16, "met2", 0.28)
    hline(cell, straps["b"], min(xs["b"]) - 0.16, width + TG_EDGE, "met2", 0.28)

    # gates down through the rings' bottom sides
    ports = {"a": (-TG_EDGE, straps["a"]), "b": (width + TG_EDGE, straps["b"]),
             "vss": (RING / 2, TG_TIE), "vdd": (width - RING / 2, TG_TIE)}
    for device in (n, p):
        pad = device.mos.gates[0]
        x = pad.center().x
        vline(cell, x, -0.45, pad.top)
        via1(cell, x, -0.45, "v")
        ports[device.gate] = (x, -0.45)
    prims.close_gaps(cell)
    return Block(cell, ports, width, height)


# ---- floorplan (um) ----------------------------------------------------------
# The p side lies at x < 0 and the n side mirrors it. The upper gate row takes its supply and
# vcmi through the channel beside the array, so no clock rail comes near the summing nodes.

# column of bootstrapped switches, top to bottom: name, wms, a, b, and the nets
# on the cell's ps, psb and pa ports (named for the p side)
COLUMN = [
    ("XSSP", 16, "inp",  "bsp", ("ps", "psb", "pa")),
    ("XSFP", 16, "inp",  "bfp", ("ps", "psb", "pa")),
    ("XDPP", 4,  "refp", "bsp", ("sp", "spb", "ps")),
    ("XFBP", 4,  "outp", "bfp", ("pa", "pab", "ps")),
]
COLUMN_X = -39.42
# keeps every b join clear of the bottom-plate tracks
COLUMN_BOTTOM = -23.5
B_JOIN = -21.3

# signal lines left of the column, from the cells' origin
SIGNAL_X = {"in": -1.5, "out": -2.0, "refp": -2.5}

# rails, outermost first; the DAC select and its complement keep a supply rail
# between them, or the one's edge kicks the other past the rails
RAILS = ["ps", "psb", "pa", "pab", "vss", "sp", "vdd", "spb"]
RAIL_PITCH = 0.5
RAIL_WIDTH = 0.3
RAIL_INNER = -3.1

# channel lines between the column and the array
CHANNEL_X = {"vcmi": -20.7, "vdd": -20.2, "vss": -19.7}

# gate row under the array: name, wn = wp, a, b, c, cb, mirrored, left edge
GATES = [
    ("XDNP", 4, "bsp",  "refn", "sn", "snb", False, -15.325),
    ("XDZP", 4, "bsp",  "vcmi", "sz", "szb", False, -8.955),
    ("XRST", 2, "outp", "outn", "ps", "psb", False, None),
    ("XDZN", 4, "bsn",  "vcmi", "sz", "szb", True,  4.185),
    ("XDPN", 4, "bsn",  "refn", "sp", "spb", True,  10.555),
]
GATE_TOP = -17.0

# lines under the gate row, top to bottom, then the bus
LINES = {"bs": -23.8, "refn": -24.3, "vcmi": -24.8, "out": -25.3, "refp": -25.8}
# no select runs beside its complement or beside a select of the other side
BUS = ["snb", "sz", "spb", "vdd", "sp", "szb", "sn", "vss", "pab", "pa", "psb", "ps"]
BUS_TOP = -26.5

# summing-node gates over the array: name, wn = wp, a, b, mirrored, left edge
TOP_GATES = [
    ("XTP", 8,  "sump", "vcmi", True,  -14.63),
    ("XTD", 48, "sump", "sumn", False, None),
    ("XTN", 8,  "sumn", "vcmi", False, 9.0),
]
TOP_GATE_BOTTOM = 22.2
TOP_LINES = {"vcmi": 29.0, "pseb": 29.6, "pse": 30.2, "vdd": 30.8, "vss": 31.4}

MIRRORED = {"inp": "inn", "outp": "outn", "bsp": "bsn", "bfp": "bfn", "sp": "sn", "spb": "snb", "sump": "sumn"}


def swap(net, side):
    """A p side net's name on the given side."""
    return MIRRORED.get(net, net) if side > 0 else net


def rail_x(side, name):
    """x of a rail, by its p side name."""
    index = RAILS.index(name)
    return -side * (COLUMN_X + RAIL_INNER - (len(RAILS) - 1 - index) * RAIL_PITCH)


def bus_y(net):
    return BUS_TOP - BUS.index(net) * RAIL_PITCH


def place(cell, block, x, y, mirror=False, flip=False):
    """Instance of a block with its lower left corner at (x, y)."""
    code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
            (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(mirror, flip)]
    shift = db.DVector(x + (block.width if mirror else 0), y + (block.height if flip else 0))
    transform = db.DTrans(code, shift)
    cell.insert(db.DCellInstArray(block.cell.cell_index(), transform))

    def port(name):
        point = transform * db.DPoint(*block.ports[name])
        return point.x, point.y
    return port


def stub(cell, x, y, y_to):
    """met2 from a port to a met1 line, joined by via1."""
    vline(cell, x, y, y_to, "met2", 0.28)
    via1(cell, x, y_to)


class Lines:
    """Horizontal lines, each drawn once over every point that uses it."""

    def __init__(self, layer="met1"):
        self.layer = layer
        self.span = {}

    def use(self, net, y, x):
        low, high = self.span.get((net, y), (x, x))
        self.span[net, y] = (min(low, x), max(high, x))

    def draw(self, cell, labelled):
        for (net, y), (low, high) in sorted(self.span.items(), key=lambda item: -item[0][1]):
            if self.layer == "met2":
                width = 0.28
            else:
                width = RAIL_WIDTH if y <= BUS_TOP or y >= TOP_LINES["vcmi"] else 0.26
            shape = hline(cell, y, low - width / 2, high + width / 2, self.layer, width)
            if net in PORTS and net not in labelled:
                labelled.add(net)
                x = shape.center().x
                prims.label(cell, self.layer, db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1), net)


# ---- floorplan: drawing ------------------------------------------------------

def draw_column(cell, switches, side, plate_ends):
    """Bootstrapped switches of one side and their stubs."""
    signal = {}
    for i, (name, wms, a, b, clocks) in enumerate(COLUMN):
        block = switches[wms]
        x0 = COLUMN_X if side < 0 else -COLUMN_X - block.width
        y0 = COLUMN_BOTTOM + (len(COLUMN) - 1 - i) * CELL_PITCH
        port = place(cell, block, x0, y0, mirror=side > 0)
        assert COLUMN_X + block.width < B_JOIN - 0.3, "the switch reaches into the channel"
        assert COLUMN_X + block.ports["b"][0] <= B_JOIN + 0.01, "the switch's b port reaches into the channel"

        # one psdm up to the switch above, whose ring is closer than the psdm spacing
        if i and block.implant is not None:
            left, right = block.implant
            if side > 0:
                left, right = block.width - right, block.width - left
            prims.box(cell, "psdm", x0 + left, y0 + block.height - RING, x0 + right, y0 + CELL_PITCH + RING)

        # clocks and supply out to the rails
        for name, net in list(zip(("ps", "psb", "pa"), clocks)) + [("vdd", "vdd"), ("vss", "vss")]:
            x, y = port(name)
            if name == "vss":
                via1(cell, x, y)
            hline(cell, y, x, rail_x(side, net), "met2", 0.28)
            via1(cell, rail_x(side, net), y)

        # a to its signal line
        key = {"inp": "in", "refp": "refp", "outp": "out"}[a]
        x, y = port("a")
        line_x = -side * (COLUMN_X + SIGNAL_X[key])
        hline(cell, y, x, line_x, "met2", 0.28)
        via1(cell, line_x, y)
        low, high = signal.get(key, (y, y))
        signal[key] = (min(low, y), max(high, y))

        # b across the channel, on met1 over the other bus
        x, y = port("b")
        join = -side * B_JOIN
        bus = BUS_X[swap(b, side)]
        hline(cell, y, x, join, "met2", 0.28)
        via1(cell, join, y)
        hline(cell, y, join, bus)
        via1(cell, bus, y)
        plate_ends.setdefault(swap(b, side), []).append((bus, y))
    return signal


def draw_gate_row(cell, gates, lines):
    for name, width, a, b, c, cb, mirror, left in GATES:
        block = gates[width]
        if left is None:
            left = -block.width / 2
        port = place(cell, block, left, GATE_TOP - block.height, mirror=mirror)
        for pin, net in (("a", a), ("b", b)):
            x, y = port(pin)
            key = {"bsp": "bs", "bsn": "bs", "outp": "out", "outn": "out"}.get(net, net)
            stub(cell, x, y, LINES[key])
            lines.use(net, LINES[key], x)
        for pin, net in (("c", c), ("cb", cb), ("vss", "vss"), ("vdd", "vdd")):
            x, y = port(pin)
            if pin in ("vss", "vdd"):
                via1(cell, x, y)
            stub(cell, x, y, bus_y(net))
            lines.use(net, bus_y(net), x)


def draw_top_row(cell, gates, lines, sums):
    for name, width, a, b, mirror, left in TOP_GATES:
        block = gates[width]
        if left is None:
            left = -block.width / 2
        port = place(cell, block, left, TOP_GATE_BOTTOM, mirror=mirror, flip=True)
        for pin, net in (("a", a), ("b", b)):
            x, y = port(pin)
            if net == "vcmi":
                stub(cell, x, y, TOP_LINES["vcmi"])
                lines.use("vcmi", TOP_LINES["vcmi"], x)
            else:
                vline(cell, x, DROP_Y, y, "met2", 0.28)
                sums.use(net, DROP_Y, x)
        for pin, net in (("c", "pse"), ("cb", "pseb"), ("vss", "vss"), ("vdd", "vdd")):
            x, y = port(pin)
            if pin in ("vss", "vdd"):
                via1(cell, x, y)
            stub(cell, x, y, TOP_LINES[net])
            lines.use(net, TOP_LINES[net], x)


def draw_side(cell, switches, side, plate_ends, lines, sums):
    signal = draw_column(cell, switches, side, plate_ends)

    # signal lines down to their turns
    for key in ("out", "refp"):
        x = -side * (COLUMN_X + SIGNAL_X[key])
        vline(cell, x, LINES[key] - 0.13, signal[key][1] + 0.13)
        lines.use(swap("outp", side) if key == "out" else "refp", LINES[key], x)
    low, high = signal["in"]
    shape = vline(cell, -side * (COLUMN_X + SIGNAL_X["in"]), low - 0.13, high + 0.13)
    centre = shape.center().y
    prims.label(cell, "met1", db.DBox(shape.left, centre - 0.1, shape.right, centre + 0.1), swap("inp", side))

    # rails from the top switch down to the bus
    top = COLUMN_BOTTOM + len(COLUMN) * CELL_PITCH - prims.MIM_PLATE_SPACE
    for name in RAILS:
        x, net = rail_x(side, name), swap(name, side)
        vline(cell, x, bus_y(net) - RAIL_WIDTH / 2, top, "met1", RAIL_WIDTH)
        lines.use(net, bus_y(net), x)

    # channel lines up to the upper row
    for net, offset in CHANNEL_X.items():
        x = -side * offset
        low = LINES["vcmi"] if net == "vcmi" else bus_y(net)
        vline(cell, x, low, TOP_LINES[net], "met2", 0.28)
        for y in (low, TOP_LINES[net]):
            via1(cell, x, y)
            lines.use(net, y, x)

    sums.use(swap("sump", side), DROP_Y, drop_x(side))


def draw(layout):
    cell = layout.create_cell(NAME)
    switches = {wms: draw_bsw(layout, wms) for wms in sorted({row[1] for row in COLUMN})}
    gates = {width: draw_tg(layout, width, width) for width in sorted({row[1] for row in GATES + TOP_GATES})}
    lines = Lines()
    sums = Lines("met2")

    plate_ends = draw_array(cell)
    for side in (-1, 1):
        draw_side(cell, switches, side, plate_ends, lines, sums)

    # bottom-plate buses; the Cs buses run on down to the gate row's line
    for net, ends in plate_ends.items():
        ys = [y for _, y in ends]
        x, low = BUS_X[net], min(ys)
        if net in ("bsp", "bsn"):
            low = LINES["bs"]
            via1(cell, x, low)
            lines.use(net, low, x)
        vline(cell, x, low - 0.14, max(ys) + 0.14, "met2", 0.28)

    draw_gate_row(cell, gates, lines)
    draw_top_row(cell, gates, lines, sums)

    # dummy ring down to the first gate's p-ring
    prims.via_stack(cell, GATES[0][7] + RING / 2, GATE_TOP - 1.5, "met1", "met3", direction="v")

    labelled = set()
    lines.draw(cell, labelled)
    sums.draw(cell, labelled)
    return cell
