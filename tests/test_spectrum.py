# -----------------------------------------------------------------------------
# test_spectrum.py  phasors and window statistics
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from cases.standin import uneven_time
from meas import spectrum
from meas.rawio import MeasurementError

START, STOP = 200e-9, 300e-9


@pytest.fixture
def signal():
    time = uneven_time(190e-9, 310e-9, 2e-12)
    value = (0.2
             + 0.3 * np.cos(2 * np.pi * 10e6 * time + 0.4)
             + 0.05 * np.sin(2 * np.pi * 20e6 * time)
             + 0.7 * np.cos(2 * np.pi * 2.41e9 * time - 1.0))
    return time, value


# ============================================================================
# Phasors
# ============================================================================
def test_phasor_amplitudes_and_phases(signal):
    time, value = signal
    tone = spectrum.phasor(time, value, 10e6, START, STOP)
    assert abs(tone) == pytest.approx(0.3, rel=1e-5)
    assert np.angle(tone) == pytest.approx(0.4, abs=1e-5)
    sine = spectrum.phasor(time, value, 20e6, START, STOP)
    assert abs(sine) == pytest.approx(0.05, rel=1e-4)
    assert np.angle(sine) == pytest.approx(-np.pi / 2, abs=1e-4)
    rf = spectrum.phasor(time, value, 2.41e9, START, STOP)
    assert abs(rf) == pytest.approx(0.7, rel=1e-4)
    assert np.angle(rf) == pytest.approx(-1.0, abs=1e-4)


def test_phasor_empty_bin(signal):
    time, value = signal
    assert abs(spectrum.phasor(time, value, 30e6, START, STOP)) < 1e-6


def test_phasor_refuses_partial_periods(signal):
    with pytest.raises(MeasurementError):
        spectrum.phasor(*signal, 15e6 + 1e3, START, STOP)


def test_phasor_refuses_window_outside_run(signal):
    with pytest.raises(MeasurementError):
        spectrum.phasor(*signal, 10e6, 250e-9, 350e-9)


def test_phasor_refuses_coarse_steps():
    time = np.linspace(0, 100e-9, 500)
    with pytest.raises(MeasurementError):
        spectrum.phasor(time, np.cos(2 * np.pi * 2.41e9 * time), 2.41e9, 0, 100e-9)


def test_phasor_refuses_bad_samples(signal):
    time, value = signal
    value = value.copy()
    value[1000] = np.nan
    with pytest.raises(MeasurementError):
        spectrum.phasor(time, value, 10e6, START, STOP)
    with pytest.raises(MeasurementError):
        spectrum.phasor(time[::-1], value, 10e6, START, STOP)


def test_phasor_with_repeated_printed_times(signal):
    time, value = signal
    index = np.searchsorted(time, 250e-9)
    time = np.insert(time, [index, index], time[index])
    value = np.insert(value, [index, index], [value[index] + 1e-9, value[index] + 2e-9])
    tone = spectrum.phasor(time, value, 10e6, START, STOP)
    assert abs(tone) == pytest.approx(0.3, rel=1e-5)
    assert np.angle(tone) == pytest.approx(0.4, abs=1e-5)


def test_phasor_refuses_time_going_back(signal):
    time, value = signal
    time = time.copy()
    index = np.searchsorted(time, 250e-9)
    time[index], time[index + 1] = time[index + 1], time[index]
    with pytest.raises(MeasurementError, match="does not increase"):
        spectrum.phasor(time, value, 10e6, START, STOP)


# ============================================================================
# Window statistics and levels
# ============================================================================
def test_mean_and_peak(signal):
    time, value = signal
    assert spectrum.mean(time, value, START, STOP) == pytest.approx(0.2, abs=1e-6)
    ramp = np.linspace(0, 1, time.size)
    assert spectrum.peak_excursion(time, 1.0 + 0.25 * np.sin(2 * np.pi * 10e6 * time), START, STOP) \
        == pytest.approx(0.25, rel=1e-4)
    assert spectrum.peak_excursion(time, ramp, time[0], time[-1]) == pytest.approx(0.5, rel=1e-2)


def test_levels():
    assert spectrum.db(10) == pytest.approx(20)
    assert spectrum.db(-0.5) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(MeasurementError):
        spectrum.db(0)
    with pytest.raises(MeasurementError):
        spectrum.db(np.inf)
    assert spectrum.dbm_amplitude(-40) == pytest.approx(8.944e-3, rel=1e-3)


# ============================================================================
# Triangular window
# ============================================================================
def drifting(time, drift, curvature=0.0):
    """A 15 MHz tone whose amplitude moves linearly (and quadratically) about
    400 ns, beside a 1e-5 V product at 5 MHz."""
    offset = (time - 400e-9) / 200e-9
    return ((1 + drift * offset + curvature * offset ** 2) * 0.2 * np.cos(2 * np.pi * 15e6 * time + 0.3)
            + 1e-5 * np.cos(2 * np.pi * 5e6 * time - 0.7)
            + 0.01 * np.cos(2 * np.pi * 4.81e9 * time))


def test_triangle_phasor_of_steady_tones():
    time = uneven_time(190e-9, 610e-9, 2e-12)
    value = drifting(time, 0.0)
    assert spectrum.triangle_phasor(time, value, 5e6, 200e-9, 600e-9) == \
        pytest.approx(1e-5 * np.exp(-0.7j), abs=2e-8)
    assert spectrum.triangle_phasor(time, value, 15e6, 200e-9, 600e-9) == \
        pytest.approx(0.2 * np.exp(0.3j), rel=1e-5)


def test_triangle_rejects_a_linear_drift_that_a_rectangle_reads():
    time = uneven_time(190e-9, 610e-9, 2e-12)
    value = drifting(time, 1e-3)
    triangle = spectrum.triangle_phasor(time, value, 5e6, 200e-9, 600e-9)
    rectangle = spectrum.phasor(time, value, 5e6, 400e-9, 600e-9)
    assert abs(triangle - 1e-5 * np.exp(-0.7j)) < 3e-8
    assert abs(rectangle - 1e-5 * np.exp(-0.7j)) > 2e-6


def test_triangle_leaks_the_curvature_only():
    time = uneven_time(190e-9, 610e-9, 2e-12)
    bent = spectrum.triangle_phasor(time, drifting(time, 0.0, 1e-4), 5e6, 200e-9, 600e-9)
    assert 1e-8 < abs(bent - 1e-5 * np.exp(-0.7j)) < 1e-6


def test_triangle_refuses_half_periods():
    time = uneven_time(190e-9, 610e-9, 2e-12)
    with pytest.raises(MeasurementError):
        spectrum.triangle_phasor(time, drifting(time, 0.0), 5e6, 200e-9, 500e-9)
    with pytest.raises(MeasurementError):
        spectrum.triangle_phasor(time, drifting(time, 0.0), 5e6, 200e-9, 700e-9)
