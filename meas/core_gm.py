# -----------------------------------------------------------------------------
# core_gm.py  conversion transconductance of the core
# -----------------------------------------------------------------------------
import sys

from meas import spectrum
from meas.rawio import MeasurementError, emit, read_wrdata, run_folder

# ============================================================================
# Bench settings
# ============================================================================
F_LO   = 2.4e9
F_IF   = 10e6
F_RF   = F_LO + F_IF
START  = 200e-9
STOP   = 300e-9
NAMES  = ["gates", "output", "common"]
RECORD = "core_gm.txt"


def transconductance(time, vectors, start=START, stop=STOP):
    """Differential IF output current over the differential RF voltage at
    the gates, in S."""
    gates = spectrum.phasor(time, vectors["gates"], F_RF, start, stop)
    output = spectrum.phasor(time, vectors["output"], F_IF, start, stop)
    if abs(gates) == 0:
        raise MeasurementError("no RF at the gates")
    return abs(output) / abs(gates)


def measure(folder):
    time, vectors = read_wrdata(folder / RECORD, NAMES)
    # Sources report the current into their positive node, so the current
    # that the core sinks from OP and ON is the negative of their sum.
    return {"gc_ms": 1e3 * transconductance(time, vectors),
            "quad_current_ma": -1e3 * spectrum.mean(time, vectors["common"], START, STOP)}


def main(argv):
    for name, value in measure(run_folder(argv)).items():
        emit(name, value)


if __name__ == "__main__":
    main(sys.argv)
