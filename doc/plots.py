#!/usr/bin/env python3
"""Writes the datasheet's plots from a signoff run of signoff/pitch_lift.toml."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spectrum import read_codes, sndr_db  # noqa: E402
from measure.weights import linearity  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402
from run_values import CORNERS, OFFSET_ROWS, TYPICAL, ValuesError, of_row, read  # noqa: E402

COLOURS = {"tt_1v0_27c": "tab:blue", "ss_0v9_0c": "tab:red", "ff_1v1_70c": "tab:green"}

CONVERSIONS = 16
BITS = 8
SINE_CYCLES = 13
SINE_RECORD = 1024
ENABLE_US = 50.0
WAKEUP_WINDOW_US = (40.0, 400.0)
SPECTRUM_FLOOR_DBFS = -120

SIZE_INCHES = (6.4, 4.0)
DPI = 100
FOOTER_HEIGHT = 0.04

CONVERSION_LINE = re.compile(r"# conversion (\d+): vin (\S+) V, ideal (-?\d+), transistors (-?\d+), model (-?\d+)\s*")


class PlotError(Exception):
    pass


class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        self._values = None

    def file(self, *parts):
        path = self.spec.joinpath(*parts)
        if not path.is_file():
            raise PlotError(f"missing file {path}")
        return path

    def bench_folder(self, bench, corner, conditions=()):
        """The one folder of a run of bench at corner under these conditions, found by its name's parts."""
        parent = self.spec / bench
        if not parent.is_dir():
            raise PlotError(f"missing folder {parent}")
        exact = parent / "_".join([corner, *(f"{name}_{value}" for name, value in conditions)])
        if exact.is_dir():
            return exact
        found = [path for path in sorted(parent.iterdir()) if path.is_dir() and _names(path.name, corner, conditions)
                 and "sample" not in path.name]
        if len(found) != 1:
            wanted = " ".join([corner, *(f"{name}={value}" for name, value in conditions)])
            raise PlotError(f"{len(found)} folders in {parent} for {wanted}, one needed" + _listing(parent))
        return found[0]

    def sample_folders(self, bench, corner, conditions, count):
        parent = self.spec / bench
        if not parent.is_dir():
            raise PlotError(f"missing folder {parent}")
        found = {}
        for path in parent.iterdir():
            match = re.search(r"sample_?(\d+)$", path.name)
            if path.is_dir() and match and _names(path.name, corner, conditions):
                found[int(match[1])] = path
        if len(found) != count:
            wanted = " ".join([corner, *(f"{name}={value}" for name, value in conditions)])
            raise PlotError(f"{len(found)} sample folders in {parent} for {wanted}, {count} expected" + _listing(parent))
        return [found[seed] for seed in sorted(found)]

    def values(self, row):
        """(corner, conditions, extra, value, unit) for each line of the row in values.csv, one netlist only."""
        if self._values is None:
            try:
                self._values = read(self.spec / "values.csv")
            except ValuesError as error:
                raise PlotError(str(error)) from None
        chosen = of_row(self._values, row)
        return [(*_where(where, place), value, unit) for _, where, value, unit, _, place in chosen]


def _where(text, place):
    point, _, extra = text.partition(",")
    words = point.split()
    if not words:
        raise PlotError(f"{place}: empty where")
    conditions = []
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise PlotError(f"{place}: cannot read {word!r} in where {text!r}")
        conditions.append((name, value))
    return words[0], tuple(conditions), extra.strip()


def _names(name, corner, conditions):
    if not (name == corner or name.startswith(corner + "_")):
        return False
    parts = name[len(corner):].split("_")
    for key, value in conditions:
        if not any(parts[index:index + 2] == [key, value] for index in range(len(parts))):
            return False
    return True


def _listing(parent):
    names = sorted(path.name for path in parent.iterdir())
    return f" (it holds: {', '.join(names[:12])}{', ...' if len(names) > 12 else ''})" if names else " (it is empty)"


def _number(text, place):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{place}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{place}: {text} is not finite")
    return value


# sources

def load_transfer(run):
    corners = {}
    for corner in CORNERS:
        path = run.file("model", corner, "command.log")
        points = {}
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            if not re.match(r"# conversion \d+:", line):
                continue
            match = CONVERSION_LINE.fullmatch(line)
            if not match:
                raise PlotError(f"{path}:{number}: cannot read {line!r}")
            vin = _number(match[2], f"{path}:{number}")
            ideal, transistors, model = int(match[3]), int(match[4]), int(match[5])
            points[int(match[1])] = (vin, transistors - ideal, model - ideal)
        if sorted(points) != list(range(1, CONVERSIONS + 1)):
            raise PlotError(f"{path}: {len(points)} conversion lines, {CONVERSIONS} expected")
        corners[corner] = np.array(sorted(points.values()))
    return corners


def load_decision_time(run):
    times = {}
    for corner, conditions, _, value, unit in run.values("decision_time"):
        if unit != "us":
            raise PlotError(f"decision_time at {corner} is in {unit!r}, us expected")
        at = dict(conditions)
        if set(at) != {"vcm", "vid"}:
            raise PlotError(f"decision_time at {corner} {conditions} lacks vcm or vid")
        point = (_number(at["vcm"], "decision_time vcm"), _number(at["vid"], "decision_time vid"))
        times.setdefault(corner, {})[point] = value
    if not times:
        raise PlotError(f"no decision_time row in {run.spec / 'values.csv'}")
    points = set().union(*(set(found) for found in times.values()))
    for corner in CORNERS:
        if corner not in times:
            raise PlotError(f"no decision_time at {corner} in {run.spec / 'values.csv'}")
        if missing := sorted(points - set(times[corner])):
            raise PlotError(f"decision_time at {corner} lacks vcm, vid = {missing}")
    if any((vcm, -vid) not in points for vcm, vid in points):
        raise PlotError("decision_time does not hold both input signs at every common mode")
    return times


def load_offset(run):
    sets = []
    for row in OFFSET_ROWS:
        lines = run.values(row)
        if not lines and row != OFFSET_ROWS[0]:
            print(f"plots: note: no {row} row in {run.spec / 'values.csv'}, so its samples are not drawn", file=sys.stderr)
            continue
        if not lines:
            raise PlotError(f"no {row} row in {run.spec / 'values.csv'}")
        if len(lines) != 1:
            raise PlotError(f"{len(lines)} {row} lines in {run.spec / 'values.csv'}, one expected")
        corner, conditions, extra, sigma, unit = lines[0]
        match = re.fullmatch(r"sigma of (\d+) samples", extra)
        if not match or unit != "mV":
            raise PlotError(f"{row} is not a sigma of samples in mV: {extra!r}, {unit!r}")

        # values.csv holds only the sigma, so each sample is read from its own run.log
        samples = []
        for folder in run.sample_folders("offset", corner, conditions, int(match[1])):
            log = folder / "run.log"
            if not log.is_file():
                raise PlotError(f"missing file {log}")
            found = set(re.findall(r"(?m)^vos_mv = (\S+)\s*$", log.read_text()))
            if len(found) != 1:
                raise PlotError(f"{log}: {len(found)} distinct vos_mv values, one expected")
            samples.append(_number(found.pop(), str(log)))
        if not math.isclose(statistics.stdev(samples), sigma, rel_tol=1e-6):
            raise PlotError(f"the samples of {row} give a sigma of {statistics.stdev(samples):.6g} mV, "
                            f"values.csv says {sigma:.6g} mV")
        sets.append((corner, dict(conditions), np.array(samples), sigma))
    if sets[0][0] != TYPICAL:
        raise PlotError(f"offset_sigma was run at {sets[0][0]}, not at {TYPICAL}")
    return sets


def load_wakeup(run):
    curves = {}
    for corner in CORNERS:
        path = run.bench_folder("wakeup", corner) / "wakeup.dat"
        if not path.is_file():
            raise PlotError(f"missing file {path}")
        with open(path) as stream:
            header = stream.readline().split()
        if header != ["time", "isrc_core", "isnk_core"]:
            raise PlotError(f"{path}: header {' '.join(header)!r}, expected 'time isrc_core isnk_core'")
        try:
            table = np.loadtxt(path, skiprows=1, ndmin=2)
        except ValueError as error:
            raise PlotError(f"{path}: {error}") from None
        if table.shape[1] != 3 or len(table) < 2 or not np.isfinite(table).all():
            raise PlotError(f"{path}: expected three finite columns")
        if table[-1, 0] * 1e6 < WAKEUP_WINDOW_US[1]:
            raise PlotError(f"{path} ends at {table[-1, 0] * 1e6:.0f} us, before {WAKEUP_WINDOW_US[1]:.0f} us")
        curves[corner] = table
    return curves


def load_spectrum(run):
    path = run.file("model", TYPICAL, "model_sine", "codes.txt")
    try:
        codes = read_codes(path)
        sndr = sndr_db(codes, SINE_CYCLES)
    except MeasureError as error:
        raise PlotError(str(error)) from None
    if len(codes) != SINE_RECORD:
        raise PlotError(f"{path}: {len(codes)} codes, {SINE_RECORD} expected")
    times = np.array([_number(line.split()[1], str(path)) for line in path.read_text().splitlines() if line.strip()])
    steps = np.diff(times)
    if len(steps) == 0 or steps.min() <= 0 or np.ptp(steps) > 1e-3 * np.median(steps):
        raise PlotError(f"{path}: the sample times are not evenly spaced")
    magnitude = np.abs(np.fft.rfft(codes - codes.mean()))
    if int(np.argmax(magnitude[1:])) + 1 != SINE_CYCLES:
        raise PlotError(f"{path}: the largest bin is {int(np.argmax(magnitude[1:])) + 1}, not the sine's {SINE_CYCLES}")
    for _, _, _, value, _ in run.values("model_sndr"):
        if abs(value - sndr) > 0.05:
            raise PlotError(f"{path} gives an SNDR of {sndr:.2f} dB, values.csv says {value:.4g} dB")
    return {"codes": codes, "rate": 1 / np.median(steps), "sndr": sndr, "magnitude": magnitude}


def _post_weights(folder):
    """The nine weights and the worst DNL and INL that the weights post printed in folder."""
    log = folder / "post.log"
    if not log.is_file():
        raise PlotError(f"missing file {log}")
    figures = dict(re.findall(r"(?m)^(weight_\d|dnl_lsb|inl_lsb) = (\S+)\s*$", log.read_text()))
    names = [f"weight_{bit}" for bit in range(BITS + 1)] + ["dnl_lsb", "inl_lsb"]
    if missing := [name for name in names if name not in figures]:
        raise PlotError(f"{log}: no {', '.join(missing)}")
    weights = [_number(figures[f"weight_{bit}"], str(log)) for bit in range(BITS + 1)]
    dnl, inl, _ = linearity(weights)
    for name, curve in (("dnl_lsb", dnl), ("inl_lsb", inl)):
        # the weights are printed to six digits, which moves the worst INL by a few 1e-4 LSB
        if abs(np.max(np.abs(curve)) - _number(figures[name], str(log))) > 1e-3:
            raise PlotError(f"{log}: the printed weights give a worst {name} of {np.max(np.abs(curve)):.6g}, "
                            f"the post printed {figures[name]}")
    return dnl, inl


def load_linearity(run):
    nominal = _post_weights(run.bench_folder("weights", TYPICAL))

    # a row that every sample must hold has one line a sample in values.csv
    try:
        lines = of_row(read(run.spec / "values.csv"), "dnl_mismatch")
    except ValuesError as error:
        raise PlotError(str(error)) from None
    seeds = []
    for _, where, _, _, _, place in lines:
        match = re.fullmatch(rf"{TYPICAL} sample (\d+)", where)
        if not match:
            raise PlotError(f"{place}: dnl_mismatch at {where!r}, not a sample at {TYPICAL}")
        seeds.append(int(match[1]))
    if not seeds or sorted(seeds) != list(range(1, len(seeds) + 1)):
        raise PlotError(f"dnl_mismatch samples {sorted(seeds)} in {run.spec / 'values.csv'}")
    samples = [_post_weights(folder) for folder in run.sample_folders("weights", TYPICAL, (), len(seeds))]
    return {"nominal": nominal, "samples": samples}


# figures

def draw_linearity(figure, record):
    axes = figure.subplots(2, 1, sharex=True)
    codes = {"DNL": np.arange(1, 2 ** BITS - 1), "INL": np.arange(1, 2 ** BITS)}
    for axis, (name, index) in zip(axes, (("DNL", 0), ("INL", 1))):
        spread = np.array([sample[index] for sample in record["samples"]])
        axis.fill_between(codes[name], spread.min(axis=0), spread.max(axis=0), color="0.8", step="mid",
                          label=f"range of {len(spread)} mismatch samples")
        axis.step(codes[name], record["nominal"][index], where="mid", color=COLOURS[TYPICAL], linewidth=0.8,
                  label="no mismatch")
        axis.axhline(0.5, color="0.4", linestyle=":", linewidth=0.8)
        axis.axhline(-0.5, color="0.4", linestyle=":", linewidth=0.8)
        axis.set_ylabel(f"{name} (LSB)")
        axis.set_ylim(-0.6, 0.6)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7, loc="upper right")
    axes[1].set_xlabel("code")
    axes[1].set_xlim(0, 2 ** BITS)
    axes[0].set_title(f"DNL and INL from the measured group weights, {TYPICAL}", fontsize=9)


def draw_transfer(figure, corners):
    axes = figure.subplots(len(corners), 1, sharex=True)
    limit = max(2, int(max(np.abs(points[:, 1:]).max() for points in corners.values())))
    for axis, (corner, points) in zip(axes, corners.items()):
        axis.axhline(0, color="0.8", linewidth=0.8)
        axis.plot(points[:, 0], points[:, 1], "o-", color=COLOURS[corner], markersize=5, linewidth=1, label="transistors")
        axis.plot(points[:, 0], points[:, 2], "x", color="black", markersize=6, label="model")
        axis.set_ylim(-limit - 0.5, limit + 0.5)
        axis.set_yticks(range(-limit, limit + 1))
        axis.text(0.01, 0.92, corner, transform=axis.transAxes, va="top", fontsize=8)
        axis.grid(True, color="0.92")
    axes[0].legend(loc="upper right", fontsize=8, ncols=2)
    axes[1].set_ylabel("Code error (LSB)")
    axes[-1].set_xlabel("Input voltage (V)")
    axes[0].set_title("Code error of the sixteen DC inputs", fontsize=10)


def draw_decision_time(figure, times):
    axis = figure.subplots()
    for corner in CORNERS:
        found = times[corner]
        common = sorted({vcm for vcm, _ in found})
        slower = [max(value for (vcm, _), value in found.items() if vcm == level) for level in common]
        axis.plot(common, slower, "-", color=COLOURS[corner], linewidth=1.2, label=corner)
        for (vcm, vid), value in found.items():
            axis.plot(vcm, value, "^" if vid > 0 else "v", color=COLOURS[corner], markersize=6, linestyle="none")
    step = max(abs(vid) for found in times.values() for _, vid in found) * 1e3
    axis.plot([], [], "^", color="0.4", linestyle="none", label=f"+{step:g} mV input")
    axis.plot([], [], "v", color="0.4", linestyle="none", label=f"-{step:g} mV input")
    axis.legend(fontsize=8, title="lines join the slower sign", title_fontsize=8)
    axis.set_xlabel("Input common mode (V)")
    axis.set_ylabel("Decision time (us)")
    axis.set_ylim(bottom=0)
    axis.grid(True, color="0.92")
    axis.set_title(f"Decision time on a {step:g} mV input", fontsize=10)


def draw_offset(figure, sets):
    axis = figure.subplots()
    edges = np.histogram_bin_edges(np.concatenate([samples for _, _, samples, _ in sets]), bins=12)
    for corner, _, samples, sigma in sets:
        label = f"{corner}, {len(samples)} samples, sigma {sigma:.2f} mV"
        if corner == TYPICAL:
            axis.hist(samples, bins=edges, color=COLOURS[corner], alpha=0.6, label=label)
        else:
            axis.hist(samples, bins=edges, histtype="step", color=COLOURS[corner], linewidth=1.5, label=label)
    axis.set_xlabel("Input offset (mV)")
    axis.set_ylabel("Samples")
    axis.yaxis.get_major_locator().set_params(integer=True)
    axis.legend(fontsize=8)
    common = sets[0][1].get("vcm")
    axis.set_title("Input offset, untrimmed" + f", common mode {common} V" * bool(common), fontsize=10)


def draw_wakeup(figure, curves):
    axis = figure.subplots()
    start, end = WAKEUP_WINDOW_US
    for corner, table in curves.items():
        time = table[:, 0] * 1e6
        shown = (time >= start) & (time <= end)
        axis.plot(time[shown], np.abs(table[shown, 1]) * 1e9, "-", color=COLOURS[corner], linewidth=1.2,
                  label=f"{corner} source")
        axis.plot(time[shown], np.abs(table[shown, 2]) * 1e9, "--", color=COLOURS[corner], linewidth=1.2,
                  label=f"{corner} sink")
    axis.axvline(ENABLE_US, color="0.5", linestyle=":", linewidth=1)
    axis.text(ENABLE_US + 3, 0.97, "enable", transform=axis.get_xaxis_transform(), va="top", fontsize=8, color="0.4")
    axis.set_xlim(start, end)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("Core bias current (nA)")
    axis.legend(fontsize=8, ncols=3, loc="lower right")
    axis.grid(True, color="0.92")
    axis.set_title("Reference core currents after enable rises", fontsize=10)


def draw_spectrum(figure, record):
    axis = figure.subplots()
    count = len(record["codes"])
    full_scale = 2 ** (BITS - 1) * count / 2
    frequency = np.arange(len(record["magnitude"])) * record["rate"] / count
    level = 20 * np.log10(np.maximum(record["magnitude"][1:], 1e-9 * full_scale) / full_scale)
    axis.plot(frequency[1:], level, "-", color=COLOURS[TYPICAL], linewidth=1,
              label=f"model at {TYPICAL}, SNDR {record['sndr']:.1f} dB")
    axis.set_xlim(0, record["rate"] / 2)
    axis.set_ylim(SPECTRUM_FLOOR_DBFS, 5)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Level (dBFS)")
    axis.legend(fontsize=8, loc="upper right")
    axis.grid(True, color="0.92")
    axis.set_title(f"Output spectrum, {count} codes at {record['rate']:.0f} S/s, no window", fontsize=10)


PLOTS = {
    "transfer": (load_transfer, draw_transfer, "code error against input voltage"),
    "decision_time": (load_decision_time, draw_decision_time, "decision time against common mode"),
    "offset": (load_offset, draw_offset, "offset histogram"),
    "wakeup": (load_wakeup, draw_wakeup, "reference core currents after enable"),
    "spectrum": (load_spectrum, draw_spectrum, "model output spectrum"),
    "linearity": (load_linearity, draw_linearity, "DNL and INL against code"),
}


def save(figure, path, run_name, about):
    figure.text(0.01, 0.01, run_name, fontsize=6.5, color="0.5", ha="left", va="bottom")
    figure.savefig(path, dpi=DPI, metadata={
        "Software": f"doc/plots.py (matplotlib {matplotlib.__version__})",
        "Description": f"pitch-lift {about}, written by doc/plots.py from {run_name}",
    })
    plt.close(figure)


def main(argv=None):
    plt.switch_backend("Agg")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="folder of the run, e.g. build/signoff/pitch_lift")
    parser.add_argument("--run-name", required=True, help="one line naming the run, printed under each plot")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    parser.add_argument("--only", help="some plots, with commas between them: " + ", ".join(PLOTS))
    args = parser.parse_args(argv)

    names = args.only.split(",") if args.only else list(PLOTS)
    if unknown := [name for name in names if name not in PLOTS]:
        parser.error(f"no plot {', '.join(unknown)}; there are {', '.join(PLOTS)}")
    if not args.run_name.strip():
        parser.error("--run-name is empty")
    run = Run(args.run)
    if not run.spec.is_dir():
        print(f"plots: error: missing folder {run.spec}", file=sys.stderr)
        return 1

    # every source is read before any file is written, so the plots in out always come from one run
    data, errors = {}, []
    for name in names:
        try:
            data[name] = PLOTS[name][0](run)
        except PlotError as error:
            errors.append(f"plots: error: {name}: {error}")
    if errors:
        print("\n".join(errors), file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        figure = plt.figure(figsize=SIZE_INCHES, layout="constrained")
        figure.get_layout_engine().set(rect=(0, FOOTER_HEIGHT, 1, 1 - FOOTER_HEIGHT))
        PLOTS[name][1](figure, data[name])
        path = out / f"{name}.png"
        save(figure, path, args.run_name, PLOTS[name][2])
        print(f"{path}: {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
