# -----------------------------------------------------------------------------
# test_noise.py  noise figure estimate
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from cases import standin
from meas import noise
from meas.rawio import MeasurementError

KELVIN     = 300.15
FOUR_KT    = 4 * noise.BOLTZMANN * KELVIN
GM1        = 3.5e-3
FEEDBACK   = 2.5e3


# ============================================================================
# Combining
# ============================================================================
def test_source_term():
    terms = noise.combine(GM1 ** 2 * FOUR_KT * 100, 1e-24, 1e-18, FEEDBACK, 1e-3, KELVIN)
    expected = 2 * (2 / np.pi) ** 2 * (GM1 * FEEDBACK) ** 2 * FOUR_KT * 100
    assert 10 * np.log10(terms["source"] / expected) == pytest.approx(0, abs=0.01)


def test_noise_figure_adds_terms():
    source = GM1 ** 2 * FOUR_KT * 100
    terms = noise.combine(source, source, 1e-30, FEEDBACK, 1e-12, KELVIN)
    assert terms["nf_dsb_db"] == pytest.approx(10 * np.log10(2), abs=1e-3)
    terms = noise.combine(source, 1e-30, 3 * terms["source"], FEEDBACK, 1e-12, KELVIN)
    assert terms["nf_dsb_db"] == pytest.approx(10 * np.log10(4), abs=1e-3)


def test_switching_term():
    # 1 mA through the quad, 48 V/ns LO slope at 2.4 GHz
    expected = 32 * noise.BOLTZMANN * KELVIN * 1e-3 * 2.4e9 / 48e9
    assert noise.switching_current(1e-3, KELVIN) == pytest.approx(expected, rel=1e-9)
    assert noise.switching_current(2e-3, KELVIN) == pytest.approx(2 * expected, rel=1e-9)


def test_combine_refuses_zero():
    with pytest.raises(MeasurementError):
        noise.combine(0.0, 1e-24, 1e-18, FEEDBACK, 1e-3, KELVIN)


# ============================================================================
# Reading and grouping
# ============================================================================
def write_table(path, table):
    header = " ".join(f"frequency {name}" for name in ["frequency", *table])
    row = " ".join(f"1e7 {value:.9e}" for value in [1e7, *table.values()])
    path.write_text(f"{header}\n{row}\n")


def table(total_scale=1.0):
    return {"inoise_spectrum": 1e-9,
            "onoise.m.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8": 5e-9,
            "onoise.m.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8.id": 4e-9,
            "onoise.m.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8.1overf": 3e-9,
            "onoise_r.xtia.rf": 1.2e-8,
            "onoise_r.xtia.rf_thermal": 1.2e-8,
            "onoise_r.xtia.rs": 2e-9,
            "onoise_rrfp": 1e-9,
            "onoise_spectrum": total_scale * np.sqrt(5e-9 ** 2 + 1.2e-8 ** 2 + 2e-9 ** 2 + 1e-9 ** 2)}


def test_devices_and_blocks(tmp_path):
    write_table(tmp_path / "table.txt", table())
    totals = noise.devices(noise.read_named(tmp_path / "table.txt"))
    assert sorted(totals) == ["m.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8", "r.xtia.rf", "r.xtia.rs", "rrfp"]
    groups = noise.grouped(totals)
    assert groups["gm"] == pytest.approx(25e-18)
    assert groups["tia"] == pytest.approx(1.44e-16 + 4e-18)
    assert groups["source"] == pytest.approx(1e-18)


@pytest.mark.parametrize("device, group", [
    ("rrfn", "source"), ("r.xcouple.xr3.r1", "gm"), ("m.xcore.xquad.xm2.msky130", "quad"),
    ("m.xcore.xgm.xm7.msky130", "gm"), ("m.xtia.xota.xm5.msky130", "tia"), ("r.xbias.r1", "bias"),
    ("rif", "bench"), ("rlop", "bench")])
def test_block(device, group):
    assert noise.block(device) == group


def test_inconsistent_total_fails(tmp_path):
    write_table(tmp_path / "table.txt", table(total_scale=1.1))
    with pytest.raises(MeasurementError):
        noise.devices(noise.read_named(tmp_path / "table.txt"))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        noise.read_named(tmp_path / "absent.txt")
    path = tmp_path / "table.txt"
    write_table(path, table())
    path.write_text(path.read_text().replace("1e7 ", "1e7 x", 2))
    with pytest.raises(MeasurementError):
        noise.read_named(path)
    path.write_text("frequency frequency\n")
    with pytest.raises(MeasurementError):
        noise.read_named(path)


def test_temperature_must_be_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasurementError):
        noise.corner_temperature()
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert noise.corner_temperature() == pytest.approx(233.15)


# ============================================================================
# Deck on the stand-in
# ============================================================================
def test_deck_on_standin(tmp_path):
    standin.run_deck("noise", "ream_blocks_standin.spice", tmp_path)
    figures = noise.measure(tmp_path, standin.KELVIN)
    known = standin.noise_terms()
    for name, term in (("source", "source"), ("gm", "gm"), ("tia", "tia"), ("switching", "switching")):
        assert figures[f"noise_{name}_nv"] == pytest.approx(1e9 * np.sqrt(known[term]), rel=1e-3)
    assert figures["nf_dsb_db"] == pytest.approx(10 * np.log10(sum(known.values()) / known["source"]), abs=0.01)
    assert figures["transimpedance_kohm"] == pytest.approx(standin.RF / 1e3, rel=1e-3)
    assert figures["quad_current_ma"] == pytest.approx(standin.QUAD_CURRENT * 1e3, rel=1e-6)


# ============================================================================
# Extracted core
# ============================================================================
CORE = """* extracted stand-in
.subckt ream_core OP ON GP GN JP JN QP QN VBG VBJ CS IGT VSS
X0 dn QP ON VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X1 CS GP dp VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X2 OP QN dn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
.ends
.subckt ream_couple A B
X0 A QP B B sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_flat_core_fingers_grouped_by_gate(tmp_path):
    (tmp_path / "cells.spice").write_text(CORE)
    quad = noise.quad_fingers(tmp_path / "cells.spice")
    assert quad == {"x0", "x2"}
    assert noise.block("m.xcore.x0.msky130_fd_pr__nfet_01v8_lvt", quad) == "quad"
    assert noise.block("m.xcore.x1.msky130_fd_pr__nfet_01v8", quad) == "gm"
    assert noise.block("m.xcouple.x0.msky130_fd_pr__nfet_01v8", quad) == "gm"


def test_flat_core_without_netlist_fails(tmp_path):
    assert noise.quad_fingers(tmp_path / "cells.spice") == frozenset()
    with pytest.raises(MeasurementError):
        noise.block("m.xcore.x1.msky130_fd_pr__nfet_01v8")
