"""Figures of the conversion bench: code error, monotonicity, first code, power, plate voltages."""

import argparse
import os
import sys

import numpy as np

from measure.waveform import MeasureError, crossings, read_table, value_at

BITS = 8
DATA_BITS = [f"d{bit}" for bit in range(BITS - 1, -1, -1)]
COLUMNS = ["en_v", "vin_v", "smp_clkb_v", "drdy_v", "top_v", "refp_v", "vdd_v", "vref_v",
           "q_vdd", "q_vref"] + DATA_BITS

# dout is read this long after drdy rises; drdy stays high for a whole clock
READ_DELAY = 5e-6


def ideal_codes(vin, vref):
    full_scale = 2 ** BITS
    return np.clip(np.floor(vin / vref * full_scale), 0, full_scale - 1).astype(int)


def code_reversals(vin, codes):
    order = np.argsort(vin, kind="stable")
    return int(np.count_nonzero(np.diff(codes[order]) < 0))


def measure(table, expected):
    time = table["time"]
    half = float(np.median(table["vdd_v"])) / 2

    en_rises = crossings(time, table["en_v"], half)
    if len(en_rises) == 0:
        raise MeasureError("enable never rises")
    enable = en_rises[0]

    ready = crossings(time, table["drdy_v"], half)
    ready = ready[ready > enable]
    if len(ready) != expected:
        raise MeasureError(f"{len(ready)} conversions, expected {expected}")

    # the sample is held when the sampling booster clock returns high
    sample_ends = crossings(time, table["smp_clkb_v"], half)
    sample_ends = sample_ends[sample_ends > enable]
    held = []
    for moment in ready:
        earlier = sample_ends[sample_ends < moment]
        if len(earlier) == 0:
            raise MeasureError(f"no sampling phase before the code at {moment:.6g} s")
        held.append(earlier[-1])
    held = np.array(held)

    bits = np.array([value_at(time, table[name], ready + READ_DELAY) > half for name in DATA_BITS])
    weights = 2 ** np.arange(BITS - 1, -1, -1)
    codes = (weights[:, None] * bits).sum(axis=0).astype(int)

    vin = value_at(time, table["vin_v"], held)
    vref = value_at(time, table["vref_v"], held)
    ideal = ideal_codes(vin, vref)
    error = codes - ideal

    figures = {
        "max_error_lsb": int(np.max(np.abs(error))),
        "code_reversals": code_reversals(vin, codes),
        "first_code_ms": (ready[0] - enable) * 1e3,
        "conversions": len(ready),
    }

    # average power over whole conversions, from the charge integrals
    if len(ready) >= 2:
        start, stop = ready[0], ready[-1]
        charge_vdd = np.diff(value_at(time, table["q_vdd"], [start, stop]))[0]
        charge_vref = np.diff(value_at(time, table["q_vref"], [start, stop]))[0]
        vdd = float(np.median(table["vdd_v"]))
        vref_mean = float(np.median(table["vref_v"]))
        figures["power_nw"] = (charge_vdd * vdd + charge_vref * vref_mean) / (stop - start) * 1e9

    figures["first_top_v"] = float(value_at(time, table["top_v"], held[0])[0])
    figures["first_refp_v"] = float(value_at(time, table["refp_v"], held[0])[0])
    plates = np.concatenate([value_at(time, table["top_v"], held), value_at(time, table["refp_v"], held)])
    figures["plate_min_v"] = float(plates.min())
    figures["plate_max_v"] = float(plates.max())

    rows = list(zip(vin, vref, codes, ideal))
    return figures, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="wrdata table (default: $SIGNOFF_DIR/conversion.dat)")
    parser.add_argument("--expect", type=int, default=16, help="conversions the bench makes")
    args = parser.parse_args(argv)

    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "conversion.dat")
    try:
        figures, rows = measure(read_table(path, COLUMNS), args.expect)
    except MeasureError as error:
        print(f"conversion measure failed: {error}", file=sys.stderr)
        return 1

    for number, (vin, vref, code, ideal) in enumerate(rows, start=1):
        print(f"# conversion {number}: vin {vin:.4f} V, vref {vref:.4f} V, code {code}, ideal {ideal}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
