#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# merge_fingers.py  parallel fingers of an extraction as one device
# -----------------------------------------------------------------------------
"""Magic writes every drawn finger as a device of its own, so a transient
of the extracted core evaluates the tail's 34 fingers one by one. Fingers
that share their gate, bulk, model, length and width and whose drain and
source land on the same two nets are written here as one device with nf,
the form the schematics use, with the junction areas and perimeters summed
on the side where each finger put them. Capacitors, resistors and every
other line pass through unchanged."""
import argparse
import re
import sys
from pathlib import Path

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
SIZES = ("w", "l", "nf", "ad", "as", "pd", "ps")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?$", re.I)


class ExtractionError(RuntimeError):
    pass


# ============================================================================
# Reading
# ============================================================================
def logical_lines(text):
    """Lines with their '+' continuations joined, each with its first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def parse_mosfet(number, words):
    """Name, nodes, model and sizes of one transistor line, or None for
    any other line."""
    if len(words) < 6 or words[0][0] not in "xX" or not MOSFET.match(words[5]):
        return None
    sizes = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in SIZES or not NUMBER.match(value):
            raise ExtractionError(f"line {number}: unexpected parameter '{word}' on {words[0]}")
        sizes[key] = float(value)
    for key in ("w", "l"):
        if key not in sizes:
            raise ExtractionError(f"line {number}: {words[0]} has no {key}")
    sizes.setdefault("nf", 1.0)
    for key in ("ad", "as", "pd", "ps"):
        sizes.setdefault(key, 0.0)
    return {"name": words[0], "nodes": words[1:5], "model": words[5], "sizes": sizes, "line": number}


# ============================================================================
# Merging
# ============================================================================
def group_key(device):
    drain, gate, source, bulk = device["nodes"]
    sizes = device["sizes"]
    finger = round(sizes["w"] / sizes["nf"], 4)
    return (device["model"], tuple(sorted((drain, source))), gate, bulk, round(sizes["l"], 4), finger)


def merge(devices):
    """One device per group, drain on the first net of the sorted pair.
    Devices whose four terminals sit on one net carry no current and no
    junction bias, so they are dropped."""
    groups = {}
    for device in devices:
        if len(set(device["nodes"])) == 1:
            continue
        groups.setdefault(group_key(device), []).append(device)

    merged = []
    for key, members in groups.items():
        model, (drain, source), gate, bulk, length, _ = key
        total = {name: 0.0 for name in ("w", "nf", "ad", "as", "pd", "ps")}
        for member in members:
            sizes = member["sizes"]
            flipped = member["nodes"][0] != drain
            total["w"] += sizes["w"]
            total["nf"] += sizes["nf"]
            total["ad"] += sizes["as"] if flipped else sizes["ad"]
            total["as"] += sizes["ad"] if flipped else sizes["as"]
            total["pd"] += sizes["ps"] if flipped else sizes["pd"]
            total["ps"] += sizes["pd"] if flipped else sizes["ps"]
        merged.append({"name": members[0]["name"], "nodes": [drain, gate, source, bulk], "model": model,
                       "sizes": dict(total, l=length), "count": len(members)})
    return merged


def number(value):
    return f"{value:.6g}"


def device_line(device):
    sizes = device["sizes"]
    words = [device["name"], *device["nodes"], device["model"],
             f"w={number(sizes['w'])}", f"l={number(sizes['l'])}", f"nf={int(round(sizes['nf']))}"]
    words += [f"{key}={number(sizes[key])}" for key in ("ad", "as", "pd", "ps")]
    return " ".join(words)


def merge_netlist(text):
    """The netlist with its transistors merged, and the counts before and after."""
    lines = logical_lines(text)
    devices, kept, first_device = [], [], None
    for number, line in lines:
        words = line.split()
        device = parse_mosfet(number, words) if words else None
        if device is None:
            kept.append(line)
            continue
        if first_device is None:
            first_device = len(kept)
        devices.append(device)
    if not devices:
        raise ExtractionError("no transistor in the netlist")
    if not any(line.lower().startswith(".ends") for line in kept):
        raise ExtractionError("no .ends line, so the netlist is cut short")

    merged = merge(devices)
    body = [device_line(device) for device in merged]
    out = kept[:first_device] + body + kept[first_device:]
    return "\n".join(out) + "\n", len(devices), len(merged)


# ============================================================================
# Command line
# ============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="Magic's extraction, one device per finger")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    if not args.netlist.exists():
        print(f"merge_fingers: {args.netlist} does not exist", file=sys.stderr)
        return 1
    try:
        text, before, after = merge_netlist(args.netlist.read_text())
    except ExtractionError as error:
        print(f"merge_fingers: {args.netlist}: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    header = f"* generated by layout/merge_fingers.py from {args.netlist.name}: {before} fingers as {after} devices\n"
    args.out.write_text(header + text)
    print(f"{args.out}: {before} fingers as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
