#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# injection_sweep.py  two-tone IIP3 against IB_INJ, both modes
# -----------------------------------------------------------------------------
"""Run the twotone bench with IB_INJ forced by a bench current source, in
normal and test mode, at tt, and write the result table into doc/."""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import twotone  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CURRENTS_UA = [10, 12.5, 15, 17.5, 20, 25, 30, 40]

# ============================================================================
# Deck
# ============================================================================
# The blocks are placed one by one, as in ip/ream.spice, so that a bench
# source can add to the bias block's IB_INJ output at VBJ. The bias output
# stays connected, so VBJ keeps its own impedance; the source adds or takes
# the difference to the requested current, and the operating point prints
# the current that the M7D diode really carries.
BLOCKS = """xcouple rfp rfn lop lon inj_en gp gn jp jn qp qn vbg vbj cs iqr vdd 0 ream_couple
xcore   tp tn gp gn jp jn qp qn vbg vbj cs igt 0 ream_core
xtia    tp tn ifp ifn ifp ifn cm cm ion iop icm ibl ivc vdd 0 bg bg tr tr ream_tia
xbias   vdd 0 igt vbg vbj iqr ion iop icm ibl ivc ream_bias
iinj    vdd vbj {ibadd}
"""

DIODE = "@m.xcore.xgm.xm7d.msky130_fd_pr__nfet_01v8[id]"
SPICEINIT = "set ngbehavior=hsa\n"

MIXER = BLOCKS.replace("iinj    vdd vbj {ibadd}\n", "")

# operating point of the mixer as built, for the bias block's own IB_INJ
NOMINAL_DECK = f"""REAM injection bias at tt
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ROOT / "ip" / "ream.spice"}
vdd    vdd    0  1.8
rinj   vdd    inj_en 1k
vrfp   rfp    0  0
vrfn   rfn    0  0
vlop   lop    0  0
vlon   lon    0  0
{MIXER}
.control
set num_threads=1
op
let ibinj = {DIODE}
echo "ib_inj_a = $&ibinj" > ib_inj.txt
.endc
.temp 27
.end
"""
OPERATING_POINT = f"""op
let ibinj = {DIODE}
echo "ib_inj_a = $&ibinj" > ib_inj.txt
"""


def nominal_current(out):
    """IB_INJ in uA that the bias block gives at tt."""
    folder = out / "nominal"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.sp").write_text(NOMINAL_DECK)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    return diode_current(folder)


def deck(current_ua, injection, nominal_ua):
    text = (ROOT / "bench" / "twotone.sp").read_text()
    text = text.replace("../ip/ream.spice", str(ROOT / "ip" / "ream.spice"))
    text = re.sub(r"^\.lib \S+ tt", f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt", text, flags=re.M)
    text, count = re.subn(r"^xdut .* ream$", BLOCKS.rstrip(), text, flags=re.M)
    if count != 1:
        raise RuntimeError("twotone.sp: mixer instance not found")
    added = current_ua - nominal_ua
    text, count = re.subn(r"^\.param inj\s*=.*$", f".param inj = {injection}\n.param ibadd = {added:.4f}u",
                          text, flags=re.M)
    if count != 1:
        raise RuntimeError("twotone.sp: parameter inj not found")
    text, count = re.subn(r"^run$", OPERATING_POINT.rstrip() + "\nrun",
                          text, count=1, flags=re.M)
    if count != 1:
        raise RuntimeError("twotone.sp: first run not found")
    return text + "\n.temp 27\n"


def diode_current(folder):
    """IB_INJ in uA from the operating point of the run."""
    fields = (folder / "ib_inj.txt").read_text().split("=")
    if len(fields) != 2 or fields[0].strip() != "ib_inj_a":
        raise RuntimeError(f"{folder}: ib_inj.txt unreadable")
    return 1e6 * float(fields[1])


def run_point(out, current_ua, injection, nominal_ua):
    folder = out / f"ib{current_ua:g}u_inj{injection}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "twotone.sp").write_text(deck(current_ua, injection, nominal_ua))
    # HSPICE compatibility mode, as in the sign-off runs
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "twotone.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=3600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    figures = twotone.measure(folder)
    figures["ib_inj_ua"] = diode_current(folder)
    return figures


def point_text(result):
    """Cells of one mode: the two products, or the failure."""
    if isinstance(result, Exception):
        return [f"failed: {result}", ""]
    return [f"{result['iip3_low_dbm']:.2f}", f"{result['iip3_high_dbm']:.2f}"]


def write_doc(path, rows):
    lines = [
        "========================================",
        "REAM injection sweep",
        "========================================",
        "",
        ".. Generated by tools/injection_sweep.py (make injection-sweep). Do not edit.",
        "",
        "Transistor two-tone IIP3 at tt against the injection bias current",
        "IB_INJ. A bench current source at VBJ adds the difference to the",
        "requested current to the bias block's own output. The IB_INJ column",
        "is the current that the M7D diode carries at the operating point of",
        "that run. Each row comes from the twotone",
        "bench (tones at f_LO + 10 and 15 MHz, -27 dBm each, phase pair) in",
        "normal mode and in test mode, run by ngspice in HSPICE compatibility",
        "mode as in the sign-off. A failed point is kept with its error.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - IB_INJ (uA)",
        "     - Normal, 2f1-f2 (dBm)",
        "     - Normal, 2f2-f1 (dBm)",
        "     - Test, 2f1-f2 (dBm)",
        "     - Test, 2f2-f1 (dBm)",
        "     - Improvement (dB)",
    ]
    for current, normal, test in rows:
        measured = next((r["ib_inj_ua"] for r in (normal, test) if not isinstance(r, Exception)), None)
        cells = [f"{measured:.1f}" if measured is not None else f"{current:g} (requested)"]
        cells += point_text(normal) + point_text(test)
        both = not isinstance(normal, Exception) and not isinstance(test, Exception)
        cells.append(f"{normal['iip3_dbm'] - test['iip3_dbm']:.2f}" if both else "")
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    good = [row for row in rows if not isinstance(row[1], Exception)]
    if good:
        best = max(good, key=lambda row: row[1]["iip3_dbm"])
        lines += ["", f"In normal mode the lower of the two products peaks at IB_INJ = "
                  f"{best[1]['ib_inj_ua']:.1f} uA ({best[1]['iip3_dbm']:.2f} dBm) among the points run.", ""]
    path.write_text("\n".join(lines))


def outcome(future):
    try:
        return future.result()
    except Exception as error:  # kept in the record, and the exit status says so
        return error


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/injection_sweep")
    parser.add_argument("--doc", default="doc/injection_sweep.rst")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--currents", type=float, nargs="*", default=CURRENTS_UA)
    args = parser.parse_args()
    out = Path(args.out).resolve()
    nominal_ua = nominal_current(out)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {(current, mode): pool.submit(run_point, out, current, mode, nominal_ua)
                   for current in args.currents for mode in (1, 0)}
        rows = [(current, outcome(futures[(current, 1)]), outcome(futures[(current, 0)]))
                for current in args.currents]
    failed = 0
    for current, normal, test in rows:
        for name, result in (("normal", normal), ("test", test)):
            if isinstance(result, Exception):
                failed += 1
                print(f"IB_INJ {current:g} uA {name}: failed: {result}")
            else:
                print(f"IB_INJ {result['ib_inj_ua']:.1f} uA {name}: iip3 {result['iip3_dbm']:.2f} dBm")
    write_doc(Path(args.doc), rows)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
