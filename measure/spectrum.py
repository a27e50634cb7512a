"""SNDR of a coherently sampled sine from a record of output codes."""

import argparse
import sys

import numpy as np

from measure.waveform import MeasureError

# fewer points leave too few bins for the noise floor
MIN_SAMPLES = 256


def read_codes(path):
    """Codes from the third column of the model bench's code file (index, time, code)."""
    try:
        with open(path, encoding="ascii") as handle:
            rows = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from error
    codes = []
    for number, fields in enumerate(rows, start=1):
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 3")
        try:
            codes.append(int(fields[2]))
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    return np.array(codes)


def sndr_db(codes, cycles):
    """Signal to noise and distortion, with the sine in bin `cycles` and no window."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < MIN_SAMPLES:
        raise MeasureError(f"{count} samples, at least {MIN_SAMPLES} needed")
    if not 0 < cycles < count // 2:
        raise MeasureError(f"sine in bin {cycles} of a {count}-point record")
    if np.gcd(int(cycles), count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples repeat the same codes")

    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise MeasureError("no signal or no noise in the record")
    return 10 * np.log10(signal / rest)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="code file: index, time, code a line")
    parser.add_argument("--cycles", type=int, required=True, help="sine periods in the record")
    args = parser.parse_args(argv)
    try:
        value = sndr_db(read_codes(args.codes), args.cycles)
    except MeasureError as error:
        print(f"spectrum measure failed: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
