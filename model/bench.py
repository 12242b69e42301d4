# -----------------------------------------------------------------------------
# bench.py  block runs at one corner, then the model
# -----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from meas import noise
from meas.headroom import header_parameters
from meas.rawio import MeasurementError, emit
from model import blocks, offset, volterra

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"

P_TONE_DBM = -27
MODES      = {"normal": 1, "test": 0}
DC_STEP_V  = 10e-3


# ============================================================================
# Decks
# ============================================================================
def defines(cells, name):
    pattern = re.compile(rf"^\s*\.subckt\s+{name}\s", re.IGNORECASE | re.MULTILINE)
    return bool(pattern.search(Path(cells).read_text()))


def deck_text(template, header, cells, values, inserts=None):
    """The template with the run's header and cells in place of its own kit
    and netlist, header parameters left to the header, and the given
    parameters set. An include of one ip/ block is kept where the cells do
    not define that block, as for the quad of a flat extracted core."""
    overridden = header_parameters(header)
    inserts = inserts or {}
    lines, found, placed = [], set(), set()
    for line in template.read_text().splitlines():
        fields = line.split()
        word = fields[0].lower() if fields else ""
        if line.strip() in inserts:
            lines += inserts[line.strip()]
            placed.add(line.strip())
            continue
        if word == ".lib":
            lines += [f".include {header}", f".include {cells}"]
            continue
        if word == ".include":
            block = (template.parent / fields[1]).resolve()
            if block.parent == ROOT / "ip" and block.stem != "ream" and not defines(cells, block.stem):
                lines.append(f".include {block}")
            continue
        if word == ".param":
            name = fields[1].split("=")[0].lower()
            if name in overridden:
                continue
            if name in values:
                line = f".param {name} = {values[name]:.6g}"
                found.add(name)
        lines.append(line)
    missing = (set(values) - found) | (set(inserts) - placed)
    if missing:
        raise MeasurementError(f"{template.name}: no parameter or place {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    """ngspice on one deck in the run folder. The run's .spiceinit comes from
    signoff through SPICE_USERINIT_DIR."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT).returncode
    errors = [line for line in log.read_text().splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if code != 0 or errors:
        raise MeasurementError(f"{name}: ngspice exit {code}: {errors[0] if errors else 'see ' + log.name}")


# ============================================================================
# Block runs
# ============================================================================
def block_runs(folder, header, cells, p_tone_dbm=P_TONE_DBM):
    """Operating point, AC and noise; DC sweeps at that point; then the quad
    and TIA two-tones at the chain's own levels."""
    def run(name, values, inserts=None):
        simulate(folder, name, deck_text(BENCH / f"{name}.sp", header, cells, values, inserts))

    run("model_ac", {})
    point = blocks.operating_point(folder)
    level = (point["v_tp"] + point["v_tn"]) / 2

    levels = {"vtia": level, "vcs": point["v_cs"], "vbg": point["v_vbg"], "vbj": point["v_vbj"],
              "viqr": point["v_iqr"]}
    devices, probes = offset.replica_lines(cells, {"bleed": point["v_bg"], "trim": point["v_tr"],
                                                    "drain": level})
    run("model_dc", {**levels, "vigt": point["v_igt"], "step": DC_STEP_V},
        {"* OFFSET_DEVICES": devices, "* OFFSET_PROBES": probes})
    pair = blocks.pair_from_sweeps(folder, DC_STEP_V)

    _, impedance = blocks.tia_transfers(folder)
    bias = {**levels, "idc": point["quad_p"], "gm1": pair.g1, "rin": impedance.real,
            "ptone": p_tone_dbm}
    run("model_quad", bias)
    time, current = blocks.read_transient(folder / "model_quad.txt")
    quad = blocks.tone_ratios(time, current)

    # Each side carries half the differential current.
    run("model_tia", {"itone": abs(quad["tone1"]) / 2})
    time, voltage = blocks.read_transient(folder / "model_tia.txt")
    tia = blocks.tone_ratios(time, voltage)
    return point, pair, quad, tia


# ============================================================================
# Model
# ============================================================================
def evaluate(folder, cells, point, pair, quad, tia, temperature, p_tone_dbm=P_TONE_DBM):
    transimpedance, impedance = blocks.tia_transfers(folder)
    figures, chains = {}, {}
    for mode in MODES:
        rf = blocks.rf_transfers(folder, mode)
        chains[mode] = volterra.Chain(p_tone_dbm=p_tone_dbm, gate_gain=rf["gate_gain"],
                                      coupling=rf["coupling"], pair=pair,
                                      network=blocks.network(folder, mode),
                                      quad_ratio={"low": quad["low"], "high": quad["high"]},
                                      tia_ratio={"low": tia["low"], "high": tia["high"]},
                                      transimpedance=transimpedance, block_dbm=p_tone_dbm)
    normal, test = chains["normal"].iip3(), chains["test"].iip3()

    figures["iip3_dbm"] = normal["chain"]
    figures["iip3_test_dbm"] = test["chain"]
    figures["iip3_improvement_db"] = normal["chain"] - test["chain"]
    figures["iip3_core_dbm"] = normal["core"]
    figures["iip3_core_test_dbm"] = test["core"]
    figures["iip3_quad_dbm"] = normal["quad"]
    figures["iip3_tia_dbm"] = normal["tia"]
    figures["k_ratio"] = volterra.injection_ratio(pair, chains["normal"].network, chains["normal"].coupling)

    rf = blocks.rf_transfers(folder, "normal")
    gate_current = pair.g1 * abs(rf["gate_gain"]) * volterra.emf_per_tone(p_tone_dbm)
    conversion = abs(quad["tone1"]) / gate_current
    figures["quad_conversion"] = conversion
    # The TIA test current enters one input and leaves the other, so the
    # transimpedance per ampere of differential current is half the AC run's.
    figures["gain_db"] = volterra.conversion_gain_db(rf["rf_current_per_pin"], conversion,
                                                     transimpedance[blocks.F_TONE1] / 2)
    figures["tia_zin_ohm"] = abs(impedance)
    sigma, _ = offset.output_sigma(cells, offset.read_replicas(folder / "model_offset.txt"),
                                   blocks.transresistance(folder))
    figures["offset_sigma_mv"] = 1e3 * sigma
    figures["nf_dsb_db"] = noise.measure(folder, temperature)["nf_dsb_db"]
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return figures


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise MeasurementError(f"{error.args[0]} unset") from None
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise MeasurementError("SPICE_USERINIT_DIR unset, so ngspice would miss the run's settings")
    return folder, header, cells


def main():
    folder, header, cells = environment()
    temperature = noise.corner_temperature()
    point, pair, quad, tia = block_runs(folder, header, cells)
    for name, value in evaluate(folder, cells, point, pair, quad, tia, temperature).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
