# -----------------------------------------------------------------------------
# test_headroom.py  headroom margins and worst-case pick
# -----------------------------------------------------------------------------
import pytest

from meas import headroom
from meas.rawio import MeasurementError


def write_op(path, rows):
    path.write_text("# device type vds vdsat\n" + "".join(f"{n} {k} {a} {b}\n" for n, k, a, b in rows))


def write_lo(path, margins):
    path.write_text("# device least_margin\n" + "".join(f"{n} {m}\n" for n, m in margins.items()))


def test_margin_known_values(tmp_path):
    write_op(tmp_path / "op.txt", [("a", "n", 0.30, 0.18), ("b", "p", 0.52, 0.14)])
    margins = headroom.operating_margins(tmp_path / "op.txt")
    assert margins["a"] == pytest.approx(0.12)
    assert margins["b"] == pytest.approx(0.38)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_either_order(order):
    values = {"low": 0.021, "high": 0.090}
    margins = {name: values[name] for name in order}
    assert headroom.worst(margins) == ("low", 0.021)


@pytest.mark.parametrize("order", [("x.m1", "x.m2"), ("x.m2", "x.m1")])
def test_period_margins(tmp_path, order):
    values = {"x.m1": 0.080, "x.m2": 0.030}
    write_lo(tmp_path / "lo.txt", {name: values[name] for name in order})
    margins = headroom.period_margins(tmp_path / "lo.txt")
    assert margins == pytest.approx(values)
    assert headroom.worst(margins) == ("x.m2", 0.030)


def test_period_garbled(tmp_path):
    (tmp_path / "lo.txt").write_text("# device least_margin\nx.m1 nan\n")
    with pytest.raises(MeasurementError):
        headroom.period_margins(tmp_path / "lo.txt")
    (tmp_path / "lo.txt").write_text("# device least_margin\n")
    with pytest.raises(MeasurementError):
        headroom.period_margins(tmp_path / "lo.txt")


def test_main_prints_least_margin(tmp_path, capsys):
    write_op(tmp_path / "headroom_op.txt", [("x.a", "n", 0.30, 0.25), ("x.b", "n", 0.50, 0.10)])
    write_lo(tmp_path / "headroom_lo.txt", {"x.a": 0.2, "x.c": 0.07})
    (tmp_path / "headroom_switch.txt").write_text("# switch vgs vth\nsw 1.8 0.7\n")
    assert headroom.main(["headroom", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "margin_mv = 50" in out
    assert "switch_vov_mv = 1100" in out


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        headroom.operating_margins(tmp_path / "none.txt")


def test_garbled_file(tmp_path):
    (tmp_path / "op.txt").write_text("x.a n 0.3\n")
    with pytest.raises(MeasurementError):
        headroom.operating_margins(tmp_path / "op.txt")
    (tmp_path / "op.txt").write_text("x.a n 0.3 abc\n")
    with pytest.raises(MeasurementError):
        headroom.operating_margins(tmp_path / "op.txt")


def test_unknown_type(tmp_path):
    write_op(tmp_path / "op.txt", [("a", "q", 0.30, 0.18)])
    with pytest.raises(MeasurementError):
        headroom.operating_margins(tmp_path / "op.txt")
