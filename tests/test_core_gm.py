# -----------------------------------------------------------------------------
# test_core_gm.py  core conversion transconductance
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from cases import standin
from meas import core_gm
from meas.rawio import MeasurementError

GATES = 9e-3


def write_record(path, gc, time, common=-1.3e-3):
    gates = GATES * np.cos(2 * np.pi * core_gm.F_RF * time + 0.4)
    half = 0.5 * gc * GATES * np.cos(2 * np.pi * core_gm.F_IF * time - 0.7)
    # equal 10 MHz and LO-rate common-mode terms on both sides cancel in the difference
    shared = 2e-4 * np.cos(2 * np.pi * core_gm.F_IF * time) + 3e-4 * np.cos(2 * np.pi * 2 * core_gm.F_LO * time)
    op = 0.5 * common + shared + half + 1e-5 * np.cos(2 * np.pi * 20e6 * time)
    on = 0.5 * common + shared - half + 1e-5 * np.cos(2 * np.pi * 20e6 * time)
    standin.write_wrdata(path, time, [gates, op - on, op + on])


@pytest.fixture
def folder(tmp_path):
    time = standin.uneven_time(190e-9, 301e-9, 2e-12)
    write_record(tmp_path / core_gm.RECORD, 1.8e-3, time)
    return tmp_path


def test_known_transconductance(folder):
    figures = core_gm.measure(folder)
    assert figures["gc_ms"] == pytest.approx(1.8, rel=1e-3)
    assert figures["quad_current_ma"] == pytest.approx(1.3, rel=1e-3)


def test_half_the_current_reads_half(tmp_path):
    time = standin.uneven_time(190e-9, 301e-9, 2e-12)
    write_record(tmp_path / core_gm.RECORD, 0.9e-3, time)
    assert core_gm.measure(tmp_path)["gc_ms"] == pytest.approx(0.9, rel=1e-3)


def test_common_mode_current_does_not_count(tmp_path):
    time = standin.uneven_time(190e-9, 301e-9, 2e-12)
    write_record(tmp_path / core_gm.RECORD, 0.0, time)
    assert core_gm.measure(tmp_path)["gc_ms"] < 1e-6


def test_no_rf_at_the_gates_fails(tmp_path):
    time = standin.uneven_time(190e-9, 301e-9, 2e-12)
    standin.write_wrdata(tmp_path / core_gm.RECORD, time,
                         [np.zeros_like(time), 1e-5 * np.cos(2 * np.pi * core_gm.F_IF * time), np.zeros_like(time)])
    with pytest.raises(MeasurementError):
        core_gm.measure(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        core_gm.measure(tmp_path)


def test_garbled_record_fails(folder):
    standin.garble(folder / core_gm.RECORD, 100)
    with pytest.raises(MeasurementError):
        core_gm.measure(folder)


def test_short_run_fails(folder):
    path = folder / core_gm.RECORD
    path.write_text("\n".join(path.read_text().splitlines()[:20000]))
    with pytest.raises(MeasurementError):
        core_gm.measure(folder)
