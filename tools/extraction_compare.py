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
SAMPLED   = ["supply", "headroom"]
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
    """The call of every bench with the rows' own samples, then the call of
    the sampled benches without mismatch, whose rows differ between the two
    extractions by the netlists alone."""
    timed_call(signoff_sim.command(str(config), BENCHES, ["tt"], out, jobs), out)
    nominal = nominal_out(out)
    timed_call(signoff_sim.command(str(config), SAMPLED, ["tt"], nominal, jobs, samples=0), nominal)
    read_back(out, result)


def nominal_out(out):
    return out.parent / f"{out.name}_nominal"


def timed_call(words, out):
    """One signoff sim call; its CPU time comes from wait4, which counts
    every simulator that signoff waited for."""
    log = out.with_suffix(".log")
    with open(log, "w") as handle:
        handle.write(shlex.join(words) + "\n")
        handle.flush()
        process = subprocess.Popen(words, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    out.with_suffix(".cpu").write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")


def read_call(out, benches):
    """Outcome and CPU seconds of a finished call from its log and CPU file."""
    cpu = out.with_suffix(".cpu")
    if not cpu.exists():
        raise SimulationError(f"{cpu} missing")
    outcome = signoff_sim.read_log(out.with_suffix(".log"), benches)
    complete(outcome, out)
    return outcome, float(cpu.read_text())


def read_back(out, result):
    """Both calls of one extraction, the one with samples and the nominal one."""
    try:
        result["outcome"], result["cpu_s"] = read_call(out, BENCHES)
        result["nominal"], result["nominal_cpu_s"] = read_call(nominal_out(out), SAMPLED)
    except (SimulationError, ValueError) as error:
        result["error"] = error


def complete(outcome, out):
    """signoff prints at most 30 figures of a run group. The figures that it
    left out are read from the group's post.log in the call's run folder,
    whose every line must be 'name = number', whose first figures must be
    the ones printed, and whose remaining count must be the one announced."""
    for key, count in outcome.truncated.items():
        bench, corner, settings = key
        if settings or " " in corner:
            raise SimulationError(f"run {key}: shortened line of a sampled or swept run")
        post = out / "spec" / bench / corner / "post.log"
        if not post.exists():
            raise SimulationError(f"{post} missing")
        figures = {}
        for line in post.read_text().splitlines():
            if not line.strip():
                continue
            match = re.fullmatch(r"([a-z][a-z0-9_]*) = (\S+)", line.strip())
            if not match:
                raise SimulationError(f"{post}: unparsed line '{line.strip()}'")
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{post}: '{match.group(2)}' is not a number") from None
        printed = outcome.runs[key]
        names = list(figures)
        if names[:len(printed)] != list(printed):
            raise SimulationError(f"{post} does not start with the figures printed for {key}")
        for name, value in printed.items():
            if abs(figures[name] - value) > 1e-3 * max(abs(value), 1e-12):
                raise SimulationError(f"{post}: {name} = {figures[name]} against {value} printed")
        rest = names[len(printed):]
        if len(rest) != count:
            raise SimulationError(f"{post} holds {len(rest)} more figures, signoff announced {count}")
        printed.update({name: figures[name] for name in rest})


# ============================================================================
# Comparison
# ============================================================================
def is_decibel(name):
    return name.endswith(("_db", "_dbm"))


def change_of(decibel, first, second):
    """Change and whether it stands within the bound: 0.2 dB for a figure in
    dB, else 2 % of the larger magnitude."""
    change = second - first
    if decibel:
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
        run = " ".join([bench, corner] + [f"{name}={signoff_sim.number(value)}" for name, value in settings])
        for name in first:
            a, b = first[name], second[name]
            if isinstance(a, tuple) != isinstance(b, tuple):
                raise SimulationError(f"run {key}: {name} is a sample range in one run only")
            pairs = [(name, a, b)] if not isinstance(a, tuple) else \
                [(f"{name} least", a[0], b[0]), (f"{name} greatest", a[1], b[1])]
            for shown, x, y in pairs:
                change, within = change_of(is_decibel(name), x, y)
                rows.append((run, shown, x, y, change, within))
    return rows


ROW = re.compile(r"row (\S+), ([^:]+): (-?[0-9.]+(?:e[-+]?[0-9]+)?) (\S*) ?\(.*\) at (.+)")


def row_worst(outcome):
    """Worst value, unit and place of each row from the verdict lines."""
    worst = {}
    for line in outcome.rows:
        match = ROW.fullmatch(line)
        if not match:
            raise SimulationError(f"unparsed verdict '{line}'")
        name, status, value, unit, where = match.groups()
        worst[name] = (float(value), unit, where.split(";")[0], status)
    return worst


def compare_rows(per_finger, merged):
    """Rows of (row, unit, per-finger worst and place, merged worst and
    place, change, within) for every row of both runs."""
    first, second = row_worst(per_finger), row_worst(merged)
    if set(first) != set(second):
        raise SimulationError(f"rows differ, {sorted(set(first) ^ set(second))}")
    rows = []
    for name in first:
        a, unit, where_a, _ = first[name]
        b, _, where_b, _ = second[name]
        change, within = change_of(unit in ("dB", "dBm"), a, b)
        rows.append((name, unit, a, where_a, b, where_b, change, within))
    return rows


# ============================================================================
# Record
# ============================================================================
def write_doc(doc, results, rows, verdicts, nominal, devices):
    per_finger, merged = results["per_finger"], results["merged"]
    moved = [row for row in rows if not row[5]]
    rows_moved = [row for row in verdicts if not row[7]]
    lines = ["=" * 52, "REAM merged extraction against per-finger extraction", "=" * 52, "",
             ".. Generated by tools/extraction_compare.py (make extraction-compare). Do not edit.", "",
             "The sign-off simulates the drawn core as Magic extracts it with parallel",
             "fingers merged into one device per schematic instance",
             f"(layout/merge_fingers.py, {devices}). The wiring capacitors, resistors",
             "and MIM capacitors are Magic's, unchanged. Every bench of",
             "signoff/ream.toml was run at tt on both netlists, with the rows' own",
             "mismatch samples, by the two calls below.", "",
             f"- Per-finger: ``{per_finger['outcome'].command}``",
             f"- Merged: ``{merged['outcome'].command}``", "",
             "The benches of the sampled rows ran once more on each netlist without",
             "mismatch, by the two calls below.", "",
             f"- Per-finger: ``{per_finger['nominal'].command}``",
             f"- Merged: ``{merged['nominal'].command}``", ""]
    lines += ["The CPU time of each call, summed over its simulator runs, is given below.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Extraction", "     - CPU, every bench (min)", "     - CPU, without mismatch (min)",
              "   * - Per-finger", f"     - {per_finger['cpu_s'] / 60:.1f}",
              f"     - {per_finger['nominal_cpu_s'] / 60:.1f}",
              "   * - Merged", f"     - {merged['cpu_s'] / 60:.1f}",
              f"     - {merged['nominal_cpu_s'] / 60:.1f}", ""]
    lines += [f"A figure stands within the bound when it moves by at most {BOUND_DB} dB (figures",
              f"in dB) or {BOUND_REL:.0%} of its magnitude. The worst values of the rows, as",
              f"each call's verdict lines print them, come first: {len(verdicts) - len(rows_moved)} of "
              f"{len(verdicts)} rows stand within the bound.", "",
              ]
    lines += table_of_rows(verdicts)
    nominal_moved = [row for row in nominal if not row[5]]
    lines += ["A mismatch sample is one draw per device in the merged netlist and",
              "one draw per finger in Magic's, so the sampled rows differ in their draws",
              "as well as in their netlists. Without mismatch, where signoff prints no",
              "verdicts, the figures of the supply and headroom benches read as below:",
              f"{len(nominal) - len(nominal_moved)} of {len(nominal)} stand within the bound.", ""]
    lines += table_of_figures(nominal)
    shortened = sorted({" ".join([key[0], key[1]]) for result in (per_finger, merged)
                        for key in result["outcome"].truncated})
    if shortened:
        lines += ["signoff prints at most 30 figures of a run group. The figures that it left",
                  f"out for {', '.join(shortened)} are read from that run's post.log.", ""]
    lines += [f"Of the {len(rows)} figures of the runs with samples, {len(rows) - len(moved)} stand "
              "within the bound.", ""]
    if moved:
        lines += ["The figures beyond the bound are these.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Run", "     - Figure", "     - Per-finger", "     - Merged", "     - Change"]
        for run, name, a, b, change, _ in moved:
            lines += [f"   * - {run}", f"     - {name}", f"     - {a:.6g}", f"     - {b:.6g}",
                      f"     - {change:+.4g}"]
        lines.append("")
    lines += ["Every figure of both runs with samples is listed below.", ""]
    lines += table_of_figures(rows)
    doc.write_text("\n".join(lines))


def table_of_rows(verdicts):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Per-finger", "     - Where", "     - Merged", "     - Where",
             "     - Change", "     - Within"]
    for name, unit, a, where_a, b, where_b, change, within in verdicts:
        lines += [f"   * - {name}", f"     - {a:.6g} {unit}".rstrip(), f"     - {where_a}",
                  f"     - {b:.6g} {unit}".rstrip(), f"     - {where_b}", f"     - {change:+.4g}",
                  f"     - {'yes' if within else 'no'}"]
    return lines + [""]


def table_of_figures(rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Run", "     - Figure", "     - Per-finger", "     - Merged", "     - Change", "     - Within"]
    for run, name, a, b, change, within in rows:
        lines += [f"   * - {run}", f"     - {name}", f"     - {a:.6g}", f"     - {b:.6g}",
                  f"     - {change:+.4g}", f"     - {'yes' if within else 'no'}"]
    return lines + [""]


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
    verdicts = compare_rows(results["per_finger"]["outcome"], results["merged"]["outcome"])
    nominal = compare(results["per_finger"]["nominal"], results["merged"]["nominal"])
    write_doc(args.doc, results, rows, verdicts, nominal, device_counts(ROOT / "build" / "merged" / "ream_core.spice"))
    moved = sum(not row[5] for row in rows)
    rows_moved = sum(not row[7] for row in verdicts)
    nominal_moved = sum(not row[5] for row in nominal)
    print(f"{args.doc}: {len(verdicts)} rows, {rows_moved} beyond the bound; without mismatch "
          f"{len(nominal)} figures, {nominal_moved} beyond the bound; "
          f"{len(rows)} figures, {moved} beyond the bound; CPU per-finger "
          f"{results['per_finger']['cpu_s'] / 60:.1f} min, merged {results['merged']['cpu_s'] / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
