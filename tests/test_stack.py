# -----------------------------------------------------------------------------
# test_stack.py  terms of the core voltage stack
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import stack  # noqa: E402
from meas.rawio import MeasurementError  # noqa: E402


def write_run(folder, mq_vds=0.3):
    (folder / "headroom_groups.txt").write_text(
        "# finger device run\nx1.m xgm.xmt op\nx2.m xgm.xm1 op\nx3.m xgm.xm1 op\nx4.m xquad.xmq1 op\n")
    (folder / "headroom_core.txt").write_text(
        f"# finger vds vdsat\nx1.m 0.25 0.10\nx2.m -0.40 0.20\nx3.m 0.40 0.20\nx4.m {mq_vds} 0.08\n")
    (folder / "headroom_op.txt").write_text(
        "# device type vds vdsat\nxtia.xmbp p 0.70 0.40\nxbias.xmqr p 0.25 0.10\n")
    (folder / "headroom_levels.txt").write_text(
        "cs 0.25\nreplica_source 0.62\nquad_gate 1.40\ntia_input 0.95\nvdd 1.7\n")


def test_terms_and_sums(tmp_path):
    write_run(tmp_path)
    terms = stack.stack(tmp_path)
    assert terms["drain"]["M1"] == pytest.approx((0.40, 0.20))
    assert terms["drain_sum"] == pytest.approx(0.25 + 0.40 + 0.30 + 0.70)
    assert terms["drain_need"] == pytest.approx(0.10 + 0.20 + 0.08 + 0.40 + 0.20)
    assert terms["gate_room"] == pytest.approx(0.30)
    assert terms["gate_need"] == pytest.approx(0.15)
    assert terms["lo_high"] == pytest.approx(1.70)


def test_missing_finger_result_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "headroom_core.txt"
    path.write_text(path.read_text().replace("x3.m 0.40 0.20\n", ""))
    with pytest.raises(MeasurementError):
        stack.stack(tmp_path)


def test_garbled_level_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "headroom_levels.txt").write_text("cs 0.2x5\nvdd 1.7\n")
    with pytest.raises(MeasurementError):
        stack.stack(tmp_path)


def test_doc_names_the_netlist(tmp_path):
    write_run(tmp_path)
    terms = {corner: stack.stack(tmp_path) for corner in stack.CORNERS}
    for schematic, words in ((True, "schematic netlists of ip/"), (False, "extracted core")):
        doc = tmp_path / "stack.rst"
        stack.write_doc(doc, "signoff sim records/records.toml headroom", terms, schematic)
        text = " ".join(doc.read_text().split())
        assert f"midpoint, on the {words} (``signoff sim records/records.toml headroom``)" in text
