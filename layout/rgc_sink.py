# ----------------------------------------------------------------------------
# rgc_sink.py  placement of the regulated-cascode sink
# ----------------------------------------------------------------------------

from devices import Canvas, cut_array, mim, via_stack
from wiring import Block, Device, MetalResistor, Row, first_spacing

PORTS = ["VDDH", "VSS", "IIN", "OUT", "VBP"]
PROBES = ["x", "xsense", "vcg", "tail", "ref", "mirror", "vbc"]

# ----------------------------------------------------------------------------
# Sizes, as in the schematic (um)
# ----------------------------------------------------------------------------

MIRROR_W,  MIRROR_L,  MIRROR_NF  = 40.0, 2.0, 2    # a unit of M1 and M2
CASCODE_W, CASCODE_L, CASCODE_NF = 50.0, 1.0, 2    # a unit of M3 and M4
INPUT_UNITS, OUTPUT_UNITS        = 2, 20
TAIL_W,    TAIL_L,    TAIL_UNITS = 2.0, 8.0, 12
PAIR_W,    PAIR_L,    PAIR_PIECES = 60.0, 4.0, 4   # a side of the pair
LOAD_W,    LOAD_L                = 4.0, 4.0
BIAS_P                           = (2.0, 8.0)
BIAS_N                           = (1.0, 8.0)
PROBE_W,   PROBE_L               = 0.5, 0.5
CAP_W,     CAP_L                 = 16.0, 16.0

# Load-current nets, for 1.17 mA: track and trunk widths in um
TRACKS = {"VSS": 3.0, "x": 2.0, "OUT": 3.0}
MIRROR_TRACKS = {"VSS": 6.0, "x": 6.0, "ref": 3.0}
CASCODE_TRACKS = {"VSS": 0.4, "ref": 3.0}
AUX_TRACKS = {"VSS": 0.4, "x": 0.4}
TRUNKS = {"VSS": 4.0, "x": 6.0, "OUT": 4.0, "ref": 3.0}


def unit_rows(input_nets, output_nets, dummy_nets, w, l, nf):
    """Two rows of units, inputs at the centre of each, a dummy at each end.

    Each row holds half of the output units and half of the inputs, so the
    inputs share the outputs' centroid in both directions.
    """
    per_row = OUTPUT_UNITS // 2
    rows = []
    for _ in range(2):
        units = [Device(w / nf, l, nf, output_nets) for _ in range(per_row)]
        middle = per_row // 2
        for _ in range(INPUT_UNITS // 2):
            units.insert(middle, Device(w / nf, l, nf, input_nets))
        rows.append([Device(w / nf, l, nf, dummy_nets)] + units + [Device(w / nf, l, nf, dummy_nets)])
    return rows


def place(layout, tail_gap):
    canvas = Canvas(layout, "rgc_sink")
    block = Block(canvas, widths=TRACKS, trunk_widths=TRUNKS, align="left")
    dummy = {"d": "VSS", "g": "VSS", "s": "VSS"}

    # 1:10 mirror, two rows facing one channel
    rows = unit_rows({"d": "ref", "g": "IIN", "s": "VSS"}, {"d": "x", "g": "IIN", "s": "VSS"}, dummy,
                     MIRROR_W, MIRROR_L, MIRROR_NF)
    block.add(Row("n", "VSS", rows[0], widths=MIRROR_TRACKS))
    block.add(Row("n", "VSS", rows[1], down=True))

    # cascodes, two rows facing one channel
    rows = unit_rows({"d": "IIN", "g": "vbc", "s": "ref"}, {"d": "OUT", "g": "vcg", "s": "x"}, dummy,
                     CASCODE_W, CASCODE_L, CASCODE_NF)
    block.add(Row("n", "VSS", rows[0], widths=CASCODE_TRACKS))
    block.add(Row("n", "VSS", rows[1], down=True))

    # amplifier load, cascode bias diode and the probe piece
    block.add(Row("n", "VSS", [
        Device(LOAD_W, LOAD_L, 1, {"d": "vcg", "g": "mirror", "s": "VSS"}),
        Device(LOAD_W, LOAD_L, 1, {"d": "mirror", "g": "mirror", "s": "VSS"}),
        Device(BIAS_N[0], BIAS_N[1], 1, {"d": "vbc", "g": "vbc", "s": "VSS"}),
        MetalResistor(PROBE_W, PROBE_L, {"a": "x", "b": "xsense"}),
    ], gap=1.0, widths=AUX_TRACKS))

    # pair, A B B A A B B A with a dummy at each end, in its own ring on VDDH
    piece = PAIR_W / PAIR_PIECES
    side_a = {"d": "vcg", "g": "xsense", "s": "tail"}
    side_b = {"d": "mirror", "g": "ref", "s": "tail"}
    pair_dummy = {"d": "VDDH", "g": "VDDH", "s": "VDDH"}
    pieces = [side_a, side_b, side_b, side_a] * (PAIR_PIECES // 2)
    pair = [Device(piece, PAIR_L, 1, nets) for nets in pieces]
    block.add(Row("p", "VDDH", [Device(piece, PAIR_L, 1, pair_dummy)] + pair
                  + [Device(piece, PAIR_L, 1, pair_dummy)]))

    # tail units in one row, with the cascode bias source at the end
    tail = [Device(TAIL_W, TAIL_L, 1, {"d": "tail", "g": "VBP", "s": "VDDH"}) for _ in range(TAIL_UNITS)]
    block.add(Row("p", "VDDH", tail + [Device(BIAS_P[0], BIAS_P[1], 1, {"d": "vbc", "g": "VBP", "s": "VDDH"})],
                  gap=tail_gap, down=True))

    # The trunks of the load current and of ref sit on the left, next to the
    # mirror and cascode rows, which are shorter than the tail row.
    block.build(trunk_nets=PORTS + PROBES, order=["VSS", "x", "ref", "OUT"] + PORTS + PROBES,
                left=["VSS", "x", "ref", "OUT"])

    # VSS of the 1:10 pair: one track under as wide a strip of met3, which
    # every source of both mirror rows reaches
    channel = block.channels[0]
    tx0, tx1 = block.extent(channel, "VSS")
    ty0, ty1 = channel["tracks"]["VSS"]
    trunk_x0, trunk_x1 = block.trunks["VSS"][0]
    cut_array(canvas, "via2", trunk_x1 + 0.2, ty0, tx1, ty1, 0.2, 0.4, 0.1)
    canvas.rect("met3", tx0, ty0, tx1, ty1)

    # compensation capacitor above the rows, top plate to vcg on met4
    cap_x = min(row.ring[0] for row in block.rows) + 2.0
    cap_y = block.top + 4.0
    top, bottom = mim(canvas, cap_x, cap_y, CAP_W, CAP_L)
    strap = cap_y + CAP_L / 2
    vcg_x0, vcg_x1 = block.trunks["vcg"][-1]
    vss_x0, vss_x1 = block.trunks["VSS"][0]
    canvas.rect("met4", top[2] - 1.0, strap - 1.0, vcg_x1, strap + 1.0)
    canvas.rect("met3", vcg_x0, block.trunk_top("vcg"), vcg_x1, strap + 1.0)
    cut_array(canvas, "via3", vcg_x0, strap - 1.0, vcg_x1, strap + 1.0, 0.2, 0.4, 0.1)
    low = cap_y - 2.5
    via_stack(canvas, bottom[2] - 1.2, low - 1.0, bottom[2], bottom[1] + 0.5, "met2", "met3")
    canvas.rect("met2", min(vss_x0, bottom[2] - 1.2), low - 1.0, max(vss_x1, bottom[2]), low + 0.2)
    canvas.rect("met3", vss_x0, block.trunk_top("VSS"), vss_x1, low + 0.2)
    cut_array(canvas, "via2", vss_x0, low - 1.0, vss_x1, low + 0.2, 0.2, 0.4, 0.1)

    block.flatten()
    for net in PORTS + PROBES:
        block.label(net)
    return canvas


def draw(layout):
    """The sink, with the first spacing of the tail row whose risers do not cross the pair's."""
    return first_spacing(place, layout, "the tail row")
