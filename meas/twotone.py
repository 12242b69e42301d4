# -----------------------------------------------------------------------------
# twotone.py  IIP3 from the two-tone phase pair
# -----------------------------------------------------------------------------
import os
import sys

import numpy as np

from meas import spectrum
from meas.rawio import MeasurementError, emit, read_wrdata, run_folder

# ============================================================================
# Bench settings
# ============================================================================
F_TONE1  = 10e6
F_TONE2  = 15e6
F_LOW    = 2 * F_TONE1 - F_TONE2
F_HIGH   = 2 * F_TONE2 - F_TONE1
P_IN_DBM = -27
START    = 200e-9
STOP     = 400e-9
NAMES    = ["ifp", "ifn"]
FLOOR_DB = -120
RUNS     = ["twotone_0.txt", "twotone_180.txt"]


def products(time_0, diff_0, time_180, diff_180, start=START, stop=STOP):
    """Fundamentals and IM3 phasors of the pair, tone 1 at 0 and 180 degrees.

    Turning tone 1 over flips the f2 - f1 beat and the 2 f2 - f1 product and
    leaves 2 f1 - f2 and the second harmonic of tone 1 alone. The mean of the
    5 MHz phasors and half the difference of the 20 MHz ones keep only the IM3.
    """
    def at(frequency):
        return (spectrum.phasor(time_0, diff_0, frequency, start, stop),
                spectrum.phasor(time_180, diff_180, frequency, start, stop))

    tone1, tone2, low, high = at(F_TONE1), at(F_TONE2), at(F_LOW), at(F_HIGH)
    return {"tone1": (abs(tone1[0]) + abs(tone1[1])) / 2,
            "tone2": (abs(tone2[0]) + abs(tone2[1])) / 2,
            "low":   abs(low[0] + low[1]) / 2,
            "high":  abs(high[0] - high[1]) / 2}


def intercept(p_in_dbm, fundamental, im3):
    # A product this far down is the simulator's residue, not distortion.
    if spectrum.db(im3) - spectrum.db(fundamental) < FLOOR_DB:
        raise MeasurementError(f"IM3 under {FLOOR_DB} dBc, below what the run resolves")
    return p_in_dbm + (spectrum.db(fundamental) - spectrum.db(im3)) / 2


def intercepts(levels, p_in_dbm=P_IN_DBM):
    """IIP3 of each product against its neighbouring tone, and the lower one."""
    low = intercept(p_in_dbm, levels["tone1"], levels["low"])
    high = intercept(p_in_dbm, levels["tone2"], levels["high"])
    return {"iip3_dbm": min(low, high), "iip3_low_dbm": low, "iip3_high_dbm": high}


def input_level():
    """Tone level in dBm: the deck's default, or the one a row's `at` sets."""
    text = os.environ.get("SIGNOFF_PTONE")
    if text is None:
        return P_IN_DBM
    try:
        level = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_PTONE is not a number: {text!r}") from None
    if not np.isfinite(level):
        raise MeasurementError(f"SIGNOFF_PTONE is not finite: {text!r}")
    return level


def unpaired(time, diff, start=START, stop=STOP):
    """Products of the tone-1-at-0-degree run alone, beat and harmonic kept."""
    return {"tone1": abs(spectrum.phasor(time, diff, F_TONE1, start, stop)),
            "tone2": abs(spectrum.phasor(time, diff, F_TONE2, start, stop)),
            "low":   abs(spectrum.phasor(time, diff, F_LOW, start, stop)),
            "high":  abs(spectrum.phasor(time, diff, F_HIGH, start, stop))}


def measure(folder):
    level = input_level()
    runs = [read_wrdata(folder / name, NAMES) for name in RUNS]
    diffs = [(time, vectors["ifp"] - vectors["ifn"]) for time, vectors in runs]
    figures = intercepts(products(*diffs[0], *diffs[1]), level)

    # One run alone, for the record of what the pair removes
    figures["iip3_unpaired_dbm"] = intercepts(unpaired(*diffs[0]), level)["iip3_dbm"]
    for side in NAMES:
        figures[f"peak_{side}_v"] = max(spectrum.peak_excursion(time, vectors[side], START, STOP)
                                        for time, vectors in runs)
    return figures


def main(argv):
    for name, value in measure(run_folder(argv)).items():
        emit(name, value)


if __name__ == "__main__":
    main(sys.argv)
