# -----------------------------------------------------------------------------
# test_model_sweeps.py  netlist variants and the model sweep record
# -----------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import model_sweeps  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def ip(tmp_path):
    shutil.copytree(ROOT / "ip", tmp_path / "ip")
    return tmp_path / "ip"


# ============================================================================
# Variants
# ============================================================================
def test_nominal_quad_sizes_are_rewritten_as_drawn(ip):
    before = (ip / "ream_quad.spice").read_text()
    model_sweeps.edit_quad(ip, 6)
    after = (ip / "ream_quad.spice").read_text()
    assert "w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32" in after
    assert before.count("nf=6") == after.count("nf=6") == 4
    assert "w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18" in (ip / "ream_couple.spice").read_text()


@pytest.mark.parametrize("fingers, device, replica", [
    (4, "w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74", "w=1.2 l=0.15 nf=1"),
    (8, "w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9", "w=2.4 l=0.15 nf=1")])
def test_quad_width_with_its_replica(ip, fingers, device, replica):
    model_sweeps.edit_quad(ip, fingers)
    assert (ip / "ream_quad.spice").read_text().count(device) == 4
    assert f"XMQR IQR IQR QT VSS sky130_fd_pr__nfet_01v8_lvt {replica}" in (ip / "ream_couple.spice").read_text()


@pytest.mark.parametrize("cs_pf, side", [(0.25, "11.10"), (1.0, "22.20"), (2.0, "31.40")])
def test_cs_side_follows_the_area(ip, cs_pf, side):
    model_sweeps.edit_cs(ip, cs_pf)
    assert f"XCS CS VSS sky130_fd_pr__cap_mim_m3_1 w={side} l={side}" in (ip / "ream_gm.spice").read_text()


def test_edit_of_a_changed_netlist_fails(ip):
    path = ip / "ream_gm.spice"
    path.write_text(path.read_text().replace("XCS CS VSS", "XCS1 CS VSS"))
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.edit_cs(ip, 1.0)
    path = ip / "ream_quad.spice"
    path.write_text(path.read_text().replace("nfet_01v8_lvt w=30", "nfet_01v8 w=30", 1))
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.edit_quad(ip, 4)


def test_variant_links_the_project_and_copies_ip(tmp_path, monkeypatch):
    root = model_sweeps.variant(tmp_path, "probe", cs_pf=1.0)
    assert (root / "bench").is_symlink() and (root / "signoff").is_symlink()
    assert not (root / "ip").is_symlink()
    assert "w=22.20" in (root / "ip" / "ream_gm.spice").read_text()
    assert "w=22.20" not in (ROOT / "ip" / "ream_gm.spice").read_text()


# ============================================================================
# Record
# ============================================================================
def point(cs_pf, fingers, normal, transistors):
    return {"name": model_sweeps.variant_name(cs_pf, fingers), "cs_pf": cs_pf, "fingers": fingers,
            "model": "signoff sim model", "twotone": "signoff sim twotone", "netlists": "Schematic of ream_core",
            "model_normal": normal, "model_test": 4.2, "model_core": 12.0, "model_gm": 12.5, "model_quad": 10.0,
            "transistor_normal": transistors, "transistor_test": 4.1}


@pytest.mark.parametrize("values", [(11.0, 12.5, 12.0), (12.5, 11.0, 12.0)])
def test_doc_names_the_best_cs_of_each_in_either_order(tmp_path, values):
    points = {str(cs): point(cs, 6, value, value - 0.5) for cs, value in zip((0.25, 0.5, 1.0), values)}
    record = {"design": {"points": points}, "level": {"error": "not run"}, "injection": {"error": "not run"},
              "frequency": {"error": "not run"}}
    model_sweeps.write_doc(tmp_path / "doc.rst", record, "python3 tools/model_sweeps.py")
    text = (tmp_path / "doc.rst").read_text()
    best = {12.5: "0.25" if values[0] == 12.5 else "0.5"}[12.5]
    assert f"the model's normal-mode intercept is highest at {best} pF\nand the transistors' at {best} pF" in text
    assert "The section failed: not run" in text


def test_failed_variant_stays_in_the_doc(tmp_path):
    points = {"a": point(0.5, 6, 12.0, 11.5), "b": {"name": "b", "cs_pf": 1.0, "fingers": 6,
                                                    "error": "SimulationError: run failed"}}
    record = {"design": {"points": points}, "level": {"error": "not run"}, "injection": {"error": "not run"},
              "frequency": {"error": "not run"}}
    model_sweeps.write_doc(tmp_path / "doc.rst", record, "x")
    assert "SimulationError: run failed" in (tmp_path / "doc.rst").read_text()


def test_kept_section_from_other_netlists_is_not_used(tmp_path, monkeypatch):
    monkeypatch.setattr(model_sweeps, "ip_tree", lambda: "tree-b")
    (tmp_path / "level.json").write_text('{"command": "c", "ip": "tree-a"}')
    (tmp_path / "frequency.json").write_text('{"command": "c", "table": {}, "ip": "tree-b"}')
    record = model_sweeps.sections([], tmp_path, 1, True)
    assert "not today's tree-b" in record["level"]["error"]
    assert record["frequency"]["table"] == {}
    assert record["design"] == {"error": "not run"}


def test_plots_of_sections_without_a_result_are_removed(tmp_path):
    stale = tmp_path / "model_if.png"
    stale.write_text("old")
    points = {"a": point(0.25, 6, 12.0, 12.6), "b": point(0.5, 6, 11.4, 11.9), "c": point(0.5, 4, 11.0, 11.5)}
    record = {"design": {"points": points}, "level": {"error": "not run"}, "injection": {"error": "not run"},
              "frequency": {"error": "not run"}}
    model_sweeps.plots(tmp_path, record)
    assert not stale.exists()
    assert (tmp_path / "model_cs.png").stat().st_size > 1000
    assert (tmp_path / "model_quad_width.png").exists()


MODEL_LOG = ("signoff sim signoff/ream.toml model --corner tt --out runs/model -j 1 --schematic\n"
             "model tt: iip3_dbm=11.9, iip3_test_dbm=4.0, iip3_core_dbm=11.0, iip3_gm_dbm=11.9, iip3_quad_dbm=9.3\n"
             "Not a sign-off. Schematic of ream_core; runs in runs/model/spec\n")
CHAIN_LOG = ("signoff sim signoff/ream.toml twotone --corner tt --out runs/twotone -j 2 --at inj=1,0 --samples 0 "
             "--schematic\ntwotone tt inj=1.0: iip3_dbm=12.6\ntwotone tt inj=0.0: iip3_dbm=4.0\n"
             "Not a sign-off. Schematic of ream_core; runs in runs/twotone/spec\n")


def test_runs_of_an_unchanged_variant_are_kept(tmp_path):
    root = model_sweeps.variant(tmp_path, "v", cs_pf=1.0)
    (root / "runs").mkdir()
    (root / "runs" / "model.log").write_text(MODEL_LOG)
    (root / "runs" / "twotone.log").write_text(CHAIN_LOG)
    kept = model_sweeps.kept_runs(tmp_path, "v", 1.0, 6, True)
    assert kept is not None
    figures = model_sweeps.point(kept[0], "v", 1, True, kept[1])
    assert (figures["model_normal"], figures["transistor_normal"]) == (11.9, 12.6)

    # another size, a run on other netlists, or a failed run is run again
    assert model_sweeps.kept_runs(tmp_path, "v", 2.0, 6, True) is None
    assert model_sweeps.kept_runs(tmp_path, "v", 1.0, 6, False) is None
    (root / "runs" / "twotone.log").write_text(CHAIN_LOG.replace("iip3_dbm=4.0", "failed: ngspice error"))
    assert model_sweeps.kept_runs(tmp_path, "v", 1.0, 6, True) is None
