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


@pytest.fixture
def folder(tmp_path):
    time = standin.uneven_time(190e-9, 1.201e-6, 4e-12)
    rf = 7e-3 * np.cos(2 * np.pi * conversion.F_RF * time - 0.5)
    output = (0.02 + GAIN * 7e-3 * np.cos(2 * np.pi * conversion.F_IF * time + 2.0)
              + LEAK * np.sin(2 * np.pi * supply.F_SUPPLY * time + 1.0))
    rail = 1.8 + 10e-3 * np.sin(2 * np.pi * supply.F_SUPPLY * time)
    level = 0.93 + 5e-3 * np.sin(2 * np.pi * supply.F_SUPPLY * time)
    standin.write_wrdata(tmp_path / supply.FILE, time, [rf, output, rail, level])
    return tmp_path


def test_known_rejection(folder):
    figures = supply.measure(folder)
    assert figures["psrr_db"] == pytest.approx(20 * np.log10(10e-3 * GAIN / LEAK), abs=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=1e-3)
    assert figures["tia_in_cm_v"] == pytest.approx(0.93, abs=1e-6)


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
