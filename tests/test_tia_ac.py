# -----------------------------------------------------------------------------
# test_tia_ac.py  TIA input impedance and fold-node pole
# -----------------------------------------------------------------------------
import pytest

import numpy as np

from meas import tia_ac
from meas.rawio import MeasurementError


def write(folder, impedance, frequency=20e6):
    (folder / tia_ac.FILE).write_text(f" {frequency:.8e}  {impedance.real:.8e}  {impedance.imag:.8e} \n")
    return folder


@pytest.mark.parametrize("impedance", [58.2 + 7.1j, 30.0 - 40.0j])
def test_known_impedance(tmp_path, impedance):
    assert tia_ac.impedance(write(tmp_path, impedance) / tia_ac.FILE) == pytest.approx(abs(impedance), rel=1e-6)


def test_main_prints(tmp_path, capsys):
    tia_ac.main(["tia_ac", str(write(tmp_path, 60.0 + 80.0j))])
    assert capsys.readouterr().out.strip() == "zin_ohm = 100"


def test_negative_resistance_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not positive"):
        tia_ac.impedance(write(tmp_path, -20.0 + 5.0j) / tia_ac.FILE)


def test_wrong_frequency_fails(tmp_path):
    with pytest.raises(MeasurementError, match="expected"):
        tia_ac.impedance(write(tmp_path, 50.0 + 1.0j, frequency=10e6) / tia_ac.FILE)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        tia_ac.main(["tia_ac", str(tmp_path)])


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path, 50.0 + 1.0j) / tia_ac.FILE
    path.write_text(path.read_text().replace("e", "x", 1))
    with pytest.raises(MeasurementError):
        tia_ac.impedance(tmp_path / tia_ac.FILE)


def test_short_row_fails(tmp_path):
    (tmp_path / tia_ac.FILE).write_text(" 2.0e7  5.0e1 \n")
    with pytest.raises(MeasurementError, match="columns"):
        tia_ac.impedance(tmp_path / tia_ac.FILE)


# ============================================================================
# Fold-node pole
# ============================================================================
FREQUENCY = np.logspace(6, 10, 161)


def write_fold(folder, pole_hz, sag=1.0, drive=2e-3):
    """Fold-node response of gain 4 with one pole, and a magnitude sag that
    carries no phase."""
    response = 4.0 * sag / (1 + 1j * FREQUENCY / pole_hz)
    vectors = [drive / 2 * np.ones_like(FREQUENCY), -drive / 2 * np.ones_like(FREQUENCY),
               -response * drive / 2, response * drive / 2]
    columns = []
    for vector in vectors:
        vector = np.asarray(vector, dtype=complex)
        columns += [FREQUENCY, vector.real, vector.imag]
    path = folder / "fold.txt"
    np.savetxt(path, np.column_stack(columns))
    return path


@pytest.mark.parametrize("pole_hz", [1.0e9, 300e6])
def test_known_pole(tmp_path, pole_hz):
    assert tia_ac.fold_pole(write_fold(tmp_path, pole_hz)) == pytest.approx(pole_hz, rel=0.01)


def test_magnitude_sag_ignored(tmp_path):
    sag = 1 / (1 + 0.3 * FREQUENCY / (FREQUENCY + 30e6))
    assert tia_ac.fold_pole(write_fold(tmp_path, 1.0e9, sag)) == pytest.approx(1.0e9, rel=0.01)


def test_pole_outside_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not lag"):
        tia_ac.fold_pole(write_fold(tmp_path, 1e11))


def test_no_drive_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no input drive"):
        tia_ac.fold_pole(write_fold(tmp_path, 1e9, drive=0.0))


# ============================================================================
# Operating point
# ============================================================================

def test_operating_point(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("tail 2.6e-3\ncascode 4.3e-4\n")
    assert tia_ac.operating_point(path, ["cascode", "tail"]) == {"cascode": 4.3e-4, "tail": 2.6e-3}


@pytest.mark.parametrize("text, match", [("tail 2.6e-3\n", "no cascode"),
                                         ("tail 2.6e-3\ncascode x\n", "not a number"),
                                         ("tail 2.6e-3\ntail 1e-3\ncascode 1e-4\n", "unreadable")])
def test_operating_point_faults(tmp_path, text, match):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=match):
        tia_ac.operating_point(path, ["tail", "cascode"])
