# -----------------------------------------------------------------------------
# supply.py  input-referred rejection of a supply tone
# -----------------------------------------------------------------------------
import sys

from meas import spectrum
from meas.conversion import pin_gain
from meas.rawio import emit, read_wrdata, run_folder

# ============================================================================
# Bench settings
# ============================================================================
F_SUPPLY = 1e6
START    = 0.2e-6
STOP     = 1.2e-6
NAMES    = ["rfin", "ifout", "supply", "tia_cm", "vcm"]
FILE     = "supply.txt"


def rejection(time, vectors, start=START, stop=STOP):
    """Supply rejection referred to the RF pins by the gain of the same run,
    with the TIA input level and the output offset.

    The window holds whole periods of the 1 MHz supply tone and the 10 MHz
    IF, so the window means carry neither.
    """
    gain = pin_gain(time, vectors, start, stop)
    tone = spectrum.phasor(time, vectors["supply"], F_SUPPLY, start, stop)
    leak = spectrum.phasor(time, vectors["ifout"], F_SUPPLY, start, stop)
    level = spectrum.mean(time, vectors["tia_cm"], start, stop)
    reference = spectrum.mean(time, vectors["vcm"], start, stop)
    offset = spectrum.mean(time, vectors["ifout"], start, stop)
    return {"psrr_db": spectrum.db(abs(tone) * gain / abs(leak)),
            "gain_db": spectrum.db(gain),
            "tia_in_cm_v": level,
            "tia_cm_error_mv": 1e3 * abs(level - reference),
            "offset_mv": 1e3 * abs(offset)}


def measure(folder):
    return rejection(*read_wrdata(folder / FILE, NAMES))


def main(argv):
    for name, value in measure(run_folder(argv)).items():
        emit(name, value)


if __name__ == "__main__":
    main(sys.argv)
