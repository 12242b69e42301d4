#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# iip2_record.py  two-tone IIP2 record in both modes
# -----------------------------------------------------------------------------
"""Run bench/iip2.sp through signoff sim (records/records.toml) at tt over
the six mismatch samples and on the zero-mismatch schematic in both modes,
step the tone level on the worst sample that stands clear of the floor, and
write the record into doc/."""
import argparse
import hashlib
import re
import resource
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import signoff_sim  # noqa: E402
from meas import iip2  # noqa: E402
from meas.rawio import MeasurementError  # noqa: E402
from records import run_folders  # noqa: E402
from signoff_sim import SimulationError  # noqa: E402

CONFIG   = "records/records.toml"
BENCH    = "iip2"
OUT      = Path("build/iip2")
SAMPLES  = 6
MODES    = {1: "normal", 0: "test"}
LEVEL    = -27
STEPS    = [-21]
MAX_JOBS = 4
CALLS    = ["samples", "floor", "steps"]

# figures of a run with the probe, and of a level step without it
FULL = ["iip2_dbm", "iip2_ifp_dbm", "iip2_ifn_dbm", "iip2_pair_dbm", "tone_dbv", "im2_dbv",
        "im2_ifp_dbv", "im2_ifn_dbv", "cm_beat_uv", "cm_ohm", "cm_to_diff_ohm", "beat_current_ua",
        "tia_share_db"]
STEP = ["iip2_dbm", "tone_dbv", "im2_dbv"]


# ============================================================================
# Runs
# ============================================================================
def post_figures(folder):
    """Figures that meas/iip2.py printed into post.log; every line must be one."""
    path = Path(folder) / "post.log"
    if not path.exists():
        raise MeasurementError(f"{path} missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasurementError(f"{path}:{number}: unparsed line '{line.strip()}'")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: '{match.group(2)}' is not a number") from None
    return values


def sample_of(folder):
    match = re.search(r"_sample_([0-9]+)$", Path(folder).name)
    return int(match.group(1)) if match else None


def read_call(out, needed):
    """Every run folder of one call, keyed by (inj, level, sample), with the
    mode, level and probe current taken from the scheme that the deck wrote."""
    runs = {}
    for folder in run_folders(Path(out), BENCH):
        settings = iip2.scheme(folder)
        values = post_figures(folder)
        missing = [name for name in needed if name not in values]
        if missing:
            raise MeasurementError(f"{folder}: no {', '.join(missing)}")
        key = (settings["inj"], settings["ptone"], sample_of(folder))
        if key in runs:
            raise MeasurementError(f"{folder}: a second run of {key}")
        runs[key] = values
    return runs


def netlist_digest(out):
    """Digest of the cells that every run of one call simulated; the runs
    of a call must share it."""
    digests = {hashlib.sha256((folder / "cells.spice").read_bytes()).hexdigest()[:12]
               for folder in run_folders(Path(out), BENCH)}
    if len(digests) != 1:
        raise MeasurementError(f"{out}: the runs simulated {len(digests)} different netlists")
    return digests.pop()


def expect(runs, keys, where):
    """The runs asked for, and no other."""
    if sorted(runs, key=str) != sorted(keys, key=str):
        raise MeasurementError(f"{where}: runs {sorted(runs, key=str)}, expected {sorted(keys, key=str)}")


def call(out, jobs, at, samples, schematic=False, reuse=False):
    """One signoff sim call, with the CPU of every process it waited for,
    kept beside its log; reuse reads both back from an earlier call."""
    log, cpu_file = ROOT / out.with_suffix(".log"), ROOT / out.with_suffix(".cpu")
    if reuse:
        if not cpu_file.exists():
            raise MeasurementError(f"{cpu_file} missing")
        outcome = signoff_sim.read_log(log, [BENCH])
        expected = shlex.join(signoff_sim.command(CONFIG, [BENCH], ["tt"], out, jobs, at, samples, schematic))
        if outcome.command != expected:
            raise MeasurementError(f"{log} holds '{outcome.command}', not '{expected}'")
        return {"command": outcome.command, "netlists": outcome.netlists, "cpu_s": float(cpu_file.read_text())}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    outcome = signoff_sim.run(CONFIG, [BENCH], ["tt"], out, jobs, at=at, samples=samples, schematic=schematic)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    cpu_file.write_text(f"{cpu:.1f}\n")
    return {"command": outcome.command, "netlists": outcome.netlists, "cpu_s": cpu}


def tree(path):
    """Git tree of a folder, marked when the working copy differs from it."""
    done = subprocess.run(["git", "rev-parse", f"HEAD:{path}"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", path], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or dirty.returncode != 0:
        raise MeasurementError(f"git cannot name the {path} tree: {done.stderr.strip() or dirty.stderr.strip()}")
    return done.stdout.strip()[:12] + (" with local edits" if dirty.stdout.strip() else "")


# ============================================================================
# Judgement
# ============================================================================
def floor_margins(samples, floor):
    """Differential IM2 of each sample over its mode's floor, in dB."""
    return {(inj, sample): values["im2_dbv"] - floor[inj]["im2_dbv"]
            for (inj, sample), values in samples.items()}


def worst_per_mode(samples, margins, clear_only):
    """Sample with the lowest differential IIP2 in each mode, among those
    clear of the floor when asked; None where no sample qualifies."""
    chosen = {}
    for inj in MODES:
        values = {sample: values["iip2_dbm"] for (mode, sample), values in samples.items()
                  if mode == inj and (not clear_only or margins[(mode, sample)] >= iip2.FLOOR_DB)}
        chosen[inj] = iip2.worst(values) if values else None
    return chosen


def step_plan(worst):
    """Signoff calls for the level steps: one per distinct worst sample, with
    the modes that need it. --samples takes 2 or more and runs samples 1 to N."""
    plan = {}
    for inj, sample in worst.items():
        if sample is not None:
            plan.setdefault(sample, []).append(inj)
    return [(max(sample, 2), modes) for sample, modes in sorted(plan.items())]


def slopes(samples, steps):
    """Slope of the differential IM2 and of tone 1 for every sample stepped,
    from the main run at LEVEL and the steps."""
    table = {}
    for (inj, level, sample), values in steps.items():
        table.setdefault((inj, sample), {})[level] = values
    result = {}
    for (inj, sample), levels in sorted(table.items()):
        if sorted(levels) != sorted(STEPS):
            raise MeasurementError(f"mode {inj} sample {sample}: levels {sorted(levels)}, expected {STEPS}")
        if (inj, sample) not in samples:
            raise MeasurementError(f"mode {inj} sample {sample} was stepped but has no run at {LEVEL} dBm")
        points = {LEVEL: samples[(inj, sample)], **levels}
        order = sorted(points)
        result[(inj, sample)] = {
            "im2": {level: points[level]["im2_dbv"] for level in order},
            "slope": iip2.slope(order, [points[level]["im2_dbv"] for level in order]),
            "tone_slope": iip2.slope(order, [points[level]["tone_dbv"] for level in order])}
    return result


# ============================================================================
# Record
# ============================================================================
def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def section(number, title):
    heading = f"{number}. {title}"
    return [heading, "=" * len(heading), ""]


def name_list(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def write_record(doc, record, command, reuse=()):
    samples, floor, margins = record["samples"], record["floor"], record["margins"]
    worst_all, worst_clear, fits = record["worst_all"], record["worst_clear"], record["slopes"]
    calls = record["calls"]
    title = "REAM two-tone IIP2"
    lines = ["=" * 40, title, "=" * 40, "",
             ".. Generated by tools/iip2_record.py (make iip2). Do not edit.", "",
             f"The record was made by ``{command}``. It ran bench/iip2.sp through the",
             "signoff sim calls of section 7 at tt, on the extracted ream_core with the",
             "schematics of the other cells, and on the schematics alone for the floor.",
             f"The ip/ tree was {record['trees']['ip']} and the layout/ tree {record['trees']['layout']} when the text",
             "was written. The mismatch samples simulated cells whose netlist file",
             f"(cells.spice of each run folder) has the SHA-256 prefix {record['trees']['cells']}, and a level",
             "step on other cells is left out of section 5."]
    if reuse:
        names = {"samples": "mismatch-sample", "floor": "floor", "steps": "level-step"}
        lines += [f"The {name_list([names[name] for name in reuse])} calls of section 7 were not run again but read back",
                  "from an earlier call of the same command, whose log and CPU time are",
                  "kept beside its run folder."]
    lines.append("")

    lines += section(1, "Method")
    lines += ["Two tones at f_LO + 10 and + 15 MHz, -27 dBm each in available power of",
              "the 100 ohm source, drive the mixer in four runs with tone 1 and tone 2",
              "each at 0 and 180 degrees. After conversion the beat f2 - f1 and the",
              "product 2 f1 - f2 share the 5 MHz bin. The beat turns over with either",
              "tone, 2 f1 - f2 with tone 2 alone, and the drift of tone 1 that leaks",
              "into the bin with tone 1 alone, so the four runs split them apart. Each",
              "bin is read by Fourier over 200 to 400 ns. IIP2 = P_in + P_tone1 - P_IM2,",
              "with tone 1 (10 MHz) and the beat read at the same output, the",
              "differential one or one side, as the IIP3 bench refers its 5 MHz product",
              "to tone 1. Two more runs repeat the first two with a 5 uA common-mode",
              "current at 5 MHz into each TIA input (TP and TN), turned over with",
              "tone 1. Half the difference of their changes is the probe's response,",
              "free of the chain's drift and of the probe's mixing with tone 1. Every",
              "run lasts 400 ns with a 5 ps step limit and a reltol of 1e-5.", ""]
    pair = [samples[key]["iip2_pair_dbm"] - samples[key]["iip2_dbm"] for key in samples]
    lines += [f"Read from the tone 1 pair alone, the samples' differential IIP2 would lie",
              f"{min(pair):+.2f} to {max(pair):+.2f} dB from the four-phase reading, because tone 1's",
              "drift turns over with tone 1 as the beat does.", ""]

    lines += section(2, "IIP2 per sample")
    lines += ["The table gives the IIP2 of each mismatch sample at the differential",
              "output and at each side, in dBm, with the differential IM2 in dBV and its",
              "height over the floor of the same mode (section 3).", ""]
    rows = []
    for inj, mode in MODES.items():
        for sample in range(1, SAMPLES + 1):
            values = samples[(inj, sample)]
            rows.append([mode, sample, f"{values['iip2_dbm']:.2f}", f"{values['iip2_ifp_dbm']:.2f}",
                         f"{values['iip2_ifn_dbm']:.2f}", f"{values['im2_dbv']:.2f}",
                         f"{margins[(inj, sample)]:.1f}"])
    lines += table(["Mode", "Sample", "Differential", "IFP", "IFN", "IM2 (dBV)", "Over floor (dB)"], rows)

    lines += section(3, "Floor")
    lines += ["The zero-mismatch schematic has no mismatch to turn the common-mode beat",
              "into a differential one, so its differential IM2 is the floor of the",
              f"bench. Each sample must stand at least {iip2.FLOOR_DB} dB above the floor of its mode.",
              "The floor runs read as below.", ""]
    rows = [[mode, f"{floor[inj]['iip2_dbm']:.2f}", f"{floor[inj]['im2_dbv']:.2f}",
             f"{floor[inj]['iip2_ifp_dbm']:.2f}", f"{floor[inj]['iip2_ifn_dbm']:.2f}",
             f"{floor[inj]['cm_to_diff_ohm']:.3g}"] for inj, mode in MODES.items()]
    lines += table(["Mode", "Differential IIP2 (dBm)", "IM2 (dBV)", "IFP IIP2 (dBm)", "IFN IIP2 (dBm)",
                    "Probe to differential (ohm)"], rows)
    below = [f"sample {sample} in {MODES[inj]} mode ({margin:.1f} dB)"
             for (inj, sample), margin in sorted(margins.items(), key=lambda item: (-item[0][0], item[0][1]))
             if margin < iip2.FLOOR_DB]
    if below:
        lines += [f"Less than {iip2.FLOOR_DB} dB above the floor: {name_list(below)}. The floor",
                  "may move their IIP2 by several dB, so the level step of section 5 is run",
                  "on the worst sample clear of it.", ""]
    else:
        lines += [f"Every sample stands at least {iip2.FLOOR_DB} dB above the floor of its mode.", ""]

    lines += section(4, "Common-mode beat at the TIA inputs")
    lines += ["The even-order current of the RF pair, and in normal mode the one that the",
              "injection pair draws from CS, leaves CS through the M1/M2 drains as a",
              "common-mode current. It passes the quad into the TIA inputs, where",
              "mismatch turns part of it into differential output. The table gives the",
              "beat in the common mode of TP and TN, the current that the probe's",
              "common-mode impedance puts behind it, the probe's conversion into",
              "differential output, and the beat that the common-mode beat would give",
              "through that conversion, in dB against the differential IM2 measured.", ""]
    rows = []
    for inj, mode in MODES.items():
        for sample in range(1, SAMPLES + 1):
            values = samples[(inj, sample)]
            rows.append([mode, sample, f"{values['cm_beat_uv']:.0f}", f"{values['beat_current_ua']:.2f}",
                         f"{values['cm_ohm']:.0f}", f"{values['cm_to_diff_ohm']:.2f}",
                         f"{values['tia_share_db']:+.1f}"])
    lines += table(["Mode", "Sample", "Beat (uV)", "Beat current (uA)", "Common-mode impedance (ohm)",
                    "Probe to differential (ohm)", "Through the TIA (dB)"], rows)
    lines += mechanism_lines(samples)

    lines += section(5, "Slope")
    covered = []
    for inj, mode in MODES.items():
        stepped = sorted(sample for mode_of, sample in fits if mode_of == inj)
        if stepped:
            covered.append(f"samples {stepped[0]} to {stepped[-1]} in {mode} mode")
    lines += [f"The tone level was stepped to {name_list([str(level) for level in STEPS])} dBm without the probe runs.",
              "signoff sim runs samples 1 to N, N being at least 2, so each call of",
              "section 7 took N as the worst sample clear of the floor in its mode.",
              f"The steps cover {name_list(covered) if covered else 'no sample'}. The slopes are",
              f"least-squares fits from {LEVEL} to {max(STEPS)} dBm, and the differential IM2 must rise",
              f"{iip2.SLOPE:.0f} +- {iip2.SLOPE_TOL} dB per dB of tone level.", ""]
    if fits:
        rows = []
        order = sorted(fits, key=lambda key: (list(MODES).index(key[0]), key[1]))
        for inj, sample in order:
            fit = fits[(inj, sample)]
            chosen = " (worst clear)" if worst_clear[inj] == sample else ""
            rows.append([MODES[inj], f"{sample}{chosen}"] + [f"{value:.2f}" for value in fit["im2"].values()]
                        + [f"{fit['slope']:.2f}", f"{fit['tone_slope']:.2f}", slope_verdict(fit["slope"])])
        levels = next(iter(fits.values()))["im2"]
        lines += ["The differential IM2 at each level and the slopes are listed below.", ""]
        lines += table(["Mode", "Sample"] + [f"IM2 at {level:g} dBm (dBV)" for level in levels]
                       + ["IM2 slope", "Tone slope", "Verdict"], rows)
    for inj, mode in MODES.items():
        if worst_clear[inj] is None:
            lines += [f"No sample in {mode} mode stands clear of the floor, so none was stepped.", ""]
        elif inj in record.get("unused", []):
            lines += [f"The level step of {mode} mode simulated another extraction of the drawn core than",
                      "the mismatch samples, because the core was extracted again while the record",
                      f"ran. It is left out, so the slope of {mode} mode was not measured.", ""]
        else:
            fit = fits[(inj, worst_clear[inj])]
            lines += [f"The worst clear sample in {mode} mode, sample {worst_clear[inj]}, has a slope of "
                      f"{fit['slope']:.2f} ({slope_verdict(fit['slope'])}).", ""]

    lines += section(6, "Worst samples and the cost of the injection")
    lines += ["The worst sample of each mode has the lowest differential IIP2. The",
              "injection's cost is the normal-mode IIP2 less the test-mode IIP2 of the",
              "same sample, so a negative figure is IIP2 lost to the injection.", ""]
    rows = []
    for inj, mode in MODES.items():
        sample = worst_all[inj]
        values = samples[(inj, sample)]
        clear = "yes" if margins[(inj, sample)] >= iip2.FLOOR_DB else "no"
        rows.append([mode, sample, f"{values['iip2_dbm']:.2f}", f"{values['iip2_ifp_dbm']:.2f}",
                     f"{values['iip2_ifn_dbm']:.2f}", clear])
    lines += table(["Mode", "Worst sample", "Differential (dBm)", "IFP (dBm)", "IFN (dBm)", "Clear of floor"], rows)
    costs = {sample: {name: samples[(1, sample)][name] - samples[(0, sample)][name]
                      for name in ("iip2_dbm", "iip2_ifp_dbm", "iip2_ifn_dbm", "cm_beat_uv")}
             for sample in range(1, SAMPLES + 1)}
    lines += ["The cost of the injection in each sample is given below, with the",
              "normal-mode common-mode beat over the test-mode one.", ""]
    rows = [[sample, f"{cost['iip2_dbm']:+.2f}", f"{cost['iip2_ifp_dbm']:+.2f}", f"{cost['iip2_ifn_dbm']:+.2f}",
             f"{samples[(1, sample)]['cm_beat_uv'] / samples[(0, sample)]['cm_beat_uv']:.2f}"]
            for sample, cost in costs.items()]
    lines += table(["Sample", "Differential (dB)", "IFP (dB)", "IFN (dB)", "Beat ratio"], rows)
    worst_cost = samples[(1, worst_all[1])]["iip2_dbm"] - samples[(0, worst_all[0])]["iip2_dbm"]
    lines += [f"Worst against worst, normal mode reads {worst_cost:+.2f} dB against test mode at the",
              f"differential output. Over the samples the cost runs from {min(c['iip2_dbm'] for c in costs.values()):+.2f} to",
              f"{max(c['iip2_dbm'] for c in costs.values()):+.2f} dB at the differential output and from "
              f"{min(min(c['iip2_ifp_dbm'], c['iip2_ifn_dbm']) for c in costs.values()):+.2f} to",
              f"{max(max(c['iip2_ifp_dbm'], c['iip2_ifn_dbm']) for c in costs.values()):+.2f} dB at the sides.", ""]

    lines += section(7, "Runs")
    lines += ["Each signoff sim call is listed below with the CPU time of the",
              "simulators and scripts it ran.", ""]
    rows = [[name, f"``{entry['command']}``", entry["netlists"], f"{entry['cpu_s'] / 60:.1f}"]
            for name, entry in calls.items()]
    lines += table(["Run", "Command", "Netlists", "CPU (min)"], rows)
    total = sum(entry["cpu_s"] for entry in calls.values()) / 60
    lines += [f"The record took {total:.1f} CPU-minutes in all.", ""]
    doc.write_text("\n".join(lines))


def slope_verdict(value):
    return "met" if iip2.slope_met(value) else f"missed, {value - iip2.SLOPE:+.2f} from {iip2.SLOPE:.0f}"


def mechanism_lines(samples):
    shares = {inj: [samples[(inj, sample)]["tia_share_db"] for sample in range(1, SAMPLES + 1)] for inj in MODES}
    currents = {inj: [samples[(inj, sample)]["beat_current_ua"] for sample in range(1, SAMPLES + 1)] for inj in MODES}
    return [f"The beat current is {min(currents[1]):.2f} to {max(currents[1]):.2f} uA in normal mode and "
            f"{min(currents[0]):.2f} to {max(currents[0]):.2f} uA",
            "in test mode. Through the probe's conversion it gives "
            f"{min(shares[1]):+.1f} to {max(shares[1]):+.1f} dB against the",
            f"measured IM2 in normal mode and {min(shares[0]):+.1f} to {max(shares[0]):+.1f} dB in test mode. Where it falls",
            "short, the rest is turned differential before the TIA inputs, in the",
            "quad, which the probe does not reach. Where it stands above 0 dB, the",
            "two paths partly cancel.", ""]


# ============================================================================
# Main
# ============================================================================
def measure(jobs, reuse=()):
    calls = {}
    out = OUT / "samples"
    calls["Samples"] = call(out, jobs, {"inj": list(MODES)}, SAMPLES, reuse="samples" in reuse)
    runs = read_call(ROOT / out, FULL)
    expect(runs, [(inj, float(LEVEL), sample) for inj in MODES for sample in range(1, SAMPLES + 1)], out)
    samples = {(inj, sample): values for (inj, _, sample), values in runs.items()}
    digest = netlist_digest(ROOT / out)

    out = OUT / "floor"
    calls["Floor"] = call(out, jobs, {"inj": list(MODES)}, 0, schematic=True, reuse="floor" in reuse)
    runs = read_call(ROOT / out, FULL)
    expect(runs, [(inj, float(LEVEL), None) for inj in MODES], out)
    floor = {inj: values for (inj, _, _), values in runs.items()}

    margins = floor_margins(samples, floor)
    worst_all = worst_per_mode(samples, margins, clear_only=False)
    worst_clear = worst_per_mode(samples, margins, clear_only=True)

    steps, unused = {}, []
    for count, modes in step_plan(worst_clear):
        out = OUT / f"steps_{count}_{'_'.join(MODES[inj] for inj in modes)}"
        calls[f"Level steps, {' and '.join(MODES[inj] for inj in modes)} mode"] = \
            call(out, jobs, {"inj": modes, "ptone": STEPS, "icm": 0}, count, reuse="steps" in reuse)
        runs = read_call(ROOT / out, STEP)
        expect(runs, [(inj, float(level), sample) for inj in modes for level in STEPS
                      for sample in range(1, count + 1)], out)
        # The drawn core may be extracted again while the record runs, and
        # a step on other netlists is kept out of the slopes.
        if netlist_digest(ROOT / out) != digest:
            unused.extend(modes)
            continue
        steps.update(runs)

    return {"samples": samples, "floor": floor, "margins": margins, "worst_all": worst_all,
            "worst_clear": worst_clear, "slopes": slopes(samples, steps), "calls": calls, "unused": unused,
            "trees": {"ip": tree("ip"), "layout": tree("layout"), "cells": digest}}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--doc", required=True)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--reuse", default="",
                        help="calls to read back from build/iip2 rather than run, of samples, floor and steps, "
                             "with commas between them; each must have been made with the same -j")
    args = parser.parse_args()
    reuse = [name for name in args.reuse.split(",") if name]
    if unknown := [name for name in reuse if name not in CALLS]:
        parser.error(f"unknown calls {', '.join(unknown)}; there are {', '.join(CALLS)}")
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    command = shlex.join(["python3", "tools/iip2_record.py", *sys.argv[1:]])
    try:
        record = measure(args.jobs, reuse)
    except (MeasurementError, SimulationError) as error:
        print(f"iip2_record: {error}", file=sys.stderr)
        return 1
    write_record(ROOT / args.doc, record, command, reuse)
    print(f"wrote {args.doc}")
    if record["unused"]:
        print("iip2_record: level steps left out, as the record says", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
