#!/usr/bin/env python3
"""Writes doc/characteristics.rst from a signoff run of signoff/pitch_lift.toml."""

import argparse
import re
import sys
from pathlib import Path

from run_values import CORNERS, OFFSET_ROWS, TYPICAL, ValuesError, of_row, read

SUPPLY = {"tt_1v0_27c": 1.0, "ss_0v9_0c": 0.9, "ff_1v1_70c": 1.1}

EXTRACTED = "transistors, extracted core"
WHOLE = "transistors, extracted reference, core and dac"
REFERENCE = "transistors, extracted reference with the core and dac as loads"
DAC = "transistors, extracted dac, core and reference"

# row, parameter, condition, source; the worst is the largest unless the row has a minimum
ROWS = [
    ("codes_corners", "Code error", "sixteen DC inputs from 0.1 to 0.9 V", WHOLE),
    ("monotonic", "Code reversals", "sixteen rising inputs", WHOLE),
    ("low_supply", "Code error at 0.85 V", "VDD = VREF = 0.85 V, tt, 27 C", WHOLE),
    ("first_code", "First code after EN rises", "", WHOLE),
    ("enable_cut_drdy", "DRDY from a conversion cut by EN", "EN falls in cycle 8, tt", WHOLE),
    ("enable_cut_code", "Code error after EN returns", "tt", WHOLE),
    ("decision_correct", "Wrong decisions", "2 mV, common mode 0.2 to 0.8 V", EXTRACTED),
    ("decision_time", "Decision time", "2 mV, common mode 0.2 to 0.8 V, from the clock edge",
     EXTRACTED),
    ("offset_sigma", "Input offset, sigma", "untrimmed, 30 samples at tt, 15 at ss and ff",
     EXTRACTED),
    ("comparator_noise", "Comparator noise, rms", "estimate from .noise at the release point",
     "schematic shifter and latch, fixture"),
    ("vaab_decision", "Boosted rail at the decision", "lowest of eight boosts", EXTRACTED),
    ("vaab_peak", "Boosted rail, peak", "highest of eight boosts", EXTRACTED),
    ("ref_settle", "Reference settling", "within 5% after EN rises", REFERENCE),
    ("ref_startup", "Reference error after a supply ramp", "1 ms ramp with EN high, at 300 us",
     REFERENCE),
    ("power", "Power, converting", "1 kS/s, VDD and VREF, logic excluded, tt", WHOLE),
    ("standby", "Supply current, EN low", "VDD and VREF, clock running", WHOLE),
    ("dnl", "DNL, worst magnitude", "from the measured group weights, no mismatch", DAC),
    ("dnl_mismatch", "DNL, worst magnitude", "30 mismatch samples at tt", DAC),
    ("inl", "INL, worst magnitude", "endpoint, from the measured group weights, no mismatch", DAC),
    ("inl_mismatch", "INL, worst magnitude", "endpoint, 30 mismatch samples at tt", DAC),
    ("missing_codes", "Missing codes", "no mismatch, and 30 mismatch samples at tt", DAC),
    ("model_agreement", "Model against transistors", "largest code difference, sixteen inputs",
     "model and transistors"),
    ("model_sndr", "SNDR", "slow sine at -0.35 dBFS, 1024 codes, tt", "model"),
]

MINIMUM_ROWS = ("vaab_decision", "model_sndr")

# rows listed once with the rows that hold the same figure elsewhere
JOINED = {"offset_sigma": OFFSET_ROWS, "missing_codes": ("missing_codes", "missing_codes_mismatch")}

PARAMETERS = [
    ("offset_mv", "Comparator offset, no mismatch", "mV"),
    ("decision_us", "Decision time t0, 2 mV beyond the offset at 0.5 V", "us"),
    ("decision_200uv_us", "Decision time, 0.2 mV beyond the offset", "us"),
    ("tau_us", "Decision time constant tau", "us"),
    ("v_min_uv", "Smallest residue decided within the half period", "uV"),
    ("plate_gain", "Plate gain", ""),
    *[(f"weight_{bit}", f"Weight of bit {bit}", "LSB") for bit in range(8)],
    ("weight_8", "Weight of the terminating unit", "LSB"),
    ("noise_uv", "Comparator noise (estimate)", "uV"),
    ("integration_us", "Latch integration time", "us"),
    ("wakeup_us", "Wake-up delay", "us"),
    ("idd_on_na", "Supply current, converting", "nA"),
    ("idd_off_na", "Supply current, EN low", "nA"),
]

# the weights differ from the binary ones in the fourth digit
PRECISE = ("plate_gain", *(f"weight_{bit}" for bit in range(9)))

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


class TableError(Exception):
    pass


def read_values(path):
    """Each row's values and units by corner, one netlist for each row."""
    try:
        lines = read(path)
    except ValuesError as error:
        raise TableError(str(error)) from None
    values = {}
    for row in dict.fromkeys(line[0] for line in lines):
        for _, where, value, unit, _, _ in of_row(lines, row):
            values.setdefault(row, {}).setdefault(where.split()[0], []).append((value, unit))
    return values


def read_model(run, corner):
    path = run / "spec" / "model" / corner / "command.log"
    if not path.is_file():
        raise TableError(f"missing file {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def number(value, digits=4):
    if value == int(value) and abs(value) < 1e4:
        return str(int(value))
    return f"{value:.{digits}g}"


def table(headers, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [headers] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def characteristics(values):
    rows = []
    for name, parameter, condition, source in ROWS:
        names = JOINED.get(name, (name,))
        by_corner = {}
        unit = ""
        for row in names:
            if row not in values:
                raise TableError(f"no row {row} in the run's values")
            for corner, entries in values[row].items():
                by_corner.setdefault(corner, []).extend(value for value, _ in entries)
                unit = entries[0][1]
        everything = [value for corner_values in by_corner.values() for value in corner_values]
        worst = min if name in MINIMUM_ROWS else max
        typical = by_corner.get(TYPICAL)
        rows.append([parameter, condition, number(min(everything)),
                     number(worst(typical)) if typical else "", number(max(everything)), unit, source])
    return table(["Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Source"], rows,
                 [20, 26, 8, 8, 8, 6, 24])


def power(models):
    rows = []
    for corner in CORNERS:
        figures = models[corner]
        supply = SUPPLY[corner]
        parts = [figures[name] * supply for name in ("reference_on_na", "core_on_na", "dac_on_na", "vref_on_na")]
        rows.append([corner] + [number(part) for part in parts]
                    + [number(sum(parts)), number(figures["transistor_power_nw"])])
    return table(["Corner", "Reference", "Core", "DAC from VDD", "DAC from VREF", "Sum",
                  "Sixteen inputs"], rows, [16, 12, 12, 12, 12, 12, 14])


def parameters(models):
    rows = []
    for name, meaning, unit in PARAMETERS:
        digits = 6 if name in PRECISE else 4
        rows.append([meaning, unit] + [number(models[corner][name], digits) for corner in CORNERS])
    return table(["Parameter", "Unit", *CORNERS], rows, [34, 8, 14, 14, 14])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, type=Path, help="folder of the run (build/signoff/pitch_lift)")
    parser.add_argument("--run-name", required=True, help="the run, as the tables name it")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent / "characteristics.rst")
    args = parser.parse_args(argv)

    try:
        values = read_values(args.run / "spec" / "values.csv")
        models = {corner: read_model(args.run, corner) for corner in CORNERS}
        for corner, figures in models.items():
            missing = [name for name, _, _ in PARAMETERS if name not in figures]
            missing += [name for name in ("reference_on_na", "core_on_na", "dac_on_na", "vref_on_na",
                                          "transistor_power_nw") if name not in figures]
            if missing:
                raise TableError(f"the model bench at {corner} printed no {', '.join(missing)}")
        text = "\n".join([
            f"The figures below come from {args.run_name}. Min and max are taken over the three",
            "corners and every point of each row, and typ is the worst value at tt_1v0_27c.",
            "This file is generated by ``doc/characteristics.py``.",
            "",
            characteristics(values),
            "Power at each corner while converting at 1 kS/s, in nW, logic excluded. The blocks'",
            "shares come from the model bench's current deck (one conversion at mid-scale), and the",
            "sixteen inputs' figure from its conversion deck. The model's power is the current",
            "deck's sum, so it is not listed apart.",
            "",
            power(models),
            "Parameters that the model bench gave the model at each corner.",
            "",
            parameters(models),
        ])
    except TableError as error:
        print(f"characteristics: error: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
