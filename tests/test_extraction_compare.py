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
def test_decibel_figures_are_told_by_their_names():
    assert extraction_compare.is_decibel("iip3_dbm") and extraction_compare.is_decibel("psrr_db")
    assert not extraction_compare.is_decibel("margin_mv")


def test_decibel_figure_bound_is_absolute():
    assert extraction_compare.change_of(True, 10.0, 10.15) == (pytest.approx(0.15), True)
    assert extraction_compare.change_of(True, 10.0, 10.3)[1] is False
    assert extraction_compare.change_of(True, 10.3, 10.0) == (pytest.approx(-0.3), False)


def test_other_figure_bound_is_relative_in_both_orders():
    assert extraction_compare.change_of(False, 10.0, 10.15)[1] is True
    assert extraction_compare.change_of(False, 10.0, 10.3)[1] is False
    assert extraction_compare.change_of(False, 10.3, 10.0)[1] is False
    assert extraction_compare.change_of(False, 50.0, 100.0)[1] is False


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


# ============================================================================
# Shortened groups
# ============================================================================
LOOPS = ("loops", "tt", ())


def shortened(tmp_path, post):
    """An outcome whose loops line printed two figures and announced two more,
    with the group's post.log holding the given text."""
    folder = tmp_path / "spec" / "loops" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(post)
    result = outcome({LOOPS: {"diff_pm_deg": 61.185, "icm_pm_deg": 63.105}})
    result.truncated = {LOOPS: 2}
    return result


def test_shortened_group_is_completed_from_its_post_log(tmp_path):
    result = shortened(tmp_path, "diff_pm_deg = 61.1850\nicm_pm_deg = 63.105\n"
                                 "cmfb_gain_db = 41.5\ncmfb_pm_deg = -69.3\n")
    extraction_compare.complete(result, tmp_path)
    assert result.runs[LOOPS] == {"diff_pm_deg": 61.185, "icm_pm_deg": 63.105,
                                  "cmfb_gain_db": 41.5, "cmfb_pm_deg": -69.3}


@pytest.mark.parametrize("post, message", [
    ("diff_pm_deg = 61.185\nicm_pm_deg = 31.55\ncmfb_gain_db = 41.5\ncmfb_pm_deg = 69.3\n", "printed"),
    ("icm_pm_deg = 63.105\ndiff_pm_deg = 61.185\ncmfb_gain_db = 41.5\ncmfb_pm_deg = 69.3\n", "does not start"),
    ("diff_pm_deg = 61.185\nicm_pm_deg = 63.105\ncmfb_gain_db = 41.5\n", "announced 2"),
    ("diff_pm_deg = 61.185\nicm_pm_deg = 63.105\ncmfb_gain_db = 41.5\ncmfb_pm_deg: 69.3\n", "unparsed"),
    ("diff_pm_deg = 61.185\nicm_pm_deg = 63.105\ncmfb_gain_db = 41.5\ncmfb_pm_deg = none\n", "not a number"),
])
def test_post_log_that_disagrees_or_is_garbled_fails(tmp_path, post, message):
    with pytest.raises(SimulationError, match=message):
        extraction_compare.complete(shortened(tmp_path, post), tmp_path)


def test_missing_post_log_fails(tmp_path):
    result = outcome({LOOPS: {"diff_pm_deg": 61.185}})
    result.truncated = {LOOPS: 1}
    with pytest.raises(SimulationError, match="missing"):
        extraction_compare.complete(result, tmp_path)


# ============================================================================
# Rows
# ============================================================================
def verdicts(lines):
    result = outcome({})
    result.rows = lines
    return result


HEADROOM_A = "row headroom, met: 95.8233 mV (at least 50) at tt sample 2; 120.1 mV at tt sample 4"
HEADROOM_B = "row headroom, met: 47.5 mV (at least 50) at tt sample 3"
IIP3_A = "row iip3_transistor, met: 10.7408 dBm (at least 7.48) at tt"
IIP3_B = "row iip3_transistor, met: 10.2 dBm (at least 7.48) at tt"


def test_row_worst_reads_value_unit_and_first_place():
    worst = extraction_compare.row_worst(verdicts([HEADROOM_A, IIP3_A]))
    assert worst["headroom"] == (95.8233, "mV", "tt sample 2", "met")
    assert worst["iip3_transistor"] == (10.7408, "dBm", "tt", "met")


def test_rows_compare_in_both_orders_with_their_sign():
    first, second = verdicts([HEADROOM_A, IIP3_A]), verdicts([HEADROOM_B, IIP3_B])
    forward = {row[0]: row for row in extraction_compare.compare_rows(first, second)}
    backward = {row[0]: row for row in extraction_compare.compare_rows(second, first)}
    assert forward["headroom"][6] == pytest.approx(47.5 - 95.8233)
    assert backward["headroom"][6] == pytest.approx(95.8233 - 47.5)
    assert forward["headroom"][7] is False and backward["headroom"][7] is False
    assert forward["iip3_transistor"][6] == pytest.approx(-0.5408)
    assert forward["iip3_transistor"][7] is False
    same = extraction_compare.compare_rows(first, first)
    assert all(row[7] and row[6] == 0 for row in same)


def test_row_in_one_run_only_fails():
    with pytest.raises(SimulationError, match="rows differ"):
        extraction_compare.compare_rows(verdicts([HEADROOM_A, IIP3_A]), verdicts([HEADROOM_A]))


def test_garbled_verdict_fails():
    with pytest.raises(SimulationError, match="unparsed verdict"):
        extraction_compare.row_worst(verdicts(["row headroom, met: lots of margin at tt"]))
