# -----------------------------------------------------------------------------
# tia_ac.py  TIA input impedance and fold-node pole
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from meas.rawio import MeasurementError, emit, read_complex_wrdata, run_folder

FILE       = "zin.txt"
SPOT_HZ    = 20e6
FOLD_NAMES = ["tp", "tn", "fa", "fb"]


def impedance(path):
    """Magnitude of the input impedance per side at the spot frequency, from
    the AC run of a 1 A differential current (half the differential voltage)."""
    frequency, vectors = read_complex_wrdata(path, ["zin"])
    if len(frequency) != 1 or not np.isclose(frequency[0], SPOT_HZ, rtol=1e-6):
        raise MeasurementError(f"{path}: run at {frequency[0]:.4g} Hz, expected {SPOT_HZ:.4g} Hz")
    value = vectors["zin"][0]
    if value.real <= 0:
        raise MeasurementError(f"input resistance {value.real:.3g} ohm is not positive")
    return float(abs(value))


def fold_pole(path):
    """Frequency where the fold-node voltage per volt of differential input
    lags its phase at the first point of the sweep by 45 degrees.

    The magnitude is no guide: it sags by about 2 dB below 100 MHz as the
    output impedance that the cascodes see falls.
    """
    frequency, vectors = read_complex_wrdata(path, FOLD_NAMES)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies must rise")
    drive = vectors["tp"] - vectors["tn"]
    if np.any(drive == 0):
        raise MeasurementError(f"{path}: no input drive")
    lag = -np.degrees(np.unwrap(np.angle((vectors["fa"] - vectors["fb"]) / drive)))
    lag -= lag[0]
    beyond = np.nonzero(lag > 45)[0]
    if len(beyond) == 0:
        raise MeasurementError(f"{path}: fold-node phase does not lag 45 degrees inside the sweep")
    index = beyond[0]
    share = (45 - lag[index - 1]) / (lag[index] - lag[index - 1])
    log_frequency = np.log10(frequency[index - 1:index + 1])
    return float(10 ** (log_frequency[0] + share * (log_frequency[1] - log_frequency[0])))


def operating_point(path, names):
    """Named values from lines of 'name value'; every name must be there once."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] in values:
            raise MeasurementError(f"{path}:{number}: unreadable line")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {fields[1]} is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return {name: values[name] for name in names}


def main(argv):
    emit("zin_ohm", impedance(run_folder(argv) / FILE))


if __name__ == "__main__":
    main(sys.argv)
