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


# ============================================================================
# Verdicts
# ============================================================================
@pytest.mark.parametrize("value, verdict", [
    (3.05, "met"), (2.92, "met"), (3.3, "missed, +0.30 from 3"), (1.5, "missed, -1.50 from 3")])
def test_slope_verdict(value, verdict):
    assert records.slope_verdict(value) == verdict


def products_at(level, iip3):
    return {"tone1": level - 20, "low": 3 * level - 2 * iip3 - 20, "high": 3 * level - 2 * iip3 - 20}


def residue_record(early=12.6, late=12.5):
    def window(iip3, shifted=None):
        figures = {"iip3_low_dbm": iip3, "iip3_high_dbm": iip3 + 1, "iip3_dbm": iip3}
        moved = dict(figures, iip3_dbm=iip3 if shifted is None else shifted)
        parts = {"5": {"even_even": 0.0, "odd_even": 0.1, "even_odd": 1.0, "odd_odd": 0.01},
                 "20": {"even_even": 0.0, "odd_even": 1.0, "even_odd": 0.1, "odd_odd": 0.01}}
        return {"pair": figures, "four": figures, "shifted": moved, "parts": parts}
    windows = {"200-400": window(12.0, 13.0), "400-600": window(12.2), "200-600": window(late, early)}
    return {"command": "signoff sim residue", "netlists": "Schematic of ream_core",
            "modes": {"normal": windows, "test": windows}}


def linearity_record(half, nominal=8.0, pair=None, sweep=None):
    sweep = sweep or [(level, 8.0, products_at(level, 8.0)) for level in records.LEVELS]
    return {"residue": residue_record(),
            "levels": {"command": "signoff sim sweep", "netlists": "Extracted netlists", "sweep": sweep},
            "half": {"command": "signoff sim half", "netlists": "Extracted netlists", "iip3": half},
            "pair": pair or {"command": "signoff sim pair", "netlists": "Extracted netlists",
                             "pair": [("tt_inj_1.0", nominal, 6.5), ("tt_inj_1.0_sample_1", 7.6, 5.9),
                                      ("tt_inj_1.0_sample_2", 8.4, 6.1)]}}


SETTLED = [("Residue, normal mode, bench reading against a start 5 ns earlier", "met"),
           ("Residue, test mode, bench reading against a start 5 ns earlier", "met")]


def test_linearity_met(tmp_path):
    verdicts = records.write_linearity(tmp_path / "doc.rst", linearity_record(8.15), "python3 tools/records.py")
    assert verdicts == SETTLED + [("Level sweep, slope of 2f1 - f2", "met"), ("Level sweep, slope of 2f2 - f1", "met"),
                                  ("Half reltol, IIP3 change", "met")]
    text = (tmp_path / "doc.rst").read_text()
    assert "a difference of +0.15 dB" in text
    assert "   * - tt_inj_1.0_sample_1\n     - 7.60\n     - 5.90\n     - -1.70" in text
    # the 5 MHz parts against the product: 0.1 is -20 dB, 0.01 is -40 dB
    assert "     - 5 MHz\n     - none\n     - -20.0\n     - 0.0\n     - -40.0" in text


@pytest.mark.parametrize("early, late", [(12.8, 12.5), (12.2, 12.5)])
def test_unsettled_window_misses_either_sign(tmp_path, early, late):
    record = linearity_record(8.1)
    record["residue"] = residue_record(early, late)
    verdicts = records.write_linearity(tmp_path / "doc.rst", record, "x")
    assert verdicts[0][1].startswith("missed")


def test_slope_fit_leaves_out_the_compressed_level(tmp_path):
    # A product that steepens at -18 dBm only keeps its slope of 3.
    sweep = [(level, 8.0, products_at(level, 8.0 if level < -18 else 6.0)) for level in records.LEVELS]
    verdicts = records.write_linearity(tmp_path / "doc.rst", linearity_record(8.1, sweep=sweep), "x")
    assert verdicts[2:4] == [("Level sweep, slope of 2f1 - f2", "met"), ("Level sweep, slope of 2f2 - f1", "met")]
    sweep = [(level, 8.0, products_at(level, 8.0 if level < -27 else 7.0)) for level in records.LEVELS]
    verdicts = records.write_linearity(tmp_path / "doc.rst", linearity_record(8.1, sweep=sweep), "x")
    assert verdicts[2][1].startswith("missed")


@pytest.mark.parametrize("half, nominal", [(8.3, 8.0), (7.7, 8.0)])
def test_reltol_change_either_sign_misses(tmp_path, half, nominal):
    verdicts = records.write_linearity(tmp_path / "doc.rst", linearity_record(half, nominal), "x")
    assert verdicts[4][1].startswith("missed")


def test_half_reltol_needs_plain_run(tmp_path):
    record = linearity_record(8.1)
    record["pair"]["pair"] = record["pair"]["pair"][1:]
    verdicts = records.write_linearity(tmp_path / "doc.rst", record, "x")
    assert verdicts[4] == ("Half reltol, IIP3 change", "failed")


def test_failed_record_stays_in_doc(tmp_path):
    record = linearity_record(8.1, pair={"error": "MeasurementError: no runs of twotone"})
    record["levels"] = {"error": "MeasurementError: level -18 dBm: 0 run folders"}
    record["residue"] = {"error": "not run"}
    verdicts = records.write_linearity(tmp_path / "doc.rst", record, "x")
    assert verdicts == [("Residue, bench reading against a start 5 ns earlier", "not run"),
                        ("Level sweep, slope of the products", "failed"), ("Half reltol, IIP3 change", "failed"),
                        ("Mismatch samples", "failed")]
    text = (tmp_path / "doc.rst").read_text()
    assert "level -18 dBm: 0 run folders" in text
    assert "no runs of twotone" in text


def test_kept_section_from_other_netlists_is_not_used(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "section_path", lambda name: tmp_path / f"{name}.json")
    monkeypatch.setattr(records, "ip_tree", lambda: "tree-b")
    (tmp_path / "half.json").write_text('{"command": "c", "netlists": "n", "iip3": 8.0, "ip": "tree-a"}')
    (tmp_path / "pair.json").write_text('{"command": "c", "netlists": "n", "pair": [], "ip": "tree-b"}')
    record = records.linearity([], 1, False)
    assert "not today's tree-b" in record["half"]["error"]
    assert record["pair"]["pair"] == []
    assert record["levels"] == {"error": "not run"}


def test_residue_section_reads_both_windows(tmp_path, monkeypatch):
    # IM3 of 1e-5 V at 5 MHz, and tone 2 whose gain drifts by 6e-4 per
    # 200 ns: a rectangle reads the drift into 2f1 - f2 wherever it lies, the
    # triangle does not.
    from cases import standin
    import numpy as np
    from meas import twotone

    out = tmp_path / "residue"
    time = standin.uneven_time(190e-9, 601e-9, 4e-12)
    for inj in (1, 0):
        folder = out / "spec" / "twotone" / f"tt_inj_{inj}.0_phases_4.0"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* netlist\n")
        (folder / twotone.SCHEME).write_text("phases 4 start 4e-07 stop 6e-07\n")
        for key in twotone.FOUR:
            first, second = np.radians(key[0]), np.radians(key[1])
            diff = (0.2 * np.cos(2 * np.pi * 10e6 * time + first) + 0.2 * np.cos(2 * np.pi * 15e6 * time + second)
                    + 1e-5 * np.cos(2 * np.pi * 5e6 * time + 2 * first - second)
                    + 1e-5 * np.cos(2 * np.pi * 20e6 * time + 2 * second - first)
                    + 6e-4 * (time - 400e-9) / 200e-9 * 0.2 * np.cos(2 * np.pi * 15e6 * time + second))
            standin.write_wrdata(folder / twotone.FILES[key], time, [0.9 + diff / 2, 0.9 - diff / 2])

    class Outcome:
        command, netlists = "signoff sim residue", "Schematic of ream_core"
    monkeypatch.setattr(records.signoff_sim, "run", lambda *args, **kwargs: Outcome())
    monkeypatch.setattr(records, "ROOT", tmp_path.parent)
    monkeypatch.setattr(records, "residue_folder", lambda: out)
    section = records.residue(1, True)
    known = -27 + (20 * np.log10(0.2) - 20 * np.log10(1e-5)) / 2
    for mode in ("normal", "test"):
        triangle = section["modes"][mode]["200-600"]
        assert triangle["pair"]["iip3_low_dbm"] == pytest.approx(known, abs=0.01)
        assert triangle["four"]["iip3_high_dbm"] == pytest.approx(known, abs=0.01)
        assert triangle["shifted"]["iip3_low_dbm"] == pytest.approx(known, abs=0.01)
        for window in ("200-400", "400-600"):
            assert abs(section["modes"][mode][window]["four"]["iip3_low_dbm"] - known) > 0.1
        # the drift does not reach 2f2 - f1, which turns over with tone 1
        assert section["modes"][mode]["400-600"]["four"]["iip3_high_dbm"] == pytest.approx(known, abs=0.01)
    assert section["modes"]["normal"]["200-400"]["parts"]["5"]["even_even"] < 1e-12
