# -----------------------------------------------------------------------------
# conversion.py  conversion gain and power in both modes
# -----------------------------------------------------------------------------
import sys

from meas import spectrum
from meas.rawio import emit, read_wrdata, run_folder

# ============================================================================
# Bench settings
# ============================================================================
F_LO   = 2.4e9
F_IF   = 10e6
F_RF   = F_LO + F_IF
START  = 200e-9
STOP   = 300e-9
NAMES  = ["rfin", "ifout", "supply", "current"]
MODES  = {"": "conversion_normal.txt", "_test": "conversion_test.txt"}


def pin_gain(time, vectors, start, stop):
    """Differential IF amplitude over the differential RF amplitude at the
    pins, both from the same run."""
    rf = spectrum.phasor(time, vectors["rfin"], F_RF, start, stop)
    output = spectrum.phasor(time, vectors["ifout"], F_IF, start, stop)
    return abs(output) / abs(rf)


def gain_and_power(time, vectors, start=START, stop=STOP):
    """Pin-to-output voltage gain in dB and supply power in mW."""
    power = spectrum.mean(time, vectors["supply"] * vectors["current"], start, stop)
    return spectrum.db(pin_gain(time, vectors, start, stop)), 1e3 * power


def measure(folder):
    figures = {}
    for suffix, name in MODES.items():
        time, vectors = read_wrdata(folder / name, NAMES)
        figures[f"gain{suffix}_db"], figures[f"power{suffix}_mw"] = gain_and_power(time, vectors)
    figures["mode_delta_db"] = figures["gain_db"] - figures["gain_test_db"]
    return figures


def main(argv):
    for name, value in measure(run_folder(argv)).items():
        emit(name, value)


if __name__ == "__main__":
    main(sys.argv)
