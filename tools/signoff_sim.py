# -----------------------------------------------------------------------------
# signoff_sim.py  one signoff sim call and what it printed
# -----------------------------------------------------------------------------
"""signoff sim exits with 1 both when a row is missed and when a run fails,
so its exit status alone cannot tell a result from a failure. The records,
the model sweeps and the plots therefore share one rule.

A call has run when signoff exits with 0 or 1, prints its closing
'Not a sign-off.' line, and prints a figure line for every run group of
each bench asked for. It has failed when any run group printed a failure in
place of its figures, or a figure that is not a number. signoff prints at
most 30 figures of a group and ends the line with 'and N more'; the figures
printed are kept and N is returned in Outcome.truncated. A missed row is a
result and is returned with the rest; everything else raises
SimulationError with the tail of what signoff printed."""
import re
import shlex
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CLOSING = "Not a sign-off."


class SimulationError(RuntimeError):
    pass


@dataclass
class Outcome:
    command: str
    text: str
    netlists: str
    runs: dict = field(default_factory=dict)      # (bench, corner, settings) -> {figure: value}
    rows: list = field(default_factory=list)      # 'row ...' verdict lines
    missed: list = field(default_factory=list)    # rows missed or not measured, as 'name status: text'
    truncated: dict = field(default_factory=dict)  # (bench, corner, settings) -> figures not printed

    def figures(self, bench, corner, **settings):
        key = (bench, corner, settings_key(settings))
        if key not in self.runs:
            raise SimulationError(f"{self.command}: no run {bench} {corner} {settings}")
        return self.runs[key]


# ============================================================================
# Command
# ============================================================================
def command(config, benches, corners, out, jobs, at=None, samples=None, schematic=False, seed=None, root=ROOT):
    """The command line, with the output folder relative to the project."""
    out = Path(out)
    shown = out.relative_to(root) if out.is_absolute() and out.is_relative_to(root) else out
    words = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "--out", str(shown), "-j", str(jobs)]
    for name, values in (at or {}).items():
        values = values if isinstance(values, (list, tuple)) else [values]
        words += ["--at", f"{name}=" + ",".join(number(value) for value in values)]
    if samples is not None:
        words += ["--samples", str(samples)]
    if schematic:
        words.append("--schematic")
    if seed is not None:
        words += ["--seed", str(seed)]
    return words


def number(value):
    return value if isinstance(value, str) else f"{value:g}"


def settings_key(settings):
    return tuple(sorted((name, float(value) if not isinstance(value, str) else value)
                        for name, value in settings.items()))


# ============================================================================
# Output
# ============================================================================
def parse(text, benches):
    """Figures of every run group, verdict lines, failures and the number
    of figures that signoff left out of each shortened line."""
    runs, failures, rows, truncated = {}, [], [], {}
    names = "|".join(re.escape(bench) for bench in benches)
    pattern = re.compile(rf"^({names}) (\S+)((?: [A-Za-z_][\w]*=\S+)*)( mismatch)?: (.*)$")
    for line in text.splitlines():
        if line.startswith("row "):
            rows.append(line.strip())
            continue
        match = pattern.match(line)
        if not match:
            continue
        bench, corner, settings, mismatch, rest = match.groups()
        more = re.fullmatch(r"(.*\S) and ([1-9][0-9]*) more", rest)
        if more:
            rest = more.group(1)
        values = {}
        for item in rest.split(", "):
            name, equals, value = item.partition("=")
            figure = re.fullmatch(r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)(?:\.\.(-?[0-9.]+(?:e[-+]?[0-9]+)?).*)?", value)
            if not equals or not re.fullmatch(r"[a-z][a-z0-9_]*", name) or not figure:
                failures.append(line.strip())
                values = None
                break
            values[name] = float(figure.group(1)) if figure.group(2) is None else \
                (float(figure.group(1)), float(figure.group(2)))
        if values is None:
            continue
        parsed = {}
        for item in settings.split():
            name, _, value = item.partition("=")
            try:
                parsed[name] = float(value)
            except ValueError:
                parsed[name] = value
        key = (bench, corner + " mismatch" * bool(mismatch), settings_key(parsed))
        runs[key] = values
        if more:
            truncated[key] = int(more.group(2))
    return runs, failures, rows, truncated


def missed_rows(rows):
    """Rows missed or not measured, as 'name status: text'."""
    missed = []
    for line in rows:
        match = re.fullmatch(r"row (\S+), ([^:]+): (.*)", line)
        if not match:
            raise SimulationError(f"unparsed verdict '{line}'")
        name, status, text = match.groups()
        if status.startswith(("missed", "not measured")):
            missed.append(f"{name} {status}: {text}")
    return missed


def netlists_of(text):
    for line in text.splitlines():
        if line.startswith(CLOSING):
            return line.split(";")[0].removeprefix(CLOSING).strip()
    return ""


def judge(words, code, text, benches):
    """The outcome of one finished call under the rule above."""
    shown = shlex.join(words)
    tail = text[-3000:]
    if code not in (0, 1) or not netlists_of(text):
        raise SimulationError(f"{shown} did not finish (exit {code}):\n{tail}")
    runs, failures, rows, truncated = parse(text, benches)
    if failures:
        raise SimulationError(f"{shown}: {len(failures)} run groups failed: {failures[0]}\n{tail}")
    quiet = [bench for bench in benches if not any(key[0] == bench for key in runs)]
    if quiet:
        raise SimulationError(f"{shown}: no figures printed for {', '.join(quiet)}\n{tail}")
    return Outcome(command=shown, text=text, netlists=netlists_of(text), runs=runs, rows=rows,
                   missed=missed_rows(rows), truncated=truncated)


def run(config, benches, corners, out, jobs=1, at=None, samples=None, schematic=False, seed=None, log=None,
        root=ROOT):
    """Run signoff sim from a project root, the project's own unless a copy
    is named, keep what it printed in log (out.log beside the folder by
    default) and judge it."""
    words = command(config, benches, corners, out, jobs, at, samples, schematic, seed, root)
    done = subprocess.run(words, cwd=root, capture_output=True, text=True)
    text = done.stdout + done.stderr
    out = Path(out) if Path(out).is_absolute() else Path(root) / out
    log = Path(log) if log else out.with_suffix(".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(shlex.join(words) + "\n" + text)
    return judge(words, done.returncode, text, benches)


def read_log(path, benches):
    """The outcome of an earlier call from the log that run() kept: its
    command on the first line and what signoff printed after it. The log
    keeps no exit status, and the rule reads 0 and 1 alike."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} missing")
    command_line, _, text = path.read_text().partition("\n")
    return judge(shlex.split(command_line), 1, text, benches)
