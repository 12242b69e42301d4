# -----------------------------------------------------------------------------
# zin.py  TIA closed-loop input impedance per side
# -----------------------------------------------------------------------------
import sys

import numpy as np

from meas.rawio import MeasurementError, emit, read_complex_wrdata, run_folder

FILE    = "zin.txt"
SPOT_HZ = 20e6


def measure(folder):
    """Magnitude of the input impedance per side at the spot frequency, from
    the AC run of a 1 A differential current (half the differential voltage)."""
    frequency, vectors = read_complex_wrdata(folder / FILE, ["zin"])
    if len(frequency) != 1 or not np.isclose(frequency[0], SPOT_HZ, rtol=1e-6):
        raise MeasurementError(f"{folder / FILE}: run at {frequency[0]:.4g} Hz, expected {SPOT_HZ:.4g} Hz")
    impedance = vectors["zin"][0]
    if impedance.real <= 0:
        raise MeasurementError(f"input resistance {impedance.real:.3g} ohm is not positive")
    return {"zin_ohm": float(abs(impedance))}


def main(argv):
    for name, value in measure(run_folder(argv)).items():
        emit(name, value)


if __name__ == "__main__":
    main(sys.argv)
