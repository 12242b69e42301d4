# -----------------------------------------------------------------------------
# test_twotone.py  IIP3 from the phase pair and the four phases
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from cases import standin
from meas import spectrum, twotone
from meas.rawio import MeasurementError

FUNDAMENTAL = 0.17
PHASE_1     = 0.3
PHASE_2     = -0.8


def output(time, turn, low, high, beat, harmonic, turn2=0.0, residue=0.0):
    """Differential IF, tone 1 turned by turn and tone 2 by turn2 radians.
    The residue follows neither tone."""
    def tone(frequency, amplitude, phase):
        return amplitude * np.cos(2 * np.pi * frequency * time + phase)

    first, second = PHASE_1 + turn, PHASE_2 + turn2
    return (tone(10e6, FUNDAMENTAL, first) + tone(15e6, FUNDAMENTAL, second)
            + tone(5e6, low, 2 * first - second) + tone(20e6, high, 2 * second - first)
            + tone(5e6, beat, second - first) + tone(20e6, harmonic, 2 * first)
            + tone(5e6, residue, 1.1) + tone(20e6, residue, -0.4)
            + 0.01 * np.cos(2 * np.pi * 4.81e9 * time))


def write_runs(folder, keys, low, high, beat=0.0, harmonic=0.0, residue=0.0, offset=0.95,
               start=190e-9, stop=401e-9):
    time = standin.uneven_time(start, stop, 2e-12)
    for key in keys:
        diff = output(time, np.radians(key[0]), low, high, beat, harmonic, np.radians(key[1]), residue)
        standin.write_wrdata(folder / twotone.FILES[key], time, [offset + diff / 2, offset - diff / 2])


def write_pair(folder, low, high, beat=0.0, harmonic=0.0, offset=0.95, residue=0.0):
    write_runs(folder, twotone.PAIR, low, high, beat, harmonic, residue, offset)


def write_scheme(folder, phases, start=200e-9, stop=400e-9):
    (folder / twotone.SCHEME).write_text(f"phases {phases} start {start:.6g} stop {stop:.6g}\n")


def expected(low, high):
    return (-27 + (spectrum.db(FUNDAMENTAL) - spectrum.db(low)) / 2,
            -27 + (spectrum.db(FUNDAMENTAL) - spectrum.db(high)) / 2)


# ============================================================================
# Phase pair
# ============================================================================
def test_pair_removes_beat_and_harmonic(tmp_path):
    low, high = 3e-5, 2e-5
    write_pair(tmp_path, low, high, beat=1e-4, harmonic=5e-5)
    figures = twotone.measure(tmp_path)
    assert figures["iip3_low_dbm"] == pytest.approx(expected(low, high)[0], abs=0.01)
    assert figures["iip3_high_dbm"] == pytest.approx(expected(low, high)[1], abs=0.01)

    # a plain reading of one run would be several dB off
    time = standin.uneven_time(190e-9, 401e-9, 2e-12)
    single = output(time, 0, low, high, 1e-4, 5e-5)
    for frequency, product in ((5e6, low), (20e6, high)):
        plain = abs(spectrum.phasor(time, single, frequency, 200e-9, 400e-9))
        assert abs(spectrum.db(plain) - spectrum.db(product)) > 3


@pytest.mark.parametrize("low, high", [(3e-5, 1e-5), (1e-5, 3e-5)])
def test_lower_intercept_is_reported(tmp_path, low, high):
    write_pair(tmp_path, low, high)
    figures = twotone.measure(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(min(expected(low, high)), abs=0.01)
    assert figures["iip3_dbm"] == min(figures["iip3_low_dbm"], figures["iip3_high_dbm"])


def test_intercept_formula():
    assert twotone.intercept(-27, 0.1, 1e-4) == pytest.approx(-27 + 30)
    figures = twotone.intercepts({"tone1": 1.0, "tone2": 1.0, "low": 1e-3, "high": 1e-2})
    assert figures["iip3_low_dbm"] == pytest.approx(3)
    assert figures["iip3_high_dbm"] == pytest.approx(-7)
    assert figures["iip3_dbm"] == pytest.approx(-7)


def test_peak_per_side(tmp_path):
    write_pair(tmp_path, 3e-5, 2e-5)
    figures = twotone.measure(tmp_path)
    assert figures["peak_ifp_v"] == pytest.approx(FUNDAMENTAL + 0.005, abs=2e-3)
    assert figures["peak_ifn_v"] == pytest.approx(figures["peak_ifp_v"], rel=1e-3)


def test_missing_run_fails(tmp_path):
    write_pair(tmp_path, 3e-5, 2e-5)
    (tmp_path / twotone.RUNS[1]).unlink()
    with pytest.raises(MeasurementError):
        twotone.measure(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_pair(tmp_path, 3e-5, 2e-5)
    path = tmp_path / twotone.RUNS[0]
    path.write_text(path.read_text().replace("\n", " nan\n", 1))
    with pytest.raises(MeasurementError):
        twotone.measure(tmp_path)


def test_no_product_fails(tmp_path):
    write_pair(tmp_path, 0.0, 2e-5)
    with pytest.raises(MeasurementError):
        twotone.measure(tmp_path)


# ============================================================================
# Deck on the stand-in
# ============================================================================
@pytest.mark.parametrize("inj, test_mode", [(1, False), (0, True)])
def test_deck_on_standin(tmp_path, inj, test_mode):
    standin.run_deck("twotone", "ream_standin.spice", tmp_path, inj=inj)
    figures = twotone.measure(tmp_path)
    known = standin.iip3_dbm(test_mode)
    assert figures["iip3_low_dbm"] == pytest.approx(known, abs=0.1)
    assert figures["iip3_high_dbm"] == pytest.approx(known, abs=0.1)
    amplitude = standin.gain(test_mode) * standin.PIN_SHARE * spectrum.dbm_amplitude(-27)
    assert figures["peak_ifp_v"] == pytest.approx(amplitude, rel=0.3)


# ============================================================================
# Input level and the unpaired reading
# ============================================================================
def test_level_from_row(tmp_path, monkeypatch):
    low, high = 3e-5, 2e-5
    write_pair(tmp_path, low, high)
    monkeypatch.setenv("SIGNOFF_PTONE", "-33")
    figures = twotone.measure(tmp_path)
    assert figures["iip3_low_dbm"] == pytest.approx(expected(low, high)[0] - 6, abs=0.01)


def test_garbled_level_fails(tmp_path, monkeypatch):
    write_pair(tmp_path, 3e-5, 2e-5)
    monkeypatch.setenv("SIGNOFF_PTONE", "-2x7")
    with pytest.raises(MeasurementError):
        twotone.measure(tmp_path)


def test_unpaired_reads_the_beat(tmp_path):
    low, high = 3e-5, 2e-5
    write_pair(tmp_path, low, high)
    clean = twotone.measure(tmp_path)
    assert clean["iip3_unpaired_dbm"] == pytest.approx(clean["iip3_dbm"], abs=0.01)

    # A beat in phase with the 5 MHz product adds to it in one run alone
    write_pair(tmp_path, low, high, beat=1e-4)
    polluted = twotone.measure(tmp_path)
    assert polluted["iip3_dbm"] == pytest.approx(clean["iip3_dbm"], abs=0.01)
    assert abs(polluted["iip3_unpaired_dbm"] - clean["iip3_dbm"]) > 3


# ============================================================================
# Four phases and the scheme file
# ============================================================================
def test_four_phases_remove_a_residue_that_follows_neither_tone(tmp_path):
    low, high = 3e-5, 2e-5
    write_runs(tmp_path, twotone.FOUR, low, high, beat=1e-4, harmonic=5e-5, residue=1e-5)
    write_scheme(tmp_path, 4)
    figures = twotone.measure(tmp_path)
    assert figures["iip3_low_dbm"] == pytest.approx(expected(low, high)[0], abs=0.01)
    assert figures["iip3_high_dbm"] == pytest.approx(expected(low, high)[1], abs=0.01)

    # the pair keeps the residue
    assert abs(figures["iip3_pair_dbm"] - min(expected(low, high))) > 0.5


@pytest.mark.parametrize("low, high", [(3e-5, 1e-5), (1e-5, 3e-5)])
def test_four_phases_report_the_lower_intercept(tmp_path, low, high):
    write_runs(tmp_path, twotone.FOUR, low, high, residue=1e-6)
    write_scheme(tmp_path, 4)
    figures = twotone.measure(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(min(expected(low, high)), abs=0.01)


def test_parts_by_symmetry():
    time = standin.uneven_time(190e-9, 401e-9, 2e-12)
    runs = {key: (time, output(time, np.radians(key[0]), 3e-5, 2e-5, 1e-4, 0.0, np.radians(key[1]), 1e-5))
            for key in twotone.FOUR}
    parts = twotone.parts(runs, 5e6)
    assert abs(parts["even_odd"]) == pytest.approx(3e-5, rel=1e-3)
    assert abs(parts["odd_odd"]) == pytest.approx(1e-4, rel=1e-3)
    assert abs(parts["even_even"]) == pytest.approx(1e-5, rel=1e-3)
    assert abs(parts["odd_even"]) < 1e-9


def test_later_window_from_scheme(tmp_path):
    low, high = 3e-5, 2e-5
    write_runs(tmp_path, twotone.PAIR, low, high, start=390e-9, stop=601e-9)
    write_scheme(tmp_path, 2, 400e-9, 600e-9)
    figures = twotone.measure(tmp_path)
    assert figures["iip3_low_dbm"] == pytest.approx(expected(low, high)[0], abs=0.01)

    # the default window is not in these files
    (tmp_path / twotone.SCHEME).unlink()
    with pytest.raises(MeasurementError):
        twotone.measure(tmp_path)


def test_missing_fourth_run_fails(tmp_path):
    write_runs(tmp_path, twotone.FOUR[:3], 3e-5, 2e-5)
    write_scheme(tmp_path, 4)
    with pytest.raises(MeasurementError):
        twotone.measure(tmp_path)


@pytest.mark.parametrize("text", ["phases 3 start 2e-07 stop 4e-07", "phases 2 start 2e-07 stop 5e-07",
                                  "phases 2 start 1e-07 stop 3e-07", "phases 2 start 2e-07", "runs 2 start 2e-07 stop 4e-07",
                                  "phases two start 2e-07 stop 4e-07", ""])
def test_garbled_scheme_fails(tmp_path, text):
    write_pair(tmp_path, 3e-5, 2e-5)
    (tmp_path / twotone.SCHEME).write_text(text)
    with pytest.raises(MeasurementError):
        twotone.measure(tmp_path)


def test_deck_writes_its_scheme(tmp_path):
    standin.run_deck("twotone", "ream_standin.spice", tmp_path, phases=4, tstop="620n")
    keys, start, stop = twotone.scheme(tmp_path)
    assert keys == twotone.FOUR
    assert (start, stop) == pytest.approx((220e-9, 620e-9))
    figures = twotone.measure(tmp_path)
    assert figures["iip3_low_dbm"] == pytest.approx(standin.iip3_dbm(False), abs=0.1)
