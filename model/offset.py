# -----------------------------------------------------------------------------
# offset.py  output offset before trim from the kit's matching
# -----------------------------------------------------------------------------
"""Output offset sigma before trim.

With the LO running, the pair's and the quad's own mismatch is chopped away
from DC, so the DC offset at the IF comes from the TIA: the bleeder pair and
the trim pair feed unequal currents into the two inputs, which Rf turns into
an output step, and the OTA's input pair adds its own offset at about unit
gain, since the core's drains are high impedance at DC. Each device's VT
sigma is the kit's coefficient over sqrt(W L).
"""
import math
import os
import re
from pathlib import Path

from meas import netlist
from meas.rawio import MeasurementError

# (subcircuit, instance) of the current pairs and of the OTA input pair
CURRENT_PAIRS = {"bleed": ("ream_tia", "xmbp"), "trim": ("ream_tia", "xmtp")}
VOLTAGE_PAIR  = ("ream_ota", "xm1")


def kit_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasurementError("PDK_ROOT is not set, so the kit's matching coefficients can't be found")
    return Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_global.spice"


def coefficients(path=None):
    """VT matching coefficient (V um) of each device model of the kit."""
    path = Path(path) if path else kit_file()
    if not path.exists():
        raise MeasurementError(f"{path} missing, so the offset has no matching coefficients")
    table = {}
    for name, value in re.findall(r"sw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*([-+0-9.eE]+)", path.read_text()):
        table[name.lower()] = float(value)
    if not table:
        raise MeasurementError(f"{path}: no VT matching coefficient")
    return table


def device(cells, cell, instance):
    """Model name, W and L (um) and the instance's fields, from the netlist."""
    found = netlist.subcircuits(netlist.logical_lines(cells))
    if cell not in found:
        raise MeasurementError(f"{cells}: no subcircuit {cell}")
    for fields in found[cell][1]:
        if fields[0] == instance:
            sizes = dict(field.split("=", 1) for field in fields if "=" in field)
            model = next((field for field in fields[1:] if field.startswith("sky130_fd_pr__")), None)
            if model is None or "w" not in sizes or "l" not in sizes:
                raise MeasurementError(f"{cell}.{instance}: no model, W or L")
            return model, float(sizes["w"]), float(sizes["l"]), fields
    raise MeasurementError(f"{cell}: no device {instance}")


def vt_sigma(model, width, length, table):
    if model not in table:
        raise MeasurementError(f"the kit gives no VT matching for {model}")
    return table[model] / math.sqrt(width * length)


def replica_lines(cells, levels):
    """Replicas of one device of each current pair at its gate and drain
    levels, and the probes that print their gm and current."""
    devices, probes = [], []
    for name, (cell, instance) in CURRENT_PAIRS.items():
        model, _, _, fields = device(cells, cell, instance)
        sizes = " ".join(field for field in fields if "=" in field)
        devices += [f"v{name}g {name}g 0 {levels[name]:.6g}",
                    f"v{name}d {name}d 0 {levels['drain']:.6g}",
                    f"x{name} {name}d {name}g vdd vdd {model} {sizes}"]
        for quantity in ("gm", "id"):
            probes.append(f"let {name}_{quantity} = abs(@m.x{name}.m{model}[{quantity}])")
    names = " ".join(f"{name}_{quantity}" for name in CURRENT_PAIRS for quantity in ("gm", "id"))
    probes.append(f"print {names} > model_offset.txt")
    return devices, probes


def read_replicas(path):
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    wanted = [f"{name}_{quantity}" for name in CURRENT_PAIRS for quantity in ("gm", "id")]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    if any(values[name] <= 0 for name in wanted):
        raise MeasurementError(f"{path}: a replica carries no current")
    return values


def output_sigma(cells, replicas, transresistance, table=None):
    """Output offset sigma (V) and each part's, for a differential DC
    transresistance (output volts per ampere of input current difference)."""
    table = table or coefficients()
    parts = {}
    for name, (cell, instance) in CURRENT_PAIRS.items():
        model, width, length, _ = device(cells, cell, instance)
        current_sigma = math.sqrt(2) * replicas[f"{name}_gm"] * vt_sigma(model, width, length, table)
        parts[name] = current_sigma * abs(transresistance)
    model, width, length, _ = device(cells, *VOLTAGE_PAIR)
    parts["ota"] = math.sqrt(2) * vt_sigma(model, width, length, table)
    return math.sqrt(sum(value ** 2 for value in parts.values())), parts
