# -----------------------------------------------------------------------------
# test_supply.py  input-referred supply rejection
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from cases import standin
from meas import conversion, supply
from meas.rawio import MeasurementError

GAIN = 4.0
LEAK = 2e-4


def write_run(folder, offset=0.02, level=0.93, reference=0.9):
    time = standin.uneven_time(190e-9, 1.201e-6, 4e-12)
    rf = 7e-3 * np.cos(2 * np.pi * conversion.F_RF * time - 0.5)
    output = (offset + GAIN * 7e-3 * np.cos(2 * np.pi * conversion.F_IF * time + 2.0)
              + LEAK * np.sin(2 * np.pi * supply.F_SUPPLY * time + 1.0))
    rail = 1.8 + 10e-3 * np.sin(2 * np.pi * supply.F_SUPPLY * time)
    cm = level + 5e-3 * np.sin(2 * np.pi * supply.F_SUPPLY * time)
    vcm = reference + 2e-3 * np.sin(2 * np.pi * supply.F_SUPPLY * time + 0.3)
    standin.write_wrdata(folder / supply.FILE, time, [rf, output, rail, cm, vcm])
    return folder


@pytest.fixture
def folder(tmp_path):
    return write_run(tmp_path)


def test_known_rejection(folder):
    figures = supply.measure(folder)
    assert figures["psrr_db"] == pytest.approx(20 * np.log10(10e-3 * GAIN / LEAK), abs=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=1e-3)
    assert figures["tia_in_cm_v"] == pytest.approx(0.93, abs=1e-6)
    assert figures["tia_cm_error_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("offset, level, reference", [(0.02, 0.93, 0.9), (-0.02, 0.87, 0.9)])
def test_level_and_offset_either_side(tmp_path, offset, level, reference):
    figures = supply.measure(write_run(tmp_path, offset, level, reference))
    assert figures["tia_cm_error_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(20.0, abs=0.01)


def test_offset_and_level_kept_apart(tmp_path):
    figures = supply.measure(write_run(tmp_path, offset=-0.005, level=0.95, reference=0.9))
    assert figures["tia_cm_error_mv"] == pytest.approx(50.0, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(5.0, abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        supply.measure(tmp_path)


def test_garbled_file_fails(folder):
    path = folder / supply.FILE
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000] + " 1.0"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        supply.measure(folder)


def test_deck_on_standin(tmp_path):
    standin.run_deck("supply", "ream_standin.spice", tmp_path)
    figures = supply.measure(tmp_path)
    assert figures["psrr_db"] == pytest.approx(standin.psrr_db(), abs=0.05)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(standin.gain()), abs=0.01)
    assert figures["tia_in_cm_v"] == pytest.approx(0.9, abs=1e-4)
    assert figures["tia_cm_error_mv"] == pytest.approx(30.0, abs=0.1)
    assert figures["offset_mv"] == pytest.approx(1e3 * standin.COUPLING * 1.8, abs=0.2)
