# ----------------------------------------------------------------------------
# stim_core.py  placement and wiring of the Torvel top cell
# ----------------------------------------------------------------------------

import klayout.db as db

import discharge
import hbridge
import lvlshift
import rgc_sink
from devices import LABELS, PINS, Canvas, cut_array, snap

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

RING_W     = 6.0     # VDDH outside, VSS inside
RING_GAP   = 1.0
CORE       = 2 * RING_W + RING_GAP + 2.0
BLOCK_GAP  = 6.0
LS_PITCH   = 36.0
LS_Y       = 17.5    # origin of the level-shifter row
RAIL       = (14.0, 16.0)
LANE_W     = 0.5
LANE_PITCH = 1.0
LANE_Y     = 39.5
DROP_W     = 0.5
TURN       = 1.5     # below a block, where a drop turns from met4 to met3

# dac6 is not drawn yet: its region is held free
DAC_W, DAC_H = 250.0, 150.0

# Load-current wires (um)
SNK_W       = 6.0
ELECTRODE_W = 3.0    # electrode wires above the bridge, to the discharge switch
VSS_W       = 10.0   # sink's VSS up to its pin
VDDH_W      = 10.0   # bridge's VDDH up to its pin

# Level shifters, from left to right. The code and enable sit under dac6, the
# bridge's in the order of its control ports, and DIS under the discharge switch.
DAC_SHIFTERS    = ["d0", "d1", "d2", "d3", "d4", "d5", "dac_en"]
BRIDGE_SHIFTERS = ["bot_a", "top_a", "dummy", "bot_b", "top_b", "dis"]
SHIFTERS        = DAC_SHIFTERS + BRIDGE_SHIFTERS

# Where each shifter port is reached on its own track (x in the cell), and
# whether its wire leaves upward into the channel or downward to the rails
SHIFTER_TAPS = {
    "VSS":   (1.2,   "down"),
    "OUT":   (7.0,   "up"),
    "IN":    (11.3,  "down"),
    "VDDH":  (13.5,  "down"),
    "VBN":   (16.5,  "up"),
    "VDDL":  (21.71, "down"),
    "SAFE":  (25.0,  "up"),
    "OUT_B": (30.0,  "up"),
}

# Bridge controls: x of each drop in the bridge (um), on its trunk or track
BRIDGE_DROPS = {"BOT_A": None, "TOP_A": None, "DUMMY": 57.3, "BOT_B": 100.0, "TOP_B": 125.0}

# ----------------------------------------------------------------------------
# Nets of the top, each a list of block ports and pins
# ----------------------------------------------------------------------------

CONTROLS = {"d0": "D0", "d1": "D1", "d2": "D2", "d3": "D3", "d4": "D4", "d5": "D5",
            "dac_en": "DAC_EN", "top_a": "TOP_A", "top_b": "TOP_B", "bot_a": "BOT_A",
            "bot_b": "BOT_B", "dummy": "DUMMY", "dis": "DIS"}


def nets():
    """Every connection of the top: the net and its ends, as block.PORT or pin.NAME."""
    shifters = [f"ls_{name}" for name in SHIFTERS]
    table = [
        ("VDDH",    ["pin.VDDH", "rgc_sink.VDDH", "hbridge.VDDH", "discharge.VDDH"]
                    + [f"{ls}.VDDH" for ls in shifters]),
        ("VSS",     ["pin.VSS", "rgc_sink.VSS", "hbridge.VSS", "discharge.VSS"]
                    + [f"{ls}.VSS" for ls in shifters]),
        ("VDDL",    ["pin.VDDL"] + [f"{ls}.VDDL" for ls in shifters]),
        ("vbn",     [f"{ls}.VBN" for ls in shifters]),
        ("safe",    ["discharge.SAFE"] + [f"{ls}.SAFE" for ls in shifters]),
        ("iout",    ["rgc_sink.IIN"]),
        ("vbp",     ["rgc_sink.VBP"]),
        ("snk",     ["rgc_sink.OUT", "hbridge.SNK"]),
        ("ELA",     ["pin.ELA", "hbridge.ELA", "discharge.ELA"]),
        ("ELB",     ["pin.ELB", "hbridge.ELB", "discharge.ELB"]),
        ("h_top_a", ["ls_top_a.OUT", "hbridge.TOP_A"]),
        ("h_top_b", ["ls_top_b.OUT", "hbridge.TOP_B"]),
        ("h_bot_a", ["ls_bot_a.OUT", "hbridge.BOT_A"]),
        ("h_bot_b", ["ls_bot_b.OUT", "hbridge.BOT_B"]),
        ("h_dummy", ["ls_dummy.OUT", "hbridge.DUMMY"]),
        ("h_dis",   ["ls_dis.OUT", "discharge.DIS"]),
    ]
    for name in DAC_SHIFTERS:
        table.append((f"h_{name}", [f"ls_{name}.OUT"]))
        table.append((f"hb_{name}", [f"ls_{name}.OUT_B"]))
    for name, pin in CONTROLS.items():
        table.append((pin, [f"pin.{pin}", f"ls_{name}.IN"]))
    return table


# ----------------------------------------------------------------------------
# Instances, their ports and the top's own shapes
# ----------------------------------------------------------------------------

class Top:
    def __init__(self, layout):
        self.layout = layout
        self.canvas = Canvas(layout, "stim_core")
        self.places = {}
        self.wired = []
        self.regions = {}

    def place(self, name, cell, x, y, mirror=False):
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        self.canvas.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.places[name] = (cell, trans)

    def extent(self, name):
        cell, trans = self.places[name]
        box = trans * cell.dbbox()
        return box.left, box.bottom, box.right, box.top

    def origin(self, name):
        return self.places[name][1].disp.x, self.places[name][1].disp.y

    def pad(self, name, port):
        """The metal shape under a port's label, in the top's coordinates."""
        cell, trans = self.places[name]
        return port_box(self, cell, port, trans)

    def label(self, name, port):
        cell, trans = self.places[name]
        for number, datatype in LABELS.values():
            index = self.layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text() and shape.text.string == port:
                    point = trans * db.DPoint(shape.text.x * self.layout.dbu, shape.text.y * self.layout.dbu)
                    return point.x, point.y
        raise KeyError(f"{name}.{port}")

    def reach(self, name, port):
        """A port's pad, counted as wired."""
        found = self.pad(name, port)
        self.wired.append(f"{name}.{port}")
        return found

    def region(self, cell, metal):
        key = (cell.cell_index(), metal)
        if key not in self.regions:
            self.regions[key] = db.Region(cell.begin_shapes_rec(self.canvas.index(metal))).merged()
        return self.regions[key]

    def rect(self, layer, x0, y0, x1, y1):
        self.canvas.rect(layer, x0, y0, x1, y1)

    def cuts(self, layer, x0, y0, x1, y1):
        cut_array(self.canvas, layer, x0, y0, x1, y1, 0.2, 0.4, 0.1)

    def stack(self, x0, y0, x1, y1, bottom="met2"):
        """Vias from bottom up to met4 over a box, with each metal between."""
        if bottom == "met2":
            self.cuts("via2", x0, y0, x1, y1)
            self.rect("met3", x0, y0, x1, y1)
        self.cuts("via3", x0, y0, x1, y1)
        self.rect("met4", x0, y0, x1, y1)

    def pin(self, metal, x0, y0, x1, y1, text):
        """A pin of the top: its label and pin box on the wire's end at the edge."""
        scale = 1 / self.layout.dbu
        x, y = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
        number, datatype = LABELS[metal]
        self.canvas.cell.shapes(self.layout.layer(number, datatype)).insert(
            db.Text(text, db.Trans(round(x * scale), round(y * scale))))
        number, datatype = PINS[metal]
        self.canvas.cell.shapes(self.layout.layer(number, datatype)).insert(self.canvas.box(x0, y0, x1, y1))
        self.wired.append(f"pin.{text}")


def port_box(top, cell, port, trans):
    for metal, (number, datatype) in LABELS.items():
        index = top.layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string == port:
                point = db.Point(shape.text.x, shape.text.y)
                for polygon in top.region(cell, metal).each():
                    if polygon.inside(point):
                        box = trans * polygon.bbox().to_dtype(top.layout.dbu)
                        return metal, (box.left, box.bottom, box.right, box.top)
    raise KeyError(f"{cell.name}.{port}")


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------

def draw(layout):
    cells = {
        "rgc_sink": rgc_sink.draw(layout).cell,
        "hbridge": hbridge.draw(layout).cell,
        "discharge": discharge.draw(layout).cell,
        "lvlshift": lvlshift.draw(layout).cell,
    }
    top = Top(layout)
    top.dac = floorplan(top, cells)

    blocks = [top.extent(name) for name in ("rgc_sink", "hbridge", "discharge")] + [top.dac]
    top.width = snap(max(box[2] for box in blocks) + CORE)
    top.height = snap(max(box[3] for box in blocks) + CORE)
    rings(top)
    shifters(top)
    channel(top, bridge_drops(top) + switch_drops(top))
    sink(top)
    bridge(top)
    electrodes(top)
    switch(top)

    ends = [end for _, group in nets() for end in group]
    missing = [end for end in ends if end not in top.wired]
    extra = [end for end in top.wired if end not in ends]
    if missing or extra:
        raise ValueError(f"wiring and net list disagree: unwired {missing}, not listed {extra}")
    return top.canvas


def floorplan(top, cells):
    """Blocks left to right in signal order, the shifters in one row below them."""
    sink_cell, bridge_cell, switch_cell = cells["rgc_sink"], cells["hbridge"], cells["discharge"]
    x = CORE
    dac = [x, 0.0, x + DAC_W, 0.0]
    x += DAC_W + BLOCK_GAP

    # The sink is mirrored, so that its input and bias face dac6 and its
    # output faces the bridge.
    box = sink_cell.dbbox()
    top.place("rgc_sink", sink_cell, x + box.right, CORE - box.bottom, mirror=True)
    x = top.extent("rgc_sink")[2] + BLOCK_GAP

    # The bridge's SNK track lines up with the sink's OUT trunk, so that the
    # load current takes one straight wire.
    out = top.pad("rgc_sink", "OUT")[1]
    snk = port_box(top, bridge_cell, "SNK", db.DTrans())[1]
    bridge_y = (out[1] + out[3]) / 2 - (snk[1] + snk[3]) / 2
    top.place("hbridge", bridge_cell, x - bridge_cell.dbbox().left, bridge_y)
    left, bottom, right, bridge_top = top.extent("hbridge")
    dac[1], dac[3] = bottom, bottom + DAC_H

    # The discharge switch sits right of the bridge, its electrode trunks
    # just under the electrode wires that pass over the bridge.
    ela = port_box(top, switch_cell, "ELA", db.DTrans())[1]
    switch_y = bridge_top + 1.5 - 1.0 - ela[3]
    top.place("discharge", switch_cell, right + BLOCK_GAP - switch_cell.dbbox().left, switch_y)

    shifter = cells["lvlshift"]
    for k, name in enumerate(DAC_SHIFTERS):
        top.place(f"ls_{name}", shifter, CORE + k * LS_PITCH, LS_Y)
    for k, name in enumerate(BRIDGE_SHIFTERS):
        top.place(f"ls_{name}", shifter, left + k * LS_PITCH, LS_Y)
    return tuple(dac)


# ----------------------------------------------------------------------------
# Supply rings, VDDL rail and the shifter row
# ----------------------------------------------------------------------------

def rings(top):
    """VDDH outside and VSS inside, met3 along the bottom and top, met4 up the sides."""
    top.rings = {}
    for inset, net in ((0.0, "VDDH"), (RING_W + RING_GAP, "VSS")):
        x0, y0, x1, y1 = inset, inset, top.width - inset, top.height - inset
        w = RING_W
        top.rect("met3", x0, y0, x1, y0 + w)
        top.rect("met3", x0, y1 - w, x1, y1)
        top.rect("met4", x0, y0, x0 + w, y1)
        top.rect("met4", x1 - w, y0, x1, y1)
        for cx, cy in ((x0, y0), (x1 - w, y0), (x0, y1 - w), (x1 - w, y1 - w)):
            top.cuts("via3", cx, cy, cx + w, cy + w)
        top.rings[net] = {"bottom": (y0, y0 + w), "top": (y1 - w, y1)}


def shifters(top):
    """Each shifter port rises to met4 on its own track; the supplies, VDDL and
    the inputs go down to the rings, the rail and the pins at the bottom edge."""
    xs = [top.origin(f"ls_{name}")[0] for name in SHIFTERS]
    top.rect("met3", xs[0], RAIL[0], xs[-1] + LS_PITCH, RAIL[1])

    top.taps = []
    for name in SHIFTERS:
        ls = f"ls_{name}"
        x0 = top.origin(ls)[0]
        for port, (dx, way) in SHIFTER_TAPS.items():
            net = {"OUT": f"h_{name}", "OUT_B": f"hb_{name}", "VBN": "vbn", "SAFE": "safe"}.get(port)
            if port == "OUT_B" and name not in DAC_SHIFTERS:
                continue
            _, (_, ty0, _, ty1) = top.reach(ls, port)
            x, y = x0 + dx, (ty0 + ty1) / 2
            top.stack(x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            if way == "up":
                top.taps.append((net, x, y))
                continue
            low, high = {"VSS": top.rings["VSS"]["bottom"], "VDDH": top.rings["VDDH"]["bottom"],
                         "VDDL": RAIL, "IN": (0.0, 1.0)}[port]
            top.rect("met4", x - DROP_W / 2, low, x + DROP_W / 2, y + 0.3)
            if port == "IN":
                top.pin("met4", x - DROP_W / 2, low, x + DROP_W / 2, high, CONTROLS[name])
            else:
                top.cuts("via3", x - DROP_W / 2, low, x + DROP_W / 2, high)

    # VDDL pin, under the sink where no shifter is
    x = (top.extent("rgc_sink")[0] + top.extent("rgc_sink")[2]) / 2
    top.rect("met4", x - 1.0, 0.0, x + 1.0, RAIL[1])
    top.cuts("via3", x - 1.0, RAIL[0], x + 1.0, RAIL[1])
    top.pin("met4", x - 1.0, 0.0, x + 1.0, 1.0, "VDDL")


# ----------------------------------------------------------------------------
# Channel between the shifters and the blocks
# ----------------------------------------------------------------------------

def bridge_drops(top):
    """The bridge's controls, on met3 up from just below the bridge."""
    drops = []
    ox = top.origin("hbridge")[0]
    turn = top.extent("hbridge")[1] - TURN
    for port, dx in BRIDGE_DROPS.items():
        metal, (x0, y0, x1, y1) = top.reach("hbridge", port)
        net = "h_" + port.lower()
        if metal == "met3":
            x = (x0 + x1) / 2
            top.rect("met3", x0, turn - 0.3, x1, y1)
        else:
            x = ox + dx
            top.rect("met3", x - 0.3, turn - 0.3, x + 0.3, y1)
            top.cuts("via2", x - 0.3, y0, x + 0.3, y1)
        top.cuts("via3", x - 0.3, turn - 0.3, x + 0.3, turn + 0.3)
        drops.append((net, x, turn + 0.3))
    return drops


def switch_drops(top):
    """DIS and SAFE of the discharge switch, on met4 straight down from their trunks."""
    drops = []
    for port, net in (("DIS", "h_dis"), ("SAFE", "safe")):
        _, (x0, y0, x1, y1) = top.reach("discharge", port)
        top.cuts("via3", x0, y0, x1, y1)
        top.rect("met4", x0, y0, x1, y1)
        drops.append((net, (x0 + x1) / 2, y1))
    return drops


def channel(top, drops):
    """One met3 track for each control net, and met4 wires into it from the
    shifters below and the blocks above. vbn and safe take the two lowest
    tracks the whole length of the row, on met4 where they pass under the sink."""
    ends = {}
    for net, x, y in top.taps + drops:
        ends.setdefault(net, []).append((x, y))

    lanes = []
    where = {}
    for net in ("vbn", "safe"):
        where[net] = len(lanes)
        lanes.append([])
    spans = {net: (min(x for x, _ in group) - 0.5, max(x for x, _ in group) + 0.5) for net, group in ends.items()}
    for net in sorted((n for n in spans if n not in where), key=lambda n: (spans[n][0], n)):
        low, high = spans[net]
        for index in range(2, len(lanes)):
            if all(high + 1.0 < a or b + 1.0 < low for a, b in (spans[other] for other in lanes[index])):
                break
        else:
            lanes.append([])
            index = len(lanes) - 1
        lanes[index].append(net)
        where[net] = index
    top_lane = LANE_Y + len(lanes) * LANE_PITCH
    if top_lane > top.extent("hbridge")[1] - TURN - 0.5:
        raise ValueError(f"{len(lanes)} channel tracks do not fit under the bridge")

    sink_left, _, sink_right, _ = top.extent("rgc_sink")
    for net, group in ends.items():
        y0 = LANE_Y + where[net] * LANE_PITCH
        y1 = y0 + LANE_W
        low, high = spans[net]
        if net in ("vbn", "safe"):
            # met4 under the sink, met3 on either side
            a, b = sink_left - 2.0, sink_right + 2.0
            top.rect("met3", low, y0, a + 1.0, y1)
            top.rect("met4", a, y0, b, y1)
            top.rect("met3", b - 1.0, y0, high, y1)
            top.cuts("via3", a, y0, a + 1.0, y1)
            top.cuts("via3", b - 1.0, y0, b, y1)
        else:
            top.rect("met3", low, y0, high, y1)
        for x, y in group:
            top.rect("met4", x - DROP_W / 2, min(y, y0), x + DROP_W / 2, max(y, y1))
            top.cuts("via3", x - DROP_W / 2, y0, x + DROP_W / 2, y1)


# ----------------------------------------------------------------------------
# Sink, bridge and discharge switch
# ----------------------------------------------------------------------------

def sink(top):
    """SNK to the bridge, VSS up to its pin, VDDH to the ring, and the input and
    bias brought out to the side that faces dac6."""
    # SNK: the sink's OUT trunk to the bridge's SNK track, one met4 wire
    _, out = top.reach("rgc_sink", "OUT")
    _, snk = top.reach("hbridge", "SNK")
    ox = top.origin("hbridge")[0]
    y = (snk[1] + snk[3]) / 2
    top.stack(ox + 63.0, snk[1], ox + 86.0, snk[3])
    top.rect("met4", out[0], y - SNK_W / 2, ox + 86.0, y + SNK_W / 2)
    top.cuts("via3", *out)

    # VSS: via3 along the upper half of the trunk, above the SNK wire, and
    # met4 up through both rings to the pin. The trunk's polygon also holds
    # the strip over the mirror rows, so its x comes from the label and the
    # trunk's width. The wire widens where the trunk beside it has ended.
    _, vss = top.reach("rgc_sink", "VSS")
    centre, label_y = top.label("rgc_sink", "VSS")
    x0, x1 = centre - rgc_sink.TRUNKS["VSS"] / 2, centre + rgc_sink.TRUNKS["VSS"] / 2
    low = out[3] + SNK_W
    top.cuts("via3", x0, low, x1, vss[3])
    top.rect("met4", x0, low, x1, vss[3])
    top.rect("met4", x0, label_y, x0 + VSS_W, top.height)
    ring = top.rings["VSS"]["top"]
    top.cuts("via3", x0, ring[0], x0 + VSS_W, ring[1])
    top.pin("met4", x0, top.height - 1.0, x0 + VSS_W, top.height, "VSS")

    # VDDH: met4 out of the side, then up in the gap to the ring
    _, vddh = top.reach("rgc_sink", "VDDH")
    top.cuts("via3", *vddh)
    gap = top.extent("rgc_sink")[0] - BLOCK_GAP / 2
    top.rect("met4", gap - 0.5, vddh[1], vddh[2], vddh[3])
    ring = top.rings["VDDH"]["top"]
    top.rect("met4", gap - 0.5, vddh[1], gap + 0.5, ring[1])
    top.cuts("via3", gap - 0.5, ring[0], gap + 0.5, ring[1])

    # IIN and VBP, brought to the sink's side for dac6
    side = top.extent("rgc_sink")[0] - 1.0
    _, iin = top.reach("rgc_sink", "IIN")
    y = (iin[1] + iin[3]) / 2
    top.rect("met3", side, y - 0.5, iin[2], y + 0.5)
    _, vbp = top.reach("rgc_sink", "VBP")
    top.cuts("via3", *vbp)
    top.rect("met4", side, vbp[1], vbp[2], vbp[3])


def bridge(top):
    """The bridge's VDDH trunks and right VSS trunk, up on met4 to the rings."""
    _, vddh = top.reach("hbridge", "VDDH")
    left = twin(top, "hbridge", vddh)
    vddh_ring = top.rings["VDDH"]["top"]
    vss_ring = top.rings["VSS"]["top"]
    # Each trunk has a wire up to a pin of its own, widened over the trunks
    # beside it; the right one stops short of the VSS trunk.
    wires = ((left[0], left[2], left[0], left[0] + VDDH_W),
             (vddh[0], vddh[2] - 0.1, vddh[2] - 0.1 - VDDH_W, vddh[2] - 0.1))
    for x0, x1, w0, w1 in wires:
        top.cuts("via3", x0, vddh[3] - 11.0, x1, vddh[3])
        top.rect("met4", w0, vddh[3] - 11.0, w1, top.height)
        top.cuts("via3", w0, vddh_ring[0], w1, vddh_ring[1])
        top.pin("met4", w0, top.height - 1.0, w1, top.height, "VDDH")

    _, vss = top.reach("hbridge", "VSS")
    top.cuts("via3", vss[0], vss[3] - 10.0, vss[2], vss[3])
    top.rect("met4", vss[0], vss[3] - 10.0, vss[2], vss_ring[1])
    top.cuts("via3", vss[0], vss_ring[0], vss[2], vss_ring[1])


def twin(top, name, box):
    """The trunk on the far side of a block that pairs with a labelled one:
    the same height and width, the other met3 polygon furthest away."""
    cell, trans = top.places[name]
    found = []
    for polygon in top.region(cell, "met3").each():
        other = trans * polygon.bbox().to_dtype(top.layout.dbu)
        if (abs(other.bottom - box[1]) < 1e-3 and abs(other.top - box[3]) < 1e-3
                and abs(other.width() - (box[2] - box[0])) < 1e-3):
            found.append((abs(other.left - box[0]), (other.left, other.bottom, other.right, other.top)))
    return max(found)[1]


def electrodes(top):
    """ELA and ELB straight up from the bridge's tracks to their pins, and over
    the bridge on met3 to the discharge switch's electrode trunks."""
    ox = top.origin("hbridge")[0]
    bridge_top = top.extent("hbridge")[3]
    _, ela = top.reach("hbridge", "ELA")
    _, elb = top.reach("hbridge", "ELB")
    wires = {
        "ELA": (ela, (ox + 47.0, ox + 56.4), (ox + 47.0, ox + 71.5), bridge_top + 5.5),
        "ELB": (elb, (ox + 75.0, ox + 94.2), (ox + 75.0, ox + 94.2), bridge_top + 1.5),
    }
    for net, (track, (s0, s1), (v0, v1), y) in wires.items():
        top.stack(s0, track[1], s1, track[3])
        top.rect("met4", v0, track[1], v1, top.height)
        top.pin("met4", v0, top.height - 1.0, v1, top.height, net)

        # over the bridge to the switch, and up its trunk
        _, trunk = top.reach("discharge", net)
        top.rect("met3", v0, y, trunk[2], y + ELECTRODE_W)
        top.cuts("via3", v0, y, v1, y + ELECTRODE_W)
        top.rect("met3", trunk[0], trunk[1], trunk[2], y + ELECTRODE_W)


def switch(top):
    """The discharge switch's VDDH and VSS, up on met4 to the rings."""
    for port in ("VDDH", "VSS"):
        _, (x0, y0, x1, y1) = top.reach("discharge", port)
        ring = top.rings[port]["top"]
        top.cuts("via3", x0, y0, x1 - 0.2, y1)
        top.rect("met4", x0, y0, x1 - 0.2, ring[1])
        top.cuts("via3", x0, ring[0], x1 - 0.2, ring[1])
