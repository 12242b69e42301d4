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


def test_command_bench_figures(tmp_path):
    run = tmp_path / "spec" / "headroom" / "ss_rc_low"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* netlist\n")
    (run / "command.log").write_text("margin_mv = 61.5\n")
    assert records.run_folders(tmp_path, "headroom") == [run]
    assert records.figures(run) == {"margin_mv": 61.5}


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


# ============================================================================
# signoff sim output
# ============================================================================
SIM_TEXT = """conversion ss_rc_low: gain_db=10.2, nf_db=11
startup ss_rc_low ramp=1e-06: 1 of 2 runs failed: ngspice error; see build/x/run.log
row gain, missed: 10.2 dB (>= 11) at ss_rc_low
row headroom_nominal, met: 61 mV (>= 50) at ss_rc_low
row settle, not measured: no line 'settle_us = number' was printed
Not a sign-off. Extracted netlists; runs in build/records/crossing_ss_rc_low/spec
"""


def test_missed_rows_and_failures():
    rows = records.row_lines(SIM_TEXT)
    assert records.missed_rows(rows) == [
        "gain missed: 10.2 dB (>= 11) at ss_rc_low",
        "settle not measured: no line 'settle_us = number' was printed"]
    assert records.failed_groups(SIM_TEXT) == [SIM_TEXT.splitlines()[1]]
    assert records.netlists_of(SIM_TEXT) == "Extracted netlists"


def test_unparsed_verdict_fails():
    with pytest.raises(MeasurementError):
        records.missed_rows(["row gain missed 10.2"])


class Done:
    def __init__(self, code, text):
        self.returncode, self.stdout, self.stderr = code, text, ""


@pytest.mark.parametrize("code, text, finished", [
    (0, SIM_TEXT, True), (1, SIM_TEXT, True),
    (1, "Traceback (most recent call last):\n", False),
    (2, SIM_TEXT, False), (0, "", False)])
def test_simulate_finishes_only_with_closing_line(monkeypatch, code, text, finished):
    monkeypatch.setattr(records.subprocess, "run", lambda *args, **kwargs: Done(code, text))
    out = records.ROOT / "build" / "records" / "probe"
    if finished:
        command, printed = records.simulate(out, ["loops"], "tt")
        assert command.startswith("signoff sim records/records.toml loops --corner tt --out build/records/probe -j 3")
        assert printed == text
    else:
        with pytest.raises(MeasurementError):
            records.simulate(out, ["loops"], "tt")


# ============================================================================
# Verdicts
# ============================================================================
@pytest.mark.parametrize("value, verdict", [
    (3.05, "met"), (2.92, "met"), (3.3, "missed, +0.30 from 3"), (1.5, "missed, -1.50 from 3")])
def test_slope_verdict(value, verdict):
    assert records.slope_verdict(value) == verdict


def products_at(level, iip3):
    return {"tone1": level - 20, "low": 3 * level - 2 * iip3 - 20, "high": 3 * level - 2 * iip3 - 20}


def linearity_record(half, nominal=8.0, pair=None):
    sweep = [(level, 8.0, products_at(level, 8.0)) for level in records.LEVELS]
    return {"sweep": {"command": "signoff sim sweep", "netlists": "Extracted netlists", "sweep": sweep},
            "half": {"command": "signoff sim half", "netlists": "Extracted netlists", "iip3": half},
            "pair": pair or {"command": "signoff sim pair", "netlists": "Extracted netlists",
                             "pair": [("tt_inj_1.0", nominal, 6.5), ("tt_inj_1.0_sample_1", 7.6, 5.9),
                                      ("tt_inj_1.0_sample_2", 8.4, 6.1)]}}


def test_linearity_met(tmp_path):
    verdicts = records.write_linearity(tmp_path / "doc.rst", linearity_record(8.15), "python3 tools/records.py")
    assert verdicts == [("Level sweep, slope of 2f1 - f2", "met"), ("Level sweep, slope of 2f2 - f1", "met"),
                        ("Half reltol, IIP3 change", "met")]
    text = (tmp_path / "doc.rst").read_text()
    assert "a difference of +0.15 dB" in text
    assert "   * - tt_inj_1.0_sample_1\n     - 7.60\n     - 5.90\n     - -1.70" in text


@pytest.mark.parametrize("half, nominal", [(8.3, 8.0), (7.7, 8.0)])
def test_reltol_change_either_sign_misses(tmp_path, half, nominal):
    verdicts = records.write_linearity(tmp_path / "doc.rst", linearity_record(half, nominal), "x")
    assert verdicts[2][1].startswith("missed")


def test_half_reltol_needs_plain_run(tmp_path):
    record = linearity_record(8.1)
    record["pair"]["pair"] = record["pair"]["pair"][1:]
    verdicts = records.write_linearity(tmp_path / "doc.rst", record, "x")
    assert verdicts[2] == ("Half reltol, IIP3 change", "failed")


def test_sweep_deck_follows_twotone():
    # The sweep deck may differ from the twotone bench only in its title,
    # banner and the spelling of the tone amplitude.
    def body(name):
        lines = (records.ROOT / name).read_text().splitlines()[4:]
        return [line.replace(" ", "") for line in lines if not line.startswith("*")]
    assert body("bench/twotone.sp") == body(records.SWEEP_DECK)
    assert ".param atone = {sqrt(0.8*pow(10,ptone/10))/2}" in (records.ROOT / records.SWEEP_DECK).read_text()


def test_failed_record_stays_in_doc(tmp_path):
    record = linearity_record(8.1, pair={"error": "MeasurementError: no runs of twotone"})
    record["sweep"] = {"error": "MeasurementError: level -18 dBm: 0 run folders"}
    verdicts = records.write_linearity(tmp_path / "doc.rst", record, "x")
    assert verdicts == [("Level sweep, slope of the products", "failed"), ("Half reltol, IIP3 change", "failed"),
                        ("Mismatch samples", "failed")]
    text = (tmp_path / "doc.rst").read_text()
    assert "level -18 dBm: 0 run folders" in text
    assert "no runs of twotone" in text
