# -----------------------------------------------------------------------------
# test_plots.py  datasheet plots from bench run folders
# -----------------------------------------------------------------------------
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import plots  # noqa: E402
import test_loop  # noqa: E402
import test_supply  # noqa: E402
from meas.rawio import MeasurementError  # noqa: E402


def make_runs(out, samples=plots.SAMPLES, records=True):
    """Loop and supply run folders laid out as signoff sim leaves them.

    The supply records take seconds to write, so the first sample's record is
    copied into the others.
    """
    folder = out / "loops" / "spec" / "loops" / plots.CORNER
    folder.mkdir(parents=True)
    test_loop.write_run(folder, test_loop.two_pole(60.0), test_loop.two_pole(70.0),
                        held=(52.0, 66.0, 75.0, 80.0))
    for number in range(1, samples + 1):
        sample = out / "supply" / "spec" / "supply" / f"{plots.CORNER}_sample_{number}"
        sample.mkdir(parents=True)
        if records and number == 1:
            first = test_supply.write_run(sample, offset=0.003) / "supply.txt"
        elif records:
            shutil.copy(first, sample)
    return out


def printed(capsys):
    return capsys.readouterr().out.splitlines()


# ============================================================================
# Known answers
# ============================================================================

def test_plots_from_runs(tmp_path, capsys):
    out = make_runs(tmp_path / "build")
    assert plots.main(["--reuse", "--out", str(out), "--doc", str(tmp_path / "doc")]) == 0
    for name in ["tia_diff_loop.png", "tia_cmfb_loop.png", "supply_rejection.png"]:
        assert (tmp_path / "doc" / name).stat().st_size > 10_000

    lines = printed(capsys)
    margins = {tuple(line.split()[:2]): float(re.search(r"margin ([-\d.]+)", line).group(1))
               for line in lines if "margin" in line}
    assert margins[("diff", "mid:")] == pytest.approx(60.0, abs=0.5)
    assert margins[("diff", "held:")] == pytest.approx(52.0, abs=0.5)
    assert margins[("cmfb", "mid:")] == pytest.approx(70.0, abs=0.5)
    assert margins[("cmfb", "held:")] == pytest.approx(66.0, abs=0.5)

    rejection = 20 * np.log10(10e-3 * test_supply.GAIN / test_supply.LEAK)
    samples = [line for line in lines if line.startswith("supply sample")]
    assert len(samples) == plots.SAMPLES
    for line in samples:
        assert float(re.search(r"psrr ([-\d.]+)", line).group(1)) == pytest.approx(rejection, abs=0.01)
        assert float(re.search(r"offset ([-\d.]+)", line).group(1)) == pytest.approx(3.0, abs=0.01)


def test_unity_gain_of_loop(tmp_path):
    out = make_runs(tmp_path, records=False)
    curves = plots.loop_curves(plots.run_folder(out, "loops"), "diff")
    assert curves["mid"]["unity_hz"] == pytest.approx(test_loop.UNITY_HZ, rel=0.02)
    assert curves["held"]["margin_deg"] == pytest.approx(52.0, abs=0.5)


@pytest.mark.parametrize("values, bound, index", [([48.0, 41.0, 55.0], "min", 1),
                                                   ([41.0, 48.0, 55.0], "min", 0),
                                                   ([12.0, 30.0, 5.0], "max", 1),
                                                   ([30.0, 12.0, 5.0], "max", 0)])
def test_worst_sample(values, bound, index):
    assert plots.worst(values, bound) == index


def test_samples_in_number_order(tmp_path):
    make_runs(tmp_path, samples=10, records=False)
    names = [folder.name for folder in plots.sample_folders(tmp_path, "supply", 10)]
    assert names == [f"{plots.CORNER}_sample_{number}" for number in range(1, 11)]


@pytest.mark.parametrize("bound", ["min", "max"])
def test_limit_from_limits_file(tmp_path, bound):
    path = tmp_path / "limits.toml"
    path.write_text(f'[[spec]]\nname = "other"\nfigure = "supply.gain_db"\nmin = 3\n\n'
                    f'[[spec]]\nname = "rejection"\nfigure = "supply.psrr_db"\n{bound} = 40\n')
    assert plots.spec_limit(path, "supply.psrr_db") == (bound, 40)


def test_project_limit():
    assert plots.spec_limit(Path(plots.ROOT) / plots.LIMITS, "supply.psrr_db") == ("min", 40)


# ============================================================================
# Failures
# ============================================================================

def test_missing_sample_fails(tmp_path):
    make_runs(tmp_path)
    (tmp_path / "supply" / "spec" / "supply" / f"{plots.CORNER}_sample_3" / "supply.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        plots.main(["--reuse", "--out", str(tmp_path), "--doc", str(tmp_path / "doc")])


def test_extra_sample_fails(tmp_path):
    make_runs(tmp_path, samples=plots.SAMPLES + 1, records=False)
    with pytest.raises(MeasurementError, match="unexpected"):
        plots.sample_folders(tmp_path, "supply", plots.SAMPLES)


def test_missing_loop_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        plots.main(["--reuse", "--out", str(tmp_path), "--doc", str(tmp_path / "doc")])


def test_garbled_loop_file_fails(tmp_path):
    make_runs(tmp_path, records=False)
    path = plots.run_folder(tmp_path, "loops") / "cmfb_voltage_held.txt"
    path.write_text(path.read_text().replace("e", "x", 5))
    with pytest.raises(MeasurementError):
        plots.main(["--reuse", "--out", str(tmp_path), "--doc", str(tmp_path / "doc")])


@pytest.mark.parametrize("text", ["", "[[spec]]\nfigure = \"supply.psrr_db\"\n",
                                  "[[spec]]\nfigure = \"supply.psrr_db\"\nmin = 40\nmax = 90\n",
                                  "[[spec\nfigure = 3\n"])
def test_bad_limits_file_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        plots.spec_limit(path, "supply.psrr_db")


def test_failed_simulation_stops(tmp_path, monkeypatch):
    class Done:
        returncode, stdout, stderr = 1, "", "no such bench"
    monkeypatch.setattr(plots.signoff_sim.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(plots.signoff_sim.SimulationError, match="did not finish"):
        plots.main(["--out", str(tmp_path), "--doc", str(tmp_path / "doc")])


def test_missed_row_does_not_stop_the_plots(tmp_path, monkeypatch):
    # the runs missed a row but ran; the plots go on to read their folders
    class Done:
        returncode, stderr = 1, ""
        stdout = ("loops tt: diff_pm_deg=52.1, cmfb_pm_deg=66\n"
                  "supply tt mismatch: psrr_db=41.2..45.3(sigma 1.4)\n"
                  "row tia_phase_margin, missed: 52.1 deg (at least 55) at tt\n"
                  "Not a sign-off. Extracted netlists; runs in x/spec\n")
    monkeypatch.setattr(plots.signoff_sim.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(MeasurementError, match="missing"):
        plots.main(["--out", str(tmp_path), "--doc", str(tmp_path / "doc")])
