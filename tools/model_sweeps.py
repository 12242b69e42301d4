#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_sweeps.py  model records against design and bench settings
# -----------------------------------------------------------------------------
"""Generates doc/model_sweeps.rst and the model plots in doc/plots/ from the
model bench run through signoff sim, with transistor points of the twotone
bench beside the curves of C_S, quad width and tone level."""
import argparse
import json
import math
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import signoff_sim  # noqa: E402
from signoff_sim import SimulationError  # noqa: E402

CONFIG    = "signoff/ream.toml"
CORNERS   = ["tt", "ss_cold", "ff_hot"]
SCALES    = [0.5, 1.0, 1.5, 2.0]
IFS_MHZ   = [10, 20, 30, 40, 50]
LEVELS    = [-33, -27, -21]
MODE_INJ  = {"normal": 1, "test": 0}

# C_S as the side of its square MIM capacitor, 15.7 um for 0.5 pF
CS_SIDE_UM   = 15.7
CS_PF        = [0.125, 0.25, 0.5, 1.0, 2.0]
# quad device width in 5 um fingers; the gate replica scales with it
QUAD_FINGERS = [4, 6, 8]
FINGER_UM    = 5.0
REPLICA_UM   = 1.8
NOMINAL      = {"cs_pf": 0.5, "fingers": 6}

# project files a variant needs beside its own ip/
SHARED = ["bench", "meas", "model", "signoff"]


class SweepError(RuntimeError):
    pass


# ============================================================================
# Netlist variants
# ============================================================================
def replace_once(text, pattern, replacement, name):
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise SweepError(f"{name}: pattern {pattern!r} found {count} times")
    return text


def diffusion(width, fingers):
    """Drain and source area and perimeter of a device of fingers of width,
    0.29 um per diffusion as in ip/, drains inside and sources outside."""
    drains, sources = fingers // 2 + fingers % 2, fingers // 2 + 1
    area, perimeter = width * 0.29, 2 * width + 0.58
    return drains * area, sources * area, drains * perimeter, sources * perimeter


def device(width, fingers):
    ad, as_, pd, ps = diffusion(width / fingers, fingers)
    return f"w={width:g} l=0.15 nf={fingers} ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}"


def edit_cs(ip, cs_pf):
    path = ip / "ream_gm.spice"
    side = CS_SIDE_UM * math.sqrt(cs_pf / NOMINAL["cs_pf"])
    path.write_text(replace_once(path.read_text(), r"^(XCS CS VSS sky130_fd_pr__cap_mim_m3_1) w=\S+ l=\S+",
                                 rf"\1 w={side:.2f} l={side:.2f}", path.name))


def edit_quad(ip, fingers):
    path = ip / "ream_quad.spice"
    text = path.read_text()
    width = fingers * FINGER_UM
    text, count = re.subn(r"(sky130_fd_pr__nfet_01v8_lvt) w=\S+ l=0\.15 nf=\S+ ad=\S+ as=\S+ pd=\S+ ps=\S+",
                          rf"\1 {device(width, fingers)}", text)
    if count != 4:
        raise SweepError(f"{path.name}: {count} quad devices, expected 4")
    path.write_text(text)
    path = ip / "ream_couple.spice"
    replica = REPLICA_UM * fingers / NOMINAL["fingers"]
    path.write_text(replace_once(path.read_text(),
                                 r"^(XMQR IQR IQR QT VSS sky130_fd_pr__nfet_01v8_lvt) w=\S+ l=0\.15 nf=1 ad=\S+ as=\S+ pd=\S+ ps=\S+",
                                 rf"\1 {device(replica, 1)}", path.name))


def variant(out, name, cs_pf=NOMINAL["cs_pf"], fingers=NOMINAL["fingers"]):
    """A project root under out/name with edited copies of ip/ and links to
    the rest, so no switch enters the product's netlists."""
    root = out / "variants" / name
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    for folder in SHARED:
        (root / folder).symlink_to(ROOT / folder)
    shutil.copytree(ROOT / "ip", root / "ip")
    if cs_pf != NOMINAL["cs_pf"]:
        edit_cs(root / "ip", cs_pf)
    if fingers != NOMINAL["fingers"]:
        edit_quad(root / "ip", fingers)
    return root


def variant_name(cs_pf, fingers):
    return f"cs_{cs_pf:g}p_quad_{fingers * FINGER_UM:g}u"


# ============================================================================
# Runs
# ============================================================================
def point(root, name, jobs, schematic, runs=None):
    """Model and twotone figures of one netlist variant at tt, from runs
    kept in its root where given."""
    if runs is None:
        model = signoff_sim.run(CONFIG, ["model"], ["tt"], root / "runs" / "model", 1, schematic=schematic, root=root)
        chain = signoff_sim.run(CONFIG, ["twotone"], ["tt"], root / "runs" / "twotone", jobs, at={"inj": [1, 0]},
                                samples=0, schematic=schematic, root=root)
    else:
        model, chain = runs
    figures = model.figures("model", "tt")
    return {"name": name, "model": model.command, "twotone": chain.command, "netlists": chain.netlists,
            "model_normal": figures["iip3_dbm"], "model_test": figures["iip3_test_dbm"],
            "model_core": figures["iip3_core_dbm"], "model_gm": figures["iip3_gm_dbm"],
            "model_quad": figures["iip3_quad_dbm"],
            "transistor_normal": chain.figures("twotone", "tt", inj=1)["iip3_dbm"],
            "transistor_test": chain.figures("twotone", "tt", inj=0)["iip3_dbm"]}


def kept_runs(out, name, cs_pf, fingers, schematic):
    """The runs of a variant made earlier, when its ip/ copy is what the
    variant would be today and the runs used the same netlists."""
    root = out / "variants" / name
    logs = [root / "runs" / "model.log", root / "runs" / "twotone.log"]
    if not all(log.exists() for log in logs) or not (root / "ip").is_dir():
        return None
    fresh = variant(out / "check", name, cs_pf, fingers)
    same = sorted(path.name for path in (root / "ip").iterdir()) == sorted(path.name for path in (fresh / "ip").iterdir()) \
        and all((root / "ip" / path.name).read_text() == path.read_text() for path in (fresh / "ip").iterdir())
    shutil.rmtree(out / "check")
    if not same:
        return None
    try:
        runs = (signoff_sim.read_log(logs[0], ["model"]), signoff_sim.read_log(logs[1], ["twotone"]))
    except SimulationError:
        return None
    if any(("--schematic" in run.command) != schematic for run in runs):
        return None
    return root, runs


def design_sweep(out, jobs, schematic):
    """C_S and quad width, each varied about the nominal netlists."""
    points = {}
    settings = [(cs, NOMINAL["fingers"]) for cs in CS_PF] + \
        [(NOMINAL["cs_pf"], fingers) for fingers in QUAD_FINGERS if fingers != NOMINAL["fingers"]]
    for cs_pf, fingers in settings:
        name = variant_name(cs_pf, fingers)
        kept = kept_runs(out, name, cs_pf, fingers, schematic)
        try:
            if kept:
                points[name] = point(kept[0], name, jobs, schematic, kept[1])
            else:
                points[name] = point(variant(out, name, cs_pf, fingers), name, jobs, schematic)
        except (SimulationError, KeyError) as error:
            points[name] = {"name": name, "error": f"{type(error).__name__}: {error}"}
        points[name].update(cs_pf=cs_pf, fingers=fingers)
    return points


def model_sweep(out, bench_at, corners, jobs, schematic):
    outcome = signoff_sim.run(CONFIG, ["model"], corners, out, jobs, at=bench_at, schematic=schematic)
    return outcome


def level_sweep(out, jobs, schematic):
    """Model IIP3 at tt (its IM3 is third order by construction) and the
    twotone bench at three tone levels in both modes."""
    chain = signoff_sim.run(CONFIG, ["twotone"], ["tt"], out / "levels", jobs, samples=0, schematic=schematic,
                            at={"ptone": LEVELS, "inj": [1, 0]})
    points = {}
    for level in LEVELS:
        for mode, inj in MODE_INJ.items():
            points[f"{mode} {level}"] = chain.figures("twotone", "tt", ptone=level, inj=inj)["iip3_dbm"]
    return {"command": chain.command, "netlists": chain.netlists, "points": points}


# ============================================================================
# Sections
# ============================================================================
def section_injection(out, jobs, schematic):
    outcome = model_sweep(out / "injection", {"ibscale": SCALES}, CORNERS, jobs, schematic)
    table = {f"{corner} {scale:g}": outcome.figures("model", corner, ibscale=scale)
             for corner in CORNERS for scale in SCALES}
    return {"command": outcome.command, "netlists": outcome.netlists, "table": table}


def section_frequency(out, jobs, schematic):
    outcome = model_sweep(out / "frequency", {"fif": [value * 1e6 for value in IFS_MHZ]}, ["tt"], jobs, schematic)
    table = {f"{value}": outcome.figures("model", "tt", fif=value * 1e6) for value in IFS_MHZ}
    return {"command": outcome.command, "netlists": outcome.netlists, "table": table}


def section_level(out, jobs, schematic):
    model = model_sweep(out / "model_level", {}, ["tt"], 1, schematic)
    record = level_sweep(out, jobs, schematic)
    figures = model.figures("model", "tt")
    record.update(model=model.command, model_normal=figures["iip3_dbm"], model_test=figures["iip3_test_dbm"])
    return record


def section_design(out, jobs, schematic):
    return {"points": design_sweep(out, jobs, schematic)}


SECTIONS = {"injection": section_injection, "frequency": section_frequency, "level": section_level,
            "design": section_design}


def ip_tree():
    done = subprocess.run(["git", "rev-parse", "HEAD:ip"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "ip"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or dirty.returncode != 0:
        raise SweepError("git cannot name the ip/ tree")
    return done.stdout.strip() + ("+edited" if dirty.stdout.strip() else "")


def sections(names, out, jobs, schematic):
    """Run the named sections and keep each beside the runs; the others are
    taken from there where they were made on today's ip/."""
    tree = ip_tree()
    record = {}
    for name in SECTIONS:
        path = out / f"{name}.json"
        if name in names:
            try:
                result = SECTIONS[name](out, jobs, schematic)
            except (SimulationError, SweepError, KeyError) as error:
                result = {"error": f"{type(error).__name__}: {error}"}
            result["ip"] = tree
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result, indent=1))
        elif path.exists():
            result = json.loads(path.read_text())
            if result.get("ip") != tree:
                result = {"error": f"kept from ip/ tree {result.get('ip')}, not today's {tree}; rerun it"}
        else:
            result = {"error": "not run"}
        record[name] = result
    return record


# ============================================================================
# Plots
# ============================================================================
def plot_design(path, points, key, label, title):
    figure, axis = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    rows = sorted((point[key], point) for point in points if "error" not in point)
    xs = [x for x, _ in rows]
    for mode, colour in (("normal", "k"), ("test", "r")):
        axis.plot(xs, [p[f"model_{mode}"] for _, p in rows], "-", color=colour, label=f"{mode} mode, model")
        axis.plot(xs, [p[f"transistor_{mode}"] for _, p in rows], "o", color=colour, mfc="none",
                  label=f"{mode} mode, transistors")
    axis.set_xlabel(label)
    axis.set_ylabel("IIP3 (dBm)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=6)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_injection(path, table):
    figure, axis = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for corner, colour in zip(CORNERS, ("k", "b", "r")):
        for name, style, suffix in (("iip3_dbm", "-", ""), ("iip3_test_dbm", ":", " test mode")):
            axis.plot(SCALES, [table[f"{corner} {scale:g}"][name] for scale in SCALES], style, color=colour,
                      label=f"{corner} model{suffix}")
    axis.set_xlabel("IB_INJ scale")
    axis.set_ylabel("IIP3 (dBm)")
    axis.set_title("Model IIP3 against IB_INJ (make model-sweeps)", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_level(path, level):
    figure, axis = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for mode, colour in (("normal", "k"), ("test", "r")):
        axis.axhline(level[f"model_{mode}"], color=colour, lw=1, label=f"{mode} mode, model")
        axis.plot(LEVELS, [level["points"][f"{mode} {value}"] for value in LEVELS], "o", color=colour,
                  mfc="none", label=f"{mode} mode, transistors")
    axis.set_xlabel("Tone level (dBm available)")
    axis.set_ylabel("IIP3 (dBm)")
    axis.set_title("IIP3 against tone level at tt (make model-sweeps)", fontsize=9)
    axis.legend(fontsize=6)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_frequency(path, table):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 4.4), dpi=100, sharex=True)
    top.plot(IFS_MHZ, [table[f"{value}"]["gain_db"] for value in IFS_MHZ], "k-", label="model")
    top.set_ylabel("Gain (dB)")
    top.grid(alpha=0.3)
    top.set_title("Conversion gain and IIP3 against IF at tt (make model-sweeps)", fontsize=9)
    for name, style, label in (("iip3_dbm", "k-", "normal mode, model"), ("iip3_test_dbm", "r:", "test mode, model")):
        bottom.plot(IFS_MHZ, [table[f"{value}"][name] for value in IFS_MHZ], style, label=label)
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
def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def failed(section):
    return [f"The section failed: {section['error']}", ""] if "error" in section else []


def best(points, mode, source):
    rows = [point for point in points if "error" not in point]
    return max(rows, key=lambda point: point[f"{source}_{mode}"]) if rows else None


def write_doc(path, record, command):
    lines = ["=" * 40, "REAM model sweeps", "=" * 40, "",
             ".. Generated by tools/model_sweeps.py (make model-sweeps). Do not edit.", "",
             "The model bench (model/bench.py) and the twotone bench were run through",
             "signoff sim at tt on the netlists that each section names. Each section was",
             f"made by ``{command}`` or an earlier run of it on the same ip/ netlists.", ""]

    design = record["design"]
    lines += ["1. C_S and quad width", "=====================", ""]
    lines += failed(design)
    if "error" not in design:
        points = list(design["points"].values())
        lines += ["Each point is a copy of ip/ with one size changed, C_S as the side of its",
                  f"square MIM capacitor ({CS_SIDE_UM} um for 0.5 pF, the area in proportion)",
                  f"or the quad devices in {FINGER_UM:g} um fingers with the gate replica XMQR scaled",
                  "with them. The model bench and the twotone bench ran in each copy, both",
                  "modes. Intercepts are in dBm.", ""]
        rows = []
        for point in sorted(points, key=lambda point: (point["fingers"], point["cs_pf"])):
            if "error" in point:
                rows.append([f"{point['cs_pf']:g}", f"{point['fingers'] * FINGER_UM:g}", "failed", point["error"][:80],
                             "", "", "", ""])
                continue
            rows.append([f"{point['cs_pf']:g}", f"{point['fingers'] * FINGER_UM:g}",
                         f"{point['model_normal']:.2f}", f"{point['transistor_normal']:.2f}",
                         f"{point['model_normal'] - point['transistor_normal']:+.2f}",
                         f"{point['model_test']:.2f}", f"{point['transistor_test']:.2f}",
                         f"{point['model_test'] - point['transistor_test']:+.2f}"])
        lines += table(["C_S (pF)", "Quad (um)", "Model normal", "Transistors normal", "Difference",
                        "Model test", "Transistors test", "Difference"], rows)
        for name, key in (("C_S", "cs_pf"), ("quad width", "fingers")):
            chosen = [point for point in points if "error" not in point and
                      point["fingers" if key == "cs_pf" else "cs_pf"] == NOMINAL["fingers" if key == "cs_pf" else "cs_pf"]]
            model, transistors = best(chosen, "normal", "model"), best(chosen, "normal", "transistor")
            if model and transistors:
                scale = (lambda point: f"{point['cs_pf']:g} pF") if key == "cs_pf" else \
                    (lambda point: f"{point['fingers'] * FINGER_UM:g} um")
                lines += [f"Over {name}, the model's normal-mode intercept is highest at {scale(model)}",
                          f"and the transistors' at {scale(transistors)}.", ""]
        commands = sorted({point["twotone"] for point in points if "error" not in point} |
                          {point["model"] for point in points if "error" not in point})
        lines += ["Each copy was run from its own root under build/model_sweeps/variants/ by"]
        lines += [f"``{text}``{',' if number < len(commands) - 1 else '.'}" for number, text in enumerate(commands)]
        netlists = sorted({point["netlists"] for point in points if "error" not in point})
        lines += ["", f"Netlists: {'; '.join(netlists)}.", ""]

    level = record["level"]
    lines += ["2. Tone level", "=============", ""]
    lines += failed(level)
    if "error" not in level:
        lines += ["The model's IM3 grows three times as fast as the fundamental by",
                  "construction, so its intercept does not depend on the tone level. The",
                  "transistor points show where that holds.",
                  f"Model: ``{level['model']}``. Transistors: ``{level['command']}``.",
                  f"Netlists: {level['netlists']}.", ""]
        rows = [[f"{value}", f"{level['model_normal']:.2f}", f"{level['points'][f'normal {value}']:.2f}",
                 f"{level['model_test']:.2f}", f"{level['points'][f'test {value}']:.2f}"] for value in LEVELS]
        lines += table(["Level (dBm)", "Model normal", "Transistors normal", "Model test", "Transistors test"], rows)

    injection = record["injection"]
    lines += ["3. IIP3 against IB_INJ", "======================", ""]
    lines += failed(injection)
    if "error" not in injection:
        lines += ["The model's IIP3 in normal and test mode at each corner against the",
                  "scale of IB_INJ. The transistor sweep of doc/injection_sweep.rst is not",
                  "beside it, because that record runs its own scales and reads its own",
                  "200 to 400 ns window with the tone-1 phase pair.",
                  f"Run: ``{injection['command']}``. Netlists: {injection['netlists']}.", ""]
        rows = [[f"{scale:g}"] + [f"{injection['table'][f'{corner} {scale:g}'][name]:.2f}"
                                  for corner in CORNERS for name in ("iip3_dbm", "iip3_test_dbm")]
                for scale in SCALES]
        lines += table(["Scale"] + [f"{corner} {mode}" for corner in CORNERS for mode in ("normal", "test")], rows)

    frequency = record["frequency"]
    lines += ["4. IIP3 and gain against IF", "===========================", ""]
    lines += failed(frequency)
    if "error" not in frequency:
        lines += ["The model at tt with the first tone at each IF and the second 5 MHz above it.",
                  f"Run: ``{frequency['command']}``. Netlists: {frequency['netlists']}.", ""]
        rows = [[f"{value}"] + [f"{frequency['table'][f'{value}'][name]:.2f}"
                                for name in ("gain_db", "iip3_dbm", "iip3_test_dbm")] for value in IFS_MHZ]
        lines += table(["IF (MHz)", "Gain (dB)", "IIP3 normal (dBm)", "IIP3 test (dBm)"], rows)
    path.write_text("\n".join(lines))


PLOTS = {"design": ["model_cs.png", "model_quad_width.png"], "level": ["model_twotone_level.png"],
         "injection": ["model_iip3_injection.png"], "frequency": ["model_if.png"]}


def plots(folder, record):
    """Plots of the sections with a result; a section without one leaves no
    plot behind from an earlier run."""
    for name, files in PLOTS.items():
        if "error" in record[name]:
            for file in files:
                (folder / file).unlink(missing_ok=True)
    design = record["design"]
    if "error" not in design:
        points = list(design["points"].values())
        plot_design(folder / "model_cs.png",
                    [point for point in points if point.get("fingers") == NOMINAL["fingers"]], "cs_pf",
                    "C_S (pF)", "IIP3 against C_S at tt, quad 30 um (make model-sweeps)")
        plot_design(folder / "model_quad_width.png",
                    [dict(point, width=point["fingers"] * FINGER_UM) for point in points
                     if point.get("cs_pf") == NOMINAL["cs_pf"]], "width",
                    "Quad device width (um)", "IIP3 against quad width at tt, C_S 0.5 pF (make model-sweeps)")
    if "error" not in record["level"]:
        plot_level(folder / "model_twotone_level.png", record["level"])
    if "error" not in record["injection"]:
        plot_injection(folder / "model_iip3_injection.png", record["injection"]["table"])
    if "error" not in record["frequency"]:
        plot_frequency(folder / "model_if.png", record["frequency"]["table"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/model_sweeps")
    parser.add_argument("--doc", default="doc/model_sweeps.rst")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--only", default=",".join(SECTIONS), help="sections to run, with commas between them")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics of every cell")
    args = parser.parse_args()
    names = args.only.split(",")
    if unknown := [name for name in names if name not in SECTIONS]:
        parser.error(f"unknown sections {', '.join(unknown)}; there are {', '.join(SECTIONS)}")
    out, folder = ROOT / args.out, ROOT / args.plots
    folder.mkdir(parents=True, exist_ok=True)
    record = sections(names, out, args.jobs, args.schematic)
    write_doc(ROOT / args.doc, record, shlex.join(["python3", "tools/model_sweeps.py", *sys.argv[1:]]))
    plots(folder, record)
    bad = [name for name, section in record.items() if "error" in section]
    if bad:
        print(f"model_sweeps: sections without a result: {', '.join(bad)}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
