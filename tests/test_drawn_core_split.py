# -----------------------------------------------------------------------------
# test_drawn_core_split.py  parasitic split of the drawn core
# -----------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


split = load("drawn_core_split")

EXTRACTION = """* ream_core, extracted by Magic
.subckt ream_core OP ON GP GN JP JN QP QN VBG VBJ CS IGT VSS
X1 CS GP dp VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.2 as=3.4 pd=9 ps=20
X2 OP QP dp VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
X3 CS CS CS VSS sky130_fd_pr__nfet_01v8 w=25.79 l=0.5 nf=2 ad=5.8 as=119.68 pd=26.69 ps=561.7
X4 CS xgm_d78 sky130_fd_pr__res_generic_po w=1 l=3
Cw0 dp dn 2.4e-15
Cw1 dp QP 0.4e-15
Cw2 OP VSS 1.0e-15
Cw3 xgm_d78 VSS 9.5e-15
Cw4 CS VSS 70e-15
Cw5 OP dn 1.8e-15
.ends
"""

SCHEMATIC = [
    "XM1 DP GP CS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.18 pd=11.2 ps=16.7",
    "XMQ1 OP QP DP VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.7 ps=42.3",
    "XRP CS XGM_D78 sky130_fd_pr__res_generic_po w=1 l=3",
]


def extraction(tmp_path, text=EXTRACTION):
    path = tmp_path / "ream_core.spice"
    path.write_text(text)
    return split.read_extraction(path)


# ============================================================================
# Groups
# ============================================================================
def test_inner_nets_take_their_schematic_names():
    assert split.net_name("xgm_d78") == "D78"
    assert split.net_name("dp") == "DP"


def test_each_group_removes_the_capacitors_on_its_nets(tmp_path):
    _, _, caps = extraction(tmp_path)
    assert [cap[1:3] for cap in caps][:2] == [("DP", "DN"), ("DP", "QP")]
    assert split.kept_caps(caps, ["dp_dn"]) == ["Cw2 OP VSS 1.0e-15", "Cw3 xgm_d78 VSS 9.5e-15", "Cw4 CS VSS 70e-15"]
    # a capacitor between two groups leaves with either
    assert "Cw1 dp QP 0.4e-15" not in split.kept_caps(caps, ["gates"])
    assert split.kept_caps(caps, ["rest"]) == [line for line, *_ in caps if "OP VSS" not in line]
    assert split.kept_caps(caps, ["all"]) == []


def test_a_part_removes_only_the_capacitors_between_its_nets(tmp_path):
    _, _, caps = extraction(tmp_path)
    every = [line for line, *_ in caps]
    assert split.kept_without_part(caps, "dp_to_dn") == [line for line in every if "dp dn" not in line]
    assert split.kept_without_part(caps, "dp_dn_to_op_on") == [line for line in every if "OP dn" not in line]


def test_group_totals_in_farads(tmp_path):
    _, _, caps = extraction(tmp_path)
    totals = split.group_farads(caps)
    assert totals["dp_dn"] == pytest.approx(4.6e-15)
    assert totals["d78"] == pytest.approx(9.5e-15)
    assert totals["cs"] == pytest.approx(70e-15)
    assert totals["rest"] == pytest.approx(1.0e-15)


# ============================================================================
# Junctions
# ============================================================================
def test_junctions_follow_the_drain_when_the_extraction_turns_a_device(tmp_path):
    _, body, _ = extraction(tmp_path)
    lines = split.with_junctions(SCHEMATIC, body, dummies=False)
    # X1 has CS as its drain, so its as (3.4) belongs to the schematic's drain DP
    assert lines[0].split()[6:] == ["w=10", "l=0.15", "nf=4", "ad=3.4", "as=1.2", "pd=20", "ps=9"]
    assert lines[1].endswith("ad=4.35 as=4.35 pd=31.74 ps=31.74")
    assert lines[2] == SCHEMATIC[2]
    assert not any("X3" in line for line in lines)


def test_dummies_come_with_their_junctions(tmp_path):
    _, body, _ = extraction(tmp_path)
    assert split.dummy_nets(body) == ["CS"]
    lines = split.with_junctions(SCHEMATIC, body, dummies=True)
    assert lines[-1].startswith("X3 CS CS CS VSS") and "as=119.68" in lines[-1]
    assert split.with_junctions(SCHEMATIC, body, dummies=["CS"]) == lines
    assert len(split.with_junctions(SCHEMATIC, body, dummies=["OP"])) == len(lines) - 1


def test_schematic_device_without_extracted_twin_fails(tmp_path):
    _, body, _ = extraction(tmp_path)
    lonely = SCHEMATIC + ["XM2 DN GN CS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4"]
    with pytest.raises(split.SplitError, match="XM2"):
        split.with_junctions(lonely, body, dummies=False)


def test_extracted_device_without_schematic_twin_fails(tmp_path):
    _, body, _ = extraction(tmp_path)
    with pytest.raises(split.SplitError, match="no schematic instance"):
        split.with_junctions(SCHEMATIC[:1] + SCHEMATIC[2:], body, dummies=False)


def test_schematic_flattens_with_extracted_names():
    ports, lines = split.read_schematic(ROOT / "ip" / "ream_core.spice", ROOT / "ip" / "ream_gm.spice",
                                        ROOT / "ip" / "ream_quad.spice")
    assert ports[0] == "OP" and ports[-1] == "VSS"
    rp = next(line for line in lines if line.startswith("XRP"))
    assert rp.split()[1:3] == ["CS", "XGM_D78"]
    assert any(line.startswith("XMQ4 ON QP DN VSS") for line in lines)


# ============================================================================
# Figures
# ============================================================================
def write_core_runs(folder, tone, low, high):
    """Core currents of the three runs, tone 1 turned over in the second."""
    time = np.arange(0, 400e-9 + 1e-12, 0.5e-9)
    frequencies = {"tone1": 10e6, "tone2": 15e6, "low": 5e6, "high": 20e6}
    for name, flips in (("normal_0", {}), ("normal_180", {"tone1", "high"}), ("test_0", {})):
        amplitude = {"tone1": tone, "tone2": tone, "low": low, "high": high}
        current = sum((-1 if role in flips else 1) * amplitude[role] * np.cos(2 * np.pi * frequency * time)
                      for role, frequency in frequencies.items())
        np.savetxt(folder / f"model_core_{name}.txt", np.column_stack([time, current]))


def test_core_intercept_known_answer(tmp_path):
    # IM3 60 dB under the tones at 5 MHz (+3 dBm) and 54 dB at 20 MHz
    # (-27 + 26.99 dBm), the lower reported
    write_core_runs(tmp_path, 1e-3, 1e-6, 2e-6)
    figures = split.core_intercepts(tmp_path)
    assert figures["normal"] == pytest.approx(-0.0103, abs=0.005)
    assert figures["test"] == pytest.approx(-0.0103, abs=0.005)


def test_table_signs_the_change_from_the_extracted_core():
    def run(normal):
        return {"normal": {"own": 0, "core": normal - 1, "chain": normal},
                "test": {"own": 0, "core": 3.0, "chain": 4.0}}
    text = split.table({"extracted": ("drawn", run(10.5)), "no_dp_dn": ("no DP/DN", run(12.0))})
    rows = text.split("   * - ")[2:]
    assert rows[0].split()[-1] == "+0.00"
    assert rows[1].split()[-1] == "+1.50"


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(split.SplitError, match="does not exist"):
        split.read_extraction(tmp_path / "none.spice")


def test_garbled_capacitance_fails(tmp_path):
    with pytest.raises(split.SplitError, match="unparsed capacitance"):
        extraction(tmp_path, EXTRACTION.replace("2.4e-15", "2.4eff"))


def test_extraction_without_wiring_fails(tmp_path):
    text = "\n".join(line for line in EXTRACTION.splitlines() if not line.startswith("Cw"))
    with pytest.raises(split.SplitError, match="no wiring capacitor"):
        extraction(tmp_path, text)


def test_cut_short_extraction_fails(tmp_path):
    with pytest.raises(split.SplitError, match="no complete ream_core"):
        extraction(tmp_path, EXTRACTION.replace(".ends", ""))


def test_missing_core_run_fails(tmp_path):
    write_core_runs(tmp_path, 1e-3, 1e-6, 2e-6)
    (tmp_path / "model_core_test_0.txt").unlink()
    with pytest.raises(split.SplitError, match="missing"):
        split.core_intercepts(tmp_path)


def test_deck_without_core_block_fails(tmp_path):
    deck = tmp_path / "model_core.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(split.SplitError, match="ream_core_block"):
        split.core_deck(deck, [".subckt ream_core_block a", ".ends ream_core_block"])
