# ----------------------------------------------------------------------------
# view.py  PNG of the routed sequencer for doc/
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from PIL import Image

WIDTH = 600


def main(argv):
    if len(argv) != 3:
        print("usage: view.py FINAL_ROUTING_PNG OUT_PNG", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        print(f"view: {source} is missing", file=sys.stderr)
        return 1

    # The flow's own picture, scaled down and cut to 64 colours to stay small
    image = Image.open(source).convert("RGB")
    image = image.resize((WIDTH, round(WIDTH * image.height / image.width)), Image.LANCZOS)
    image.quantize(colors=64).save(target, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
