#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ream_core.py  gdstk layout of the REAM core
# -----------------------------------------------------------------------------
import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# ============================================================================
# Layers (sky130A layer map)
# ============================================================================
DIFF    = (65, 20)
TAP     = (65, 44)
NSDM    = (93, 44)
PSDM    = (94, 20)
LVTN    = (125, 44)
POLY    = (66, 20)
LICON   = (66, 44)
NPC     = (95, 20)
RPM     = (86, 20)
POLYRES = (66, 13)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
CAPM    = (89, 44)
MET3TXT = (70, 5)
MET3PIN = (70, 16)

# ============================================================================
# Drawing pitches, um
# ============================================================================
GRID        = 0.005
STRIP       = 0.45    # source/drain strip between gates
PAD_GAP     = 0.30    # diffusion edge to gate contact pad
BUS_WIDTH   = 0.30
BUS_PITCH   = 0.60
BUS_GAP     = 0.60    # row content to first bus
RING        = 0.50    # tap ring width
RING_GAP    = 0.60    # content to ring
ISLAND_GAP  = 1.20
TRUNK       = 0.40
TRUNK_PITCH = 0.90

PORTS = ["OP", "ON", "GP", "GN", "JP", "JN", "QP", "QN", "VBG", "VBJ", "CS", "IGT", "VSS"]


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Array of square cuts centred in a box."""
    count_x = max(1, int((x1 - x0 - size) // (size + space)) + 1)
    count_y = max(1, int((y1 - y0 - size) // (size + space)) + 1)
    span_x = count_x * size + (count_x - 1) * space
    span_y = count_y * size + (count_y - 1) * space
    start_x = snap((x0 + x1 - span_x) / 2)
    start_y = snap((y0 + y1 - span_y) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * (size + space)
            y = start_y + j * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


# ============================================================================
# Netlist sizes
# ============================================================================
def read_devices(*paths):
    """Instances of the ip/ subcircuits, by name, with nodes, model and sizes.
    A line that is no kit device stops the script, since the layout would
    leave it out."""
    devices = {}
    for path in paths:
        text = Path(path).read_text()
        for number, line in enumerate(text.splitlines(), 1):
            line = line.split("$")[0].strip()
            if not line or line[0] in "*.":
                continue
            if line[0] not in "xX":
                raise SystemExit(f"ream_core: {path}:{number}: no kit device: {line}")
            words = line.split()
            params = {}
            nodes = []
            model = None
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = float(value)
                elif word.startswith("sky130_fd_pr__"):
                    model = word
                elif model is None:
                    nodes.append(word.upper())
            if model is None:
                raise SystemExit(f"ream_core: {path}:{number}: no kit device: {line}")
            devices[words[0].upper()] = {"nodes": nodes, "model": model, "params": params}
    return devices


def check_placed(devices, placed):
    """Stop unless every device of the netlists was placed exactly once."""
    missing = [name for name in devices if name not in placed]
    if missing:
        raise SystemExit("ream_core: not placed: " + ", ".join(missing))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if twice:
        raise SystemExit("ream_core: placed twice: " + ", ".join(twice))


# ============================================================================
# Via stacks
# ============================================================================
def via1(cell, x, y):
    rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(cell, x, y):
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    rect(cell, MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via3(cell, x, y):
    rect(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, MET3, x - 0.16, y - 0.19, x + 0.16, y + 0.19)
    rect(cell, MET4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def licon_column(cell, x, y0, y1):
    """Licon, li, mcon and met1 stack on a strip between y0 and y1."""
    count = max(1, int((y1 - y0 - 0.17) // 0.34) + 1)
    span = count * 0.17 + (count - 1) * 0.17
    start = snap((y0 + y1 - span) / 2)
    for i in range(count):
        y = start + i * 0.34
        rect(cell, LICON, x - 0.085, y, x + 0.085, y + 0.17)
    li_bottom = start - 0.08
    li_top = start + span + 0.08
    rect(cell, LI, x - 0.085, li_bottom, x + 0.085, li_top)
    count = max(1, int((li_top - li_bottom - 0.17) // 0.36) + 1)
    span = count * 0.17 + (count - 1) * 0.19
    start = snap((li_bottom + li_top - span) / 2)
    for i in range(count):
        y = start + i * 0.36
        rect(cell, MCON, x - 0.085, y, x + 0.085, y + 0.17)
    return start - 0.06, start + span + 0.06


def contact_pads(cell, x, y0, y1, pitch, spine):
    """Licon, li, mcon and met1 pads at the given pitch on a strip between y0
    and y1, joined by a met1 spine. Returns the met1 ends."""
    count = max(1, int((y1 - y0 - 0.33) // pitch) + 1)
    span = (count - 1) * pitch
    start = snap((y0 + y1 - span) / 2)
    for i in range(count):
        y = start + i * pitch
        rect(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        rect(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        rect(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        rect(cell, MET1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)
    rect(cell, MET1, x - spine / 2, start, x + spine / 2, start + span)
    return start - 0.145, start + span + 0.145


def staggered_contacts(cell, x, y0, y1, pitch, spine, exit_side, share):
    """Licons over the whole strip on a continuous li run, and met1 pads
    with their spine only over the given share of the strip next to its
    exit (exit_side +1 top, -1 bottom). Returns the met1 ends."""
    count = max(1, int((y1 - y0 - 0.33) // pitch) + 1)
    span = (count - 1) * pitch
    start = snap((y0 + y1 - span) / 2)
    places = [start + i * pitch for i in range(count)]
    for y in places:
        rect(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    reach = share * (y1 - y0)
    if exit_side > 0:
        metal = [y for y in places if y >= y1 - reach] or places[-1:]
    else:
        metal = [y for y in places if y <= y0 + reach] or places[:1]
    bare = [y for y in places if y not in metal]
    if bare:
        # li run over the bare part, into the nearest met1 pad
        joint = metal[0] if exit_side > 0 else metal[-1]
        rect(cell, LI, x - 0.085, min(bare + [joint]) - 0.165, x + 0.085, max(bare + [joint]) + 0.165)
    for y in metal:
        rect(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    for y in metal:
        rect(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        rect(cell, MET1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)
    rect(cell, MET1, x - spine / 2, metal[0], x + spine / 2, metal[-1])
    return metal[0] - 0.145, metal[-1] + 0.145


# ============================================================================
# Finger transistors
# ============================================================================
def fingers(device):
    """Finger list (source, gate, drain, width, length, model) of one device."""
    drain, gate, source, _ = device["nodes"]
    params = device["params"]
    count = int(round(params.get("nf", 1)))
    width = params["w"] / count
    return [(source, gate, drain, width, params["l"], device["model"])] * count


def islands(finger_list, dummies=True, start="source"):
    """Chain fingers on shared strips, starting each island on a source
    (or a drain).
    A finger that shares no net with the last strip starts a new island.
    Dummies tie gate, source and drain to the end strip's net, so that LVS
    drops them as shorted devices."""
    result = []
    current = None
    for source, gate, drain, width, length, model in finger_list:
        key = (width, length, model)
        if current is not None and current["key"] == key:
            last = current["strips"][-1]
            if last == source:
                current["strips"].append(drain)
                current["gates"].append(gate)
                continue
            if last == drain:
                current["strips"].append(source)
                current["gates"].append(gate)
                continue
        first, second = (source, drain) if start == "source" else (drain, source)
        current = {"key": key, "strips": [first, second], "gates": [gate], "dummies": dummies}
        result.append(current)
    if dummies:
        for island in result:
            first, last = island["strips"][0], island["strips"][-1]
            island["strips"] = [first] + island["strips"] + [last]
            island["gates"] = [first] + island["gates"] + [last]
    return result


def real_strips(island):
    return island["strips"][1:-1] if island["dummies"] else island["strips"]


def real_gates(island):
    return island["gates"][1:-1] if island["dummies"] else island["gates"]


def draw_island(cell, x0, y0, island):
    """One diffusion with its gates. Returns strip points, gate points and width."""
    width, length, model = island["key"]
    strips, gates = island["strips"], island["gates"]
    pitch = STRIP + length
    right = x0 + len(strips) * STRIP + len(gates) * length
    top = y0 + width
    rect(cell, DIFF, x0, y0, right, top)
    rect(cell, NSDM, x0 - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
    if "lvt" in model:
        rect(cell, LVTN, x0 - 0.18, y0 - 0.18, right + 0.18, top + 0.18)

    ups = []
    for i, net in enumerate(strips):
        x = x0 + i * pitch + STRIP / 2
        if net in SPARSE:
            _, end = contact_pads(cell, x, y0 + 0.04, top - 0.04, 2 * CONTACT_PITCH, SPINE)
            ups.append((x, end - 0.29, net))  # from the top pad up to the bus
            continue
        bottom, _ = licon_column(cell, x, y0 + 0.04, top - 0.04)
        ups.append((x, bottom, net))

    downs = []
    pad_top = y0 - PAD_GAP
    pad_width = max(length, 0.33)
    for i, net in enumerate(gates):
        x = x0 + STRIP + i * pitch + length / 2
        rect(cell, POLY, x - length / 2, pad_top, x + length / 2, top + 0.13)
        rect(cell, POLY, x - pad_width / 2, pad_top - 0.27, x + pad_width / 2, pad_top)
        centre = pad_top - 0.135
        rect(cell, LICON, x - 0.085, centre - 0.085, x + 0.085, centre + 0.085)
        rect(cell, LI, x - 0.085, centre - 0.185, x + 0.085, centre + 0.185)
        rect(cell, MCON, x - 0.085, centre - 0.085, x + 0.085, centre + 0.085)
        downs.append((x, centre + 0.145, net))
    rect(cell, NPC, x0, pad_top - 0.37, right, pad_top + 0.1)
    return ups, downs, right - x0


# ============================================================================
# Poly resistors and MIM capacitors
# ============================================================================
def poly_resistor(cell, x0, y0, device):
    """Horizontal poly resistor. Body from x0 to x0 + l; returns terminal points."""
    first, second = device["nodes"][:2]
    width, length = device["params"]["w"], device["params"]["l"]
    x1 = x0 + length
    y1 = y0 + width
    ups = []
    if "high_po" in device["model"]:
        reach = 2.2
        rect(cell, POLY, x0 - reach, y0, x1 + reach, y1)
        rect(cell, POLYRES, x0, y0, x1, y1)
        grow = max(0.2, (1.27 - width) / 2)
        rect(cell, RPM, x0 - reach - 0.2, y0 - grow, x1 + reach + 0.2, y1 + grow)
        rect(cell, PSDM, x0 - reach - 0.11, y0 - 0.11, x1 + reach + 0.11, y1 + 0.11)
        rect(cell, NPC, x0 - reach - 0.095, y0 - 0.095, x1 + reach + 0.095, y1 + 0.095)
        middle = (y0 + y1) / 2
        for net, start, stop in ((first, x0 - 2.1, x0 - 0.1), (second, x1 + 0.1, x1 + 2.1)):
            rect(cell, LICON, start, middle - 0.095, stop, middle + 0.095)
            rect(cell, LI, start - 0.08, middle - 0.095, stop + 0.08, middle + 0.095)
            count = int((stop - start + 0.16 - 0.17) // 0.36) + 1
            span = count * 0.17 + (count - 1) * 0.19
            left = snap((start + stop - span) / 2)
            for i in range(count):
                rect(cell, MCON, left + i * 0.36, middle - 0.085, left + i * 0.36 + 0.17, middle + 0.085)
            rect(cell, MET1, left - 0.06, middle - 0.145, left + span + 0.06, middle + 0.145)
            ups.append((snap((start + stop) / 2), middle + 0.145, net))
        return ups, (x0 - reach - 0.2, y0 - 0.2, x1 + reach + 0.2, y1 + 0.2)

    reach = 0.55
    rect(cell, POLY, x0 - reach, y0, x1 + reach, y1)
    rect(cell, POLYRES, x0, y0, x1, y1)
    for net, start in ((first, x0 - reach + 0.08), (second, x1 + 0.3)):
        stop = start + 0.17
        count = max(1, int((width - 0.16 - 0.17) // 0.34) + 1)
        span = count * 0.17 + (count - 1) * 0.17
        bottom = snap((y0 + y1 - span) / 2)
        for i in range(count):
            rect(cell, LICON, start, bottom + i * 0.34, stop, bottom + i * 0.34 + 0.17)
        rect(cell, NPC, start - 0.1, bottom - 0.1, stop + 0.1, bottom + span + 0.1)
        rect(cell, LI, start, bottom - 0.08, stop, bottom + span + 0.08)
        low = snap((y0 + y1) / 2 - (count * 0.36 - 0.19) / 2)
        for i in range(count):
            rect(cell, MCON, start, low + i * 0.36, stop, low + i * 0.36 + 0.17)
        high = low + count * 0.36 - 0.19
        rect(cell, MET1, start - 0.045, low - 0.06, stop + 0.045, high + 0.06)
        ups.append((snap((start + stop) / 2), high + 0.06, net))
    return ups, (x0 - reach, y0, x1 + reach, y1)


def mim_capacitor(cell, x0, y0, device):
    """MIM capacitor with its lower left capm corner at x0, y0. The top
    plate (first node) is met4, the bottom plate met3."""
    width, length = device["params"]["w"], device["params"]["l"]
    x1, y1 = x0 + width, y0 + length
    rect(cell, CAPM, x0, y0, x1, y1)
    rect(cell, MET3, x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)
    rect(cell, MET4, x0, y0, x1, y1)
    cuts(cell, VIA3, x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3, 0.2, 1.3)
    return (x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)


# ============================================================================
# Tap rings
# ============================================================================
class TapRings:
    """Substrate tap rings on tap, li and met1. Rings of neighbouring blocks
    share their edges, so the cuts are placed once, at the end, on one grid:
    full length on the horizontal edges and clear of them on the vertical
    ones, to avoid two rings' cuts landing next to each other."""

    def __init__(self):
        self.edges = []

    def add(self, cell, x0, y0, x1, y1):
        for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                                   (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
            rect(cell, TAP, bx0, by0, bx1, by1)
            rect(cell, LI, bx0, by0, bx1, by1)
            rect(cell, MET1, bx0, by0, bx1, by1)
            rect(cell, PSDM, bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
            self.edges.append((snap(bx0), snap(by0), snap(bx1), snap(by1)))

    def cuts(self, cell):
        horizontal = [e for e in self.edges if e[2] - e[0] > e[3] - e[1]]
        vertical = [e for e in self.edges if e not in horizontal]
        for layer, pitch in ((LICON, 0.34), (MCON, 0.36)):
            places = set()
            for x0, y0, x1, y1 in horizontal:
                y = snap((y0 + y1) / 2 - 0.085)
                first = int((x0 + 0.3) / pitch) + 1
                for k in range(first, int((x1 - 0.47) / pitch) + 1):
                    places.add((snap(k * pitch), y))
            for x0, y0, x1, y1 in vertical:
                x = snap((x0 + x1) / 2 - 0.085)
                for k in range(int((y0 + 0.3) / pitch) + 1, int((y1 - 0.47) / pitch) + 1):
                    y = snap(k * pitch)
                    clear = all(not (hx0 - 0.4 < x + 0.17 and x < hx1 + 0.4
                                     and hy0 - 0.4 < y + 0.17 and y < hy1 + 0.4)
                                for hx0, hy0, hx1, hy1 in horizontal)
                    if clear:
                        places.add((x, y))
            for x, y in places:
                rect(cell, layer, x, y, x + 0.17, y + 0.17)


# ============================================================================
# Rows
# ============================================================================
PAIRS = [("OP", "ON"), ("QP", "QN"), ("GP", "GN"), ("JP", "JN")]
# The injection gates JP and JN have the same neighbours on both sides
# (an empty track beside each), and VSS stands at the far end, to avoid
# loading one drive more than the other.
TRUNK_ORDER = [None, "JP", "GP", "QP", "OP", "CS", "ON", "QN", "GN", "JN", None,
               "VBT", "IGT", "VBJ", "VBG", "SR", "VSS"]
TRUNKS = [net for net in TRUNK_ORDER if net]

# Strips of CS carry a contact every 1.02 um on a thin spine, against every
# 0.34 um elsewhere, because the fringe of their li1 and met1 adds to C_S.
# They are the tail's drains, where the contact resistance moves no current.
SPARSE = {"CS"}

# cascode nodes and the M7/M8 drains stay inside their row, on a bus with no trunk
LOCAL = ["NT", "N7", "D78"]
BUS_ORDER = LOCAL + ["VSS"] + [net for net in TRUNKS if net != "VSS"]


def partner(net):
    for first, second in PAIRS:
        if net == first:
            return second
        if net == second:
            return first
    return None


class Row:
    """Devices in one tap ring, with met2 buses above (strips, resistor
    ends) and below (gates)."""

    def __init__(self, name, items):
        self.name = name
        self.items = items
        self.height = 0.0

    def nets(self):
        top, bottom = [], []
        for kind, item in self.items:
            if kind == "island":
                top += item["strips"]
                bottom += item["gates"]
            else:
                top += item["nodes"][:2]
        # Top buses count up from the devices, bottom buses from the ring.
        # VSS lies next to the devices on both sides, so two gate buses
        # such as JP and JN each have one VSS neighbour.
        order = lambda nets: sorted(set(nets), key=BUS_ORDER.index)
        bottom = order(bottom)
        if "VSS" in bottom:
            bottom = [net for net in bottom if net != "VSS"] + ["VSS"]
        return order(top), bottom

    def content_width(self):
        width = 0.0
        for kind, item in self.items:
            if kind == "island":
                w, length, _ = item["key"]
                width += len(item["strips"]) * STRIP + len(item["gates"]) * length
            elif "high_po" in item["model"]:
                width += item["params"]["l"] + 4.8
            else:
                width += item["params"]["l"] + 1.5
            width += ISLAND_GAP
        return width - ISLAND_GAP

    def layout(self):
        top, bottom = self.nets()
        self.top_nets, self.bottom_nets = top, bottom
        inner = RING + RING_GAP
        # an empty track between the two buses of a differential pair
        slots, slot = [], 0
        for i, net in enumerate(bottom):
            if i and partner(net) == bottom[i - 1]:
                slot += 1
            slots.append(slot)
            slot += 1
        self.bottom_bus = {net: inner + BUS_WIDTH / 2 + k * BUS_PITCH for k, net in zip(slots, bottom)}
        base = inner + (slot * BUS_PITCH + BUS_GAP + 0.67 if bottom else 0.6)
        self.base = base
        tallest = 0.0
        for kind, item in self.items:
            if kind == "island":
                tallest = max(tallest, item["key"][0] + 0.13)
            else:
                tallest = max(tallest, item["params"]["w"] + 0.2)
        first = base + tallest + BUS_GAP + BUS_WIDTH / 2
        self.top_bus = {net: first + i * BUS_PITCH for i, net in enumerate(top)}
        self.height = first + (len(top) - 1) * BUS_PITCH + BUS_WIDTH / 2 + RING_GAP + RING

    def draw(self, cell, rings, left, right, y0, trunk_x):
        # against the trunk channel, so the buses out of the row stay short
        ups, downs = [], []
        x = snap(max(left + RING + RING_GAP + 0.3, right - RING - RING_GAP - 0.3 - self.content_width()))
        for kind, item in self.items:
            if kind == "island":
                u, d, width = draw_island(cell, x, y0 + self.base, item)
                ups += u
                downs += d
                x += width + ISLAND_GAP
            else:
                reach = 2.4 if "high_po" in item["model"] else 0.75
                u, box = poly_resistor(cell, x + reach, y0 + self.base + 0.1, item)
                ups += u
                x = box[2] + ISLAND_GAP

        buses = {}
        for px, py, net in ups:
            by = y0 + self.top_bus[net]
            rect(cell, MET1, px - 0.13, py, px + 0.13, by)
            via1(cell, px, by)
            buses.setdefault(("top", net), []).append(px)
        for px, py, net in downs:
            by = y0 + self.bottom_bus[net]
            rect(cell, MET1, px - 0.13, by, px + 0.13, py)
            via1(cell, px, by)
            buses.setdefault(("bottom", net), []).append(px)

        spans = {}
        for (side, net), xs in buses.items():
            reach = trunk_x[net] if net in trunk_x else max(xs)
            spans[(side, net)] = [min(xs), max(reach, max(xs))]
        for (side, net), span in spans.items():
            mate = spans.get((side, partner(net)))
            if mate:
                span[0] = min(span[0], mate[0])
                span[1] = max(span[1], mate[1])

        drops = []
        for (side, net), (x0, x1) in spans.items():
            by = y0 + (self.top_bus if side == "top" else self.bottom_bus)[net]
            if net == "VSS":
                x0 = left + RING / 2
                via1(cell, left + RING / 2, by)
                via1(cell, right - RING / 2, by)
            if net in LOCAL:
                rect(cell, MET2, x0 - 0.16, by - BUS_WIDTH / 2, x1 + 0.16, by + BUS_WIDTH / 2)
                continue
            rect(cell, MET2, x0 - 0.16, by - BUS_WIDTH / 2, x1 + 0.2, by + BUS_WIDTH / 2)
            via2(cell, trunk_x[net], by)
            drops.append((net, by))

        rings.add(cell, left, y0, right, y0 + self.height)
        return drops


# ============================================================================
# RF pair and quad
# ============================================================================
SWITCH_STRIP  = 0.29   # the strip width that the netlists' junction areas assume
ROW_FIRST     = 0.45   # diffusion edge to the first pad row
ROW_PITCH     = 0.60
GATE_GAP      = 1      # empty rows between the gate buses and the strip buses
DRAIN_FIRST   = 0.55   # diffusion edge to the DP/DN bus beside it
DRAIN_PITCH   = 0.80
VERTICAL_GAP  = 0.40   # met1 centre to centre, different nets

# Contacts are sparser than in the other rows and sit on a thin spine,
# because most of the wiring capacitance of DP and DN lies between the
# contact stacks of neighbouring strips.
CONTACT_PITCH = 0.51
SPINE         = 0.20

# Each strip of the pair and quad islands carries met1 only over the half
# next to its exit, and
# li1 alone over the other half, so the met1 stacks of neighbouring strips
# face each other over half the length. The li1 run puts up to 180 ohm
# between the far contacts of a 5 um quad strip and its met1 (90 ohm on the
# 2.5 um pair strips), which the C-only extraction does not see.
SPINE_SHARE   = 0.5


def common_centroid(first, second):
    """Fingers of two devices in A B B A A B B A order. Devices that share
    both strips alternate finger by finger, others go in two-finger units
    around their shared strip."""
    size = 1 if (first[0][0], first[0][2]) == (second[0][0], second[0][2]) else 2
    units_a = [first[i:i + size] for i in range(0, len(first), size)]
    units_b = [second[i:i + size] for i in range(0, len(second), size)]
    order = ["A" if i % 4 in (0, 3) else "B" for i in range(len(units_a) + len(units_b))]
    result = []
    for unit in order:
        source = units_a if unit == "A" else units_b
        if source:
            result += source.pop(0)
    for leftover in units_a + units_b:
        result += leftover
    return result


def quad_cycle(devices, names):
    """Quad devices in the order in which they chain on shared strips,
    MQ1 MQ2 MQ4 MQ3 for the usual naming."""
    order = [names[0]]
    drain, _, strip, _ = devices[names[0]]["nodes"]
    while len(order) < len(names):
        for name in names:
            other_drain, _, other_source, _ = devices[name]["nodes"]
            if name not in order and strip in (other_drain, other_source):
                order.append(name)
                strip = other_source if strip == other_drain else other_drain
                break
        else:
            raise SystemExit("ream_core: the quad devices do not chain on shared strips")
    if strip != drain:
        raise SystemExit("ream_core: the quad devices do not close on the first drain")
    return order


def quad_row(devices, names):
    """One row of the quad in common centroid: the chain cycle followed by
    its mirror image, repeated for half the fingers. Each period is its
    own centroid, and half of the source strips have a strip of the same
    net as their second neighbour, which halves the DP to DN coupling."""
    counts = {int(round(devices[name]["params"].get("nf", 1))) for name in names}
    if len(counts) != 1 or min(counts) % 2:
        raise SystemExit("ream_core: the quad row needs one even finger count for all four devices")
    half = min(counts) // 2
    cycle = quad_cycle(devices, names)
    return [fingers(devices[name])[0] for name in (cycle + cycle[::-1]) * half]


def first_seen(nets, keep):
    result = []
    for net in nets:
        if net in keep and net not in result:
            result.append(net)
    return result


def gate_order(island):
    """Pad rows of an island, nearest first: the inner gates' nets, then
    those met only at the ends, such as the quad sinks' bias."""
    gates = real_gates(island)
    inner = gates[1:-1]
    return first_seen(inner + gates, set(gates))


def draw_switch_island(cell, x0, y0, island, strip, side, gate_rows, near_rows):
    """Island of the pair or the quad with its gates contacted on one side
    (side +1 above, -1 below), one pad row per gate net. Strips of the
    nets in near_rows leave through the same side on met3 to buses beyond
    the pad rows, the others through the far side on met1. Returns the
    bus taps, net: (y, [x]), and the far strips, (x, y, net)."""
    width, length, model = island["key"]
    strips, gates = island["strips"], island["gates"]
    pitch = strip + length
    right = x0 + len(strips) * strip + len(gates) * length
    top = y0 + width
    edge, far_edge = (top, y0) if side > 0 else (y0, top)
    rect(cell, DIFF, x0, y0, right, top)
    rect(cell, NSDM, x0 - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
    if "lvt" in model:
        rect(cell, LVTN, x0 - 0.18, y0 - 0.18, right + 0.18, top + 0.18)
    row_y = lambda k: snap(edge + side * (ROW_FIRST + k * ROW_PITCH))
    strip_x = [snap(x0 + i * pitch + strip / 2) for i in range(len(strips))]
    gate_x = [snap(x0 + strip + i * pitch + length / 2) for i in range(len(gates))]
    last = len(strips) - 1

    # strip contacts
    metal = []
    for x, net in zip(strip_x, strips):
        exit_side = side if net in near_rows else -side
        metal.append(staggered_contacts(cell, x, y0 + 0.04, top - 0.04, CONTACT_PITCH, SPINE,
                                        exit_side, SPINE_SHARE))
    near_end = max(high for low, high in metal) if side > 0 else min(low for low, high in metal)
    far_end = min(low for low, high in metal) if side > 0 else max(high for low, high in metal)

    # The outer dummy strips ride on the end strips' met1 across the dummy
    # gate, so only real strips get an exit.
    dummies = island["dummies"]
    if dummies:
        rect(cell, MET1, strip_x[0] - 0.13, metal[1][0], strip_x[1] + 0.13, metal[1][1])
        rect(cell, MET1, strip_x[last - 1] - 0.13, metal[last - 1][0], strip_x[last] + 0.13, metal[last - 1][1])

    # pad rows, a dummy on the row its neighbour leaves free
    ends = (0, len(gates) - 1) if dummies else ()
    row_of = {i: gate_rows.index(net) for i, net in enumerate(gates) if i not in ends}
    if dummies:
        row_of[0] = 1 - min(row_of[1], 1)
        row_of[len(gates) - 1] = 1 - min(row_of[len(gates) - 2], 1)
    pad_half = max(length, 0.27) / 2
    for i, x in enumerate(gate_x):
        end = row_y(row_of[i]) + side * 0.165
        rect(cell, POLY, x - length / 2, far_edge - side * 0.13, x + length / 2, end)

    taps = {}
    runs = []
    for i, net in enumerate(gates):
        if runs and runs[-1][2] == net and runs[-1][1] == i - 1 and row_of[runs[-1][0]] == row_of[i]:
            runs[-1][1] = i
        else:
            runs.append([i, i, net])
    for first, final, net in runs:
        y = row_y(row_of[first])
        left_x, right_x = gate_x[first], gate_x[final]
        rect(cell, POLY, left_x - pad_half, y - 0.165, right_x + pad_half, y + 0.165)
        rect(cell, LI, left_x - 0.085, y - 0.165, right_x + 0.085, y + 0.165)
        for x in gate_x[first:final + 1]:
            rect(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        if first in ends:
            # dummy gate to its outer strip on li
            outer = strip_x[0] if first == 0 else strip_x[last]
            rect(cell, LI, min(outer, left_x) - 0.085, y - 0.165, max(outer, left_x) + 0.085, y + 0.165)
            rect(cell, LI, outer - 0.085, near_end - side * 0.3, outer + 0.085, y)
            continue
        rect(cell, MET1, left_x - 0.13, y - 0.16, right_x + 0.13, y + 0.16)
        for x in gate_x[first:final + 1]:
            rect(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            taps.setdefault(net, (y, []))[1].append(x)
    pad_rows = [row_y(k) for k in range(len(gate_rows))]
    rect(cell, NPC, x0 - 0.2, edge + side * 0.2, right + 0.2, pad_rows[-1] + side * 0.3)

    # strip exits
    far = []
    for i, net in enumerate(strips):
        if dummies and i in (0, last):
            continue
        x = strip_x[i]
        if net not in near_rows:
            far.append((x, far_end, net))
            continue
        y = snap(near_end - side * 0.16)
        rect(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        rect(cell, MET2, x - 0.15, y - 0.185, x + 0.15, y + 0.185)
        rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        bus_y = row_y(len(gate_rows) + GATE_GAP + near_rows.index(net))
        rect(cell, MET3, x - 0.165, y - side * 0.185, x + 0.165, bus_y + side * 0.185)
        rect(cell, VIA2, x - 0.1, bus_y - 0.1, x + 0.1, bus_y + 0.1)
        taps.setdefault(net, (bus_y, []))[1].append(x)
    return taps, far, right - x0


class SwitchCore:
    """The RF pair under the quad, each in one island in common centroid.
    DP and DN run straight up from the pair's drains into the quad's
    source strips, on two short met2 buses between the islands, and meet no
    other net but each other. The quad's gates, OP and ON leave above the
    quad, the pair's gates and CS below the pair."""

    def __init__(self, pair, quad, strip=SWITCH_STRIP):
        if len(pair) != 1 or len(quad) != 1:
            raise SystemExit("ream_core: the pair and the quad must each chain into one island")
        self.pair, self.quad = pair[0], quad[0]
        self.strip = strip
        shared = set(self.pair["strips"]) & set(self.quad["strips"])
        self.drains = first_seen(self.quad["strips"], shared)
        if len(self.drains) != 2:
            raise SystemExit("ream_core: the pair and the quad must share exactly two nets")
        self.pair_gates = gate_order(self.pair)
        self.quad_gates = gate_order(self.quad)
        self.pair_near = first_seen(self.pair["strips"], set(self.pair["strips"]) - shared)
        self.quad_near = first_seen(self.quad["strips"], set(self.quad["strips"]) - shared)
        self.name = "pair and quad"
        self.height = 0.0

    def island_width(self, island):
        width, length, _ = island["key"]
        return len(island["strips"]) * self.strip + len(island["gates"]) * length

    def content_width(self):
        return max(self.island_width(self.quad), self.island_width(self.pair))

    def layout(self):
        pair_rows = len(self.pair_gates) + GATE_GAP + len(self.pair_near)
        quad_rows = len(self.quad_gates) + GATE_GAP + len(self.quad_near)
        self.pair_bottom = snap(RING + RING_GAP + 0.185 + ROW_FIRST + (pair_rows - 1) * ROW_PITCH)
        pair_top = self.pair_bottom + self.pair["key"][0]
        self.far_bus = snap(pair_top + DRAIN_FIRST)
        self.near_bus = snap(self.far_bus + DRAIN_PITCH)
        self.quad_bottom = snap(self.near_bus + DRAIN_FIRST)
        quad_top = self.quad_bottom + self.quad["key"][0]
        self.height = snap(quad_top + ROW_FIRST + (quad_rows - 1) * ROW_PITCH + 0.185 + RING_GAP + RING)

    def strip_xs(self, island, x0):
        pitch = self.strip + island["key"][1]
        xs = [(x0 + i * pitch + self.strip / 2, net) for i, net in enumerate(island["strips"])]
        return xs[1:-1] if island["dummies"] else xs

    def pair_place(self, quad_x0):
        """Left edge of the pair: centred under the quad where the pair's
        long drain verticals clear the quad's, with as many drain strips
        as possible straight under the quad's strips of the same net."""
        near, far = self.drains
        quad = self.strip_xs(self.quad, quad_x0)
        quad_far = [x for x, net in quad if net == far]
        quad_near = [x for x, net in quad if net == near]
        span = self.island_width(self.quad) - self.island_width(self.pair)
        centre = quad_x0 + span / 2
        best = None
        for step in range(int(round(abs(span) / GRID)) + 1):
            x0 = snap(quad_x0 + min(0.0, span) + step * GRID)
            pair = self.strip_xs(self.pair, x0)
            long = [x for x, net in pair if net == near]
            if any(abs(a - b) < VERTICAL_GAP for a in long for b in quad_far):
                continue
            if any(1e-6 < abs(a - b) < VERTICAL_GAP for a in long for b in quad_near):
                continue
            straight = sum(1 for x, net in pair if net in self.drains
                           and any(abs(x - q) < 1e-6 for q, other in quad if other == net))
            score = (straight, -abs(x0 - centre))
            if best is None or score > best[0]:
                best = (score, x0)
        if best is None:
            raise SystemExit("ream_core: no pair position clears the quad's drain verticals")
        return best[1]

    def draw(self, cell, rings, left, right, y0, trunk_x):
        # against the trunk channel, so the buses out of the block stay short
        quad_x0 = snap(right - RING - RING_GAP - 0.3 - self.island_width(self.quad))
        pair_x0 = self.pair_place(quad_x0)
        pair_taps, pair_far, _ = draw_switch_island(
            cell, pair_x0, y0 + self.pair_bottom, self.pair, self.strip, -1, self.pair_gates, self.pair_near)
        quad_taps, quad_far, _ = draw_switch_island(
            cell, quad_x0, y0 + self.quad_bottom, self.quad, self.strip, +1, self.quad_gates, self.quad_near)

        # DP and DN between the islands
        bus_y = {self.drains[0]: y0 + self.near_bus, self.drains[1]: y0 + self.far_bus}
        spans = {}
        for x, end, net in pair_far + quad_far:
            y = bus_y[net]
            rect(cell, MET1, x - 0.13, min(end, y - 0.16), x + 0.13, max(end, y + 0.16))
            rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            y = bus_y[net]
            rect(cell, MET2, low - 0.16, y - BUS_WIDTH / 2, high + 0.16, y + BUS_WIDTH / 2)

        # gate, CS, OP and ON buses out to their trunks
        taps = dict(pair_taps)
        taps.update(quad_taps)
        spans = {net: [min(xs), trunk_x[net]] for net, (y, xs) in taps.items()}
        for net, span in spans.items():
            mate = spans.get(partner(net))
            if mate:
                span[0] = min(span[0], mate[0])
        drops = []
        for net, (y, xs) in taps.items():
            x0, x1 = spans[net]
            rect(cell, MET2, x0 - 0.2, y - BUS_WIDTH / 2, x1 + 0.2, y + BUS_WIDTH / 2)
            via2(cell, trunk_x[net], y)
            drops.append((net, y))

        rings.add(cell, left, y0, right, y0 + self.height)
        return drops


# ============================================================================
# Core
# ============================================================================
def plan(devices, quad_names):
    """Rows of the column and the two capacitors. Stops unless every
    device of the netlists is placed."""
    placed = []

    def take(name):
        placed.append(name)
        return devices[name]

    f = lambda name: fingers(take(name))

    # Tail folded over two rows to keep the column narrow, with an even
    # finger count in each so that both ends of an island are VSS strips.
    # A dummy beside a CS strip would carry the whole CS diffusion again in
    # Magic's extraction (as and ps of the node on the dummy).
    tail = f("XMT")
    split = 2 * (len(tail) // 4)

    rows = [
        Row("bias resistors", [("resistor", take("XRS"))]),
        Row("tail resistor", [("resistor", take("XRT"))]),
        Row("bias devices", [("island", i) for i in islands(
            f("XM7D") + f("XM7C") + f("XM1R"), dummies=False)]),
        Row("tail", [("island", i) for i in islands(tail[:split])]
            + [("island", i) for i in islands(f("XMTD") + f("XMTC"), dummies=False)]),
        Row("tail upper", [("island", i) for i in islands(tail[split:])]),
        Row("injection pair", [("resistor", take("XRP"))]
            + [("island", i) for i in islands(common_centroid(f("XM7"), f("XM8")))]),
        SwitchCore(islands(f("XM1S") + common_centroid(f("XM1"), f("XM2")) + f("XM2S"),
                           dummies=False, start="drain"),
                   islands(quad_row(devices, quad_names), start="drain")),
    ]
    placed += quad_names
    caps = [take("XCT"), take("XCS")]
    check_placed(devices, placed)
    return rows, caps


def build(gm_path, quad_path):
    devices = read_devices(gm_path, quad_path)
    rows, (ct, cs) = plan(devices, list(read_devices(quad_path)))
    for row in rows:
        row.layout()

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("ream_core")

    width = max(row.content_width() for row in rows) + 2 * (RING + RING_GAP) + 0.6
    left, right = 0.0, snap(width)
    channel = right + 1.2
    trunk_x = {net: snap(channel + i * TRUNK_PITCH) for i, net in enumerate(TRUNK_ORDER) if net}

    rings = TapRings()
    drops = []
    y = 0.0
    row_y = {}
    for row in rows:
        row_y[row.name] = y
        drops += row.draw(cell, rings, left, right, y, trunk_x)
        y = snap(y + row.height - RING)
    column_top = y + RING

    # capacitors beside the column, sharing its ring edge
    caps = []
    cap_right = left + RING
    for device, anchor in ((ct, 0.0), (cs, row_y["tail"])):
        width_c, length_c = device["params"]["w"], device["params"]["l"]
        box_x1 = cap_right
        box_x0 = snap(box_x1 - width_c - 2 * (RING + 1.6) - 1.5)
        box_y0 = snap(anchor)
        box_y1 = snap(box_y0 + length_c + 2 * (RING + 1.6))
        caps.append((device, box_x0, box_y0, box_x1, box_y1))
    # stack the two capacitor blocks on a shared ring edge when they are close
    ct_top = caps[0][4]
    device, x0, y0, x1, y1 = caps[1]
    if y0 < ct_top + 2.0:
        shift = snap(ct_top - RING - y0)
        caps[1] = (device, x0, y0 + shift, x1, y1 + shift)

    for device, x0, y0, x1, y1 in caps:
        rings.add(cell, x0, y0, x1, y1)
        capm_x0 = x0 + RING + 1.6 + 1.5
        capm_y0 = y0 + RING + 1.6
        plate = mim_capacitor(cell, capm_x0, capm_y0, device)

        # bottom plate to the ring through a met2 band
        rect(cell, MET3, x0, plate[1], plate[0] + 0.1, plate[3])
        rect(cell, MET2, x0, plate[1], x0 + 1.6, plate[3])
        for i in range(int((plate[3] - plate[1] - 0.8) / 0.6)):
            via1(cell, x0 + RING / 2, plate[1] + 0.4 + i * 0.6)
            via2(cell, x0 + 1.2, plate[1] + 0.4 + i * 0.6)

        # top plate to its trunk on met4
        net = device["nodes"][0]
        strap_y = snap((capm_y0 + capm_y0 + device["params"]["l"]) / 2)
        tx = trunk_x[net]
        rect(cell, MET4, capm_x0 + 1.0, strap_y - 0.6, tx + 0.3, strap_y + 0.6)
        via3(cell, tx, strap_y - 0.25)
        via3(cell, tx, strap_y + 0.25)
        drops.append((net, strap_y - 0.45))
        drops.append((net, strap_y + 0.45))

    rings.cuts(cell)

    # trunks, pairs with equal extents
    extent = {}
    for net, ty in drops:
        low, high = extent.get(net, (ty, ty))
        extent[net] = (min(low, ty), max(high, ty))
    for first, second in PAIRS:
        if first in extent and second in extent:
            low = min(extent[first][0], extent[second][0])
            high = max(extent[first][1], extent[second][1])
            extent[first] = extent[second] = (low, high)
    for net in PORTS:
        low, high = extent[net]
        extent[net] = (low, max(high, column_top + 1.0))
    for net, (low, high) in extent.items():
        tx = trunk_x[net]
        rect(cell, MET3, tx - TRUNK / 2, low - 0.3, tx + TRUNK / 2, high + 0.3)

    # port labels at the trunk tops
    for net in PORTS:
        tx = trunk_x[net]
        high = extent[net][1] + 0.3
        rect(cell, MET3PIN, tx - TRUNK / 2, high - 0.8, tx + TRUNK / 2, high)
        cell.add(gdstk.Label(net, (tx, high - 0.4), layer=MET3TXT[0], texttype=MET3TXT[1]))

    return library, cell


def main():
    parser = argparse.ArgumentParser(description="Write the ream_core GDS from the ip/ netlists.")
    parser.add_argument("--gm", default=ROOT / "ip" / "ream_gm.spice")
    parser.add_argument("--quad", default=ROOT / "ip" / "ream_quad.spice")
    parser.add_argument("--out", default=ROOT / "build" / "gds" / "ream_core.gds")
    args = parser.parse_args()
    library, cell = build(args.gm, args.quad)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
