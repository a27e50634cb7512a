"""Figures of the booster bench: boosted level, droop until the decision and to the end of the phase."""

import argparse
import os
import sys

import numpy as np

from measure.waveform import MeasureError, crossings, read_table, value_at

COLUMNS = ["vaab_v", "clkb_v", "vdd_v"]

# VAAB is read this long before CLKB returns high, ahead of the falling plate
END_GUARD = 0.5e-6


def measure(table, decision_us, expected):
    time = table["time"]
    vdd = float(np.median(table["vdd_v"]))
    half = vdd / 2

    starts = crossings(time, table["clkb_v"], half, rising=False)
    ends = crossings(time, table["clkb_v"], half, rising=True)
    phases = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            phases.append((start, later[0]))
    if len(phases) != expected:
        raise MeasureError(f"{len(phases)} boosted phases, expected {expected}")

    peaks, decisions, finals = [], [], []
    for start, end in phases:
        decision = start + decision_us * 1e-6
        if decision > end - END_GUARD:
            raise MeasureError("the decision time lies beyond the boosted phase")
        window = (time >= start) & (time <= end - END_GUARD)
        if not np.any(window):
            raise MeasureError("no samples inside a boosted phase")
        peaks.append(table["vaab_v"][window].max())
        decisions.append(value_at(time, table["vaab_v"], decision)[0])
        finals.append(value_at(time, table["vaab_v"], end - END_GUARD)[0])

    peaks, decisions, finals = map(np.array, (peaks, decisions, finals))
    return {
        "vaab_peak_v": float(peaks.max()),
        "vaab_decision_v": float(decisions.min()),
        "boost_factor": float(peaks.min() / vdd),
        "droop_pct": float(np.max((peaks - decisions) / peaks) * 100),
        "droop_end_pct": float(np.max((peaks - finals) / peaks) * 100),
        "phases": len(phases),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="wrdata table (default: $SIGNOFF_DIR/booster.dat)")
    parser.add_argument("--decision-us", type=float, default=15.0, help="decision instant after the boost")
    parser.add_argument("--expect", type=int, default=8, help="boosted phases the bench makes")
    args = parser.parse_args(argv)

    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "booster.dat")
    try:
        figures = measure(read_table(path, COLUMNS), args.decision_us, args.expect)
    except MeasureError as error:
        print(f"booster measure failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
