# ------------------------------------------------------------------------------
# prims.py  Drawing primitives for sky130A layouts in klayout.db
# ------------------------------------------------------------------------------

import math
import os

import klayout.db as db

# ---- layers ------------------------------------------------------------------

LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "licon":    (66, 44),
    "npc":      (95, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "lvtn":     (125, 44),
    "hvtp":     (78, 44),
    "li1":      (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "via4":     (71, 44),
    "met5":     (72, 20),
    "capm":     (89, 44),
    "boundary": (235, 4),
}

# Text on the label purpose names a net; the pin purpose makes it a port in Magic.
LABEL_PURPOSE = 5
PIN_PURPOSE = 16

METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]

# ---- rules (um) --------------------------------------------------------------

GRID = 0.005

WIDTH = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60}
SPACE = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60}
AREA = {"li1": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24, "met5": 4.0}

# cut between two metals: size, space, (lower all-round, lower one-direction),
# (upper all-round, upper one-direction)
CUTS = {
    ("li1", "met1"):  ("mcon", 0.17, 0.19, (0.0, 0.0),     (0.03, 0.06)),
    ("met1", "met2"): ("via",  0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    ("met2", "met3"): ("via2", 0.20, 0.20, (0.04, 0.085),  (0.065, 0.065)),
    ("met3", "met4"): ("via3", 0.20, 0.20, (0.06, 0.09),   (0.065, 0.065)),
    ("met4", "met5"): ("via4", 0.80, 0.80, (0.19, 0.19),   (0.31, 0.31)),
}

LICON = 0.17
LICON_SPACE = 0.17
GATE_TO_LICON = 0.055
DIFF_END = 0.29
DIFF_INNER = 0.28
DIFF_LICON_END = 0.06
POLY_ENDCAP = 0.13
IMPLANT_OVER_DIFF = 0.125
NWELL_OVER_PDIFF = 0.18
NWELL_OVER_NTAP = 0.18
LVTN_OVER_GATE = 0.18
GATE_PAD = 0.33
GATE_LICON_OFFSET = 0.25
NPC_OVER_LICON = 0.10
TAP_WIDTH = 0.29
TAP_LICON_END = 0.12

MIM_METAL3_OVER_CAPM = 0.14
MIM_CAPM_OVER_VIA3 = 0.14
MIM_PLATE_SPACE = 1.20
MIM_CAPM_TO_METAL3 = 1.34

MODELS = {
    "nfet_01v8":     {"type": "n", "lvt": False},
    "nfet_01v8_lvt": {"type": "n", "lvt": True},
    "pfet_01v8":     {"type": "p", "lvt": False},
}

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
KIT_ROW_HEIGHT = 2.72


# ---- geometry ----------------------------------------------------------------

def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 4)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def layer_index(layout, name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def box(cell, name, x0, y0, x1, y1):
    """Draw a rectangle on a named layer; returns it as a DBox."""
    shape = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    if shape.width() > 0 and shape.height() > 0:
        cell.shapes(layer_index(cell.layout(), name)).insert(shape)
    return shape


def grown(shape, dx, dy=None):
    dy = dx if dy is None else dy
    return db.DBox(shape.left - dx, shape.bottom - dy, shape.right + dx, shape.top + dy)


def fill(cell, name, shape):
    return box(cell, name, shape.left, shape.bottom, shape.right, shape.top)


def wire(cell, name, x0, y0, x1, y1, width=None):
    """Straight wire between two centre points, ends extended by half the width."""
    half = (width or WIDTH[name]) / 2
    if abs(y1 - y0) < 1e-9:
        return box(cell, name, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    if abs(x1 - x0) < 1e-9:
        return box(cell, name, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    raise ValueError(f"wire on {name} from ({x0}, {y0}) to ({x1}, {y1}) is not straight")


def route(cell, name, points, width=None):
    """Manhattan wire through a list of (x, y) points; returns its segments."""
    return [wire(cell, name, *points[i], *points[i + 1], width) for i in range(len(points) - 1)]


def label(cell, name, shape, text):
    """Port label: pin shape and text on a metal, over the metal drawn at shape."""
    layout = cell.layout()
    number = LAYERS[name][0]
    cell.shapes(layout.layer(number, PIN_PURPOSE)).insert(shape)
    centre = shape.center()
    for purpose in (PIN_PURPOSE, LABEL_PURPOSE):
        cell.shapes(layout.layer(number, purpose)).insert(db.DText(text, db.DTrans(centre.x, centre.y)))
    return shape


def boundary(cell, shape):
    return fill(cell, "boundary", shape)


# ---- contacts and vias -------------------------------------------------------

def cut_array(cell, cut, size, space, x0, y0, x1, y1):
    """Fill a region with as many cuts as fit, centred; returns their bounding box."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = snap_down((x0 + x1 - (columns * pitch - space)) / 2)
    bottom = snap_down((y0 + y1 - (rows * pitch - space)) / 2)
    for i in range(columns):
        for j in range(rows):
            box(cell, cut, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
    return db.DBox(left, bottom, left + columns * pitch - space, bottom + rows * pitch - space)


def _pad(cell, name, cuts, around, along, direction):
    """Metal over an array of cuts, grown along its direction to the minimum area."""
    if direction == "h":
        shape = db.DBox(cuts.left - along, cuts.bottom - around, cuts.right + along, cuts.top + around)
    else:
        shape = db.DBox(cuts.left - around, cuts.bottom - along, cuts.right + around, cuts.top + along)
    minimum = WIDTH[name]
    shape = db.DBox(shape.center().x - max(shape.width(), minimum) / 2, shape.center().y - max(shape.height(), minimum) / 2,
                    shape.center().x + max(shape.width(), minimum) / 2, shape.center().y + max(shape.height(), minimum) / 2)
    area = shape.width() * shape.height()
    if area < AREA[name]:
        if direction == "h":
            extra = (AREA[name] / shape.height() - shape.width()) / 2 + GRID
            shape = db.DBox(shape.left - extra, shape.bottom, shape.right + extra, shape.top)
        else:
            extra = (AREA[name] / shape.width() - shape.height()) / 2 + GRID
            shape = db.DBox(shape.left, shape.bottom - extra, shape.right, shape.top + extra)
    return shape


def via_stack(cell, x, y, bottom, top, columns=1, rows=1, direction="h"):
    """Cuts and pads from metal 'bottom' up to metal 'top', centred at (x, y)."""
    # columns x rows cuts on each level, one-direction enclosures along 'direction' (h or v)
    first, last = METALS.index(bottom), METALS.index(top)
    pads = {}
    for level in range(first, last):
        lower, upper = METALS[level], METALS[level + 1]
        cut, size, space, (low_all, low_one), (up_all, up_one) = CUTS[(lower, upper)]
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        x0, y0 = snap_down(x - width / 2), snap_down(y - height / 2)
        cuts = cut_array(cell, cut, size, space, x0, y0, x0 + width, y0 + height)
        for name, around, along in ((lower, low_all, low_one), (upper, up_all, up_one)):
            shape = _pad(cell, name, cuts, around, along, direction)
            pads[name] = shape if name not in pads else pads[name] + shape
    for name, shape in pads.items():
        pads[name] = fill(cell, name, shape)
    return pads


def via_run(cell, lower, upper, shape):
    """Cuts from 'lower' to the next metal up, filling the region 'shape'."""
    cut, size, space, (low_all, low_one), (up_all, up_one) = CUTS[(lower, upper)]
    margin = max(low_all, up_all)
    long = max(low_one, up_one)
    if shape.width() >= shape.height():
        return cut_array(cell, cut, size, space, shape.left + long, shape.bottom + margin, shape.right - long, shape.top - margin)
    return cut_array(cell, cut, size, space, shape.left + margin, shape.bottom + long, shape.right - margin, shape.top - long)


# ---- MOSFET ------------------------------------------------------------------

class Mos:
    """A drawn MOSFET: diffusion, fingers, contacted columns and gates."""
    # columns[i]: the met1 (or li1) strip over diffusion column i, even ones the source side
    # gates: the gate contact pads, one a bar or head; gate_li their li1, gate_side their sides

    def __init__(self, model, w, l, nf):
        self.model, self.w, self.l, self.nf = model, w, l, nf
        self.diff = None
        self.fingers = []
        self.li_columns = []
        self.columns = []
        self.gates = []
        self.gate_li = []
        self.gate_side = []
        self.extent = None

    @property
    def source(self):
        return self.columns[0::2]

    @property
    def drain(self):
        return self.columns[1::2]

    def column_x(self, index):
        return self.columns[index].center().x

    def strap(self, cell, indices, y, layer="met2", width=None):
        """The met1 columns 'indices' joined by vias to a horizontal met2 strap at y."""
        shape, strips = strap(cell, [self.columns[i] for i in indices], y, layer, width)
        for i, strip in zip(indices, strips):
            self.columns[i] = strip
        return shape


def strap(cell, strips, y, layer="met2", width=None):
    """Vertical met1 strips joined by via1 to one horizontal met2 wire at y."""
    cut, size, space, (low_all, low_one), (up_all, up_one) = CUTS[("met1", "met2")]
    height = width or (size + 2 * up_all)
    reached = []
    for strip in strips:
        x = strip.center().x
        reach = db.DBox(strip.left, min(strip.bottom, y - size / 2 - low_one), strip.right, max(strip.top, y + size / 2 + low_one))
        if reach != strip:
            reach = fill(cell, "met1", reach)
        via_stack(cell, x, y, "met1", "met2", direction="v")
        reached.append(reach)
    xs = [strip.center().x for strip in strips]
    half = size / 2 + up_one
    return box(cell, layer, min(xs) - half, y - height / 2, max(xs) + half, y + height / 2), reached


def mosfet(cell, model, w, l, x=0.0, y=0.0, nf=1, gate="top", gate_metal=True, implant=True, well=True,
           sd_metal=True):
    """MOSFET of nf fingers of width w, diffusion's lower left corner at (x, y)."""
    # Contact heads on one side need a finger pitch of 0.58 um, so L >= 0.3 um, or alternate
    # sides. Turn implant and well off where the caller draws one region over several devices.
    kind = MODELS[model]
    mos = Mos(model, w, l, nf)
    pitch = l + DIFF_INNER
    length = 2 * DIFF_END + nf * l + (nf - 1) * DIFF_INNER
    mos.diff = box(cell, "diff", x, y, x + length, y + w)

    # gate sides
    if isinstance(gate, str):
        sides = {"top": ["top"], "bottom": ["bottom"], "both": ["top", "bottom"]}[gate]
        per_finger = None
    else:
        per_finger = list(gate)
        sides = sorted(set(per_finger))
    pad_low = y - GATE_LICON_OFFSET - LICON - (GATE_PAD - LICON) / 2
    pad_high = y + w + GATE_LICON_OFFSET - (GATE_PAD - LICON) / 2

    # poly fingers
    for i in range(nf):
        left = x + DIFF_END + i * pitch
        side = per_finger[i] if per_finger else None
        reaches_top = (side == "top") if per_finger else ("top" in sides)
        reaches_bottom = (side == "bottom") if per_finger else ("bottom" in sides)
        top = pad_high + GATE_PAD if reaches_top else y + w + POLY_ENDCAP
        bottom = pad_low if reaches_bottom else y - POLY_ENDCAP
        mos.fingers.append(box(cell, "poly", left, bottom, left + l, top))

    # gate contacts
    def gate_contact(x0, x1, side):
        low = pad_high if side == "top" else pad_low
        poly = box(cell, "poly", x0, low, x1, low + GATE_PAD)
        licon_y = low + (GATE_PAD - LICON) / 2
        cuts = cut_array(cell, "licon", LICON, LICON_SPACE, poly.left + 0.08, licon_y, poly.right - 0.08, licon_y + LICON)
        npc[side] = grown(cuts, NPC_OVER_LICON) + npc.get(side, grown(cuts, NPC_OVER_LICON))
        li = box(cell, "li1", cuts.left - 0.08, cuts.bottom, cuts.right + 0.08, cuts.top)
        if li.width() * li.height() < AREA["li1"]:
            extra = (AREA["li1"] / li.height() - li.width()) / 2 + GRID
            li = box(cell, "li1", li.left - extra, li.bottom, li.right + extra, li.top)
        mos.gate_li.append(li)
        mos.gate_side.append(side)
        if gate_metal:
            mcons = via_run(cell, "li1", "met1", li)
            metal = _pad(cell, "met1", mcons, 0.03, 0.06, "h")
            metal = db.DBox(min(metal.left, li.left), metal.bottom, max(metal.right, li.right), metal.top)
            mos.gates.append(fill(cell, "met1", metal))
        else:
            mos.gates.append(li)

    npc = {}
    if per_finger:
        for i, side in enumerate(per_finger):
            finger = mos.fingers[i]
            half = max(GATE_PAD, l) / 2
            gate_contact(finger.center().x - half, finger.center().x + half, side)
    else:
        first, last = mos.fingers[0], mos.fingers[-1]
        wide = max(GATE_PAD, last.right - first.left)
        centre = (first.left + last.right) / 2
        for side in sides:
            gate_contact(centre - wide / 2, centre + wide / 2, side)

    # one npc region per side, since heads closer than 0.27 um would leave slivers
    for shape in npc.values():
        fill(cell, "npc", shape)

    # source/drain columns
    count = max(1, int((w - 2 * DIFF_LICON_END + LICON_SPACE) / (LICON + LICON_SPACE) + 1e-6))
    span = count * (LICON + LICON_SPACE) - LICON_SPACE
    licon_bottom = snap_down(y + (w - span) / 2)
    for i in range(nf + 1):
        centre = x + DIFF_END - GATE_TO_LICON - LICON / 2 + i * pitch
        for j in range(count):
            bottom = licon_bottom + j * (LICON + LICON_SPACE)
            box(cell, "licon", centre - LICON / 2, bottom, centre + LICON / 2, bottom + LICON)
        li = box(cell, "li1", centre - LICON / 2, licon_bottom - 0.08, centre + LICON / 2, licon_bottom + span + 0.08)
        mos.li_columns.append(li)
        if sd_metal:
            mcons = via_run(cell, "li1", "met1", li)
            metal = db.DBox(centre - 0.13, mcons.bottom - 0.06, centre + 0.13, mcons.top + 0.06)
            if metal.width() * metal.height() < AREA["met1"]:
                extra = (AREA["met1"] / metal.width() - metal.height()) / 2 + GRID
                metal = grown(metal, 0, extra)
            mos.columns.append(fill(cell, "met1", metal))
        else:
            mos.columns.append(li)

    # implants and well
    if implant:
        fill(cell, "nsdm" if kind["type"] == "n" else "psdm", grown(mos.diff, IMPLANT_OVER_DIFF))
        if kind["lvt"]:
            fill(cell, "lvtn", grown(mos.diff, LVTN_OVER_GATE))
    if kind["type"] == "p" and well:
        fill(cell, "nwell", grown(mos.diff, NWELL_OVER_PDIFF))

    shapes = [mos.diff, *mos.fingers, *mos.gates, *mos.columns]
    mos.extent = db.DBox(min(s.left for s in shapes), min(s.bottom for s in shapes),
                         max(s.right for s in shapes), max(s.top for s in shapes))
    return mos


def close_gaps(cell, names=("nsdm", "psdm", "npc", "lvtn")):
    """Merge shapes of each layer in 'names' closer than its minimum spacing."""
    spacing = {"nsdm": 0.38, "psdm": 0.38, "npc": 0.27, "lvtn": 0.38, "hvtp": 0.38}
    layout = cell.layout()
    for name in names:
        index = layer_index(layout, name)
        region = db.Region(cell.shapes(index)).merged()
        half = int(round(spacing[name] / 2 / layout.dbu)) - 1
        closed = region.sized(half).sized(-half).merged()
        cell.shapes(index).clear()
        cell.shapes(index).insert(closed)


def mos_length(l, nf):
    """Diffusion length along x of an nf-finger device of gate length l."""
    return 2 * DIFF_END + nf * l + (nf - 1) * DIFF_INNER


# ---- taps and guard rings ----------------------------------------------------

class Ring:
    """A tap ring: outer edge, free region inside, met1 sides."""

    def __init__(self, outer, inner):
        self.outer, self.inner = outer, inner
        self.sides = []
        self.li = []


def tap(cell, kind, x0, y0, x1, y1, metal=True, implant=True, well=True):
    """Straight tap strip with licons, li1 and optionally met1."""
    shape = box(cell, "tap", x0, y0, x1, y1)
    horizontal = shape.width() >= shape.height()
    if horizontal:
        cuts = cut_array(cell, "licon", LICON, LICON_SPACE, shape.left + TAP_LICON_END, shape.center().y - LICON / 2,
                         shape.right - TAP_LICON_END, shape.center().y + LICON / 2)
        li = box(cell, "li1", cuts.left - 0.08, cuts.bottom, cuts.right + 0.08, cuts.top)
    else:
        cuts = cut_array(cell, "licon", LICON, LICON_SPACE, shape.center().x - LICON / 2, shape.bottom + TAP_LICON_END,
                         shape.center().x + LICON / 2, shape.top - TAP_LICON_END)
        li = box(cell, "li1", cuts.left, cuts.bottom - 0.08, cuts.right, cuts.top + 0.08)
    result = li
    if metal:
        mcons = via_run(cell, "li1", "met1", li)
        result = fill(cell, "met1", _pad(cell, "met1", mcons, 0.03, 0.06, "h" if horizontal else "v") + li)
    if implant:
        fill(cell, "psdm" if kind == "p" else "nsdm", grown(shape, IMPLANT_OVER_DIFF))
    if kind == "n" and well:
        fill(cell, "nwell", grown(shape, NWELL_OVER_NTAP))
    return result, shape


def guard_ring(cell, kind, x0, y0, x1, y1, width=TAP_WIDTH, metal=True,
               metal_sides=("bottom", "right", "top", "left")):
    """Tap ring whose outer edge is the box (x0, y0, x1, y1)."""
    # Devices stay 0.27 um inside the ring, and for an n ring nfets 0.34 um outside the nwell.
    # Sides left out of metal_sides carry li1 only, so that met1 may cross them.
    outer = db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
    inner = grown(outer, -width)
    ring = Ring(outer, inner)
    w = width

    # tap and implant
    pieces = [db.DBox(outer.left, outer.bottom, outer.right, outer.bottom + w),
              db.DBox(outer.right - w, outer.bottom, outer.right, outer.top),
              db.DBox(outer.left, outer.top - w, outer.right, outer.top),
              db.DBox(outer.left, outer.bottom, outer.left + w, outer.top)]
    implant = "psdm" if kind == "p" else "nsdm"
    for piece in pieces:
        fill(cell, "tap", piece)
    for piece in (db.DBox(outer.left - IMPLANT_OVER_DIFF, outer.bottom - IMPLANT_OVER_DIFF, outer.right + IMPLANT_OVER_DIFF, outer.bottom + w + IMPLANT_OVER_DIFF),
                  db.DBox(outer.right - w - IMPLANT_OVER_DIFF, outer.bottom - IMPLANT_OVER_DIFF, outer.right + IMPLANT_OVER_DIFF, outer.top + IMPLANT_OVER_DIFF),
                  db.DBox(outer.left - IMPLANT_OVER_DIFF, outer.top - w - IMPLANT_OVER_DIFF, outer.right + IMPLANT_OVER_DIFF, outer.top + IMPLANT_OVER_DIFF),
                  db.DBox(outer.left - IMPLANT_OVER_DIFF, outer.bottom - IMPLANT_OVER_DIFF, outer.left + w + IMPLANT_OVER_DIFF, outer.top + IMPLANT_OVER_DIFF)):
        fill(cell, implant, piece)
    if kind == "n":
        fill(cell, "nwell", grown(outer, NWELL_OVER_NTAP))

    # licons: horizontal sides run to the corners, vertical ones stop short of them
    centre_low, centre_high = outer.bottom + w / 2, outer.top - w / 2
    centre_left, centre_right = outer.left + w / 2, outer.right - w / 2
    half = LICON / 2
    end = max(TAP_LICON_END, w / 2 - half + 0.08)
    for yc in (centre_low, centre_high):
        cut_array(cell, "licon", LICON, LICON_SPACE, outer.left + end, yc - half, outer.right - end, yc + half)
    clear = w / 2 + half + LICON_SPACE
    for xc in (centre_left, centre_right):
        cut_array(cell, "licon", LICON, LICON_SPACE, xc - half, centre_low + clear, xc + half, centre_high - clear)

    # li1 and met1 rings, mcons kept 0.3 um clear of the corners
    lines = [((centre_left, centre_low), (centre_right, centre_low)), ((centre_right, centre_low), (centre_right, centre_high)),
             ((centre_left, centre_high), (centre_right, centre_high)), ((centre_left, centre_low), (centre_left, centre_high))]
    for (xa, ya), (xb, yb) in lines:
        ring.li.append(wire(cell, "li1", xa, ya, xb, yb, LICON))
    names = ("bottom", "right", "top", "left")
    for side, ((xa, ya), (xb, yb)), li in zip(names, lines, ring.li):
        if not metal or side not in metal_sides:
            ring.sides.append(li)
            continue
        if ya == yb:
            via_run(cell, "li1", "met1", db.DBox(xa + 0.3, ya - half, xb - 0.3, ya + half))
        else:
            via_run(cell, "li1", "met1", db.DBox(xa - half, ya + 0.3, xa + half, yb - 0.3))
        ring.sides.append(wire(cell, "met1", xa, ya, xb, yb, w))
    return ring


# ---- MIM capacitor -----------------------------------------------------------

class Mim:
    """A MIM unit: capm, its met3 bottom plate and met4 top plate (DBox each)."""

    def __init__(self, capm, bottom, top):
        self.capm, self.bottom, self.top = capm, bottom, top


def mim(cell, w, l, x=0.0, y=0.0, plate=(0.0, 0.0, 0.0, 0.0), top_plate=None):
    """sky130_fd_pr__cap_mim_m3_1 of w x l um, capm's lower left corner at (x, y)."""
    # Keep via2 0.1 um off capm, a different bottom plate 1.2 um away and other met3 1.34 um
    # from capm.
    capm = box(cell, "capm", x, y, x + w, y + l)
    left, bottom, right, top = plate
    m = MIM_METAL3_OVER_CAPM
    plate_box = box(cell, "met3", capm.left - m - left, capm.bottom - m - bottom, capm.right + m + right, capm.top + m + top)
    inside = grown(capm, -MIM_CAPM_OVER_VIA3)
    cut_array(cell, "via3", 0.2, 0.2, inside.left, inside.bottom, inside.right, inside.top)
    top_box = fill(cell, "met4", top_plate if top_plate is not None else capm)
    return Mim(capm, plate_box, top_box)


# ---- kit standard cells ------------------------------------------------------

_KIT = {}


def kit_cell(layout, name):
    """The kit's standard cell 'name' copied into layout (once); returns the cell."""
    full = name if name.startswith("sky130_fd_sc_hd__") else "sky130_fd_sc_hd__" + name
    if layout.has_cell(full):
        return layout.cell(full)
    if "layout" not in _KIT:
        source = db.Layout()
        source.read(KIT_GDS)
        _KIT["layout"] = source
    source = _KIT["layout"]
    target = layout.create_cell(full)
    target.copy_tree(source.cell(full))
    return target


def kit_pins(layout, name):
    """Pin shapes of a kit cell in its own coordinates, rails included."""
    cell = kit_cell(layout, name)
    pins = {}
    for metal in ("li1", "met1"):
        number = LAYERS[metal][0]
        pin_layer = layout.find_layer(number, PIN_PURPOSE)
        text_layer = layout.find_layer(number, LABEL_PURPOSE)
        if pin_layer is None or text_layer is None:
            continue
        shapes = [shape.dbox for shape in cell.shapes(pin_layer).each() if shape.is_box() or shape.is_polygon()]
        for text in cell.shapes(text_layer).each(db.Shapes.STexts):
            point = db.DPoint(text.dtext.x, text.dtext.y)
            for shape in shapes:
                if shape.contains(point) and shape not in pins.setdefault(text.dtext.string, []):
                    pins[text.dtext.string].append(shape)
    return pins


class Placed:
    """A placed kit cell: instance, its outline (DBox) and pins in parent coordinates."""

    def __init__(self, instance, outline, pins):
        self.instance, self.outline, self.pins = instance, outline, pins

    def pin(self, name):
        return self.pins[name][0]


def place_kit_cell(cell, name, x=0.0, y=0.0, flip=False, mirror=False):
    """Kit standard cell with its outline's lower left corner at (x, y)."""
    # hd cells carry no taps: place tapvpwrvgnd_1 within 15 um of every diffusion
    layout = cell.layout()
    child = kit_cell(layout, name)
    width = kit_width(layout, name)
    code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M0,
            (False, True): db.DTrans.M90, (True, True): db.DTrans.R180}[(flip, mirror)]
    shift = db.DVector(snap(x + (width if mirror else 0)), snap(y + (KIT_ROW_HEIGHT if flip else 0)))
    transform = db.DTrans(code, shift)
    instance = cell.insert(db.DCellInstArray(child.cell_index(), transform))
    outline = db.DBox(snap(x), snap(y), snap(x + width), snap(y + KIT_ROW_HEIGHT))
    pins = {pin: [transform * shape for shape in shapes] for pin, shapes in kit_pins(layout, name).items()}
    return Placed(instance, outline, pins)


def kit_width(layout, name):
    """Width of a kit cell's placement outline (its areaid.sc box)."""
    child = kit_cell(layout, name)
    for number, datatype in ((81, 4), (236, 0)):
        index = layout.find_layer(number, datatype)
        if index is not None and not child.dbbox_per_layer(index).empty():
            return snap(child.dbbox_per_layer(index).width())
    return snap(child.dbbox().width())
