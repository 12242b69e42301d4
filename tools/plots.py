#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plots.py  generates the datasheet's transistor-level plots
# -----------------------------------------------------------------------------
import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import signoff_sim  # noqa: E402
from meas import loop, supply  # noqa: E402
from meas.rawio import MeasurementError  # noqa: E402

CONFIG  = "signoff/ream.toml"
LIMITS  = "signoff/ream.limits.toml"
CORNER  = "tt"
SAMPLES = 6

LOOPS = {"diff": ("TIA differential loop", "tia_diff_loop.png"),
         "cmfb": ("TIA common-mode feedback loop", "tia_cmfb_loop.png")}
STATES = {"mid": ("quad at the LO midpoint", "tab:blue", "-"),
          "held": ("quad held in one state", "tab:orange", "--")}
SUPPLY_PLOT = "supply_rejection.png"


# ============================================================================
# Runs
# ============================================================================
def command(bench, samples=0):
    """The signoff command of one bench at the plots' corner."""
    words = ["signoff", "sim", CONFIG, bench, "--corner", CORNER]
    if samples:
        words += ["--samples", str(samples)]
    return words


def simulate(out, bench, samples, jobs):
    """Run one bench into out/bench under the rule of tools/signoff_sim.py:
    a failed run stops the plots, a missed row is plotted like any result."""
    signoff_sim.run(CONFIG, [bench], [CORNER], out / bench, jobs, samples=samples or None,
                    log=out / f"{bench}.log")


def run_folder(out, bench):
    folder = out / bench / "spec" / bench / CORNER
    if not folder.is_dir():
        raise MeasurementError(f"{folder} missing")
    return folder


def sample_folders(out, bench, count):
    """The folders of samples 1 to count, in sample order."""
    base = out / bench / "spec" / bench
    folders = []
    for number in range(1, count + 1):
        folder = base / f"{CORNER}_sample_{number}"
        if not folder.is_dir():
            raise MeasurementError(f"{folder} missing")
        folders.append(folder)
    extra = sorted(path.name for path in base.glob(f"{CORNER}_sample_*") if path not in folders)
    if extra:
        raise MeasurementError(f"{base}: unexpected sample folders {', '.join(extra)}")
    return folders


def spec_limit(path, figure):
    """Bound and value of the one row of a limits file that judges figure."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    rows = [row for row in table.get("spec", []) if row.get("figure") == figure]
    if len(rows) != 1:
        raise MeasurementError(f"{path}: {len(rows)} rows judge {figure}, expected one")
    bounds = [(bound, rows[0][bound]) for bound in ("min", "max") if bound in rows[0]]
    if len(bounds) != 1:
        raise MeasurementError(f"{path}: row {rows[0].get('name')} needs exactly one of min and max")
    return bounds[0]


# ============================================================================
# Figures
# ============================================================================
def loop_curves(folder, name):
    """Loop gain, unity-gain frequency and phase margin in both quad states."""
    curves = {}
    for state in STATES:
        if name == "diff":
            frequency, gain = loop.differential_loop(folder, state)
        else:
            frequency, gain = loop.single_loop(folder, name, state)
        unity, margin = loop.margin(frequency, gain)
        curves[state] = {"frequency": frequency, "gain": gain, "unity_hz": unity, "margin_deg": margin}
    return curves


def sample_figures(folders):
    """Supply rejection, output offset and TIA input level of each sample."""
    return [supply.measure(folder) for folder in folders]


def worst(values, bound):
    """Index of the sample nearest its limit."""
    values = list(values)
    if not values:
        raise MeasurementError("no samples")
    return int(np.argmin(values)) if bound == "min" else int(np.argmax(values))


# ============================================================================
# Plots
# ============================================================================
def plot_loop(curves, title, run, path):
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for state, curve in curves.items():
        label, colour, style = STATES[state]
        frequency, gain = curve["frequency"], curve["gain"]
        phase = np.degrees(np.unwrap(np.angle(gain)))
        unity, margin = curve["unity_hz"], curve["margin_deg"]
        magnitude_axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, linestyle=style,
                                label=f"{label}, unity gain {unity / 1e6:.3g} MHz")
        phase_axis.semilogx(frequency, phase, color=colour, linestyle=style,
                            label=f"{label}, margin {margin:.1f} deg")

        # margin marks
        magnitude_axis.plot([unity], [0], "o", color=colour)
        phase_axis.vlines(unity, margin - 180, -180, color=colour, linestyle=":")
        phase_axis.plot([unity], [margin - 180], "o", color=colour)

    magnitude_axis.axhline(0, color="grey", linewidth=0.8)
    phase_axis.axhline(-180, color="grey", linewidth=0.8)
    magnitude_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (magnitude_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=8, loc="lower left")
    figure.suptitle(f"{title}, {CORNER}\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": None})
    plt.close(figure)


def plot_samples(values, limit, run, path):
    bound, level = limit
    numbers = np.arange(1, len(values) + 1)
    least = worst(values, bound)
    colours = ["tab:red" if index == least else "tab:blue" for index in range(len(values))]

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.bar(numbers, values, color=colours, width=0.6)
    for number, value in zip(numbers, values):
        axis.annotate(f"{value:.1f}", (number, value), ha="center", va="bottom", fontsize=8,
                      xytext=(0, 2), textcoords="offset points")
    word = "at least" if bound == "min" else "at most"
    axis.axhline(level, color="black", linestyle="--", label=f"specification limit, {word} {level:g} dB")
    axis.set_ylim(0, 1.15 * max(max(values), level))
    axis.set_xticks(numbers)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("supply rejection, input-referred (dB)")
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(True, axis="y", linewidth=0.3)
    axis.set_title(f"Rejection of a 1 MHz VDD tone of 10 mV peak, {CORNER}\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": None})
    plt.close(figure)


# ============================================================================
# Main
# ============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "plots")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true",
                        help="plot the runs already under --out without simulating")
    options = parser.parse_args(argv)
    out, doc = options.out.resolve(), options.doc.resolve()

    if not options.reuse:
        simulate(out, "loops", 0, 1)
        simulate(out, "supply", SAMPLES, options.jobs)
    doc.mkdir(parents=True, exist_ok=True)

    # loop gains
    folder = run_folder(out, "loops")
    run = " ".join(command("loops"))
    for name, (title, file) in LOOPS.items():
        curves = loop_curves(folder, name)
        plot_loop(curves, title, run, doc / file)
        for state, curve in curves.items():
            print(f"{name} {state}: unity gain {curve['unity_hz'] / 1e6:.4g} MHz, "
                  f"phase margin {curve['margin_deg']:.2f} deg")

    # supply rejection over the samples
    figures = sample_figures(sample_folders(out, "supply", SAMPLES))
    limit = spec_limit(ROOT / LIMITS, "supply.psrr_db")
    plot_samples([values["psrr_db"] for values in figures], limit,
                 " ".join(command("supply", SAMPLES)), doc / SUPPLY_PLOT)
    for number, values in enumerate(figures, 1):
        print(f"supply sample {number}: psrr {values['psrr_db']:.2f} dB, "
              f"offset {values['offset_mv']:.2f} mV, TIA input level {values['tia_in_cm_v']:.4f} V, "
              f"error {values['tia_cm_error_mv']:.2f} mV, gain {values['gain_db']:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
