#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# node_caps.py  wiring capacitance of nets in an extracted netlist
# -----------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?$", re.I)


class CapacitanceError(RuntimeError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise CapacitanceError(f"unparsed capacitance '{text}'")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_caps(path):
    """Capacitance between each pair of nets, in F, summed over the
    netlist's capacitors. Net names are upper case."""
    path = Path(path)
    if not path.exists():
        raise CapacitanceError(f"{path} does not exist")
    caps = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise CapacitanceError(f"{path}:{number}: unparsed capacitor '{line.strip()}'")
        first, second = sorted((words[1].upper(), words[2].upper()))
        try:
            farads = value(words[3])
        except CapacitanceError as error:
            raise CapacitanceError(f"{path}:{number}: {error}") from None
        caps[(first, second)] = caps.get((first, second), 0.0) + farads
    if not caps:
        raise CapacitanceError(f"{path} holds no capacitor")
    return caps


def node_table(caps, net, floor_ff):
    """(other net, fF) for every net coupled to net by at least floor_ff,
    largest first, and the total over all nets."""
    net = net.upper()
    rows = {}
    for (first, second), farads in caps.items():
        if net in (first, second) and first != second:
            other = second if first == net else first
            rows[other] = rows.get(other, 0.0) + farads * 1e15
    if not rows:
        raise CapacitanceError(f"net {net} has no capacitor")
    total = sum(rows.values())
    listed = sorted(((other, ff) for other, ff in rows.items() if ff >= floor_ff), key=lambda row: -row[1])
    return listed, total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the wiring capacitance of nets in an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--net", action="append", required=True)
    parser.add_argument("--floor", type=float, default=1.0, help="least capacitance listed, fF")
    args = parser.parse_args(argv)
    try:
        caps = read_caps(args.netlist)
        for net in args.net:
            listed, total = node_table(caps, net, args.floor)
            for other, ff in listed:
                print(f"{net.upper():6s} {other:12s} {ff:8.2f} fF")
            print(f"{net.upper():6s} {'total':12s} {total:8.2f} fF")
    except CapacitanceError as error:
        print(f"node_caps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
