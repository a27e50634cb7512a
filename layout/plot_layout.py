#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                    / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp")

MARGIN = 2.0


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a GDS layout in the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000, help="image width in pixels")
    args = parser.parse_args(argv)

    if not Path(args.gds).is_file():
        print(f"error: no such file: {args.gds}")
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    # labels off, because the port names a few um apart print over each other at this scale
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, 0)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    box = view.active_cellview().cell.dbbox().enlarged(MARGIN, MARGIN)
    view.zoom_box(box)
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
