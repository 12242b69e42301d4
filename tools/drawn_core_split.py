#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# drawn_core_split.py  drawn core's IIP3 loss by parasitic group
# -----------------------------------------------------------------------------
import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tools"))

from meas.rawio import MeasurementError  # noqa: E402
from model import bench, blocks, volterra  # noqa: E402
import merge_fingers  # noqa: E402
import im3_split  # noqa: E402

CONFIG    = "signoff/ream.toml"
CORNER    = "tt"
TONE_DBM  = -27
MODES     = ("normal", "test")

# wiring groups by the nets they touch, schematic names
GROUPS = {
    "dp_dn": ("DP/DN", {"DP", "DN"}),
    "cs":    ("CS", {"CS"}),
    "jp_jn": ("JP/JN", {"JP", "JN"}),
    "d78":   ("D78", {"D78"}),
    "gates": ("gate nets", {"GP", "GN", "QP", "QN", "VBG", "VBJ", "VBT", "IGT"}),
}

# parts of the DP/DN group, by the nets at the two ends
PARTS = {
    "dp_to_dn":      ("DP to DN", {"DP"}, {"DN"}),
    "dp_dn_to_op_on": ("DP and DN to OP and ON", {"DP", "DN"}, {"OP", "ON"}),
}

# the extraction's names of the transconductor's inner nets
INNER = {"D78", "NT", "N7", "SR", "VBT"}
PREFIX = "XGM_"


class SplitError(RuntimeError):
    pass


# ============================================================================
# Netlists
# ============================================================================
def net_name(node):
    """Schematic name of an extracted net."""
    node = node.upper()
    return node[len(PREFIX):] if node.startswith(PREFIX) else node


def read_extraction(path):
    """Ports, body lines and wiring capacitors of the extracted ream_core.
    A capacitor is (line, first net, second net, farads)."""
    path = Path(path)
    if not path.exists():
        raise SplitError(f"{path} does not exist")
    ports, body, caps, inside = None, [], [], False
    for number, line in merge_fingers.logical_lines(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1].lower() != "ream_core":
                raise SplitError(f"{path}:{number}: subcircuit {words[1]}, not ream_core")
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif not inside:
            continue
        elif keyword[0] == "c":
            if len(words) < 4:
                raise SplitError(f"{path}:{number}: unparsed capacitor '{line}'")
            try:
                farads = float(words[3])
            except ValueError:
                raise SplitError(f"{path}:{number}: unparsed capacitance '{words[3]}'") from None
            caps.append((line, net_name(words[1]), net_name(words[2]), farads))
        else:
            body.append(line)
    if ports is None or inside:
        raise SplitError(f"{path}: no complete ream_core subcircuit")
    if not caps:
        raise SplitError(f"{path}: no wiring capacitor, so it is no extraction")
    return ports, body, caps


def group_of(first, second):
    """Names of the groups a capacitor between two nets belongs to; a
    capacitor on no named net belongs to the rest."""
    found = [key for key, (_, nets) in GROUPS.items() if first in nets or second in nets]
    return found or ["rest"]


def kept_caps(caps, removed):
    """Capacitor lines left after removing the given groups ('all' for all)."""
    if "all" in removed:
        return []
    return [line for line, first, second, _ in caps if not set(group_of(first, second)) & set(removed)]


def kept_without_part(caps, part):
    """Capacitor lines left after removing those between the two net sets
    of one part."""
    _, ends, others = PARTS[part]
    return [line for line, first, second, _ in caps
            if not ((first in ends and second in others) or (first in others and second in ends))]


def group_farads(caps):
    totals = {}
    for _, first, second, farads in caps:
        for key in group_of(first, second):
            totals[key] = totals.get(key, 0.0) + farads
    return totals


def read_schematic(core, gm, quad):
    """Flat ream_core from the ip/ netlists, inner nets named as the
    extraction names them."""
    cells = {}
    for path in (core, gm, quad):
        path = Path(path)
        if not path.exists():
            raise SplitError(f"{path} does not exist")
        name = None
        for line in path.read_text().splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*") or line.lower().startswith(".include"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                cells[name] = (words[2:], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name is not None:
                cells[name][1].append(words)
    for needed in ("ream_core", "ream_gm", "ream_quad"):
        if needed not in cells:
            raise SplitError(f"no subcircuit {needed} in the ip/ netlists")

    ports, body = cells["ream_core"]
    lines = []
    for words in body:
        target = words[-1].lower()
        if target not in cells:
            raise SplitError(f"ream_core: unknown subcircuit {words[-1]}")
        inner, inner_body = cells[target]
        mapping = dict(zip((port.upper() for port in inner), (node.upper() for node in words[1:-1])))
        for element in inner_body:
            nodes, rest = [], []
            for word in element[1:]:
                if "=" in word or word.startswith("sky130_fd_pr__"):
                    rest.append(word)
                elif rest:
                    raise SplitError(f"{target}: unparsed line '{' '.join(element)}'")
                else:
                    name = word.upper()
                    nodes.append(mapping.get(name, PREFIX + name if name in INNER else name))
            lines.append(" ".join([element[0], *nodes, *rest]))
    return ports, lines


def mosfets(lines):
    """Kit MOS lines as (name, nodes, model, parameters) with upper-case nets."""
    found = []
    for number, line in enumerate(lines, 1):
        device = merge_fingers.parse_mosfet(number, line.split())
        if device is None:
            continue
        nodes = [node.upper() for node in device["nodes"]]
        found.append((device["name"], nodes, device["model"], device["sizes"]))
    return found


def is_dummy(nodes):
    drain, gate, source, _ = nodes
    return drain == gate == source


def dummy_nets(extracted):
    return sorted({device[1][0] for device in mosfets(extracted) if is_dummy(device[1])})


def with_junctions(schematic, extracted, dummies):
    """Schematic MOS lines given the extraction's junction areas, perimeters
    and finger counts, matched by model, gate and channel nets, and the
    extraction's dummies on the nets asked for (True for all), with the
    junctions they carry."""
    table = {}
    for name, nodes, model, sizes in mosfets(extracted):
        if is_dummy(nodes):
            continue
        key = (model, nodes[1], frozenset((nodes[0], nodes[2])))
        if key in table:
            raise SplitError(f"extraction: {name} and {table[key][0]} share {key[0]} on the same nets")
        table[key] = (name, nodes, sizes)

    lines, used = [], set()
    for line in schematic:
        words = line.split()
        device = merge_fingers.parse_mosfet(0, words) if len(words) >= 6 else None
        if device is None:
            lines.append(line)
            continue
        nodes = [node.upper() for node in device["nodes"]]
        key = (device["model"], nodes[1], frozenset((nodes[0], nodes[2])))
        if key not in table:
            raise SplitError(f"{words[0]}: no extracted device on {nodes[1]}, {nodes[0]} and {nodes[2]}")
        _, found, sizes = table[key]
        used.add(key)
        turned = found[0] != nodes[0]
        area = {"ad": sizes["as" if turned else "ad"], "as": sizes["ad" if turned else "as"],
                "pd": sizes["ps" if turned else "pd"], "ps": sizes["pd" if turned else "ps"]}
        if abs(sizes["w"] - device["sizes"]["w"]) > 1e-3 * device["sizes"]["w"]:
            raise SplitError(f"{words[0]}: extracted width {sizes['w']:g} against {device['sizes']['w']:g}")
        words = words[:6] + [f"w={device['sizes']['w']:g}", f"l={device['sizes']['l']:g}",
                             f"nf={int(round(sizes['nf']))}"] + [f"{k}={v:.6g}" for k, v in area.items()]
        lines.append(" ".join(words))
    left = set(table) - used
    if left:
        raise SplitError(f"extracted devices with no schematic instance: {sorted(table[k][0] for k in left)}")
    wanted = set(dummy_nets(extracted)) if dummies is True else set(dummies or ())
    for line in extracted:
        device = merge_fingers.parse_mosfet(0, line.split())
        nodes = [node.upper() for node in device["nodes"]] if device else []
        if device and is_dummy(nodes) and nodes[0] in wanted:
            lines.append(line)
    return lines


def subcircuit(ports, lines):
    return "\n".join([f".subckt ream_core {' '.join(ports)}", *lines, ".ends ream_core"]) + "\n"


def variants(extraction, schematic):
    """Name, description and ream_core text of every run."""
    ports, body, caps = extraction
    schematic_ports, schematic_lines = schematic
    if [p.upper() for p in ports] != [p.upper() for p in schematic_ports]:
        raise SplitError("the extraction and the schematic have different ports")
    devices = [line for line in body if merge_fingers.parse_mosfet(0, line.split()) is not None]
    wiring = [line for line, *_ in caps]
    result = [("extracted", "extracted core as signed off", subcircuit(ports, body + wiring))]
    for key, (label, _) in GROUPS.items():
        result.append((f"no_{key}", f"extracted, {label} wiring removed",
                       subcircuit(ports, body + kept_caps(caps, [key]))))
    for key, (label, _, _) in PARTS.items():
        result.append((f"no_{key}", f"extracted, wiring from {label} removed",
                       subcircuit(ports, body + kept_without_part(caps, key))))
    result.append(("no_rest", "extracted, the rest of the wiring removed",
                   subcircuit(ports, body + kept_caps(caps, ["rest"]))))
    result.append(("no_wiring", "extracted, every wiring capacitor removed", subcircuit(ports, body)))
    result.append(("schematic", "schematic", subcircuit(ports, schematic_lines)))
    result.append(("junctions", "schematic, extracted junctions and fingers",
                   subcircuit(ports, with_junctions(schematic_lines, devices, dummies=False))))
    nets = dummy_nets(devices)
    for net in nets if len(nets) > 1 else []:
        result.append((f"junctions_dummy_{net.lower()}", f"schematic, extracted junctions, fingers and {net} dummies",
                       subcircuit(ports, with_junctions(schematic_lines, devices, dummies=[net]))))
    result.append(("junctions_dummies", "schematic, extracted junctions, fingers and dummies",
                   subcircuit(ports, with_junctions(schematic_lines, devices, dummies=True))))
    result.append(("schematic_wiring", "schematic devices with the extracted wiring",
                   subcircuit(ports, schematic_lines + wiring)))
    return result


# ============================================================================
# Runs
# ============================================================================
def model_run(out, jobs):
    """The model bench on the extracted core, for the core deck and its levels."""
    folder = out / "model"
    command = ["signoff", "sim", CONFIG, "model", "--corner", CORNER, "--samples", "0",
               "--out", str(folder), "-j", str(jobs)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "model.log").write_text(result.stdout + result.stderr)
    deck = folder / "spec" / "model" / CORNER / "model_core.sp"
    if result.returncode not in (0, 1) or not deck.exists():
        raise SplitError(f"{' '.join(command)} failed (see {out / 'model.log'})")
    return deck


def core_deck(template, block):
    """The model's core deck with another ream_core_block."""
    text = Path(template).read_text()
    pattern = re.compile(r"^\.subckt ream_core_block .*?^\.ends ream_core_block$", re.M | re.S)
    if len(pattern.findall(text)) != 1:
        raise SplitError(f"{template}: no single ream_core_block")
    return pattern.sub(lambda _: "\n".join(block), text)


def run(folder, template, netlist_text, chain):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "ream_core.spice"
    netlist.write_text(netlist_text)
    try:
        block = blocks.core_block(netlist)
    except MeasurementError as error:
        raise SplitError(f"{netlist}: {error}") from None
    try:
        im3_split.run(folder, "model_core.sp", core_deck(template, block))
    except im3_split.SplitError as error:
        raise SplitError(str(error)) from None
    return chain.figures(folder)


# ============================================================================
# Figures
# ============================================================================
def core_intercepts(folder, p_tone_dbm=TONE_DBM):
    """Core IIP3 in each mode at the core's own output, the lower of the two
    products, each read against its neighbouring tone."""
    figures = {}
    for mode in MODES:
        try:
            ratios = blocks.core_ratios(folder, mode)
        except MeasurementError as error:
            raise SplitError(f"{folder}: {error}") from None
        figures[mode] = min(volterra.intercept_dbm(p_tone_dbm, ratios[product]) for product in ("low", "high"))
    return figures


class Chain:
    """The model's chain around a core run: the TIA run, the sweeps and the
    AC runs of one model bench folder, held while the core changes."""

    def __init__(self, folder):
        self.folder = Path(folder)
        try:
            self.pair = blocks.pair_from_sweeps(self.folder, bench.DC_STEP_V)
            time, voltage = blocks.read_transient(self.folder / "model_tia.txt")
            self.tia = blocks.tone_ratios(time, voltage)
        except MeasurementError as error:
            raise SplitError(f"model run {folder}: {error}") from None
        self.settings = {"f_if": blocks.F_IF, "ib_scale": 1.0, "p_tone_dbm": TONE_DBM}

    def figures(self, folder):
        """Core alone and whole chain as the model composes them, both modes."""
        try:
            core = {mode: blocks.core_ratios(folder, mode) for mode in MODES}
            model = bench.chains(self.folder, self.pair, core, self.tia, self.settings)
        except MeasurementError as error:
            raise SplitError(f"{folder}: {error}") from None
        own = core_intercepts(folder)
        result = {}
        for mode in MODES:
            parts = model[mode].iip3()
            result[mode] = {"own": own[mode], "core": parts["core"], "chain": parts["chain"]}
        return result


COLUMNS = [("chain", "normal"), ("chain", "test"), ("core", "normal"), ("core", "test")]


def table(rows, reference="extracted"):
    """rst list-table of the runs: chain and core IIP3 in both modes, and
    the normal-mode chain's change from the reference run."""
    base = rows[reference][1]
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 36 13 13 13 13 12", "",
             "   * - Core", "     - Chain normal, dBm", "     - Chain test, dBm", "     - Core normal, dBm",
             "     - Core test, dBm", "     - Chain normal change, dB"]
    for name, (description, figures) in rows.items():
        lines.append(f"   * - {description}")
        lines += [f"     - {figures[mode][part]:+.2f}" for part, mode in COLUMNS]
        lines.append(f"     - {figures['normal']['chain'] - base['normal']['chain']:+.2f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Split the drawn core's IIP3 loss by parasitic group.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "split" / "drawn_core_split")
    parser.add_argument("--extraction", type=Path, default=ROOT / "build" / "merged" / "ream_core.spice")
    parser.add_argument("--template", type=Path, help="a model_core.sp of an earlier model run")
    parser.add_argument("--only", help="runs by name, with commas between them")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    try:
        extraction = read_extraction(args.extraction)
        schematic = read_schematic(ROOT / "ip" / "ream_core.spice", ROOT / "ip" / "ream_gm.spice",
                                   ROOT / "ip" / "ream_quad.spice")
        runs = variants(extraction, schematic)
        if args.only:
            wanted = args.only.split(",")
            runs = [entry for entry in runs if entry[0] in wanted or entry[0] == "extracted"]
        args.out.mkdir(parents=True, exist_ok=True)
        template = args.template or model_run(args.out, 1)
        chain = Chain(Path(template).parent)

        for key, farads in sorted(group_farads(extraction[2]).items()):
            print(f"wiring {key:8s} {farads * 1e15:8.2f} fF")
        results = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {pool.submit(run, args.out / name, template, text, chain): (name, description)
                       for name, description, text in runs}
            for future in concurrent.futures.as_completed(futures):
                name, description = futures[future]
                results[name] = (description, future.result())
                figures = results[name][1]
                print(f"{name:18s} " + "  ".join(f"{part} {mode} {figures[mode][part]:+6.2f}"
                                                 for part, mode in COLUMNS))
        ordered = {name: results[name] for name, _, _ in runs}
        text = table(ordered)
        (args.out / "split.rst").write_text(text)
        print(text)
    except (SplitError, MeasurementError, merge_fingers.ExtractionError) as error:
        print(f"drawn_core_split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
