# -----------------------------------------------------------------------------
# test_loop.py  Tian loop-gain measurement tests
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from meas import loop
from meas.rawio import MeasurementError

FREQUENCY = np.logspace(3, 10, 281)
POLE_HZ = 1e6
UNITY_HZ = 100e6
DRIVER_OHM = 20e3
LOAD_OHM = 5e3
ZIN      = {"mid": 40.0, "held": 55.0}
FOLD_HZ  = {"mid": 1.2e9, "held": 0.9e9}
TAIL     = {"mid": 2.6e-3, "held": 2.7e-3}


def two_pole(margin_deg, frequency=FREQUENCY):
    """Return ratio with one pole at 1 MHz and unity gain at 100 MHz."""
    second = UNITY_HZ / np.tan(np.radians(90 - margin_deg + np.degrees(np.arctan(POLE_HZ / UNITY_HZ))))
    dc = np.sqrt(1 + (UNITY_HZ / POLE_HZ) ** 2) * np.sqrt(1 + (UNITY_HZ / second) ** 2)
    s = 1j * np.asarray(frequency)
    return dc / ((1 + s / POLE_HZ) * (1 + s / second))


def probe_runs(gain, sign=1.0):
    """Probe readings around a driver of output resistance DRIVER_OHM and
    a load of LOAD_OHM, for a given true loop gain.

    The driver is a source of -A times the load voltage, so the loop gain
    is A * LOAD / (LOAD + DRIVER). sign = -1 reverses the current probe.
    """
    amplification = gain * (LOAD_OHM + DRIVER_OHM) / LOAD_OHM
    ratio = DRIVER_OHM / LOAD_OHM

    driven = 1 / (1 + amplification + ratio)
    returned = driven - 1
    junction = 1 / (1 / LOAD_OHM + (1 + amplification) / DRIVER_OHM)
    into_driver = junction * (1 + amplification) / DRIVER_OHM
    return returned, driven, sign * into_driver, junction


def write_columns(path, vectors):
    columns = []
    for vector in vectors:
        columns += [FREQUENCY, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def write_single(folder, name, state, gain, sign=1.0):
    returned, driven, into_driver, junction = probe_runs(gain, sign)
    write_columns(folder / f"{name}_voltage_{state}.txt", [returned, driven, -driven / LOAD_OHM])
    write_columns(folder / f"{name}_current_{state}.txt", [junction, junction, into_driver])


def write_state(folder, state, diff_gain, single_gains, sign=1.0):
    returned, driven, into_driver, junction = probe_runs(diff_gain, sign)

    # each half holds half of the injection, in antiphase
    voltage = [returned / 2, -returned / 2, driven / 2, -driven / 2, -driven / 2 / LOAD_OHM, -driven / 2 / LOAD_OHM]
    current = [junction / 2, -junction / 2, junction / 2, -junction / 2, into_driver / 2, into_driver / 2]
    write_columns(folder / f"diff_voltage_{state}.txt", voltage)
    write_columns(folder / f"diff_current_{state}.txt", current)
    for name, gain in single_gains.items():
        write_single(folder, name, state, gain, sign)

    # input impedance, fold nodes and OTA currents of the same state
    (folder / f"zin_{state}.txt").write_text(f" 2.0e7 {ZIN[state]} 5.0 \n")
    response = 4.0 / (1 + 1j * FREQUENCY / FOLD_HZ[state])
    write_columns(folder / f"fold_{state}.txt", [np.ones_like(response), -np.ones_like(response), -response, response])
    (folder / f"ota_op_{state}.txt").write_text(f"tail {TAIL[state]}\ncascode 4.3e-4\n")


def write_run(folder, diff_gain, cmfb_gain, sign=1.0, held=None):
    """Both quad states; held, if given, replaces the margins of the held
    state as (diff, cmfb, bleed, icm)."""
    margins = {"cmfb": cmfb_gain, "bleed": two_pole(75.0), "icm": two_pole(80.0)}
    write_state(folder, "mid", diff_gain, margins, sign)
    if held is not None:
        diff_gain = two_pole(held[0])
        margins = dict(zip(["cmfb", "bleed", "icm"], [two_pole(margin) for margin in held[1:]]))
    write_state(folder, "held", diff_gain, margins, sign)


def figures(capsys):
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


# ============================================================================
# Known answers
# ============================================================================

def test_tian_returns_true_loop_gain():
    gain = two_pole(60.0)
    returned, driven, into_driver, _ = probe_runs(gain)
    assert np.allclose(loop.tian(returned, driven, into_driver), gain, rtol=1e-9)


@pytest.mark.parametrize("target", [60.0, 45.0])
def test_margin_of_two_pole_loop(target):
    unity, margin = loop.margin(FREQUENCY, two_pole(target))
    assert margin == pytest.approx(target, abs=0.5)
    assert unity == pytest.approx(UNITY_HZ, rel=0.02)


def test_bench_figures(tmp_path, capsys):
    write_run(tmp_path, two_pole(60.0), two_pole(70.0))
    assert loop.main(["loop", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert printed["diff_pm_deg"] == pytest.approx(60.0, abs=0.5)
    assert printed["cmfb_pm_deg"] == pytest.approx(70.0, abs=0.5)
    assert printed["diff_ugf_mid_mhz"] == pytest.approx(100.0, rel=0.02)
    assert printed["bleed_pm_deg"] == pytest.approx(75.0, abs=0.5)
    assert printed["icm_pm_deg"] == pytest.approx(80.0, abs=0.5)
    assert printed["zin_ohm"] == pytest.approx(abs(55.0 + 5.0j), rel=1e-6)
    assert printed["zin_mid_ohm"] == pytest.approx(abs(40.0 + 5.0j), rel=1e-6)
    assert printed["fold_pole_held_mhz"] == pytest.approx(900.0, rel=0.01)
    assert printed["fold_pole_mid_mhz"] == pytest.approx(1200.0, rel=0.01)
    assert printed["tail_held_ma"] == pytest.approx(2.7, rel=1e-6)
    assert printed["cascode_mid_ma"] == pytest.approx(0.43, rel=1e-6)
    spot = 20 * np.log10(abs(two_pole(60.0, 20e6)))
    assert printed["diff_gain_20mhz_db"] == pytest.approx(spot, abs=0.1)


def test_loops_are_kept_apart(tmp_path, capsys):
    write_run(tmp_path, two_pole(70.0), two_pole(60.0))
    loop.main(["loop", str(tmp_path)])
    printed = figures(capsys)
    assert printed["diff_pm_deg"] == pytest.approx(70.0, abs=0.5)
    assert printed["cmfb_pm_deg"] == pytest.approx(60.0, abs=0.5)


@pytest.mark.parametrize("state", ["mid", "held"])
def test_margin_is_lower_state(tmp_path, capsys, state):
    # one state at 50 deg on every loop, the other at the defaults above
    write_run(tmp_path, two_pole(60.0), two_pole(70.0))
    worse = {"cmfb": two_pole(50.0), "bleed": two_pole(50.0), "icm": two_pole(50.0)}
    write_state(tmp_path, state, two_pole(50.0), worse)
    loop.main(["loop", str(tmp_path)])
    printed = figures(capsys)
    for name in ["diff", "cmfb", "bleed", "icm"]:
        assert printed[f"{name}_pm_deg"] == pytest.approx(50.0, abs=0.5)
        assert printed[f"{name}_pm_{state}_deg"] == pytest.approx(50.0, abs=0.5)


def test_gain_spot_from_midpoint(tmp_path, capsys):
    write_run(tmp_path, 0.5 * two_pole(60.0), two_pole(70.0), held=(60.0, 70.0, 75.0, 80.0))
    loop.main(["loop", str(tmp_path)])
    printed = figures(capsys)
    spot = 20 * np.log10(abs(0.5 * two_pole(60.0, 20e6)))
    assert printed["diff_gain_20mhz_db"] == pytest.approx(spot, abs=0.1)
    assert printed["diff_gain_20mhz_held_db"] == pytest.approx(spot + 20 * np.log10(2), abs=0.1)


def test_loops_named_apart(tmp_path, capsys):
    write_run(tmp_path, two_pole(60.0), two_pole(70.0), held=(62.0, 72.0, 56.0, 66.0))
    loop.main(["loop", str(tmp_path)])
    printed = figures(capsys)
    assert printed["bleed_pm_deg"] == pytest.approx(56.0, abs=0.5)
    assert printed["icm_pm_deg"] == pytest.approx(66.0, abs=0.5)
    assert printed["diff_pm_deg"] == pytest.approx(60.0, abs=0.5)
    assert printed["cmfb_pm_deg"] == pytest.approx(70.0, abs=0.5)


# ============================================================================
# Failures
# ============================================================================

def test_swapped_current_probe_fails(tmp_path):
    write_run(tmp_path, two_pole(60.0), two_pole(60.0), sign=-1.0)
    with pytest.raises(MeasurementError):
        loop.main(["loop", str(tmp_path)])


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="negative feedback"):
        loop.margin(FREQUENCY, -two_pole(60.0))


def test_loop_gain_below_unity_fails():
    with pytest.raises(MeasurementError, match="0 crossings"):
        loop.margin(FREQUENCY, 0.5 * two_pole(60.0) / two_pole(60.0)[0])


def test_loop_gain_above_unity_fails():
    with pytest.raises(MeasurementError, match="0 crossings"):
        loop.margin(FREQUENCY, 10 * np.ones_like(FREQUENCY, dtype=complex))


def test_several_crossings_fail():
    ripple = two_pole(60.0) * (1 + 0.9 * np.sin(np.log10(FREQUENCY) * 12))
    with pytest.raises(MeasurementError, match="5 crossings"):
        loop.margin(FREQUENCY, ripple)


def test_missing_file_fails(tmp_path):
    write_run(tmp_path, two_pole(60.0), two_pole(60.0))
    (tmp_path / "icm_current_held.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        loop.main(["loop", str(tmp_path)])


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path, two_pole(60.0), two_pole(60.0))
    path = tmp_path / "bleed_voltage_mid.txt"
    path.write_text(path.read_text().replace("e", "x", 5))
    with pytest.raises(MeasurementError):
        loop.main(["loop", str(tmp_path)])


def test_short_row_fails(tmp_path):
    write_run(tmp_path, two_pole(60.0), two_pole(60.0))
    path = tmp_path / "diff_current_held.txt"
    lines = path.read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:-3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="columns"):
        loop.main(["loop", str(tmp_path)])


def test_mismatched_sweeps_fail(tmp_path):
    write_run(tmp_path, two_pole(60.0), two_pole(60.0))
    path = tmp_path / "cmfb_current_mid.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-5]) + "\n")
    with pytest.raises(MeasurementError, match="differ"):
        loop.main(["loop", str(tmp_path)])
