# -----------------------------------------------------------------------------
# test_iip2.py  IIP2 reader, floor, worst sample and slope
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

from cases import standin
from meas import iip2, spectrum, twotone
from meas.rawio import MeasurementError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import iip2_record  # noqa: E402

TONE    = 0.17
PHASE_1 = 0.3
PHASE_2 = -0.8
VCM     = 0.95
TIA_CM  = 0.9
START   = 190e-9
STOP    = 401e-9


# ============================================================================
# Synthetic runs
# ============================================================================
def cosine(time, frequency, amplitude, phase):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def waves(time, key, beat, low, leak=0.0, side_beat=0.0, cm_beat=0.0, probe=None, mixing=0.0):
    """Sides and TIA inputs of one run, tone 1 turned by key[0] and tone 2
    by key[1] degrees. The leak is a 5 MHz term that follows tone 1 alone.
    probe is (common-mode response, differential response) as phasors,
    turned over with tone 1, and mixing the probe's product with tone 1."""
    first, second = PHASE_1 + np.radians(key[0]), PHASE_2 + np.radians(key[1])
    diff = (cosine(time, 10e6, TONE, first) + cosine(time, 15e6, TONE, second)
            + cosine(time, 5e6, beat, second - first) + cosine(time, 5e6, low, 2 * first - second)
            + cosine(time, 5e6, leak, first - 1.0) + 0.01 * np.cos(2 * np.pi * 4.81e9 * time))
    common = cosine(time, 5e6, side_beat, second - first + 0.4)
    tia = TIA_CM + cosine(time, 5e6, cm_beat, second - first + 1.0)
    if probe is not None:
        sign = 1 if key[0] == 0 else -1
        tia = tia + sign * cosine(time, 5e6, abs(probe[0]), np.angle(probe[0]))
        diff = diff + sign * (cosine(time, 5e6, abs(probe[1]), np.angle(probe[1]))
                              + cosine(time, 5e6, mixing, first - 2.0))
    return [VCM + diff / 2 + common, VCM - diff / 2 + common, tia, tia]


def write_case(folder, beat, low, leak=0.0, side_beat=0.0, cm_beat=0.0, probe=None, mixing=0.0,
               current=5e-6, inj=1, level=-27):
    folder = Path(folder)
    time = standin.uneven_time(START, STOP, 4e-12)
    for key, name in iip2.FILES.items():
        standin.write_wrdata(folder / name, time, waves(time, key, beat, low, leak, side_beat, cm_beat))
    if probe is not None:
        for key, name in iip2.PROBED.items():
            standin.write_wrdata(folder / name, time,
                                 waves(time, key, beat, low, leak, side_beat, cm_beat, probe, mixing))
    (folder / iip2.SCHEME).write_text(f"inj {inj} ptone {level} icm {current if probe is not None else 0:g} "
                                      "start 2e-07 stop 4e-07\n")


def expected(beat, level=-27, fundamental=TONE):
    return level + spectrum.db(fundamental) - spectrum.db(beat)


# ============================================================================
# Beat and 2 f1 - f2 on one bin
# ============================================================================
@pytest.mark.parametrize("beat, low", [(2e-5, 6e-5), (6e-5, 2e-5)])
def test_phases_split_beat_from_third_order(tmp_path, beat, low):
    write_case(tmp_path, beat, low)
    figures = iip2.measure(tmp_path)
    assert figures["iip2_dbm"] == pytest.approx(expected(beat), abs=0.01)
    assert figures["im2_dbv"] == pytest.approx(spectrum.db(beat), abs=0.01)
    assert figures["iip3_low_dbm"] == pytest.approx(-27 + (spectrum.db(TONE) - spectrum.db(low)) / 2, abs=0.01)

    # one run alone reads the sum of both products
    time, vectors = iip2.read_runs(tmp_path)[(0, 0)]
    plain = abs(spectrum.phasor(time, vectors["ifp"] - vectors["ifn"], 5e6, 200e-9, 400e-9))
    assert abs(spectrum.db(plain) - spectrum.db(beat)) > 1


def test_intercept_is_first_order_in_the_gap():
    assert iip2.intercept(-27, 0.1, 1e-5) == pytest.approx(53)
    assert iip2.intercept(-21, 0.2, 4e-5) == pytest.approx(-21 + 20 * np.log10(5e3))


def test_tone_one_drift_stays_out_of_four_phases(tmp_path):
    beat = 2e-5
    write_case(tmp_path, beat, 3e-5, leak=2e-5)
    figures = iip2.measure(tmp_path)
    assert figures["iip2_dbm"] == pytest.approx(expected(beat), abs=0.01)

    # the tone 1 pair keeps the leak
    assert abs(figures["iip2_pair_dbm"] - expected(beat)) > 1


def test_sides_read_their_own_beat(tmp_path):
    beat, side_beat = 2e-5, 3e-4
    write_case(tmp_path, beat, 3e-5, side_beat=side_beat)
    figures = iip2.measure(tmp_path)
    common = side_beat * np.exp(0.4j)
    assert figures["iip2_ifp_dbm"] == pytest.approx(expected(abs(common + beat / 2), fundamental=TONE / 2), abs=0.01)
    assert figures["iip2_ifn_dbm"] == pytest.approx(expected(abs(common - beat / 2), fundamental=TONE / 2), abs=0.01)
    assert figures["iip2_dbm"] == pytest.approx(expected(beat), abs=0.01)


def test_probe_and_common_mode_beat(tmp_path):
    beat, cm_beat, current = 2e-5, 1e-3, 5e-6
    impedance, conversion = 370 * np.exp(-0.3j), 12 * np.exp(1.1j)
    write_case(tmp_path, beat, 3e-5, cm_beat=cm_beat, probe=(impedance * current, conversion * current),
               mixing=1e-4, current=current)
    figures = iip2.measure(tmp_path)
    assert figures["cm_beat_uv"] == pytest.approx(1e3, rel=1e-3)
    assert figures["cm_ohm"] == pytest.approx(370, rel=1e-3)
    assert figures["cm_to_diff_ohm"] == pytest.approx(12, rel=1e-3)
    assert figures["beat_current_ua"] == pytest.approx(1e3 / 370, rel=1e-3)
    assert figures["tia_share_db"] == pytest.approx(spectrum.db(cm_beat * 12 / 370 / beat), abs=0.01)


def test_level_step_without_probe(tmp_path):
    write_case(tmp_path, 2e-5, 3e-5, level=-21)
    figures = iip2.measure(tmp_path)
    assert figures["iip2_dbm"] == pytest.approx(expected(2e-5, level=-21), abs=0.01)
    assert "cm_ohm" not in figures


# ============================================================================
# Inputs that must fail
# ============================================================================
def test_missing_run_fails(tmp_path):
    write_case(tmp_path, 2e-5, 3e-5)
    (tmp_path / iip2.FILES[(180, 180)]).unlink()
    with pytest.raises(MeasurementError):
        iip2.measure(tmp_path)


def test_missing_probe_run_fails(tmp_path):
    write_case(tmp_path, 2e-5, 3e-5, probe=(1e-3, 1e-4))
    (tmp_path / iip2.PROBED[(180, 0)]).unlink()
    with pytest.raises(MeasurementError):
        iip2.measure(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_case(tmp_path, 2e-5, 3e-5)
    standin.garble(tmp_path / iip2.FILES[(0, 180)], 40)
    with pytest.raises(MeasurementError):
        iip2.measure(tmp_path)


@pytest.mark.parametrize("text", ["", "inj 1 ptone -27 icm 0 start 2e-07\n", "inj 1 ptone -2x7 icm 0 start 2e-07 stop 4e-07\n",
                                  "inj 2 ptone -27 icm 0 start 2e-07 stop 4e-07\n",
                                  "inj 1 ptone -27 icm 0 start 1e-07 stop 3e-07\n"])
def test_garbled_scheme_fails(tmp_path, text):
    write_case(tmp_path, 2e-5, 3e-5)
    (tmp_path / iip2.SCHEME).write_text(text)
    with pytest.raises(MeasurementError):
        iip2.measure(tmp_path)


def test_missing_scheme_fails(tmp_path):
    write_case(tmp_path, 2e-5, 3e-5)
    (tmp_path / iip2.SCHEME).unlink()
    with pytest.raises(MeasurementError):
        iip2.measure(tmp_path)


def test_no_beat_fails(tmp_path):
    write_case(tmp_path, 0.0, 3e-5)
    with pytest.raises(MeasurementError):
        iip2.measure(tmp_path)


# ============================================================================
# Floor, worst sample and slope
# ============================================================================
def test_floor_margin():
    assert iip2.above_floor(-88.0, -100.0)
    assert iip2.above_floor(-90.0, -100.0)
    assert not iip2.above_floor(-92.0, -100.0)
    with pytest.raises(MeasurementError):
        iip2.above_floor(float("nan"), -100.0)


@pytest.mark.parametrize("values, chosen", [({1: 48.0, 2: 45.5}, 2), ({1: 45.5, 2: 48.0}, 1)])
def test_worst_in_both_orders(values, chosen):
    assert iip2.worst(values) == chosen


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        iip2.worst({})
    with pytest.raises(MeasurementError):
        iip2.worst({1: float("nan")})


def test_slope_of_second_order_line():
    levels = [-27, -24, -21]
    assert iip2.slope(levels, [2 * level - 40 for level in levels]) == pytest.approx(2)
    assert iip2.slope_met(2.15) and iip2.slope_met(1.85)
    assert not iip2.slope_met(2.25) and not iip2.slope_met(1.75)
    with pytest.raises(MeasurementError):
        iip2.slope([-27], [-90.0])
    with pytest.raises(MeasurementError):
        iip2.slope([-27, -21], [-90.0, float("inf")])


def figures_of(iip2_dbm, im2_dbv):
    return {"iip2_dbm": iip2_dbm, "im2_dbv": im2_dbv, "tone_dbv": -14.3}


@pytest.mark.parametrize("first, second, clear", [(45.0, 48.0, 1), (48.0, 45.0, 2)])
def test_worst_clear_sample_skips_the_floor(first, second, clear):
    # sample 3 is lowest but sits on the floor
    samples = {(inj, 1): figures_of(first, -86.0) for inj in (1, 0)}
    samples.update({(inj, 2): figures_of(second, -87.0) for inj in (1, 0)})
    samples.update({(inj, 3): figures_of(40.0, -92.0) for inj in (1, 0)})
    floor = {inj: figures_of(70.0, -100.0) for inj in (1, 0)}
    margins = iip2_record.floor_margins(samples, floor)
    assert margins[(1, 3)] == pytest.approx(8.0)
    assert iip2_record.worst_per_mode(samples, margins, clear_only=False) == {1: 3, 0: 3}
    assert iip2_record.worst_per_mode(samples, margins, clear_only=True) == {1: clear, 0: clear}


def test_step_plan_runs_each_worst_sample_once():
    assert iip2_record.step_plan({1: 4, 0: 4}) == [(4, [1, 0])]
    assert iip2_record.step_plan({1: 1, 0: 5}) == [(2, [1]), (5, [0])]
    assert iip2_record.step_plan({1: None, 0: 3}) == [(3, [0])]


def test_slopes_from_main_run_and_steps():
    samples = {(1, 2): figures_of(45.0, -88.0)}
    steps = {(1, float(level), 2): figures_of(45.0 - (level + 27), -88.0 + 2 * (level + 27))
             for level in iip2_record.STEPS}
    fits = iip2_record.slopes(samples, steps)
    assert fits[(1, 2)]["slope"] == pytest.approx(2)
    steps = {(1, float(level), 2): figures_of(45.0, -88.0 + 3 * (level + 27)) for level in iip2_record.STEPS}
    assert iip2_record.slopes(samples, steps)[(1, 2)]["slope"] == pytest.approx(3)
    with pytest.raises(MeasurementError):
        iip2_record.slopes({}, steps)
    with pytest.raises(MeasurementError):
        iip2_record.slopes(samples, {(1, -30.0, 2): figures_of(45.0, -94.0)})


# ============================================================================
# Run folders of a call
# ============================================================================
def make_run(out, name, text, post):
    folder = out / "spec" / "iip2" / name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* netlist\n")
    (folder / iip2.SCHEME).write_text(text)
    (folder / "post.log").write_text(post)
    return folder


def test_call_folders_by_mode_level_and_sample(tmp_path):
    make_run(tmp_path, "tt_inj_1.0_sample_2", "inj 1 ptone -27 icm 5e-06 start 2e-07 stop 4e-07\n",
             "iip2_dbm = 45.5\ntone_dbv = -14.3\nim2_dbv = -87\n")
    make_run(tmp_path, "tt_inj_0.0", "inj 0 ptone -27 icm 5e-06 start 2e-07 stop 4e-07\n",
             "iip2_dbm = 60\ntone_dbv = -14.3\nim2_dbv = -101.5\n")
    runs = iip2_record.read_call(tmp_path, iip2_record.STEP)
    assert runs == {(1, -27.0, 2): figures_of(45.5, -87.0), (0, -27.0, None): figures_of(60.0, -101.5)}
    iip2_record.expect(runs, [(1, -27.0, 2), (0, -27.0, None)], "call")
    with pytest.raises(MeasurementError):
        iip2_record.expect(runs, [(1, -27.0, 2)], "call")


def test_call_with_missing_figure_fails(tmp_path):
    make_run(tmp_path, "tt_inj_1.0_sample_1", "inj 1 ptone -27 icm 0 start 2e-07 stop 4e-07\n",
             "iip2_dbm = 45.5\ntone_dbv = -14.3\n")
    with pytest.raises(MeasurementError):
        iip2_record.read_call(tmp_path, iip2_record.STEP)


def test_call_with_unparsed_line_fails(tmp_path):
    make_run(tmp_path, "tt_inj_1.0_sample_1", "inj 1 ptone -27 icm 0 start 2e-07 stop 4e-07\n",
             "iip2_dbm = 45.5\nTraceback (most recent call last):\ntone_dbv = -14.3\nim2_dbv = -87\n")
    with pytest.raises(MeasurementError):
        iip2_record.read_call(tmp_path, iip2_record.STEP)


def test_call_without_runs_fails(tmp_path):
    with pytest.raises(MeasurementError):
        iip2_record.read_call(tmp_path, iip2_record.STEP)



def test_runs_of_one_call_share_their_netlist(tmp_path):
    text = "inj 1 ptone -27 icm 0 start 2e-07 stop 4e-07\n"
    make_run(tmp_path, "tt_inj_1.0_sample_1", text, "")
    second = make_run(tmp_path, "tt_inj_1.0_sample_2", text, "")
    assert len(iip2_record.netlist_digest(tmp_path)) == 12
    (second / "cells.spice").write_text("* another netlist\n")
    with pytest.raises(MeasurementError):
        iip2_record.netlist_digest(tmp_path)


# ============================================================================
# Record
# ============================================================================
def full(iip2_dbm, im2_dbv, cm_beat=1000.0):
    return {"iip2_dbm": iip2_dbm, "iip2_ifp_dbm": -5.0, "iip2_ifn_dbm": -5.1, "iip2_pair_dbm": iip2_dbm - 2,
            "tone_dbv": -14.3, "im2_dbv": im2_dbv, "im2_ifp_dbv": -42.0, "im2_ifn_dbv": -42.1,
            "cm_beat_uv": cm_beat, "cm_ohm": 370.0, "cm_to_diff_ohm": 10.0, "beat_current_ua": cm_beat / 370,
            "tia_share_db": -3.0}


def test_record_lists_a_sample_on_the_floor(tmp_path):
    samples = {(inj, sample): full(50.0 - sample - 3 * inj, -90.0 + sample + 3 * inj)
               for inj in (1, 0) for sample in range(1, 7)}
    samples[(0, 4)] = full(60.0, -96.0, cm_beat=400.0)
    floor = {inj: full(75.0, -105.0) for inj in (1, 0)}
    margins = iip2_record.floor_margins(samples, floor)
    worst_clear = iip2_record.worst_per_mode(samples, margins, clear_only=True)
    steps = {(inj, float(level), sample): figures_of(0.0, samples[(inj, sample)]["im2_dbv"] + 2 * (level + 27))
             for inj in (1, 0) for level in iip2_record.STEPS for sample in range(1, 7)}
    record = {"samples": samples, "floor": floor, "margins": margins,
              "worst_all": iip2_record.worst_per_mode(samples, margins, clear_only=False),
              "worst_clear": worst_clear, "slopes": iip2_record.slopes(samples, steps),
              "calls": {"Samples": {"command": "signoff sim x", "netlists": "Extracted netlists", "cpu_s": 600.0}},
              "trees": {"ip": "abc", "layout": "def", "cells": "0123456789ab"}}
    doc = tmp_path / "iip2.rst"
    iip2_record.write_record(doc, record, "python3 tools/iip2_record.py --doc x")
    text = doc.read_text()
    assert "Generated by tools/iip2_record.py" in text
    assert "sample 4 in test mode (9.0 dB)" in text
    assert "sample 6 in normal mode" not in text
    assert "The record took 10.0 CPU-minutes" in text


# ============================================================================
# Deck on the stand-in
# ============================================================================
GM, RF, CF       = 3.5e-3, 2.5e3, 0.4e-12
SQUARE, CUBE     = -1e-3, -20e-3
KCM, RCM, CONV   = 1e-3, 200.0, 2e-3
CMOUT            = 0.4e-3


def if_amplitude(frequency, level=-27):
    edge = np.pi * standin.F_LO * standin.LO_EDGE
    gain = GM * RF * (2 / np.pi) * np.sin(edge) / edge / abs(1 + 2j * np.pi * frequency * RF * CF)
    return gain * standin.PIN_SHARE * spectrum.dbm_amplitude(level)


def test_deck_on_standin(tmp_path):
    standin.run_deck("iip2", "iip2_standin.spice", tmp_path, icm="100u")
    figures = iip2.measure(tmp_path)
    first, second = if_amplitude(10e6), if_amplitude(15e6)
    product = first * second
    differential = SQUARE + CONV * RCM * KCM
    assert figures["tone_dbv"] == pytest.approx(spectrum.db(first), abs=0.05)
    assert figures["iip2_dbm"] == pytest.approx(expected(abs(differential) * product, fundamental=first), abs=0.1)
    assert figures["iip2_ifp_dbm"] == pytest.approx(
        expected(abs(differential / 2 + CMOUT) * product, fundamental=first / 2), abs=0.1)
    assert figures["iip2_ifn_dbm"] == pytest.approx(
        expected(abs(-differential / 2 + CMOUT) * product, fundamental=first / 2), abs=0.1)
    assert figures["iip3_low_dbm"] == pytest.approx(
        -27 + (spectrum.db(first) - spectrum.db(0.75 * abs(CUBE) * first ** 2 * second)) / 2, abs=0.1)
    assert figures["cm_beat_uv"] == pytest.approx(1e6 * RCM * KCM * product, rel=0.02)
    assert figures["cm_ohm"] == pytest.approx(RCM, rel=0.01)
    assert figures["cm_to_diff_ohm"] == pytest.approx(CONV * RCM, rel=0.02)
    assert figures["tia_share_db"] == pytest.approx(spectrum.db(CONV * RCM * KCM / abs(differential)), abs=0.2)
