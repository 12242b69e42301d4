# -----------------------------------------------------------------------------
# iip2.py  IIP2 from two-tone runs with both tones turned over
# -----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np

from meas import spectrum, twotone
from meas.rawio import MeasurementError, emit, read_wrdata, run_folder

# ============================================================================
# Bench settings
# ============================================================================
F_TONE1   = twotone.F_TONE1
F_BEAT    = twotone.F_TONE2 - twotone.F_TONE1
NAMES     = ["ifp", "ifn", "tp", "tn"]
SCHEME    = "iip2_scheme.txt"
FILES     = {(0, 0): "iip2_0_0.txt", (180, 0): "iip2_180_0.txt",
             (180, 180): "iip2_180_180.txt", (0, 180): "iip2_0_180.txt"}
PROBED    = {(0, 0): "iip2_probe_0.txt", (180, 0): "iip2_probe_180.txt"}
FLOOR_DB  = 10
LEAST_DBC = -180
SLOPE     = 2.0
SLOPE_TOL = 0.2

# Parts of the 5 MHz and 10 MHz bins, named by how they follow tone 1 and
# tone 2. The beat f2 - f1 turns over with either tone, 2 f1 - f2 with
# tone 2 alone.
TONE1 = "odd_even"
BEAT  = "odd_odd"
LOW   = "even_odd"


# ============================================================================
# Run folder
# ============================================================================
def scheme(folder):
    """Mode, tone level, probe current and window that bench/iip2.sp wrote."""
    path = Path(folder) / SCHEME
    if not path.exists():
        raise MeasurementError(f"{path} missing")
    fields = path.read_text().split()
    try:
        if len(fields) != 10 or fields[0::2] != ["inj", "ptone", "icm", "start", "stop"]:
            raise ValueError
        inj, level, probe, start, stop = (float(value) for value in fields[1::2])
    except ValueError:
        raise MeasurementError(f"{path}: unreadable scheme '{' '.join(fields)}'") from None
    if not all(math.isfinite(value) for value in (inj, level, probe, start, stop)):
        raise MeasurementError(f"{path}: non-finite value in '{' '.join(fields)}'")
    if inj not in (0, 1):
        raise MeasurementError(f"{path}: inj {inj:g}, expected 0 or 1")
    if probe < 0:
        raise MeasurementError(f"{path}: probe current {probe:g} A is negative")
    if not any(np.isclose(stop - start, length, rtol=1e-6) for length in (twotone.PERIOD, 2 * twotone.PERIOD)):
        raise MeasurementError(f"{path}: window {start:g} to {stop:g} s is neither one nor two periods of 5 MHz")
    if start < twotone.START * (1 - 1e-6):
        raise MeasurementError(f"{path}: window starts at {start:g} s, before the chain settles")
    return {"inj": int(inj), "ptone": level, "icm": probe, "start": start, "stop": stop}


def read_runs(folder, probed=False):
    """Output sides and TIA inputs of the four runs by their tone phases,
    and of the probe runs under ('probe', phases)."""
    names = dict(FILES)
    if probed:
        names.update({("probe", key): name for key, name in PROBED.items()})
    return {key: read_wrdata(Path(folder) / name, NAMES) for key, name in names.items()}


def signals(runs):
    """Differential output, each side and the TIA input common mode."""
    shapes = {"diff": lambda v: v["ifp"] - v["ifn"],
              "ifp":  lambda v: v["ifp"],
              "ifn":  lambda v: v["ifn"],
              "cm":   lambda v: (v["tp"] + v["tn"]) / 2}
    return {name: {key: (time, shape(vectors)) for key, (time, vectors) in runs.items()}
            for name, shape in shapes.items()}


# ============================================================================
# Products
# ============================================================================
def split(runs, start, stop):
    """Complex tone 1, beat f2 - f1 and 2 f1 - f2 of one signal, and the
    beat as the tone 1 pair alone would read it."""
    four = {key: runs[key] for key in twotone.FOUR if key in runs}
    if len(four) != len(twotone.FOUR):
        raise MeasurementError(f"runs {sorted(key for key in runs if key[0] != 'probe')} are not the four phases")
    tone = twotone.parts(four, F_TONE1, start, stop)
    beat = twotone.parts(four, F_BEAT, start, stop)
    pair = twotone.parts({key: four[key] for key in twotone.PAIR}, F_BEAT, start, stop)
    return {"tone1": tone[TONE1], "beat": beat[BEAT], "low": beat[LOW], "pair": pair["odd_"]}


def probe_response(runs, start, stop):
    """5 MHz phasor of the probe: each probe run less its run without the
    probe, the second with the probe and tone 1 turned over."""
    changes = []
    for key in PROBED:
        if ("probe", key) not in runs or key not in runs:
            raise MeasurementError(f"no probe run or plain run at phases {key}")
        changes.append(twotone.phasor(*runs[("probe", key)], F_BEAT, start, stop)
                       - twotone.phasor(*runs[key], F_BEAT, start, stop))
    return (changes[0] - changes[1]) / 2


def intercept(p_in_dbm, fundamental, product):
    """IIP2 = P_in + (P_fund - P_IM2), both at the same output."""
    # No simulation resolves a product this far down, so it is no product.
    gap = spectrum.db(fundamental) - spectrum.db(product)
    if -gap < LEAST_DBC:
        raise MeasurementError(f"IM2 under {LEAST_DBC} dBc, below what a run resolves")
    return p_in_dbm + gap


def mechanism(cm_beat, cm_probe, diff_beat, diff_probe, probe_current):
    """The probe's common-mode impedance and conversion at the TIA inputs,
    and the differential beat that the common-mode beat gives through them."""
    if not probe_current > 0:
        raise MeasurementError(f"probe current {probe_current} A")
    if abs(cm_probe) == 0:
        raise MeasurementError("no common-mode probe response at the TIA inputs")
    impedance = cm_probe / probe_current
    through_tia = cm_beat * diff_probe / cm_probe
    return {"cm_beat_uv":      1e6 * abs(cm_beat),
            "cm_ohm":          abs(impedance),
            "cm_to_diff_ohm":  abs(diff_probe) / probe_current,
            "beat_current_ua": 1e6 * abs(cm_beat / impedance),
            "tia_share_db":    spectrum.db(through_tia) - spectrum.db(diff_beat)}


def measure(folder):
    settings = scheme(folder)
    start, stop, level = settings["start"], settings["stop"], settings["ptone"]
    probed = settings["icm"] > 0
    waves = signals(read_runs(folder, probed))
    parts = {name: split(runs, start, stop) for name, runs in waves.items()}
    diff = parts["diff"]

    figures = {"iip2_dbm": intercept(level, diff["tone1"], diff["beat"])}
    for side in ("ifp", "ifn"):
        figures[f"iip2_{side}_dbm"] = intercept(level, parts[side]["tone1"], parts[side]["beat"])
    figures["iip2_pair_dbm"] = intercept(level, diff["tone1"], diff["pair"])
    figures["tone_dbv"] = spectrum.db(diff["tone1"])
    figures["im2_dbv"] = spectrum.db(diff["beat"])
    for side in ("ifp", "ifn"):
        figures[f"im2_{side}_dbv"] = spectrum.db(parts[side]["beat"])
    figures["iip3_low_dbm"] = twotone.intercept(level, abs(diff["tone1"]), abs(diff["low"]))
    if probed:
        figures.update(mechanism(parts["cm"]["beat"], probe_response(waves["cm"], start, stop),
                                 diff["beat"], probe_response(waves["diff"], start, stop), settings["icm"]))
    else:
        figures["cm_beat_uv"] = 1e6 * abs(parts["cm"]["beat"])
    return figures


# ============================================================================
# Samples, floor and slope
# ============================================================================
def above_floor(im2_dbv, floor_dbv, margin=FLOOR_DB):
    """Whether a sample's differential IM2 stands margin dB over the floor's."""
    for value in (im2_dbv, floor_dbv):
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"IM2 level {value} is not a number")
    return im2_dbv - floor_dbv >= margin


def worst(values):
    """Name of the lowest IIP2 among named values; at least one is needed."""
    if not values:
        raise MeasurementError("no samples to choose the worst from")
    for name, value in values.items():
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"{name}: IIP2 {value} is not a number")
    return min(values, key=lambda name: (values[name], name))


def slope(levels, products):
    """Least-squares slope of the product in dB against the tone level."""
    levels = np.asarray(levels, dtype=float)
    products = np.asarray(products, dtype=float)
    if levels.shape != products.shape or levels.size < 2 or np.unique(levels).size < 2:
        raise MeasurementError("a slope needs two or more distinct levels, each with one product")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(products))):
        raise MeasurementError("non-finite level or product")
    return float(np.polyfit(levels, products, 1)[0])


def slope_met(value, expected=SLOPE, tolerance=SLOPE_TOL):
    return abs(value - expected) <= tolerance


def main(argv):
    for name, value in measure(run_folder(argv)).items():
        emit(name, value)


if __name__ == "__main__":
    main(sys.argv)
