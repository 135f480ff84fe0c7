# ----------------------------------------------------------------------------
# views.py  generates the PNG view of each drawn block in doc/
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom up, with their colours
SHOWN = [
    ((64, 20), 0xc8c8ff),   # nwell
    ((65, 20), 0x30b030),   # diff
    ((65, 44), 0x1f7f1f),   # tap
    ((66, 20), 0xd03030),   # poly
    ((67, 20), 0xc090f0),   # li
    ((68, 20), 0x3070ff),   # met1
    ((69, 20), 0xe040e0),   # met2
    ((70, 20), 0x20c0c0),   # met3
    ((89, 44), 0xb0b000),   # capm
    ((71, 20), 0xf0a020),   # met4
]


def render(gds, png, width=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    for (number, datatype), colour in SHOWN:
        if layout.find_layer(number, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if number != 64 else 1
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main():
    names = sys.argv[1:] or ["lvlshift", "hbridge", "rgc_sink", "dac6", "discharge", "stim_core"]
    for name in names:
        render(Path("build/gds") / f"{name}.gds", Path("doc") / f"layout_{name}.png")


if __name__ == "__main__":
    main()
