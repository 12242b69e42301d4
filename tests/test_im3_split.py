# -----------------------------------------------------------------------------
# test_im3_split.py  IM3 split measurement and deck preparation
# -----------------------------------------------------------------------------
import sys

import numpy as np
import pytest

from cases import standin
from meas import im3_split, spectrum, twotone
from meas.rawio import MeasurementError

sys.path.insert(0, str(standin.ROOT / "tools"))
import im3_split as tool  # noqa: E402

FUNDAMENTAL = 4e-4


def write_pair(folder, low, high, names=twotone.RUNS, tone1=FUNDAMENTAL, tone2=FUNDAMENTAL, offset=6e-4):
    """Output currents of the pair, the products in phase with their tones."""
    time = standin.uneven_time(190e-9, 401e-9, 2e-12)
    for turn, name in zip((0, np.pi), names):
        first, second = 0.2 + turn, -0.5
        diff = (tone1 * np.cos(2 * np.pi * 10e6 * time + first)
                + tone2 * np.cos(2 * np.pi * 15e6 * time + second)
                + low * np.cos(2 * np.pi * 5e6 * time + 2 * first - second)
                + high * np.cos(2 * np.pi * 20e6 * time + 2 * second - first))
        standin.write_wrdata(folder / name, time, [offset + diff / 2, offset - diff / 2])


def expected(fundamental, product):
    return -27 + (spectrum.db(fundamental) - spectrum.db(product)) / 2


# ============================================================================
# Measurement
# ============================================================================
@pytest.mark.parametrize("low, high", [(2e-7, 5e-8), (5e-8, 2e-7)])
def test_intercepts_of_currents(tmp_path, low, high):
    write_pair(tmp_path, low, high)
    figures = im3_split.measure(tmp_path)
    assert figures["iip3_low_dbm"] == pytest.approx(expected(FUNDAMENTAL, low), abs=0.01)
    assert figures["iip3_high_dbm"] == pytest.approx(expected(FUNDAMENTAL, high), abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(expected(FUNDAMENTAL, max(low, high)), abs=0.01)


def test_swing_per_tone(tmp_path):
    write_pair(tmp_path, 2e-7, 5e-8)
    write_pair(tmp_path, 1e-6, 1e-6, names=im3_split.SWING_RUNS, tone1=0.018, tone2=0.012, offset=1.1)
    figures = im3_split.measure(tmp_path, swing=True)
    assert figures["tone1_diff_v"] == pytest.approx(0.018, rel=1e-3)
    assert figures["tone2_diff_v"] == pytest.approx(0.012, rel=1e-3)


def test_missing_swing_fails(tmp_path):
    write_pair(tmp_path, 2e-7, 5e-8)
    with pytest.raises(MeasurementError):
        im3_split.measure(tmp_path, swing=True)


def test_missing_run_fails(tmp_path):
    write_pair(tmp_path, 2e-7, 5e-8)
    (tmp_path / twotone.RUNS[1]).unlink()
    with pytest.raises(MeasurementError):
        im3_split.measure(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_pair(tmp_path, 2e-7, 5e-8)
    standin.garble(tmp_path / twotone.RUNS[0], 3)
    with pytest.raises(MeasurementError):
        im3_split.measure(tmp_path)


# ============================================================================
# Deck preparation
# ============================================================================
LEVELS = {"vtia": 1.05, "vcs": 0.25, "idc": 6.7e-4, "gm1": 3.5e-3}


def test_deck_paths_and_mode():
    text = tool.deck_text("core", "test", LEVELS)
    assert f".lib {tool.LIBRARY} tt" in text
    assert f".include {standin.ROOT / 'ip' / 'ream_core.spice'}" in text
    assert "../ip/" not in text
    assert ".param inj = 0" in text
    assert ".param vtia = 1.05" in text


def test_quad_deck_takes_pair_levels():
    text = tool.deck_text("quad", "normal", LEVELS)
    assert ".param idc = 0.00067" in text
    assert ".param gm1 = 0.0035" in text
    assert ".param vcs = 0.25" in text


def test_chain_probes_tia_input():
    text = tool.deck_text("chain", "normal", LEVELS)
    assert ".param inj = 1" in text
    assert "save v(ifp) v(ifn) v(xdut.tp) v(xdut.tn)" in text
    assert "wrdata tia_in_0.txt v(xdut.tp) v(xdut.tn)" in text
    assert "wrdata tia_in_180.txt v(xdut.tp) v(xdut.tn)" in text


def test_missing_deck_fails(monkeypatch):
    monkeypatch.setitem(tool.PARTS, "tia", ("bench/no_such_deck.sp", "missing"))
    with pytest.raises(tool.SplitError, match="does not exist"):
        tool.deck_text("tia", "normal", LEVELS)


def test_deck_without_lib_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    with pytest.raises(tool.SplitError, match=".lib"):
        tool.localise("title\n.include ../ip/ream.spice\n", deck)


def test_operating_point_read(tmp_path):
    path = tmp_path / "level.txt"
    path.write_text("vtia = 1.0926\nvcs = 0.2446\nidc = 0.000666\ngm1 = 0.00347\n")
    assert tool.read_operating_point(path) == pytest.approx(
        {"vtia": 1.0926, "vcs": 0.2446, "idc": 6.66e-4, "gm1": 3.47e-3})


@pytest.mark.parametrize("text", ["vtia = 1.09\nvcs = 0.24\nidc = 0.00066\n",
                                  "vtia = 1.09\nvcs = 0.24\nidc = 0.00066\ngm1 = x\n",
                                  "vtia = 1.09\nvcs = 0.24\nidc = -0.00066\ngm1 = 0.0035\n",
                                  ""])
def test_operating_point_bad(tmp_path, text):
    path = tmp_path / "level.txt"
    path.write_text(text)
    with pytest.raises(tool.SplitError):
        tool.read_operating_point(path)


def test_operating_point_missing(tmp_path):
    with pytest.raises(tool.SplitError):
        tool.read_operating_point(tmp_path / "level.txt")


def test_injection_bias_forced():
    text = tool.deck_text("core", "normal", LEVELS).replace(".end\n", "")
    forced = tool.force_injection_bias(text, 12.5, "core")
    assert "xbias   vdd 0 igt vbg ibj_parked iqr" in forced
    assert "iinj   vdd vbj 12.500u" in forced
    with pytest.raises(tool.SplitError):
        tool.force_injection_bias("no bias here\n", 12.5, "core")


# ============================================================================
# Budget
# ============================================================================
def figure(value):
    return {"iip3_dbm": value, "iip3_low_dbm": value, "iip3_high_dbm": value + 1}


def split_results(core=15.0, tia=17.0, normal=11.0, test=3.0):
    results = {(part, mode): figure(0.0) for part in tool.PARTS for mode in tool.MODES}
    for mode in tool.MODES:
        results[("core", mode)]["gconv"] = 1.05e-3
    results[("core", "normal")] = {**figure(core), "gconv": 1.076e-3}
    results[("tia", "normal")] = figure(tia)
    results[("chain", "normal")] = figure(normal)
    results[("chain", "test")] = figure(test)
    return results


def test_budget_met():
    rows = tool.budget_rows(split_results())
    assert [row[3] for row in rows] == ["met"] * 4
    assert rows[3][2] == "8.00"


def test_budget_missed():
    rows = tool.budget_rows(split_results(core=10.4, tia=15.0, normal=8.7, test=4.1))
    assert [row[3] for row in rows] == ["missed by 1.60 dB", "missed by 1.00 dB",
                                        "missed by 1.80 dB", "missed by 1.90 dB"]


def test_budget_limits_keep_their_half_decibel():
    rows = tool.budget_rows(split_results(core=11.9, normal=10.4, test=4.0))
    assert [row[1] for row in rows] == ["at least +12 dBm", "at least +16 dBm",
                                        "at least +10.5 dBm", "at least 6.5 dB"]
    assert [row[3] for row in rows] == ["missed by 0.10 dB", "met",
                                        "missed by 0.10 dB", "missed by 0.10 dB"]


def test_improvement_sign():
    # test mode above normal mode is a negative improvement
    rows = tool.budget_rows(split_results(normal=11.5, test=14.0))
    assert rows[2][3] == "met"
    assert rows[3][2] == "-2.50"
    assert rows[3][3] == "missed by 9.00 dB"


def test_failed_part_is_not_met():
    results = split_results()
    results[("chain", "test")] = tool.SplitError("ngspice failed")
    results[("tia", "normal")] = tool.SplitError("ngspice failed")
    rows = tool.budget_rows(results)
    assert [row[3] for row in rows] == ["met", "failed", "met", "failed"]


def test_doc_names_command_and_netlists(tmp_path):
    path = tmp_path / "im3_split.rst"
    swing = {"tone1_diff_v": 0.009, "tone2_diff_v": 0.0095}
    results = split_results()
    for mode in tool.MODES:
        results[("chain", mode)] = {**results[("chain", mode)], **swing}
    tool.write_doc(path, LEVELS, results, "python3 tools/im3_split.py --out build/im3_split")
    text = path.read_text()
    assert "``python3 tools/im3_split.py --out build/im3_split``" in text
    assert "schematic netlists of ip/" in text
    assert "   * - Core alone, normal mode\n     - at least +12 dBm\n     - +15.00\n     - met" in text
    assert "normal mode 1.076 mS, test mode 1.050 mS" in text


def test_conversion_of_known_current(tmp_path):
    # 43 uA per side for each tone at -27 dBm, whose EMF is 39.95 mV
    write_pair(tmp_path, 2e-7, 5e-8, tone1=86e-6, tone2=86e-6)
    assert im3_split.conversion(tmp_path, -27) == pytest.approx(43e-6 / 0.039953, rel=1e-3)
    assert im3_split.conversion(tmp_path, -21) == pytest.approx(43e-6 / 0.079716, rel=1e-3)


def test_conversion_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        im3_split.conversion(tmp_path, -27)


class Done:
    def __init__(self, value=None, error=None):
        self.value, self.error = value, error

    def result(self):
        if self.error:
            raise self.error
        return self.value


def test_tia_takes_core_conversion(monkeypatch):
    seen = {}
    monkeypatch.setattr(tool, "run_part", lambda out, part, mode, levels: seen.update(levels) or {"part": part})
    tool.run_tia(None, "test", LEVELS, Done({"gconv": 1.08e-3}))
    assert seen["gconv"] == 1.08e-3
    text = tool.deck_text("tia", "test", seen)
    assert ".param gconv = 0.00108" in text


@pytest.mark.parametrize("core", [Done(error=tool.SplitError("ngspice failed")),
                                  Done({"gconv": 1.08e-6}), Done({"gconv": 0.2})])
def test_tia_without_core_level_fails(monkeypatch, core):
    monkeypatch.setattr(tool, "run_part", lambda *args: pytest.fail("ran without a drive level"))
    with pytest.raises(tool.SplitError):
        tool.run_tia(None, "normal", LEVELS, core)
