# -----------------------------------------------------------------------------
# noise.py  DSB noise figure estimate from two .noise runs
# -----------------------------------------------------------------------------
# ngspice has no periodic noise analysis, so this is an estimate from two
# .noise runs with the quad held. The quad counts through the white
# switching-pair term of H. Darabi and A. A. Abidi, "Noise in RF-CMOS mixers:
# a simple physical model", IEEE JSSC, January 2000.
import os
import re
import sys
from pathlib import Path

import numpy as np

from meas.rawio import MeasurementError, emit, run_folder

# ============================================================================
# Bench and device settings
# ============================================================================
BOLTZMANN   = 1.380649e-23
KELVIN      = 273.15
GAMMA       = 1.0
F_LO        = 2.4e9
LO_SWING    = 1.2
LO_EDGE     = 25e-12
CONVERSION  = 2 * (2 / np.pi) ** 2
CONSISTENCY = 0.01

OPERATING   = "noise_op.txt"
RF_RUN      = "noise_rf.txt"
IF_RUN      = "noise_if.txt"

# Parts that ngspice lists after a device's total
PARTS = {"1overf", "thermal", "shot", "flicker", "id", "igb", "igd", "igs",
         "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}


# ============================================================================
# Reading
# ============================================================================
def read_named(path):
    """The first row of a wrdata file written with wr_vecnames, by name."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data")
    header, row = lines[0], lines[1]
    if len(header) % 2 or len(header) != len(row):
        raise MeasurementError(f"{path}: {len(header)} names for {len(row)} columns")
    try:
        values = [float(field) for field in row]
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    names = [name.lower() for name in header[1::2]]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated names")
    table = dict(zip(names, values[1::2]))
    if not all(np.isfinite(value) for value in table.values()):
        raise MeasurementError(f"{path}: non-finite values")
    return table


def devices(table):
    """Each device's output noise density squared, checked against the total."""
    names = [name for name in table if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        stem, _, part = re.fullmatch(r"(.*?)(?:([._])([^._]+))?", name).groups()[0:3]
        if part in PARTS and stem in table:
            continue
        totals[re.sub(r"^onoise[._]", "", name)] = table[name] ** 2
    if "onoise_spectrum" not in table or not totals:
        raise MeasurementError("no noise contributions")
    total = table["onoise_spectrum"] ** 2
    if total <= 0 or abs(sum(totals.values()) / total - 1) > CONSISTENCY:
        raise MeasurementError(f"contributions add to {sum(totals.values()):.4g}, total {total:.4g}")
    return totals


def quad_fingers(netlist):
    """Instance names of the drawn core's devices gated by the LO (QP, QN).

    An extracted ream_core is flat, so its quad fingers are known only by
    their gate nets. A schematic core gives an empty set.
    """
    netlist = Path(netlist)
    if not netlist.exists():
        return frozenset()
    names, inside = set(), False
    for line in netlist.read_text().lower().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == "ream_core"
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("x") and len(fields) > 3 and fields[2] in ("qp", "qn"):
            names.add(fields[0])
    return frozenset(names)


def block(device, quad=frozenset()):
    """The block that a device of the noise deck belongs to."""
    segments = device.lower().split(".")
    if segments in (["rrfp"], ["rrfn"]):
        return "source"
    if "xcore" in segments:
        after = segments[segments.index("xcore") + 1:]
        if after and after[0] in ("xquad", "xgm"):
            return "quad" if after[0] == "xquad" else "gm"
        if not quad:
            raise MeasurementError(f"{device}: a flat core device, and no netlist names the quad")
        return "quad" if after and after[0] in quad else "gm"
    for name, group in (("xcouple", "gm"), ("xtia", "tia"), ("xbias", "bias")):
        if name in segments:
            return group
    return "bench"


def grouped(totals, quad=frozenset()):
    groups = dict.fromkeys(("source", "gm", "quad", "tia", "bias", "bench"), 0.0)
    for device, density in totals.items():
        groups[block(device, quad)] += density
    return groups


# ============================================================================
# Combining
# ============================================================================
def switching_current(quad_current, temperature):
    """Differential white noise current of both switching pairs, A^2/Hz.

    Each pair adds 16 kT gamma <G> with <G> = 2 I / (S T_LO), I its current
    and S the differential LO slope at the crossings.
    """
    slope = LO_SWING / LO_EDGE
    return 32 * BOLTZMANN * temperature * GAMMA * quad_current * F_LO / slope


def combine(source, gm, tia, transimpedance, quad_current, temperature):
    """Output noise densities in V^2/Hz at the IF and the DSB noise figure.

    source and gm are current densities into the TIA inputs at the RF (A^2/Hz).
    The quad passes 2/pi of each sideband and both sidebands land on the IF.
    tia is the TIA's own output density at the IF (V^2/Hz).
    """
    if min(source, gm, tia, transimpedance, quad_current, temperature) <= 0:
        raise MeasurementError("a noise input is zero or negative")
    gain = transimpedance ** 2
    terms = {"source":    CONVERSION * gain * source,
             "gm":        CONVERSION * gain * gm,
             "tia":       tia,
             "switching": gain * switching_current(quad_current, temperature)}
    terms["nf_dsb_db"] = 10 * np.log10(sum(terms.values()) / terms["source"])
    return terms


def measure(folder, temperature):
    operating = read_named(folder / OPERATING)
    rf, intermediate = read_named(folder / RF_RUN), read_named(folder / IF_RUN)
    quad_current = abs(operating["quad_p"]) + abs(operating["quad_n"])
    if not intermediate.get("inoise_spectrum", 0) > 0:
        raise MeasurementError("IF run has no input-referred noise")
    transimpedance = intermediate["onoise_spectrum"] / intermediate["inoise_spectrum"] / 2
    quad = quad_fingers(folder / "cells.spice")
    at_rf, at_if = grouped(devices(rf), quad), grouped(devices(intermediate), quad)
    terms = combine(at_rf["source"], at_rf["gm"] + at_rf["bias"], at_if["tia"] + at_if["bias"],
                    transimpedance, quad_current, temperature)
    return {"nf_dsb_db":          terms["nf_dsb_db"],
            "noise_source_nv":    1e9 * np.sqrt(terms["source"]),
            "noise_gm_nv":        1e9 * np.sqrt(terms["gm"]),
            "noise_tia_nv":       1e9 * np.sqrt(terms["tia"]),
            "noise_switching_nv": 1e9 * np.sqrt(terms["switching"]),
            "transimpedance_kohm": 1e-3 * transimpedance,
            "quad_current_ma":    1e3 * quad_current}


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasurementError("SIGNOFF_TEMP unset, so the switching term has no temperature")
    try:
        return float(text) + KELVIN
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TEMP is not a number: {text}") from None


def main(argv):
    for name, value in measure(run_folder(argv), corner_temperature()).items():
        emit(name, value)


if __name__ == "__main__":
    main(sys.argv)
