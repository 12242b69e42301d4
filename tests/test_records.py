# -----------------------------------------------------------------------------
# test_records.py  slopes and figure reading of the records tool
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import records  # noqa: E402
from meas.rawio import MeasurementError  # noqa: E402


def test_slope_of_third_order_line():
    levels = [-36, -30, -24, -18]
    assert records.slope(levels, [3 * level - 40 for level in levels]) == pytest.approx(3)
    assert records.slope(levels, [-level for level in levels]) == pytest.approx(-1)


def test_figures_from_logs(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: x\nsettle_us = 0.05\nnoise line\n")
    (tmp_path / "post.log").write_text("gain_db = 13.3\npower_mw = -6.75e0\n")
    assert records.figures(tmp_path) == {"settle_us": 0.05, "gain_db": 13.3, "power_mw": -6.75}


def test_garbled_figure_is_not_read(tmp_path):
    (tmp_path / "post.log").write_text("gain_db = 1x3\n")
    assert "gain_db" not in records.figures(tmp_path)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        records.run_folders(tmp_path, "twotone")


def test_no_verdict_fails():
    with pytest.raises(MeasurementError):
        records.row_lines("loops tt: diff_pm_deg=70\n")
    assert records.row_lines("x\nrow a, met: 1\n") == ["row a, met: 1"]
