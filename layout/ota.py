# ------------------------------------------------------------------------------
# ota.py  Folded-cascode OTA layout with switched-capacitor CMFB
# ------------------------------------------------------------------------------


import prims as p

NAME = "ota"

# The core is mirror-symmetric about x = 0, with the p half (fp, outp, xp) at
# x < 0. Devices use li1, met1 and met2 straps; met3 carries the vertical runs
# and met4 the CMFB top plates.

# ---- rows (um) ---------------------------------------------------------------
EDGE         = 31.4     # ring outer edges at +/- EDGE
FRAME        = 30.95    # vdd frame on met2, from FRAME to EDGE
NMOS_BOTTOM  = -0.56
MIRROR_TAP   = 2.75     # tap strip under the mirror row
MIRROR_Y     = 3.64
SPLIT_TAP    = 8.59     # tap strip between the nMOS rows
UPPER_Y      = 9.48     # input pair, cascodes and bias nMOS
NMOS_TOP     = 18.05
PMOS_BOTTOM  = 19.05
MIDDLE_Y     = 19.94    # XM5 and bias pMOS
SOURCE_Y     = 32.54    # XM3
PMOS_TOP     = 43.43
TOP_EDGE     = 43.9
BOTTOM_EDGE  = -6.9
VDD_RAIL     = -6.6
DEVICE_EDGE  = 30.46    # outer diffusion edge of XM3 and XM5

# ---- vertical runs on met3 (x, um) -------------------------------------------
OUT_X        = 29.0
CONTROL_X    = 27.0
FOLD_LINK_X  = 25.0     # XM5 source to XM3 drain
BOTTOM_X     = 25.0     # XM7 source to XM9 and XM10
FOLD_X       = 3.5      # pair drain to XM3 drain
INPUT_X      = 1.0
VBP_X        = 13.23
VBPC_X       = 18.2
VBN_X        = 19.0
VBNC_X       = 19.8

# ---- buses on met2 (y, um) ---------------------------------------------------
INN_BUS      = 16.38
INP_BUS      = 16.88
VBNC_BUS     = 17.38
VBPC_BUS     = 25.94
VBP_CROSS    = 32.205

# ---- CMFB switches (um) ------------------------------------------------------
SWITCH_X     = -3.865   # diffusion edge of the leftmost switch
SWITCH_PITCH = 1.0
SWITCH_L     = 0.15
SWITCH_N_Y   = 0.0
SWITCH_P_Y   = -2.43
SWITCH_WELL  = (-4.7, -4.35, 4.7, -0.87)
N_GATE_BUS   = {"cmr": 1.85, "cmc": 2.35}
P_GATE_BUS   = {"cmrb": -3.25, "cmcb": -3.7}
GATE_BUS_END = 4.2      # gate buses span +/- GATE_BUS_END
GATE_RISER   = {"cmr": -4.2, "cmc": 4.2, "cmrb": -3.2, "cmcb": 3.2}
VBN_TRACK    = 0.5
PLATE_TRACK  = -0.72
OUT_TRACK    = -1.93
CONTROL_LINE = -0.3
TOP_LINE     = -1.35
REF_STACK    = -1.6

# name, column nets from the outer side on the p half, gate sense
SWITCHES = [
    ("xsoa", ("out", "ra"),    "output"),
    ("xsra", ("ra", "ref"),    "refresh"),
    ("xsrb", ("vbn", "rb"),    "refresh"),
    ("xsob", ("rb", "vctrl"),  "output"),
]

# ---- CMFB capacitors (um) ----------------------------------------------------
UNIT         = 3.39
CAP_Y        = -5.83
CAP_INNER    = 6.14     # capm edge nearest the axis
CAP_PITCH    = 5.27
TAB_WIDTH    = 0.4
TAB_OFFSET   = 1.0      # bottom-plate tab, outward of the top-plate stub

SIDES = (-1, 1)


def net(name, side):
    """outp/outn, rap/ran, rbp/rbn, refp/refn by side; shared nets unchanged."""
    if name in ("out", "ra", "rb", "ref"):
        return name + ("p" if side < 0 else "n")
    return name


# ---- drawing helpers ---------------------------------------------------------

def hline(cell, layer, y, x0, x1, width=0.26):
    return p.box(cell, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vline(cell, layer, x, y0, y1, width=0.26):
    return p.box(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def via(cell, x, y, lower, upper, direction="v"):
    return p.via_stack(cell, x, y, lower, upper, direction=direction)


def riser(cell, x, y0, y1):
    return vline(cell, "met3", x, y0, y1, 0.3)


def mirrored(side, x, length):
    """Left edge on the given side of a device whose p-half left edge is x."""
    return x if side < 0 else -x - length


def stub(cell, pad, y):
    """met1 from a gate pad to a met2 bus at height y."""
    x = pad.center().x
    vline(cell, "met1", x, pad.center().y, y)
    via(cell, x, y, "met1", "met2")


def tie_down(cell, strip, y):
    return p.box(cell, "met1", strip.left, y, strip.right, strip.top)


def tie_up(cell, strip, y):
    return p.box(cell, "met1", strip.left, strip.bottom, strip.right, y)


def merged_columns(devices):
    """Columns left to right of abutted devices, dropping the repeats at joins."""
    columns = []
    for mos in devices:
        for strip in mos.columns:
            if not columns or abs(strip.center().x - columns[-1].center().x) > 0.01:
                columns.append(strip)
    return columns


def tap_strip(cell, ring, y):
    """Tap across a ring's inside, joined to its sides on li1 and met1."""
    # stops 0.3 um short of the sides, or its cuts would fall within spacing of theirs
    p.tap(cell, "p", ring.inner.left + 0.3, y, ring.inner.right - 0.3, y + p.TAP_WIDTH)
    centre = y + p.TAP_WIDTH / 2
    p.box(cell, "li1", ring.outer.left + 0.06, centre - p.LICON / 2, ring.outer.right - 0.06, centre + p.LICON / 2)
    return p.box(cell, "met1", ring.outer.left, y, ring.outer.right, y + p.TAP_WIDTH)


# ---- rings and supplies ------------------------------------------------------

def draw_rings(cell):
    rings = {}
    rings["pmos"] = p.guard_ring(cell, "n", -EDGE, PMOS_BOTTOM, EDGE, PMOS_TOP)

    # One p ring holds the nMOS rows and the switch n-devices. Its bottom side
    # faces the switch p-devices and carries li1 only, so that the switch
    # columns cross it on met1.
    rings["nmos"] = p.guard_ring(cell, "p", -EDGE, NMOS_BOTTOM, EDGE, NMOS_TOP,
                                 metal_sides=("right", "top", "left"))
    rings["mirror"] = tap_strip(cell, rings["nmos"], MIRROR_TAP)
    rings["split"] = tap_strip(cell, rings["nmos"], SPLIT_TAP)
    rings["switch"] = p.guard_ring(cell, "n", *SWITCH_WELL, metal_sides=("bottom", "right", "left"))

    # vdd frame down both edges and along the bottom to the switch well
    for side in SIDES:
        x0, x1 = sorted((side * FRAME, side * EDGE))
        p.box(cell, "met2", x0, VDD_RAIL - 0.25, x1, PMOS_TOP)
        x = side * (EDGE - p.TAP_WIDTH / 2)
        for y in (PMOS_BOTTOM + 2.0, (PMOS_BOTTOM + PMOS_TOP) / 2, PMOS_TOP - 2.0):
            via(cell, x, y, "met1", "met2")
        x = side * 3.2
        vline(cell, "met1", x, VDD_RAIL, SWITCH_WELL[1] + 0.15)
        via(cell, x, VDD_RAIL, "met1", "met2")
    hline(cell, "met2", VDD_RAIL, -EDGE, EDGE, 0.5)
    return rings


# ---- pMOS rows ---------------------------------------------------------------

def draw_pmos(cell, rings):
    ring_top = rings["pmos"].inner.top + 0.1
    ring_bottom = rings["pmos"].inner.bottom - 0.1
    shapes = {}

    # XM3: 22 fingers of 10 um, sources up to the ring
    for side in SIDES:
        length = p.mos_length(1.0, 22)
        mos = p.mosfet(cell, "pfet_01v8", 10.0, 1.0, x=mirrored(side, -DEVICE_EDGE, length), y=SOURCE_Y,
                       nf=22, gate="bottom", well=False)
        for strip in mos.source:
            tie_up(cell, strip, ring_top)
        shapes["fold", side] = mos.strap(cell, list(range(1, 22, 2)), SOURCE_Y + 0.8)
        shapes["xm3", side] = mos

    # XM3 gates joined across the axis
    left, right = shapes["xm3", -1].gates[0], shapes["xm3", 1].gates[0]
    via(cell, left.right - 0.2, VBP_CROSS, "met1", "met2", "h")
    via(cell, right.left + 0.2, VBP_CROSS, "met1", "met2", "h")
    hline(cell, "met2", VBP_CROSS, left.right - 0.2, right.left + 0.2)

    # XM5: 12 fingers of 5 um, fold node above, output below
    for side in SIDES:
        length = p.mos_length(0.5, 12)
        mos = p.mosfet(cell, "pfet_01v8", 5.0, 0.5, x=mirrored(side, -DEVICE_EDGE, length), y=MIDDLE_Y,
                       nf=12, gate="top", well=False)
        source = mos.strap(cell, list(range(0, 13, 2)), MIDDLE_Y + 4.0)
        drain = mos.strap(cell, list(range(1, 12, 2)), MIDDLE_Y + 1.0)
        stub(cell, mos.gates[0], VBPC_BUS)
        hline(cell, "met2", drain.center().y, drain.left, side * OUT_X)
        via(cell, side * OUT_X, drain.center().y, "met2", "met3")
        fold = shapes["fold", side].center().y
        via(cell, side * FOLD_LINK_X, source.center().y, "met2", "met3")
        via(cell, side * FOLD_LINK_X, fold, "met2", "met3")
        riser(cell, side * FOLD_LINK_X, source.center().y, fold)
        shapes["xm5", side] = mos
    hline(cell, "met2", VBPC_BUS, shapes["xm5", -1].gates[0].center().x, shapes["xm5", 1].gates[0].center().x)

    # XPI, XPI2, XPI3: twelve 10 um fingers on ib, drains ib ib vbn vbn vbnc vbnc
    mirror = p.mosfet(cell, "pfet_01v8", 10.0, 0.5, x=-4.83, y=MIDDLE_Y, nf=12, gate="top", well=False)
    for strip in mirror.source:
        tie_down(cell, strip, ring_bottom)
    bar = mirror.gates[0]
    ib = mirror.strap(cell, [1, 3], MIDDLE_Y + 3.0)
    hline(cell, "met2", ib.center().y, -5.6, ib.right)
    via(cell, -5.6, ib.center().y, "met1", "met2")
    vline(cell, "met1", -5.6, ib.center().y, bar.top)
    p.box(cell, "met1", -5.73, bar.bottom, bar.left + 0.1, bar.top)
    vbn = mirror.strap(cell, [5, 7], MIDDLE_Y + 8.5)
    hline(cell, "met2", vbn.center().y, vbn.left, VBN_X + 0.2)
    via(cell, VBN_X, vbn.center().y, "met2", "met3")
    vbnc = mirror.strap(cell, [9, 11], MIDDLE_Y + 9.0)
    hline(cell, "met2", vbnc.center().y, vbnc.left, VBNC_X + 0.2)
    via(cell, VBNC_X, vbnc.center().y, "met2", "met3")
    shapes["ib_bar"] = bar
    shapes["vbn_run"] = vbn.center().y
    shapes["vbnc_run"] = vbnc.center().y

    # XPD, vbp diode; gate up to XM3N's gate bar
    xpd = p.mosfet(cell, "pfet_01v8", 10.0, 1.0, x=6.2, y=MIDDLE_Y, nf=2, gate="top", well=False)
    for strip in xpd.source:
        tie_down(cell, strip, ring_bottom)
    xm3_bar = shapes["xm3", 1].gates[0]
    vline(cell, "met1", xpd.gates[0].center().x, xpd.gates[0].center().y, xm3_bar.center().y)

    # XPDC, pdx to vbp
    xpdc = p.mosfet(cell, "pfet_01v8", 5.0, 0.5, x=10.2, y=MIDDLE_Y, nf=4, gate="top", well=False)
    p.strap(cell, [xpd.columns[1]] + [xpdc.columns[i] for i in (0, 2, 4)], MIDDLE_Y + 1.5)
    vbp = xpdc.strap(cell, [1, 3], MIDDLE_Y + 2.5)
    hline(cell, "met2", vbp.center().y, vbp.left, 14.4)
    via(cell, VBP_X, vbp.center().y, "met2", "met3")
    via(cell, 14.2, vbp.center().y, "met1", "met2")
    vline(cell, "met1", 14.2, vbp.center().y, xm3_bar.center().y)
    stub(cell, xpdc.gates[0], VBPC_BUS)
    shapes["vbp_run"] = vbp.center().y

    # XPC, vbpc diode
    xpc = p.mosfet(cell, "pfet_01v8", 1.5, 1.0, x=15.0, y=MIDDLE_Y, nf=1, gate="top", well=False)
    tie_down(cell, xpc.columns[0], ring_bottom)
    drain, gate = xpc.columns[1], xpc.gates[0]
    via(cell, drain.center().x, MIDDLE_Y + 0.75, "met1", "met2")
    via(cell, gate.center().x, gate.center().y, "met1", "met2", "h")
    vline(cell, "met2", drain.center().x, MIDDLE_Y + 0.75, gate.center().y)
    hline(cell, "met2", gate.center().y, gate.center().x, drain.center().x)
    stub(cell, gate, VBPC_BUS)
    via(cell, VBPC_X, VBPC_BUS, "met2", "met3")
    return shapes


# ---- nMOS rows ---------------------------------------------------------------

def draw_mirror_row(cell, rings):
    """XM10P, XM9P, XM0, XM9N, XM10N as one diffusion of 4/1 units."""
    # shorted dummies at the ends, sources on the odd columns
    pitch = 1.0 + p.DIFF_INNER
    x = -p.mos_length(1.0, 46) / 2
    devices = []
    for count in (1, 3, 38, 3, 1):
        devices.append(p.mosfet(cell, "nfet_01v8", 4.0, 1.0, x=x, y=MIRROR_Y, nf=count, gate="top"))
        x += count * pitch

    # sources down to the tap strip, drains strapped
    columns = merged_columns(devices)
    nets = ["vss", "vss"] + ["xp", "vss"] * 3 + ["tail", "vss"] * 16 + ["xn", "vss"] * 3 + ["vss"]
    for strip, name in zip(columns, nets):
        if name == "vss":
            tie_down(cell, strip, rings["mirror"].top - 0.1)
    straps = {}
    for name in ("xp", "tail", "xn"):
        straps[name] = p.strap(cell, [s for s, n in zip(columns, nets) if n == name], MIRROR_Y + 2.0)[0]

    # dummy gates out to the ring sides
    for end, side in ((devices[0], -1), (devices[-1], 1)):
        pad = end.gates[0]
        if side < 0:
            p.box(cell, "met1", rings["nmos"].inner.left - 0.1, pad.bottom, pad.right, pad.top)
        else:
            p.box(cell, "met1", pad.left, pad.bottom, rings["nmos"].inner.right + 0.1, pad.top)
    return {"control": {-1: devices[1].gates[0], 1: devices[3].gates[0]}, "vbn": devices[2].gates[0],
            "straps": straps}


def draw_pair(cell):
    """XM1 (a) and XM2 (b) as drain pairs a b b a a b b a, shorted dummies outside."""
    pitch = 0.3 + p.DIFF_INNER
    x = -p.mos_length(0.3, 16) / 2
    groups = []
    for device, count in (("a", 2), ("b", 4), ("a", 4), ("b", 4), ("a", 2)):
        groups.append((device, p.mosfet(cell, "nfet_01v8_lvt", 6.0, 0.3, x=x, y=UPPER_Y, nf=count, gate="top")))
        x += count * pitch

    # tail and fold-node straps
    columns = merged_columns([mos for _, mos in groups])
    drains = "abbaabba"
    tail = p.strap(cell, columns[0::2], UPPER_Y + 1.0)[0]
    fold = {-1: p.strap(cell, [columns[2 * i + 1] for i in range(8) if drains[i] == "b"], UPPER_Y + 3.0)[0],
            1: p.strap(cell, [columns[2 * i + 1] for i in range(8) if drains[i] == "a"], UPPER_Y + 5.0)[0]}
    hline(cell, "met2", fold[-1].center().y, -FOLD_X - 0.2, fold[-1].right)

    # gate buses, inn over the b bars and inp over the a bars
    buses = {"b": INN_BUS, "a": INP_BUS}
    spans = {"a": [], "b": []}
    for device, mos in groups:
        stub(cell, mos.gates[0], buses[device])
        spans[device].append(mos.gates[0].center().x)
    for device in ("a", "b"):
        hline(cell, "met2", buses[device], min(spans[device]), max(spans[device]))

    # dummies, every terminal down to the tap strip
    length = p.mos_length(0.3, 1)
    edge = -p.mos_length(0.3, 16) / 2 - 0.27 - length
    for side in SIDES:
        dummy = p.mosfet(cell, "nfet_01v8_lvt", 6.0, 0.3, x=mirrored(side, edge, length), y=UPPER_Y, nf=1,
                         gate="top")
        p.box(cell, "met1", dummy.columns[0].left, SPLIT_TAP + 0.1, dummy.columns[1].right, dummy.gates[0].top)
    return {"tail": tail, "fold": fold}


def draw_upper_row(cell):
    split_top = SPLIT_TAP + p.TAP_WIDTH - 0.1

    # XM7: six 2 um fingers, source on xp or xn, drain on the output
    for side in SIDES:
        length = p.mos_length(0.5, 6)
        mos = p.mosfet(cell, "nfet_01v8", 2.0, 0.5, x=mirrored(side, -29.59, length), y=UPPER_Y, nf=6, gate="top")
        source = mos.strap(cell, [0, 2, 4, 6], UPPER_Y + 0.5)
        drain = mos.strap(cell, [1, 3, 5], UPPER_Y + 1.5)
        y = drain.center().y
        hline(cell, "met2", y, side * OUT_X, drain.right if side < 0 else drain.left)
        via(cell, side * OUT_X, y, "met2", "met3")

        # fill between the output via and the nearest drain via, which would
        # otherwise leave a notch narrower than the met2 spacing
        nearest = min((mos.columns[i] for i in (1, 3, 5)), key=lambda s: abs(s.center().x - side * OUT_X))
        xs = (nearest.left, nearest.right, side * OUT_X - 0.14, side * OUT_X + 0.14)
        p.box(cell, "met2", min(xs), y - 0.185, max(xs), y + 0.185)

        via(cell, side * BOTTOM_X, source.center().y, "met2", "met3")
        stub(cell, mos.gates[0], VBNC_BUS)
    hline(cell, "met2", VBNC_BUS, -27.1, 27.1)

    # XNC, vbnc diode
    xnc = p.mosfet(cell, "nfet_01v8", 0.75, 2.0, x=7.0, y=UPPER_Y, nf=1, gate="top")
    tie_down(cell, xnc.columns[0], split_top)
    drain = xnc.columns[1]
    via(cell, drain.center().x, drain.center().y, "met1", "met2")
    vline(cell, "met2", drain.center().x, drain.center().y, VBNC_BUS)
    stub(cell, xnc.gates[0], VBNC_BUS)

    # XNBC and XNS2C, cascodes on vbnc
    xnbc = p.mosfet(cell, "nfet_01v8", 2.0, 0.5, x=10.4, y=UPPER_Y, nf=1, gate="top")
    stub(cell, xnbc.gates[0], VBNC_BUS)
    xns2c = p.mosfet(cell, "nfet_01v8", 2.0, 0.5, x=12.3, y=UPPER_Y, nf=2, gate="top")
    stub(cell, xns2c.gates[0], VBNC_BUS)

    # XNS1, XNS2 (two units) and XNB: 4/1 units on vbn, columns vbpc vss ns2x vss nbx
    units = p.mosfet(cell, "nfet_01v8", 4.0, 1.0, x=16.0, y=UPPER_Y, nf=4, gate="top")
    for i in (1, 3):
        tie_down(cell, units.columns[i], split_top)
    bar = units.gates[0]
    via(cell, VBN_X, bar.center().y, "met1", "met3")

    # ns2x, nbx and vbp
    p.strap(cell, [xns2c.columns[0], xns2c.columns[2], units.columns[2]], UPPER_Y + 0.45)
    p.strap(cell, [xnbc.columns[1], units.columns[0]], UPPER_Y + 0.9)
    via(cell, VBP_X, UPPER_Y + 1.4, "met1", "met3")

    # XNBC drain over to the units' vbn gate
    drain = xnbc.columns[0]
    via(cell, drain.center().x, UPPER_Y + 1.0, "met1", "met2")
    vline(cell, "met2", drain.center().x, UPPER_Y + 1.0, bar.center().y)
    hline(cell, "met2", bar.center().y, drain.center().x, bar.left + 0.3)
    via(cell, bar.left + 0.3, bar.center().y, "met1", "met2")

    # vbpc
    vbpc = p.strap(cell, [units.columns[4]], UPPER_Y + 2.4)[0]
    hline(cell, "met2", UPPER_Y + 2.4, VBPC_X - 0.2, vbpc.right)
    via(cell, VBPC_X, UPPER_Y + 2.4, "met2", "met3")
    via(cell, VBNC_X, VBNC_BUS, "met2", "met3")


# ---- CMFB switches and capacitors --------------------------------------------

def draw_switches(cell):
    """Eight transmission gates in one row, n-devices above, p-devices below."""
    columns = {}
    order = [(-1, i) for i in range(4)] + [(1, 3 - i) for i in range(4)]
    for position, (side, index) in enumerate(order):
        _, nets, sense = SWITCHES[index]
        x = SWITCH_X + position * SWITCH_PITCH
        nmos = p.mosfet(cell, "nfet_01v8_lvt", 1.0, SWITCH_L, x=x, y=SWITCH_N_Y, nf=1, gate="top")
        pmos = p.mosfet(cell, "pfet_01v8", 1.0, SWITCH_L, x=x, y=SWITCH_P_Y, nf=1, gate="bottom", well=False)
        ordered = nets if side < 0 else tuple(reversed(nets))
        for i in (0, 1):
            top, bottom = nmos.columns[i], pmos.columns[i]
            strip = p.box(cell, "met1", top.left, bottom.bottom, top.right, top.top)
            columns.setdefault(net(ordered[i], side), []).append(strip)
        gate, gate_bar = ("cmr", "cmrb") if sense == "refresh" else ("cmc", "cmcb")
        stub(cell, nmos.gates[0], N_GATE_BUS[gate])
        stub(cell, pmos.gates[0], P_GATE_BUS[gate_bar])

    # gate buses, each with its own riser to the bottom edge
    # Via2 pads on the p-gate buses lie along x, because a pad along y would come
    # within met2 spacing of the other p-gate bus.
    ports = {}
    for buses, direction in ((N_GATE_BUS, "v"), (P_GATE_BUS, "h")):
        for name, y in buses.items():
            x = GATE_RISER[name]
            hline(cell, "met2", y, -GATE_BUS_END, GATE_BUS_END)
            via(cell, x, y, "met2", "met3", direction)
            ports[name] = riser(cell, x, BOTTOM_EDGE, y)

    # neighbouring columns on one net
    for name in ("rbp", "rbn", "vctrl"):
        first, second = sorted(columns[name], key=lambda s: s.left)[:2]
        p.box(cell, "met1", first.left, 0.35, second.right, 0.65)

    # references down to the bottom edge
    for side in SIDES:
        name = net("ref", side)
        strip = columns[name][0]
        via(cell, strip.center().x, REF_STACK, "met1", "met3")
        ports[name] = riser(cell, strip.center().x, BOTTOM_EDGE, REF_STACK)

    # vbn to the bias riser
    p.strap(cell, columns["vbn"], VBN_TRACK)
    hline(cell, "met2", VBN_TRACK, min(s.center().x for s in columns["vbn"]), VBN_X + 0.2)
    via(cell, VBN_X, VBN_TRACK, "met2", "met3")
    return columns, ports


def draw_capacitors(cell, columns):
    """Per side from the axis out: Cr2, Cr1 (rb over ra), Cc2, Cc1 (vctrl over out)."""
    for side in SIDES:
        units = []
        for i in range(4):
            left = CAP_INNER + i * CAP_PITCH
            units.append(p.mim(cell, UNIT, UNIT, x=left if side > 0 else -left - UNIT, y=CAP_Y))
        refresh, coupling = units[:2], units[2:]

        # Cr bottom plates to the switch columns on ra
        ra = net("ra", side)
        xs = [s.center().x for s in columns[ra]]
        for unit in refresh:
            x = unit.capm.center().x + side * TAB_OFFSET
            p.box(cell, "met3", x - TAB_WIDTH / 2, unit.bottom.top - 0.05, x + TAB_WIDTH / 2, PLATE_TRACK + 0.4)
            via(cell, x, PLATE_TRACK, "met2", "met3")
            xs.append(x)
        p.strap(cell, columns[ra], PLATE_TRACK)
        hline(cell, "met2", PLATE_TRACK, min(xs), max(xs))

        # Cr top plates to the switch columns on rb
        strip = max(columns[net("rb", side)], key=lambda s: abs(s.center().x))
        via(cell, strip.center().x, TOP_LINE, "met1", "met4")
        hline(cell, "met4", TOP_LINE, strip.center().x, refresh[-1].capm.center().x, 0.4)
        for unit in refresh:
            vline(cell, "met4", unit.capm.center().x, TOP_LINE, unit.capm.top - 0.2, 0.6)

        # Cc top plates down from the vctrl line
        for unit in coupling:
            vline(cell, "met4", unit.capm.center().x, CONTROL_LINE, unit.capm.top - 0.2, 0.6)

        # Cc bottom plates joined to the output riser, output to its switch
        low, high = coupling[1].capm.bottom, coupling[1].capm.bottom + 1.0
        xs = (side * OUT_X, coupling[0].bottom.center().x, coupling[1].bottom.center().x)
        p.box(cell, "met3", min(xs), low, max(xs), high)
        out = columns[net("out", side)]
        p.strap(cell, out, OUT_TRACK)
        hline(cell, "met2", OUT_TRACK, side * OUT_X, out[0].center().x)
        via(cell, side * OUT_X, OUT_TRACK, "met2", "met3")

    # vctrl line: Cc top plates, the switch columns and the risers from XM10
    strip = min(columns["vctrl"], key=lambda s: s.left)
    via(cell, strip.center().x, CONTROL_LINE, "met1", "met4")
    hline(cell, "met4", CONTROL_LINE, -CONTROL_X, CONTROL_X, 0.4)
    for side in SIDES:
        via(cell, side * CONTROL_X, CONTROL_LINE, "met3", "met4")


# ---- vertical runs -----------------------------------------------------------

def draw_risers(cell, pmos, mirror, pair):
    ports = {}
    for side in SIDES:
        # outputs from XM5 past XM7 to the Cc bottom plates
        ports[net("out", side)] = riser(cell, side * OUT_X, CAP_Y, MIDDLE_Y + 1.0)

        # XM10 gates down to the vctrl line
        pad = mirror["control"][side]
        via(cell, side * CONTROL_X, pad.center().y, "met1", "met3", "h")
        riser(cell, side * CONTROL_X, CONTROL_LINE, pad.center().y)

        # XM7 sources down to XM9 and XM10
        strap = mirror["straps"]["xp" if side < 0 else "xn"]
        via(cell, side * BOTTOM_X, strap.center().y, "met2", "met3")
        riser(cell, side * BOTTOM_X, strap.center().y, UPPER_Y + 0.5)

        # fold nodes from the pair up to XM3
        top = pmos["fold", side].center().y
        bottom = pair["fold"][side].center().y
        via(cell, side * FOLD_X, top, "met2", "met3")
        via(cell, side * FOLD_X, bottom, "met2", "met3")
        riser(cell, side * FOLD_X, bottom, top)

    # tail from the pair down to XM0
    top, bottom = pair["tail"].center().y, mirror["straps"]["tail"].center().y
    via(cell, 0.0, top, "met2", "met3")
    via(cell, 0.0, bottom, "met2", "met3")
    riser(cell, 0.0, bottom, top)

    # inputs and ib up to the top edge
    via(cell, -INPUT_X, INN_BUS, "met2", "met3")
    via(cell, INPUT_X, INP_BUS, "met2", "met3")
    ports["inn"] = riser(cell, -INPUT_X, INN_BUS, TOP_EDGE)
    ports["inp"] = riser(cell, INPUT_X, INP_BUS, TOP_EDGE)
    bar = pmos["ib_bar"]
    via(cell, 0.0, bar.center().y, "met1", "met3", "h")
    ports["ib"] = riser(cell, 0.0, bar.center().y, TOP_EDGE)

    # bias between the pMOS and nMOS rows
    riser(cell, VBP_X, UPPER_Y + 1.4, pmos["vbp_run"])
    riser(cell, VBPC_X, UPPER_Y + 2.4, VBPC_BUS)
    riser(cell, VBNC_X, VBNC_BUS, pmos["vbnc_run"])
    via(cell, VBN_X, mirror["vbn"].center().y, "met1", "met3", "h")
    riser(cell, VBN_X, VBN_TRACK, pmos["vbn_run"])
    return ports


# ---- ports -------------------------------------------------------------------

def draw_ports(cell, rings, ports):
    for name in ("inp", "inn", "ib"):
        shape = ports[name]
        p.label(cell, "met3", p.box(cell, "met3", shape.left, TOP_EDGE - 0.6, shape.right, TOP_EDGE), name)
    for name in ("outp", "outn"):
        shape = ports[name]
        p.label(cell, "met3", p.box(cell, "met3", shape.left, 4.0, shape.right, 5.0), name)
    for name in ("cmr", "cmrb", "cmc", "cmcb", "refp", "refn"):
        shape = ports[name]
        p.label(cell, "met3", p.box(cell, "met3", shape.left, BOTTOM_EDGE, shape.right, BOTTOM_EDGE + 0.6), name)
    top = rings["pmos"].sides[2]
    p.label(cell, "met1", p.box(cell, "met1", -3.0, top.bottom, -2.0, top.top), "vdd")
    left = rings["nmos"].sides[3]
    p.label(cell, "met1", p.box(cell, "met1", left.left, 12.0, left.right, 13.0), "vss")


def draw(layout):
    cell = layout.create_cell(NAME)
    rings = draw_rings(cell)
    pmos = draw_pmos(cell, rings)
    mirror = draw_mirror_row(cell, rings)
    pair = draw_pair(cell)
    draw_upper_row(cell)
    columns, ports = draw_switches(cell)
    draw_capacitors(cell, columns)
    ports.update(draw_risers(cell, pmos, mirror, pair))
    draw_ports(cell, rings, ports)
    p.close_gaps(cell)
    return cell
