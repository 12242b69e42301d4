#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gmid.py  gm/ID tables from ngspice and a sizing lookup
# -----------------------------------------------------------------------------
"""Generate gm/ID tables of the kit's core devices, or look a size up.

    python3 tools/gmid.py build  [--out build/gmid] [--jobs N]
    python3 tools/gmid.py lookup DEVICE L GMID [--corner tt] [--vds 0.9]
"""
import argparse
import concurrent.futures
import csv
import os
import subprocess
import sys
from pathlib import Path

# ngspice expands the variable, so no deck holds the kit\'s path
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {
    "tt":      ("tt", 27),
    "ss_cold": ("ss", -40),
    "ff_hot":  ("ff", 85),
}

LENGTHS = {
    "nfet_01v8":     [0.15, 0.18, 0.25, 0.5, 1.0],
    "nfet_01v8_lvt": [0.35, 0.5, 1.0],
    "pfet_01v8":     [0.15, 0.25, 0.5, 1.0],
}

VDS_POINTS = [0.3, 0.9]
FINGER_WIDTH = 2.0
FINGERS = 1
COLUMNS = ["vgs", "id_per_um", "gm_id", "gds_id", "vth", "vdsat", "cgg_per_um", "ft_hz"]


def deck_text(device, length, corner, vds):
    process, temp = CORNERS[corner]
    sign = -1 if device.startswith("pfet") else 1
    width = FINGER_WIDTH * FINGERS
    area = FINGER_WIDTH * 0.29
    perimeter = 2 * (FINGER_WIDTH + 0.29)
    inner = f"@m.xm1.msky130_fd_pr__{device}"
    saves = " ".join(f"{inner}[{name}]" for name in ("gm", "id", "gds", "vth", "vdsat", "cgg"))
    return f"""* gm/ID table {device} L={length} {corner} vds={vds}
.lib {LIBRARY} {process}
.temp {temp}
vd d 0 {sign * vds}
vg g 0 0
xm1 d g 0 0 sky130_fd_pr__{device} w={width} l={length} nf={FINGERS} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
save {saves}
dc vg 0 {sign * 1.8} {sign * 0.01}
wrdata table.txt {saves}
.endc
.end
"""


SPICEINIT = "set ngbehavior=hsa\n"


def run_point(out, device, length, corner, vds):
    folder = Path(out) / f"{device}_L{length}_{corner}_vds{vds}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text(device, length, corner, vds))
    # The kit's models are written for ngspice's HSPICE compatibility mode,
    # in which the sign-off runs too; without it the currents differ by 10 %.
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    table = folder / "table.txt"
    if result.returncode != 0 or not table.exists():
        raise RuntimeError(f"ngspice failed for {folder.name}: {result.stdout[-400:]}")
    rows = []
    width = FINGER_WIDTH * FINGERS
    for line in table.read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        values = [float(x) for x in fields]
        vgs = abs(values[0])
        gm, current, gds, vth, vdsat, cgg = (abs(values[i]) for i in (1, 3, 5, 7, 9, 11))
        if current <= 0:
            continue
        ft = gm / (2 * 3.141592653589793 * cgg) if cgg > 0 else 0.0
        rows.append([vgs, current / width, gm / current, gds / current, vth, vdsat, cgg / width, ft])
    if len(rows) < 100:
        raise RuntimeError(f"short table for {folder.name}: {len(rows)} rows")
    name = Path(out) / f"{device}_L{length}_{corner}_vds{vds}.csv"
    with open(name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return name


def build(out, jobs):
    points = [(device, length, corner, vds)
              for device, lengths in LENGTHS.items()
              for length in lengths
              for corner in CORNERS
              for vds in VDS_POINTS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_point, out, *point) for point in points]
        for future in futures:
            print(future.result())


def load(out, device, length, corner, vds):
    name = Path(out) / f"{device}_L{length}_{corner}_vds{vds}.csv"
    if not name.exists():
        raise FileNotFoundError(f"{name} missing; run 'make gmid'")
    with open(name) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def lookup(out, device, length, gm_id, corner, vds):
    rows = [row for row in load(out, device, length, corner, vds) if row["id_per_um"] > 1e-9]
    rows.sort(key=lambda row: row["gm_id"])
    for low, high in zip(rows, rows[1:]):
        if low["gm_id"] <= gm_id <= high["gm_id"]:
            share = (gm_id - low["gm_id"]) / (high["gm_id"] - low["gm_id"] or 1)
            return {key: low[key] + share * (high[key] - low[key]) for key in COLUMNS}
    raise ValueError(f"gm/ID {gm_id} outside the table of {device} L={length} at {corner}")


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("build")
    make.add_argument("--out", default="build/gmid")
    make.add_argument("--jobs", type=int, default=os.cpu_count())
    find = sub.add_parser("lookup")
    find.add_argument("device")
    find.add_argument("length", type=float)
    find.add_argument("gm_id", type=float)
    find.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    find.add_argument("--vds", type=float, default=0.9)
    find.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    if args.command == "build":
        build(args.out, args.jobs)
        return 0
    point = lookup(args.out, args.device, args.length, args.gm_id, args.corner, args.vds)
    for key in COLUMNS:
        print(f"{key:12s} = {point[key]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
