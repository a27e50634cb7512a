"""The routed sar_ctrl on the kit's standard-cell transistors at 0.9 V, against the RTL."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waveform import MeasureError, read_table  # noqa: E402

OUTPUTS = (["cmp_clkb", "smp_clkb", "hiz"] + [f"code[{bit}]" for bit in range(7, -1, -1)]
           + [f"dout[{bit}]" for bit in range(7, -1, -1)] + ["drdy"])
SUPPLIES = ("VDD", "VSS")

# cell outputs that may be left open (clock tree dummy loads, unused Q_N); an open input fails
OPEN_OUTPUTS = {"X", "Y", "Z", "Q", "Q_N", "L_HI", "L_LO", "GCLK"}

# clock, enable and comparator timing; edge k counts falling edges from the first clock period
PERIOD = 62.5e-6
FIRST_RISE = 20e-6
EDGE = 10e-9
SOURCE_OHM = 5e3
LOAD_F = 50e-15

# falling edges from EN rising: booster cycles, the two codes, and EN falling in cycle 12
ENABLE_AFTER_FALL = 0
CODE_EDGES = (19, 35)
VCM_PHASE = 7
BIT_PHASE = 10
CONVERSION_CLOCKS = 16
BITS = 8
CUT_EDGE = 36
CUT_DELAY = 40e-6
CLOCKS_AFTER_CUT = 2
DECISION = 15e-6
SAMPLE_LEAD = 1e-6
SEED = 22

# trap rang on the supply current
OPTIONS = ".options klu method=gear"

# the kit's PSP devices have no limiting, and a step of a few ns while the cells switch left a
# latch in its other state or ran into a NaN solution, so a breakpoint every 2 ns for 20 ns after
# every source edge holds the step down there; a tighter chgtol or reltol did so everywhere and
# took an hour. The run still depends on rounding: of two decks that differ only in how the
# maximum step is written (10u, 1e-05), one ran through with every bit matching the RTL and the
# other stopped on a NaN solution at 301 us.
BREAK_GAP = 2e-9
BREAKS = 10
MAX_STEP = 10e-6

SEQUENCE = {"process": "ss", "vdd": 0.9, "temp": 0}
LEAKAGE = {"process": "ff", "vdd": 1.1, "temp": 70, "stop": 200e-6, "window": (100e-6, 200e-6)}

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bB][01]|\d+|\S")


class GateError(Exception):
    """A netlist, library or run that cannot give the figure."""


# kit library

def read_cells(text):
    """Port order and device count of each subcircuit of the kit's cell netlist."""
    cells = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise GateError(f"line {number}: .subckt inside {current}")
            current = fields[1]
            cells[current] = {"ports": fields[2:], "devices": 0}
        elif keyword == ".ends":
            if current is None:
                raise GateError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif line.startswith("+"):
            raise GateError(f"line {number}: continuation lines are not read")
        elif current is not None:
            cells[current]["devices"] += 1
    if current is not None:
        raise GateError(f"subcircuit {current} never ends")
    return cells


# routed netlist

def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


class Parser:
    def __init__(self, text):
        self.tokens = tokens(text)
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            raise GateError("the netlist ends inside a statement")
        return self.tokens[self.position]

    def take(self, expected=None):
        token = self.peek()
        if expected is not None and token != expected:
            raise GateError(f"expected {expected!r} at token {self.position}, found {token!r}")
        self.position += 1
        return token

    def name(self):
        token = self.take()
        if token.startswith("\\"):
            return token[1:]
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token):
            raise GateError(f"expected a name at token {self.position - 1}, found {token!r}")
        return token

    def number(self):
        token = self.take()
        if not token.isdigit():
            raise GateError(f"expected a number at token {self.position - 1}, found {token!r}")
        return int(token)


def read_netlist(text):
    """Module name, ports bit by bit, and instances (cell, name, pin to net) of a gate netlist."""
    parser = Parser(text)
    parser.take("module")
    module = parser.name()
    parser.take("(")
    order = [parser.name()]
    while parser.peek() == ",":
        parser.take(",")
        order.append(parser.name())
    parser.take(")")
    parser.take(";")

    widths = {}
    directions = {}
    escaped = set()
    instances = []
    while parser.peek() != "endmodule":
        keyword = parser.take()
        if keyword in ("input", "output", "inout", "wire"):
            bits = None
            if parser.peek() == "[":
                parser.take("[")
                high = parser.number()
                parser.take(":")
                low = parser.number()
                parser.take("]")
                bits = list(range(high, low - 1, -1)) if high >= low else list(range(high, low + 1))
            while True:
                name = parser.name()
                if bits is not None:
                    widths[name] = bits
                if keyword != "wire":
                    directions[name] = keyword
                if parser.peek() != ",":
                    break
                parser.take(",")
            parser.take(";")
            continue

        if keyword in ("assign", "module") or keyword in "();,.[]":
            raise GateError(f"unread statement beginning {keyword!r}")
        cell = keyword[1:] if keyword.startswith("\\") else keyword
        name = parser.name()
        pins = {}
        parser.take("(")
        while parser.peek() != ")":
            parser.take(".")
            pin = parser.name()
            parser.take("(")
            if parser.peek() == ")":
                net = None
            elif re.fullmatch(r"\d+'[bB][01]", parser.peek()):
                net = {"0": "VSS", "1": "VDD"}[parser.take()[-1]]
            else:
                raw = parser.peek()
                net = parser.name()
                if raw.startswith("\\"):
                    escaped.add(net)
                if parser.peek() == "[":
                    parser.take("[")
                    net = f"{net}[{parser.number()}]"
                    parser.take("]")
            parser.take(")")
            if pin in pins:
                raise GateError(f"{name}: pin {pin} connected twice")
            pins[pin] = net
            if parser.peek() == ",":
                parser.take(",")
        parser.take(")")
        parser.take(";")
        instances.append((cell, name, pins))
    parser.take("endmodule")
    if parser.position != len(parser.tokens):
        raise GateError("text after endmodule")

    # an escaped name such as \code[0] would alias bit 0 of a bus code
    for net in escaped:
        match = re.fullmatch(r"(.+)\[(\d+)\]", net)
        if match and match.group(1) in widths:
            raise GateError(f"escaped net {net} aliases a bus bit")

    ports = []
    for name in order:
        if name not in directions:
            raise GateError(f"port {name} has no direction")
        if name in widths:
            ports += [f"{name}[{bit}]" for bit in widths[name]]
        else:
            ports.append(name)
    return module, ports, instances


def read_spef_caps(text):
    """Total wire capacitance of each net of a SPEF file, in farads."""
    scale = None
    names = {}
    caps = {}
    section = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            section = None if section == "map" else section
            continue
        if fields[0] == "*C_UNIT":
            units = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}
            if len(fields) != 3 or fields[2].upper() not in units:
                raise GateError(f"SPEF line {number}: unread capacitance unit")
            scale = float(fields[1]) * units[fields[2].upper()]
        elif fields[0] == "*NAME_MAP":
            section = "map"
        elif section == "map":
            if len(fields) != 2 or not fields[0].startswith("*"):
                raise GateError(f"SPEF line {number}: unread name map entry")
            names[fields[0]] = fields[1].replace("\\", "")
        elif fields[0] == "*D_NET":
            if scale is None:
                raise GateError(f"SPEF line {number}: a net before the capacitance unit")
            if len(fields) != 3:
                raise GateError(f"SPEF line {number}: unread net header")
            net = names.get(fields[1], fields[1]).replace("\\", "")
            try:
                caps[net] = float(fields[2]) * scale
            except ValueError as error:
                raise GateError(f"SPEF line {number}: {error}") from error
    if not caps:
        raise GateError("no nets in the SPEF file")
    return caps


def def_cells(text):
    """Number of placed instances of each cell in a DEF file."""
    match = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, flags=re.S | re.M)
    if not match:
        raise GateError("no COMPONENTS section in the DEF file")
    cells = re.findall(r"^\s*-\s+\S+\s+(\S+)", match.group(2), flags=re.M)
    if len(cells) != int(match.group(1)):
        raise GateError(f"{len(cells)} components in the DEF file, {match.group(1)} declared")
    counts = {}
    for cell in cells:
        counts[cell] = counts.get(cell, 0) + 1
    return counts


def spice_node(net, used):
    node = re.sub(r"[^A-Za-z0-9_]", "_", net)
    if node in used and used[node] != net:
        raise GateError(f"nets {used[node]} and {net} give the same node {node}")
    used[node] = net
    return node


def write_subckt(netlist_text, cells, caps=None, placed=None):
    """SPICE subcircuit of the routed netlist, ports as in the module, then VDD and VSS;
    with caps, each net's wire capacitance to VSS; with placed, the cells that the
    netlist leaves out must be free of devices (fill) or are added across the supply (decap)."""
    module, ports, instances = read_netlist(netlist_text)
    used = {"VDD": "VDD", "VSS": "VSS"}
    lines = [f".subckt {module} " + " ".join(spice_node(port, used) for port in ports) + " VDD VSS"]

    listed = {}
    devices = 0
    nets = set(ports)
    for cell, name, pins in instances:
        if cell not in cells:
            raise GateError(f"{name}: cell {cell} is not in the kit's netlist")
        listed[cell] = listed.get(cell, 0) + 1
        nodes = []
        for port in cells[cell]["ports"]:
            if port in SUPPLIES:
                nodes.append(port)
            elif pins.get(port) is not None:
                nets.add(pins[port])
                nodes.append(spice_node(pins[port], used))
            elif port in OPEN_OUTPUTS:
                nodes.append(spice_node(f"{name}.{port}", used))
            else:
                raise GateError(f"{name}: pin {port} of {cell} is not connected")
        extra = set(pins) - set(cells[cell]["ports"])
        if extra:
            raise GateError(f"{name}: {cell} has no pin {', '.join(sorted(extra))}")
        devices += cells[cell]["devices"]
        lines.append(f"x{spice_node(name, used)} " + " ".join(nodes) + f" {cell}")

    dropped = 0
    if placed is not None:
        for cell, count in sorted(placed.items()):
            missing = count - listed.get(cell, 0)
            if missing < 0:
                raise GateError(f"{cell}: {listed[cell]} in the netlist, {count} placed")
            if missing == 0:
                continue
            if cell not in cells:
                raise GateError(f"placed cell {cell} is not in the kit's netlist")
            if cells[cell]["devices"] == 0:
                dropped += missing
            elif set(cells[cell]["ports"]) <= set(SUPPLIES):
                for index in range(missing):
                    lines.append(f"x{cell}_{index} " + " ".join(cells[cell]["ports"]) + f" {cell}")
                devices += missing * cells[cell]["devices"]
            else:
                raise GateError(f"{missing} placed {cell} with signal pins are missing from the netlist")

    wired = 0
    if caps is not None:
        for index, (net, farads) in enumerate(sorted(caps.items())):
            if net not in nets:
                raise GateError(f"SPEF net {net} is not in the netlist")
            lines.append(f"cw{index} {spice_node(net, used)} VSS {farads:.6g}")
            wired += 1
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n", {"ports": ports, "instances": len(instances), "devices": devices,
                                      "dropped": dropped, "wired": wired}


# stimulus

def rise(k):
    return FIRST_RISE + k * PERIOD


def fall(k):
    return rise(k) + PERIOD / 2


def stimulus(seed=SEED):
    """Edges of EN and CMP, the sampling times, and the stop time, in seconds.
    Edge n from EN rising is fall(n + ENABLE_AFTER_FALL); the high phase after it is n + 2."""
    enable = fall(ENABLE_AFTER_FALL) + PERIOD / 4
    cut = fall(CUT_EDGE + ENABLE_AFTER_FALL) + CUT_DELAY
    last = CUT_EDGE + ENABLE_AFTER_FALL + CLOCKS_AFTER_CUT
    stop = fall(last) + SAMPLE_LEAD

    # one decision a bit cycle, taken 15 us into CLK high
    generator = np.random.default_rng(seed)
    cmp_edges = []
    for edge in range(BIT_PHASE, CUT_EDGE + 1):
        if (edge - BIT_PHASE) % CONVERSION_CLOCKS >= BITS:
            continue
        when = rise(edge + ENABLE_AFTER_FALL + 1) + DECISION
        if when < cut:
            cmp_edges.append((when, int(generator.integers(0, 2))))

    samples = []
    for k in range(last + 1):
        samples += [rise(k) - SAMPLE_LEAD, fall(k) - SAMPLE_LEAD]
    return {"enable": enable, "cut": cut, "cmp": cmp_edges, "samples": samples, "stop": stop,
            "clock_falls": last + 1}


def pwl(levels, vdd):
    """PWL points for a list of (time, level) steps with EDGE long ramps, starting low."""
    points = [(0.0, 0.0)]
    level = 0
    for when, value in levels:
        if value == level:
            continue
        points += [(when, level * vdd), (when + EDGE, value * vdd)]
        level = value
    return " ".join(f"{when:.9g} {volts:.6g}" for when, volts in points)


def write_events(path, plan):
    """Stimulus of the RTL: time in ns, signal (0 clk, 1 en, 2 cmp, 3 sample), value."""
    events = [(0.0, 1, 0), (0.0, 2, 0), (0.0, 0, 0)]
    for k in range(plan["clock_falls"] + 1):
        events += [(rise(k) + EDGE / 2, 0, 1), (fall(k) + EDGE / 2, 0, 0)]
    events += [(plan["enable"] + EDGE / 2, 1, 1), (plan["cut"] + EDGE / 2, 1, 0)]
    events += [(when + EDGE / 2, 2, value) for when, value in plan["cmp"]]
    events += [(when, 3, 0) for when in plan["samples"]]
    events = [event for event in events if event[0] <= plan["stop"]]
    events.sort(key=lambda event: (event[0], event[1]))
    with open(path, "w", encoding="ascii") as handle:
        for when, signal, value in events:
            handle.write(f"{when * 1e9:.3f} {signal} {value}\n")


def kit_paths():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    return {"root": pdk, "models": pdk / "libs.tech/ngspice/models/cornerMOSlv.lib",
            "cells": pdk / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
            "spiceinit": pdk / "libs.tech/ngspice/.spiceinit"}


def deck_header(title, corner, kit, options):
    return "\n".join([
        title,
        f".lib {kit['models']} mos_{corner['process']}",
        f".include {kit['cells']}",
        ".include sar_ctrl_gates.spice",
        f".param vdd={corner['vdd']}",
        f".temp {corner['temp']}",
        options,
        "",
        "vvdd vdd 0 {vdd}",
    ]) + "\n"


def dut_line(ports):
    nodes = [re.sub(r"[^A-Za-z0-9_]", "_", port) for port in ports]
    return "xdut " + " ".join(nodes) + " vdd 0 sar_ctrl\n"


def breakpoints(plan):
    """Times just after every edge of the clock, EN and CMP, up to the stop time."""
    edges = [rise(k) for k in range(plan["clock_falls"] + 1)] + [fall(k) for k in range(plan["clock_falls"])]
    edges += [plan["enable"], plan["cut"]] + [when for when, _ in plan["cmp"]]
    times = {round(edge + step * BREAK_GAP, 12) for edge in edges for step in range(1, BREAKS + 1)}
    return sorted(when for when in times if when < plan["stop"])


def sequence_deck(ports, plan, kit):
    vdd = SEQUENCE["vdd"]
    outputs = [re.sub(r"[^A-Za-z0-9_]", "_", name) for name in OUTPUTS]
    text = deck_header("sar_ctrl routed cells, one enable pulse and two conversions", SEQUENCE, kit,
                       OPTIONS)
    text += "\n* clock, enable and decisions through 5 kohm\n"
    text += (f"vclk clk_src 0 pulse(0 {{vdd}} {FIRST_RISE:g} {EDGE:g} {EDGE:g} "
             f"{PERIOD / 2 - EDGE:g} {PERIOD:g})\n")
    text += f"rclk clk_src clk {SOURCE_OHM:g}\n"
    text += f"ven en_src 0 pwl({pwl([(plan['enable'], 1), (plan['cut'], 0)], vdd)})\n"
    text += f"ren en_src en {SOURCE_OHM:g}\n"
    text += f"vcmp cmp_src 0 pwl({pwl(plan['cmp'], vdd)})\n"
    text += f"rcmp cmp_src cmp {SOURCE_OHM:g}\n"
    text += "\n* breakpoints only, no part of the stimulus\n"
    text += "vbrk brk 0 pwl(0 0 " + " ".join(f"{when:.12g} 0" for when in breakpoints(plan)) + ")\n"
    text += "rbrk brk 0 1k\n\n"
    text += dut_line(ports)
    text += "".join(f"cload_{node} {node} 0 {LOAD_F:g}\n" for node in outputs)
    columns = ["clk"] + outputs
    text += "\n.control\nset num_threads=1\n"
    text += "save " + " ".join(f"v({node})" for node in columns) + "\n"
    text += f"tran {EDGE:g} {plan['stop'] + 2 * SAMPLE_LEAD:.9g} 0 {MAX_STEP:g}\n"
    text += "".join(f"let {node}_v = v({node})\n" for node in columns)
    text += "set numdgt=12\nset wr_singlescale\nset wr_vecnames\n"
    text += "wrdata sequence.dat " + " ".join(f"{node}_v" for node in columns) + "\n"
    text += ".endc\n.end\n"
    return text


def leakage_deck(ports, kit):
    text = deck_header("sar_ctrl routed cells, supply current with EN low and the clock stopped low",
                       LEAKAGE, kit, OPTIONS)
    text += "\nvclk clk_src 0 0\n"
    text += f"rclk clk_src clk {SOURCE_OHM:g}\n"
    text += "ven en_src 0 0\n"
    text += f"ren en_src en {SOURCE_OHM:g}\n"
    text += "vcmp cmp_src 0 0\n"
    text += f"rcmp cmp_src cmp {SOURCE_OHM:g}\n\n"
    text += dut_line(ports)
    outputs = [re.sub(r"[^A-Za-z0-9_]", "_", name) for name in OUTPUTS]
    text += "".join(f"cload_{node} {node} 0 {LOAD_F:g}\n" for node in outputs)
    text += "\n.control\nset num_threads=1\nsave i(vvdd)\n"
    text += f"tran 100n {LEAKAGE['stop']:g} 0 1u\n"
    text += "let idd = i(vvdd)\nset wr_singlescale\nset wr_vecnames\nwrdata leakage.dat idd\n"
    text += ".endc\n.end\n"
    return text


# comparison

def read_columns(path, names):
    """The table as an array, time first, then the named columns in order."""
    try:
        table = read_table(path, names)
    except MeasureError as error:
        raise GateError(str(error)) from error
    if list(table) != ["time", *names]:
        raise GateError(f"{path}: columns {' '.join(table)}, expected time {' '.join(names)}")
    return np.column_stack([table[name] for name in table])


def spice_levels(data, samples, vdd):
    """Logic level (0, 1, or -1 for unknown) of each output column at each sample time."""
    time = data[:, 0]
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise GateError(f"the transistor run covers {time[0]:.6g} to {time[-1]:.6g} s, "
                        f"short of the samples up to {samples[-1]:.6g} s")
    levels = np.full((len(samples), data.shape[1] - 1), -1)
    for column in range(1, data.shape[1]):
        volts = np.interp(samples, time, data[:, column])
        levels[volts > 0.7 * vdd, column - 1] = 1
        levels[volts < 0.3 * vdd, column - 1] = 0
    return levels


def rtl_levels(path, samples):
    """Levels that the RTL printed at each sample time; x and z give -1."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise GateError(f"{path}: {error}") from error
    if not lines or lines[-1] != ["end"]:
        raise GateError(f"{path}: the RTL run did not finish")
    rows = lines[:-1]
    if len(rows) != len(samples):
        raise GateError(f"{path}: {len(rows)} samples, expected {len(samples)}")
    levels = np.full((len(samples), len(OUTPUTS)), -1)
    for index, (fields, when) in enumerate(zip(rows, samples)):
        if len(fields) != 2 or len(fields[1]) != len(OUTPUTS):
            raise GateError(f"{path}: sample {index + 1} is garbled")
        try:
            printed = float(fields[0]) * 1e-9
        except ValueError as error:
            raise GateError(f"{path}: sample {index + 1}: {error}") from error
        if abs(printed - when) > 1e-9:
            raise GateError(f"{path}: sample {index + 1} at {printed:.9g} s, expected {when:.9g} s")
        for bit, character in enumerate(fields[1]):
            if character in "01":
                levels[index, bit] = int(character)
            elif character not in "xXzZ":
                raise GateError(f"{path}: sample {index + 1} is garbled")
    return levels


def mismatches(gates, rtl):
    """Compared bits that differ; an unknown on either side is a mismatch."""
    if gates.shape != rtl.shape:
        raise GateError(f"{gates.shape} transistor levels against {rtl.shape} RTL levels")
    return int(np.count_nonzero((gates != rtl) | (gates < 0) | (rtl < 0)))


def check_rtl_activity(rtl, samples):
    """The RTL must show both codes and every booster pulse, or the comparison proves little."""
    before_fall = np.array([index % 2 == 1 for index in range(len(samples))])
    drdy = rtl[:, OUTPUTS.index("drdy")]
    cmp_low = rtl[:, OUTPUTS.index("cmp_clkb")] == 0
    smp_low = rtl[:, OUTPUTS.index("smp_clkb")] == 0
    codes = int(np.count_nonzero((drdy == 1) & before_fall))
    if codes != len(CODE_EDGES):
        raise GateError(f"the RTL raised DRDY over {codes} clocks, expected {len(CODE_EDGES)}")
    # EN falls before the sample of the cut cycle, so its pulse is not seen
    expected_cmp = sum(1 for edge in range(BIT_PHASE, CUT_EDGE)
                       if (edge - BIT_PHASE) % CONVERSION_CLOCKS < BITS)
    expected_smp = 1 + sum(1 for edge in range(VCM_PHASE + 1, CUT_EDGE)
                           if (edge - VCM_PHASE - 1) % CONVERSION_CLOCKS == 0)
    if int(np.count_nonzero(cmp_low)) != expected_cmp or int(np.count_nonzero(smp_low)) != expected_smp:
        raise GateError(f"the RTL pulsed CMP_CLKB in {np.count_nonzero(cmp_low)} and SMP_CLKB in "
                        f"{np.count_nonzero(smp_low)} samples, expected {expected_cmp} and {expected_smp}")


def leakage_na(data, window):
    time = data[:, 0]
    if time[-1] < window[1] * (1 - 1e-6):
        raise GateError(f"the leakage run stops at {time[-1]:.6g} s, before {window[1]:.6g} s")
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise GateError("too few points in the leakage window")
    moments = time[inside]
    current = -data[inside, 1]
    charge = np.sum(np.diff(moments) * (current[1:] + current[:-1]) / 2)
    return charge / (moments[-1] - moments[0]) * 1e9


# runs

def run(command, folder, log):
    start = time.monotonic()
    with open(folder / log, "w", encoding="ascii") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    if result.returncode != 0:
        raise GateError(f"{' '.join(command)} exited with {result.returncode}, see {folder / log}")
    return elapsed


def ngspice(deck_name, folder):
    elapsed = run(["ngspice", "-b", deck_name], folder, deck_name.replace(".sp", ".log"))
    text = (folder / deck_name.replace(".sp", ".log")).read_text(encoding="ascii", errors="replace")
    for marker in ("Error", "error:", "Timestep too small", "doAnalyses: TRAN"):
        if marker in text:
            raise GateError(f"{deck_name}: '{marker}' in its log")
    return elapsed


def prepare(results, folder, kit):
    """The routed netlist as a subcircuit in the run folder, and the kit's ngspice settings."""
    cells = read_cells(kit["cells"].read_text(encoding="ascii"))
    subckt, summary = write_subckt((results / "6_final.v").read_text(encoding="ascii"), cells,
                                   read_spef_caps((results / "6_final.spef").read_text(encoding="ascii")),
                                   def_cells((results / "6_final.def").read_text(encoding="ascii")))
    expected = (["clk", "cmp", "cmp_clkb", "drdy", "en", "hiz", "smp_clkb"]
                + [f"code[{bit}]" for bit in range(7, -1, -1)] + [f"dout[{bit}]" for bit in range(7, -1, -1)])
    if summary["ports"] != expected:
        raise GateError(f"unexpected ports {summary['ports']}")
    (folder / "sar_ctrl_gates.spice").write_text(subckt, encoding="ascii")
    print(f"# {summary['instances']} cells, {summary['devices']} transistors, {summary['wired']} wire "
          f"capacitances, {summary['dropped']} fill cells without devices left out")

    # the kit's path is written in because PDK may name another kit in the environment
    settings = kit["spiceinit"].read_text(encoding="ascii").replace("$PDK_ROOT/$PDK", str(kit["root"]))
    settings = settings.replace("$PDK_ROOT/ihp-sg13g2", str(kit["root"]))
    (folder / ".spiceinit").write_text(settings + "\nset num_threads=1\n", encoding="ascii")
    return summary["ports"]


def sequence(ports, folder, kit):
    plan = stimulus()
    write_events(folder / "events.txt", plan)
    (folder / "sequence.sp").write_text(sequence_deck(ports, plan, kit), encoding="ascii")

    image = folder / "rtl.vvp"
    elapsed = run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "rtl/sar_ctrl.sv"),
                   str(ROOT / "tb/sar_ctrl_gate_tb.sv")], folder, "rtl_compile.log")
    elapsed += run(["vvp", "-n", str(image), "+events=events.txt", "+samples=rtl.txt"], folder, "rtl.log")
    print(f"# RTL in Icarus, same stimulus: {elapsed:.2f} s")

    elapsed = ngspice("sequence.sp", folder)
    print(f"# transistors at {SEQUENCE['process']}, {SEQUENCE['vdd']} V, {SEQUENCE['temp']} C, "
          f"one enable pulse and two conversions: {elapsed:.1f} s")

    names = ["clk_v"] + [re.sub(r"[^A-Za-z0-9_]", "_", name) + "_v" for name in OUTPUTS]
    data = read_columns(folder / "sequence.dat", names)
    high = data[:, 1] > SEQUENCE["vdd"] / 2
    clock_falls = np.count_nonzero(high[:-1] & ~high[1:])
    if clock_falls < plan["clock_falls"]:
        raise GateError(f"{clock_falls} falling clock edges in the transistor run, "
                        f"expected {plan['clock_falls']}")
    samples = np.array(plan["samples"])
    gates = spice_levels(np.delete(data, 1, axis=1), samples, SEQUENCE["vdd"])
    rtl = rtl_levels(folder / "rtl.txt", samples)
    check_rtl_activity(rtl, samples)
    print(f"# {len(samples)} sample times, {gates.size} compared bits")
    return mismatches(gates, rtl)


def leakage(ports, folder, kit):
    (folder / "leakage.sp").write_text(leakage_deck(ports, kit), encoding="ascii")
    elapsed = ngspice("leakage.sp", folder)
    print(f"# transistors at {LEAKAGE['process']}, {LEAKAGE['vdd']} V, {LEAKAGE['temp']} C, EN low, "
          f"clock stopped low: {elapsed:.1f} s")
    return leakage_na(read_columns(folder / "leakage.dat", ["idd"]), LEAKAGE["window"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", choices=["all", "sequence", "leakage"])
    parser.add_argument("results", help="the flow's results folder (6_final.v, .spef, .def)")
    parser.add_argument("work", help="run folder")
    args = parser.parse_args(argv)
    folder = Path(args.work).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = kit_paths()

    figures = {}
    try:
        ports = prepare(Path(args.results), folder, kit)
        if args.runs in ("all", "sequence"):
            figures["gate_mismatches"] = f"{sequence(ports, folder, kit)}"
        if args.runs in ("all", "leakage"):
            figures["logic_leakage_na"] = f"{leakage(ports, folder, kit):.4g}"
    except (GateError, OSError) as error:
        print(f"gate-level run failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
