#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stage.py  First pipeline stage: OTA, MDAC, comparators, encoder
# ------------------------------------------------------------------------------


import klayout.db as db

import cmp
import mdac
import ota
import prims

NAME = "stage"
PORTS = ("inp inn outp outn refp refn vcmi ib ps psb pse pseb pa pab pae paeb lat c1 c0 "
         "vdd vss").split()

# The OTA is mirrored about x above the MDAC, so that its inputs face the summing-node drops.
# Shared nets run on met3 spines beside the MDAC and reach the blocks on met2.

# ---- placement (um) ----------------------------------------------------------
OTA_SHIFT     = 81.9    # the OTA's own y maps to OTA_SHIFT - y
CMP_X         = 25.0    # XCMPH centred at -CMP_X, XCMPL at CMP_X
CMP_TOP       = -44.0   # top edge of both comparators and bottom of the encoder row

# ---- OTA and summing nodes (um) ----------------------------------------------
SUM_Y         = 36.8    # met4 jog from the MDAC drops to the OTA inputs
SUM_WIDTH     = 0.5
IB_Y          = 34.0
IB_END        = 20.0
# the outputs leave their risers between the OTA's own via pads
OUT_TAP_Y     = 66.0
OUT_X         = 45.0
OUT_WIDTH     = 0.4
OTA_TOP_Y     = {"cmr": 89.3, "cmrb": 89.8, "refp": 90.3, "cmc": 89.3, "cmcb": 89.8, "refn": 90.3}
OTA_NETS      = {"cmr": "ps", "cmrb": "psb", "cmc": "pae", "cmcb": "paeb", "refp": "refp", "refn": "refn"}
OTA_PORT_RUN  = 3.0
OTA_VDD_Y     = 50.0
OTA_VSS_Y     = 75.0

# ---- MDAC (um) ---------------------------------------------------------------
MDAC_RAIL_NETS = ("vdd", "ps", "psb", "pa", "pab")
MDAC_VSS_Y    = 0.0
STUB_CLEAR    = 0.8     # between the stubs chosen for neighbouring spines
TOP_TAPS      = {"vcmi": 34.6, "pseb": 35.3, "pse": 36.0}

# ---- spines (um) -------------------------------------------------------------
# x and width of each met3 spine
SPINES = {
    "vss":  (-46.2, 0.8),
    "vdd":  (-47.4, 0.8),
    "ps":   (-48.4, 0.4),
    "psb":  (-49.2, 0.4),
    "pa":   (-50.0, 0.4),
    "pab":  (-50.8, 0.4),
    "pse":  (-51.6, 0.4),
    "pseb": (-52.4, 0.4),
    "vcmi": (-53.2, 0.4),
    "refp": (-54.0, 0.4),
    "refn": (46.2,  0.4),
}
EDGE_X        = 54.8    # inp and inn end here, outside the spines

# ---- encoder (um) ------------------------------------------------------------
# Every pin rises on met2 to a met3 track of its net. The DAC selects and refn
# climb into the MDAC's bus through gaps between its own met2 stubs.
ROW_X         = -12.65
TRACK_Y0      = -41.0
TRACK_PITCH   = 0.65
TRACK_WIDTH   = 0.34
TRACKS        = ["hi", "hib", "pa", "doneh", "lo", "lob", "donel", "dd", "hx", "sz", "szb", "refn"]
WINDOWS       = {"sp": -1.76, "spb": -0.75, "szb": -0.25, "sz": 0.25, "snb": 0.75, "sn": 1.76, "refn": 9.43}
JOIN          = 0.6     # pins this close to their window join it in the row
PA_ENTRY_X    = -44.9
CODE_END_Y    = -40.0

# instance, kit cell, mirrored, pins
ROW = [
    (None,   "tapvpwrvgnd_1", False, {}),
    ("XC1",  "and2_1", False, {"A": "hi", "B": "lo", "X": "c1"}),
    ("XX",   "xor2_1", False, {"A": "hi", "B": "lo", "X": "hx"}),
    ("XC0",  "buf_1",  False, {"A": "hx", "X": "c0"}),
    ("XSP",  "and4_2", False, {"A": "pa", "B": "dd", "C": "hi", "D": "lo", "X": "sp"}),
    ("XSPB", "inv_2",  False, {"A": "sp", "Y": "spb"}),
    (None,   "tapvpwrvgnd_1", False, {}),
    ("XSNB", "inv_2",  True,  {"A": "sn", "Y": "snb"}),
    ("XSN",  "and4_2", True,  {"A": "pa", "B": "dd", "C": "hib", "D": "lob", "X": "sn"}),
    ("XSZ",  "and3_2", False, {"A": "pa", "B": "dd", "C": "hx", "X": "sz"}),
    ("XSZB", "inv_2",  False, {"A": "sz", "Y": "szb"}),
    ("XDD",  "and2_1", False, {"A": "doneh", "B": "donel", "X": "dd"}),
    (None,   "tapvpwrvgnd_1", False, {}),
]

# contact point on each pin's li1 in the cell's own coordinates, at least
# 0.27 um inside the rails so that its met1 pad clears them
CONTACTS = {
    "and2_1": {"A": (0.69, 1.19), "B": (1.15, 1.19), "X": (2.07, 1.19)},
    "xor2_1": {"A": (1.15, 1.19), "B": (0.69, 1.53), "X": (2.99, 1.53)},
    "buf_1":  {"A": (0.23, 1.19), "X": (1.14, 1.87)},
    "and4_2": {"A": (0.235, 1.19), "B": (1.155, 0.85), "C": (1.615, 1.19), "D": (2.075, 1.19),
               "X": (2.985, 1.19)},
    "and3_2": {"A": (0.23, 0.85), "B": (0.98, 2.21), "C": (1.39, 1.0), "X": (2.53, 1.19)},
    "inv_2":  {"A": (0.23, 1.19), "Y": (0.69, 1.19)},
}

# ---- comparators (um, in the comparator's own coordinates) -------------------
CMP_Q_X       = 1.2     # q leaves its track upwards on met2
CMP_QB_TURN   = 15.9    # qb crosses the kit row on met3 and turns to met2 here
CMP_VSS_Y     = 2.0
CMP_VDD_Y     = 8.0
CMP_RAILS     = ("ps", "pa", "pse")
# The upper rails and vcmi are enclosed by the vss frame, and met3 must keep
# 1.34 um from every capm (capm.11), which only the axis allows. They rise
# there on stacked via2 and via3 (side of the axis, met4 riser x).
CMP_STACK_X   = 0.36
CMP_STACKS    = {"vcmi": (1, 1.05), "psb": (-1, -1.05), "pab": (1, 0.36), "pseb": (-1, -0.36)}
CMP_RUN_Y0    = -43.2   # met4 runs to the spines, XCMPH's below XCMPL's
CMP_RUN_PITCH = 0.7
# lat leaves the latch between the ps rail and the x1 strap, then drops on
# met3 along the axis to a line under both comparators
CMP_LAT_Y     = -0.88
CMP_LAT_VIA   = -0.53
CMP_LAT_LINE  = -6.2
# in and th leave each comparator on met2, rise on met4 clear of the capacitors and drop onto
# met3 lines under the comparators; line and riser give the via3 pads their area.
CMP_RISER_X   = {"in": 11.9, "th": 12.7}
CMP_LINES     = {"refp": -7.0, "inp": -7.7, "refn": -8.4, "inn": -9.1}
CMP_NETS      = {"h": {"inp": "inp", "thp": "refp", "inn": "inn", "thn": "refn"},
                 "l": {"inp": "inp", "thp": "refn", "inn": "inn", "thn": "refp"}}
IN_RISER_X    = 55.4


# ---- drawing helpers ---------------------------------------------------------

def hline(cell, y, x0, x1, layer="met2", width=0.28):
    return prims.box(cell, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vline(cell, x, y0, y1, layer="met2", width=0.28):
    return prims.box(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def via(cell, x, y, lower, upper, direction="h"):
    return prims.via_stack(cell, x, y, lower, upper, direction=direction)


def square(cell, name, x, y, width, height):
    return prims.box(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def place(cell, child, transform):
    return cell.insert(db.DCellInstArray(child.cell_index(), transform))


def pins(cell):
    """{name: (metal, DBox)} of a drawn cell's labelled pin shapes."""
    layout = cell.layout()
    found = {}
    for metal in prims.METALS:
        index = layout.find_layer(prims.LAYERS[metal][0], prims.PIN_PURPOSE)
        if index is None:
            continue
        shapes = [shape.dbox for shape in cell.shapes(index).each() if shape.is_box()]
        for text in cell.shapes(index).each(db.Shapes.STexts):
            point = db.DPoint(text.dtext.x, text.dtext.y)
            for shape in shapes:
                if shape.contains(point):
                    found.setdefault(text.dtext.string, (metal, shape))
    return found


class Spines:
    """Vertical met3 spines, each drawn over the span of its taps."""

    def __init__(self, table):
        self.table = table
        self.span = {}

    def x(self, net):
        return self.table[net][0]

    def reach(self, net, y):
        low, high = self.span.get(net, (y, y))
        self.span[net] = (min(low, y), max(high, y))

    def tap(self, cell, net, y, layer="met2"):
        """Via stack from 'layer' up to the spine at height y; returns its x."""
        x = self.x(net)
        via(cell, x, y, layer, "met3", "v")
        self.reach(net, y)
        return x

    def draw(self, cell, labels):
        for net, (low, high) in self.span.items():
            x, width = self.table[net]
            shape = vline(cell, x, low - 0.2, high + 0.2, "met3", width)
            if net in PORTS:
                labels.append(("met3", db.DBox(x - 0.1, shape.top - 0.4, x + 0.1, shape.top - 0.2), net))


class Tracks:
    """Horizontal met3 tracks, one a net, each drawn over the span of its vias."""

    def __init__(self, nets):
        self.y = {net: TRACK_Y0 + i * TRACK_PITCH for i, net in enumerate(nets)}
        self.span = {}
        self.drops = {}

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def drop(self, cell, net, x):
        """via2 from the track down to met2 at x."""
        # drops of one net closer than their pads allow are bridged on met2
        via(cell, x, self.y[net], "met2", "met3")
        for other in self.drops.setdefault(net, []):
            if abs(other - x) < 0.6:
                hline(cell, self.y[net], other, x)
        self.drops[net].append(x)
        self.reach(net, x)

    def draw(self, cell):
        for net, (low, high) in self.span.items():
            hline(cell, self.y[net], low - 0.37, high + 0.37, "met3", TRACK_WIDTH)


# ---- OTA ---------------------------------------------------------------------

def draw_summing_nodes(cell, ports):
    """sump to the OTA's inn and sumn to its inp, as mirror images on met4."""
    for side, pin in ((-1, "inn"), (1, "inp")):
        drop = side * mdac.drop_x(1)
        _, riser = ports[pin]
        x = riser.center().x
        vline(cell, drop, mdac.DROP_Y, SUM_Y + SUM_WIDTH / 2, "met4", SUM_WIDTH)
        hline(cell, SUM_Y, drop, x, "met4", SUM_WIDTH)
        via(cell, x, SUM_Y, "met3", "met4", "v")
        vline(cell, x, SUM_Y, riser.bottom + 0.1, "met3", riser.width())


def draw_outputs(cell, ports, switch_end, labels):
    """Outputs off their risers on met4, down both sides to the feedback stubs."""
    end, y = switch_end
    for side, net in ((-1, "outp"), (1, "outn")):
        _, riser = ports[net]
        x = side * OUT_X
        via(cell, riser.center().x, OUT_TAP_Y, "met3", "met4", "v")
        hline(cell, OUT_TAP_Y, riser.center().x, x, "met4", OUT_WIDTH)
        labels.append(("met4", vline(cell, x, OUT_TAP_Y + OUT_WIDTH / 2, y, "met4", OUT_WIDTH), net))
        via(cell, x, y, "met2", "met4")
        hline(cell, y, side * (-end - 0.3), x)


def draw_ota_far_edge(cell, ports, spines, labels):
    """CMFB clocks and references off the OTA's far edge, on met2 to the spines."""
    for pin, y in OTA_TOP_Y.items():
        _, riser = ports[pin]
        x = riser.center().x
        net = OTA_NETS[pin]
        vline(cell, x, riser.top - 0.1, y, "met3", riser.width())
        via(cell, x, y, "met2", "met3", "v")
        if net in spines.table:
            hline(cell, y, x, spines.tap(cell, net, y))
        else:
            end = x + (OTA_PORT_RUN if x > 0 else -OTA_PORT_RUN)
            labels.append(("met2", hline(cell, y, x, end), net))


def draw_ota_supplies(cell, transform, spines):
    """vdd to the met2 frame and vss to the nMOS ring's side, both on the left."""
    edge = (transform * db.DPoint(-ota.EDGE, 0)).x + 0.1
    hline(cell, OTA_VDD_Y, spines.tap(cell, "vdd", OTA_VDD_Y), edge, "met2", 0.5)
    hline(cell, OTA_VSS_Y, spines.tap(cell, "vss", OTA_VSS_Y, "met1"), edge, "met1", 0.5)


def draw_ib(cell, ports, labels):
    _, riser = ports["ib"]
    x = riser.center().x
    vline(cell, x, riser.bottom + 0.1, IB_Y - 0.15, "met3", riser.width())
    labels.append(("met3", hline(cell, IB_Y, x, IB_END, "met3", 0.3), "ib"))


# ---- MDAC --------------------------------------------------------------------

def left_stubs(mdac_cell):
    """Met2 stubs that end on the MDAC's left rails and signal lines."""
    layout = mdac_cell.layout()
    ends = {}
    left = mdac.COLUMN_X
    for shape in mdac_cell.shapes(prims.layer_index(layout, "met2")).each():
        box = shape.dbox
        if box.height() < 0.4 and box.left < left:
            ends.setdefault(round(box.left, 3), []).append(box.center().y)
    return ends


def rail_end(net):
    return round(mdac.rail_x(-1, net) - 0.16, 3)


def line_end(key):
    return round(mdac.COLUMN_X + mdac.SIGNAL_X[key] - 0.16, 3)


def draw_mdac_left(cell, mdac_cell, spines, labels):
    """Rails, refp, inp and inn of the MDAC."""
    stubs = left_stubs(mdac_cell)

    # rail nets: the highest stub of each that keeps clear of those taken
    taken = []
    for net in MDAC_RAIL_NETS:
        y = max(y for y in stubs[rail_end(net)] if all(abs(y - other) > STUB_CLEAR for other in taken))
        taken.append(y)
        hline(cell, y, rail_end(net) + 0.3, spines.tap(cell, net, y))

    # vss on met2 over the clock rails, down onto its own rail
    x = mdac.rail_x(-1, "vss")
    hline(cell, MDAC_VSS_Y, spines.tap(cell, "vss", MDAC_VSS_Y), x, "met2", 0.5)
    via(cell, x, MDAC_VSS_Y, "met1", "met2", "v")

    # refp on its switch's stub; inp and inn out past the spines
    y = max(stubs[line_end("refp")])
    hline(cell, y, line_end("refp") + 0.3, spines.tap(cell, "refp", y))
    y = max(stubs[line_end("in")])
    for side, net in ((-1, "inp"), (1, "inn")):
        labels.append(("met2", hline(cell, y, side * (-line_end("in") - 0.3), side * EDGE_X), net))
    return line_end("out"), max(stubs[line_end("out")])


def draw_mdac_top(cell, mdac_cell, spines):
    """pse, pseb and vcmi from the upper gate row up and left to their spines."""
    layout = mdac_cell.layout()
    stubs = {net: [] for net in TOP_TAPS}
    for shape in mdac_cell.shapes(prims.layer_index(layout, "met2")).each():
        box = shape.dbox
        for net in TOP_TAPS:
            if (box.width() < 0.4 and abs(box.top - mdac.TOP_LINES[net] - 0.13) < 0.05
                    and mdac.CHANNEL_X["vss"] < box.center().x < 0):
                stubs[net].append(box)
    for net, y in TOP_TAPS.items():
        stub = min(stubs[net], key=lambda box: box.left)
        x = stub.center().x
        vline(cell, x, stub.top - 0.1, y + 0.14, "met2", stub.width())
        hline(cell, y, x, spines.tap(cell, net, y))


def mdac_line(net):
    return mdac.LINES[net] if net in mdac.LINES else mdac.bus_y(net)


# ---- encoder -----------------------------------------------------------------

def pin_contact(cell, point):
    """mcon on a kit pin's li1, with met1 and met2 pads over it."""
    square(cell, "mcon", point.x, point.y, 0.17, 0.17)
    via(cell, point.x, point.y, "met1", "met2")


def draw_encoder(cell, tracks, spines, labels, bar_bottom):
    layout = cell.layout()

    # row and pin contacts
    x = ROW_X
    points = {}
    for _, kit, mirror, nets in ROW:
        transform = prims.place_kit_cell(cell, kit, x, CMP_TOP, mirror=mirror).instance.dcplx_trans
        for pin, net in nets.items():
            point = transform * db.DPoint(*CONTACTS[kit][pin])
            pin_contact(cell, point)
            points.setdefault(net, []).append(point)
        x += prims.kit_width(layout, kit)
    right = x

    # DAC selects and refn up into the MDAC's bus, from the pins beside them or from their tracks
    for net, x in WINDOWS.items():
        near = [point for point in points.get(net, []) if abs(point.x - x) < JOIN]
        for point in near:
            hline(cell, point.y, point.x, x, "met2", 0.26)
            points[net].remove(point)
        bottom = min([point.y for point in near] + [tracks.y.get(net, 0.0)])
        if net in tracks.y:
            tracks.drop(cell, net, x)
        vline(cell, x, bottom, mdac_line(net), "met2", 0.26)
        via(cell, x, mdac_line(net), "met1", "met2")
    tracks.reach("refn", spines.x("refn"))
    spines.reach("refn", tracks.y["refn"])

    # other pins up to their tracks; c1 and c0 stop short and carry their ports
    for net, found in points.items():
        for point in found:
            if net in tracks.y:
                vline(cell, point.x, point.y, tracks.y[net], "met2", 0.14)
                tracks.drop(cell, net, point.x)
            else:
                labels.append(("met2", vline(cell, point.x, point.y, CODE_END_Y, "met2", 0.14), net))

    # pa from its spine, on met2 under the spines
    y = tracks.y["pa"]
    hline(cell, y, spines.tap(cell, "pa", y), PA_ENTRY_X)
    tracks.drop(cell, "pa", PA_ENTRY_X)

    # VGND onto the comparators' top bars, VPWR to the vdd spine
    for x0, x1 in ((-CMP_X + cmp.RING_X - 0.1, ROW_X + 0.1), (right - 0.1, CMP_X - cmp.RING_X + 0.1)):
        prims.box(cell, "met1", x0, bar_bottom, x1, CMP_TOP + 0.24)
    y = CMP_TOP + prims.KIT_ROW_HEIGHT
    hline(cell, y, spines.tap(cell, "vdd", y, "met1"), ROW_X + 0.1, "met1", 0.48)


# ---- comparators -------------------------------------------------------------

def draw_outputs_up(cell, transforms, tracks):
    """q straight up on met2; qb over the kit row on met3, then on met2."""
    for key, transform in transforms.items():
        q, qb = ("hi", "hib") if key == "h" else ("lo", "lob")
        start = transform * db.DPoint(CMP_Q_X, cmp.Q_TRACK)
        vline(cell, start.x, start.y, tracks.y[q], "met2", 0.26)
        tracks.drop(cell, q, start.x)
        low = transform * db.DPoint(0.0, cmp.QB_TRACK)
        turn = transform * db.DPoint(0.0, CMP_QB_TURN)
        via(cell, low.x, low.y, "met2", "met3", "v")
        vline(cell, low.x, low.y, turn.y, "met3", 0.33)
        via(cell, turn.x, turn.y, "met2", "met3", "v")
        vline(cell, turn.x, turn.y, tracks.y[qb], "met2", 0.26)
        tracks.drop(cell, qb, turn.x)


def draw_axis_rails(cell, transforms, spines):
    """psb, pab, pseb and vcmi up the axis to met4 runs over to their spines."""
    # 0.4 x 0.6 um pads keep within 0.56 um of the axis and meet the met3 and met4 minimum areas
    y = CMP_RUN_Y0
    for key in ("h", "l"):
        transform = transforms[key]
        for net in sorted(CMP_STACKS, key=lambda name: CMP_STACKS[name][1]):
            side, riser_x = CMP_STACKS[net]
            rail_y = cmp.VCMI_RAIL if net == "vcmi" else cmp.P_RAILS[net]
            stack = transform * db.DPoint(side * CMP_STACK_X, rail_y)
            riser = transform * db.DPoint(riser_x, rail_y)
            for name in ("via2", "via3"):
                square(cell, name, stack.x, stack.y, 0.2, 0.2)
            square(cell, "met2", stack.x, stack.y, 0.37, 0.28)
            square(cell, "met3", stack.x, stack.y, 0.4, 0.6)
            square(cell, "met4", stack.x, stack.y, 0.4, 0.6)
            hline(cell, stack.y, stack.x, riser.x, "met4", 0.3)
            vline(cell, riser.x, stack.y - 0.15, y + 0.15, "met4", 0.3)

            # down onto the spine
            x = spines.x(net)
            square(cell, "via3", x, y, 0.2, 0.2)
            square(cell, "met3", x, y, 0.4, 0.6)
            square(cell, "met4", x, y, 0.6, 0.4)
            spines.reach(net, y)
            hline(cell, y, x, riser.x, "met4", 0.3)
            y += CMP_RUN_PITCH


def draw_lat(cell, transforms):
    """lat from the p side's lat line down the axis to a line under both comparators."""
    for transform in transforms.values():
        line = transform * db.DPoint(cmp.LAT_LINE, CMP_LAT_Y)
        axis = transform * db.DPoint(0.0, CMP_LAT_Y)
        turn = transform * db.DPoint(0.0, CMP_LAT_VIA)
        via(cell, line.x, line.y, "met1", "met2")
        hline(cell, line.y, line.x, axis.x + 0.14, "met2", 0.26)
        vline(cell, axis.x, axis.y - 0.13, turn.y, "met2", 0.28)
        via(cell, turn.x, turn.y, "met2", "met3", "v")
        vline(cell, turn.x, turn.y, (transform * db.DPoint(0.0, CMP_LAT_LINE)).y, "met3", 0.3)
    y = (transforms["h"] * db.DPoint(0.0, CMP_LAT_LINE)).y
    return hline(cell, y, -CMP_X - 0.15, CMP_X + 0.15, "met3", 0.3)


def draw_sides(cell, cmp_cell, transforms, spines):
    """Supplies and the lower clock rails, out to the spines and across the middle."""
    high, low = transforms["h"], transforms["l"]
    rail = pins(cmp_cell)["ps"][1].left
    runs = [(net, local_y, "met1", cmp.RING_X, 0.5) for net, local_y in (("vss", CMP_VSS_Y), ("vdd", CMP_VDD_Y))]
    runs += [(net, cmp.N_RAILS[net], "met2", -rail, cmp.RAIL_WIDTH) for net in CMP_RAILS]
    for net, local_y, layer, edge, width in runs:
        y = (high * db.DPoint(0, local_y)).y
        hline(cell, y, spines.tap(cell, net, y, layer), (high * db.DPoint(-edge, 0)).x + 0.1, layer, width)
        hline(cell, y, (high * db.DPoint(edge, 0)).x - 0.1, (low * db.DPoint(-edge, 0)).x + 0.1, layer, width)


def draw_inputs(cell, transforms, spines, in_y):
    """inp, inn, refp and refn to both comparators' side exits."""
    ends = {net: [] for net in CMP_LINES}
    line_y = {net: (transforms["h"] * db.DPoint(0.0, y)).y for net, y in CMP_LINES.items()}

    # comparator exits up to met4 and down onto the lines
    for key, transform in transforms.items():
        for side, name in cmp.SIDES:
            for port, local_y in (("in", cmp.IN_EXIT), ("th", cmp.TH_EXIT)):
                net = CMP_NETS[key][port + name]
                edge = transform * db.DPoint(side * (cmp.RING_X - 0.1), local_y)
                riser = transform * db.DPoint(side * CMP_RISER_X[port], local_y)
                hline(cell, riser.y, edge.x, riser.x, "met2", 0.26)
                via(cell, riser.x, riser.y, "met2", "met4", "v")
                vline(cell, riser.x, riser.y, line_y[net], "met4", 0.3)
                square(cell, "via3", riser.x, line_y[net], 0.2, 0.2)
                square(cell, "met3", riser.x, line_y[net], 0.38, 0.32)
                square(cell, "met4", riser.x, line_y[net], 0.33, 0.39)
                ends[net].append(riser.x)

    # inp and inn from the MDAC's stubs, refp and refn down their spines
    for side, net in ((-1, "inp"), (1, "inn")):
        x = side * IN_RISER_X
        hline(cell, in_y, side * EDGE_X, x)
        via(cell, x, in_y, "met2", "met3", "v")
        vline(cell, x, in_y, line_y[net], "met3", 0.3)
        ends[net].append(x)
    for net in ("refp", "refn"):
        spines.reach(net, line_y[net])
        ends[net].append(spines.x(net))

    for net, xs in ends.items():
        hline(cell, line_y[net], min(xs) - 0.2, max(xs) + 0.2, "met3", 0.3)


def draw_done(cell, transforms, tracks):
    """done up from each comparator's top edge to its track."""
    for key, transform in transforms.items():
        net = "doneh" if key == "h" else "donel"
        top = transform * db.DPoint(cmp.DONE_X, cmp.TOP_BAR + 0.24)
        vline(cell, top.x, top.y - 0.1, tracks.y[net], "met2", 0.26)
        tracks.drop(cell, net, top.x)


# ---- cell --------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell(NAME)
    ota_cell = ota.draw(layout)
    mdac_cell = mdac.draw(layout)
    cmp_cell = cmp.draw(layout)

    # blocks
    place(cell, mdac_cell, db.DTrans())
    ota_transform = db.DTrans(db.DTrans.M0, db.DVector(0, OTA_SHIFT))
    place(cell, ota_cell, ota_transform)
    cmp_y = CMP_TOP - cmp_cell.dbbox().top
    cmp_transforms = {"h": db.DTrans(db.DVector(-CMP_X, cmp_y)), "l": db.DTrans(db.DVector(CMP_X, cmp_y))}
    for transform in cmp_transforms.values():
        place(cell, cmp_cell, transform)

    spines = Spines(SPINES)
    tracks = Tracks(TRACKS)
    labels = []

    # OTA and MDAC
    ports = {name: (metal, ota_transform * shape) for name, (metal, shape) in pins(ota_cell).items()}
    draw_summing_nodes(cell, ports)
    draw_ota_far_edge(cell, ports, spines, labels)
    draw_ota_supplies(cell, ota_transform, spines)
    draw_ib(cell, ports, labels)
    switch_end = draw_mdac_left(cell, mdac_cell, spines, labels)
    draw_outputs(cell, ports, switch_end, labels)
    draw_mdac_top(cell, mdac_cell, spines)

    # encoder and comparators
    bar_bottom = (cmp_transforms["h"] * db.DPoint(0, cmp.TOP_BAR - 0.24)).y
    draw_encoder(cell, tracks, spines, labels, bar_bottom)
    draw_outputs_up(cell, cmp_transforms, tracks)
    draw_axis_rails(cell, cmp_transforms, spines)
    labels.append(("met3", draw_lat(cell, cmp_transforms), "lat"))
    draw_sides(cell, cmp_cell, cmp_transforms, spines)
    draw_done(cell, cmp_transforms, tracks)
    draw_inputs(cell, cmp_transforms, spines, max(left_stubs(mdac_cell)[line_end("in")]))

    # wires drawn over their spans, then the ports
    tracks.draw(cell)
    spines.draw(cell, labels)
    for metal, shape, net in labels:
        centre = shape.center()
        prims.label(cell, metal, db.DBox(centre.x - 0.1, centre.y - 0.1, centre.x + 0.1, centre.y + 0.1), net)
    return cell
