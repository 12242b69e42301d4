# -----------------------------------------------------------------------------
# loop.py  TIA loop gains by Tian's method
# -----------------------------------------------------------------------------
"""Loop gain, unity-gain frequency and phase margin of the TIA loops.

The loops testbench breaks each loop with a series voltage source and a
shunt current source (M. Tian et al., "Striving for small-signal
stability", IEEE Circuits and Devices Magazine, 2001) and runs one AC
analysis with each of them driven. The source drives the load side of the
break, and the probe current is the current into the driver side.
"""
import sys

import numpy as np

from meas import tia_ac
from meas.rawio import MeasurementError, emit, read_complex_wrdata, run_folder

DIFF_NAMES = ["op", "on", "fp", "fn", "ip", "in"]
STATES     = ["mid", "held"]
SPOT_HZ    = 20e6

# single-ended loops: driver side, load side, probe current
SINGLE = {"cmfb":  ["cmo", "cmi", "ic"],
          "bleed": ["bgo", "bgi", "ib"],
          "icm":   ["tro", "tri", "it"]}


def tian(returned, driven, probe_current, injected=1.0):
    """Loop gain from the two injections.

    returned and driven are the driver-side and load-side voltages of the
    voltage run, probe_current the current into the driver side in the
    current run, for an injected current of injected.
    """
    voltage_gain = -returned / driven
    current_gain = probe_current / (injected - probe_current)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def margin(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain.

    Exactly one fall through 0 dB is accepted, and the loop must be a
    negative feedback one (phase near zero) at the lowest frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasurementError("loop gain not finite")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"loop phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, not negative feedback")

    above = magnitude > 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if len(changes) != 1:
        raise MeasurementError(f"{len(changes)} crossings of 0 dB, expected one")
    index = changes[0]
    if not above[index]:
        raise MeasurementError("loop gain rises through 0 dB")

    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_frequency = np.log10(frequency[index:index + 2])
    unity = 10 ** (log_frequency[0] + share * (log_frequency[1] - log_frequency[0]))
    phase_at_unity = phase[index] + share * (phase[index + 1] - phase[index])
    return unity, 180 + phase_at_unity


def gain_at(frequency, gain, spot):
    """Loop gain magnitude in dB at one frequency inside the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= spot <= frequency[-1]:
        raise MeasurementError(f"{spot:.3g} Hz outside the sweep")
    magnitude = 20 * np.log10(np.abs(gain))
    return float(np.interp(np.log10(spot), np.log10(frequency), magnitude))


def same_sweep(first, second):
    if len(first) != len(second) or not np.allclose(first, second, rtol=1e-9):
        raise MeasurementError("voltage and current runs differ in frequency")


def differential_loop(folder, state):
    frequency, voltage = read_complex_wrdata(folder / f"diff_voltage_{state}.txt", DIFF_NAMES)
    check, current = read_complex_wrdata(folder / f"diff_current_{state}.txt", DIFF_NAMES)
    same_sweep(frequency, check)

    # each half takes half of the injection, so the sums are per unit
    returned = voltage["op"] - voltage["on"]
    driven = voltage["fp"] - voltage["fn"]
    probe = current["ip"] + current["in"]
    return frequency, tian(returned, driven, probe)


def single_loop(folder, name, state):
    driver, load, probe = SINGLE[name]
    frequency, voltage = read_complex_wrdata(folder / f"{name}_voltage_{state}.txt", SINGLE[name])
    check, current = read_complex_wrdata(folder / f"{name}_current_{state}.txt", SINGLE[name])
    same_sweep(frequency, check)
    return frequency, tian(voltage[driver], voltage[load], current[probe])


def figures(folder):
    """Margins of every loop in both quad states; each margin figure is the
    lower of the two states."""
    result = {}
    for state in STATES:
        frequency, gain = differential_loop(folder, state)
        unity, phase_margin = margin(frequency, gain)
        result[f"diff_pm_{state}_deg"] = phase_margin
        result[f"diff_ugf_{state}_mhz"] = unity / 1e6
        result[f"diff_gain_20mhz_{state}_db"] = gain_at(frequency, gain, SPOT_HZ)
        for name in SINGLE:
            frequency, gain = single_loop(folder, name, state)
            unity, phase_margin = margin(frequency, gain)
            result[f"{name}_pm_{state}_deg"] = phase_margin
            result[f"{name}_ugf_{state}_mhz"] = unity / 1e6

        result[f"zin_{state}_ohm"] = tia_ac.impedance(folder / f"zin_{state}.txt")
        result[f"fold_pole_{state}_mhz"] = tia_ac.fold_pole(folder / f"fold_{state}.txt") / 1e6
        currents = tia_ac.operating_point(folder / f"ota_op_{state}.txt", ["tail", "cascode"])
        result[f"tail_{state}_ma"] = 1e3 * currents["tail"]
        result[f"cascode_{state}_ma"] = 1e3 * currents["cascode"]

    for name in ["diff"] + list(SINGLE):
        result[f"{name}_pm_deg"] = min(result[f"{name}_pm_{state}_deg"] for state in STATES)
    result["diff_gain_20mhz_db"] = result["diff_gain_20mhz_mid_db"]
    result["zin_ohm"] = result["zin_held_ohm"]
    return result


def main(argv):
    for name, value in figures(run_folder(argv)).items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
