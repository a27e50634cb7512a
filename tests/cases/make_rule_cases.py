"""Writes the GDS cases of tests/test_rules.py into tests/cases/rules, which git ignores."""

import sys
from pathlib import Path

import klayout.db as db

OUT = Path(__file__).resolve().parent / "rules"

# SG13G2 layer/datatype pairs, as in the kit's layer properties
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


class Sketch:
    def __init__(self, top="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top, cell=None):
        cell = cell or self.top
        index = self.layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top, cell=None):
        self.box("Activ", left, bottom, right, top, cell)
        self.box("pSD", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2, cell)

    def nfet(self, left, bottom, right, top, cell=None, thick=False):
        self.box("Activ", left, bottom, right, top, cell)
        middle = (left + right) / 2
        self.box("GatPoly", middle - 0.25, bottom - 0.3, middle + 0.25, top + 0.3, cell)
        if thick:
            self.box("ThickGateOx", left - 0.5, bottom - 0.5, right + 0.5, top + 0.5, cell)

    def save(self, name):
        self.layout.write(str(OUT / f"{name}.gds"))


# tie and N+ 7 um apart and a narrow Metal1 line, kept clear of the features at x >= 100
def minimal(sketch):
    sketch.tie(0, 0, 2, 2)
    sketch.nfet(5, 0, 9, 2)
    sketch.box("Metal1", 0, 5, 0.2, 8)
    return sketch


def clean():
    sketch = Sketch()
    pair = sketch.layout.create_cell("nfet_pair")
    sketch.tie(0, 0, 2, 2, pair)
    sketch.nfet(5, 0, 14.34, 2, pair, thick=True)
    sketch.top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans()))
    sketch.top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(db.DTrans.M0, 0, 20)))

    # pMOS and ntap 29 um apart, which only holds if NWell is taken out of both
    sketch.box("NWell", 40, 0, 80, 10)
    sketch.box("Activ", 42, 2, 46, 4)
    sketch.box("pSD", 41.8, 1.8, 46.2, 4.2)
    sketch.box("Activ", 75, 2, 77, 4)

    sketch.box("Metal1", 200, 0, 200.31, 5)
    sketch.box("Metal1", 200.56, 1, 200.76, 3)
    sketch.box("Metal1", 200, 20, 210.5, 31)
    sketch.box("Metal1", 211.2, 20, 211.4, 31)

    sketch.box("Metal2", 300, 0, 300.4, 5)
    sketch.box("Metal2", 300.7, 1, 300.9, 3)
    sketch.box("Metal2", 300, 20, 310.5, 31)
    sketch.box("Metal2", 311.15, 20, 311.35, 31)

    sketch.box("Metal3", 400, 0, 400.4, 5)
    sketch.box("Metal3", 400.66, 1, 400.86, 3)

    sketch.box("Metal4", 450, 0, 450.2, 5)
    sketch.box("Metal4", 450.41, 0, 450.61, 5)

    sketch.box("TopMetal2", 500, 0, 505.5, 60)
    sketch.box("TopMetal2", 510.7, 2, 512.7, 57)
    return sketch


# N+ whose far edge is reach um from a 1 um tie
def latchup_reach(reach, thick=False):
    sketch = minimal(Sketch())
    sketch.tie(100, 0, 101, 1)
    sketch.nfet(110, 0, 101 + reach, 1, thick=thick)
    return sketch


# far corner 12 um across and 9 um up from the tie corner
def latchup_diagonal():
    sketch = minimal(Sketch())
    sketch.tie(100, 0, 101, 1)
    sketch.nfet(105, 5, 113, 10)
    return sketch


def latchup_order(reaches):
    sketch = minimal(Sketch())
    for count, reach in enumerate(reaches):
        left = 100 + 60 * count
        sketch.tie(left, 0, left + 1, 1)
        sketch.nfet(left + 3, 0, left + 1 + reach, 1)
    return sketch


def latchup_without_tie():
    sketch = Sketch()
    sketch.box("NWell", 0, 0, 10, 10)
    sketch.box("Activ", 2, 2, 6, 4)
    sketch.box("pSD", 1.8, 1.8, 6.2, 4.2)
    sketch.nfet(15, 2, 19, 4)
    sketch.box("Metal1", 0, 12, 0.2, 15)
    return sketch


# the tie next to the N+ sits under PWell.block, so the one 19 um away counts
def latchup_blocked_tie():
    sketch = minimal(Sketch())
    sketch.tie(100, 0, 101, 1)
    sketch.box("PWell.block", 99, -1, 102, 2)
    sketch.nfet(104, 0, 106, 1)
    sketch.tie(104, 19, 106, 20)
    return sketch


# wide line and a 0.2 um neighbour of the given run, at space
def wide_pair(sketch, layer, left, width, space, run, length=5.0):
    sketch.box(layer, left, 0, left + width, length)
    neighbour = left + width + space
    sketch.box(layer, neighbour, 1, neighbour + 0.2, 1 + run)


def wide_case(layer, width, space, run, length=5.0):
    sketch = minimal(Sketch())
    wide_pair(sketch, layer, 100, width, space, run, length)
    return sketch


def wide_order(layer, spaces):
    sketch = minimal(Sketch())
    for count, space in enumerate(spaces):
        wide_pair(sketch, layer, 100 + 10 * count, 0.4, space, 2.0)
    return sketch


# two wide lines side by side over their whole length
def wide_wide_case(layer, width, space, length=5.0):
    sketch = minimal(Sketch())
    sketch.box(layer, 100, 0, 100 + width, length)
    sketch.box(layer, 100 + width + space, 0, 100 + 2 * width + space, length)
    return sketch


# pairs 10 um apart, each named by its line widths left to right and its space
def pair_mix(layer, pairs):
    sketch = minimal(Sketch())
    widths = {"wide": 2.0, "narrow": 0.2}
    for count, (kind, space) in enumerate(pairs):
        left = 100 + 10 * count
        first, second = (widths[word] for word in kind.split())
        sketch.box(layer, left, 0, left + first, 5)
        sketch.box(layer, left + first + space, 0, left + first + space + second, 5)
    return sketch


# notches 0.23 um wide inside shapes of abutting boxes, and a wide and narrow pair 0.3 um apart
def notch_case(layer):
    sketch = minimal(Sketch())
    for left, arm in ((100, 2.0), (110, 0.2)):
        sketch.box(layer, left, -2, left + 2.23 + arm, 0)
        sketch.box(layer, left, 0, left + 2, 5)
        sketch.box(layer, left + 2.23, 0, left + 2.23 + arm, 5)
    wide_pair(sketch, layer, 120, 0.4, 0.3, 2.0)
    return sketch


# narrow arm joined to a wide line by a narrow bar and hooked back 0.23 um beside it, which the kit deck flags
def hook_case(layer):
    sketch = minimal(Sketch())
    sketch.box(layer, 100, 0, 102, 5)
    sketch.box(layer, 100, 5, 102.43, 5.2)
    sketch.box(layer, 102.23, 0, 102.43, 5)
    return sketch


# narrow tail of a wide line, 0.23 um from another wide line
def tail_case(layer):
    sketch = minimal(Sketch())
    sketch.box(layer, 100, 0, 102, 5)
    sketch.box(layer, 101.8, 5, 102, 12)
    sketch.box(layer, 102.23, 6, 104.23, 12)
    return sketch


def topmetal_case(width, space, run, inductor=False, wide=False):
    sketch = minimal(Sketch())
    sketch.box("TopMetal2", 100, 0, 100 + width, 60)
    neighbour = 100 + width + space
    sketch.box("TopMetal2", neighbour, 2, neighbour + (width if wide else 2), 2 + run)
    if inductor:
        sketch.box("IND", 95, -5, 100 + width + 1, 65)
    return sketch


def empty():
    return Sketch()


def without_activ():
    sketch = Sketch()
    sketch.box("pSD", 0, 0, 2, 2)
    sketch.box("Metal1", 0, 5, 0.2, 8)
    return sketch


def two_tops():
    sketch = minimal(Sketch())
    spare = sketch.layout.create_cell("SPARE")
    sketch.box("Metal1", 0, 0, 0.2, 3, spare)
    return sketch


def cases():
    found = {
        "clean": clean(),
        "lu_19p9": latchup_reach(19.9),
        "lu_20p1_thick": latchup_reach(20.1, thick=True),
        "lu_diagonal": latchup_diagonal(),
        "lu_order_near_far": latchup_order([8.0, 15.0]),
        "lu_order_far_near": latchup_order([15.0, 8.0]),
        "lu_no_tie": latchup_without_tie(),
        "lu_blocked_tie": latchup_blocked_tie(),
        "m1e_w031_s021": wide_case("Metal1", 0.31, 0.21, 1.1),
        "m1e_w031_s022": wide_case("Metal1", 0.31, 0.22, 1.1),
        "m1e_w029_s021": wide_case("Metal1", 0.29, 0.21, 1.1),
        "m1e_run09": wide_case("Metal1", 0.31, 0.21, 0.9),
        "m1f_w101_s059": wide_case("Metal1", 10.1, 0.59, 10.1, 12.0),
        "m2_order_a": wide_order("Metal2", [0.30, 0.27]),
        "m2_order_b": wide_order("Metal2", [0.27, 0.30]),
        "m1e_ww_s021": wide_wide_case("Metal1", 0.4, 0.21),
        "m1e_ww_s022": wide_wide_case("Metal1", 0.4, 0.22),
        "m1f_ww_s059": wide_wide_case("Metal1", 10.1, 0.59, 12.0),
        "m3e_ww_s023": wide_wide_case("Metal3", 2.0, 0.23),
        "m3e_ww_s024": wide_wide_case("Metal3", 2.0, 0.24),
        "m3e_ww_s050": wide_wide_case("Metal3", 2.0, 0.5),
        "m3_mix_a": pair_mix("Metal3", [("wide wide", 0.26), ("wide narrow", 0.28), ("narrow wide", 0.30)]),
        "m3_mix_b": pair_mix("Metal3", [("narrow wide", 0.30), ("wide narrow", 0.28), ("wide wide", 0.26)]),
        "m3_notch": notch_case("Metal3"),
        "m3_tail": tail_case("Metal3"),
        "m3_hook": hook_case("Metal3"),
        "empty": empty(),
        "no_activ": without_activ(),
        "two_tops": two_tops(),
    }
    for layer in ("Metal2", "Metal4"):
        tag = "m" + layer[-1]
        found[f"{tag}e_w040_s023"] = wide_case(layer, 0.40, 0.23, 1.1)
        found[f"{tag}e_w040_s024"] = wide_case(layer, 0.40, 0.24, 1.1)
        found[f"{tag}e_w038_s023"] = wide_case(layer, 0.38, 0.23, 1.1)
        found[f"{tag}e_run09"] = wide_case(layer, 0.40, 0.23, 0.9)
        found[f"{tag}f_w101_s059"] = wide_case(layer, 10.1, 0.59, 10.1, 12.0)
        found[f"{tag}f_w101_s060"] = wide_case(layer, 10.1, 0.60, 10.1, 12.0)
        found[f"{tag}f_w099_s059"] = wide_case(layer, 9.9, 0.59, 10.1, 12.0)
        found[f"{tag}f_run99"] = wide_case(layer, 10.1, 0.59, 9.9, 12.0)
    for layer in ("Metal3", "Metal5"):
        found[f"m{layer[-1]}e_w040_s023"] = wide_case(layer, 0.40, 0.23, 1.1)
    found["tm2_w51_s49"] = topmetal_case(5.1, 4.9, 51)
    found["tm2_w51_s50"] = topmetal_case(5.1, 5.0, 51)
    found["tm2_w49_s49"] = topmetal_case(4.9, 4.9, 51)
    found["tm2_run49"] = topmetal_case(5.1, 4.9, 49)
    found["tm2_ww_s49"] = topmetal_case(5.1, 4.9, 55, wide=True)
    found["tm2_inductor"] = topmetal_case(5.1, 4.9, 51, inductor=True)
    return found


def main():
    OUT.mkdir(exist_ok=True)
    for name, sketch in cases().items():
        sketch.save(name)
    db.Layout().write(str(OUT / "no_cells.gds"))
    (OUT / "zero_bytes.gds").write_bytes(b"")
    (OUT / "not_gds.gds").write_text("this is not a stream file\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
