# -----------------------------------------------------------------------------
# twotone.py  IIP3 from two-tone runs with the tones turned over
# -----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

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
PERIOD   = 200e-9
NAMES    = ["ifp", "ifn"]
FLOOR_DB = -120
SCHEME   = "twotone_scheme.txt"

# run files by the phases of tone 1 and tone 2, in degrees
RUNS  = ["twotone_0.txt", "twotone_180.txt"]
FILES = {(0, 0): "twotone_0.txt", (180, 0): "twotone_180.txt",
         (180, 180): "twotone_180_180.txt", (0, 180): "twotone_0_180.txt"}
PAIR  = [(0, 0), (180, 0)]
FOUR  = [(0, 0), (180, 0), (180, 180), (0, 180)]


# ============================================================================
# Phase combinations
# ============================================================================
def sign(phase):
    if phase not in (0, 180):
        raise MeasurementError(f"tone phase {phase} is neither 0 nor 180 degrees")
    return 1 if phase == 0 else -1


def phasor(time, signal, frequency, start=START, stop=STOP):
    """The tone's phasor over a window of one 5 MHz period, rectangular, or
    of two, triangular."""
    length = stop - start
    if np.isclose(length, PERIOD, rtol=1e-6):
        return spectrum.phasor(time, signal, frequency, start, stop)
    if np.isclose(length, 2 * PERIOD, rtol=1e-6):
        return spectrum.triangle_phasor(time, signal, frequency, start, stop)
    raise MeasurementError(f"window {start:g} to {stop:g} s is neither one nor two periods of 5 MHz")


def parts(runs, frequency, start=START, stop=STOP):
    """The phasor at frequency of each run, split by how it follows the tones.

    runs maps (phase 1, phase 2) to (time, signal). The key of each part says
    whether it is even or odd in tone 1 and in tone 2; a pair of runs with
    tone 2 fixed gives only the tone 1 parts, as 'even_' and 'odd_'.
    """
    phasors = {key: phasor(*run, frequency, start, stop) for key, run in runs.items()}
    if sorted(phasors) == sorted(PAIR):
        return {f"{name}_": sum(phasors[key] * sign(key[0]) ** power for key in PAIR) / 2
                for name, power in (("even", 0), ("odd", 1))}
    if sorted(phasors) != sorted(FOUR):
        raise MeasurementError(f"runs {sorted(phasors)} are neither the pair nor the four phases")
    combined = {}
    for first, power1 in (("even", 0), ("odd", 1)):
        for second, power2 in (("even", 0), ("odd", 1)):
            combined[f"{first}_{second}"] = sum(phasors[key] * sign(key[0]) ** power1 * sign(key[1]) ** power2
                                                for key in FOUR) / 4
    return combined


def wanted(runs):
    """Part names of the tones and products: tone 1 and 2 f2 - f1 turn over
    with tone 1, tone 2 and 2 f1 - f2 with tone 2."""
    if len(runs) == len(PAIR):
        return {"tone1": "odd_", "tone2": "even_", "low": "even_", "high": "odd_"}
    return {"tone1": "odd_even", "tone2": "even_odd", "low": "even_odd", "high": "odd_even"}


def phasors(runs, start=START, stop=STOP):
    """Complex tones and IM3 products, each from its own part of the runs."""
    frequencies = {"tone1": F_TONE1, "tone2": F_TONE2, "low": F_LOW, "high": F_HIGH}
    return {role: parts(runs, frequencies[role], start, stop)[part] for role, part in wanted(runs).items()}


def levels(runs, start=START, stop=STOP):
    """Amplitudes of the tones and IM3 products."""
    return {role: abs(value) for role, value in phasors(runs, start, stop).items()}


def products(time_0, diff_0, time_180, diff_180, start=START, stop=STOP):
    """Amplitudes from the phase pair, tone 1 at 0 and 180 degrees."""
    return levels({(0, 0): (time_0, diff_0), (180, 0): (time_180, diff_180)}, start, stop)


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


def unpaired(time, diff, start=START, stop=STOP):
    """Products of the run with both tones at 0 degrees, beat and harmonic kept."""
    return {"tone1": abs(phasor(time, diff, F_TONE1, start, stop)),
            "tone2": abs(phasor(time, diff, F_TONE2, start, stop)),
            "low":   abs(phasor(time, diff, F_LOW, start, stop)),
            "high":  abs(phasor(time, diff, F_HIGH, start, stop))}


# ============================================================================
# Run folder
# ============================================================================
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


def scheme(folder):
    """Run keys and window that bench/twotone.sp wrote into the folder.

    The other two-tone decks of bench/ write no scheme file; they are the
    phase pair in the rectangular 200 to 400 ns window.
    """
    path = Path(folder) / SCHEME
    if not path.exists():
        return PAIR, START, STOP
    fields = path.read_text().split()
    try:
        if len(fields) != 6 or fields[0::2] != ["phases", "start", "stop"]:
            raise ValueError
        count, start, stop = int(float(fields[1])), float(fields[3]), float(fields[5])
    except ValueError:
        raise MeasurementError(f"{path}: unreadable scheme '{' '.join(fields)}'") from None
    if count not in (2, 4):
        raise MeasurementError(f"{path}: {count} runs, expected 2 or 4")
    if not any(np.isclose(stop - start, length, rtol=1e-6) for length in (PERIOD, 2 * PERIOD)):
        raise MeasurementError(f"{path}: window {start:g} to {stop:g} s is neither {PERIOD:g} nor {2 * PERIOD:g} s long")
    if start < START * (1 - 1e-6):
        raise MeasurementError(f"{path}: window starts at {start:g} s, before the chain settles")
    return (PAIR if count == 2 else FOUR), start, stop


def read_runs(folder, keys):
    """Differential output of each run, by its tone phases."""
    runs, sides = {}, {}
    for key in keys:
        time, vectors = read_wrdata(Path(folder) / FILES[key], NAMES)
        runs[key] = (time, vectors["ifp"] - vectors["ifn"])
        sides[key] = (time, vectors)
    return runs, sides


def measure(folder):
    level = input_level()
    keys, start, stop = scheme(folder)
    runs, sides = read_runs(folder, keys)
    figures = intercepts(levels(runs, start, stop), level)
    if len(keys) == len(FOUR):
        # the pair alone, for the record of what turning tone 2 removes
        pair = {key: runs[key] for key in PAIR}
        figures["iip3_pair_dbm"] = intercepts(levels(pair, start, stop), level)["iip3_dbm"]

    # One run alone, for the record of what the pair removes
    figures["iip3_unpaired_dbm"] = intercepts(unpaired(*runs[(0, 0)], start, stop), level)["iip3_dbm"]
    for side in NAMES:
        figures[f"peak_{side}_v"] = max(spectrum.peak_excursion(time, vectors[side], stop - PERIOD, stop)
                                        for time, vectors in sides.values())
    return figures


def main(argv):
    for name, value in measure(run_folder(argv)).items():
        emit(name, value)


if __name__ == "__main__":
    main(sys.argv)
