"""Figures of the weights bench: the dac's group weights from its carries, DNL, INL and missing codes.

Carry k is D_k = (v(2^k) - v(2^k - 1)) / (g VREF / 256), the step of TOP - REFP between its two
codes, both on one sample at 2^k LSB, over the plate gain g, the change of that reading per volt of
input between the samples of code 16 at 8 and 24 LSB. The weights add up from bit 0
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
COLUMNS = ["code", "vin_v", "vref_v", "top_v", "refp_v"]
TABLE = "weights.dat"

# the deck's schedule, two codes on each sample: code 2^k - 1 then 2^k at 2^k LSB for each carry,
# then code 16 and the input's own code at 8 and at 24 LSB
SCHEDULE = [(code, 2 ** carry) for carry in range(BITS) for code in (2 ** carry - 1, 2 ** carry)]
SCHEDULE += [(16, 8), (8, 8), (16, 24), (24, 24)]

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
    if rows != len(SCHEDULE):
        raise MeasureError(f"{rows} readings, expected {len(SCHEDULE)}")

    vref = float(np.median(table["vref_v"]))
    if not vref > 0:
        raise MeasureError(f"reference of {vref} V")
    if np.any(np.abs(table["vref_v"] - vref) > 1e-4 * vref):
        raise MeasureError("the reference moves between readings")
    lsb = vref / CODES

    codes = table["code"]
    levels = table["vin_v"] / lsb
    for number, (code, level) in enumerate(SCHEDULE):
        if codes[number] != code:
            raise MeasureError(f"reading {number + 1} is code {codes[number]:g}, expected {code}")
        if abs(levels[number] - level) > LEVEL_TOLERANCE_LSB:
            raise MeasureError(f"reading {number + 1} sampled at {levels[number]:.4f} LSB, expected {level}")

    readings = table["top_v"] - table["refp_v"]

    # a higher input lowers the top plate
    low, high = GAIN_PAIR
    gain = (readings[low] - readings[high]) / (table["vin_v"][high] - table["vin_v"][low])
    if not np.isfinite(gain) or gain <= 0:
        raise MeasureError(f"plate gain of {gain}")

    carries = (readings[1:2 * BITS:2] - readings[0:2 * BITS:2]) / (gain * lsb)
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

    for (code, level), reading in zip(SCHEDULE, result["readings"]):
        print(f"# code {code} sampled at {level} LSB: top - refp {reading * 1e3:.5f} mV")
    for carry, step in enumerate(result["carries"]):
        print(f"# carry {carry}: {step:.5f} LSB")
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
