# ----------------------------------------------------------------------------
# discharge.py  placement of the discharge switch and its driver
# ----------------------------------------------------------------------------

from devices import Canvas
from wiring import Block, Device, Row, first_spacing

PORTS = ["VDDH", "VSS", "ELA", "ELB", "DIS", "SAFE"]
GATES = ["GATEN", "GATEP"]

# Fingers of 25 um keep the gate in the schematic's model bin (20 um and up
# at L = 0.5 um). Each column lands on its track through a via1 array, since
# one device alone can carry the whole current at the ends of the swing.
FINGER_W = 25.0
RISER    = 0.5

# Load-current nets, for 1.17 mA: track and trunk widths in um
TRACKS = {"ELA": 3.0, "ELB": 3.0, "VDDH": 3.0, "VSS": 3.0}
TRUNKS = {"ELA": 3.0, "ELB": 3.0, "VDDH": 3.0, "VSS": 3.0}


def place(layout, driver_gap):
    canvas = Canvas(layout, "discharge")
    block = Block(canvas, widths=TRACKS, trunk_widths=TRUNKS, align="left")

    # NMOS of the gate, 4 fingers, and the n side of the driver
    block.add(Row("n", "VSS", [
        Device(FINGER_W, 0.5, 4, {"d": "ELA", "g": "GATEN", "s": "ELB"}, riser=RISER),
        Device(1.0, 0.5, 1, {"d": "NOROUT", "g": "DIS", "s": "VSS"}),
        Device(1.0, 0.5, 1, {"d": "NOROUT", "g": "SAFE", "s": "VSS"}),
        Device(1.0, 0.5, 1, {"d": "OROUT", "g": "NOROUT", "s": "VSS"}),
        Device(4.0, 0.5, 1, {"d": "GATEN", "g": "NOROUT", "s": "VSS"}),
        Device(8.0, 0.5, 1, {"d": "GATEP", "g": "OROUT", "s": "VSS"}),
    ], gap=driver_gap))

    # PMOS of the gate, 8 fingers, and the p side, upside down over the
    # same channel; its columns line up with the NMOS's, net for net
    block.add(Row("p", "VDDH", down=True, items=[
        Device(FINGER_W, 0.5, 8, {"d": "ELA", "g": "GATEP", "s": "ELB"}, riser=RISER),
        Device(2.0, 0.5, 1, {"d": "NORMID", "g": "DIS", "s": "VDDH"}),
        Device(2.0, 0.5, 1, {"d": "NOROUT", "g": "SAFE", "s": "NORMID"}),
        Device(2.0, 0.5, 1, {"d": "OROUT", "g": "NOROUT", "s": "VDDH"}),
        Device(8.0, 0.5, 1, {"d": "GATEN", "g": "NOROUT", "s": "VDDH"}),
        Device(8.0, 0.5, 1, {"d": "GATEP", "g": "OROUT", "s": "VDDH"}),
    ]))

    # the electrode trunks on the left, beside the gate's columns, and the
    # supplies and controls on the right
    block.build(trunk_nets=PORTS, order=["ELA", "ELB", "VDDH", "VSS", "DIS", "SAFE"], left=["ELA", "ELB"])
    block.flatten()
    for net in PORTS + GATES:
        block.label(net)
    return canvas


def draw(layout):
    """The switch, with the first spacing of the n drivers whose risers do not cross."""
    return first_spacing(place, layout, "the n drivers")
