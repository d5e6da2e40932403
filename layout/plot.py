#!/usr/bin/env python3
"""Pictures of the drawn blocks"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
WIDTH = 640


def picture(gds, png):
    """Write a PNG of the whole top cell, with the kit's layer colours, at WIDTH pixels."""
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.bbox()
    height = max(160, int(WIDTH * box.height() / max(box.width(), 1)))
    view.save_image(str(png), WIDTH, height)


def main(args):
    if len(args) < 2 or len(args) % 2:
        print("usage: plot.py GDS PNG [GDS PNG ...]")
        return 2
    if not LAYERS.exists():
        print(f"plot: no layer properties at {LAYERS}")
        return 2
    for gds, png in zip(args[0::2], args[1::2]):
        if not Path(gds).is_file():
            print(f"plot: no GDS at {gds}")
            return 2
        print(f"plot: {gds} -> {png}")
        picture(gds, png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
