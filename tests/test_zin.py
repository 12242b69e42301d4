# -----------------------------------------------------------------------------
# test_zin.py  TIA input impedance measurement
# -----------------------------------------------------------------------------
import pytest

from meas import zin
from meas.rawio import MeasurementError


def write(folder, impedance, frequency=20e6):
    (folder / zin.FILE).write_text(f" {frequency:.8e}  {impedance.real:.8e}  {impedance.imag:.8e} \n")
    return folder


@pytest.mark.parametrize("impedance", [58.2 + 7.1j, 30.0 - 40.0j])
def test_known_impedance(tmp_path, impedance):
    assert zin.measure(write(tmp_path, impedance))["zin_ohm"] == pytest.approx(abs(impedance), rel=1e-6)


def test_main_prints(tmp_path, capsys):
    zin.main(["zin", str(write(tmp_path, 60.0 + 80.0j))])
    assert capsys.readouterr().out.strip() == "zin_ohm = 100"


def test_negative_resistance_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not positive"):
        zin.measure(write(tmp_path, -20.0 + 5.0j))


def test_wrong_frequency_fails(tmp_path):
    with pytest.raises(MeasurementError, match="expected"):
        zin.measure(write(tmp_path, 50.0 + 1.0j, frequency=10e6))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        zin.measure(tmp_path)


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path, 50.0 + 1.0j) / zin.FILE
    path.write_text(path.read_text().replace("e", "x", 1))
    with pytest.raises(MeasurementError):
        zin.measure(tmp_path)


def test_short_row_fails(tmp_path):
    (tmp_path / zin.FILE).write_text(" 2.0e7  5.0e1 \n")
    with pytest.raises(MeasurementError, match="columns"):
        zin.measure(tmp_path)
