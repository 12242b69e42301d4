# -----------------------------------------------------------------------------
# spectrum.py  phasors and window statistics of transients
# -----------------------------------------------------------------------------
import numpy as np

from meas.rawio import MeasurementError

# Whole-period check on the window length, in periods
PERIOD_TOLERANCE = 1e-6

# Fewest simulator points per period of an analysed frequency
LEAST_POINTS = 8


def window(time, signal, start, stop):
    """The samples inside [start, stop], with both ends interpolated in."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasurementError("time and signal differ in shape")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise MeasurementError("non-finite samples")
    # wrdata prints nine digits, so two simulator points less than 1 fs
    # apart at a breakpoint can print the same time. The later one is kept;
    # time that goes back fails.
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasurementError("time does not increase")
    if np.any(steps == 0):
        keep = np.append(steps > 0, True)
        time, signal = time[keep], signal[keep]
    if time.size < 2:
        raise MeasurementError("fewer than two distinct time points")
    if not stop > start:
        raise MeasurementError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], signal[inside], [ends[1]])))


def phasor(time, signal, frequency, start, stop):
    """Complex amplitude X of the tone Re(X exp(j 2 pi f t)) over the window.

    The window must hold a whole number of periods, so every other tone at a
    multiple of 1/(stop - start) falls out exactly.
    """
    periods = (stop - start) * frequency
    if frequency <= 0 or abs(periods - round(periods)) > PERIOD_TOLERANCE * max(1.0, periods):
        raise MeasurementError(f"{frequency:g} Hz does not fit the window {start:g} to {stop:g} s a whole number of times")
    times, values = window(time, signal, start, stop)
    if np.max(np.diff(times)) * frequency > 1 / LEAST_POINTS:
        raise MeasurementError(f"time steps too coarse for {frequency:g} Hz")
    products = values * np.exp(-2j * np.pi * frequency * times)
    return 2 * np.trapezoid(products, times) / (stop - start)


def triangle_phasor(time, signal, frequency, start, stop):
    """Complex amplitude of the tone under a triangular window over [start, stop].

    The triangle is the mean of the rectangular windows of half its length
    that start in its first half, so its transform is sinc squared: every
    other tone at a multiple of 2/(stop - start) still falls out exactly, and
    a tone whose amplitude drifts leaks into its neighbours as the square of
    the drift rather than in proportion to it. Each half must hold a whole
    number of periods.
    """
    half = (stop - start) / 2
    periods = half * frequency
    if frequency <= 0 or abs(periods - round(periods)) > PERIOD_TOLERANCE * max(1.0, periods):
        raise MeasurementError(f"{frequency:g} Hz does not fit half the window {start:g} to {stop:g} s a whole number of times")
    times, values = window(time, signal, start, stop)
    middle = start + half
    if not np.any(times == middle):
        position = np.searchsorted(times, middle)
        times = np.insert(times, position, middle)
        values = np.insert(values, position, np.interp(middle, times[[position - 1, position]],
                                                       values[[position - 1, position]]))
    if np.max(np.diff(times)) * frequency > 1 / LEAST_POINTS:
        raise MeasurementError(f"time steps too coarse for {frequency:g} Hz")
    weight = 1 - np.abs(times - middle) / half
    products = weight * values * np.exp(-2j * np.pi * frequency * times)
    return 2 * np.trapezoid(products, times) / half


def mean(time, signal, start, stop):
    """Time average over the window."""
    times, values = window(time, signal, start, stop)
    return np.trapezoid(values, times) / (stop - start)


def peak_excursion(time, signal, start, stop):
    """Largest distance of the signal from its window average."""
    times, values = window(time, signal, start, stop)
    return float(np.max(np.abs(values - np.trapezoid(values, times) / (stop - start))))


def db(ratio):
    """20 log10 of an amplitude ratio; zero or non-finite input is refused."""
    ratio = float(np.abs(ratio))
    if not np.isfinite(ratio) or ratio <= 0:
        raise MeasurementError(f"no level in dB for {ratio}")
    return 20 * np.log10(ratio)


def dbm_amplitude(dbm, resistance=100.0):
    """Peak EMF of a source of available power dbm and the given resistance."""
    return np.sqrt(8 * resistance * 1e-3 * 10 ** (dbm / 10))
