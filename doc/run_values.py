"""The figures of a signoff run's values.csv, read once for the datasheet's plots and tables."""

import csv

CORNERS = ("tt_1v0_27c", "ss_0v9_0c", "ff_1v1_70c")
TYPICAL = "tt_1v0_27c"

# the offset rows of the slow and fast corners join the typical one
OFFSET_ROWS = ("offset_sigma", "offset_sigma_slow", "offset_sigma_fast")

# a row held to more than one netlist is listed once for each; the datasheet takes the first here
NETLIST_ORDER = ("layout", "configured", "schematic")

HEADER = ["row", "where", "value", "unit", "netlist"]


class ValuesError(Exception):
    """A values file that is missing or can't be read."""


def read(path):
    """Every line as (row, where, value, unit, netlist, place), place naming the file and line."""
    if not path.is_file():
        raise ValuesError(f"missing file {path}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise ValuesError(f"{path} does not start with the line {','.join(HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise ValuesError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ValuesError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
        values.append((fields[0], fields[1], value, fields[3], fields[4], f"{path}:{number}"))
    return values


def of_row(values, row):
    """The lines of one row, from one netlist only."""
    chosen = [line for line in values if line[0] == row]
    netlists = {line[4] for line in chosen}
    if len(netlists) > 1:
        preferred = min(netlists, key=lambda name: NETLIST_ORDER.index(name) if name in NETLIST_ORDER
                        else len(NETLIST_ORDER))
        chosen = [line for line in chosen if line[4] == preferred]
    return chosen
