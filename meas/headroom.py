# -----------------------------------------------------------------------------
# headroom.py  least VDS - VDSAT and switch overdrive
# -----------------------------------------------------------------------------
import sys

import numpy as np

from meas.rawio import MeasurementError, emit, read_wrdata, run_folder

LO_DEVICES = ["xcore.xgm.xmt", "xcore.xgm.xm1", "xcore.xgm.xm2", "xcore.xgm.xm7"]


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


def period_margins(path, devices):
    names = [f"{device}_{part}" for device in devices for part in ("vds", "vdsat")]
    _, vectors = read_wrdata(path, names)
    return {device: float(np.min(vectors[f"{device}_vds"] - vectors[f"{device}_vdsat"]))
            for device in devices}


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
    for device, value in period_margins(folder / "headroom_lo.txt", LO_DEVICES).items():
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
