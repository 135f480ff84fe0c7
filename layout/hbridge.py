# ----------------------------------------------------------------------------
# hbridge.py  placement of the H-bridge, dummy leg and drivers
# ----------------------------------------------------------------------------

from devices import Canvas
from wiring import Block, Device, Resistor, Row, first_spacing

PORTS = ["VDDH", "VSS", "ELA", "ELB", "SNK", "TOP_A", "TOP_B", "BOT_A", "BOT_B", "DUMMY"]
GATES = ["GTOPA", "GTOPB", "GBOTA", "GBOTB", "GDUMP", "GDUMN"]

# Load-current nets, for 1.17 mA: track and trunk widths in um
TRACKS = {"ELA": 6.0, "ELB": 6.0, "SNK": 6.0, "VDDH": 6.0, "DUMMYTOP": 2.0, "DUMMYBOT": 2.0, "VSS": 1.0}
TRUNKS = {"ELA": 4.0, "ELB": 4.0, "VDDH": 4.0, "DUMMYTOP": 2.0, "DUMMYBOT": 2.0, "VSS": 1.0}


def mirrored(devices, names):
    """The B side: the A side's devices in reverse order, flipped, renamed."""
    flipped = []
    for device in reversed(devices):
        nets = {role: names.get(net, net) for role, net in device.nets.items()}
        first = device.first
        if device.nf % 2:
            first = "d" if first == "s" else "s"
        pad = "left" if device.pad == "right" else "right"
        flipped.append(Device(device.w, device.l, device.nf, nets, pad=pad, first=first))
    return flipped


def hold_n(tag, source):
    return [
        Device(1.0, 0.5, 1, {"d": f"FAST{tag}", "g": source, "s": "VSS"}),
        Device(1.0, 0.5, 1, {"d": f"SLOW{tag}", "g": source, "s": "VSS"}),
        Device(2.0, 0.5, 1, {"d": f"ON{tag}", "g": f"FAST{tag}", "s": f"MID{tag}"}),
        Device(2.0, 0.5, 1, {"d": f"MID{tag}", "g": f"SLOW{tag}", "s": "VSS"}),
    ]


def hold_p(tag, source):
    return [
        Device(1.0, 0.5, 1, {"d": f"FAST{tag}", "g": source, "s": "VDDH"}),
        Device(0.42, 8.0, 1, {"d": f"SLOW{tag}", "g": source, "s": "VDDH"}),
        Device(4.0, 4.0, 1, {"d": "VDDH", "g": f"SLOW{tag}", "s": "VDDH"}),
        Device(2.0, 0.5, 1, {"d": f"ON{tag}", "g": f"FAST{tag}", "s": "VDDH"}),
        Device(2.0, 0.5, 1, {"d": f"ON{tag}", "g": f"SLOW{tag}", "s": "VDDH"}),
    ]


A_TO_B = {
    "ELA": "ELB", "GTOPA": "GTOPB", "GBOTA": "GBOTB", "PREBOTA": "PREBOTB",
    "TOP_A": "TOP_B", "BOT_A": "BOT_B",
    "FASTTA": "FASTTB", "SLOWTA": "SLOWTB", "ONTA": "ONTB", "MIDTA": "MIDTB",
    "FASTBA": "FASTBB", "SLOWBA": "SLOWBB", "ONBA": "ONBB", "MIDBA": "MIDBB",
}


def place(layout, driver_gap):
    canvas = Canvas(layout, "hbridge")
    block = Block(canvas, widths=TRACKS, trunk_widths=TRUNKS)

    # dummy leg resistor, 860 Ohm
    block.add(Row("r", "VSS", [
        Resistor(5.73, 14, {"bottom": "DUMMYBOT", "top": "DUMMYTOP", "ring": "VSS"}),
    ]))

    # bottom switches and the dummy leg's NMOS, 13 fingers of 10 um each
    bottom_a = [Device(10, 0.5, 13, {"d": "ELA", "g": "GBOTA", "s": "SNK"}, pad="left")]
    block.add(Row("n", "VSS", bottom_a
                  + [Device(10, 0.5, 13, {"d": "DUMMYBOT", "g": "GDUMN", "s": "SNK"})]
                  + mirrored(bottom_a, A_TO_B), gap=1.5))

    # top switches, 26 fingers of 10 um, and the dummy leg's PMOS
    top_a = [Device(10, 0.5, 26, {"d": "ELA", "g": "GTOPA", "s": "VDDH"}, pad="left")]
    block.add(Row("p", "VDDH", top_a
                  + [Device(10, 0.5, 4, {"d": "DUMMYTOP", "g": "GDUMP", "s": "VDDH"})]
                  + mirrored(top_a, A_TO_B), gap=1.5, down=True))

    # drivers and hold cells, n side
    drivers_n = (hold_n("TA", "TOP_A") + hold_n("BA", "BOT_A") + [
        Device(5.0, 0.5, 2, {"d": "GTOPA", "g": "ONTA", "s": "VSS"}),
        Device(2.0, 0.5, 1, {"d": "PREBOTA", "g": "ONBA", "s": "VSS"}),
        Device(5.0, 0.5, 2, {"d": "GBOTA", "g": "PREBOTA", "s": "VSS"}),
    ])
    dummy_n = hold_n("D", "DUMMY") + [
        Device(4.0, 0.5, 1, {"d": "GDUMP", "g": "OND", "s": "VSS"}),
        Device(2.0, 0.5, 1, {"d": "PREDUMN", "g": "OND", "s": "VSS"}),
        Device(5.0, 0.5, 2, {"d": "GDUMN", "g": "PREDUMN", "s": "VSS"}),
    ]
    block.add(Row("n", "VSS", drivers_n + dummy_n + mirrored(drivers_n, A_TO_B)))

    # drivers and hold cells, p side
    drivers_p = (hold_p("TA", "TOP_A") + hold_p("BA", "BOT_A") + [
        Device(5.0, 0.5, 2, {"d": "GTOPA", "g": "ONTA", "s": "VDDH"}),
        Device(4.0, 0.5, 1, {"d": "PREBOTA", "g": "ONBA", "s": "VDDH"}),
        Device(5.0, 0.5, 4, {"d": "GBOTA", "g": "PREBOTA", "s": "VDDH"}),
    ])
    dummy_p = hold_p("D", "DUMMY") + [
        Device(4.0, 0.5, 1, {"d": "GDUMP", "g": "OND", "s": "VDDH"}),
        Device(4.0, 0.5, 1, {"d": "PREDUMN", "g": "OND", "s": "VDDH"}),
        Device(5.0, 0.5, 4, {"d": "GDUMN", "g": "PREDUMN", "s": "VDDH"}),
    ]
    block.add(Row("p", "VDDH", drivers_p + dummy_p + mirrored(drivers_p, A_TO_B), gap=driver_gap, down=True))

    # Each switch row faces its partner across one channel. Trunks of A nets
    # sit on the left, of B nets on the right, and of shared ones on both
    # sides; ELA and ELB stay in the switch channel and are labelled at its
    # two ends.
    left = [net for net in A_TO_B if net != "ELA"]
    order = [net for pair in A_TO_B.items() for net in pair]
    block.build(order=order + ["VDDH", "VSS"], left=left, both=["VDDH", "VSS"], lead=["ELA", "ELB"],
                pairs=A_TO_B)
    block.flatten()
    places = {"SNK": "centre", "ELA": "start", "ELB": "end"}
    for net in PORTS + GATES:
        block.label(net, where=places.get(net, "trunk"))
    return canvas


def draw(layout):
    """The bridge, with the first spacing of the p drivers whose risers do not cross."""
    return first_spacing(place, layout, "the p drivers")
