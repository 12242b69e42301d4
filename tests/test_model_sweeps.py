# -----------------------------------------------------------------------------
# test_model_sweeps.py  readers of the model sweep record
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import model_sweeps  # noqa: E402

PRINTED = """\
model tt ibscale=0.5: iip3_dbm=8.1, iip3_test_dbm=4.2
model ss_cold ibscale=0.5: the command of bench model exited with 1: model: crash
model tt fif=20000000.0 ibscale=1.45: iip3_dbm=9.2, iip3_test_dbm=4.75
row iip3, met on the schematic: 8.1 dBm (at least 1) at tt
"""


def test_printed_runs_by_corner_and_setting():
    runs = model_sweeps.printed(PRINTED, "model")
    assert model_sweeps.lookup(runs, "tt", ibscale=0.5)["iip3_dbm"] == 8.1
    assert model_sweeps.lookup(runs, "tt", ibscale=1.45, fif=20e6)["iip3_test_dbm"] == 4.75
    assert "crash" in model_sweeps.lookup(runs, "ss_cold", ibscale=0.5)
    assert model_sweeps.lookup(runs, "ff_hot", ibscale=0.5) == "not printed"


def test_transistor_points_from_the_injection_record(tmp_path, monkeypatch):
    record = tmp_path / "injection_sweep.rst"
    record.write_text("   * - 1\n     - 7.94 at 19.1 uA\n     - 7.48 at 19.2 uA\n     - 6.45 at 19.7 uA\n"
                      "     - 6.45\n   * - 1.45\n     - failed: no iip3_dbm\n     - 7.76 at 27.7 uA\n"
                      "     - 7.33 at 28.5 uA\n     - 7.33\n")
    monkeypatch.setattr(model_sweeps, "INJECTION_DOC", record)
    points = model_sweeps.transistor_injection_points()
    assert points[("ss_cold", 1.0)] == 7.48
    assert points[("ff_hot", 1.45)] == 7.33
    assert ("tt", 1.45) not in points
    assert len(points) == 5


def test_missing_or_empty_injection_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_sweeps, "INJECTION_DOC", tmp_path / "none.rst")
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.transistor_injection_points()
    empty = tmp_path / "empty.rst"
    empty.write_text("no table\n")
    monkeypatch.setattr(model_sweeps, "INJECTION_DOC", empty)
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.transistor_injection_points()
