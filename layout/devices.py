# ----------------------------------------------------------------------------
# devices.py  SKY130 device drawings for the Torvel core
# ----------------------------------------------------------------------------

import math

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "licon":    (66, 44),
    "polyres":  (66, 13),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "met1res":  (68, 13),
    "via1":     (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "capm":     (89, 44),
    "hvi":      (75, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "npc":      (95, 20),
    "rpm":      (86, 20),
    "hvntm":    (125, 20),
    "boundary": (235, 4),
}

LABELS = {
    "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5),
}
PINS = {
    "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16),
}

GRID = 0.005

# ----------------------------------------------------------------------------
# Rule values (um)
# ----------------------------------------------------------------------------

CONTACT    = 0.17      # licon and mcon
CUT_PITCH  = 0.36
SD_WIDTH   = 0.29      # diffusion between gates, one contact column
DIFF_ENC   = 0.06      # diffusion around licon
LI_ENC     = 0.08
M1_WIDTH   = 0.26      # stripes and stubs, 0.055 around a via1
VIA1       = 0.15
VIA2       = 0.20
VIA3       = 0.20
IMPLANT    = 0.125     # nsdm or psdm around diffusion
HVNTM_ENC  = 0.185
TAP_SPACE  = 0.40      # tap to diffusion, poly and pad
TAP_WIDTH  = 0.29
WELL_ENC   = 0.33      # hv n-well around its tap
HVI_ENC    = 0.33
BAR_GAP    = 0.30      # diffusion to the gate bar
BAR_HEIGHT = 0.40
PAD_GAP    = 0.27      # diffusion to the gate pad's poly


def snap(value):
    """Nearest point of the 5 nm grid, in um, computed in whole nanometres."""
    return nm(value) / 1000


def nm(value):
    whole = int(round(value * 1000))
    return 5 * int(math.floor(whole / 5 + 0.5))


class Canvas:
    """A cell and the shapes drawn into it, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.dbu = layout.dbu

    def index(self, layer):
        number, datatype = LAYERS[layer]
        return self.layout.layer(number, datatype)

    def box(self, x0, y0, x1, y1):
        xa, xb = sorted((nm(x0), nm(x1)))
        ya, yb = sorted((nm(y0), nm(y1)))
        return db.Box(xa, ya, xb, yb)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index(layer)).insert(self.box(x0, y0, x1, y1))

    def label(self, metal, x, y, text, half=0.07):
        scale = 1 / self.dbu
        number, datatype = LABELS[metal]
        trans = db.Trans(round(snap(x) * scale), round(snap(y) * scale))
        self.cell.shapes(self.layout.layer(number, datatype)).insert(db.Text(text, trans))
        number, datatype = PINS[metal]
        self.cell.shapes(self.layout.layer(number, datatype)).insert(
            self.box(x - half, y - half, x + half, y + half))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index(layer)))

    def bbox(self):
        box = self.cell.bbox()
        return (box.left * self.dbu, box.bottom * self.dbu, box.right * self.dbu, box.top * self.dbu)


def cut_positions(start, stop, size, pitch, enclosure):
    """Centres of as many cuts as fit between start and stop, centred.

    Worked in whole nanometres, so that every cut of an array lands on the
    same grid phase.
    """
    room = nm(stop) - nm(start) - 2 * nm(enclosure)
    count = max(1, (room - nm(size)) // nm(pitch) + 1)
    middle = 5 * ((nm(start) + nm(stop)) // 10)
    first = middle - (count - 1) * nm(pitch) // 2
    first = 5 * (first // 5)
    return [(first + k * nm(pitch)) / 1000 for k in range(count)]


# ----------------------------------------------------------------------------
# Cuts and via stacks
# ----------------------------------------------------------------------------

def cut_array(canvas, layer, x0, y0, x1, y1, size, pitch, enclosure):
    """Fill a box with square cuts, keeping the given margin inside it."""
    for x in cut_positions(x0, x1, size, pitch, enclosure):
        for y in cut_positions(y0, y1, size, pitch, enclosure):
            canvas.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


STACK = [
    # cut, size, pitch, lower metal, enclosure below, upper metal, enclosure above
    ("via1", VIA1, 0.32, "met1", 0.055, "met2", 0.055),
    ("via2", VIA2, 0.40, "met2", 0.085, "met3", 0.065),
    ("via3", VIA3, 0.40, "met3", 0.065, "met4", 0.065),
]
METALS = ["met1", "met2", "met3", "met4"]


def via_stack(canvas, x0, y0, x1, y1, bottom, top):
    """Vias filling a box from metal bottom up to metal top, with each metal."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high):
        cut, size, pitch, _, below, _, above = STACK[level]
        margin = max(below, above)
        cut_array(canvas, cut, x0, y0, x1, y1, size, pitch, margin)
    for level in range(low, high + 1):
        canvas.rect(METALS[level], x0, y0, x1, y1)


# ----------------------------------------------------------------------------
# MOS transistor
# ----------------------------------------------------------------------------

class Mos:
    """Where a drawn transistor can be reached on met1.

    stripes holds (x, y0, y1, role) for each source or drain column, with role
    "s" or "d" from the left, sources first. gate holds the pad's (x, y). The
    extent is the box that a tap ring must keep clear of.
    """

    def __init__(self, kind, stripes, gate, extent, diff):
        self.kind = kind
        self.stripes = stripes
        self.gate = gate
        self.extent = extent
        self.diff = diff


def mos(canvas, kind, x, y, w, l, nf, pad="right", first="s"):
    """Multi-finger g5v0d10v5 transistor with its lower left diffusion corner at (x, y).

    The fingers share one poly bar above the diffusion, contacted at one end.
    Implants, hvntm and the well are drawn by the row (see wiring.Row), so that
    neighbours share them.
    """
    length = nf * l + (nf + 1) * SD_WIDTH
    canvas.rect("diff", x, y, x + length, y + w)

    # source and drain columns
    stripes = []
    role = first
    for k in range(nf + 1):
        cx = x + k * (l + SD_WIDTH) + SD_WIDTH / 2
        ys = cut_positions(y, y + w, CONTACT, CUT_PITCH, DIFF_ENC)
        for cy in ys:
            canvas.rect("licon", cx - CONTACT / 2, cy - CONTACT / 2, cx + CONTACT / 2, cy + CONTACT / 2)
            canvas.rect("mcon", cx - CONTACT / 2, cy - CONTACT / 2, cx + CONTACT / 2, cy + CONTACT / 2)
        low = ys[0] - CONTACT / 2 - LI_ENC
        high = ys[-1] + CONTACT / 2 + LI_ENC
        if high - low < 0.5:
            middle = (low + high) / 2
            low, high = middle - 0.25, middle + 0.25
        canvas.rect("li", cx - CONTACT / 2, low, cx + CONTACT / 2, high)
        m1_low = ys[0] - CONTACT / 2 - 0.06
        m1_high = ys[-1] + CONTACT / 2 + 0.06
        canvas.rect("met1", cx - M1_WIDTH / 2, m1_low, cx + M1_WIDTH / 2, m1_high)
        stripes.append((cx, m1_low, m1_high, role))
        role = "d" if role == "s" else "s"

    # gates and bar
    bar_low = y + w + BAR_GAP
    bar_high = bar_low + BAR_HEIGHT
    for k in range(nf):
        gx = x + SD_WIDTH + k * (l + SD_WIDTH)
        canvas.rect("poly", gx, y - 0.13, gx + l, bar_high)
    first_gate = x + SD_WIDTH
    last_gate = x + length - SD_WIDTH
    if pad == "right":
        px = x + length + PAD_GAP + 0.165
        canvas.rect("poly", first_gate, bar_low, px + 0.165, bar_high)
    else:
        px = x - PAD_GAP - 0.165
        canvas.rect("poly", px - 0.165, bar_low, last_gate, bar_high)
    py = (bar_low + bar_high) / 2
    canvas.rect("poly", px - 0.165, py - 0.165, px + 0.165, py + 0.165)
    canvas.rect("licon", px - 0.085, py - 0.085, px + 0.085, py + 0.085)
    canvas.rect("npc", px - 0.185, py - 0.185, px + 0.185, py + 0.185)
    canvas.rect("li", px - 0.165, py - 0.165, px + 0.165, py + 0.165)
    canvas.rect("mcon", px - 0.085, py - 0.085, px + 0.085, py + 0.085)
    canvas.rect("met1", px - 0.16, py - 0.16, px + 0.16, py + 0.16)

    left = min(x, px - 0.185)
    right = max(x + length, px + 0.185)
    extent = (left, y - 0.13, right, bar_high)
    return Mos(kind, stripes, (px, py), extent, (x, y, x + length, y + w))


# ----------------------------------------------------------------------------
# Tap ring and well
# ----------------------------------------------------------------------------

def tap_ring(canvas, kind, x0, y0, x1, y1, contacts=None):
    """Tap ring whose inner edge is the box given, with li all round.

    kind "p" is a substrate ring (psdm), "n" a well ring (nsdm). contacts
    lists x positions on the top side where mcon and a met1 pad are placed;
    the ring's li carries the rest.
    """
    implant = "psdm" if kind == "p" else "nsdm"
    outer = (x0 - TAP_WIDTH, y0 - TAP_WIDTH, x1 + TAP_WIDTH, y1 + TAP_WIDTH)
    sides = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    for side in sides:
        canvas.rect("tap", *side)
    for a, b, c, d in ((outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
                       (outer[0], outer[1], x0, outer[3]), (x1, outer[1], outer[2], outer[3])):
        canvas.rect(implant, a - IMPLANT, b - IMPLANT, c + IMPLANT, d + IMPLANT)

    # contacts along each side, li over the whole ring
    half = TAP_WIDTH / 2
    rails = [
        ("h", y0 - half, x0 - half - 0.085, x1 + half + 0.085),
        ("h", y1 + half, x0 - half - 0.085, x1 + half + 0.085),
        ("v", x0 - half, y0 - half, y1 + half),
        ("v", x1 + half, y0 - half, y1 + half),
    ]
    for direction, centre, start, stop in rails:
        inset = 0.1 if direction == "h" else 0.3
        for along in cut_positions(start, stop, CONTACT, 0.34, inset):
            if direction == "h":
                canvas.rect("licon", along - 0.085, centre - 0.085, along + 0.085, centre + 0.085)
            else:
                canvas.rect("licon", centre - 0.085, along - 0.085, centre + 0.085, along + 0.085)
        if direction == "h":
            canvas.rect("li", start, centre - 0.085, stop, centre + 0.085)
        else:
            canvas.rect("li", centre - 0.085, start, centre + 0.085, stop)
    top = y1 + half
    pads = []
    for cx in contacts or []:
        canvas.rect("mcon", cx - 0.085, top - 0.085, cx + 0.085, top + 0.085)
        canvas.rect("met1", cx - 0.16, top - 0.16, cx + 0.16, top + 0.16)
        pads.append((cx, top))
    if kind == "n":
        canvas.rect("nwell", outer[0] - WELL_ENC, outer[1] - WELL_ENC, outer[2] + WELL_ENC, outer[3] + WELL_ENC)
    return outer, pads


# ----------------------------------------------------------------------------
# Passive devices
# ----------------------------------------------------------------------------

def res_high_po(canvas, x, y, w, l):
    """res_high_po body of w by l, vertical, with its lower left body corner at (x, y).

    Draws its own substrate ring, 0.48 um clear of the poly, under one psdm.
    Returns the met1 boxes of the bottom and top heads and the ring's outer box.
    """
    head = 2.08
    y_low = y - head
    y_high = y + l + head
    canvas.rect("poly", x, y_low, x + w, y_high)
    canvas.rect("polyres", x, y, x + w, y + l)
    rpm = max(0.2, (1.27 - w) / 2)   # rpm.1a: 1.27 um wide at least
    canvas.rect("rpm", x - rpm, y_low - 0.2, x + w + rpm, y_high + 0.2)
    canvas.rect("npc", x - 0.095, y_low - 0.095, x + w + 0.095, y_high + 0.095)
    heads = []
    for low, high, slot_low in ((y_low, y + 0.08, y - 2.0), (y + l - 0.08, y_high, y + l)):
        canvas.rect("li", x, low, x + w, high)
        for cx in cut_positions(x, x + w, 0.19, 0.71, 0.285):
            canvas.rect("licon", cx - 0.095, slot_low, cx + 0.095, slot_low + 2.0)
        metal = (x + 0.02, slot_low - 0.02, x + w - 0.02, slot_low + 2.02)
        cut_array(canvas, "mcon", *metal, CONTACT, CUT_PITCH, 0.06)
        canvas.rect("met1", *metal)
        heads.append(metal)
    outer, _ = tap_ring(canvas, "p", x - 0.48, y_low - 0.48, x + w + 0.48, y_high + 0.48)
    canvas.rect("psdm", outer[0] - IMPLANT, outer[1] - IMPLANT, outer[2] + IMPLANT, outer[3] + IMPLANT)
    return heads, outer


def res_m1(canvas, x, y, w, l, vertical=True):
    """res_generic_m1 of w by l: a met1 bar with the resistor marker over its middle."""
    if vertical:
        canvas.rect("met1", x, y - 0.3, x + w, y + l + 0.3)
        canvas.rect("met1res", x, y, x + w, y + l)
        return (x, y - 0.3, x + w, y), (x, y + l, x + w, y + l + 0.3)
    canvas.rect("met1", x - 0.3, y, x + l + 0.3, y + w)
    canvas.rect("met1res", x, y, x + l, y + w)
    return (x - 0.3, y, x, y + w), (x + l, y, x + l + 0.3, y + w)


def mim(canvas, x, y, w, l):
    """cap_mim_m3_1 of w by l: met3 bottom plate, capm top plate reached on met4.

    Returns the met4 box over the top plate and the met3 box of the bottom
    plate, which reaches 1.5 um past the top plate on the right.
    """
    canvas.rect("capm", x, y, x + w, y + l)
    bottom = (x - 0.2, y - 0.2, x + w + 1.5, y + l + 0.2)
    canvas.rect("met3", *bottom)
    cut_array(canvas, "via3", x, y, x + w, y + l, VIA3, 0.4, 0.3)
    top = (x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    canvas.rect("met4", *top)
    return top, bottom
