#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# the same margin as the kit's Magic rules give pSD around rhigh poly
MARGIN_UM = 0.18


def main(argv=None):
    parser = argparse.ArgumentParser(description="nSD and EXTBlock over every rhigh cell of a GDS file")
    parser.add_argument("gds")
    args = parser.parse_args(argv)

    path = Path(args.gds)
    if not path.is_file():
        print(f"error: no such file: {path}")
        return 1
    layout = db.Layout()
    layout.read(str(path))
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    marks = [layout.layer(*NSD), layout.layer(*EXTBLOCK)]

    # Magic writes rhigh without these two layers, and reads a resistor back only where both lie
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh") or cell.shapes(polyres).is_empty():
            continue
        body = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))
        cover = db.Region(body.bbox()).sized(round(MARGIN_UM / layout.dbu))
        for mark in marks:
            cell.shapes(mark).insert(cover)
        count += 1
    if count == 0:
        print(f"error: no rhigh cell in {path}")
        return 1
    layout.write(str(path))
    print(f"{path}: nSD and EXTBlock added to {count} rhigh cell(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
