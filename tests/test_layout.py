# -----------------------------------------------------------------------------
# test_layout.py  core layout script and node capacitance table
# -----------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


core = load("ream_core")
node_caps = load("node_caps")


def centroid(finger_list, gate):
    places = [i for i, finger in enumerate(finger_list) if finger[1] == gate]
    return sum(places) / len(places)


# ============================================================================
# Finger orders
# ============================================================================
def device(drain, gate, source, nf, w=30.0):
    return {"nodes": [drain, gate, source, "VSS"], "model": "sky130_fd_pr__nfet_01v8_lvt",
            "params": {"w": w, "l": 0.15, "nf": nf}}


def quad(nf):
    return {"XMQ1": device("OP", "QP", "DP", nf), "XMQ2": device("ON", "QN", "DP", nf),
            "XMQ3": device("OP", "QN", "DN", nf), "XMQ4": device("ON", "QP", "DN", nf)}


def test_quad_row_chains_in_common_centroid():
    devices = quad(6)
    row = core.quad_row(devices, list(devices))
    assert len(row) == 24
    drawn = core.islands(row, start="drain")
    assert len(drawn) == 1
    strips = drawn[0]["strips"][1:-1]
    assert strips[:5] == ["OP", "DP", "ON", "DN", "OP"]
    # each device's fingers average to the row's middle
    for name in devices:
        places = [i for i, finger in enumerate(row) if finger[2] == devices[name]["nodes"][0]
                  and finger[0] == devices[name]["nodes"][2]]
        assert len(places) == 6
        assert sum(places) / 6 == pytest.approx(11.5)


def test_quad_row_refuses_odd_finger_count():
    devices = quad(5)
    with pytest.raises(SystemExit, match="even finger count"):
        core.quad_row(devices, list(devices))


def test_quad_row_refuses_a_broken_chain():
    devices = quad(6)
    devices["XMQ4"] = device("ON", "QP", "DX", 6)
    with pytest.raises(SystemExit, match="chain"):
        core.quad_row(devices, list(devices))


def test_injection_pair_is_abba_finger_by_finger():
    m7 = core.fingers(device("D78", "JP", "VSS", 6, w=24))
    m8 = core.fingers(device("D78", "JN", "VSS", 6, w=24))
    for first, second in ((m7, m8), (m8, m7)):
        order = core.common_centroid(first, second)
        gates = "".join("A" if finger[1] == first[0][1] else "B" for finger in order)
        assert gates == "ABBAABBAABBA"
        assert centroid(order, "JP") == centroid(order, "JN")
        assert len(core.islands(order)) == 1


def test_rf_pair_is_abba_in_two_finger_units():
    m1 = core.fingers(device("DP", "GP", "CS", 4, w=10))
    m2 = core.fingers(device("DN", "GN", "CS", 4, w=10))
    order = core.common_centroid(m1, m2)
    assert [finger[1] for finger in order] == ["GP", "GP", "GN", "GN", "GN", "GN", "GP", "GP"]
    drawn = core.islands(order)
    assert len(drawn) == 1
    assert drawn[0]["strips"][1:-1] == ["CS", "DP", "CS", "DN", "CS", "DN", "CS", "DP", "CS"]


# ============================================================================
# Whole core
# ============================================================================
def test_core_builds_from_the_netlists(tmp_path):
    library, cell = core.build(ROOT / "ip" / "ream_gm.spice", ROOT / "ip" / "ream_quad.spice")
    labels = {label.text for label in cell.labels}
    assert labels == set(core.PORTS)
    assert not {"DP", "DN"} & set(core.TRUNK_ORDER)


def test_core_follows_a_wider_quad_and_pair(tmp_path):
    gm = (ROOT / "ip" / "ream_gm.spice").read_text()
    gm = gm.replace("XM1 DP GP CS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4",
                    "XM1 DP GP CS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=6")
    gm = gm.replace("XM2 DN GN CS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4",
                    "XM2 DN GN CS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=6")
    quad_text = (ROOT / "ip" / "ream_quad.spice").read_text().replace("w=30 l=0.15 nf=6", "w=40 l=0.15 nf=8")
    assert "nf=6" in gm and "nf=8" in quad_text
    (tmp_path / "gm.spice").write_text(gm)
    (tmp_path / "quad.spice").write_text(quad_text)
    devices = core.read_devices(tmp_path / "gm.spice", tmp_path / "quad.spice")
    assert devices["XMQ1"]["params"]["nf"] == 8 and devices["XM1"]["params"]["nf"] == 6
    narrow = core.build(ROOT / "ip" / "ream_gm.spice", ROOT / "ip" / "ream_quad.spice")[1]
    wide = core.build(tmp_path / "gm.spice", tmp_path / "quad.spice")[1]
    assert lvt_width(wide) - lvt_width(narrow) == pytest.approx(8 * (core.SWITCH_STRIP + 0.15))


def netlists(tmp_path, gm_extra=""):
    gm = (ROOT / "ip" / "ream_gm.spice").read_text().replace(".ends ream_gm", gm_extra + ".ends ream_gm")
    (tmp_path / "gm.spice").write_text(gm)
    (tmp_path / "quad.spice").write_text((ROOT / "ip" / "ream_quad.spice").read_text())
    return tmp_path / "gm.spice", tmp_path / "quad.spice"


def switch_pair(gm_path, quad_path):
    devices = core.read_devices(gm_path, quad_path)
    rows, _ = core.plan(devices, list(core.read_devices(quad_path)))
    return rows[-1].pair


def test_quad_sinks_stand_at_the_pair_ends(tmp_path):
    pair = switch_pair(ROOT / "ip" / "ream_gm.spice", ROOT / "ip" / "ream_quad.spice")
    assert not pair["dummies"]
    assert pair["strips"] == ["DP", "CS", "DP", "CS", "DN", "CS", "DN", "CS", "DP", "CS", "DN"]
    assert pair["gates"] == ["VBG", "GP", "GP", "GN", "GN", "GN", "GN", "GP", "GP", "VBG"]
    # pair mirrored on itself, sinks at the two ends
    assert pair["strips"][1:-1] == pair["strips"][-2:0:-1]
    fingers = list(zip(pair["strips"], pair["gates"]))
    assert centroid(fingers, "GP") == centroid(fingers, "GN") == 4.5


def rows_of(gm_path, quad_path):
    devices = core.read_devices(gm_path, quad_path)
    rows, _ = core.plan(devices, list(core.read_devices(quad_path)))
    return {row.name: row for row in rows}


def test_tail_islands_end_on_vss_so_no_dummy_sits_on_cs():
    rows = rows_of(ROOT / "ip" / "ream_gm.spice", ROOT / "ip" / "ream_quad.spice")
    tail = [item for name in ("tail", "tail upper") for kind, item in rows[name].items
            if kind == "island" and item["dummies"]]
    assert len(tail) == 2
    assert sum(len(core.real_gates(island)) for island in tail) == 34
    for island in tail:
        assert island["strips"][0] == island["strips"][-1] == "VSS"


def test_injection_drains_stay_in_their_row_beside_rp():
    rows = rows_of(ROOT / "ip" / "ream_gm.spice", ROOT / "ip" / "ream_quad.spice")
    kinds = [kind for kind, _ in rows["injection pair"].items]
    assert kinds == ["resistor", "island"]
    assert "D78" in core.LOCAL and "D78" not in core.TRUNKS


def test_injection_gate_trunks_have_matching_neighbours():
    order = core.TRUNK_ORDER
    left, right = order.index("JP"), order.index("JN")
    assert order[left - 1] is None and order[right + 1] is None
    assert (order[left + 1], order[right - 1]) == ("GP", "GN")


def test_partner_gate_buses_leave_an_empty_track():
    rows = rows_of(ROOT / "ip" / "ream_gm.spice", ROOT / "ip" / "ream_quad.spice")
    row = rows["injection pair"]
    row.layout()
    assert row.bottom_nets == ["JP", "JN", "VSS"]
    assert row.bottom_bus["JN"] - row.bottom_bus["JP"] == pytest.approx(2 * core.BUS_PITCH)
    assert row.bottom_bus["VSS"] - row.bottom_bus["JN"] == pytest.approx(core.BUS_PITCH)


def test_unplaced_device_stops_the_script(tmp_path):
    extra = "XM3S DP VBG CS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58\n"
    gm, quad_path = netlists(tmp_path, extra)
    with pytest.raises(SystemExit, match="not placed: XM3S"):
        core.build(gm, quad_path)
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "ream_core.py"), "--gm", str(gm),
                          "--quad", str(quad_path), "--out", str(tmp_path / "core.gds")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "not placed: XM3S" in run.stderr
    assert not (tmp_path / "core.gds").exists()


def test_line_that_is_no_kit_device_stops_the_script(tmp_path):
    gm, quad_path = netlists(tmp_path, "R9 DP CS 100\n")
    with pytest.raises(SystemExit, match="no kit device"):
        core.read_devices(gm, quad_path)
    gm, quad_path = netlists(tmp_path, "X9 DP CS myres\n")
    with pytest.raises(SystemExit, match="no kit device"):
        core.read_devices(gm, quad_path)


def test_device_placed_twice_stops_the_script():
    devices = {"XM1": device("DP", "GP", "CS", 2, w=5), "XM2": device("DN", "GN", "CS", 2, w=5)}
    core.check_placed(devices, ["XM2", "XM1"])
    with pytest.raises(SystemExit, match="placed twice: XM1"):
        core.check_placed(devices, ["XM1", "XM2", "XM1"])
    with pytest.raises(SystemExit, match="not placed: XM2"):
        core.check_placed(devices, ["XM1"])


def lvt_width(cell):
    """Width of the quad, the only LVT island."""
    (shape,) = cell.get_polygons(layer=core.LVTN[0], datatype=core.LVTN[1])
    (left, _), (right, _) = shape.bounding_box()
    return right - left


# ============================================================================
# Node capacitance
# ============================================================================
def test_node_table_sums_and_orders():
    caps = node_caps.read_caps(CASES / "node_caps.spice")
    listed, total = node_caps.node_table(caps, "dp", 1.0)
    assert listed == [("OP", pytest.approx(4.0)), ("ON", pytest.approx(3.0)), ("DN", pytest.approx(1.1))]
    assert total == pytest.approx(8.5)
    listed, total = node_caps.node_table(caps, "DN", 1.0)
    assert listed == [("ON", pytest.approx(6.0)), ("OP", pytest.approx(2.0)), ("DP", pytest.approx(1.1))]
    assert total == pytest.approx(9.3)


def test_node_table_floor_keeps_small_couplings_in_the_total():
    caps = node_caps.read_caps(CASES / "node_caps.spice")
    listed, total = node_caps.node_table(caps, "DP", 0.1)
    assert ("QP", pytest.approx(0.4)) in listed
    assert total == pytest.approx(8.5)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(node_caps.CapacitanceError, match="does not exist"):
        node_caps.read_caps(tmp_path / "none.spice")


def test_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("C0 dp OP 2.5xF\n")
    with pytest.raises(node_caps.CapacitanceError, match="unparsed"):
        node_caps.read_caps(path)
    path.write_text("C0 dp OP\n")
    with pytest.raises(node_caps.CapacitanceError, match="unparsed"):
        node_caps.read_caps(path)


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "none.spice"
    path.write_text("X0 dp QP OP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15\n")
    with pytest.raises(node_caps.CapacitanceError, match="no capacitor"):
        node_caps.read_caps(path)


def test_unknown_net_fails():
    caps = node_caps.read_caps(CASES / "node_caps.spice")
    with pytest.raises(node_caps.CapacitanceError, match="no capacitor"):
        node_caps.node_table(caps, "CS", 1.0)


def test_command_line_prints_the_table(capsys):
    assert node_caps.main([str(CASES / "node_caps.spice"), "--net", "DP"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["DP", "OP", "4.00", "fF"]
    assert lines[-1].split() == ["DP", "total", "8.50", "fF"]
    assert node_caps.main([str(CASES / "missing.spice"), "--net", "DP"]) == 1
