# ----------------------------------------------------------------------------
# wiring.py  device rows, routing channels and trunks
# ----------------------------------------------------------------------------

import klayout.db as db

from devices import (Canvas, HVI_ENC, HVNTM_ENC, IMPLANT, M1_WIDTH, TAP_SPACE, TAP_WIDTH,
                     VIA1, WELL_ENC, cut_array, mos, res_high_po, res_m1, snap, tap_ring)

# A block is a stack of device rows. Each row sits in its own tap ring, and
# every terminal of the row rises on met1 into the channel above it (below
# it, for a row drawn upside down), where each net has a horizontal met2
# track. A net that more than one channel uses, or that is labelled, also
# gets a vertical met3 trunk beside the rows, with via2 down to each of its
# tracks.

TRACK_WIDTH    = 0.40
TRACK_SPACE    = 0.30
TRUNK_WIDTH    = 0.60
TRUNK_SPACE    = 0.40
CHANNEL_MARGIN = 0.60
DEVICE_GAP     = 0.50
WIDE_PIN       = 0.50      # a pin this wide lands on its track through a via1 array


def ring_devices(canvas, kind, diffs, inner):
    """Implant and hvntm over the devices' diffusion, and a tap ring inside inner.

    Returns the ring's outer box and its contact pads, one at the left end
    of the top side.
    """
    box = (min(d[0] for d in diffs), min(d[1] for d in diffs),
           max(d[2] for d in diffs), max(d[3] for d in diffs))
    implant = "nsdm" if kind == "n" else "psdm"
    canvas.rect(implant, box[0] - IMPLANT, box[1] - IMPLANT, box[2] + IMPLANT, box[3] + IMPLANT)
    if kind == "n":
        canvas.rect("hvntm", box[0] - HVNTM_ENC, box[1] - HVNTM_ENC, box[2] + HVNTM_ENC, box[3] + HVNTM_ENC)
    return tap_ring(canvas, "p" if kind == "n" else "n", *inner, contacts=[inner[0] - TAP_WIDTH / 2])


class Pin:
    def __init__(self, x, y, net, width=M1_WIDTH):
        self.x, self.y, self.net, self.width = x, y, net, width
        self.down = False


class Device:
    """A transistor waiting for its place in a row."""

    def __init__(self, w, l, nf, nets, pad="right", first="s", riser=M1_WIDTH):
        self.w, self.l, self.nf = w, l, nf
        self.nets = nets
        self.pad = pad
        self.first = first
        self.riser = riser
        self.drawn = None

    def width(self):
        length = self.nf * self.l + (self.nf + 1) * 0.29
        return length + 0.64

    def draw(self, canvas, kind, x, y):
        pad_room = 0.64
        left = x + (pad_room if self.pad == "left" else 0)
        self.drawn = mos(canvas, kind, left, y, self.w, self.l, self.nf, pad=self.pad, first=self.first)
        pins = []
        for cx, low, high, role in self.drawn.stripes:
            pins.append(Pin(cx, low, self.nets[role], self.riser))
        px, py = self.drawn.gate
        pins.append(Pin(px, py - 0.16, self.nets["g"], 0.32))
        return pins


class Resistor:
    """A res_high_po standing upright in its own substrate ring.

    The bottom head reaches the channel through a met1 riser on the left of
    the ring, so that it does not cross the top head.
    """

    def __init__(self, w, l, nets):
        self.w, self.l = w, l
        self.nets = nets
        self.drawn = None

    def width(self):
        return 1.4 + 2 * (0.48 + 0.29) + self.w

    def height(self):
        return self.l + 2 * 2.08 + 2 * (0.48 + 0.29)

    def draw(self, canvas, kind, x, y):
        body_x = x + 1.4 + 0.48 + 0.29
        body_y = y + 0.48 + 0.29 + 2.08
        heads, outer = res_high_po(canvas, body_x, body_y, self.w, self.l)
        self.drawn = outer
        bottom, top = heads
        riser = x + 0.5
        canvas.rect("met1", x, bottom[1], bottom[2], bottom[1] + 1.5)
        corner_x, corner_y = outer[2] - 0.145, outer[3] - 0.145
        canvas.rect("mcon", corner_x - 0.085, corner_y - 0.085, corner_x + 0.085, corner_y + 0.085)
        canvas.rect("met1", corner_x - 0.16, corner_y - 0.16, corner_x + 0.16, corner_y + 0.16)
        return [Pin(riser, bottom[1], self.nets["bottom"], 1.0),
                Pin((top[0] + top[2]) / 2, top[1], self.nets["top"], 1.0),
                Pin(corner_x, corner_y - 0.16, self.nets["ring"], 0.32)]


class MetalResistor:
    """A res_generic_m1 lying flat, with a riser at each end."""

    def __init__(self, w, l, nets):
        self.w, self.l = w, l
        self.nets = nets
        self.drawn = None

    def width(self):
        return self.l + 0.6

    def height(self):
        return self.w + 0.83

    def draw(self, canvas, kind, x, y):
        low, high = res_m1(canvas, x + 0.3, y, self.w, self.l, vertical=False)
        self.drawn = (x, y, x + self.width(), y + self.w)
        return [Pin((low[0] + low[2]) / 2, low[1], self.nets["a"], 0.26),
                Pin((high[0] + high[2]) / 2, high[1], self.nets["b"], 0.26)]


class Island:
    """Transistors of the other kind in a ring and well of their own, inside a row.

    A row of NMOS can so hold a few PMOS whose n-well sits on another supply
    than VDDH. The island stands at an end of the row, outside the row's
    implant, and its devices and ring contact rise into the row's channel.
    """

    MARGIN = 0.6

    def __init__(self, kind, supply, devices, gap=DEVICE_GAP):
        self.kind = kind
        self.supply = supply
        self.devices = devices
        self.gap = gap
        self.drawn = None

    def enclosure(self):
        return self.MARGIN + (WELL_ENC if self.kind == "p" else 0.0) + TAP_WIDTH + TAP_SPACE

    def width(self):
        inside = sum(device.width() for device in self.devices) + self.gap * (len(self.devices) - 1)
        return inside + 2 * self.enclosure()

    def height(self):
        return max(device.w + 0.13 + 0.70 for device in self.devices) + 2 * self.enclosure()

    def draw(self, canvas, kind, x, y):
        inner_x0 = x + self.enclosure() - TAP_SPACE
        inner_y0 = y + self.enclosure() - TAP_SPACE
        dx = inner_x0 + TAP_SPACE
        dy = inner_y0 + TAP_SPACE + 0.13
        pins = []
        diffs = []
        for device in self.devices:
            pins += device.draw(canvas, self.kind, dx, dy)
            diffs.append(device.drawn.diff)
            dx += device.width() + self.gap
        inner_x1 = dx - self.gap + TAP_SPACE
        inner_y1 = dy + max(device.w + 0.13 + 0.70 for device in self.devices) - 0.13 + TAP_SPACE
        outer, pads = ring_devices(canvas, self.kind, diffs, (inner_x0, inner_y0, inner_x1, inner_y1))
        self.drawn = outer
        for px, py in pads:
            pins.append(Pin(px, py - 0.16, self.supply, 0.32))
        return pins


class Spacer:
    """Empty room in a row, so that a device lines up with its partner across the channel."""

    def __init__(self, length):
        self.length = length
        self.drawn = None

    def width(self):
        return self.length

    def height(self):
        return 0.0

    def draw(self, canvas, kind, x, y):
        return []


class Row:
    def __init__(self, kind, supply, items, gap=DEVICE_GAP, widths=None, down=False, offset=0.0):
        self.kind = kind
        self.down = down
        self.offset = offset
        self.widths = widths or {}
        self.supply = supply
        self.items = items
        self.gap = gap
        self.pins = []
        self.ring = None

    def height(self):
        return max((item.w + 0.13 + 0.70) if isinstance(item, Device) else item.height()
                   for item in self.items)

    def length(self):
        return sum(item.width() for item in self.items) + self.gap * (len(self.items) - 1)


class Block:
    """Rows stacked from the bottom, with their channels and trunks.

    Each row is drawn in a cell of its own at y = 0, so that the height of the
    channel below it is known before it is placed; the block is flattened at
    the end.
    """

    def __init__(self, canvas, widths=None, trunk_widths=None, align="centre"):
        self.canvas = canvas
        self.align = align
        self.widths = widths or {}
        self.trunk_widths = trunk_widths or {}
        self.rows = []
        self.channels = []
        self.trunks = {}
        self.offsets = []

    def add(self, row):
        self.rows.append(row)
        return row

    def width_of(self, net, row=None):
        if row is not None and net in row.widths:
            return row.widths[net]
        return self.widths.get(net, TRACK_WIDTH)

    def draw_row(self, index, row, shift):
        canvas = Canvas(self.canvas.layout, f"{self.canvas.cell.name}_row{index}")
        row.canvas = canvas
        inner_x0 = TAP_WIDTH + 0.6 + shift
        inner_y0 = TAP_WIDTH
        x = inner_x0 + TAP_SPACE
        device_y = inner_y0 + TAP_SPACE + 0.13
        if row.kind == "r":
            for item in row.items:
                row.pins += item.draw(canvas, row.kind, x, device_y)
                x += item.width() + row.gap
            box = canvas.bbox()
            row.ring = (box[0], box[1], box[2], box[3])
            return
        diffs = []
        for item in row.items:
            row.pins += item.draw(canvas, row.kind, x, device_y)
            if isinstance(item, Device):
                diffs.append(item.drawn.diff)
            x += item.width() + row.gap
        x -= row.gap
        inner_x1 = x + TAP_SPACE
        inner_y1 = device_y + row.height() - 0.13 + TAP_SPACE
        outer, pads = ring_devices(canvas, row.kind, diffs, (inner_x0, inner_y0, inner_x1, inner_y1))
        for px, py in pads:
            row.pins.append(Pin(px, py - 0.16, row.supply, 0.32))
        margin = HVI_ENC + (WELL_ENC if row.kind == "p" else 0)
        canvas.rect("hvi", outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)
        row.ring = outer

    def build(self, trunk_nets=(), order=None, left=(), both=(), lead=(), pairs=None):
        """Draw the rows, assign trunks, pack the channels and wire it all.

        Rows are centred on one axis, or aligned on the left. Trunks sit on the right of the rows,
        those named in left on the left, and those in both on each side.
        Nets in lead take the lowest tracks of each channel, in that order,
        and the nets of each pair share a track height where they can.
        """
        self.lead = list(lead)
        self.pairs = dict(pairs or {})
        self.pairs.update({b: a for a, b in self.pairs.items()})
        longest = max(row.length() for row in self.rows)
        for index, row in enumerate(self.rows):
            shift = (longest - row.length()) / 2 if self.align == "centre" else 0.0
            self.draw_row(index, row, shift + row.offset)
            for pin in row.pins:
                pin.down = row.down

        use = {}
        for index, row in enumerate(self.rows):
            group = index - 1 if row.down else index
            # nets in the order of their pins, so that the trunks, and so
            # the geometry, never follow the hash seed of a set
            for net in dict.fromkeys(pin.net for pin in row.pins):
                if group not in use.setdefault(net, []):
                    use[net].append(group)
        nets = [net for net in use if len(use[net]) > 1 or net in trunk_nets or net in left or net in both]
        if order:
            nets.sort(key=lambda net: order.index(net) if net in order else len(order))
        right = max(row.ring[2] for row in self.rows) + WELL_ENC + HVI_ENC
        start = min(row.ring[0] for row in self.rows) - WELL_ENC - HVI_ENC
        x_right = right + 1.0
        x_left = start - 1.0
        self.trunks = {}
        for net in nets:
            width = self.trunk_widths.get(net, TRUNK_WIDTH)
            spots = []
            if net in left or net in both:
                spots.append((x_left - width, x_left))
                x_left -= width + TRUNK_SPACE
            if net not in left:
                spots.append((x_right, x_right + width))
                x_right += width + TRUNK_SPACE
            self.trunks[net] = spots

        # stack rows and channels; a row drawn upside down (down) sends its
        # pins into the channel below it and has no channel of its own
        y = 0.0
        dbu = self.canvas.dbu
        for index, row in enumerate(self.rows):
            margin = WELL_ENC if row.kind == "p" else 0.0
            if row.down:
                offset = y + margin + row.ring[3]
                trans = db.Trans(db.Trans.M0, 0, round(offset / dbu))
                for pin in row.pins:
                    pin.y = offset - pin.y
                top = offset - row.ring[1] + margin
            else:
                offset = y - (row.ring[1] - margin)
                trans = db.Trans(0, round(offset / dbu))
                for pin in row.pins:
                    pin.y += offset
                top = row.ring[3] + offset + margin
            self.offsets.append(offset)
            self.canvas.cell.insert(db.CellInstArray(row.canvas.cell.cell_index(), trans))

            channel = {"row": row, "bottom": top + CHANNEL_MARGIN, "spans": {}, "tracks": {}, "pins": []}
            if not row.down:
                following = self.rows[index + 1] if index + 1 < len(self.rows) else None
                pins = list(row.pins) + (list(following.pins) if following is not None and following.down else [])
                channel["pins"] = pins
                for pin in pins:
                    low, high = channel["spans"].get(pin.net, (pin.x, pin.x))
                    channel["spans"][pin.net] = (min(low, pin.x - pin.width / 2), max(high, pin.x + pin.width / 2))
                self.pack(channel)
                y = channel["top"] + CHANNEL_MARGIN
                if following is not None and following.down:
                    y += 0.8
            else:
                channel["top"] = top
                y = top + CHANNEL_MARGIN + 0.8
            self.channels.append(channel)
        self.top = y

        canvas = self.canvas
        for channel in self.channels:
            vias = {}
            for pin in channel["pins"]:
                ty0, ty1 = channel["tracks"][pin.net]
                via_y = (ty0 + ty1) / 2
                if pin.width >= WIDE_PIN:
                    low, high = (ty0, pin.y) if pin.down else (pin.y, ty1)
                    canvas.rect("met1", pin.x - pin.width / 2, low, pin.x + pin.width / 2, high)
                    cut_array(canvas, "via1", pin.x - pin.width / 2, ty0, pin.x + pin.width / 2, ty1,
                              VIA1, 0.32, 0.085)
                    continue
                canvas.rect("met1", pin.x - pin.width / 2, pin.y, pin.x + pin.width / 2, via_y)
                canvas.rect("met1", pin.x - 0.16, via_y - 0.16, pin.x + 0.16, via_y + 0.16)
                # risers of one net from both sides may meet at one via
                if all(abs(pin.x - x) >= 0.33 for x in vias.get(pin.net, [])):
                    canvas.rect("via1", pin.x - VIA1 / 2, via_y - VIA1 / 2, pin.x + VIA1 / 2, via_y + VIA1 / 2)
                    vias.setdefault(pin.net, []).append(pin.x)
            # risers of one net from both sides can land side by side
            by_net = {}
            for pin in channel["pins"]:
                by_net.setdefault(pin.net, []).append(pin)
            for net, pins in by_net.items():
                ty0, ty1 = channel["tracks"][net]
                via_y = (ty0 + ty1) / 2
                pins.sort(key=lambda pin: pin.x)
                for a, b in zip(pins, pins[1:]):
                    if b.x - a.x < 0.8:
                        canvas.rect("met1", a.x - 0.16, via_y - 0.16, b.x + 0.16, via_y + 0.16)
            for net in channel["spans"]:
                x0, x1 = self.extent(channel, net)
                ty0, ty1 = channel["tracks"][net]
                canvas.rect("met2", x0, ty0, x1, ty1)
                for tx0, tx1 in self.trunks.get(net, []):
                    cut_array(canvas, "via2", tx0, ty0, tx1, ty1, 0.2, 0.4, 0.1)

        for net, spots in self.trunks.items():
            ys = [y for channel in self.channels if net in channel["tracks"] for y in channel["tracks"][net]]
            for tx0, tx1 in spots:
                canvas.rect("met3", tx0, min(ys), tx1, max(ys))

    def trunk_top(self, net):
        return max(y for channel in self.channels if net in channel["tracks"] for y in channel["tracks"][net])

    def extent(self, channel, net):
        x0, x1 = channel["spans"][net]
        x0, x1 = x0 - 0.1, x1 + 0.1
        for tx0, tx1 in self.trunks.get(net, []):
            x0, x1 = min(x0, tx0), max(x1, tx1)
        return x0, x1

    def pack(self, channel):
        """Left-edge packing of nets into tracks, bottom up.

        Where a pin from below and a pin from above of two nets sit at nearly
        the same x, the lower pin's net must take the lower track, or the two
        risers would cross.
        """
        spans = {net: self.extent(channel, net) for net in channel["spans"]}
        below = {net: set() for net in spans}
        ups = [pin for pin in channel["pins"] if not pin.down]
        downs = [pin for pin in channel["pins"] if pin.down]
        for up in ups:
            for down in downs:
                clear = (max(up.width, 0.32) + max(down.width, 0.32)) / 2 + 0.15
                if up.net != down.net and abs(up.x - down.x) < clear:
                    below[down.net].add(up.net)

        lead = getattr(self, "lead", [])
        pairs = getattr(self, "pairs", {})
        rank = lambda n: (lead.index(n) if n in lead else len(lead), spans[n][0], n)
        order = []
        waiting = set(spans)
        while waiting:
            ready = [net for net in waiting if not (below[net] & waiting)]
            if not ready:
                raise ValueError(f"risers cross in a channel, among {sorted(waiting)}")
            # a net waits for its partner, so that the two can share a track
            together = [net for net in ready if pairs.get(net) not in waiting or pairs.get(net) in ready]
            net = min(together or ready, key=rank)
            order.append(net)
            waiting.remove(net)
            partner = pairs.get(net)
            if partner in ready:
                order.append(partner)
                waiting.remove(partner)

        lanes = []
        where = {}

        def fits(index, group):
            return all(high + 1.0 < a or b + 1.0 < low
                       for low, high in (spans[net] for net in group) for a, b in lanes[index]["spans"])

        for net in order:
            if net in where:
                continue
            group = [net]
            partner = pairs.get(net)
            if partner in spans and partner not in where and below[partner] <= set(where):
                group.append(partner)
            first = max((where[other] + 1 for member in group for other in below[member]), default=0)
            for index in range(first, len(lanes)):
                if fits(index, group):
                    break
            else:
                lanes.append({"nets": [], "spans": []})
                index = len(lanes) - 1
            for member in group:
                lanes[index]["nets"].append(member)
                lanes[index]["spans"].append(spans[member])
                where[member] = index
        y = channel["bottom"]
        for lane in lanes:
            width = max(self.width_of(net, channel["row"]) for net in lane["nets"])
            for net in lane["nets"]:
                channel["tracks"][net] = (snap(y), snap(y + width))
            y += width + TRACK_SPACE
        channel["top"] = y - TRACK_SPACE

    def flatten(self):
        self.canvas.cell.flatten(-1, True)

    # ------------------------------------------------------------------
    # Labels
    # ------------------------------------------------------------------

    def label(self, net, text=None, where="trunk"):
        """Label a net on its trunk, or on a track at its start or centre."""
        text = text or net
        if net in self.trunks and where == "trunk":
            tx0, tx1 = self.trunks[net][-1]
            ys = [y for channel in self.channels if net in channel["tracks"] for y in channel["tracks"][net]]
            self.canvas.label("met3", (tx0 + tx1) / 2, max(ys) - 0.2, text)
            return
        for channel in self.channels:
            if net in channel["tracks"]:
                ty0, ty1 = channel["tracks"][net]
                x0, x1 = channel["spans"][net]
                x = {"centre": (x0 + x1) / 2, "end": x1 - 0.1}.get(where, x0 + 0.1)
                self.canvas.label("met2", x, (ty0 + ty1) / 2, text)
                return
        raise KeyError(net)


def first_spacing(place, layout, rows):
    """Place a block at the first device gap of a row whose risers do not cross.

    place(layout, gap) raises ValueError where two risers would cross; each
    trial is drawn into a scratch layout, and the one that fits into layout.
    """
    for step in range(20):
        gap = DEVICE_GAP + 0.1 * step
        try:
            place(db.Layout(), gap)
        except ValueError:
            continue
        return place(layout, gap)
    raise ValueError(f"no spacing of {rows} keeps their risers apart")

