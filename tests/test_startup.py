# -----------------------------------------------------------------------------
# test_startup.py  bias settling time after the supply ramp
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from cases import standin
from meas import startup
from meas.rawio import MeasurementError

VDD    = 1.8
TARGET = 4.9e-6
STOP   = 120e-6


def write_run(folder, ramp, master, kick_end=1e-14, step=50e-9):
    """Write startup.txt with a linear supply ramp and master(time, ramp_end)."""
    time = standin.uneven_time(0.0, STOP, step)
    supply = VDD * np.clip(time / ramp, 0.0, 1.0)
    kick = np.where(time < ramp, 3e-6, kick_end)
    standin.write_wrdata(folder / startup.FILE, time,
                         [supply, master(time, ramp), kick, np.full_like(time, TARGET)])
    return folder


def from_above(settle):
    """Decays onto the target from 30 % above, entering the band settle after the ramp end."""
    tau = settle / np.log(0.3 / 0.05)
    return lambda time, ramp: np.where(time < ramp, TARGET * time / ramp,
                                       TARGET * (1 + 0.3 * np.exp(-(time - ramp) / tau)))


def from_below(settle):
    """Rises onto the target from half of it, entering the band settle after the ramp end."""
    tau = settle / np.log(0.5 / 0.05)
    return lambda time, ramp: np.where(time < ramp, 0.5 * TARGET * time / ramp,
                                       TARGET * (1 - 0.5 * np.exp(-(time - ramp) / tau)))


def test_known_settle_from_above(tmp_path):
    write_run(tmp_path, 1e-6, from_above(3.2e-6))
    figures, _, bound = startup.measure(tmp_path)
    assert figures["settle_us"] == pytest.approx(3.2, abs=0.05)
    assert bound is None


def test_known_settle_after_slow_ramp(tmp_path):
    write_run(tmp_path, 100e-6, from_below(3.2e-6))
    figures, _, bound = startup.measure(tmp_path)
    assert figures["settle_us"] == pytest.approx(3.2, abs=0.05)
    assert bound is None


def test_settled_before_ramp_end(tmp_path):
    write_run(tmp_path, 100e-6, lambda time, ramp: 1.01 * TARGET * np.clip(2 * time / ramp, 0.0, 1.0))
    figures, _, _ = startup.measure(tmp_path)
    assert figures["settle_us"] == 0.0


def held_until_ramp_end(share):
    """Holds share of the target until the ramp end, then the target."""
    return lambda time, ramp: np.where(time < ramp, share * TARGET, TARGET)


def test_run_from_operating_point_fails(tmp_path):
    write_run(tmp_path, 1e-6, held_until_ramp_end(0.66))
    with pytest.raises(MeasurementError, match="did not start from zero"):
        startup.measure(tmp_path)
    assert startup.main(["startup", str(tmp_path)]) == 1


def test_run_from_zero_current_passes(tmp_path):
    write_run(tmp_path, 1e-6, held_until_ramp_end(0.009))
    figures, _, bound = startup.measure(tmp_path)
    assert figures["settle_us"] == pytest.approx(0.0, abs=0.05)
    assert bound is None


def test_negative_start_fails(tmp_path):
    write_run(tmp_path, 1e-6, held_until_ramp_end(-0.02))
    with pytest.raises(MeasurementError, match="did not start from zero"):
        startup.measure(tmp_path)


def test_late_excursion_counts(tmp_path):
    def master(time, ramp):
        bump = 0.1 * np.clip(1 - np.abs(time - 40.4e-6) / 0.4e-6, 0.0, None)
        return from_above(1e-6)(time, ramp) * (1 + bump)
    write_run(tmp_path, 1e-6, master, step=20e-9)
    figures, _, _ = startup.measure(tmp_path)
    assert figures["settle_us"] == pytest.approx(40.6 - 1.0, abs=0.05)


def printed_settle(folder, capsys):
    assert startup.main(["startup", str(folder)]) == 0
    output = capsys.readouterr().out
    lines = [text for text in output.splitlines() if text.startswith("settle_us =")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1]), output


def test_startup_branch_on_reports_whole_run(tmp_path, capsys):
    write_run(tmp_path, 1e-6, from_above(3.2e-6), kick_end=0.02 * TARGET)
    value, output = printed_settle(tmp_path, capsys)
    assert value == pytest.approx(STOP * 1e6 - 1.0, abs=0.05)
    assert "never turned off" in output


def test_startup_branch_on_after_slow_ramp(tmp_path, capsys):
    write_run(tmp_path, 100e-6, from_below(3.2e-6), kick_end=0.02 * TARGET)
    value, output = printed_settle(tmp_path, capsys)
    assert value == pytest.approx(STOP * 1e6 - 100.0, abs=0.05)
    assert "never turned off" in output


def test_startup_branch_just_off_passes(tmp_path, capsys):
    write_run(tmp_path, 1e-6, from_above(3.2e-6), kick_end=0.009 * TARGET)
    value, output = printed_settle(tmp_path, capsys)
    assert value == pytest.approx(3.2, abs=0.05)
    assert "not settled" not in output


def test_never_settles_reports_whole_run(tmp_path, capsys):
    write_run(tmp_path, 1e-6, lambda time, ramp: TARGET * np.clip(time / ramp, 0.0, 1.1))
    value, output = printed_settle(tmp_path, capsys)
    assert value == pytest.approx(STOP * 1e6 - 1.0, abs=0.05)
    assert "outside the band" in output


def test_short_run_fails(tmp_path):
    path = write_run(tmp_path, 100e-6, from_below(3.2e-6)) / startup.FILE
    lines = path.read_text().splitlines()
    table = np.loadtxt(path)
    keep = int(np.searchsorted(table[:, 0], 110e-6))
    path.write_text("\n".join(lines[:keep]))
    with pytest.raises(MeasurementError, match="too early"):
        startup.measure(tmp_path)


def test_dead_operating_point_fails(tmp_path):
    path = write_run(tmp_path, 1e-6, from_above(3.2e-6)) / startup.FILE
    table = np.loadtxt(path)
    table[:, 7] = 0.0
    np.savetxt(path, table, fmt="%.12e")
    with pytest.raises(MeasurementError, match="operating point"):
        startup.measure(tmp_path)


def test_supply_not_from_zero_fails(tmp_path):
    path = write_run(tmp_path, 1e-6, from_above(3.2e-6)) / startup.FILE
    table = np.loadtxt(path)
    table[:, 1] = VDD
    np.savetxt(path, table, fmt="%.12e")
    with pytest.raises(MeasurementError, match="supply"):
        startup.measure(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        startup.measure(tmp_path)
    assert startup.main(["startup", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    standin.garble(write_run(tmp_path, 1e-6, from_above(3.2e-6)) / startup.FILE, 500)
    with pytest.raises(MeasurementError):
        startup.measure(tmp_path)


def test_missing_column_fails(tmp_path):
    path = write_run(tmp_path, 1e-6, from_above(3.2e-6)) / startup.FILE
    lines = path.read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:-2])
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        startup.measure(tmp_path)
