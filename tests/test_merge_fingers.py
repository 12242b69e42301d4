# -----------------------------------------------------------------------------
# test_merge_fingers.py  parallel fingers of an extraction merged
# -----------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "merge_fingers.spice"

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
sys.modules["merge_fingers"] = merge_fingers
spec.loader.exec_module(merge_fingers)


def devices_of(text):
    found = {}
    for number, line in merge_fingers.logical_lines(text):
        device = merge_fingers.parse_mosfet(number, line.split())
        if device:
            found[device["name"]] = device
    return found


# ============================================================================
# Known answers
# ============================================================================
def test_three_fingers_become_one_device_with_areas_on_their_own_side():
    text, before, after = merge_fingers.merge_netlist(CASE.read_text())
    devices = devices_of(text)
    assert (before, after) == (6, 3)
    pair = devices["X0"]
    assert pair["nodes"] == ["D", "G", "S", "B"]
    sizes = pair["sizes"]
    assert sizes["w"] == pytest.approx(7.5)
    assert sizes["nf"] == 3
    # X1 is drawn with drain and source swapped, so its as lands on D
    assert sizes["ad"] == pytest.approx(0.3 + 0.1 + 0.2)
    assert sizes["as"] == pytest.approx(0.5 + 0.7 + 0.4)
    assert sizes["pd"] == pytest.approx(2.0 + 1.0 + 1.5)
    assert sizes["ps"] == pytest.approx(3.0 + 4.0 + 2.5)


def test_wider_finger_stays_its_own_device():
    devices = devices_of(merge_fingers.merge_netlist(CASE.read_text())[0])
    wide = devices["X3"]
    assert wide["sizes"]["w"] == pytest.approx(5.0)
    assert wide["sizes"]["nf"] == 1


def test_dummy_keeps_its_junction_and_a_fully_shorted_device_goes():
    text = merge_fingers.merge_netlist(CASE.read_text())[0]
    devices = devices_of(text)
    assert devices["X4"]["sizes"]["as"] == pytest.approx(0.9)
    assert "X5" not in devices


def test_other_lines_pass_unchanged():
    text = merge_fingers.merge_netlist(CASE.read_text())[0]
    assert "X6 D B sky130_fd_pr__res_generic_po w=1 l=3" in text
    assert "C0 D S 1.5e-15" in text
    assert text.rstrip().endswith(".ends cell")


# ============================================================================
# Bad input
# ============================================================================
def test_unknown_parameter_fails():
    text = CASE.read_text().replace("w=5 l=0.15\nX4", "w=5 l=0.15 m=2\nX4")
    with pytest.raises(merge_fingers.ExtractionError, match="m=2"):
        merge_fingers.merge_netlist(text)


def test_garbled_number_fails():
    text = CASE.read_text().replace("ad=0.3 ", "ad=0..3 ")
    with pytest.raises(merge_fingers.ExtractionError, match="ad=0..3"):
        merge_fingers.merge_netlist(text)


def test_cut_netlist_fails():
    text = CASE.read_text().replace(".ends cell\n", "")
    with pytest.raises(merge_fingers.ExtractionError, match="ends"):
        merge_fingers.merge_netlist(text)


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
