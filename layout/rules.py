#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ("Activ", "pSD", "Metal1")

LATCHUP_LIMIT = 20.0
LATCHUP_STEP = 0.01
DISK_SLACK = 0.5

# rule, layer, space limit, width above, run above, layer kept out of the wide part
WIDE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0, None),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0, None),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0, None),
    ("M2.f", "Metal2", 0.6, 10.0, 10.0, None),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0, None),
    ("M3.f", "Metal3", 0.6, 10.0, 10.0, None),
    ("M4.e", "Metal4", 0.24, 0.39, 1.0, None),
    ("M4.f", "Metal4", 0.6, 10.0, 10.0, None),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0, None),
    ("M5.f", "Metal5", 0.6, 10.0, 10.0, None),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, "IND"),
]

# spaces up to this many times the limit are reported, so a clean layout still shows its margin
SPACE_WINDOW = 5


class RuleError(Exception):
    pass


def number(value):
    return f"{value:.1f}" if value == int(value) else f"{value:g}"


def spec(name):
    layer, datatype = LAYERS[name]
    return f"{name} ({layer}/{datatype})"


class Design:
    def __init__(self, path, top_name=None):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"no such file: {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            reason = str(error).split(":")[0]
            raise RuleError(f"cannot read {path} ({reason})") from None
        if self.layout.cells() == 0:
            raise RuleError(f"{path} holds no cells")
        self.top = self.find_top(top_name)
        if self.top.bbox().empty():
            raise RuleError(f"top cell {self.top.name} holds no shapes")
        self.dbu = self.layout.dbu

    def find_top(self, top_name):
        if top_name:
            cell = self.layout.cell(top_name)
            if cell is None:
                raise RuleError(f"no cell named {top_name}")
            return cell
        tops = self.layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise RuleError(f"{len(tops)} top cells ({names}), name one with --top")
        return tops[0]

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))

    def where(self, box):
        center = box.center()
        return f"({center.x * self.dbu:.2f}, {center.y * self.dbu:.2f})"


# polygon holding the circle of the given radius (dbu), with every vertex at most 2 dbu outside it
def disk(radius):
    count = math.pi / math.acos(radius / (radius + DISK_SLACK))
    count = max(16, 4 * math.ceil(count / 4))
    reach = radius / math.cos(math.pi / count)
    points = []
    for step in range(count):
        angle = 2 * math.pi * step / count
        # rounding away from zero keeps every edge outside the circle
        x = math.copysign(math.ceil(abs(reach * math.cos(angle)) - 1e-9), math.cos(angle))
        y = math.copysign(math.ceil(abs(reach * math.sin(angle)) - 1e-9), math.sin(angle))
        points.append(db.Point(int(x), int(y)))
    return db.Polygon(points)


def band(edge, radius):
    length = math.hypot(edge.dx(), edge.dy())
    reach = radius if edge.dx() == 0 or edge.dy() == 0 else radius + 1
    normal_x = -edge.dy() / length * reach
    normal_y = edge.dx() / length * reach
    corners = []
    for point, side in ((edge.p1, 1), (edge.p2, 1), (edge.p2, -1), (edge.p1, -1)):
        corners.append(db.Point(round(point.x + side * normal_x), round(point.y + side * normal_y)))
    return db.Polygon(corners)


# the region within radius (dbu) of the ties
def grow(ties, radius):
    # disks on the vertices and bands along the edges; Region.minkowski_sum is far slower at large radii
    circle = disk(radius)
    pieces = []
    for polygon in ties.each():
        for edge in polygon.each_edge():
            pieces.append(circle.moved(edge.p1.x, edge.p1.y))
            pieces.append(band(edge, radius))
    return ties + db.Region(pieces)


def latchup(design):
    chip = db.Region(design.top.bbox())
    activ = design.region("Activ")
    psd = design.region("pSD")
    nwell = design.region("NWell")
    digisub = design.region("DigiSub")
    digisub_gap = digisub - digisub.sized(-max(1, design.to_dbu(0.001)))

    pwell = chip - design.region("PWell.block") - nwell - digisub_gap
    nplus = (activ - (psd + design.region("nSD.block"))) & pwell
    ties = (activ & psd) & pwell

    limit = f"limit {number(LATCHUP_LIMIT)}"
    if nplus.is_empty():
        return "LU.b no N+ active outside NWell, nothing to measure", True
    if ties.is_empty():
        return (f"LU.b worst_um = inf ({limit}, no pSD tie outside NWell for the N+ active "
                f"at {design.where(nplus.bbox())}) FAIL"), False

    def uncovered(radius):
        return nplus - (grow(ties, radius) if radius > 0 else ties)

    # bisection on the 0.01 um grid; the disk is a little larger than the circle, so the figure can read
    # up to 2 nm below the exact distance
    step = max(1, design.to_dbu(LATCHUP_STEP))
    extent = (nplus + ties).bbox()
    furthest = math.ceil(math.hypot(extent.width(), extent.height()) / step)
    low = 0
    high = min(furthest, design.to_dbu(LATCHUP_LIMIT) // step)
    # large disks are slow, so start from the limit and widen only on a failing layout
    while not uncovered(high * step).is_empty():
        if high >= furthest:
            raise RuleError("LU.b found N+ active beyond the layout extent from every tie")
        low, high = high, min(2 * high, furthest)
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle * step).is_empty():
            high = middle
        else:
            low = middle

    worst = high * step * design.dbu
    spot = design.where(uncovered(low * step).bbox())
    ok = worst <= LATCHUP_LIMIT + 1e-9
    line = f"LU.b worst_um = {worst:.2f} ({limit}) at {spot}"
    return line if ok else line + " FAIL", ok


# each merged polygon under its own property, which sizing and the boolean below carry over
def tagged(region):
    result = db.Region()
    for index, polygon in enumerate(region.each()):
        result.insert(db.PolygonWithProperties(polygon, {"polygon": index}))
    return result


def wide_space(design, rule, layer, limit, width, run, excluded):
    prefix = f"{rule} {layer}"
    metal = design.region(layer)
    if metal.is_empty():
        return f"{prefix} no shapes, nothing to measure", True

    metal = tagged(metal)
    wide = metal.not_(design.region(excluded), db.Region.NoPropertyConstraint) if excluded else metal
    half = design.to_dbu(width / 2)
    wide = wide.sized(-half).sized(half)
    if wide.is_empty():
        return f"{prefix} no line wider than {number(width)} um, nothing to measure", True

    # untagged, as in the kit deck, the check loses every pair whose metal side is itself wide, so two wide
    # lines were never measured. between polygons the tags keep those pairs; within one polygon the check
    # runs as in the deck, which flags a narrow arm hooked back beside a wide part but not a notch whose
    # closed end is wide. no pair can turn up in both sets.
    window = design.to_dbu(SPACE_WINDOW * limit)
    projection = design.to_dbu(run) + 1
    pairs = db.EdgePairs()
    for constraint in (db.Region.DifferentPropertiesConstraint, db.Region.SamePropertiesConstraint):
        pairs += metal.separation_check(wide, window, min_projection=projection, property_constraint=constraint)
    terms = f"limit {number(limit)}, width > {number(width)} um, run > {number(run)} um"
    if excluded:
        terms += f", {excluded} excluded"
    if pairs.is_empty():
        return f"{prefix} wide space_um > {window * design.dbu:.3f} ({terms})", True

    nearest = min(pairs.each(), key=lambda pair: pair.distance())
    ok = nearest.distance() >= design.to_dbu(limit)
    line = (f"{prefix} wide space_um = {nearest.distance() * design.dbu:.3f} ({terms}) "
            f"at {design.where(nearest.bbox())}")
    return line if ok else line + " FAIL", ok


def check(design):
    for name in REQUIRED:
        if design.region(name).is_empty():
            raise RuleError(f"{spec(name)} has no shapes in {design.top.name}")

    results = [latchup(design)]
    for rule in WIDE_RULES:
        results.append(wide_space(design, *rule))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS file")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file has several")
    args = parser.parse_args(argv)

    try:
        design = Design(args.gds, args.top)
        results = check(design)
    except RuleError as error:
        print(f"error: {error}")
        print("RULES FAIL")
        return 1

    for line, _ in results:
        print(line)
    passed = all(ok for _, ok in results)
    print("RULES PASS" if passed else "RULES FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
