# -----------------------------------------------------------------------------
# bench.py  block runs at one corner, then the model
# -----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from meas import noise, twotone
from meas.headroom import header_parameters
from meas.rawio import MeasurementError, command_environment, emit
from model import blocks, offset, volterra

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"

P_TONE_DBM = twotone.P_IN_DBM
MODES      = {"normal": 1, "test": 0}
DC_STEP_V  = 10e-3
F_LO       = 2.4e9
BIAS_LINE  = "xbias   vdd 0 igt vbg vbj iqr"

# I78 over IB_INJ at tt, MT over XMTD
I78_RATIO  = 10
MT_RATIO   = 68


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
    not define that block."""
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
    missing = (set(values) - found - overridden) | (set(inserts) - placed)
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
def scale_injection(text, scale):
    """A bench current-controlled source adds (scale - 1) times the bias
    block's IB_INJ at VBJ, and a second takes the change in M7 and M8's
    current out of MT's reference, as in bench/injection.sp. Records only."""
    if text.count(BIAS_LINE) != 1:
        raise MeasurementError("model_ac: bias block instance not found")
    text = text.replace(BIAS_LINE, BIAS_LINE.replace(" vbj ", " igi "))
    hold = (scale - 1) * I78_RATIO / MT_RATIO
    return text.replace("\n.end\n", f"\nvsense  igi    vbj 0\nfscale  vdd    vbj vsense {scale - 1:.6g}\n"
                                     f"fhold   igt    0   vsense {hold:.6g}\n.end\n")


def block_runs(folder, header, cells, settings):
    """Operating point, AC and noise; DC sweeps at that point; then the core
    and TIA two-tones at the chain's own levels."""
    f_if = settings["f_if"]

    def run(name, values, inserts=None, scale=1.0):
        text = deck_text(BENCH / f"{name}.sp", header, cells, values, inserts)
        if scale != 1.0:
            text = scale_injection(text, scale)
        simulate(folder, name, text)

    run("model_ac", {"fif": f_if}, scale=settings["ib_scale"])
    point = blocks.operating_point(folder)
    level = (point["v_tp"] + point["v_tn"]) / 2

    levels = {"vtia": level, "vcs": point["v_cs"], "vbg": point["v_vbg"], "vbj": point["v_vbj"],
              "viqr": point["v_iqr"]}
    devices, probes = offset.replica_lines(cells, {"bleed": point["v_bg"], "trim": point["v_tr"],
                                                    "drain": level})
    run("model_dc", {**levels, "vigt": point["v_igt"], "step": DC_STEP_V},
        {"* OFFSET_DEVICES": devices, "* OFFSET_PROBES": probes})
    pair = blocks.pair_from_sweeps(folder, DC_STEP_V)

    _, impedance = blocks.tia_transfers(folder, f_if)
    capacitance = blocks.tia_input_capacitance(folder, F_LO + f_if)
    shared_r, shared_c = blocks.tia_common_mode(folder, impedance.real)
    bias = {"vtia": level, "vbg": point["v_vbg"], "vbj": point["v_vbj"], "viqr": point["v_iqr"],
            "vigt": point["v_igt"], "idc": point["quad_p"], "rin": impedance.real, "cin": capacitance,
            "rcm": shared_r, "ccm": shared_c, "ptone": settings["p_tone_dbm"], "fif": f_if}
    # VBJ is held at its level from model_ac, which carries the IB_INJ scale.
    run("model_core", bias, {"* CORE_BLOCK": blocks.core_block(cells)})
    core = {mode: blocks.core_ratios(folder, mode, f_if) for mode in MODES}

    # Each side carries half the differential current.
    run("model_tia", {"itone": abs(core["normal"]["tone1"]) / 2, "fif": f_if})
    time, voltage = blocks.read_transient(folder / "model_tia.txt")
    tia = blocks.tone_ratios(time, voltage, f_if)
    return point, pair, core, tia


# ============================================================================
# Model
# ============================================================================
def chains(folder, pair, core, tia, settings, p_tone_dbm=None):
    """The model in both modes, at the block runs' level or another."""
    transimpedance, _ = blocks.tia_transfers(folder, settings["f_if"])
    built = {}
    for mode in MODES:
        rf = blocks.rf_transfers(folder, mode)
        built[mode] = volterra.Chain(p_tone_dbm=settings["p_tone_dbm"] if p_tone_dbm is None else p_tone_dbm,
                                     gate_gain=rf["gate_gain"],
                                     coupling=rf["coupling"], pair=pair,
                                     network=blocks.network(folder, mode),
                                     core_ratio={"low": core[mode]["low"], "high": core[mode]["high"]},
                                     tia_ratio={"low": tia["low"], "high": tia["high"]},
                                     transimpedance=transimpedance,
                                     block_dbm=settings["p_tone_dbm"])
    return built


def evaluate(folder, cells, point, pair, core, tia, temperature, settings):
    transimpedance, impedance = blocks.tia_transfers(folder, settings["f_if"])
    figures = {}
    model = chains(folder, pair, core, tia, settings)
    normal, test = model["normal"].iip3(), model["test"].iip3()

    figures["iip3_dbm"] = normal["chain"]
    figures["iip3_test_dbm"] = test["chain"]
    figures["iip3_improvement_db"] = normal["chain"] - test["chain"]
    figures["iip3_gm_dbm"] = normal["gm"]
    figures["iip3_gm_test_dbm"] = test["gm"]
    figures["iip3_core_dbm"] = normal["core"]
    figures["iip3_core_test_dbm"] = test["core"]
    figures["iip3_quad_dbm"] = normal["quad"]
    figures["iip3_quad_test_dbm"] = test["quad"]
    figures["iip3_tia_dbm"] = normal["tia"]
    figures["k_ratio"] = model["normal"].injection_ratio()
    figures["k_pair_ratio"] = volterra.injection_ratio(pair, model["normal"].network, model["normal"].coupling)

    rf = blocks.rf_transfers(folder, "normal")
    gate_current = pair.g1 * abs(rf["gate_gain"]) * volterra.emf_per_tone(settings["p_tone_dbm"])
    conversion = abs(core["normal"]["tone1"]) / gate_current
    figures["quad_conversion"] = conversion
    # The TIA test current enters one input and leaves the other, so the
    # transimpedance per ampere of differential current is half the AC run's.
    figures["gain_db"] = volterra.conversion_gain_db(rf["rf_current_per_pin"], conversion,
                                                     transimpedance["tone1"] / 2)
    figures["tia_zin_ohm"] = abs(impedance)
    sigma, _ = offset.output_sigma(cells, offset.read_replicas(folder / "model_offset.txt"),
                                   blocks.transresistance(folder))
    figures["offset_sigma_mv"] = 1e3 * sigma
    figures["nf_dsb_db"] = noise.measure(folder, temperature)["nf_dsb_db"]
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return figures


def number(name, default):
    text = os.environ.get(name)
    if text is None:
        return default
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name} must be positive: {text!r}")
    return value


def settings_from_environment():
    """IF, IB_INJ scale and tone level; a row's `at` or a record sets them."""
    settings = {"f_if": number("SIGNOFF_FIF", blocks.F_IF), "ib_scale": number("SIGNOFF_IBSCALE", 1.0),
                "p_tone_dbm": twotone.input_level()}
    if settings["f_if"] < 2 * blocks.SPACING or settings["f_if"] % blocks.SPACING:
        raise MeasurementError(f"IF {settings['f_if']:g} Hz must be a multiple of 5 MHz from 10 MHz up")
    return settings


def main():
    folder, header, cells = command_environment()
    temperature = noise.corner_temperature()
    settings = settings_from_environment()
    point, pair, core, tia = block_runs(folder, header, cells, settings)
    for name, value in evaluate(folder, cells, point, pair, core, tia, temperature, settings).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
