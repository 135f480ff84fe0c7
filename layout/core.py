# ----------------------------------------------------------------------------
# core.py  GDS of the drawn blocks and the stim_core top cell
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))

import dac6
import discharge
import hbridge
import lvlshift
import rgc_sink
import stim_core

BLOCKS = {
    "hbridge": hbridge.draw,
    "lvlshift": lvlshift.draw,
    "rgc_sink": rgc_sink.draw,
    "discharge": discharge.draw,
    "dac6": dac6.draw,
    "stim_core": stim_core.draw,
}


def write(name, draw, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = draw(layout)
    keep = {canvas.cell.cell_index()} | set(canvas.cell.called_cells())
    for cell in list(layout.each_cell()):
        if cell.cell_index() not in keep:
            cell.delete()
    layout.write(str(folder / f"{name}.gds"), options())


def options():
    """GDS written without time stamps, so that a build repeats byte for byte."""
    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    save.gds2_write_timestamps = False
    return save


def main():
    folder = Path("build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    names = sys.argv[1:] or list(BLOCKS)
    for name in names:
        write(name, BLOCKS[name], folder)


if __name__ == "__main__":
    main()
