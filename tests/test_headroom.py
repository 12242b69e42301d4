# -----------------------------------------------------------------------------
# test_headroom.py  headroom margins, core fingers and worst-case pick
# -----------------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

from meas import headroom, netlist
from meas.rawio import MeasurementError

CASES     = Path(__file__).resolve().parent / "cases"
FLAT      = CASES / "headroom_core.spice"
SCHEMATIC = CASES / "headroom_core_schematic.spice"
NFET      = ".msky130_fd_pr__nfet_01v8"

# fingers of the flat stand-in and their names from the hierarchical one
EXPECTED = {
    "x3" + NFET: "xgm.xm1",
    "x1" + NFET: "xgm.xm1",
    "x2" + NFET: "xgm.xm2",
    "x0" + NFET: "xgm.xmt",
    "x5" + NFET: "xgm.xmt",
    "x6" + NFET: "xgm.xm7",
    "x7" + NFET + "_lvt": "xquad.xmq1",
}


def lines(path):
    return netlist.logical_lines(path)


def write_op(path, rows):
    path.write_text("# device type vds vdsat\n" + "".join(f"{n} {k} {a} {b}\n" for n, k, a, b in rows))


def write_rows(path, header, rows):
    path.write_text(f"# {header}\n" + "".join(" ".join(str(f) for f in row) + "\n" for row in rows))


def write_run(folder, core, core_lo, op=(("x.tia", "p", 0.5, 0.1),)):
    """Result files of one run over the flat stand-in."""
    members = headroom.core_groups(lines(FLAT), lines(SCHEMATIC))
    _, _, period = headroom.probe_lines(members, "xcore")
    headroom.write_groups(folder, members, set(period))
    write_op(folder / "headroom_op.txt", op)
    write_rows(folder / "headroom_core.txt", "finger vds vdsat", core)
    write_rows(folder / "headroom_core_lo.txt", "finger least_margin", core_lo)
    (folder / "headroom_switch.txt").write_text("# switch vgs vth\nsw 1.8 0.7\n")


def core_rows(overrides=None):
    """Every finger at 0.40 V over a VDSAT of 0.15 V, X1 and X5 exchanged."""
    rows = {finger: [0.40, 0.15] for finger in EXPECTED}
    rows["x1" + NFET][0] = -0.40
    rows["x5" + NFET][0] = -0.40
    rows.update(overrides or {})
    return [(finger, *values) for finger, values in rows.items()]


def lo_rows(value=0.3):
    return [(finger, value) for finger, device in EXPECTED.items() if device in headroom.PERIOD_DEVICES]


# ============================================================================
# Netlist
# ============================================================================

def test_flat_fingers_named_after_schematic():
    assert headroom.core_groups(lines(FLAT), lines(SCHEMATIC)) == EXPECTED


def test_schematic_names_itself():
    members = headroom.core_groups(lines(SCHEMATIC), lines(SCHEMATIC))
    assert members["xgm.xm1" + NFET] == "xgm.xm1"
    assert members["xquad.xmq1.msky130_fd_pr__nfet_01v8_lvt"] == "xquad.xmq1"
    assert len(members) == 5


def test_dummies_left_out():
    found = netlist.fingers(netlist.subcircuits(lines(FLAT)), "ream_core")
    assert len(found) == 9
    assert {f.path for f in found if netlist.is_dummy(f)} == {"x8" + NFET, "x9" + NFET}


def test_inner_nets_joined_with_underscore():
    found = netlist.fingers(netlist.subcircuits(lines(SCHEMATIC)), "ream_core")
    tail = next(f for f in found if f.path.startswith("xgm.xmt."))
    assert (tail.drain, tail.gate, tail.source) == ("cs", "xgm_vbt", "vss")


def test_unknown_nets_named_by_terminals():
    keys = [("sky130_fd_pr__nfet_01v8", "gx", ("a", "b"))]
    assert netlist.names(keys, []) == {keys[0]: "gx:a/b"}


def core_fingers(path):
    return netlist.groups(netlist.fingers(netlist.subcircuits(lines(path)), "ream_core"))


def test_one_finger_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt ream_core A B\nX1 A B B B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    assert len(core_fingers(tmp_path / "cells.spice")) == 1
    with pytest.raises(MeasurementError):
        headroom.core_groups(lines(tmp_path / "cells.spice"), lines(SCHEMATIC))


@pytest.mark.parametrize("text", [
    ".subckt ream_core A B\nX1 A B B B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
    ".subckt ream_core A B\nX1 A B B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
    ".subckt ream_core A B\nX1 A B B B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n.ends\n",
    ".subckt ream_core A B\nX1 A B B B own_fet w=1 l=0.15\n.ends\n",
    ".subckt ream_other A B\nX1 A B B B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
    ".subckt ream_core A B\nX1 A A A B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
    "+ w=1\n.subckt ream_core A B\n.ends\n",
])
def test_garbled_netlist(tmp_path, text):
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(MeasurementError):
        core_fingers(tmp_path / "cells.spice")


def test_missing_netlist(tmp_path):
    with pytest.raises(MeasurementError):
        lines(tmp_path / "none.spice")


# ============================================================================
# Deck
# ============================================================================

def test_deck_probes_every_working_finger(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.7\n")
    members = headroom.core_groups(lines(FLAT), lines(SCHEMATIC))
    headroom.write_deck(tmp_path, header, FLAT, members, "xcore")
    deck = (tmp_path / headroom.DECK).read_text()

    assert f".include {header}" in deck and f".include {FLAT}" in deck
    assert ".subckt ream " in deck.lower()
    assert ".lib " not in deck and "../ip/" not in deck
    assert ".param vdd" not in deck and ".param flo" in deck
    assert "CORE_OP" not in deck and "CORE_LO" not in deck
    for finger in EXPECTED:
        assert f"@m.xdut.xcore.{finger}[vdsat]" in deck
    assert "x8" + NFET not in deck and "x9" + NFET not in deck
    assert "vecmin(abs(@m.xdut.xcore.x5" + NFET + "[vds])" in deck
    assert "vecmin(abs(@m.xdut.xcore.x7" not in deck


def test_simulation_error_fails(tmp_path, monkeypatch):
    def fake(command, cwd, stdout, stderr):
        stdout.write("Error: no such device or model name m.xdut.x9\n")
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(headroom.subprocess, "run", fake)
    with pytest.raises(MeasurementError):
        headroom.simulate(tmp_path)


# ============================================================================
# Margins
# ============================================================================

def test_margin_known_values(tmp_path):
    write_op(tmp_path / "op.txt", [("a", "n", 0.30, 0.18), ("b", "p", 0.52, 0.14)])
    margins = headroom.operating_margins(tmp_path / "op.txt")
    assert margins["a"] == pytest.approx(0.12)
    assert margins["b"] == pytest.approx(0.38)


def test_exchanged_finger_reads_its_magnitude(tmp_path):
    write_rows(tmp_path / "core.txt", "finger vds vdsat", [("x1", -0.25, 0.18), ("x3", 0.30, 0.18)])
    margins = headroom.finger_margins(tmp_path / "core.txt")
    assert margins == pytest.approx({"x1": 0.07, "x3": 0.12})


@pytest.mark.parametrize("low", ["x1" + NFET, "x3" + NFET])
def test_device_is_its_worst_finger(tmp_path, capsys, low):
    """M1 has one finger in each orientation; whichever is lower sets it."""
    vds = -0.20 if low.startswith("x1") else 0.20
    write_run(tmp_path, core_rows({low: [vds, 0.15]}), lo_rows())
    assert headroom.report(tmp_path) == 0
    out = capsys.readouterr().out
    assert "least margin at xcore.xgm.xm1\n" in out
    assert "margin_mv = 50\n" in out
    assert "switch_vov_mv = 1100\n" in out


@pytest.mark.parametrize("order", [("x0", "x5"), ("x5", "x0")])
def test_period_worst_either_order(tmp_path, capsys, order):
    values = {"x0": 0.090, "x5": 0.030}
    rows = [(finger, 0.3) for finger, _ in lo_rows() if not finger.startswith(("x0.", "x5."))]
    rows += [(name + NFET, values[name]) for name in order]
    write_run(tmp_path, core_rows(), rows)
    headroom.report(tmp_path)
    out = capsys.readouterr().out
    assert "least margin at xcore.xgm.xmt@lo\n" in out
    assert "margin_mv = 30\n" in out


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_either_order(order):
    values = {"low": 0.021, "high": 0.090}
    margins = {name: values[name] for name in order}
    assert headroom.worst(margins) == ("low", 0.021)


def test_finger_without_margin_fails(tmp_path):
    write_run(tmp_path, core_rows()[1:], lo_rows())
    with pytest.raises(MeasurementError):
        headroom.report(tmp_path)


def test_period_finger_missing_fails(tmp_path):
    write_run(tmp_path, core_rows(), lo_rows()[1:])
    with pytest.raises(MeasurementError):
        headroom.report(tmp_path)


@pytest.mark.parametrize("name", ["headroom_core.txt", "headroom_core_lo.txt", "headroom_groups.txt",
                                  "headroom_op.txt", "headroom_switch.txt"])
def test_missing_result_fails(tmp_path, name):
    write_run(tmp_path, core_rows(), lo_rows())
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError):
        headroom.report(tmp_path)


def test_garbled_core_result(tmp_path):
    write_run(tmp_path, core_rows({"x3" + NFET: ["$&vds", 0.15]}), lo_rows())
    with pytest.raises(MeasurementError):
        headroom.report(tmp_path)
    write_run(tmp_path, core_rows(), lo_rows("nan"))
    with pytest.raises(MeasurementError):
        headroom.report(tmp_path)


def test_period_garbled(tmp_path):
    (tmp_path / "lo.txt").write_text("# device least_margin\nx.m1 nan\n")
    with pytest.raises(MeasurementError):
        headroom.period_margins(tmp_path / "lo.txt")
    (tmp_path / "lo.txt").write_text("# device least_margin\n")
    with pytest.raises(MeasurementError):
        headroom.period_margins(tmp_path / "lo.txt")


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
