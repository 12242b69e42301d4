#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# records.py  crossings and linearity records outside CI
# -----------------------------------------------------------------------------
"""Run the sign-off benches of records/records.toml at the crossings of the
specification's ranges, or the two-tone records (level sweep, half reltol,
mismatch with and without the phase pair), and write the result into doc/."""
import argparse
import concurrent.futures
import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import spectrum, twotone  # noqa: E402
from meas.rawio import MeasurementError, read_wrdata  # noqa: E402

CONFIG     = "records/records.toml"
CROSSINGS  = ["ff_hot_lowv", "ss_rc_low", "ff_rc_high", "ss_cold_highv"]
BENCHES    = ["startup", "loops", "headroom", "conversion"]
LEVELS     = [-36, -33, -30, -27, -24, -21, -18]
SWEEP      = "twotone_levels"
SWEEP_DECK = "bench/im3_levels.sp"
HALF_TOL   = "5e-6"
SLOPE      = 3.0
SLOPE_TOL  = 0.1
RELTOL_DB  = 0.2
MAX_JOBS   = 3

CROSSING_TEXT = {
    "ff_hot_lowv":   "ff, 1.7 V, 85 C, passives typical",
    "ss_rc_low":     "ss, 1.7 V, -40 C, resistors and capacitors low",
    "ff_rc_high":    "ff, 1.9 V, 85 C, resistors and capacitors high",
    "ss_cold_highv": "ss, 1.9 V, -40 C, passives typical",
}


# ============================================================================
# Runs
# ============================================================================
def simulate(out, benches, corner, extra=(), jobs=MAX_JOBS):
    """One signoff sim; the command line and what it printed.

    signoff sim exits with 1 when a row is missed as well as when a run
    fails, so a finished run is known by its closing 'Not a sign-off.' line.
    Failed runs and missed rows stay in the text for the record.
    """
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner,
               "--out", str(out.relative_to(ROOT)), "-j", str(jobs), *extra]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode not in (0, 1) or not netlists_of(text):
        raise MeasurementError(f"{' '.join(command)} did not finish (exit {done.returncode}):\n{text[-3000:]}")
    return " ".join(command), text


def netlists_of(text):
    """The closing line of signoff sim, which names the netlists simulated."""
    for line in text.splitlines():
        if line.startswith("Not a sign-off."):
            return line.split(";")[0].removeprefix("Not a sign-off.").strip()
    return ""


def figures(folder):
    """'name = value' lines that the deck and its post script printed."""
    values = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text().splitlines():
            match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return values


def run_folders(out, bench):
    """Every run folder of the bench. signoff writes cells.spice into each,
    for a deck and for a command bench alike."""
    folders = sorted(path.parent for path in (out / "spec" / bench).glob("*/cells.spice"))
    if not folders:
        raise MeasurementError(f"no runs of {bench} under {out}")
    return folders


def row_lines(text):
    lines = [line.strip() for line in text.splitlines() if line.startswith("row ")]
    if not lines:
        raise MeasurementError("signoff sim printed no row verdicts")
    return lines


def failed_groups(text):
    """Summary lines of signoff sim whose runs failed."""
    return [line.strip() for line in text.splitlines()
            if not line.startswith(("row ", "Not a sign-off.")) and " failed" in line]


def missed_rows(rows):
    """Rows that were missed or not measured, as 'name: text'."""
    missed = []
    for line in rows:
        match = re.fullmatch(r"row (\S+), ([^:]+): (.*)", line)
        if not match:
            raise MeasurementError(f"unparsed verdict '{line}'")
        name, status, text = match.groups()
        if status.startswith(("missed", "not measured")):
            missed.append(f"{name} {status}: {text}")
    return missed


# ============================================================================
# Crossings
# ============================================================================
def crossings(jobs):
    """Figures and verdicts of each crossing. A crossing whose run fails is
    kept with its error, so the record shows failures too."""
    sections = []
    for corner in CROSSINGS:
        out = ROOT / "build" / "records" / f"crossing_{corner}"
        try:
            command, text = simulate(out, BENCHES, corner, ["--samples", "0"], jobs)
            table = []
            for bench in BENCHES:
                for folder in run_folders(out, bench):
                    values = figures(folder)
                    shown = (", ".join(f"{name} {value:.4g}" for name, value in values.items())
                             if values else f"no figures, see {folder.relative_to(ROOT)}/run.log")
                    table.append((folder.name, bench, shown))
            rows = row_lines(text)
            sections.append({"corner": corner, "command": command, "netlists": netlists_of(text),
                             "table": table, "rows": rows, "missed": missed_rows(rows),
                             "failed": failed_groups(text)})
        except MeasurementError as error:
            sections.append({"corner": corner, "command": "signoff sim " + CONFIG, "netlists": "",
                             "table": [], "rows": [], "missed": [], "failed": [f"run failed: {error}"]})
    return sections


def write_crossings(doc, sections, command):
    lines = ["=" * 44, "REAM crossings of the specification's ranges", "=" * 44, "",
             ".. Generated by tools/records.py (make crossings). Do not edit.", "",
             "Each block's shortest bench was run once by signoff sim, with no",
             "mismatch, at the crossings below, which records/records.toml adds to",
             "the three sign-off corners. signoff sim simulates the extracted core",
             "and the schematics of the other cells, as its closing line says.",
             f"The record was made by ``{command}``.", ""]
    lines += ["The outcome of each crossing is summarised in the table below.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Crossing", "     - Failed runs", "     - Missed rows"]
    for section in sections:
        lines += [f"   * - {section['corner']}", f"     - {len(section['failed'])}",
                  f"     - {len(section['missed'])}"]
    lines.append("")
    for number, section in enumerate(sections, 1):
        corner = section["corner"]
        title = f"{number}. {corner}: {CROSSING_TEXT[corner]}"
        lines += [title, "=" * len(title), "", f"Run: ``{section['command']}``.", ""]
        if section["netlists"]:
            lines += [f"Netlists: {section['netlists']}.", ""]
        if section["failed"] or section["missed"]:
            lines += ["Failed runs and missed rows:", ""]
            lines += [f"- {item}" for item in section["failed"] + section["missed"]]
            lines.append("")
        else:
            lines += ["Every run finished and every row was met.", ""]
        if section["table"]:
            lines += ["The figures of each run are listed below.", "",
                      ".. list-table::", "   :header-rows: 1", "   :widths: 20 12 68", "",
                      "   * - Run", "     - Bench", "     - Figures"]
            for run, bench, shown in section["table"]:
                lines += [f"   * - {run}", f"     - {bench}", f"     - {shown}"]
            lines.append("")
        if section["rows"]:
            lines += ["The verdicts that signoff sim printed are these.", "", "::", ""]
            lines += [f"   {piece}" for row in section["rows"] for piece in row.splitlines()]
            lines.append("")
    doc.write_text("\n".join(lines))


# ============================================================================
# Two-tone records
# ============================================================================
def levels_of(folder):
    runs = [read_wrdata(folder / name, twotone.NAMES) for name in twotone.RUNS]
    diffs = [(time, vectors["ifp"] - vectors["ifn"]) for time, vectors in runs]
    products = twotone.products(*diffs[0], *diffs[1])
    return {name: spectrum.db(value) for name, value in products.items()}


def slope(levels, values):
    """Least-squares slope of an output level against the input level."""
    return float(np.polyfit(np.asarray(levels, float), np.asarray(values, float), 1)[0])


def guarded(step):
    """The step's record, or its error, so that one failure does not hide
    the other records."""
    try:
        return step()
    except (MeasurementError, KeyError, ValueError) as error:
        return {"error": f"{type(error).__name__}: {error}"}


def level_sweep(jobs):
    out = ROOT / "build" / "records" / "level_sweep"
    command, text = simulate(out, [SWEEP], "tt",
                             ["--samples", "0", "--at", "ptone=" + ",".join(str(level) for level in LEVELS)], jobs)
    folders = run_folders(out, SWEEP)
    sweep = []
    for level in LEVELS:
        matches = [folder for folder in folders if re.search(rf"ptone_{level}(\.0)?$", folder.name)]
        if len(matches) != 1:
            raise MeasurementError(f"level {level} dBm: {len(matches)} run folders")
        values = figures(matches[0])
        if "iip3_dbm" not in values:
            raise MeasurementError(f"level {level} dBm: no iip3_dbm in {matches[0]}")
        sweep.append((level, values["iip3_dbm"], levels_of(matches[0])))
    return {"command": command, "netlists": netlists_of(text), "sweep": sweep}


def half_reltol(jobs):
    out = ROOT / "build" / "records" / "half_reltol"
    command, text = simulate(out, ["twotone"], "tt",
                             ["--samples", "0", "--at", "inj=1", "--at", f"reltol={HALF_TOL}"], jobs)
    folders = run_folders(out, "twotone")
    if len(folders) != 1:
        raise MeasurementError(f"half reltol: {len(folders)} run folders, expected 1")
    values = figures(folders[0])
    if "iip3_dbm" not in values:
        raise MeasurementError(f"half reltol: no iip3_dbm in {folders[0]}")
    return {"command": command, "netlists": netlists_of(text), "iip3": values["iip3_dbm"]}


def pair_mismatch(jobs):
    out = ROOT / "build" / "records" / "pair_mismatch"
    command, text = simulate(out, ["twotone"], "tt", ["--samples", "2", "--at", "inj=1"], jobs)
    pair = []
    for folder in run_folders(out, "twotone"):
        values = figures(folder)
        if "iip3_dbm" not in values or "iip3_unpaired_dbm" not in values:
            raise MeasurementError(f"{folder}: no iip3_dbm or iip3_unpaired_dbm")
        pair.append((folder.name, values["iip3_dbm"], values["iip3_unpaired_dbm"]))
    if sum("sample" in name for name, _, _ in pair) != 2:
        raise MeasurementError(f"expected two mismatch samples, found runs {[name for name, _, _ in pair]}")
    return {"command": command, "netlists": netlists_of(text), "pair": pair}


def linearity(jobs):
    """The level sweep on all but one core, while the half-reltol run and
    the mismatch pair follow each other on the last."""
    if jobs < 2:
        return {"sweep": guarded(lambda: level_sweep(1)), "half": guarded(lambda: half_reltol(1)),
                "pair": guarded(lambda: pair_mismatch(1))}

    def rest():
        return guarded(lambda: half_reltol(1)), guarded(lambda: pair_mismatch(1))

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        sweep = pool.submit(guarded, lambda: level_sweep(jobs - 1))
        others = pool.submit(rest)
        half, pair = others.result()
        return {"sweep": sweep.result(), "half": half, "pair": pair}


def plain_run(pair):
    """IIP3 of the mismatch record's run without a sample, or None."""
    if "error" in pair:
        return None
    plain = [paired for name, paired, _ in pair["pair"] if "sample" not in name]
    return plain[0] if len(plain) == 1 else None


def slope_verdict(value):
    deviation = value - SLOPE
    return "met" if abs(deviation) <= SLOPE_TOL else f"missed, {deviation:+.2f} from {SLOPE:.0f}"


def write_linearity(doc, record, command):
    lines = ["=" * 40, "REAM two-tone records", "=" * 40, "",
             ".. Generated by tools/records.py (make linearity-records). Do not edit.", "",
             "The twotone bench was run by signoff sim at tt in normal mode, on the",
             "extracted core and the schematics of the other cells, as the closing",
             f"line of each run says. The record was made by ``{command}``.", ""]

    verdicts = []
    sweep = record["sweep"]
    lines += ["1. Level sweep", "==============", ""]
    if "error" in sweep:
        lines += [f"The level sweep failed: {sweep['error']}", ""]
        verdicts.append(("Level sweep, slope of the products", "failed"))
    else:
        rows = sweep["sweep"]
        inputs = [level for level, _, _ in rows]
        low = slope(inputs, [values["low"] for _, _, values in rows])
        high = slope(inputs, [values["high"] for _, _, values in rows])
        fundamental = slope(inputs, [values["tone1"] for _, _, values in rows])
        lines += [f"The sweep ran as ``{sweep['command']}``. Netlists: {sweep['netlists']}.",
                  f"Its deck ({SWEEP_DECK}) is bench/twotone.sp with the tone amplitude",
                  "written without spaces, so that signoff sim accepts a sweep of ptone.",
                  "Output levels are dB of the differential output amplitude in volts.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Tone level (dBm)", "     - IIP3 (dBm)", "     - Tone 1 (dBV)",
                  "     - 2f1 - f2 (dBV)", "     - 2f2 - f1 (dBV)"]
        for level, iip3, values in rows:
            lines += [f"   * - {level}", f"     - {iip3:.2f}", f"     - {values['tone1']:.2f}",
                      f"     - {values['low']:.2f}", f"     - {values['high']:.2f}"]
        lines += ["", f"The least-squares slopes against the tone level are {fundamental:.2f} for",
                  f"the fundamental, {low:.2f} for 2f1 - f2 and {high:.2f} for 2f2 - f1.",
                  f"A product is taken as third order when its slope is within {SLOPE_TOL} of {SLOPE:.0f}.", ""]
        verdicts.append(("Level sweep, slope of 2f1 - f2", slope_verdict(low)))
        verdicts.append(("Level sweep, slope of 2f2 - f1", slope_verdict(high)))

    half, pair = record["half"], record["pair"]
    nominal = plain_run(pair)
    lines += ["2. Half the relative tolerance", "==============================", ""]
    if "error" in half or nominal is None:
        lines += [f"The half-reltol record failed: {half.get('error', 'the mismatch record has no run without a sample')}", ""]
        verdicts.append(("Half reltol, IIP3 change", "failed"))
    else:
        change = half["iip3"] - nominal
        lines += [f"The bench at reltol {HALF_TOL} (``{half['command']}``) gives",
                  f"{half['iip3']:.2f} dBm against {nominal:.2f} dBm at the bench's 1e-5 in the",
                  f"run without mismatch of section 3, a difference of {change:+.2f} dB.",
                  f"Netlists: {half['netlists']}.", ""]
        verdicts.append(("Half reltol, IIP3 change", "met" if abs(change) <= RELTOL_DB
                         else f"missed, {change:+.2f} dB against {RELTOL_DB} dB"))

    lines += ["3. Mismatch and the phase pair", "==============================", ""]
    if "error" in pair:
        lines += [f"The mismatch record failed: {pair['error']}", ""]
        verdicts.append(("Mismatch samples", "failed"))
    else:
        lines += [f"The bench with two mismatch samples (``{pair['command']}``) gives the IIP3",
                  "from the phase pair and from the tone-1-at-0-degree run alone. The run",
                  f"without a sample has no mismatch. Netlists: {pair['netlists']}.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Run", "     - Pair (dBm)", "     - One run (dBm)", "     - One run less pair (dB)"]
        for name, paired, unpaired in pair["pair"]:
            lines += [f"   * - {name}", f"     - {paired:.2f}", f"     - {unpaired:.2f}",
                      f"     - {unpaired - paired:+.2f}"]
        lines.append("")

    lines += ["4. Verdicts", "===========", "", "The verdicts of the records are listed below.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Record", "     - Verdict"]
    for item, outcome in verdicts:
        lines += [f"   * - {item}", f"     - {outcome}"]
    lines.append("")
    doc.write_text("\n".join(lines))
    return verdicts


# ============================================================================
# Main
# ============================================================================
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["crossings", "linearity"])
    parser.add_argument("--doc", required=True)
    parser.add_argument("-j", "--jobs", type=int, default=MAX_JOBS)
    args = parser.parse_args()
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    doc = ROOT / args.doc
    command = shlex.join(["python3", *sys.argv])
    if args.record == "crossings":
        sections = crossings(args.jobs)
        write_crossings(doc, sections, command)
        bad = sum(len(section["failed"]) + len(section["missed"]) for section in sections)
    else:
        verdicts = write_linearity(doc, linearity(args.jobs), command)
        bad = sum(outcome != "met" for _, outcome in verdicts)
    print(f"wrote {doc}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
