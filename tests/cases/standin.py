# -----------------------------------------------------------------------------
# standin.py  known answers of the stand-ins and deck runner
# -----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT  = Path(__file__).resolve().parents[2]
CASES = Path(__file__).resolve().parent

# ============================================================================
# ream_standin.spice
# ============================================================================
GM           = 3.5e-3
RF           = 2.5e3
CF           = 50e-15
TEST_GAIN    = 0.95
CUBIC_NORMAL = -0.25
CUBIC_TEST   = -1.3
COUPLING     = 17.5e-3
IDD_NORMAL   = 3.2e-3
IDD_TEST     = 3.0e-3
PIN_SHARE    = 200 / 250
F_LO         = 2.4e9
LO_EDGE      = 25e-12


def gain(test_mode=False):
    """Pin-to-output voltage gain, as a ratio."""
    x = np.pi * F_LO * LO_EDGE
    fundamental = (4 / np.pi) * np.sin(x) / x
    pole = abs(1 + 2j * np.pi * 10e6 * RF * CF)
    return GM * RF * fundamental / 2 / pole * (TEST_GAIN if test_mode else 1)


def iip3_dbm(test_mode=False):
    """IIP3 in available dBm of the 100 ohm source."""
    pins = np.sqrt(4 / (3 * abs(CUBIC_TEST if test_mode else CUBIC_NORMAL)))
    emf = pins / PIN_SHARE
    return 10 * np.log10(emf ** 2 / (8 * 100) / 1e-3)


def psrr_db():
    return 20 * np.log10(gain() / COUPLING)


# ============================================================================
# ream_blocks_standin.spice
# ============================================================================
GM_NOISE     = 2e-3
R_NOISE      = 1e3
QUAD_CURRENT = 1e-3
KELVIN       = 300.15


def noise_terms():
    """Output noise densities in V^2/Hz of the noise deck on the block stand-in."""
    four_kt = 4 * 1.380649e-23 * KELVIN
    conversion = 2 * (2 / np.pi) ** 2
    return {"source":    conversion * (GM * RF) ** 2 * four_kt * 100,
            "gm":        conversion * (GM_NOISE * RF) ** 2 * four_kt * R_NOISE,
            "tia":       2 * four_kt * RF,
            "switching": RF ** 2 * 8 * four_kt * QUAD_CURRENT * F_LO * LO_EDGE / 1.2}


# ============================================================================
# Deck runs
# ============================================================================
def run_deck(bench, standin, folder, **params):
    """Run a copy of bench/BENCH.sp on a stand-in, without the PDK, in folder."""
    text = (ROOT / "bench" / f"{bench}.sp").read_text()
    for name, value in params.items():
        text, count = re.subn(rf"(?m)^\.param {name} *=.*$", f".param {name} = {value}", text)
        assert count == 1, name
    text, count = re.subn(r"(?m)^\.include \.\./ip/ream\.spice$", f".include {CASES / standin}", text)
    assert count == 1
    text = re.sub(r"(?m)^\.lib .*$", "", text)
    deck = Path(folder) / f"{bench}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^\s*(error|fatal)\b|singular matrix|timestep too small", log), log[-2000:]
    return log


def write_wrdata(path, time, vectors):
    """Write vectors against time as ngspice's wrdata does, a scale column before each."""
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def uneven_time(start, stop, step, seed=1):
    """Increasing time points with steps between 0.5 and 1.5 times step."""
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(1.2 * (stop - start) / step) + 10)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def garble(path, line):
    """Turn the first 'e' of one line of a wrdata file into 'x'."""
    lines = path.read_text().splitlines()
    lines[line] = lines[line].replace("e", "x", 1)
    path.write_text("\n".join(lines))
