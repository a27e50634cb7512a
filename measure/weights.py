"""Figures of the weights bench: the dac's group weights from its carries, DNL, INL and missing codes.

Each carry code's level is L(c) = x + v(c) / g in LSB of VREF / 256, from the input x at which it
was sampled and its reading v of TOP - REFP, over the plate gain g, the change of that reading per
LSB of input between the samples of code 16 at 8 and 24 LSB. Both codes of carry k are read on one
sample at 2^k LSB, where carry k is D_k = L(2^k) - L(2^k - 1). A code read more than 2 LSB from
vcm (a broken array) is read again by the deck on a sample of its own near its level, and its last
reading counts. The weights add up from bit 0
(w_k = D_k + w_0 + ... + w_(k-1)), and the terminating unit, never switched, takes the rest of 256.
Code c starts at the sum of its set bits' weights. DNL is its width less 1 (codes 1 to 254, missing at
a width of 0 or less), and INL its distance from the line through the starts of codes 1 and 255
(endpoint INL), both in LSB of VREF / 256.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, read_table

BITS = 8
CODES = 2 ** BITS
COLUMNS = ["entry", "code", "vin_v", "vref_v", "top_v", "refp_v"]
TABLE = "weights.dat"

# the deck's schedule, two codes on each sample: code 2^k - 1 then 2^k at 2^k LSB for each carry,
# then code 16 and the input's own code at 8 and at 24 LSB
SCHEDULE = [(code, 2 ** carry) for carry in range(BITS) for code in (2 ** carry - 1, 2 ** carry)]
SCHEDULE += [(16, 8), (8, 8), (16, 24), (24, 24)]
CARRY_ENTRIES = 2 * BITS

# the deck's second passes, each of which reads any carry code again at most once
PASSES = 2

# code 16 at 8 and at 24 LSB: the top plate stays within 8 LSB of vcm, and the input step is wide
# enough that each sample's own offset, about 20 uV in mismatch runs, moves the gain by 0.04%
# a low code keeps the pair near vcm whatever the high groups weigh, and the plate's load is
# not linear far from vcm
GAIN_PAIR = (2 * BITS, 2 * BITS + 2)

# worst values closer than this are the same, so the lowest code of them is named
TIE_LSB = 1e-9

# an input level further than this from the schedule's is a deck that ran another schedule
LEVEL_TOLERANCE_LSB = 0.01


def transition_levels(weights):
    """T(c) for every code 0 to 255 from the eight group weights, bit 0 first."""
    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    return bits @ np.asarray(weights[:BITS], dtype=float)


def linearity(weights):
    levels = transition_levels(weights)
    widths = np.diff(levels)[1:]
    dnl = widths - 1
    codes = np.arange(1, CODES)
    line = levels[1] + (codes - 1) * (levels[-1] - levels[1]) / (CODES - 2)
    inl = levels[1:] - line
    missing = int(np.count_nonzero(widths <= 0))
    return dnl, inl, missing


def measure(table):
    rows = len(table["time"])
    if not len(SCHEDULE) <= rows <= len(SCHEDULE) + PASSES * CARRY_ENTRIES:
        raise MeasureError(f"{rows} readings, expected {len(SCHEDULE)} and at most "
                           f"{PASSES * CARRY_ENTRIES} more")

    vref = float(np.median(table["vref_v"]))
    if not vref > 0:
        raise MeasureError(f"reference of {vref} V")
    if np.any(np.abs(table["vref_v"] - vref) > 1e-4 * vref):
        raise MeasureError("the reference moves between readings")
    lsb = vref / CODES

    entries = table["entry"]
    codes = table["code"]
    inputs = table["vin_v"] / lsb
    for number, (code, level) in enumerate(SCHEDULE):
        if entries[number] != number:
            raise MeasureError(f"reading {number + 1} is entry {entries[number]:g}, expected {number}")
        if codes[number] != code:
            raise MeasureError(f"reading {number + 1} is code {codes[number]:g}, expected {code}")
        if abs(inputs[number] - level) > LEVEL_TOLERANCE_LSB:
            raise MeasureError(f"reading {number + 1} sampled at {inputs[number]:.4f} LSB, expected {level}")

    readings = table["top_v"] - table["refp_v"]

    # a higher input lowers the top plate
    low, high = GAIN_PAIR
    gain = (readings[low] - readings[high]) / (table["vin_v"][high] - table["vin_v"][low])
    if not np.isfinite(gain) or gain <= 0:
        raise MeasureError(f"plate gain of {gain}")

    # second passes: each row names the carry reading that it takes again
    latest = list(range(CARRY_ENTRIES))
    repeats = [0] * CARRY_ENTRIES
    for number in range(len(SCHEDULE), rows):
        entry = entries[number]
        if entry != int(entry) or not 0 <= entry < CARRY_ENTRIES:
            raise MeasureError(f"reading {number + 1} repeats entry {entry:g}, which is no carry reading")
        entry = int(entry)
        if codes[number] != SCHEDULE[entry][0]:
            raise MeasureError(f"reading {number + 1} is code {codes[number]:g}, "
                               f"expected {SCHEDULE[entry][0]} of entry {entry}")
        repeats[entry] += 1
        if repeats[entry] > PASSES:
            raise MeasureError(f"entry {entry} read again {repeats[entry]} times, at most {PASSES}")
        latest[entry] = number

    levels = inputs[latest] + readings[latest] / (gain * lsb)
    carries = levels[1::2] - levels[0::2]
    weights = []
    for carry in carries:
        weights.append(float(carry) + sum(weights))
    weights.append(CODES - sum(weights))

    dnl, inl, missing = linearity(weights)
    return {
        "weights": weights,
        "plate_gain": float(gain),
        "carries": [float(carry) for carry in carries],
        "dnl": dnl,
        "inl": inl,
        "missing_codes": missing,
        "readings": readings,
        "entries": entries.astype(int),
        "inputs": inputs,
        "vref": vref,
    }


def from_folder(folder):
    """Result of the deck's table in folder; raises MeasureError if it cannot give one."""
    return measure(read_table(Path(folder) / TABLE, COLUMNS))


def worst(values):
    """Index of the largest magnitude; of equal ones, within rounding, the first."""
    magnitude = np.abs(values)
    return int(np.flatnonzero(magnitude >= magnitude.max() - TIE_LSB)[0])


def figures(result):
    dnl, inl = result["dnl"], result["inl"]
    worst_dnl = worst(dnl)
    worst_inl = worst(inl)
    named = {
        "dnl_lsb": float(abs(dnl[worst_dnl])),
        "inl_lsb": float(abs(inl[worst_inl])),
        "missing_codes": result["missing_codes"],
        "carry_error_lsb": float(np.max(np.abs(np.array(result["carries"]) - 1))),
        "plate_gain": result["plate_gain"],
    }
    for bit, weight in enumerate(result["weights"]):
        named[f"weight_{bit}"] = weight
    # both arrays start at code 1
    named["dnl_code"] = worst_dnl + 1
    named["inl_code"] = worst_inl + 1
    return named


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", help="folder of the deck's table (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = from_folder(folder)
    except MeasureError as error:
        print(f"weights measure failed: {error}", file=sys.stderr)
        return 1

    for number, reading in enumerate(result["readings"]):
        entry = result["entries"][number]
        again = "" if number < len(SCHEDULE) else f", entry {entry} again"
        print(f"# code {SCHEDULE[entry][0]} sampled at {result['inputs'][number]:.4f} LSB{again}: "
              f"top - refp {reading * 1e3:.5f} mV")
    for carry, step in enumerate(result["carries"]):
        print(f"# carry {carry}: {step:.5f} LSB")
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
