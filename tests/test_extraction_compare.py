# -----------------------------------------------------------------------------
# test_extraction_compare.py  figures of two extractions side by side
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import extraction_compare  # noqa: E402
from signoff_sim import Outcome, SimulationError  # noqa: E402


def outcome(runs):
    return Outcome(command="signoff sim", text="", netlists="", runs=runs)


KEY = ("twotone", "tt", ())
SAMPLES = ("supply", "tt mismatch", ())


# ============================================================================
# Bounds
# ============================================================================
def test_decibel_figure_bound_is_absolute():
    assert extraction_compare.change_of("iip3_dbm", 10.0, 10.15) == (pytest.approx(0.15), True)
    assert extraction_compare.change_of("iip3_dbm", 10.0, 10.3)[1] is False
    assert extraction_compare.change_of("iip3_dbm", 10.3, 10.0) == (pytest.approx(-0.3), False)


def test_other_figure_bound_is_relative_in_both_orders():
    assert extraction_compare.change_of("power_mw", 10.0, 10.15)[1] is True
    assert extraction_compare.change_of("power_mw", 10.0, 10.3)[1] is False
    assert extraction_compare.change_of("power_mw", 10.3, 10.0)[1] is False
    assert extraction_compare.change_of("margin_mv", 50.0, 100.0)[1] is False


# ============================================================================
# Comparison
# ============================================================================
def test_rows_carry_both_runs_and_the_sample_range_ends():
    first = outcome({KEY: {"iip3_dbm": 10.74}, SAMPLES: {"psrr_db": (44.9, 70.0)}})
    second = outcome({KEY: {"iip3_dbm": 10.80}, SAMPLES: {"psrr_db": (50.8, 71.0)}})
    rows = {(run, name): row for run, name, *row in extraction_compare.compare(first, second)}
    assert rows[("twotone tt", "iip3_dbm")][:2] == [10.74, 10.80]
    assert rows[("twotone tt", "iip3_dbm")][3] is True
    least = rows[("supply tt mismatch", "psrr_db least")]
    assert least[2] == pytest.approx(5.9)
    assert least[3] is False
    assert rows[("supply tt mismatch", "psrr_db greatest")][3] is False


def test_run_of_one_extraction_only_fails():
    first = outcome({KEY: {"iip3_dbm": 10.74}})
    with pytest.raises(SimulationError, match="one extraction only"):
        extraction_compare.compare(first, outcome({}))


def test_figure_missing_in_one_run_fails():
    first = outcome({KEY: {"iip3_dbm": 10.74, "peak_ifp_v": 0.2}})
    with pytest.raises(SimulationError, match="figures differ"):
        extraction_compare.compare(first, outcome({KEY: {"iip3_dbm": 10.74}}))


def test_missing_cpu_file_is_an_error(tmp_path):
    result = {}
    extraction_compare.read_back(tmp_path / "merged", result)
    assert "error" in result and "cpu" in str(result["error"])
