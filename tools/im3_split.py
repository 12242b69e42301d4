#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# im3_split.py  IIP3 of the core, the TIA and the chain
# -----------------------------------------------------------------------------
import argparse
import concurrent.futures
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import im3_split  # noqa: E402

# ngspice expands the variable, so no deck holds the kit\'s path
LIBRARY   = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set ngbehavior=hsa\n"
CORNER    = "tt"
TONE_DBM  = -27
TIMEOUT_S = 3600

MODES = {"normal": 1, "test": 0}

# part: deck, description
PARTS = {
    "core":  ("bench/im3_core.sp", "Core alone into DC sources at the TIA input level"),
    "quad":  ("bench/im3_quad.sp", "Quad alone on a linear transconductor, into DC sources"),
    "copy":  ("bench/im3_copy.sp", "TIA driven by a controlled copy of the core current"),
    "tia":   ("bench/im3_tia.sp",  "TIA alone, linear two-tone current through the core's output impedance"),
    "chain": ("bench/twotone.sp",  "Whole chain (twotone bench)"),
}


# linearity budget of the third build at tt, in dBm and dB
BUDGET_CORE        = 12.0
BUDGET_TIA         = 16.0
BUDGET_CHAIN       = 10.5
BUDGET_IMPROVEMENT = 6.5


class SplitError(RuntimeError):
    pass


# ============================================================================
# Decks
# ============================================================================
def localise(text, deck):
    """Absolute kit and include paths, so the deck runs from any folder."""
    text, count = re.subn(r"^\.lib\s+\S+\s+\w+\s*$", f".lib {LIBRARY} {CORNER}", text, flags=re.M)
    if count != 1:
        raise SplitError(f"{deck}: expected one .lib line, found {count}")

    def absolute(match):
        return f".include {(deck.parent / match.group(1)).resolve()}"

    text, count = re.subn(r"^\.include\s+(\S+)\s*$", absolute, text, flags=re.M)
    if count == 0:
        raise SplitError(f"{deck}: no .include line")
    return text


def set_param(text, name, value, deck):
    text, count = re.subn(rf"^\.param\s+{name}\s*=.*$", f".param {name} = {value}", text, flags=re.M)
    if count != 1:
        raise SplitError(f"{deck}: parameter {name} not found")
    return text


def add_swing_probe(text, deck):
    """Save the TIA inputs of the chain next to each wrdata of the IF."""
    text, count = re.subn(r"^save v\(ifp\) v\(ifn\)$", "save v(ifp) v(ifn) v(xdut.tp) v(xdut.tn)", text, flags=re.M)
    if count != 1:
        raise SplitError(f"{deck}: save line not found")

    def probe(match):
        return f"{match.group(0)}\nwrdata tia_in_{match.group(1)}.txt v(xdut.tp) v(xdut.tn)"

    text, count = re.subn(r"^wrdata twotone_(\d+)\.txt .*$", probe, text, flags=re.M)
    if count != 2:
        raise SplitError(f"{deck}: expected two wrdata lines, found {count}")
    return text


def deck_text(part, mode, levels):
    deck = ROOT / PARTS[part][0]
    if not deck.exists():
        raise SplitError(f"{PARTS[part][0]} does not exist, so the {part} part cannot run")
    text = localise(deck.read_text(), deck)
    text = set_param(text, "inj", MODES[mode], deck)
    for name, value in levels.items():
        if re.search(rf"^\.param\s+{name}\s*=", text, flags=re.M):
            text = set_param(text, name, f"{value:.5g}", deck)
    if part == "chain":
        text = add_swing_probe(text, deck)
    return text


def force_injection_bias(text, current_ua, deck):
    """Feed VBJ from a bench current source and park the bias block's own
    IB_INJ output on a voltage source near its usual level."""
    text, count = re.subn(r"^(xbias\s+vdd\s+0\s+igt\s+vbg\s+)vbj(\s)", r"\1ibj_parked\2", text, flags=re.M)
    if count != 1:
        raise SplitError(f"{deck}: bias block instance not found")
    return text + f"vibj   ibj_parked 0 0.7\niinj   vdd vbj {current_ua:.3f}u\n.end\n"


def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / name).write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SplitError(f"ngspice timed out after {TIMEOUT_S} s in {folder}") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SplitError(f"ngspice failed in {folder} (see run.log)")


# ============================================================================
# Operating point
# ============================================================================
LEVEL_DECK = """REAM TIA input level
.lib {library} {corner}
.include {mixer}
vdd    vdd    0  1.8
rinj   vdd    inj_en 1k
vrfp   rfp    0  0
vrfn   rfn    0  0
vlop   lop    0  0
vlon   lon    0  0
xdut   rfp rfn lop lon ifp ifn inj_en vdd 0 ream
cifp   ifp    0  1p
cifn   ifn    0  1p
rif    ifp    ifn 40k
.control
set num_threads=1
op
let level = (v(xdut.tp) + v(xdut.tn))/2
let cs = v(xdut.cs)
let idc = @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xgm.xm1s.msky130_fd_pr__nfet_01v8[id]
let gm1 = @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[gm]
echo "vtia = $&level" > level.txt
echo "vcs = $&cs" >> level.txt
echo "idc = $&idc" >> level.txt
echo "gm1 = $&gm1" >> level.txt
.endc
.end
"""


OPERATING_POINT = {"vtia": (0.3, 1.7), "vcs": (0.05, 0.8), "idc": (1e-4, 3e-3), "gm1": (5e-4, 2e-2)}


def read_operating_point(path):
    """The levels that the split decks take from the mixer, each in its range."""
    values = {}
    for line in path.read_text().splitlines() if path.exists() else []:
        name, _, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise SplitError(f"{path}: unparsed line '{line}'") from None
    for name, (low, high) in OPERATING_POINT.items():
        if name not in values:
            raise SplitError(f"{path}: no {name}")
        if not low < values[name] < high:
            raise SplitError(f"{path}: {name} = {values[name]:g} is outside {low:g} to {high:g}")
    return values


def operating_point(out):
    """TIA input level, CS, the DC current into each M1 drain node (M1 and
    its quad sink) and the gm of M1 at the mixer's operating point, LO at its
    midpoint."""
    folder = out / "level"
    run(folder, "level.sp", LEVEL_DECK.format(library=LIBRARY, corner=CORNER,
                                              mixer=ROOT / "ip" / "ream.spice"))
    return read_operating_point(folder / "level.txt")


# ============================================================================
# Runs and record
# ============================================================================
def run_part(out, part, mode, levels, injection_ua=None):
    text = deck_text(part, mode, levels)
    folder = out / f"{part}_{mode}"
    if injection_ua is not None:
        text = force_injection_bias(re.sub(r"^\.end\s*$", "", text, flags=re.M), injection_ua, PARTS[part][0])
        folder = out / f"{part}_{mode}_ib{injection_ua:g}u"
    run(folder, Path(PARTS[part][0]).name, text)
    figures = im3_split.measure(folder, swing=(part == "chain"))
    if part == "core":
        figures["gconv"] = im3_split.conversion(folder, TONE_DBM)
    return figures


def run_tia(out, mode, levels, core):
    """TIA alone, driven at the conversion transconductance that the core
    alone gave in the same mode."""
    result = outcome(core)
    if isinstance(result, Exception):
        raise SplitError(f"the core-alone run in {mode} mode failed, so the TIA has no drive level")
    if not 2e-4 < result["gconv"] < 5e-3:
        raise SplitError(f"conversion transconductance {result['gconv']:g} S is outside 0.2 to 5 mS")
    return run_part(out, "tia", mode, {**levels, "gconv": result["gconv"]})


def sweep(out, levels, currents, jobs):
    """Core alone in normal mode against IB_INJ, printed only."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {current: pool.submit(run_part, out, "core", "normal", levels, current) for current in currents}
        results = {current: outcome(futures[current]) for current in currents}
    for current, result in results.items():
        if isinstance(result, Exception):
            print(f"IB_INJ {current:g} uA: failed: {result}")
        else:
            print(f"IB_INJ {current:g} uA: iip3 {result['iip3_dbm']:.2f} dBm "
                  f"({result['iip3_low_dbm']:.2f} / {result['iip3_high_dbm']:.2f})")
    return 1 if any(isinstance(result, Exception) for result in results.values()) else 0


def outcome(future):
    try:
        return future.result()
    except Exception as error:  # kept in the record, and the exit status says so
        return error


def cell(result, key="iip3_dbm"):
    if isinstance(result, Exception):
        return f"failed: {result}"
    return f"{result[key]:.2f}"


def verdict(value, floor):
    return "met" if value >= floor else f"missed by {floor - value:.2f} dB"


def budget_rows(results):
    """Budget item, limit, figure and verdict. A part that failed to run
    is reported as failed, never as met."""
    rows = []

    def single(item, key, floor, unit="dBm"):
        result = results[key]
        if isinstance(result, Exception):
            rows.append((item, f"at least {floor:+g} {unit}", "failed to run", "failed"))
        else:
            rows.append((item, f"at least {floor:+g} {unit}", f"{result['iip3_dbm']:+.2f}",
                         verdict(result["iip3_dbm"], floor)))

    single("Core alone, normal mode", ("core", "normal"), BUDGET_CORE)
    single("TIA alone, normal mode", ("tia", "normal"), BUDGET_TIA)
    single("Whole chain, normal mode", ("chain", "normal"), BUDGET_CHAIN)
    normal, test = results[("chain", "normal")], results[("chain", "test")]
    item, limit = "Whole chain, normal above test mode", f"at least {BUDGET_IMPROVEMENT:g} dB"
    if isinstance(normal, Exception) or isinstance(test, Exception):
        rows.append((item, limit, "failed to run", "failed"))
    else:
        gain = normal["iip3_dbm"] - test["iip3_dbm"]
        rows.append((item, limit, f"{gain:.2f}", verdict(gain, BUDGET_IMPROVEMENT)))
    return rows


def conversion_text(results):
    words = []
    for mode in MODES:
        result = results[("core", mode)]
        words.append(f"{mode} mode " + ("failed" if isinstance(result, Exception)
                                          else f"{1e3 * result['gconv']:.3f} mS"))
    return ", ".join(words)


def write_doc(path, levels, results, command):
    lines = [
        "=================================",
        "REAM IM3 split",
        "=================================",
        "",
        ".. Generated by tools/im3_split.py (make im3-split). Do not edit.",
        "",
        "Two-tone IIP3 of each part of the chain at tt, in normal mode (INJ_EN",
        "high) and in test mode (INJ_EN low). Every deck follows the twotone",
        "bench: tones at f_LO + 10 and 15 MHz, -27 dBm each into the 100 ohm",
        "differential source, the phase pair, window 200 to 400 ns, ngspice in",
        "HSPICE compatibility mode. The figure is the lower of the two products.",
        f"The core works into DC sources at {levels['vtia']:.3f} V, the mean TIA input",
        "level of the mixer's operating point at tt with the LO at its midpoint.",
        "The quad-alone deck replaces M1/M2 and the quad sinks by their DC current",
        f"({1e3 * levels['idc']:.3f} mA per side) and M1/M2 by a linear transconductance",
        f"({1e3 * levels['gm1']:.2f} mS) from the same operating point, with CS held",
        f"at {levels['vcs']:.3f} V.",
        "The TIA-alone deck drives the TIA inputs with two linear tone currents",
        "of the conversion transconductance of the core-alone run in the same",
        f"mode ({conversion_text(results)}, IF current per side per volt of",
        "differential source EMF), so its IIP3 is referred to the RF input.",
        "",
        f"The record was made by ``{command}`` (make im3-split). Every deck",
        "includes the schematic netlists of ip/, so the core is simulated as",
        "a schematic with its estimated wire loads, not as the extracted layout.",
        "",
        "The table lists the intercepts in dBm.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Part",
        "     - Deck",
        "     - Normal",
        "     - Normal, 2f1-f2 / 2f2-f1",
        "     - Test",
        "     - Test, 2f1-f2 / 2f2-f1",
        "     - Improvement (dB)",
    ]
    for part, (deck, about) in PARTS.items():
        normal, test = results[(part, "normal")], results[(part, "test")]
        both = not isinstance(normal, Exception) and not isinstance(test, Exception)
        lines += [f"   * - {about}", f"     - {deck}"]
        for result in (normal, test):
            lines.append(f"     - {cell(result)}")
            lines.append("     - " + ("" if isinstance(result, Exception) else
                                      f"{result['iip3_low_dbm']:.2f} / {result['iip3_high_dbm']:.2f}"))
        lines.append(f"     - {normal['iip3_dbm'] - test['iip3_dbm']:.2f}" if both else "     -")

    swing = [results[("chain", mode)] for mode in MODES]
    lines += ["", "The TIA input swing of the whole chain is the amplitude of each tone",
              "at the TIA inputs, differential and per side.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Mode", "     - Tone 1, differential (mV)", "     - Tone 2, differential (mV)",
              "     - Tone 1, per side (mV)", "     - Tone 2, per side (mV)"]
    for mode, result in zip(MODES, swing):
        lines.append(f"   * - {mode}")
        for scale in (1000, 500):
            for tone in ("tone1", "tone2"):
                lines.append("     - " + (cell(result) if isinstance(result, Exception)
                                          else f"{scale * result[f'{tone}_diff_v']:.2f}"))

    lines += ["", "The linearity budget of the third build at tt is compared below.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Item", "     - Budget", "     - Figure", "     - Verdict"]
    for item, limit, figure, outcome_text in budget_rows(results):
        lines += [f"   * - {item}", f"     - {limit}", f"     - {figure}", f"     - {outcome_text}"]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/im3_split")
    parser.add_argument("--doc", default="doc/im3_split.rst")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--parts", nargs="*", default=list(PARTS), choices=list(PARTS))
    parser.add_argument("--ib-inj", type=float, nargs="*", metavar="UA",
                        help="sweep IB_INJ on the core alone in normal mode instead")
    args = parser.parse_args()
    if not 1 <= args.jobs <= 3:
        parser.error("--jobs must be 1 to 3")
    out = Path(args.out).resolve()

    levels = operating_point(out)
    print("operating point: " + ", ".join(f"{name} {value:.4g}" for name, value in levels.items()))
    if args.ib_inj:
        return sweep(out, levels, args.ib_inj, args.jobs)
    if "tia" in args.parts and "core" not in args.parts:
        parser.error("the tia part takes its drive level from the core part")
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        # Longest runs first. The TIA runs are queued last, so the core runs
        # that they wait for have already started when a worker takes them.
        order = sorted(args.parts, key=["chain", "copy", "core", "quad", "tia"].index)
        futures = {}
        for part in order:
            for mode in MODES:
                if part == "tia":
                    futures[(part, mode)] = pool.submit(run_tia, out, mode, levels, futures[("core", mode)])
                else:
                    futures[(part, mode)] = pool.submit(run_part, out, part, mode, levels)
        results = {(part, mode): outcome(futures[(part, mode)]) for part in args.parts for mode in MODES}

    failed = 0
    for (part, mode), result in results.items():
        if isinstance(result, Exception):
            failed += 1
            print(f"{part} {mode}: failed: {result}")
        else:
            print(f"{part} {mode}: iip3 {result['iip3_dbm']:.2f} dBm")
    if set(args.parts) == set(PARTS):
        write_doc(Path(args.doc), levels, results, shlex.join(["python3", *sys.argv]))
    else:
        print("partial run, so the record is not written")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
