# -----------------------------------------------------------------------------
# test_injection_sweep.py  placement of the injection scale
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import injection_sweep  # noqa: E402


def table(values):
    """values[scale] = IIP3 at tt, ss_cold, ff_hot."""
    return {(corner, scale): {"iip3_dbm": iip3, "ib_inj_ua": 19.0}
            for scale, row in values.items() for corner, iip3 in zip(injection_sweep.CORNERS, row)}


@pytest.mark.parametrize("first, second", [((9.0, 4.0, 7.0), (8.0, 6.0, 7.5)),
                                           ((8.0, 7.5, 6.0), (9.0, 7.0, 4.0))])
def test_worst_corner_decides(first, second):
    scales = [0.8, 1.2]
    scale, worst = injection_sweep.best_scale(table({0.8: first, 1.2: second}), scales)
    expected = 0.8 if min(first) > min(second) else 1.2
    assert scale == expected
    assert worst == pytest.approx(max(min(first), min(second)))


def test_failed_corner_drops_its_scale():
    cells = table({0.8: (9.0, 8.0, 8.5), 1.2: (7.0, 6.0, 6.5)})
    cells[("ss_cold", 0.8)] = "no iip3_dbm"
    assert injection_sweep.best_scale(cells, [0.8, 1.2]) == (1.2, 6.0)


def test_missing_run_is_a_reason(tmp_path):
    assert isinstance(injection_sweep.point(tmp_path, "tt", 1.0), str)
    folder = tmp_path / "spec" / "injection" / "tt_ibscale_1.0"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("iip3_dbm = 9.1\n")
    assert injection_sweep.point(tmp_path, "tt", 1.0) == "no ib_inj_ua"
    (folder / "run.log").write_text("ib_inj_ua = 19.1\n")
    assert injection_sweep.point(tmp_path, "tt", 1.0) == {"iip3_dbm": 9.1, "ib_inj_ua": 19.1}


def test_command_names_relative_folder():
    command = injection_sweep.sweep_command(Path("build/injection_sweep"), [0.85, 1.0], 3, True)
    assert command[command.index("--out") + 1] == "build/injection_sweep"
    assert command[-1] == "--schematic"
    assert "ibscale=0.85,1" in command
    assert "--schematic" not in injection_sweep.sweep_command(Path("build/x"), [1.0], 3, False)


def test_doc_names_no_absolute_path(tmp_path):
    command = " ".join(injection_sweep.sweep_command(Path("build/injection_sweep"), [1.0], 3, True))
    doc = tmp_path / "injection_sweep.rst"
    injection_sweep.write_doc(doc, command, table({1.0: (9.0, 8.0, 7.0)}), [1.0], True,
                             "XMGF (w=16.2 l=1 nf=3) and XMGI (w=16 l=1 nf=8)")
    text = doc.read_text()
    assert "XMGF (w=16.2 l=1 nf=3) and XMGI (w=16 l=1 nf=8) source" in text
    assert "--out build/injection_sweep" in text
    assert not any(word.strip("`").startswith("/") for word in text.split())
    assert "schematic netlists of ip/" in text
    assert "scale of 1 (7.00 dBm)" in text


def test_reference_device_read_from_the_runs_netlists(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "ream_bias.schematic.spice").write_text(
        "XMGT IGT G VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=8\n"
        "XMGF IGI G VDD VDD sky130_fd_pr__pfet_01v8 w=16.2 l=1 nf=3\n"
        "XMGI IGI NI VDD VDD sky130_fd_pr__pfet_01v8 w=93 l=1 nf=12 ad=1 $ note\n")
    assert injection_sweep.reference_device(tmp_path) == "XMGF (w=16.2 l=1 nf=3) and XMGI (w=93 l=1 nf=12)"


def test_reference_device_without_the_flat_share_fails(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "ream_bias.schematic.spice").write_text(
        "XMGI IGI NI VDD VDD sky130_fd_pr__pfet_01v8 w=93 l=1 nf=12\n")
    with pytest.raises(SystemExit):
        injection_sweep.reference_device(tmp_path)


def test_reference_device_missing_fails(tmp_path):
    (tmp_path / "netlists").mkdir()
    with pytest.raises(SystemExit):
        injection_sweep.reference_device(tmp_path)
