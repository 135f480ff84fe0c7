# ----------------------------------------------------------------------------
# dac6.py  placement of the 6-bit PMOS steering DAC
# ----------------------------------------------------------------------------

import klayout.db as db

from devices import HVI_ENC, IMPLANT, WELL_ENC, Canvas, cut_array, mim
from wiring import DEVICE_GAP, Block, Device, Island, Resistor, Row, Spacer

PORTS = ["VDDH", "VDDL", "VSS", "IREF", "EN", "EN_B", "D0", "D1", "D2", "D3", "D4", "D5",
         "D0_B", "D1_B", "D2_B", "D3_B", "D4_B", "D5_B", "IOUT", "VBP", "VBN", "SAFE", "SAFE_L"]

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------

# The units sit on a grid of 7 rows by 13 columns inside a ring of dummies.
# Bit 0 takes the centre, and every other group takes pairs of cells that
# are each other's image through the centre, so that each bit, the
# reference and the VBN tap share one centroid.
UNIT_W, UNIT_L = 2.0, 8.0
ROWS, COLUMNS = 7, 13

# pairs of cells of each group, in the order that breaks ties
GROUPS = [("b5", 16), ("ref", 8), ("b4", 8), ("b3", 4), ("b2", 2), ("b1", 1), ("vbn", 1), ("load", 1)]

DRAIN = {"b0": "TAIL0", "b1": "TAIL1", "b2": "TAIL2", "b3": "TAIL3", "b4": "TAIL4", "b5": "TAIL5",
         "ref": "VBP", "vbn": "VBN", "load": "SENSE", "dummy": "VDDH"}
GATE = {"ref": "VBP", "vbn": "VBP", "load": "VBP", "dummy": "VDDH"}

# pitch of the cells, for the distances from the centre (um)
PITCH_X, PITCH_Y = 9.72, 9.6


def assign():
    """The group of each inner cell, as a list of rows from the bottom.

    The image pairs are taken from the centre outwards, and each goes to
    the group furthest behind its share, so that every group spreads over
    the whole range of distances. The outermost pairs left over are dummies.
    The detector load takes one cell of a pair and a dummy the other.
    """
    middle_r, middle_c = ROWS // 2, COLUMNS // 2
    grid = [[None] * COLUMNS for _ in range(ROWS)]
    grid[middle_r][middle_c] = "b0"
    pairs = []
    for r in range(ROWS):
        for c in range(COLUMNS):
            image = (ROWS - 1 - r, COLUMNS - 1 - c)
            if (r, c) < image:
                dx, dy = (c - middle_c) * PITCH_X, (r - middle_r) * PITCH_Y
                pairs.append((round(dx * dx + dy * dy, 6), r, c))
    pairs.sort()
    total = sum(count for _, count in GROUPS)
    given = {name: 0 for name, _ in GROUPS}
    for step, (_, r, c) in enumerate(pairs[:total], 1):
        name = max(GROUPS, key=lambda group: (group[1] * step - given[group[0]] * total,
                                              -GROUPS.index(group)))[0]
        given[name] += 1
        grid[r][c] = name
        grid[ROWS - 1 - r][COLUMNS - 1 - c] = "dummy" if name == "load" else name
    for _, r, c in pairs[total:]:
        grid[r][c] = grid[ROWS - 1 - r][COLUMNS - 1 - c] = "dummy"
    return grid


def unit(group):
    return Device(UNIT_W, UNIT_L, 1, {"d": DRAIN[group], "g": GATE.get(group, "GATE"), "s": "VDDH"})


def array_rows(grid, shift):
    """Rows of units with a dummy at each end and a dummy row below and above.

    Rows drawn upside down face the row below across one channel; they are
    moved sideways by shift, so that their risers fall between those of the
    row below, to the right in the lower half and to the left in the upper
    half, which keeps the image through the centre.
    """
    lines = [["dummy"] * COLUMNS] + grid + [["dummy"] * COLUMNS]
    middle = len(lines) // 2
    rows = []
    for index, line in enumerate(lines):
        down = index % 2 == 1
        offset = 0.0
        if down:
            offset = shift if index < middle else -shift
        items = [unit("dummy")] + [unit(group) for group in line] + [unit("dummy")]
        rows.append(Row("p", "VDDH", items, down=down, offset=offset))
    return rows


# ----------------------------------------------------------------------------
# Steering pairs, enable and detector
# ----------------------------------------------------------------------------

FINGER_W = 4.0


def fingers(w, l, nets):
    """A device of width w as fingers of about FINGER_W, which LVS merges.

    The switches of bits 3 to 5 and the dump diode would stand 8 um to 32 um
    tall in one finger. Their fingers fall in another width bin of the kit's
    models than the schematic's single device; in the schematic at tt that
    moved the currents of codes 8, 16, 32 and 63 by 0.010%, 0.016%, 0.017%
    and 0.014%, 10 nA or 0.005 LSB at most.
    """
    nf = max(1, round(w / FINGER_W))
    return Device(w / nf, l, nf, nets)


def steering():
    """The pairs in bit order, the switch to IOUT first."""
    devices = []
    for bit in range(6):
        w = float(2 ** bit)
        devices.append(fingers(w, 1.0, {"d": "IOUT", "g": f"D{bit}_B", "s": f"TAIL{bit}"}))
        devices.append(fingers(w, 1.0, {"d": "DUMP", "g": f"D{bit}", "s": f"TAIL{bit}"}))
    return devices


def periphery_n():
    """The NMOS row in two parts: the pin resistor and the down-shifter's
    PMOS in their VDDL well first, outside the row's implant, then the
    detector's buffers; then the enable, the VBN diode and the dump diode,
    under their partners and the steering pairs."""
    return [
        Resistor(0.69, 1.06, {"bottom": "IREF", "top": "VBP", "ring": "VSS"}),  # xrpin
        Island("p", "VDDL", [
            Device(1.0, 0.5, 1, {"d": "SAFEL_B", "g": "SAFE", "s": "VDDL"}),    # xsl1p
            Device(2.0, 0.5, 1, {"d": "SAFE_L", "g": "SAFEL_B", "s": "VDDL"}),  # xsl2p
        ]),
        Device(1.0, 0.5, 1, {"d": "SAFE_L", "g": "SAFEL_B", "s": "VSS"}),    # xsl2n
        Device(0.42, 0.5, 1, {"d": "SAFEL_B", "g": "SAFE", "s": "VSS"}),     # xsl1n
        Device(1.0, 0.5, 1, {"d": "SAFE", "g": "TRIP_B", "s": "VSS"}),       # xi2n
        Device(0.42, 2.0, 1, {"d": "TRIP_B", "g": "SENSE", "s": "VSS"}),     # xi1n
        Device(2.0, 20.0, 1, {"d": "SENSE", "g": "VDDL", "s": "VSS"}),       # xdet
    ], [
        Device(0.42, 0.5, 1, {"d": "RAMP", "g": "EN_B", "s": "VSS"}),        # xdlyrst
        Device(0.42, 8.0, 1, {"d": "RAMP_B", "g": "RAMP", "s": "VSS"}),      # xramp1n
        Device(0.42, 0.5, 1, {"d": "LATE", "g": "RAMP_B", "s": "VSS"}),      # xramp2n
        Device(4.0, 0.5, 1, {"d": "LATEN", "g": "LATE", "s": "VBP"}),        # xlaten2
        Device(4.0, 0.5, 1, {"d": "GATE", "g": "EN", "s": "LATEN"}),         # xlaten1
        Device(0.42, 4.0, 1, {"d": "GATE", "g": "EN", "s": "VBP"}),          # xengn
        Device(2.0, 4.0, 1, {"d": "VBN", "g": "VBN", "s": "VSS"}),           # xvbnd
        fingers(20.0, 2.0, {"d": "DUMP", "g": "DUMP", "s": "VSS"}),          # xdump
    ]


def periphery_p():
    """The PMOS: detector, enable, then the steering pairs beside the trunks."""
    return [
        Device(0.42, 20.0, 1, {"d": "HYST", "g": "VBP", "s": "VDDH"}),       # xhyst
        Device(0.42, 0.5, 1, {"d": "SENSE", "g": "TRIP_B", "s": "HYST"}),    # xhysts
        Device(0.42, 2.0, 1, {"d": "TRIP_B", "g": "SENSE", "s": "VDDH"}),    # xi1p
        Device(2.0, 0.5, 1, {"d": "SAFE", "g": "TRIP_B", "s": "VDDH"}),      # xi2p
        Device(0.42, 20.0, 1, {"d": "DLYS", "g": "VBP", "s": "VDDH"}),       # xdlys
        Device(0.42, 0.5, 1, {"d": "RAMP", "g": "EN_B", "s": "DLYS"}),       # xdlyen
        Device(0.42, 8.0, 1, {"d": "RAMP_B", "g": "RAMP", "s": "VDDH"}),     # xramp1p
        Device(0.42, 0.5, 1, {"d": "LATE", "g": "RAMP_B", "s": "VDDH"}),     # xramp2p
        Device(4.0, 0.5, 1, {"d": "LATEP", "g": "RAMP_B", "s": "VBP"}),      # xlatep2
        Device(4.0, 0.5, 1, {"d": "GATE", "g": "EN_B", "s": "LATEP"}),       # xlatep1
        Device(0.42, 4.0, 1, {"d": "GATE", "g": "EN_B", "s": "VBP"}),        # xengp
        Device(1.0, 0.5, 1, {"d": "GATE", "g": "EN", "s": "VDDH"}),          # xenoff
    ] + steering()


# ----------------------------------------------------------------------------
# Wells and capacitors
# ----------------------------------------------------------------------------

def extent(block, index):
    """The y range that row index takes in the block, ring only."""
    row, offset = block.rows[index], block.offsets[index]
    if row.down:
        return offset - row.ring[3], offset - row.ring[1]
    return offset + row.ring[1], offset + row.ring[3]


def join_wells(block, canvas):
    """Merge the n-wells of PMOS rows stacked without a channel between them.

    Two VDDH wells 1.4 um apart break the 2 um spacing of HV wells, so the
    gap is filled with well and hvi.
    """
    rows = block.rows
    for index in range(len(rows) - 1):
        low, high = rows[index], rows[index + 1]
        if low.kind != "p" or high.kind != "p" or not low.down or high.down:
            continue
        if low.supply != high.supply:
            continue
        y0 = extent(block, index)[1] + WELL_ENC
        y1 = extent(block, index + 1)[0] - WELL_ENC
        x0 = max(low.ring[0], high.ring[0]) - WELL_ENC
        x1 = min(low.ring[2], high.ring[2]) + WELL_ENC
        canvas.rect("nwell", x0, y0, x1, y1)
        canvas.rect("hvi", x0 - HVI_ENC, y0, x1 + HVI_ENC, y1)


def resistor_implant(block, canvas):
    """One psdm from the pin resistor's own ring out to the ring of its row.

    The resistor stands first in the NMOS row, inside the row's substrate
    ring, and the gaps between the two rings' implants are under psdm.1.
    """
    row, offset = block.rows[0], block.offsets[0]
    ring = row.items[0].drawn
    canvas.rect("psdm", row.ring[0] - IMPLANT, row.ring[1] + offset - IMPLANT,
                ring[2] + IMPLANT, row.ring[3] + offset + IMPLANT)


def trunk_reach(block, canvas, net, y0, y1):
    """Extend the right trunk of net over y0 to y1, and return its x range."""
    tx0, tx1 = block.trunks[net][-1]
    ys = [y for channel in block.channels if net in channel["tracks"] for y in channel["tracks"][net]]
    canvas.rect("met3", tx0, min(min(ys), y0), tx1, max(max(ys), y1))
    return tx0, tx1


def strap(block, canvas, net, x0, y0, y1):
    """A met4 strap from x0 to the right trunk of net, with via3 down onto it."""
    tx0, tx1 = trunk_reach(block, canvas, net, y0, y1)
    canvas.rect("met4", x0, y0, tx1, y1)
    cut_array(canvas, "via3", tx0, y0, tx1, y1, 0.2, 0.4, 0.1)


def capacitor(block, canvas, x, y, size, top_net, bottom_net):
    """A MIM with its top plate strapped on met4 near its top edge, and its
    bottom plate reached through via3 on its right-hand lip near its bottom edge."""
    top, bottom = mim(canvas, x, y, size, size)
    strap(block, canvas, top_net, top[2] - 1.0, top[3] - 2.0, top[3])
    lip_x0, lip_x1 = x + size + 0.4, bottom[2]
    cut_array(canvas, "via3", lip_x0, bottom[1], lip_x1, bottom[1] + 2.0, 0.2, 0.4, 0.1)
    strap(block, canvas, bottom_net, lip_x0, bottom[1], bottom[1] + 2.0)


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

def delay_capacitor(block, canvas, size):
    """The enable's delay MIM over the periphery's channel, on its own tracks.

    Its top plate reaches the RAMP track beside it through via3 and via2, and
    its bottom plate's lip reaches the VSS track below it through via2, so
    neither net needs a trunk.
    """
    channel = block.channels[0]
    ramp_y0, ramp_y1 = channel["tracks"]["RAMP"]
    vss_y0, vss_y1 = channel["tracks"]["VSS"]
    x = channel["spans"]["RAMP"][0] + 2.5
    y = channel["bottom"] - 1.0
    top, bottom = mim(canvas, x, y, size, size)
    middle = (ramp_y0 + ramp_y1) / 2
    drop = x - 2.0
    canvas.rect("met4", drop - 0.4, middle - 0.4, top[0] + 1.0, middle + 0.4)
    canvas.rect("met3", drop - 0.4, middle - 0.4, drop + 0.4, middle + 0.4)
    cut_array(canvas, "via3", drop - 0.4, middle - 0.4, drop + 0.4, middle + 0.4, 0.2, 0.4, 0.1)
    cut_array(canvas, "via2", drop - 0.4, ramp_y0, drop + 0.4, ramp_y1, 0.2, 0.4, 0.1)
    cut_array(canvas, "via2", x + size + 0.3, vss_y0, bottom[2], vss_y1, 0.2, 0.4, 0.1)


# capacitors over the unit array: size, top plate, bottom plate
CAPS = [(30.0, "VBP", "VDDH"), (8.0, "SENSE", "VDDH")]
DELAY_CAP = 15.0


def place(layout, shift, spacer):
    canvas = Canvas(layout, "dac6")
    block = Block(canvas, align="left")
    left, right = periphery_n()
    block.add(Row("n", "VSS", left + [Spacer(spacer)] + right))
    block.add(Row("p", "VDDH", periphery_p(), down=True))
    first = len(block.rows)
    for row in array_rows(assign(), shift):
        block.add(row)
    block.build(trunk_nets=[net for _, top, bottom in CAPS for net in (top, bottom)])
    join_wells(block, canvas)
    resistor_implant(block, canvas)

    # capacitors over the unit array, in a column beside the trunks
    right = min(spot[0][0] for spot in block.trunks.values()) - 1.5 - 1.5
    y = extent(block, first)[0] + 2.0
    for size, top_net, bottom_net in CAPS:
        capacitor(block, canvas, right - size, y, size, top_net, bottom_net)
        y += size + 3.0
    delay_capacitor(block, canvas, DELAY_CAP)

    block.flatten()
    for net in PORTS:
        block.label(net)
    return canvas, block


def draw(layout):
    """The DAC, with the first spacer in the NMOS row whose risers do not
    cross those of the PMOS row."""
    for step in range(20):
        spacer = 0.5 * step
        try:
            place(db.Layout(), 2.0, spacer)
        except ValueError:
            continue
        return place(layout, 2.0, spacer)[0]
    raise ValueError("no spacer of the NMOS row keeps its risers apart")
