# ----------------------------------------------------------------------------
# single.py  one device of each kind, for the rule decks
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))

from devices import Canvas, mim, res_high_po, res_m1
from wiring import Block, Device, Row


def mos_cell(layout, name, kind):
    canvas = Canvas(layout, name)
    supply = "VSS" if kind == "n" else "VDDH"
    block = Block(canvas)
    block.add(Row(kind, supply, [Device(4, 1, 2, {"s": "S", "d": "D", "g": "G"})]))
    block.build()
    block.flatten()
    for net in ("S", "D", "G", supply):
        block.label(net)
    return canvas


def poly_cell(layout):
    canvas = Canvas(layout, "single_res_high_po")
    heads, outer = res_high_po(canvas, 2, 3, 5.73, 14)
    for head, net in zip(heads, ("A", "B")):
        canvas.label("met1", (head[0] + head[2]) / 2, (head[1] + head[3]) / 2, net)
    canvas.rect("mcon", outer[0] + 0.06, outer[1] + 0.06, outer[0] + 0.23, outer[1] + 0.23)
    canvas.rect("met1", outer[0] + 0.0, outer[1] + 0.0, outer[0] + 0.29, outer[1] + 0.35)
    canvas.label("met1", outer[0] + 0.145, outer[1] + 0.2, "VSS")
    return canvas


def metal_cell(layout):
    canvas = Canvas(layout, "single_res_m1")
    low, high = res_m1(canvas, 0, 0, 0.5, 0.5)
    canvas.label("met1", 0.25, low[1] + 0.15, "A")
    canvas.label("met1", 0.25, high[3] - 0.15, "B")
    return canvas


def mim_cell(layout):
    canvas = Canvas(layout, "single_mim")
    top, bottom = mim(canvas, 0, 0, 16, 16)
    canvas.label("met4", 8, 8, "T")
    canvas.label("met3", bottom[2] - 0.5, 8, "B")
    return canvas


def main():
    out = Path("build/gds")
    out.mkdir(parents=True, exist_ok=True)
    makers = {
        "single_nfet": lambda layout: mos_cell(layout, "single_nfet", "n"),
        "single_pfet": lambda layout: mos_cell(layout, "single_pfet", "p"),
        "single_res_high_po": poly_cell,
        "single_res_m1": metal_cell,
        "single_mim": mim_cell,
    }
    for name, make in makers.items():
        layout = db.Layout()
        layout.dbu = 0.001
        canvas = make(layout)
        for cell in list(layout.each_cell()):
            if cell.cell_index() != canvas.cell.cell_index() and cell.parent_cells() == 0:
                cell.delete()
        layout.write(str(out / f"{name}.gds"))


if __name__ == "__main__":
    main()
