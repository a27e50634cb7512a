#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

PAIRS = (("latchp", "latchn"), ("shiftp", "shiftn"))
# nets that sit at each other's mirror image, so that a neighbour of one side is compared
# with its partner on the other side
MIRROR = {"latchp": "latchn", "shiftp": "shiftn", "inp": "inn", "decp": "decn"}
MIRROR.update({value: key for key, value in MIRROR.items()})

TOLERANCE = 0.10
FLOOR_FF = 0.1

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$")
SKIPPED = re.compile(r"^(\*.*|\s*|\.subckt\s.*|\.ends.*|X\S*\s.*)$", re.IGNORECASE)


class BalanceError(Exception):
    pass


def read_couplings(path):
    path = Path(path)
    if not path.is_file():
        raise BalanceError(f"no such file: {path}")
    couplings = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = CAPACITOR.match(line)
        if match:
            first, second, value = match.group(1).lower(), match.group(2).lower(), float(match.group(3))
            key = frozenset((first, second))
            couplings[key] = couplings.get(key, 0.0) + value * 1e15
        elif not SKIPPED.match(line):
            raise BalanceError(f"{path}:{number}: cannot parse: {line.strip()}")
    return couplings


def find_net(nets, name):
    found = [net for net in nets if net == name or net.endswith("_" + name)]
    if len(found) != 1:
        raise BalanceError(f"{'no' if not found else 'more than one'} extracted net for {name.upper()}")
    return found[0]


def mirrored(net, nets):
    for name, partner in MIRROR.items():
        if net == name or net.endswith("_" + name):
            return find_net(nets, partner)
    return net


def neighbours(couplings, net):
    result = {}
    for key, value in couplings.items():
        if net in key and len(key) == 2:
            (other,) = key - {net}
            result[other] = value
    return result


def compare(couplings, nets, first_name, second_name):
    first = find_net(nets, first_name)
    second = find_net(nets, second_name)
    first_side = neighbours(couplings, first)
    second_side = neighbours(couplings, second)
    rows = []
    for other in sorted(set(first_side) | {mirrored(net, nets) for net in second_side}):
        if other in (first, second):
            continue
        partner = mirrored(other, nets)
        a = first_side.get(other, 0.0)
        b = second_side.get(partner, 0.0)
        label = other if partner == other else f"{other} / {partner}"
        if max(a, b) < FLOOR_FF:
            rows.append((label, a, b, None, "below floor"))
            continue
        difference = abs(a - b) / max(a, b)
        rows.append((label, a, b, difference, "ok" if difference <= TOLERANCE else "FAIL"))
    return first, second, rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Neighbour capacitances of the mirrored net pairs in an extracted core")
    parser.add_argument("netlist", nargs="?", default="build/extracted/core.spice")
    parser.add_argument("--report", nargs=2, metavar=("FIRST", "SECOND"),
                        help="print the neighbours of one pair and judge nothing")
    args = parser.parse_args(argv)

    pairs = [tuple(name.lower() for name in args.report)] if args.report else PAIRS
    try:
        couplings = read_couplings(args.netlist)
        nets = {net for key in couplings for net in key}
        failed = False
        for first_name, second_name in pairs:
            first, second, rows = compare(couplings, nets, first_name, second_name)
            print(f"{first} against {second} (fF)")
            for label, a, b, difference, verdict in rows:
                spread = "" if difference is None else f"{100 * difference:5.1f}%"
                verdict = "" if args.report and verdict != "below floor" else verdict
                print(f"  {label:36s} {a:8.3f} {b:8.3f} {spread:>7s}  {verdict}")
                failed |= verdict == "FAIL"
            totals = [sum(neighbours(couplings, net).values()) for net in (first, second)]
            print(f"  {'total':36s} {totals[0]:8.3f} {totals[1]:8.3f}")
    except BalanceError as error:
        print(f"error: {error}")
        return 1
    if args.report:
        print("printed, not judged")
        return 0
    print("BALANCE FAIL" if failed else "BALANCE PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
