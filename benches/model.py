"""Model bench: the real-number model against the transistors at one corner."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from measure import conversion, spectrum, weights  # noqa: E402
from measure.waveform import MeasureError, read_table  # noqa: E402

INPUTS = 16
OFFSET_STEPS = 10
OFFSET_SPAN = 0.015

# decision law: t0 at LAW_INPUT_V beyond the offset, tau from the decade down to SMALL_INPUT_V
LAW_INPUT_V = 2e-3
SMALL_INPUT_V = 0.2e-3
HALF_PERIOD_US = 31.25
WEIGHTS = 9

# the transistor conversion is stopped at the first code further than this from the model's
# code for the same input; the largest difference can then only grow, so nothing is hidden
# from a row that allows less, and a broken array costs a conversion, not sixteen
STOP_LSB = 4

# slow sine for the model's spectrum: a prime number of periods in 1024 conversions
SINE_CONVERSIONS = 1024
SINE_CYCLES = 13
SINE_AMPLITUDE = 0.48
SINE_SEED = 7

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
CODE = re.compile(r"^sar_ctrl dout (\d+)\s*$")
INPUT_LEVEL = re.compile(r"\{([0-9.]+)\+shift\}")
FAILURE = re.compile(r"timestep too small|simulation(\(s\))? aborted|^\s*error\b|\berror:", re.IGNORECASE)


class BenchError(Exception):
    """A deck or a model run that gave no usable figure."""


# wall time of each deck run, for the log
DECK_SECONDS = {}


def listed_subcircuits(netlist):
    names = set()
    for line in netlist.read_text().splitlines():
        match = re.match(r"^\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match:
            names.add(match.group(1).lower())
    return names


def expand(path):
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            lines.extend(expand((path.parent / match.group(1).strip("\"'")).resolve()))
        else:
            lines.append(line)
    return lines


def without_subcircuits(lines, names):
    kept = []
    skipping = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        elif not skipping:
            kept.append(line)
        if skipping and keyword == ".ends":
            skipping = False
    return kept


# a deck is built as signoff builds one: its header, the cells' netlist, and the deck without
# the listed cells' own subcircuits
def build_deck(source, folder, params, names, extracted):
    lines = expand(source)
    title, body = lines[0], without_subcircuits(lines[1:], names)
    body = [line.replace("$ROOT", str(ROOT)) for line in body]

    # the extracted core is flat, so its inner nets are named after their path
    if extracted:
        body = [re.sub(r"\b(xdut)\.(x\w+)\.(\w+)", r"\1.\2_\3", line, flags=re.IGNORECASE) for line in body]

    end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
    overrides = [f".param {name}={value}" for name, value in params.items()]
    deck = ([title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
            + body[:end] + overrides + body[end:])

    path = folder / f"{source.stem}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def run_deck(name, source, params=None, required=(), watch=None):
    """Runs one deck; watch, if given, sees each line of the log as ngspice writes it and
    stops the run by returning true. A stopped run gives no figures."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    names = listed_subcircuits(netlist)
    extracted = "comparator" not in names
    deck = build_deck(ROOT / source, folder, params or {}, names, extracted)

    log = folder / "run.log"
    stopped = False
    start = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   errors="replace")
        for line in process.stdout:
            handle.write(line)
            if watch is not None and watch(line):
                stopped = True
                process.kill()
                break
        process.stdout.close()
        returncode = process.wait()
        if stopped:
            handle.write(f"\n# stopped by the model bench: {watch.reason()}\n")
    DECK_SECONDS[name] = time.monotonic() - start
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if FAILURE.search(line)]
    if failed or (returncode != 0 and not stopped):
        raise BenchError(f"{name}: ngspice exit {returncode}, {failed[:3]} (see {log})")
    if stopped:
        return folder, None

    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [figure for figure in required if figure not in figures]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in {log}")
    return folder, figures


class CodeWatch:
    """Reads each code that sar_ctrl publishes during the transistor conversion and asks for
    a stop at the first one more than STOP_LSB from the model's code for the same input."""

    def __init__(self, expected):
        self.expected = list(expected)
        self.codes = []

    def __call__(self, line):
        match = CODE.match(line)
        if match is None:
            return False
        self.codes.append(int(match.group(1)))
        number = len(self.codes) - 1
        return number < len(self.expected) and abs(self.codes[-1] - self.expected[number]) > STOP_LSB

    def reason(self):
        number = len(self.codes)
        return (f"conversion {number} gave code {self.codes[-1]}, the model {self.expected[number - 1]}, "
                f"more than {STOP_LSB} LSB apart")


def deck_inputs(source):
    """The input levels of the conversion deck, in the order in which it applies them."""
    levels = []
    for line in source.read_text().splitlines():
        for match in INPUT_LEVEL.finditer(line):
            value = float(match.group(1))
            if not levels or levels[-1] != value:
                levels.append(value)
    if len(levels) != INPUTS:
        raise BenchError(f"{source}: {len(levels)} input levels, expected {INPUTS}")
    return levels


def check_offset(vos_mv):
    """A search that ends at an edge of its range has not found the offset."""
    edge = 1e3 * OFFSET_SPAN * (1 - 2.0 ** -OFFSET_STEPS)
    if not math.isfinite(vos_mv) or abs(vos_mv) >= edge - 1e-6:
        raise BenchError(f"offset {vos_mv} mV at the edge of the search range of +-{1e3 * OFFSET_SPAN:g} mV")


def slower_sign(delays):
    """The sign, 1 or -1, whose decision at LAW_INPUT_V took longer, the positive one on a tie."""
    return 1 if delays[1] >= delays[-1] else -1


def decision_law(t0, small):
    """tau in us from the decision times at LAW_INPUT_V (t0) and at SMALL_INPUT_V, both beyond the
    offset on the same side."""
    for value in (t0, small):
        if not 0 < value < HALF_PERIOD_US:
            raise BenchError(f"decision time of {value} us, expected one within the half period")
    tau = (small - t0) / math.log(LAW_INPUT_V / SMALL_INPUT_V)
    if tau <= 0:
        raise BenchError(f"a decision at {SMALL_INPUT_V * 1e3:g} mV ({small} us) is no slower than at "
                         f"{LAW_INPUT_V * 1e3:g} mV ({t0} us), so the law has no time constant")
    return tau


def v_min_v(t0_us, tau_us):
    """Smallest comparator input that the law still decides within the half period."""
    return LAW_INPUT_V * math.exp(-(HALF_PERIOD_US - t0_us) / tau_us)


def decision_deck(vos, beyond):
    """Decision time in us and the deck's figures for an input this far beyond the offset."""
    name = f"decision_{'plus' if beyond > 0 else 'minus'}_{round(abs(beyond) * 1e6)}uv"
    _, decision = run_deck(name, "benches/decision.sp", {"vcm": 0.5, "vid": vos + beyond, "vos": vos},
                           ["wrong", "delay_us", "release_us", "latch_p_release_v", "latch_n_release_v",
                            "vaab_release_v", "trel", "tsplit"])
    if decision["wrong"] != 0:
        raise BenchError(f"{name}: decided wrongly or not at all, so it gives no decision time")
    print(f"# {name}: {decision['delay_us']:.4f} us")
    return decision["delay_us"], decision


def comparator_decks():
    """Offset and the three decision decks, one after another on one core."""
    parameters = {}

    _, offset = run_deck("offset", "benches/offset.sp",
                         {"vcm": 0.5, "search_steps": OFFSET_STEPS, "search_span": OFFSET_SPAN}, ["vos_mv"])
    check_offset(offset["vos_mv"])
    parameters["offset_mv"] = offset["vos_mv"]
    vos = offset["vos_mv"] * 1e-3

    delays = {}
    for sign in (1, -1):
        delays[sign], decision = decision_deck(vos, sign * LAW_INPUT_V)
        if sign > 0:
            release = decision

    # at tt and ss the two signs gave the same tau within 4%, so the small input is run on the
    # slower side alone
    slower = slower_sign(delays)
    small, _ = decision_deck(vos, slower * SMALL_INPUT_V)
    parameters["decision_us"] = delays[slower]
    parameters["decision_200uv_us"] = small
    parameters["tau_us"] = decision_law(delays[slower], small)
    parameters["v_min_uv"] = v_min_v(delays[slower], parameters["tau_us"]) * 1e6
    parameters["vaab_release_v"] = release["vaab_release_v"]
    parameters["latch_p_release_v"] = release["latch_p_release_v"]
    parameters["latch_n_release_v"] = release["latch_n_release_v"]
    parameters["integration_us"] = (release["tsplit"] - release["trel"]) * 1e6
    return parameters


def check_weights(result):
    """The nine group weights and the plate gain as the model takes them."""
    try:
        group = [float(value) for value in result["weights"]]
        plate_gain = float(result["plate_gain"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"weights deck gave no usable weights: {error!r}") from error
    if len(group) != WEIGHTS or not all(math.isfinite(value) for value in group):
        raise BenchError(f"weights deck gave {group}, expected {WEIGHTS} finite weights")
    if not (math.isfinite(plate_gain) and plate_gain > 0):
        raise BenchError(f"weights deck gave a plate gain of {plate_gain}")
    return group, plate_gain


def supply_decks():
    """Wake-up, current and weights decks, one after another on the second core."""
    parameters = {}
    _, wakeup = run_deck("wakeup", "benches/wakeup.sp", {}, ["settle_us"])
    parameters["wakeup_us"] = wakeup["settle_us"]

    blocks = ["reference_on_na", "core_on_na", "dac_on_na", "vref_on_na"]
    _, current = run_deck("current", "benches/current.sp", {}, ["idd_on_na", "idd_off_na", *blocks])
    for name in ["idd_on_na", "idd_off_na", *blocks]:
        parameters[name] = current[name]

    folder, _ = run_deck("weights", "benches/weights.sp")
    try:
        result = weights.from_folder(folder)
    except MeasureError as error:
        raise BenchError(f"weights: {error}") from error
    group_weights, plate_gain = check_weights(result)
    parameters["plate_gain"] = plate_gain
    for number, value in enumerate(group_weights):
        parameters[f"weight_{number}"] = value
    return parameters


def noise_deck(parameters):
    """The noise estimate at the release values of the decision deck."""
    _, noise = run_deck("noise", "benches/noise.sp",
                        {"vaab": parameters["vaab_release_v"], "latch_p": parameters["latch_p_release_v"],
                         "latch_n": parameters["latch_n_release_v"], "vcm": 0.5,
                         "tint": parameters["integration_us"] * 1e-6},
                        ["noise_uv"])
    return noise["noise_uv"]


def noise_and_sine(parameters, supply):
    """The noise deck, then at tt the model's sine with that noise; None where no sine is run."""
    noise_uv = noise_deck(parameters)
    if os.environ.get("SIGNOFF_PROCESS") != "tt":
        return noise_uv, None
    codes, _ = run_model("model_sine", parameters, supply, noise_uv * 1e-6,
                         {"CONVERSIONS": SINE_CONVERSIONS, "SINE_CYCLES": SINE_CYCLES,
                          "SINE_AMPLITUDE": SINE_AMPLITUDE, "SEED": SINE_SEED})
    return noise_uv, spectrum.sndr_db(codes, SINE_CYCLES)


def transistor_conversion(watch):
    folder, figures = run_deck("conversion", "benches/conversion.sp", watch=watch)
    if figures is None:
        return None, None
    figures, rows = conversion.measure(read_table(folder / "conversion.dat", conversion.COLUMNS), INPUTS)
    return figures, rows


def run_model(name, parameters, supply, noise_v, extra, inputs=None):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    top = "model_conversion_tb"
    values = {
        "OFFSET_V": parameters["offset_mv"] * 1e-3,
        "NOISE_V": noise_v,
        "DECISION_T0_S": parameters["decision_us"] * 1e-6,
        "DECISION_TAU_S": parameters["tau_us"] * 1e-6,
        "WAKEUP_S": parameters["wakeup_us"] * 1e-6,
        "IDD_ON_A": parameters["idd_on_na"] * 1e-9,
        "IDD_OFF_A": parameters["idd_off_na"] * 1e-9,
        **{f"WEIGHT_{number}": parameters[f"weight_{number}"] for number in range(WEIGHTS)},
        "PLATE_GAIN": parameters["plate_gain"],
        "SUPPLY_V": supply,
        **extra,
    }
    defines = [f"-P{top}.{key}={value!r}" for key, value in values.items()]
    sources = [ROOT / "rtl/sar_ctrl.sv", ROOT / "model/pitch_lift_model.sv", ROOT / "tb/model_conversion_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "model.vvp", *defines,
                            *map(str, sources)], cwd=folder, capture_output=True, text=True, check=False)
    if build.returncode != 0:
        raise BenchError(f"{name}: iverilog failed: {build.stderr.strip()[:500]}")

    arguments = ["vvp", "-n", "model.vvp", "+codes=codes.txt"]
    if inputs is not None:
        (folder / "inputs.txt").write_text("".join(f"{value:.6f}\n" for value in inputs))
        arguments.append("+inputs=inputs.txt")
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, check=False)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"{name}: model run failed: {(result.stdout + result.stderr).strip()[-500:]}")

    power = re.search(r"^power_from_current_nw = (\S+)$", result.stdout, re.MULTILINE)
    if power is None:
        raise BenchError(f"{name}: the model printed no power")
    codes = spectrum.read_codes(folder / "codes.txt")
    return codes, float(power.group(1))


def main():
    supply = float(os.environ["SIGNOFF_VDD"])
    try:
        inputs = deck_inputs(ROOT / "benches/conversion.sp")
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        try:
            supply_job = pool.submit(supply_decks)
            parameters = comparator_decks()
            parameters.update(supply_job.result())

            # the model first, on the deck's own input levels; the transistors run after it,
            # watched code by code; the transistors are silent in transient, so no noise here
            model_codes, model_power = run_model("model", parameters, supply, 0.0, {"CONVERSIONS": INPUTS},
                                                 inputs)
            if len(model_codes) != INPUTS:
                raise BenchError(f"the model gave {len(model_codes)} codes, expected {INPUTS}")
            noise_job = pool.submit(noise_and_sine, parameters, supply)
            watch = CodeWatch(model_codes)
            figures, rows = transistor_conversion(watch)
            parameters["noise_uv"], sndr = noise_job.result()
        except (BenchError, MeasureError) as error:
            print(f"model bench failed: {error}", file=sys.stderr)
            return 1

    if rows is not None:
        # a whole conversion: the codes read as they came must be the codes of the waveform,
        # and the levels held on the array must be the levels that the model was given
        measured = [code for _, _, code, _ in rows]
        if watch.codes != measured:
            print(f"model bench failed: codes read during the run {watch.codes} differ from the "
                  f"waveform's {measured}", file=sys.stderr)
            return 1
        for vin, (held, _, _, _) in zip(inputs, rows):
            if abs(held - vin) > 1e-4:
                print(f"model bench failed: input held at {held:.6f} V, the deck's level is {vin:.6f} V",
                      file=sys.stderr)
                return 1

    differences = []
    ideal = conversion.ideal_codes(np.array(inputs), float(os.environ["SIGNOFF_VREF"]))
    for number, (vin, transistor_code, model_code) in enumerate(zip(inputs, watch.codes, model_codes), start=1):
        differences.append(abs(int(model_code) - transistor_code))
        print(f"# conversion {number}: vin {vin:.4f} V, ideal {ideal[number - 1]}, transistors {transistor_code}, "
              f"model {model_code}")
    if rows is None:
        print(f"# the transistor conversion was stopped after conversion {len(watch.codes)} of {INPUTS}: "
              f"{watch.reason()}; max_diff_lsb is the largest difference over the conversions run, "
              f"so the figure of all {INPUTS} is at least that")

    for name, seconds in DECK_SECONDS.items():
        print(f"# {name} deck: {seconds:.1f} s")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    if figures is not None:
        print(f"transistor_power_nw = {figures['power_nw']:.6g}")
        print(f"transistor_error_lsb = {figures['max_error_lsb']}")
    # the model's power is the current deck's current times the supply, so it checks nothing
    print(f"power_from_current_nw = {model_power:.6g}")
    print(f"conversions_compared = {len(watch.codes)}")
    print(f"max_diff_lsb = {max(differences)}")
    if sndr is not None:
        print(f"sndr_db = {sndr:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
