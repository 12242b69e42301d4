# -----------------------------------------------------------------------------
# blocks.py  model parameters from the block runs
# -----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from meas import netlist, spectrum
from meas.rawio import MeasurementError
from model import volterra

# ============================================================================
# Run settings
# ============================================================================
SWEEP_V    = 60e-3
FIT_DEGREE = 5
LEAST_FIT  = 21
F_IF       = 10e6
SPACING    = 5e6
START      = 100e-9
STOP       = 300e-9
CORE_START = 200e-9
CORE_STOP  = 400e-9
CORE_RUNS  = {"normal": [0, 180], "test": [0]}


def tones(f_if=F_IF):
    """IF tones and third-order products by role."""
    return {"low": f_if - SPACING, "tone1": f_if, "tone2": f_if + SPACING, "high": f_if + 2 * SPACING}


# ============================================================================
# Result files
# ============================================================================
def read_named(path):
    """A wrdata file written with wr_vecnames: each vector after its scale,
    as one column (real) or two (complex, the name repeated). Returns the
    scale and the vectors by name."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data")
    header, rows = lines[0], lines[1:]
    layout, position = [], 0
    while position < len(header):
        if position + 1 >= len(header):
            raise MeasurementError(f"{path}: header ends after a scale")
        name = header[position + 1]
        width = 3 if position + 2 < len(header) and header[position + 2] == name else 2
        layout.append((name, position, width))
        position += width
    try:
        table = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasurementError(f"{path}: {len(header)} names for rows of another width")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite values")
    vectors = {}
    for name, start, width in layout:
        if name in vectors:
            raise MeasurementError(f"{path}: {name} repeated")
        column = table[:, start + 1]
        vectors[name] = column + 1j * table[:, start + 2] if width == 3 else column
    return table[:, 0], vectors


def read_sweep(path):
    """A DC sweep written without names: gate step and current."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < LEAST_FIT:
        raise MeasurementError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite values")
    return table[:, 0], table[:, 1]


def read_transient(path):
    """A transient of one vector written without names."""
    return read_sweep(path)


def single(path, name):
    _, vectors = read_named(path)
    if name not in vectors:
        raise MeasurementError(f"{path}: no vector {name}")
    return vectors[name][0]


# ============================================================================
# DC sweeps
# ============================================================================
def taylor(step, current):
    """First three Taylor coefficients of a current against a gate step
    about zero, from a least-squares polynomial."""
    if np.min(step) > -0.5 * SWEEP_V or np.max(step) < 0.5 * SWEEP_V:
        raise MeasurementError("the sweep does not straddle the operating point")
    coefficients = np.polynomial.polynomial.polyfit(step, current, FIT_DEGREE)
    return coefficients[1], coefficients[2], coefficients[3]


def pair_from_sweeps(folder, step_v):
    """M1's gm, g'm/2, g''m/6, its gm moved by CS and by the drain, and M7's
    even-order coefficient, from the sweeps of model_dc.sp."""
    folder = Path(folder)
    g1, g2, g3 = taylor(*read_sweep(folder / "model_m1.txt"))
    cs_low, _, _ = taylor(*read_sweep(folder / "model_m1_cs_low.txt"))
    cs_high, _, _ = taylor(*read_sweep(folder / "model_m1_cs_high.txt"))
    drain_low, _, _ = taylor(*read_sweep(folder / "model_m1_drain_low.txt"))
    drain_high, _, _ = taylor(*read_sweep(folder / "model_m1_drain_high.txt"))
    _, a2, _ = taylor(*read_sweep(folder / "model_m7.txt"))
    if g1 <= 0:
        raise MeasurementError(f"M1 transconductance {g1:g} S is not positive")
    return volterra.Pair(g1=g1, g2=g2, g3=g3,
                         y_gs=(cs_high - cs_low) / (2 * step_v),
                         y_gt=(drain_high - drain_low) / (2 * step_v),
                         a2=a2)


# ============================================================================
# AC runs
# ============================================================================
def network(folder, mode):
    """Transimpedances to CS and the drain common mode. The channel test
    current is one ampere on each side, so two in all."""
    folder = Path(folder)

    def pick(kind, band):
        _, vectors = read_named(folder / f"model_{kind}_{mode}_{band}.txt")
        for name in ("source", "drain"):
            if name not in vectors or not np.iscomplexobj(vectors[name]):
                raise MeasurementError(f"model_{kind}_{mode}_{band}.txt: no complex {name}")
        share = 2 if kind == "ch" else 1
        return vectors["source"][0] / share, vectors["drain"][0] / share

    z_ch_low, t_ch_low = pick("ch", "low")
    z_ch_high, t_ch_high = pick("ch", "high")
    z_dr_low, t_dr_low = pick("dr", "low")
    z_dr_high, t_dr_high = pick("dr", "high")
    return volterra.Network(z_ch_low, z_ch_high, z_dr_low, z_dr_high,
                            t_ch_low, t_ch_high, t_dr_low, t_dr_high)


def rf_transfers(folder, mode):
    """Gate drive and pin voltage per EMF (the AC run's EMF is 1 V),
    injection coupling ratio, RF current into the TIA per pin voltage, at f_RF."""
    _, vectors = read_named(Path(folder) / f"model_rf_{mode}.txt")
    for name in ("gate", "drive", "iquad", "pin"):
        if name not in vectors:
            raise MeasurementError(f"model_rf_{mode}.txt: no {name}")
    gate = vectors["gate"][0]
    if abs(gate) == 0 or abs(vectors["pin"][0]) == 0:
        raise MeasurementError(f"model_rf_{mode}.txt: no RF at the gates")
    return {"gate_gain": gate,
            "pin_gain": vectors["pin"][0],
            "coupling": vectors["drive"][0] / gate,
            "rf_current_per_pin": vectors["iquad"][0] / vectors["pin"][0]}


def tia_transfers(folder, f_if=F_IF):
    """TIA transimpedance at the products and tones, and its input
    impedance per side at the first tone."""
    frequency, vectors = read_named(Path(folder) / "model_tia_ac.txt")
    table, indices = {}, {}
    for role, target in tones(f_if).items():
        index = np.argmin(abs(frequency - target))
        if abs(frequency[index] - target) > 1e-6 * target:
            raise MeasurementError(f"model_tia_ac.txt: no point at {target:g} Hz")
        table[role], indices[role] = vectors["zt"][index], index
    return table, vectors["zin"][indices["tone1"]]


def tia_input_capacitance(folder, f_rf):
    """Capacitance per side at the TIA inputs at the RF, with the quad held,
    from the susceptance of the AC run's input impedance."""
    _, vectors = read_named(Path(folder) / "model_tia_rf.txt")
    if "zin" not in vectors or not np.iscomplexobj(vectors["zin"]):
        raise MeasurementError("model_tia_rf.txt: no complex zin")
    susceptance = (1 / vectors["zin"][0]).imag
    if susceptance <= 0:
        raise MeasurementError(f"model_tia_rf.txt: the TIA input is not capacitive at {f_rf:g} Hz")
    return susceptance / (2 * np.pi * f_rf)


def tia_common_mode(folder, resistance):
    """The resistance and capacitance in parallel that, behind each input's
    own resistance, give the TIA's common-mode input impedance per side at
    the beat: Z_cm = R + 2 Z, both inputs' currents passing through Z."""
    _, vectors = read_named(Path(folder) / "model_tia_cm.txt")
    if "zcm" not in vectors or not np.iscomplexobj(vectors["zcm"]):
        raise MeasurementError("model_tia_cm.txt: no complex zcm")
    shared = (vectors["zcm"][0] - resistance) / 2
    admittance = 1 / shared
    if shared.real <= 0 or admittance.imag < 0:
        raise MeasurementError(f"model_tia_cm.txt: {vectors['zcm'][0]:.4g} ohm in common mode is not a "
                               f"resistance above {resistance:.4g} ohm with a capacitance")
    return 1 / admittance.real, admittance.imag / (2 * np.pi * SPACING)


def transresistance(folder):
    """Differential output per ampere of input current difference, at 1 kHz.
    The test current goes into one input and out of the other, so the
    difference is twice it."""
    _, vectors = read_named(Path(folder) / "model_tia_dc.txt")
    if "zt" not in vectors:
        raise MeasurementError("model_tia_dc.txt: no zt")
    return vectors["zt"][0] / 2


def operating_point(folder):
    _, vectors = read_named(Path(folder) / "model_op.txt")
    names = ("quad_p", "quad_n", "v_tp", "v_tn", "v_cs", "v_gp", "v_jp", "v_iqr", "v_igt", "v_vbg",
             "v_vbj", "v_bg", "v_tr", "v_out")
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasurementError(f"model_op.txt: no {', '.join(missing)}")
    return {name: float(vectors[name][0]) for name in names}


# ============================================================================
# Two-tone block runs
# ============================================================================
def tone_ratios(time, signal, f_if=F_IF):
    """Fundamentals and the r of each IM3 product of a block's two-tone."""
    def at(frequency):
        return spectrum.phasor(time, signal, frequency, START, STOP)
    frequencies = tones(f_if)
    tone1, tone2 = at(frequencies["tone1"]), at(frequencies["tone2"])
    low, high = at(frequencies["low"]), at(frequencies["high"])
    if abs(tone1) == 0 or abs(tone2) == 0:
        raise MeasurementError("a fundamental is missing")
    return {"tone1": tone1, "tone2": tone2,
            "low":   low * tone2 / tone1 ** 2,
            "high":  high * tone1 / tone2 ** 2}


def core_ratios(folder, mode, f_if=F_IF):
    """Tones and the r of each IM3 product of the core run in one mode. With
    tone 1 at 0 and 180 degrees, the tone-1 parts are those that turn over
    with it (tone 1 and 2 f2 - f1) and the others those that do not."""
    if mode not in CORE_RUNS:
        raise MeasurementError(f"model_core: no mode {mode}")
    runs = [read_transient(Path(folder) / f"model_core_{mode}_{phase}.txt") for phase in CORE_RUNS[mode]]
    frequencies = tones(f_if)

    def part(role, sign):
        values = [spectrum.phasor(time, current, frequencies[role], CORE_START, CORE_STOP)
                  for time, current in runs]
        return sum(value * sign ** number for number, value in enumerate(values)) / len(values)

    tone1, tone2 = part("tone1", -1), part("tone2", 1)
    low, high = part("low", 1), part("high", -1)
    if abs(tone1) == 0 or abs(tone2) == 0:
        raise MeasurementError(f"model_core, {mode} mode: a fundamental is missing")
    return {"tone1": tone1, "tone2": tone2,
            "low":   low * tone2 / tone1 ** 2,
            "high":  high * tone1 / tone2 ** 2}


# ============================================================================
# Core of the netlist under sign-off
# ============================================================================
SIZES = ("w", "ad", "as", "pd", "ps")


def merged(fields):
    """Name, nodes, model and parameters of one kit MOS instance line."""
    if not fields[0].startswith("x") or len(fields) < 6 or not netlist.MOS_MODEL.match(fields[5]):
        return None
    parameters = {}
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        if not equals:
            raise MeasurementError(f"unparsed instance '{' '.join(fields)}'")
        parameters[name] = value
    if "m" in parameters or "mult" in parameters:
        raise MeasurementError(f"instance with a multiplier '{' '.join(fields)}'")
    return fields[0], fields[1:5], fields[5], parameters


def core_block(cells):
    """ream_core of the netlist under sign-off as subcircuit ream_core_block,
    with the fingers of each device joined into one instance of their
    summed width, diffusions and finger count. A drawn core is extracted with
    an instance per finger and runs six times slower than its schematic; the
    joined copy keeps its wiring and diffusions as drawn. Drain and source
    are taken in name order, so fingers drawn either way round join."""
    found = netlist.subcircuits(netlist.logical_lines(cells))
    if "ream_core" not in found:
        raise MeasurementError(f"{cells}: no ream_core")
    ports, body = found["ream_core"]
    devices, lines = {}, []
    for fields in body:
        device = merged(fields)
        if device is None:
            lines.append(" ".join(fields))
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        if source < drain:
            drain, source = source, drain
            for first, second in (("ad", "as"), ("pd", "ps")):
                parameters[first], parameters[second] = parameters.get(second, "0"), parameters.get(first, "0")
        rest = tuple(sorted((key, value) for key, value in parameters.items() if key not in SIZES + ("nf",)))
        key = (drain, gate, source, bulk, model, rest)
        sizes = {size: float(parameters.get(size, "0")) for size in SIZES}
        fingers = int(float(parameters.get("nf", "1")))
        if key in devices:
            first, total, count = devices[key]
            devices[key] = (first, {size: total[size] + sizes[size] for size in SIZES}, count + fingers)
        else:
            devices[key] = (name, sizes, fingers)
    for (drain, gate, source, bulk, model, rest), (name, sizes, count) in devices.items():
        if sizes["w"] <= 0:
            raise MeasurementError(f"{cells}: instance {name} has no width")
        words = [name, drain, gate, source, bulk, model, f"w={sizes['w']:.6g}", f"nf={count}"]
        words += [f"{size}={sizes[size]:.6g}" for size in SIZES[1:]] + [f"{key}={value}" for key, value in rest]
        lines.append(" ".join(words))
    return [f".subckt ream_core_block {' '.join(ports)}"] + lines + [".ends ream_core_block"]
