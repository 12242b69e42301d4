# -----------------------------------------------------------------------------
# headroom.py  least VDS - VDSAT and switch overdrive
# -----------------------------------------------------------------------------
import sys

import numpy as np

from meas.rawio import MeasurementError, emit, run_folder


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
    for name, kind, vds, vdsat in read_table(path, 4):
        try:
            margins[name] = margin(kind, float(vds), float(vdsat))
        except ValueError:
            raise MeasurementError(f"{path}: unparsed values for {name}") from None
    return margins


def period_margins(path):
    """Least VDS - VDSAT of each device over the LO period, as the deck
    writes it ('name margin')."""
    margins = {}
    for name, value in read_table(path, 2):
        try:
            margins[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: unparsed value for {name}") from None
        if not np.isfinite(margins[name]):
            raise MeasurementError(f"{path}: non-finite margin for {name}")
    return margins


def switch_overdrive(path):
    rows = read_table(path, 3)
    if len(rows) != 1:
        raise MeasurementError(f"{path}: expected one switch")
    _, vgs, vth = rows[0]
    return float(vgs) - float(vth)


def worst(margins):
    name = min(margins, key=margins.get)
    return name, margins[name]


def main(argv):
    folder = run_folder(argv)
    margins = operating_margins(folder / "headroom_op.txt")
    for device, value in period_margins(folder / "headroom_lo.txt").items():
        margins[f"{device}@lo"] = value
    for device in sorted(margins, key=margins.get):
        print(f"# {device:24s} {1e3 * margins[device]:8.1f} mV")
    name, value = worst(margins)
    print(f"least margin at {name}")
    emit("margin_mv", 1e3 * value)
    emit("switch_vov_mv", 1e3 * switch_overdrive(folder / "headroom_switch.txt"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasurementError as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
