# -----------------------------------------------------------------------------
# headroom.py  least VDS - VDSAT and switch overdrive
# -----------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import netlist
from meas.rawio import MeasurementError, command_environment, emit

ROOT      = Path(__file__).resolve().parents[1]
TEMPLATE  = ROOT / "bench" / "headroom.sp"
TOP       = ROOT / "ip" / "ream.spice"
CORE      = "ream_core"
SCHEMATIC = ROOT / "ip" / f"{CORE}.spice"

# devices whose margin is also taken over one LO period
PERIOD_DEVICES = ("xgm.xmt", "xgm.xm1", "xgm.xm2", "xgm.xm7")

DECK   = "headroom.sp"
LOG    = "headroom.log"
GROUPS = "headroom_groups.txt"


# ============================================================================
# Result files
# ============================================================================

def read_table(path, columns):
    """Rows of 'name value...' lines; '#' lines are headers."""
    if not path.exists():
        raise MeasurementError(f"{path} missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        rows.append(fields)
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    return rows


def numbers(path, name, fields):
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise MeasurementError(f"{path}: unparsed values for {name}") from None
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: non-finite value for {name}")
    return values


def margin(kind, vds, vdsat):
    """VDS - VDSAT. BSIM4 reports both in the device's own polarity, so a
    PMOS in saturation reads positive too."""
    if kind not in ("n", "p"):
        raise MeasurementError(f"unknown device type {kind}")
    if not (np.isfinite(vds) and np.isfinite(vdsat)):
        raise MeasurementError("non-finite VDS or VDSAT")
    return vds - vdsat


def operating_margins(path):
    margins = {}
    for name, kind, *values in read_table(path, 4):
        margins[name] = margin(kind, *numbers(path, name, values))
    return margins


def finger_margins(path):
    """|VDS| - VDSAT of each core finger ('finger vds vdsat'). A finger drawn
    with drain and source exchanged reads a negative VDS."""
    margins = {}
    for name, *values in read_table(path, 3):
        vds, vdsat = numbers(path, name, values)
        margins[name] = abs(vds) - vdsat
    return margins


def period_margins(path):
    """Least margin of each device or finger over the LO period
    ('name margin')."""
    margins = {}
    for name, value in read_table(path, 2):
        margins[name] = numbers(path, name, [value])[0]
    return margins


def read_groups(path):
    """Finger path -> device name, and the devices taken over the LO period."""
    members, period = {}, set()
    for finger, device, timing in read_table(path, 3):
        if timing not in ("op", "lo"):
            raise MeasurementError(f"{path}: unknown run '{timing}' for {finger}")
        members[finger] = device
        if timing == "lo":
            period.add(finger)
    return members, period


def by_device(margins, members):
    """Least margin over the fingers of each device. Every finger listed must
    have a margin and every margin a device."""
    missing = sorted(set(members) - set(margins))
    extra = sorted(set(margins) - set(members))
    if missing or extra:
        raise MeasurementError(f"fingers without margin {missing[:3]}, margins without finger {extra[:3]}")
    result = {}
    for finger, value in margins.items():
        device = members[finger]
        result[device] = min(value, result.get(device, np.inf))
    return result


def switch_overdrive(path):
    rows = read_table(path, 3)
    if len(rows) != 1:
        raise MeasurementError(f"{path}: expected one switch")
    name, *values = rows[0]
    vgs, vth = numbers(path, name, values)
    return vgs - vth


def worst(margins):
    name = min(margins, key=margins.get)
    return name, margins[name]


def report(folder, instance="xcore"):
    members, period = read_groups(folder / GROUPS)
    margins = operating_margins(folder / "headroom_op.txt")

    core = by_device(finger_margins(folder / "headroom_core.txt"), members)
    lo = by_device(period_margins(folder / "headroom_core_lo.txt"),
                   {finger: members[finger] for finger in period})
    for device, value in core.items():
        margins[f"{instance}.{device}"] = value
    for device, value in lo.items():
        margins[f"{instance}.{device}@lo"] = value

    for device in sorted(margins, key=margins.get):
        print(f"# {device:24s} {1e3 * margins[device]:8.1f} mV")
    name, value = worst(margins)
    print(f"least margin at {name}")
    emit("margin_mv", 1e3 * value)
    emit("switch_vov_mv", 1e3 * switch_overdrive(folder / "headroom_switch.txt"))
    return 0


# ============================================================================
# Deck
# ============================================================================

def core_instance(top_lines, top="ream"):
    cells = netlist.subcircuits(top_lines)
    if top not in cells:
        raise MeasurementError(f"no subcircuit {top}")
    found = [fields[0] for fields in cells[top][1]
             if fields[0].startswith("x") and [f for f in fields if "=" not in f][-1] == CORE]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} instances of {CORE} in {top}")
    return found[0]


def subcircuit_text(path, name):
    """The raw lines of one subcircuit."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        fields = line.lower().split()
        if fields[:2] == [".subckt", name]:
            inside = True
        if inside:
            lines.append(line)
            if fields[:1] == [".ends"]:
                return "\n".join(lines) + "\n"
    raise MeasurementError(f"{path}: no complete subcircuit {name}")


def core_groups(simulated, reference):
    """Finger path -> device name for every working finger of the core."""
    found = netlist.fingers(netlist.subcircuits(simulated), CORE)
    groups = netlist.groups(found)
    labels = netlist.names(groups, netlist.fingers(netlist.subcircuits(reference), CORE))
    members = {finger.path: labels[key] for key, fingers in groups.items() for finger in fingers}
    absent = [device for device in PERIOD_DEVICES if device not in members.values()]
    if absent:
        raise MeasurementError(f"no fingers named {', '.join(absent)} in the simulated core")
    return members


def probe_lines(members, instance):
    """Control lines writing each finger's VDS and VDSAT at the operating
    point, and the least margin of the period devices over one LO period."""
    vector = lambda finger, name: f"@m.xdut.{instance}.{finger}[{name}]"
    period = [finger for finger, device in members.items() if device in PERIOD_DEVICES]

    op = ['echo "# finger vds vdsat" > headroom_core.txt']
    for finger in members:
        op += [f"let vds = {vector(finger, 'vds')}",
               f"let vdsat = {vector(finger, 'vdsat')}",
               f'echo "{finger} $&vds $&vdsat" >> headroom_core.txt']

    lo = [f"save {vector(finger, 'vds')} {vector(finger, 'vdsat')}" for finger in period]
    lo += ["tran 1p 30.417n 30n 2p",
           'echo "# finger least_margin" > headroom_core_lo.txt']
    for finger in period:
        lo += [f"let margin = vecmin(abs({vector(finger, 'vds')}) - {vector(finger, 'vdsat')})",
               f'echo "{finger} $&margin" >> headroom_core_lo.txt']
    return op, lo, period


def header_parameters(header):
    return {fields[1].split("=")[0].lower()
            for fields in (line.split() for line in Path(header).read_text().splitlines())
            if len(fields) > 1 and fields[0].lower() == ".param"}


def write_deck(folder, header, cells, members, instance):
    """The template deck with the run's header, cells and core probes. Its
    own models, cells and parameters that the header sets are dropped."""
    op, lo, _ = probe_lines(members, instance)
    overridden = header_parameters(header)
    lines = []
    for line in TEMPLATE.read_text().splitlines():
        fields = line.split()
        word = fields[0].lower() if fields else ""
        if word == ".lib":
            lines += [f".include {header}", f".include {cells}", subcircuit_text(TOP, "ream")]
        elif word == ".include":
            continue
        elif word == ".param" and fields[1].split("=")[0].lower() in overridden:
            continue
        elif line.strip() == "* CORE_OP":
            lines += op
        elif line.strip() == "* CORE_LO":
            lines += lo
        else:
            lines.append(line)
    (folder / DECK).write_text("\n".join(lines) + "\n")


def write_groups(folder, members, period):
    rows = [f"{finger} {device} {'lo' if finger in period else 'op'}" for finger, device in members.items()]
    (folder / GROUPS).write_text("# finger device run\n" + "\n".join(rows) + "\n")


def simulate(folder):
    """ngspice on the deck. The run's .spiceinit comes from signoff through
    SPICE_USERINIT_DIR, so none is written here."""
    with open(folder / LOG, "w") as log:
        code = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / LOG).read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if code != 0 or errors:
        raise MeasurementError(f"ngspice exit {code}: {errors[0] if errors else 'see ' + LOG}")


def main():
    folder, header, cells = command_environment()

    instance = core_instance(netlist.logical_lines(TOP))
    members = core_groups(netlist.logical_lines(cells), netlist.logical_lines(SCHEMATIC))
    _, _, period = probe_lines(members, instance)
    write_groups(folder, members, set(period))
    write_deck(folder, header, cells, members, instance)
    simulate(folder)
    return report(folder, instance)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
