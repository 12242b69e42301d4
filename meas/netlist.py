# -----------------------------------------------------------------------------
# netlist.py  MOS fingers of a SPICE cell, flattened and grouped
# -----------------------------------------------------------------------------
import re
from collections import namedtuple
from pathlib import Path

from meas.rawio import MeasurementError

KIT_PREFIX = "sky130_fd_pr__"
MOS_MODEL  = re.compile(r"sky130_fd_pr__(?:\w+_)?([np])fet_\w+$")

Finger = namedtuple("Finger", "path model kind drain gate source")


# ============================================================================
# Reading
# ============================================================================

def logical_lines(path, seen=None):
    """Lower-case lines with continuations joined, comments dropped and
    .include files read in place."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} missing")
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())

    lines = []
    for raw in path.read_text().splitlines():
        text = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}: continuation before any line")
            lines[-1] += " " + text[1:].strip()
            continue
        lines.append(text.strip())

    result = []
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".include":
            if len(fields) != 2:
                raise MeasurementError(f"{path}: unparsed line '{line}'")
            result += logical_lines(path.parent / fields[1].strip("'\""), seen)
        else:
            result.append(line.lower())
    return result


def subcircuits(lines):
    """Subcircuit name -> (ports, body lines)."""
    cells = {}
    name = None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            if name is not None:
                raise MeasurementError(f".subckt {fields[1]} inside {name}")
            name, ports, body = fields[1], [f for f in fields[2:] if "=" not in f], []
        elif fields[0] == ".ends":
            if name is None:
                raise MeasurementError(".ends outside a subcircuit")
            cells[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(fields)
    if name is not None:
        raise MeasurementError(f"subcircuit {name} has no .ends")
    return cells


# ============================================================================
# Flattening
# ============================================================================

def fingers(cells, top):
    """Every MOS instance under cell top, as ngspice names it below the
    cell's instance, with nets named at the top cell's level (x1/n as x1_n)."""
    if top not in cells:
        raise MeasurementError(f"no subcircuit {top}")
    ports, _ = cells[top]
    found = []
    expand(cells, top, {port: port for port in ports}, "", found, [])
    return found


def expand(cells, name, nets, prefix, found, stack):
    if name in stack:
        raise MeasurementError(f"subcircuit {name} instantiates itself")
    ports, body = cells[name]

    def net(node):
        if node in nets:
            return nets[node]
        if node in ("0", "gnd"):
            return node
        return prefix.replace(".", "_") + node

    for fields in body:
        element = fields[0]
        words = [f for f in fields if "=" not in f]
        if element.startswith("m"):
            if len(words) < 6:
                raise MeasurementError(f"unparsed MOS line '{' '.join(fields)}'")
            found.append(mos(prefix + element, words[5], [net(n) for n in words[1:5]]))
        elif element.startswith("x"):
            target, nodes = words[-1], words[1:-1]
            if target in cells:
                inner = cells[target][0]
                if len(inner) != len(nodes):
                    raise MeasurementError(f"{element}: {len(nodes)} nodes for {target} of {len(inner)} ports")
                mapping = dict(zip(inner, (net(n) for n in nodes)))
                expand(cells, target, mapping, f"{prefix}{element}.", found, stack + [name])
            elif MOS_MODEL.match(target):
                if len(nodes) != 4:
                    raise MeasurementError(f"{element}: {len(nodes)} nodes on MOS {target}")
                found.append(mos(f"{prefix}{element}.m{target}", target, [net(n) for n in nodes]))
            elif not target.startswith(KIT_PREFIX):
                raise MeasurementError(f"{element}: unknown subcircuit {target}")


def mos(path, model, nodes):
    match = MOS_MODEL.match(model)
    if not match:
        raise MeasurementError(f"{path}: {model} is no MOS model of the kit")
    drain, gate, source, _ = nodes
    return Finger(path, model, match.group(1), drain, gate, source)


# ============================================================================
# Grouping and names
# ============================================================================

def is_dummy(finger):
    return finger.drain == finger.gate == finger.source


def terminals(finger):
    """Model, gate and the unordered drain-source pair."""
    return finger.model, finger.gate, tuple(sorted((finger.drain, finger.source)))


def device_name(path):
    """Instance path of a finger without the kit's inner MOS."""
    return path.rsplit(".m", 1)[0] if ".msky130_fd_pr__" in path else path


def groups(found):
    """Working fingers by terminal nets; dummies are left out."""
    result = {}
    for finger in found:
        if not is_dummy(finger):
            result.setdefault(terminals(finger), []).append(finger)
    if not result:
        raise MeasurementError("no MOS fingers apart from dummies")
    return result


def names(keys, reference):
    """Name each terminal key after the reference devices on the same nets,
    else after its nets (gate:drain/source)."""
    by_key = {}
    for finger in reference:
        if not is_dummy(finger):
            by_key.setdefault(terminals(finger), []).append(device_name(finger.path))
    result = {}
    for key in keys:
        _, gate, (first, second) = key
        devices = sorted(by_key.get(key, []))
        result[key] = "+".join(devices) if devices else f"{gate}:{first}/{second}"
    if len(set(result.values())) != len(result):
        raise MeasurementError("two finger groups got the same name")
    return result
