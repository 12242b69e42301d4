# -----------------------------------------------------------------------------
# startup.py  bias settling time after the supply ramp
# -----------------------------------------------------------------------------
import sys

import numpy as np

from meas.rawio import MeasurementError, emit, read_wrdata, run_folder

# ============================================================================
# Bench settings
# ============================================================================
FILE      = "startup.txt"
NAMES     = ["supply", "master", "kick", "target"]
BAND      = 0.05
KICK_MAX  = 0.01
START_MAX = 0.01
RAMP_TOL  = 1e-4
FLOOR     = 1e-9
TAIL_MIN  = 15e-6


def ramp_end(time, supply):
    """Time at which the supply ramp reaches its final value, from the slope of
    the last two samples on the ramp."""
    final = supply[-1]
    if not final > 0:
        raise MeasurementError(f"supply ends at {final} V")
    if supply[0] > 0.05 * final:
        raise MeasurementError(f"supply starts at {supply[0]} V, not from 0 V")
    index = int(np.argmax(supply >= final * (1 - RAMP_TOL)))
    if index < 2:
        raise MeasurementError("supply ramp has fewer than two samples")
    slope = (supply[index - 1] - supply[index - 2]) / (time[index - 1] - time[index - 2])
    if not slope > 0:
        raise MeasurementError("supply is not rising before it reaches its final value")
    end = time[index - 1] + (final - supply[index - 1]) / slope
    return min(max(end, time[index - 1]), time[index])


def settle_time(time, vectors):
    """Time after the ramp end until the master current stays within BAND of
    the operating point, the share of the start-up branch at the end, and why
    the time is only a lower bound (None when it is not)."""
    target = vectors["target"]
    if np.ptp(target) > 1e-9 * abs(target[0]):
        raise MeasurementError("operating point column is not constant")
    target = target[0]
    if abs(target) < FLOOR:
        raise MeasurementError(f"master current at the operating point is {target} A")

    # The row's figure is settling from zero current. A run whose master
    # current is already up at its first sample began near the operating
    # point, and its settling time says nothing of the start-up.
    start = vectors["master"][0]
    if abs(start) > START_MAX * abs(target):
        raise MeasurementError(f"master current is {start:.4g} A at the first sample, "
                               f"{100 * abs(start / target):.3g} % of the operating point, "
                               f"so the run did not start from zero current")

    end = ramp_end(time, vectors["supply"])
    tail = time[-1] - end
    if tail < TAIL_MIN:
        raise MeasurementError(f"run ends {1e6 * tail:.3g} us after the ramp, too early to judge settling")

    # A start-up branch still on at the end means the bias has not started,
    # whatever its current looks like, and so does a master current outside
    # the band. Neither gives a settling time: the figure is then the whole
    # run after the ramp, a lower bound that fails the row, because a missing
    # figure would read as a bench that could not run.
    kick = abs(vectors["kick"][-1]) / abs(target)
    if kick >= KICK_MAX:
        return tail, kick, (f"start-up branch still carries {100 * kick:.3g} % of the master current "
                            f"at the end of the run, so it never turned off")
    deviation = vectors["master"] - target
    limit = BAND * abs(target)
    outside = np.abs(deviation) > limit
    if outside[-1]:
        return tail, kick, (f"master current {vectors['master'][-1]:.4g} A is outside the band "
                            f"around {target:.4g} A at the end of the run")

    if not outside.any():
        return 0.0, kick, None
    last = np.nonzero(outside)[0][-1]
    edge = limit if deviation[last] > 0 else -limit
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    settled = time[last] + fraction * (time[last + 1] - time[last])
    return max(settled - end, 0.0), kick, None


def measure(folder):
    time, vectors = read_wrdata(folder / FILE, NAMES)
    settle, kick, bound = settle_time(time, vectors)
    return {"settle_us": 1e6 * settle}, kick, bound


def main(argv):
    try:
        figures, kick, bound = measure(run_folder(argv))
    except MeasurementError as error:
        print(f"startup: no settling time, {error}")
        return 1
    print(f"start-up branch at the end: {100 * kick:.3g} % of the master current")
    if bound:
        print(f"startup: not settled, {bound}; settle_us below is the whole run after the ramp")
    for name, value in figures.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
