# -----------------------------------------------------------------------------
# test_model_offset.py  offset estimate from matching coefficients
# -----------------------------------------------------------------------------
import math

import pytest

from meas.rawio import MeasurementError
from model import offset

CELLS = """\
.subckt ream_ota inp inn op on cmi ion iop vdd vss
xm1 fa inp t vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=10
.ends
.subckt ream_tia tp tn
xmbp inp bgi vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=2 nf=20
+ ad=1 as=1
xmtp inp tri vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=10
.ends
"""
KIT = {"sky130_fd_pr__pfet_01v8": 6e-3, "sky130_fd_pr__pfet_01v8_lvt": 1e-2,
       "sky130_fd_pr__nfet_01v8_lvt": 5e-3}
REPLICAS = {"bleed_gm": 2e-3, "bleed_id": 5e-4, "trim_gm": 1e-3, "trim_id": 1e-4}


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    return path


def test_sigma_by_hand(cells):
    sigma, parts = offset.output_sigma(cells, REPLICAS, 2500.0, KIT)
    bleed = math.sqrt(2) * 2e-3 * 6e-3 / math.sqrt(400) * 2500
    trim = math.sqrt(2) * 1e-3 * 1e-2 / math.sqrt(50) * 2500
    ota = math.sqrt(2) * 5e-3 / 5
    assert parts["bleed"] == pytest.approx(bleed, rel=1e-12)
    assert parts["trim"] == pytest.approx(trim, rel=1e-12)
    assert parts["ota"] == pytest.approx(ota, rel=1e-12)
    assert sigma == pytest.approx(math.sqrt(bleed ** 2 + trim ** 2 + ota ** 2), rel=1e-12)


def test_sigma_follows_the_transresistance(cells):
    low, _ = offset.output_sigma(cells, REPLICAS, 1000.0, KIT)
    high, _ = offset.output_sigma(cells, REPLICAS, 4000.0, KIT)
    assert high > 2 * low


def test_kit_coefficients_are_read():
    table = offset.coefficients()
    assert table["sky130_fd_pr__pfet_01v8"] > 0
    assert table["sky130_fd_pr__nfet_01v8_lvt"] > 0


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        offset.coefficients(tmp_path / "models_global.spice")


def test_missing_device_fails(cells):
    with pytest.raises(MeasurementError):
        offset.device(cells, "ream_tia", "xmzz")


def test_replica_results(tmp_path):
    path = tmp_path / "model_offset.txt"
    path.write_text("bleed_gm = 2.0e-03\nbleed_id = 5.3e-04\ntrim_gm = 8.5e-04\ntrim_id = 1.4e-04\n")
    assert offset.read_replicas(path)["trim_gm"] == 8.5e-4
    path.write_text("bleed_gm = 2.0e-03\nbleed_id = 5.3e-04\ntrim_gm = 8.5e-04\n")
    with pytest.raises(MeasurementError):
        offset.read_replicas(path)
    path.write_text("bleed_gm = 2.0e-03\nbleed_id = 0\ntrim_gm = 8.5e-04\ntrim_id = 1.4e-04\n")
    with pytest.raises(MeasurementError):
        offset.read_replicas(path)
    with pytest.raises(MeasurementError):
        offset.read_replicas(tmp_path / "none.txt")
