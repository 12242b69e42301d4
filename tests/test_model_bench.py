# -----------------------------------------------------------------------------
# test_model_bench.py  deck writing and settings of the model bench
# -----------------------------------------------------------------------------
import pytest

from meas.rawio import MeasurementError, command_environment
from model import bench

TEMPLATE = """\
REAM test deck
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ream.spice
.include ../ip/ream_quad.spice
.param vdd  = 1.8
.param vtia = 0.9
.param fif  = 10meg
* OFFSET_DEVICES
xbias   vdd 0 igt vbg vbj iqr ion iop icm ibl ivc ream_bias
.end
"""


@pytest.fixture
def files(tmp_path):
    (tmp_path / "bench").mkdir()
    template = tmp_path / "bench" / "deck.sp"
    template.write_text(TEMPLATE)
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit tt\n.param vdd=1.7\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ream_core a b\n.ends\n")
    return template, header, cells


def test_deck_takes_header_values_and_parameters(files):
    template, header, cells = files
    text = bench.deck_text(template, header, cells, {"vtia": 0.954}, {"* OFFSET_DEVICES": ["vx x 0 1"]})
    assert f".include {header}" in text and f".include {cells}" in text
    assert ".param vdd" not in text
    assert ".param vtia = 0.954" in text
    assert "vx x 0 1" in text and "OFFSET_DEVICES" not in text
    assert "ream.spice" not in text


def test_quad_schematic_only_where_the_netlist_lacks_it(files, tmp_path, monkeypatch):
    template, header, cells = files
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    (tmp_path / "ip").mkdir()
    template.write_text(TEMPLATE.replace("../ip/", str(tmp_path / "ip") + "/"))
    assert "ream_quad.spice" in bench.deck_text(template, header, cells, {})
    cells.write_text(".subckt ream_quad a b\n.ends\n")
    assert "ream_quad.spice" not in bench.deck_text(template, header, cells, {})


def test_unknown_parameter_or_place_fails(files):
    template, header, cells = files
    with pytest.raises(MeasurementError):
        bench.deck_text(template, header, cells, {"vcs": 0.3})
    with pytest.raises(MeasurementError):
        bench.deck_text(template, header, cells, {}, {"* NOWHERE": []})


def test_injection_scale_feeds_vbj_from_the_bias_output(files):
    template, header, cells = files
    text = bench.scale_injection(bench.deck_text(template, header, cells, {}), 1.5)
    assert "xbias   vdd 0 igt vbg igi iqr" in text
    assert "fscale  vdd    vbj vsense 0.5" in text
    assert "fhold   igt    0   vsense 0.0735294" in text
    lowered = bench.scale_injection(bench.deck_text(template, header, cells, {}), 0.5)
    assert "fhold   igt    0   vsense -0.0735294" in lowered
    with pytest.raises(MeasurementError):
        bench.scale_injection("no bias here\n.end\n", 1.5)


def test_settings_from_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FIF", raising=False)
    monkeypatch.delenv("SIGNOFF_IBSCALE", raising=False)
    monkeypatch.delenv("SIGNOFF_PTONE", raising=False)
    assert bench.settings_from_environment() == {"f_if": 10e6, "ib_scale": 1.0, "p_tone_dbm": -27}
    monkeypatch.setenv("SIGNOFF_FIF", "2e7")
    monkeypatch.setenv("SIGNOFF_IBSCALE", "1.45")
    assert bench.settings_from_environment()["f_if"] == 2e7
    monkeypatch.setenv("SIGNOFF_FIF", "12e6")
    with pytest.raises(MeasurementError):
        bench.settings_from_environment()
    monkeypatch.setenv("SIGNOFF_FIF", "ten")
    with pytest.raises(MeasurementError):
        bench.settings_from_environment()
    monkeypatch.setenv("SIGNOFF_FIF", "1e7")
    monkeypatch.setenv("SIGNOFF_PTONE", "-33")
    assert bench.settings_from_environment()["p_tone_dbm"] == -33
    monkeypatch.setenv("SIGNOFF_PTONE", "loud")
    with pytest.raises(MeasurementError):
        bench.settings_from_environment()
    monkeypatch.delenv("SIGNOFF_PTONE")
    monkeypatch.setenv("SIGNOFF_IBSCALE", "-1")
    with pytest.raises(MeasurementError):
        bench.settings_from_environment()


def test_environment_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError):
        command_environment()
