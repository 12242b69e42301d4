#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# extraction_compare.py  merged against per-finger extraction at tt
# -----------------------------------------------------------------------------
"""Run every bench of signoff/ream.toml at tt twice, once on the merged
extraction of the drawn core that the sign-off uses and once on Magic's
per-finger extraction, and write each figure of both runs with its change
and the CPU time of each call into doc/."""
import argparse
import os
import re
import shlex
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import signoff_sim  # noqa: E402
from signoff_sim import SimulationError  # noqa: E402

CONFIG    = "signoff/ream.toml"
BENCHES   = ["conversion", "twotone", "supply", "loops", "startup", "noise", "headroom", "model"]
BOUND_DB  = 0.2
BOUND_REL = 0.02


# ============================================================================
# Runs
# ============================================================================
def per_finger_config(out):
    """signoff/ream.toml without its extracted key, so signoff simulates
    Magic's own extraction of the same GDS."""
    text = (ROOT / CONFIG).read_text()
    kept = [line for line in text.splitlines() if not re.match(r"^\s*extracted\s*=", line)]
    if len(kept) != len(text.splitlines()) - 1:
        raise SimulationError(f"{CONFIG} does not hold exactly one extracted key")
    path = out / "per_finger.toml"
    path.write_text("\n".join(kept) + "\n")
    return path.relative_to(ROOT)


def timed_run(config, out, jobs, result):
    """One signoff sim call; its CPU time comes from wait4, which counts
    every simulator that signoff waited for."""
    words = signoff_sim.command(str(config), BENCHES, ["tt"], out, jobs)
    log = out.with_suffix(".log")
    with open(log, "w") as handle:
        handle.write(shlex.join(words) + "\n")
        handle.flush()
        process = subprocess.Popen(words, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    out.with_suffix(".cpu").write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    read_back(out, result)


def read_back(out, result):
    """Outcome and CPU seconds of a finished call from its log and CPU file."""
    try:
        cpu = out.with_suffix(".cpu")
        if not cpu.exists():
            raise SimulationError(f"{cpu} missing")
        result["cpu_s"] = float(cpu.read_text())
        result["outcome"] = signoff_sim.read_log(out.with_suffix(".log"), BENCHES)
    except (SimulationError, ValueError) as error:
        result["error"] = error


# ============================================================================
# Comparison
# ============================================================================
def is_decibel(name):
    return name.endswith(("_db", "_dbm"))


def change_of(name, first, second):
    """Change and whether it stands within the bound: 0.2 dB for a figure in
    dB, else 2 % of the larger magnitude."""
    change = second - first
    if is_decibel(name):
        return change, abs(change) <= BOUND_DB
    scale = max(abs(first), abs(second))
    return change, scale == 0 or abs(change) <= BOUND_REL * scale


def compare(per_finger, merged):
    """Rows of (run, figure, per-finger, merged, change, within) for every
    figure that both runs printed; a figure that one run lacks fails."""
    rows = []
    keys = sorted(set(per_finger.runs) | set(merged.runs), key=str)
    for key in keys:
        if key not in per_finger.runs or key not in merged.runs:
            raise SimulationError(f"run {key} printed by one extraction only")
        first, second = per_finger.runs[key], merged.runs[key]
        if set(first) != set(second):
            raise SimulationError(f"run {key}: figures differ, {sorted(set(first) ^ set(second))}")
        bench, corner, settings = key
        run = " ".join([bench, corner] + [f"{name}={value:g}" for name, value in settings])
        for name in first:
            a, b = first[name], second[name]
            if isinstance(a, tuple) != isinstance(b, tuple):
                raise SimulationError(f"run {key}: {name} is a sample range in one run only")
            pairs = [(name, a, b)] if not isinstance(a, tuple) else \
                [(f"{name} least", a[0], b[0]), (f"{name} greatest", a[1], b[1])]
            for shown, x, y in pairs:
                change, within = change_of(name, x, y)
                rows.append((run, shown, x, y, change, within))
    return rows


# ============================================================================
# Record
# ============================================================================
def write_doc(doc, results, rows, devices):
    per_finger, merged = results["per_finger"], results["merged"]
    moved = [row for row in rows if not row[5]]
    lines = ["=" * 52, "REAM merged extraction against per-finger extraction", "=" * 52, "",
             ".. Generated by tools/extraction_compare.py (make extraction-compare). Do not edit.", "",
             "The sign-off simulates the drawn core as Magic extracts it with parallel",
             "fingers merged into one device per schematic instance",
             f"(layout/merge_fingers.py, {devices}). The wiring capacitors, resistors",
             "and MIM capacitors are Magic's, unchanged. Every bench of",
             "signoff/ream.toml was run at tt on both netlists, with the rows' own",
             "mismatch samples, by the two calls below.", "",
             f"- Per-finger: ``{per_finger['outcome'].command}``",
             f"- Merged: ``{merged['outcome'].command}``", ""]
    lines += ["The CPU time of each call, summed over its simulator runs, is given below.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Extraction", "     - CPU (min)",
              "   * - Per-finger", f"     - {per_finger['cpu_s'] / 60:.1f}",
              "   * - Merged", f"     - {merged['cpu_s'] / 60:.1f}", ""]
    lines += [f"A figure stands within the bound when it moves by at most {BOUND_DB} dB (figures",
              f"in dB) or {BOUND_REL:.0%} of its magnitude. {len(rows) - len(moved)} of {len(rows)} figures do.",
              "A mismatch sample is one draw per device in the merged netlist and",
              "one draw per finger in Magic's, so the sample runs differ in their draws",
              "as well as in their netlists.", ""]
    if moved:
        lines += ["The figures beyond the bound are these.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Run", "     - Figure", "     - Per-finger", "     - Merged", "     - Change"]
        for run, name, a, b, change, _ in moved:
            lines += [f"   * - {run}", f"     - {name}", f"     - {a:.6g}", f"     - {b:.6g}",
                      f"     - {change:+.4g}"]
        lines.append("")
    lines += ["Every figure of both runs is listed below.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Run", "     - Figure", "     - Per-finger", "     - Merged", "     - Change", "     - Within"]
    for run, name, a, b, change, within in rows:
        lines += [f"   * - {run}", f"     - {name}", f"     - {a:.6g}", f"     - {b:.6g}",
                  f"     - {change:+.4g}", f"     - {'yes' if within else 'no'}"]
    lines.append("")
    doc.write_text("\n".join(lines))


def device_counts(path):
    first = path.read_text().splitlines()[0]
    match = re.search(r"(\d+) fingers as (\d+) devices", first)
    if not match:
        raise SimulationError(f"{path} has no merge header")
    return f"{match.group(1)} fingers as {match.group(2)} devices"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "extraction_compare")
    parser.add_argument("--doc", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=4, help="cores for each of the two calls")
    parser.add_argument("--reuse", action="store_true", help="write the record from the last calls' logs")
    args = parser.parse_args()

    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    configs = {"per_finger": per_finger_config(out), "merged": CONFIG}
    results = {name: {} for name in configs}
    if args.reuse:
        threads = [threading.Thread(target=read_back, args=(out / name, results[name])) for name in configs]
    else:
        threads = [threading.Thread(target=timed_run, args=(config, out / name, args.jobs, results[name]))
                   for name, config in configs.items()]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    for name, result in results.items():
        if "error" in result:
            print(f"extraction_compare: {name}: {result['error']}", file=sys.stderr)
            return 1

    rows = compare(results["per_finger"]["outcome"], results["merged"]["outcome"])
    write_doc(args.doc, results, rows, device_counts(ROOT / "build" / "merged" / "ream_core.spice"))
    moved = sum(not row[5] for row in rows)
    print(f"{args.doc}: {len(rows)} figures, {moved} beyond the bound; CPU per-finger "
          f"{results['per_finger']['cpu_s'] / 60:.1f} min, merged {results['merged']['cpu_s'] / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
