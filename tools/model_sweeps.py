#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_sweeps.py  model records against IB_INJ, level and IF
# -----------------------------------------------------------------------------
"""Generates doc/model_sweeps.rst and the model plots in doc/plots/ from the
model bench run through signoff sim, with transistor points beside each
curve."""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import spectrum, twotone  # noqa: E402
from meas.rawio import read_wrdata  # noqa: E402
from model import bench, blocks, volterra  # noqa: E402

CONFIG    = "signoff/ream.toml"
RECORDS   = "records/records.toml"
CORNERS   = ["tt", "ss_cold", "ff_hot"]
SCALES    = [0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0]
IFS_MHZ   = [10, 20, 30, 40, 50]
LEVELS    = np.arange(-36.0, -17.0, 1.0)
POINTS    = [-33, -27, -21]
MODE_INJ  = {"normal": 1, "test": 0}
INJECTION_DOC = ROOT / "doc" / "injection_sweep.rst"


class SweepError(RuntimeError):
    pass


# ============================================================================
# Runs
# ============================================================================
def simulate(out, bench_name, corners, at, jobs, config=CONFIG):
    command = ["signoff", "sim", config, bench_name, "--corner", ",".join(corners), "--out", str(out),
               "-j", str(jobs)]
    for name, values in at.items():
        command += ["--at", f"{name}=" + ",".join(f"{value:g}" for value in values)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (out.parent / f"{out.name}.log").parent.mkdir(parents=True, exist_ok=True)
    (out.parent / f"{out.name}.log").write_text(text)
    # A missed row is a result; a sweep that did not run is not.
    if "SIGNOFF ERROR" in text or not re.search(rf"^{re.escape(bench_name)} \S+", text, re.MULTILINE):
        raise SweepError(f"{' '.join(command)} ran nothing:\n{text[-2000:]}")
    return " ".join(command), text


def printed(text, bench_name):
    """Figures of every run that signoff sim printed, by corner and settings;
    a run that failed keeps its reason."""
    runs = {}
    pattern = re.compile(rf"^{re.escape(bench_name)} (\S+)((?: [a-z_]+=\S+)*): (.*)$")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        corner, settings, rest = match.groups()
        key = (corner, tuple(sorted((name, float(value)) for name, value in
                                    (item.split("=") for item in settings.split()))))
        values = {}
        for item in rest.split(", "):
            name, _, value = item.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                values = rest
                break
        runs[key] = values
    return runs


def lookup(runs, corner, **settings):
    key = (corner, tuple(sorted((name, float(value)) for name, value in settings.items())))
    value = runs.get(key)
    if value is None:
        return "not printed"
    return value


def transistor_injection_points():
    """Normal-mode IIP3 of the twotone bench against the IB_INJ scale, from
    the record that make injection-sweep generated."""
    if not INJECTION_DOC.exists():
        raise SweepError(f"{INJECTION_DOC} missing")
    points, scale = {}, None
    for line in INJECTION_DOC.read_text().splitlines():
        match = re.match(r"\s*\* - ([0-9.]+)\s*$", line)
        if match:
            scale, column = float(match.group(1)), 0
            continue
        if scale is None or not re.match(r"\s+- ", line) or column >= len(CORNERS):
            continue
        # a failed cell keeps its column and gives no point
        match = re.match(r"\s*- ([-0-9.]+) at [0-9.]+ uA\s*$", line)
        if match:
            points[(CORNERS[column], scale)] = float(match.group(1))
        column += 1
    if not points:
        raise SweepError(f"{INJECTION_DOC}: no points")
    return points


def twotone_levels(folder):
    """Fundamental and IM3 amplitudes (V) of one twotone run folder."""
    runs = [read_wrdata(folder / name, twotone.NAMES) for name in twotone.RUNS]
    diffs = [(time, vectors["ifp"] - vectors["ifn"]) for time, vectors in runs]
    levels = twotone.products(*diffs[0], *diffs[1])
    return levels["tone1"], levels["low"]


# ============================================================================
# Model at other levels
# ============================================================================
def model_levels(folder):
    """Model fundamental and IM3 output amplitudes against tone level, both
    modes, from one model run folder."""
    settings = {"f_if": blocks.F_IF, "ib_scale": 1.0, "p_tone_dbm": bench.P_TONE_DBM}
    pair = blocks.pair_from_sweeps(folder, bench.DC_STEP_V)
    quad = blocks.tone_ratios(*blocks.read_transient(folder / "model_quad.txt"))
    tia = blocks.tone_ratios(*blocks.read_transient(folder / "model_tia.txt"))
    transimpedance, _ = blocks.tia_transfers(folder)
    rf = blocks.rf_transfers(folder, "normal")
    conversion = abs(quad["tone1"]) / (pair.g1 * abs(rf["gate_gain"]) * volterra.emf_per_tone(bench.P_TONE_DBM))
    # IF amplitude per volt of EMF: pin per EMF, current per pin volt, quad,
    # and the TIA per ampere of differential current
    per_emf = abs(rf["pin_gain"]) * abs(rf["rf_current_per_pin"]) * conversion * abs(transimpedance["tone1"]) / 2
    curves = {}
    for mode in MODE_INJ:
        fundamental, im3 = [], []
        for level in LEVELS:
            chain = bench.chains(folder, pair, quad, tia, settings, level)[mode]
            ratio = chain.ratios("low")["chain"]
            output = per_emf * volterra.emf_per_tone(level)
            fundamental.append(output)
            im3.append(output * abs(ratio))
        curves[mode] = (np.array(fundamental), np.array(im3))
    return curves


def dbv(value):
    return 20 * np.log10(np.asarray(value))


# ============================================================================
# Plots
# ============================================================================
def plot_injection(path, runs, points):
    figure, axis = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for corner, colour in zip(CORNERS, ("k", "b", "r")):
        for mode, style in (("iip3_dbm", "-"), ("iip3_test_dbm", ":")):
            xs, ys = [], []
            for scale in SCALES:
                value = lookup(runs, corner, ibscale=scale)
                if isinstance(value, dict) and mode in value:
                    xs.append(scale)
                    ys.append(value[mode])
            label = f"{corner} model" + (" test mode" if mode == "iip3_test_dbm" else "")
            axis.plot(xs, ys, style, color=colour, label=label)
        scatter = sorted((scale, value) for (name, scale), value in points.items() if name == corner)
        if scatter:
            axis.plot(*zip(*scatter), "o", color=colour, mfc="none", label=f"{corner} transistors")
    axis.axhline(1, color="grey", lw=0.8)
    axis.set_xlabel("IB_INJ scale")
    axis.set_ylabel("IIP3 (dBm)")
    axis.set_title("IIP3 against IB_INJ (make model-sweeps)", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_levels(path, curves, points):
    figure, axis = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for mode, colour in (("normal", "k"), ("test", "r")):
        fundamental, im3 = curves[mode]
        if mode == "normal":
            axis.plot(LEVELS, dbv(fundamental), "-", color="g", label="fundamental, model")
        axis.plot(LEVELS, dbv(im3), "-", color=colour, label=f"IM3 {mode} mode, model")
        scatter = [(level, value) for (name, level), value in points.items() if name == mode]
        if scatter:
            axis.plot([p for p, _ in scatter], [dbv(v[1]) for _, v in scatter], "o", color=colour,
                      mfc="none", label=f"IM3 {mode} mode, transistors")
            if mode == "normal":
                axis.plot([p for p, _ in scatter], [dbv(v[0]) for _, v in scatter], "o", color="g",
                          mfc="none", label="fundamental, transistors")
    axis.set_xlabel("Tone level (dBm available)")
    axis.set_ylabel("IF amplitude (dBV, differential)")
    axis.set_title("Two-tone output at tt (make model-sweeps)", fontsize=9)
    axis.legend(fontsize=6)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_if(path, runs, transistor):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 4.4), dpi=100, sharex=True)
    xs, gain, normal, test = [], [], [], []
    for frequency in IFS_MHZ:
        value = lookup(runs, "tt", fif=frequency * 1e6)
        if isinstance(value, dict):
            xs.append(frequency)
            gain.append(value["gain_db"])
            normal.append(value["iip3_dbm"])
            test.append(value["iip3_test_dbm"])
    top.plot(xs, gain, "k-", label="model")
    if "gain_db" in transistor:
        top.plot([10], [transistor["gain_db"]], "ko", mfc="none", label="transistors")
    top.set_ylabel("Gain (dB)")
    top.legend(fontsize=6)
    top.grid(alpha=0.3)
    top.set_title("Conversion gain and IIP3 against IF at tt (make model-sweeps)", fontsize=9)
    bottom.plot(xs, normal, "k-", label="normal mode, model")
    bottom.plot(xs, test, "r:", label="test mode, model")
    for mode, colour in (("normal", "k"), ("test", "r")):
        if mode in transistor:
            bottom.plot([10], [transistor[mode]], "o", color=colour, mfc="none", label=f"{mode} mode, transistors")
    bottom.set_xlabel("IF (MHz), second tone 5 MHz above")
    bottom.set_ylabel("IIP3 (dBm)")
    bottom.legend(fontsize=6)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ============================================================================
# Record
# ============================================================================
def cell(value, name):
    if isinstance(value, dict):
        return f"{value[name]:.2f}" if name in value else "not printed"
    return "failed: " + str(value)[:60]


def write_doc(path, commands, injection, points, frequency, transistor, levels):
    lines = ["=" * 40, "REAM model sweeps", "=" * 40, "",
             ".. Generated by tools/model_sweeps.py (make model-sweeps). Do not edit.", "",
             "The model bench (model/bench.py) was run through signoff sim on the",
             "netlists of signoff/ream.toml, the drawn core extracted, so each",
             "point has its own block runs at its corner and setting.", "",
             "1. IIP3 against IB_INJ", "=" * 23, "",
             "The model's IIP3 in normal and test mode at each corner against the",
             "scale of IB_INJ, with the transistor two-tone IIP3 of",
             "doc/injection_sweep.rst beside it (normal mode, scales run there).",
             f"Run: ``{commands['injection']}``.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Scale"]
    for corner in CORNERS:
        lines += [f"     - {corner} normal", f"     - {corner} test", f"     - {corner} transistors"]
    for scale in SCALES:
        lines.append(f"   * - {scale:g}")
        for corner in CORNERS:
            value = lookup(injection, corner, ibscale=scale)
            point = points.get((corner, scale))
            lines += [f"     - {cell(value, 'iip3_dbm')}", f"     - {cell(value, 'iip3_test_dbm')}",
                      f"     - {point:.2f}" if point is not None else "     - not run"]
    lines += ["", "2. IIP3 and gain against IF", "=" * 28, "",
              "The model at tt with the first tone at each IF and the second 5 MHz",
              "above it. The transistor points are the twotone and conversion",
              "benches at 10 MHz, the only IF they run.",
              f"Run: ``{commands['frequency']}``.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - IF (MHz)", "     - Gain (dB)", "     - IIP3 normal (dBm)", "     - IIP3 test (dBm)"]
    for frequency_mhz in IFS_MHZ:
        value = lookup(frequency, "tt", fif=frequency_mhz * 1e6)
        lines += [f"   * - {frequency_mhz}", f"     - {cell(value, 'gain_db')}",
                  f"     - {cell(value, 'iip3_dbm')}", f"     - {cell(value, 'iip3_test_dbm')}"]
    lines += ["", "Transistors at 10 MHz: " + ", ".join(f"{name} {value:.2f}" for name, value in transistor.items())
              + f" (``{commands['transistor']}``).", "",
              "3. Two-tone output against level", "=" * 32, "",
              "The model's IM3 grows three times as fast as the fundamental by",
              "construction, because it is the weakly nonlinear limit. The",
              "transistor points show where that holds.",
              f"Model folder: ``{commands['level']}``.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Level (dBm)", "     - Mode", "     - IIP3 transistors (dBm)"]
    for (mode, level), (fundamental, im3) in sorted(levels.items()):
        iip3 = level + (dbv(fundamental) - dbv(im3)) / 2
        lines += [f"   * - {level:g}", f"     - {mode}", f"     - {iip3:.2f}"]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/model_sweeps")
    parser.add_argument("--doc", default="doc/model_sweeps.rst")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args()
    out, plots = ROOT / args.out, ROOT / args.plots
    plots.mkdir(parents=True, exist_ok=True)

    commands = {}
    commands["injection"], text = simulate(out / "injection", "model", CORNERS, {"ibscale": SCALES}, args.jobs)
    injection = printed(text, "model")
    commands["frequency"], text = simulate(out / "frequency", "model", ["tt"],
                                           {"fif": [f * 1e6 for f in IFS_MHZ]}, args.jobs)
    frequency = printed(text, "model")
    commands["level"], _ = simulate(out / "level", "model", ["tt"], {}, 1)
    commands["transistor"], text = simulate(out / "twotone", "twotone_levels", ["tt"],
                                            {"ptone": POINTS, "inj": [1, 0]}, args.jobs,
                                            config=RECORDS)
    _, conversion_text = simulate(out / "conversion", "conversion", ["tt"], {}, 1)

    transistor, levels = {}, {}
    for folder in sorted((out / "twotone" / "spec" / "twotone_levels").glob("tt*")):
        match = re.search(r"ptone_(-?[0-9.]+).*inj_([01])", folder.name) or \
            re.search(r"inj_([01]).*ptone_(-?[0-9.]+)", folder.name)
        if not match:
            continue
        values = dict(re.findall(r"(ptone|inj)_(-?[0-9.]+)", folder.name))
        mode = "normal" if float(values["inj"]) == 1 else "test"
        try:
            levels[(mode, float(values["ptone"]))] = twotone_levels(folder)
        except Exception as error:  # a failed run stays out of the curve and in the log
            print(f"{folder.name}: {error}", file=sys.stderr)
    for (mode, level), (fundamental, im3) in levels.items():
        if level == bench.P_TONE_DBM:
            transistor[mode] = level + (dbv(fundamental) - dbv(im3)) / 2
    match = re.search(r"gain_db=([-0-9.]+)", conversion_text)
    if match:
        transistor["gain_db"] = float(match.group(1))

    level_folder = out / "level" / "spec" / "model" / "tt"
    curves = model_levels(level_folder)
    points = transistor_injection_points()
    plot_injection(plots / "model_iip3_injection.png", injection, points)
    plot_levels(plots / "model_twotone_level.png", curves,
                {(mode, level): value for (mode, level), value in levels.items()})
    plot_if(plots / "model_if.png", frequency, transistor)
    write_doc(ROOT / args.doc, commands, injection, points, frequency, transistor, levels)


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        sys.exit(1)
