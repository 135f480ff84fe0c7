# ----------------------------------------------------------------------------
# lvlshift.py  placement of the level shifter
# ----------------------------------------------------------------------------

from devices import Canvas
from wiring import Block, Device, Row

PORTS = ["VDDH", "VDDL", "VSS", "VBN", "SAFE", "IN", "OUT", "OUT_B"]
PROBES = ["X", "Y"]


def draw(layout):
    canvas = Canvas(layout, "lvlshift")
    block = Block(canvas)

    # pull-downs, reset and the n side of the buffers
    block.add(Row("n", "VSS", [
        Device(0.42, 0.5, 1, {"d": "OUTX1", "g": "X", "s": "VSS"}),
        Device(1.0, 0.5, 1, {"d": "OUTX2", "g": "OUTX1", "s": "VSS"}),
        Device(2.0, 0.5, 2, {"d": "OUT", "g": "OUTX2", "s": "VSS"}),
        Device(4.0, 0.5, 2, {"d": "ENABLE", "g": "IN", "s": "VSS"}),
        Device(4.0, 0.5, 1, {"d": "LIMITX", "g": "SAFE_B", "s": "ENABLE"}),
        Device(4.0, 1.0, 1, {"d": "X", "g": "VBN", "s": "LIMITX"}),
        Device(4.0, 1.0, 1, {"d": "Y", "g": "VBN", "s": "LIMITY"}),
        Device(4.0, 0.5, 2, {"d": "LIMITY", "g": "VDDL", "s": "IN"}),
        Device(1.0, 0.5, 1, {"d": "Y", "g": "SAFE", "s": "VSS"}),
        Device(0.5, 0.5, 1, {"d": "SAFE_B", "g": "SAFE", "s": "VSS"}),
        Device(0.42, 0.5, 1, {"d": "OUTY1", "g": "Y", "s": "VSS"}),
        Device(1.0, 0.5, 1, {"d": "OUTY2", "g": "OUTY1", "s": "VSS"}),
        Device(2.0, 0.5, 2, {"d": "OUT_B", "g": "OUTY2", "s": "VSS"}),
    ]))

    # latch, reset inverter and the p side of the buffers, upside down so
    # that both rows share one channel
    block.add(Row("p", "VDDH", down=True, items=[
        Device(0.42, 0.5, 1, {"d": "OUTX1", "g": "X", "s": "VDDH"}),
        Device(2.0, 0.5, 1, {"d": "OUTX2", "g": "OUTX1", "s": "VDDH"}),
        Device(4.0, 0.5, 2, {"d": "OUT", "g": "OUTX2", "s": "VDDH"}),
        Device(0.42, 3.0, 1, {"d": "X", "g": "Y", "s": "VDDH"}),
        Device(0.42, 3.0, 1, {"d": "Y", "g": "X", "s": "VDDH"}),
        Device(1.0, 0.5, 1, {"d": "SAFE_B", "g": "SAFE", "s": "VDDH"}),
        Device(0.42, 0.5, 1, {"d": "OUTY1", "g": "Y", "s": "VDDH"}),
        Device(2.0, 0.5, 1, {"d": "OUTY2", "g": "OUTY1", "s": "VDDH"}),
        Device(4.0, 0.5, 2, {"d": "OUT_B", "g": "OUTY2", "s": "VDDH"}),
    ]))

    block.build()
    block.flatten()
    for net in PORTS + PROBES:
        block.label(net)
    return canvas
