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

from meas.rawio import MeasurementError, emit, read_complex_wrdata, run_folder

DIFF_NAMES = ["op", "on", "fp", "fn", "ip", "in"]
CMFB_NAMES = ["cmo", "cmi", "ic"]
SPOT_HZ = 20e6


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


def differential_loop(folder):
    frequency, voltage = read_complex_wrdata(folder / "diff_voltage.txt", DIFF_NAMES)
    check, current = read_complex_wrdata(folder / "diff_current.txt", DIFF_NAMES)
    same_sweep(frequency, check)

    # each half takes half of the injection, so the sums are per unit
    returned = voltage["op"] - voltage["on"]
    driven = voltage["fp"] - voltage["fn"]
    probe = current["ip"] + current["in"]
    return frequency, tian(returned, driven, probe)


def common_mode_loop(folder):
    frequency, voltage = read_complex_wrdata(folder / "cmfb_voltage.txt", CMFB_NAMES)
    check, current = read_complex_wrdata(folder / "cmfb_current.txt", CMFB_NAMES)
    same_sweep(frequency, check)
    return frequency, tian(voltage["cmo"], voltage["cmi"], current["ic"])


def main(argv):
    folder = run_folder(argv)

    frequency, gain = differential_loop(folder)
    unity, phase_margin = margin(frequency, gain)
    emit("diff_pm_deg", phase_margin)
    emit("diff_ugf_mhz", unity / 1e6)
    emit("diff_gain_20mhz_db", gain_at(frequency, gain, SPOT_HZ))

    frequency, gain = common_mode_loop(folder)
    unity, phase_margin = margin(frequency, gain)
    emit("cmfb_pm_deg", phase_margin)
    emit("cmfb_ugf_mhz", unity / 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
