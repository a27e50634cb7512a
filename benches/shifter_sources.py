#!/usr/bin/env python3
"""Writes netlists for the offset run of benches/shifter_sources.toml, with mismatch off
(mm_ok=0) on every device but the shifter's current sources: the extracted core from
build/extracted/core.spice, and the reference schematic."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TARGET = ROOT / "build" / "shifter_sources"
DEVICE = re.compile(r"^x\w*\s.*\b(sg13_hv_[np]mos|cap_cmim|rhigh|rppd)\b", re.IGNORECASE)
SHIFTER_OUTPUTS = {"shiftp", "shiftn"}
SOURCES = 8


def is_shifter_source(line):
    # pmos 1u/26.5u with its gate on ISNK_CORE and a shifter output on drain or source
    terminals = line.split()[1:5]
    return ("sg13_hv_pmos" in line and " l=26.5u" in line and terminals[1].lower() == "isnk_core"
            and SHIFTER_OUTPUTS & {terminals[0].lower(), terminals[2].lower()})


def switch_off(text, keep=lambda line: False):
    lines, kept = [], 0
    for line in text.splitlines():
        if DEVICE.match(line):
            if keep(line):
                kept += 1
            else:
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n", kept


def main():
    extracted = ROOT / "build" / "extracted" / "core.spice"
    if not extracted.is_file():
        print(f"no extracted core at {extracted}; run signoff extract signoff/core.toml core", file=sys.stderr)
        return 1
    TARGET.mkdir(parents=True, exist_ok=True)

    core, kept = switch_off(extracted.read_text(), is_shifter_source)
    if kept != SOURCES:
        print(f"found {kept} shifter current sources in {extracted}, expected {SOURCES}", file=sys.stderr)
        return 1
    (TARGET / "core.spice").write_text(core)

    reference, _ = switch_off((ROOT / "analog" / "reference.spice").read_text())
    (TARGET / "reference.spice").write_text(reference)
    return 0


if __name__ == "__main__":
    sys.exit(main())
