# ----------------------------------------------------------------------------
# stim_core.py  placement and wiring of the Torvel top cell
# ----------------------------------------------------------------------------

import klayout.db as db

import dac6
import discharge
import hbridge
import lvlshift
import rgc_sink
from devices import LABELS, PINS, Canvas, cut_array, snap

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

RING_W     = 3.0     # VDDH outside, VSS inside
RING_GAP   = 1.0
CORE       = 2 * RING_W + RING_GAP + 2.0
BLOCK_GAP  = 6.0
LS_PITCH   = 34.56   # shifters abut, their hvi merged
LS_Y       = CORE + 2.5
RAIL       = (CORE - 1.0, CORE + 1.0)
LANE_Y     = LS_Y + 22.0
LANE_W     = 0.4
LANE_PITCH = 0.8
DROP_W     = 0.5
CLEAR      = 1.0     # between the centres of two vertical wires of the channel
TURN       = 1.5     # below a block, where a drop turns from met4 to met3
NOTCH      = 80.7    # x in the mirrored sink past which its bottom 38 um are empty, hvi spaced

# Load-current wires (um)
SNK_W       = 10.0
ELECTRODE_W = 3.0    # electrode wires over the bridge, to the discharge switch
ELECTRODE_Y = {"ELA": 5.5, "ELB": 1.5}   # their height above the bridge
VSS_W       = 10.0   # sink's VSS up to its pin
VDDH_W      = 10.0   # bridge's VDDH up to its pins

# Shifters, left to right: the DAC's in the order of its control ports, the
# bridge's in the order of its own, and DIS under the discharge switch
DAC_SHIFTERS    = ["dac_en", "d0", "d1", "d2", "d3", "d4", "d5"]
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

# Block ports reached from the channel, with x in the block (um) where the
# drop meets its track: None takes the track's or trunk's centre. dac6's
# EN and EN_B keep clear of the MIM at x 47 to 66.
BRIDGE_DROPS = {"BOT_A": None, "TOP_A": None, "DUMMY": 57.3, "BOT_B": 100.0, "TOP_B": 125.0}
DAC_DROPS = {"EN": 72.0, "EN_B": 68.0, "D0": None, "D0_B": None, "D1": None, "D1_B": None,
             "D2": None, "D2_B": None, "D3": None, "D3_B": None, "D4": None, "D4_B": None,
             "D5": None, "D5_B": None, "IOUT": 122.5, "VBN": None, "SAFE": 20.0}

# Stacks down to the bridge's own tracks and the wires up from them, x in the
# bridge (um). The ELA stack stops short of the DUMMY drop, which rises
# through its track.
BRIDGE_STACKS = {"ELA": (47.0, 56.4), "ELB": (75.0, 94.2), "SNK": (63.0, 86.0)}
ELECTRODE_WIRES = {"ELA": (47.0, 71.5), "ELB": (75.0, 94.2)}

# ----------------------------------------------------------------------------
# Nets of the top, each a list of block ports and pins
# ----------------------------------------------------------------------------

CONTROLS = {"d0": "D0", "d1": "D1", "d2": "D2", "d3": "D3", "d4": "D4", "d5": "D5",
            "dac_en": "DAC_EN", "top_a": "TOP_A", "top_b": "TOP_B", "bot_a": "BOT_A",
            "bot_b": "BOT_B", "dummy": "DUMMY", "dis": "DIS"}
DAC_INPUTS = {"dac_en": "EN", "d0": "D0", "d1": "D1", "d2": "D2", "d3": "D3", "d4": "D4", "d5": "D5"}


def nets():
    """Every connection of the top: the net and its ends, as block.PORT or pin.NAME."""
    shifters = [f"ls_{name}" for name in SHIFTERS]
    table = [
        ("VDDH",    ["pin.VDDH", "dac6.VDDH", "rgc_sink.VDDH", "hbridge.VDDH", "discharge.VDDH"]
                    + [f"{ls}.VDDH" for ls in shifters]),
        ("VSS",     ["pin.VSS", "dac6.VSS", "rgc_sink.VSS", "hbridge.VSS", "discharge.VSS"]
                    + [f"{ls}.VSS" for ls in shifters]),
        ("VDDL",    ["pin.VDDL", "dac6.VDDL"] + [f"{ls}.VDDL" for ls in shifters]),
        ("IREF",    ["pin.IREF", "dac6.IREF"]),
        ("SAFE_L",  ["pin.SAFE_L", "dac6.SAFE_L"]),
        ("iout",    ["dac6.IOUT", "rgc_sink.IIN"]),
        ("vbp",     ["dac6.VBP", "rgc_sink.VBP"]),
        ("vbn",     ["dac6.VBN"] + [f"{ls}.VBN" for ls in shifters]),
        ("safe",    ["dac6.SAFE", "discharge.SAFE"] + [f"{ls}.SAFE" for ls in shifters]),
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
    for name, port in DAC_INPUTS.items():
        table.append((f"h_{name}", [f"ls_{name}.OUT", f"dac6.{port}"]))
        table.append((f"hb_{name}", [f"ls_{name}.OUT_B", f"dac6.{port}_B"]))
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
        self.verticals = []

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

    def stack(self, x0, y0, x1, y1):
        """via2 and via3 from met2 up to met4 over a box, with met3 and met4 on it."""
        self.cuts("via2", x0, y0, x1, y1)
        self.rect("met3", x0, y0, x1, y1)
        self.cuts("via3", x0, y0, x1, y1)
        self.rect("met4", x0, y0, x1, y1)

    def vertical(self, net, x, y0, y1):
        """A met4 wire of the channel, kept for the check of their spacing."""
        self.rect("met4", x - DROP_W / 2, min(y0, y1), x + DROP_W / 2, max(y0, y1))
        self.verticals.append((net, x, min(y0, y1), max(y0, y1)))

    def clear(self, x, low, high):
        """The x nearest to x, between low and high, that keeps CLEAR from every
        vertical wire drawn so far."""
        for step in range(200):
            for candidate in (x + 0.25 * step, x - 0.25 * step):
                taken = [wire[1] for wire in self.verticals + self.planned + self.taps]
                if low <= candidate <= high and all(abs(candidate - other) >= CLEAR for other in taken):
                    return snap(candidate)
        raise ValueError(f"no room for a vertical wire near x = {x:.2f}")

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
        "dac6": dac6.draw(layout).cell,
        "rgc_sink": rgc_sink.draw(layout).cell,
        "hbridge": hbridge.draw(layout).cell,
        "discharge": discharge.draw(layout).cell,
        "lvlshift": lvlshift.draw(layout).cell,
    }
    top = Top(layout)
    floorplan(top, cells)

    blocks = [top.extent(name) for name in ("dac6", "rgc_sink", "hbridge", "discharge")]
    top.width = snap(max(box[2] for box in blocks) + CORE)
    top.height = snap(max(box[3] for box in blocks) + CORE)
    rings(top)
    shifters(top)
    top.planned = []
    drops = block_drops(top, "dac6", DAC_DROPS) + block_drops(top, "hbridge", BRIDGE_DROPS)
    drops += switch_drops(top) + [sink_input(top)]
    channel(top, drops)
    dac(top)
    sink(top)
    bridge(top)
    electrodes(top)
    switch(top)
    check(top)
    return top.canvas


def floorplan(top, cells):
    """Blocks left to right in signal order, the shifters in one row below them."""
    shifter = cells["lvlshift"]
    for k, name in enumerate(DAC_SHIFTERS):
        top.place(f"ls_{name}", shifter, CORE + k * LS_PITCH, LS_Y)
    shifters_right = top.extent(f"ls_{DAC_SHIFTERS[-1]}")[2]
    dac_cell = cells["dac6"]
    dac_x = CORE - dac_cell.dbbox().left

    # The sink is mirrored, so that its input and bias face dac6 and its
    # output faces the bridge. The shifters that do not fit under dac6 stand
    # in the empty bottom corner of the sink.
    sink_cell = cells["rgc_sink"]
    box = sink_cell.dbbox()
    x = max(dac_x + dac_cell.dbbox().right + BLOCK_GAP + box.right, shifters_right + NOTCH)
    top.place("rgc_sink", sink_cell, x, CORE - box.bottom, mirror=True)

    # The bridge's SNK track lines up with the sink's OUT trunk, so that the
    # load current takes one straight wire.
    bridge_cell = cells["hbridge"]
    out = top.pad("rgc_sink", "OUT")[1]
    snk = port_box(top, bridge_cell, "SNK", db.DTrans())[1]
    bridge_y = (out[1] + out[3]) / 2 - (snk[1] + snk[3]) / 2
    x = top.extent("rgc_sink")[2] + BLOCK_GAP
    top.place("hbridge", bridge_cell, x - bridge_cell.dbbox().left, bridge_y)
    left, bottom, right, bridge_top = top.extent("hbridge")

    # dac6 over its shifters and their channel, level with the bridge
    top.place("dac6", dac_cell, dac_x, bottom - dac_cell.dbbox().bottom)

    # The discharge switch sits right of the bridge, its top just above the
    # electrode wires that pass over the bridge, which its trunks rise to.
    switch_cell = cells["discharge"]
    switch_y = bridge_top + ELECTRODE_Y["ELA"] + ELECTRODE_W + 1.0 - switch_cell.dbbox().top
    top.place("discharge", switch_cell, right + BLOCK_GAP - switch_cell.dbbox().left, switch_y)

    for k, name in enumerate(BRIDGE_SHIFTERS):
        top.place(f"ls_{name}", shifter, left + k * LS_PITCH, LS_Y)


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
        top.rings[net] = {"bottom": (y0, y0 + w), "top": (y1 - w, y1), "left": (x0, x0 + w)}


def shifters(top):
    """Each used shifter port rises to met4 on its own track. The supplies, VDDL
    and the inputs go down to the rings, the rail and the pins at the bottom
    edge; the outputs and the bias go up into the channel."""
    xs = [top.origin(f"ls_{name}")[0] for name in SHIFTERS]
    top.rect("met3", xs[0], RAIL[0], xs[-1] + LS_PITCH, RAIL[1])

    top.taps = []
    for name in SHIFTERS:
        ls = f"ls_{name}"
        x0 = top.origin(ls)[0]
        for port, (dx, way) in SHIFTER_TAPS.items():
            if port == "OUT_B" and name not in DAC_SHIFTERS:
                continue
            _, (_, ty0, _, ty1) = top.reach(ls, port)
            x, y = x0 + dx, (ty0 + ty1) / 2
            top.stack(x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            if way == "up":
                net = {"OUT": f"h_{name}", "OUT_B": f"hb_{name}", "VBN": "vbn", "SAFE": "safe"}[port]
                top.taps.append((net, x, y + 0.3))
                continue
            low, high = {"VSS": top.rings["VSS"]["bottom"], "VDDH": top.rings["VDDH"]["bottom"],
                         "VDDL": RAIL, "IN": (0.0, 1.0)}[port]
            top.vertical(port, x, low, y + 0.3)
            if port == "IN":
                top.pin("met4", x - DROP_W / 2, low, x + DROP_W / 2, high, CONTROLS[name])
            else:
                top.cuts("via3", x - DROP_W / 2, low, x + DROP_W / 2, high)

    # VDDL pin, under the sink where no shifter stands
    sink_left, _, sink_right, _ = top.extent("rgc_sink")
    x = (sink_left + NOTCH + sink_right) / 2
    top.rect("met4", x - 1.0, 0.0, x + 1.0, RAIL[1])
    top.cuts("via3", x - 1.0, RAIL[0], x + 1.0, RAIL[1])
    top.pin("met4", x - 1.0, 0.0, x + 1.0, 1.0, "VDDL")


# ----------------------------------------------------------------------------
# Channel between the shifters and the blocks
# ----------------------------------------------------------------------------

def block_drops(top, name, table):
    """A block's controls, on met3 up from just below the block to each port:
    onto a met3 trunk, or through via2 onto a met2 track."""
    drops = []
    ox = top.origin(name)[0]
    turn = top.extent(name)[1] - TURN
    owner = {end.split(".", 1)[1]: net for net, group in nets() for end in group
             if end.startswith(f"{name}.")}
    for port, dx in table.items():
        metal, (x0, y0, x1, y1) = top.reach(name, port)
        if metal == "met3":
            x = (x0 + x1) / 2
            top.rect("met3", x0, turn - 0.3, x1, y1)
        else:
            x = (x0 + x1) / 2 if dx is None else top.clear(ox + dx, x0 + 0.3, x1 - 0.3)
            top.rect("met3", x - 0.3, turn - 0.3, x + 0.3, y1)
            top.cuts("via2", x - 0.3, y0, x + 0.3, y1)
        top.cuts("via3", x - 0.3, turn - 0.3, x + 0.3, turn + 0.3)
        top.planned.append((owner[port], x, turn, turn))
        drops.append((owner[port], x, turn + 0.3))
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


def sink_input(top):
    """IIN: the sink's input trunk ends just above the channel, over the
    shifters in its corner, and takes a drop at its lower end."""
    _, (x0, y0, x1, y1) = top.reach("rgc_sink", "IIN")
    top.cuts("via3", x0, y0, x1, y0 + 1.2)
    top.rect("met4", x0, y0, x1, y0 + 1.2)
    return ("iout", (x0 + x1) / 2, y0 + 1.2)


def channel(top, drops):
    """One met3 track for each net between the shifters and the blocks, with
    met4 wires into it from the shifters below and the blocks above. vbn and
    safe take the two lowest tracks the length of the row, on met4 where they
    pass under the sink."""
    ends = {}
    for net, x, y in top.taps + drops:
        ends.setdefault(net, []).append((x, y))
    spans = {net: (min(x for x, _ in group) - 0.5, max(x for x, _ in group) + 0.5) for net, group in ends.items()}

    lanes = [["vbn"], ["safe"]]
    where = {"vbn": 0, "safe": 1}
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

    # The tracks pass under the sink's input trunk, in its empty corner.
    ceiling = top.pad("rgc_sink", "IIN")[1][1] - 0.3
    if LANE_Y + len(lanes) * LANE_PITCH > ceiling:
        raise ValueError(f"{len(lanes)} channel tracks do not fit under the sink's input")

    # vbn and safe on met4 between the last wire of dac6's side and the first
    # of the bridge's, where no other wire crosses them
    middle = top.extent("rgc_sink")[2]
    a = max(x for _, x, _ in top.taps + drops if x < middle) + CLEAR
    b = min(x for _, x, _ in top.taps + drops if x > middle) - CLEAR
    for net, group in ends.items():
        y0 = LANE_Y + where[net] * LANE_PITCH
        y1 = y0 + LANE_W
        low, high = spans[net]
        if net in ("vbn", "safe"):
            top.rect("met3", low, y0, a + 0.6, y1)
            top.rect("met4", a, y0, b, y1)
            top.rect("met3", b - 0.6, y0, high, y1)
            top.cuts("via3", a, y0, a + 0.6, y1)
            top.cuts("via3", b - 0.6, y0, b, y1)
        else:
            top.rect("met3", low, y0, high, y1)
        for x, y in group:
            top.vertical(net, x, y, y0 if y > y1 else y1)
            top.cuts("via3", x - DROP_W / 2, y0, x + DROP_W / 2, y1)


# ----------------------------------------------------------------------------
# dac6, sink, bridge and discharge switch
# ----------------------------------------------------------------------------

def dac(top):
    """dac6's supplies, pins and bias. VSS, IREF and SAFE_L leave its bottom
    channel to the left on met3; VDDL drops to the rail between the shifters'
    wires; VDDH rises from its top track to the ring."""
    edge = top.rings["VDDH"]["left"][0]
    ring = top.rings["VSS"]["left"]
    for port, target in (("VSS", ring[0]), ("IREF", edge), ("SAFE_L", edge)):
        _, (x0, y0, x1, y1) = top.reach("dac6", port)
        top.cuts("via2", x0, y0, min(x1, x0 + 1.0), y1)
        top.rect("met3", target, y0, min(x1, x0 + 1.0), y1)
        if port == "VSS":
            top.cuts("via3", ring[0], y0, ring[1], y1)
        else:
            top.pin("met3", target, y0, target + 1.0, y1, port)

    # VDDL: met3 down out of dac6, met4 down through the channel and the row
    _, (x0, y0, x1, y1) = top.reach("dac6", "VDDL")
    turn = top.extent("dac6")[1] - TURN
    x = top.clear((x0 + x1) / 2, x0 + 0.3, x1 - 0.3)
    top.cuts("via2", x - 0.3, y0, x + 0.3, y1)
    top.rect("met3", x - 0.3, turn - 0.3, x + 0.3, y1)
    top.cuts("via3", x - 0.3, turn - 0.3, x + 0.3, turn + 0.3)
    top.vertical("VDDL", x, RAIL[0], turn + 0.3)
    top.cuts("via3", x - DROP_W / 2, RAIL[0], x + DROP_W / 2, RAIL[1])

    # VDDH: a stack on the top track, met4 up to the ring
    _, vddh = top.reach("dac6", "VDDH")
    tracks = [polygon.bbox().to_dtype(top.layout.dbu) for polygon in top.region(top.places["dac6"][0], "met2").each()]
    ox, oy = top.origin("dac6")
    top_track = max((box for box in tracks if box.width() > 100.0), key=lambda box: box.top)
    x0, y0, y1 = ox + top_track.left + 10.0, oy + top_track.bottom, oy + top_track.top
    top.stack(x0, y0, x0 + 2.0, y1)
    ring = top.rings["VDDH"]["top"]
    top.rect("met4", x0, y0, x0 + 2.0, ring[1])
    top.cuts("via3", x0, ring[0], x0 + 2.0, ring[1])

    # VBP: from dac6's trunk up over the block and across to the sink's pad
    _, (x0, y0, x1, y1) = top.reach("dac6", "VBP")
    _, pad = top.reach("rgc_sink", "VBP")
    top.cuts("via3", x0, y1 - 4.0, x1, y1)
    top.rect("met4", x0, y1 - 4.0, x1, pad[3])
    top.rect("met4", x0, pad[1], pad[2], pad[3])
    top.cuts("via3", *pad)


def sink(top):
    """SNK to the bridge, VSS up to its pin and VDDH to the ring."""
    # SNK: the sink's OUT trunk to the bridge's SNK track, one met4 wire
    _, out = top.reach("rgc_sink", "OUT")
    _, snk = top.reach("hbridge", "SNK")
    ox = top.origin("hbridge")[0]
    s0, s1 = BRIDGE_STACKS["SNK"]
    y = (snk[1] + snk[3]) / 2
    top.stack(ox + s0, snk[1], ox + s1, snk[3])
    top.rect("met4", out[0], y - SNK_W / 2, ox + s1, y + SNK_W / 2)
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

    # VDDH: met4 out of the side facing dac6, then up in the gap to the ring
    _, vddh = top.reach("rgc_sink", "VDDH")
    top.cuts("via3", *vddh)
    gap = top.extent("rgc_sink")[0] - BLOCK_GAP / 2
    top.rect("met4", gap - 0.5, vddh[1], vddh[2], vddh[3])
    ring = top.rings["VDDH"]["top"]
    top.rect("met4", gap - 0.5, vddh[1], gap + 0.5, ring[1])
    top.cuts("via3", gap - 0.5, ring[0], gap + 0.5, ring[1])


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
    for net, dy in ELECTRODE_Y.items():
        y = bridge_top + dy
        _, track = top.reach("hbridge", net)
        s0, s1 = BRIDGE_STACKS[net]
        v0, v1 = ELECTRODE_WIRES[net]
        top.stack(ox + s0, track[1], ox + s1, track[3])
        top.rect("met4", ox + v0, track[1], ox + v1, top.height)
        top.pin("met4", ox + v0, top.height - 1.0, ox + v1, top.height, net)

        # over the bridge to the switch, and up its trunk
        _, trunk = top.reach("discharge", net)
        top.rect("met3", ox + v0, y, trunk[2], y + ELECTRODE_W)
        top.cuts("via3", ox + v0, y, ox + v1, y + ELECTRODE_W)
        top.rect("met3", trunk[0], trunk[1], trunk[2], y + ELECTRODE_W)


def switch(top):
    """The discharge switch's VDDH and VSS, up on met4 to the rings."""
    for port in ("VDDH", "VSS"):
        _, (x0, y0, x1, y1) = top.reach("discharge", port)
        ring = top.rings[port]["top"]
        top.cuts("via3", x0, y0, x1 - 0.2, y1)
        top.rect("met4", x0, y0, x1 - 0.2, ring[1])
        top.cuts("via3", x0, ring[0], x1 - 0.2, ring[1])


# ----------------------------------------------------------------------------
# Checks of the wiring against the net list
# ----------------------------------------------------------------------------

def check(top):
    """Every end of the net list wired and nothing else, and no two vertical
    wires of the channel closer than CLEAR where they run side by side, of
    one net or of two."""
    ends = [end for _, group in nets() for end in group]
    missing = [end for end in ends if end not in top.wired]
    extra = [end for end in top.wired if end not in ends]
    if missing or extra:
        raise ValueError(f"wiring and net list disagree: unwired {missing}, not listed {extra}")
    wires = sorted(top.verticals, key=lambda wire: wire[1])
    for k, (net, x, y0, y1) in enumerate(wires):
        for other, ox, oy0, oy1 in wires[k + 1:]:
            if ox - x >= CLEAR:
                break
            if oy0 < y1 and y0 < oy1 and not (other == net and ox == x):
                raise ValueError(f"vertical wires of {net} and {other} too close at x = {x:.2f}")
