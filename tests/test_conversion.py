# -----------------------------------------------------------------------------
# test_conversion.py  conversion gain and power
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from cases import standin
from meas import conversion
from meas.rawio import MeasurementError


def write_mode(path, gain, current, time):
    rf = 7e-3 * np.cos(2 * np.pi * conversion.F_RF * time + 0.2)
    output = (0.03 + gain * 7e-3 * np.cos(2 * np.pi * conversion.F_IF * time + 1.0)
              + 0.01 * np.cos(2 * np.pi * 20e6 * time) + 0.02 * np.cos(2 * np.pi * 4.81e9 * time))
    supply = np.full_like(time, 1.8)
    drawn = current + 1e-4 * np.sin(2 * np.pi * 2.4e9 * time)
    standin.write_wrdata(path, time, [rf, output, supply, drawn])


@pytest.fixture
def folder(tmp_path):
    time = standin.uneven_time(190e-9, 301e-9, 2e-12)
    write_mode(tmp_path / "conversion_normal.txt", 4.0, 3.5e-3, time)
    write_mode(tmp_path / "conversion_test.txt", 3.6, 3.4e-3, time)
    return tmp_path


def test_known_gain_and_power(folder):
    figures = conversion.measure(folder)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-3)
    assert figures["gain_test_db"] == pytest.approx(20 * np.log10(3.6), abs=1e-3)
    assert figures["mode_delta_db"] == pytest.approx(20 * np.log10(4.0 / 3.6), abs=1e-3)
    assert figures["power_mw"] == pytest.approx(6.3, rel=1e-4)
    assert figures["power_test_mw"] == pytest.approx(6.12, rel=1e-4)


def test_missing_mode_fails(folder):
    (folder / "conversion_test.txt").unlink()
    with pytest.raises(MeasurementError):
        conversion.measure(folder)


def test_garbled_file_fails(folder):
    standin.garble(folder / "conversion_normal.txt", 100)
    with pytest.raises(MeasurementError):
        conversion.measure(folder)


def test_short_run_fails(folder):
    path = folder / "conversion_normal.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:20000]))
    with pytest.raises(MeasurementError):
        conversion.measure(folder)


def test_deck_on_standin(tmp_path):
    standin.run_deck("conversion", "ream_standin.spice", tmp_path)
    figures = conversion.measure(tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(standin.gain()), abs=0.01)
    assert figures["gain_test_db"] == pytest.approx(20 * np.log10(standin.gain(True)), abs=0.01)
    assert figures["mode_delta_db"] == pytest.approx(-20 * np.log10(standin.TEST_GAIN), abs=0.01)
    assert figures["power_mw"] == pytest.approx(1.8e3 * standin.IDD_NORMAL, rel=1e-3)
    assert figures["power_test_mw"] == pytest.approx(1.8e3 * standin.IDD_TEST, rel=1e-3)
