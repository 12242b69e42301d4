# -----------------------------------------------------------------------------
# rawio.py  readers for ngspice wrdata files
# -----------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    pass


def run_folder(argv):
    """The run folder: the first argument, else $SIGNOFF_DIR."""
    if len(argv) > 1:
        return Path(argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder given and SIGNOFF_DIR unset")
    return Path(folder)


def command_environment():
    """Run folder, header and netlist that signoff hands a command bench.
    The run's .spiceinit must reach ngspice through SPICE_USERINIT_DIR."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise MeasurementError(f"{error.args[0]} unset") from None
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise MeasurementError("SPICE_USERINIT_DIR unset, so ngspice would miss the run's settings")
    return folder, header, cells


def read_wrdata(path, names):
    """Read a wrdata file of len(names) vectors against one scale.

    ngspice writes a scale column before every vector, so a file of n vectors
    has 2n columns. Returns the scale and a dict of the named vectors.
    """
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite values")
    scale = table[:, 0]
    return scale, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def read_complex_wrdata(path, names):
    """Read a wrdata file of complex vectors (AC or noise), written as
    scale, real, imaginary per vector by ngspice."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 * len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {3 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    if len(rows) < 1:
        raise MeasurementError(f"{path}: no rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite values")
    scale = table[:, 0]
    return scale, {name: table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2]
                   for index, name in enumerate(names)}


def emit(name, value, unit=""):
    """Print one figure as signoff reads it."""
    if value is None or not np.isfinite(value):
        raise MeasurementError(f"{name} is not a number: {value}")
    print(f"{name} = {value:.6g}")
