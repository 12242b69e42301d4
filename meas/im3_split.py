# -----------------------------------------------------------------------------
# im3_split.py  IIP3 of one part of the chain, TIA input swing
# -----------------------------------------------------------------------------
import math
import sys

from meas import spectrum, twotone
from meas.rawio import MeasurementError, emit, read_wrdata, run_folder

SIDES      = ["p", "n"]
SWING_RUNS = ["tia_in_0.txt", "tia_in_180.txt"]


def differential(path):
    time, vectors = read_wrdata(path, SIDES)
    return time, vectors["p"] - vectors["n"]


def intercepts(folder):
    """IIP3 of the pair in twotone_0.txt and twotone_180.txt.

    Only ratios enter, so the two vectors may be voltages or currents.
    """
    pair = [differential(folder / name) for name in twotone.RUNS]
    return twotone.intercepts(twotone.products(*pair[0], *pair[1]))


def tone_swing(folder, runs=SWING_RUNS):
    """Differential amplitude of each tone, the mean over the pair."""
    pair = [differential(folder / name) for name in runs]
    swing = {}
    for label, frequency in (("tone1", twotone.F_TONE1), ("tone2", twotone.F_TONE2)):
        amplitudes = [abs(spectrum.phasor(time, diff, frequency, twotone.START, twotone.STOP))
                      for time, diff in pair]
        swing[f"{label}_diff_v"] = sum(amplitudes) / len(amplitudes)
    return swing


def conversion(folder, level_dbm):
    """IF current amplitude per side per volt of differential source EMF,
    the mean of both tones over the pair, from a deck that saves the
    output currents. The source is 100 ohm differential."""
    swing = tone_swing(folder, twotone.RUNS)
    emf = math.sqrt(0.8 * 10 ** (level_dbm / 10))
    return (swing["tone1_diff_v"] + swing["tone2_diff_v"]) / 4 / emf


def measure(folder, swing=False):
    figures = intercepts(folder)
    if swing:
        figures.update(tone_swing(folder))
    return figures


def main(argv):
    swing = "--swing" in argv
    folder = run_folder([name for name in argv if name != "--swing"])
    for name, value in measure(folder, swing).items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasurementError as error:
        print(f"im3_split: {error}", file=sys.stderr)
        sys.exit(1)
