# ---------------------------------------------------------------------------
# crossings.py  Block benches at the crossings, and their table
# ---------------------------------------------------------------------------
"""Block benches at the crossings of the ranges, and their table."""

import argparse
import csv
import json
import math
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
OUT      = Path("build/crossing")
CONFIG   = "tools/crossings.toml"
MANIFEST = "runs.json"
TABLE    = "table.rst"
HEADER   = ["row", "where", "value", "unit", "netlist"]
CORES    = 2

# ---------------------------------------------------------------- plan
# A run with samples makes the nominal run as well, so array and shifter
# take one command a crossing. Margins probes devices by their schematic names.

BLOCK_CROSSINGS   = ["slow", "ff_hot_low", "ss_hot_low", "ss_bcs", "ff_wcs"]
SHIFTER_CROSSINGS = BLOCK_CROSSINGS + ["sf", "fs"]
BENCHES = {
    "array":   (BLOCK_CROSSINGS, 10),
    "loop":    (BLOCK_CROSSINGS, 0),
    "ampstep": (BLOCK_CROSSINGS, 0),
    "margins": (BLOCK_CROSSINGS, 0),
    "shifter": (SHIFTER_CROSSINGS, 10),
}
SCHEMATIC   = {"margins"}
STEP_COLUMN = "slow, AVDD 3.6 V"


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    column: str
    config: str
    bench: str
    corner: str
    samples: int
    at: str = ""
    schematic: bool = False

    def command(self, out):
        words = ["signoff", "sim", self.config, self.bench, "--corner", self.corner]
        if self.at:
            words += ["--at", self.at]
        if self.schematic:
            words += ["--schematic"]
        return words + ["--samples", str(self.samples), "-j", str(CORES), "--out", str(Path(out) / self.name)]


def plan():
    """Every run in the order `make crossing` makes them."""
    runs = []
    for bench, (corners, samples) in BENCHES.items():
        for corner in corners:
            runs.append(Run(f"{bench}_{corner}", corner, CONFIG, bench, corner, samples,
                            schematic=bench in SCHEMATIC))
    runs.append(Run("step_slow_3v6", STEP_COLUMN, "signoff/pelta.toml", "step", "slow", 0, "vdd=3.6"))
    return runs


def columns(runs):
    seen = []
    for run in runs:
        if run.column not in seen:
            seen.append(run.column)
    return seen


# ---------------------------------------------------------------- configuration

def load_config(path, root=ROOT):
    """The configuration at PATH with its includes, as (benches, rows)."""
    benches, rows = {}, []
    pending = [Path(path)]
    while pending:
        name = pending.pop(0)
        try:
            data = tomllib.loads((root / name).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"cannot read configuration {name}: {error}") from error

        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        rows.extend(data.get("spec", []))

        include = data.get("include", [])
        pending.extend(Path(item) for item in ([include] if isinstance(include, str) else include))
    return benches, rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "reported"


# ---------------------------------------------------------------- values

def read_values(path):
    """{row: [(where, value, unit, netlist)]} from a values.csv that signoff wrote."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error}") from error

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise CrossingError(f"{path}: header is not {','.join(HEADER)}")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise CrossingError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        row, where, text_value, unit, netlist = fields
        try:
            value = float(text_value)
        except ValueError:
            raise CrossingError(f"{path}:{number}: value {text_value!r} is not a number") from None
        if not math.isfinite(value) or not row or not where or not netlist:
            raise CrossingError(f"{path}:{number}: garbled line {','.join(fields)!r}")
        values.setdefault(row, []).append((where, value, unit, netlist))
    return values


def number(value):
    return f"{value:.4g}"


def span(values):
    """min..max of VALUES, or the one value."""
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else f"{number(low)}..{number(high)}"


def transient_logs(folder):
    """Simulation logs under FOLDER whose operating point fell back to a transient one."""
    found = []
    for log in sorted(Path(folder).glob("spec/**/*.log")):
        if "transient op" in log.read_text(errors="replace").lower():
            found.append(str(log.relative_to(folder)))
    return found


# ---------------------------------------------------------------- table

def figure_rows(runs, root=ROOT):
    """[(figure, first row, [rows])] over every configuration that RUNS use, in order."""
    figures = {}
    for config in dict.fromkeys(run.config for run in runs):
        _, rows = load_config(config, root)
        used = {run.bench for run in runs if run.config == config}
        for row in rows:
            if row["figure"].split(".")[0] in used:
                figures.setdefault(row["figure"], []).append(row)
    return [(figure, rows[0], rows) for figure, rows in figures.items()]


def cell(run, rows, values):
    """The text of one table cell, and the netlists its values came from."""
    found, netlists, short, applied = [], set(), [], 0
    for row in rows:
        sampled = row.get("samples", 0) > 0
        if (sampled and not run.samples) or run.corner not in row.get("corners", [run.corner]):
            continue
        applied += 1
        expected = run.samples if sampled else 1
        entries = values.get(row["name"], [])
        wheres = {where for where, *_ in entries}
        found.extend(value for _, value, _, _ in entries)
        netlists.update(netlist for *_, netlist in entries)
        if len(wheres) < expected:
            short.append(f"{expected - len(wheres)} of {expected} runs gave no value")

    if not applied:
        return "", netlists
    text = span(found) if found else "no value"
    if short and found:
        text += " (" + ", ".join(short) + ")"
    return text, netlists


def table(runs, manifest, out, root=ROOT, command="python3 -m pelta.crossings table"):
    """The reStructuredText of the crossing table."""
    out = Path(out)
    by_column = {}
    for run in runs:
        by_column.setdefault(run.column, []).append(run)

    heads = columns(runs)
    lines = ["The table gives the block benches at the crossings of the ranges.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - Figure")
    for head in ["Unit", "Limit"] + heads:
        lines.append(f"     - {head}")

    netlist_of = {}
    for figure, first, rows in figure_rows(runs, root):
        bench = figure.split(".")[0]
        cells = []
        for head in heads:
            run = next((run for run in by_column[head] if run.bench == bench), None)
            if run is None:
                cells.append("")
                continue
            status = manifest.get(run.name, {}).get("status")
            if status == "skipped":
                cells.append("not run, no deck")
                continue
            if status != "ran":
                raise CrossingError(f"run {run.name} is not in {out / MANIFEST}")
            values = read_values(root / out / run.name / "spec" / "values.csv")
            text, netlists = cell(run, rows, values)
            cells.append(text)
            for netlist in netlists:
                netlist_of.setdefault(netlist, []).append(first.get("about", figure))

        lines.append(f"   * - {first.get('about', figure)}")
        for text in [first.get("unit", ""), limit_text(first)] + cells:
            lines.append(f"     - {text}")
    lines.append("")

    # source of the figures
    if set(netlist_of) == {"schematic"}:
        source = "Every figure is from the schematic."
    else:
        source = " ".join(f"From the {netlist}: {', '.join(dict.fromkeys(names))}."
                          for netlist, names in sorted(netlist_of.items()))
    lines += [f"Made by ``{command}``. {source} Each cell is the least and greatest value over the "
              "nominal run and its mismatch samples, at every output level a bench prints.", ""]

    # runs
    lines.append("Runs:")
    lines.append("")
    for run in runs:
        entry = manifest.get(run.name, {})
        words = shlex.join(run.command(out))
        if entry.get("status") == "skipped":
            lines.append(f"- ``{words}``: not run, {entry.get('reason', 'deck missing')}")
            continue
        note = f"exit {entry.get('exit')}, {entry.get('seconds', 0):.0f} s"
        transient = transient_logs(root / out / run.name)
        if transient:
            note += ", transient operating point in " + ", ".join(transient)
        lines.append(f"- ``{words}``: {note}")
        for verdict in entry.get("verdicts", []):
            lines.append(f"  - {verdict}")
    lines.append("")
    return "\n".join(lines)


def write_table(runs, out=OUT, root=ROOT, command="python3 -m pelta.crossings table"):
    out = Path(out)
    path = root / out / MANIFEST
    try:
        manifest = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from error
    text = table(runs, manifest, out, root, command)
    (root / out / TABLE).write_text(text)
    return text


# ---------------------------------------------------------------- runs

def verdicts(log):
    """The lines of a `signoff sim` log for rows that were neither met nor only measured."""
    return [line.strip() for line in log.splitlines()
            if line.startswith("row ") and not any(word in line for word in (", met on", ", measured on"))]


def run_all(runs, out=OUT, root=ROOT):
    """Runs RUNS one after another and returns the manifest."""
    (root / out).mkdir(parents=True, exist_ok=True)
    manifest_path = root / out / MANIFEST
    manifest = json.loads(manifest_path.read_text()) if manifest_path.exists() else {}
    for run in runs:
        benches, _ = load_config(run.config, root)
        deck = benches[run.bench].get("deck")
        if deck and not (root / deck).exists():
            manifest[run.name] = {"status": "skipped", "reason": f"{deck} does not exist", **asdict(run)}
            print(f"skipped {run.name}: {deck} does not exist", flush=True)
            continue

        words = run.command(out)
        print("$ " + shlex.join(words), flush=True)
        start = time.monotonic()
        done = subprocess.run(words, cwd=root, capture_output=True, text=True)
        seconds = time.monotonic() - start
        folder = root / out / run.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sim.log").write_text(done.stdout + done.stderr)
        print(done.stdout + done.stderr, end="", flush=True)
        manifest[run.name] = {"status": "ran", "exit": done.returncode, "seconds": round(seconds, 1),
                              "verdicts": verdicts(done.stdout), **asdict(run)}
        manifest_path.write_text(json.dumps(manifest, indent=2) + "\n")

    manifest_path.write_text(json.dumps(manifest, indent=2) + "\n")
    return manifest


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pelta.crossings")
    parser.add_argument("action", choices=["run", "table"])
    parser.add_argument("--allow-missing", action="store_true", help="a bench without its deck is no failure")
    parser.add_argument("--bench", nargs="+", choices=list(BENCHES) + ["step"], help="these benches alone")
    args = parser.parse_args(argv)

    runs = [run for run in plan() if not args.bench or run.bench in args.bench]
    command = "python3 -m pelta.crossings " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        if args.action == "run":
            manifest = run_all(runs)
        else:
            manifest = json.loads((ROOT / OUT / MANIFEST).read_text())
        print(write_table(runs, command=command))
    except (CrossingError, OSError, json.JSONDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    entries = {run.name: manifest[run.name] for run in runs}
    failed = [name for name, entry in entries.items() if entry["status"] == "ran" and entry["exit"] != 0]
    skipped = sorted({entry["bench"] for entry in entries.values() if entry["status"] == "skipped"})
    status = 0
    if failed:
        print("runs that missed a row or failed: " + ", ".join(failed), file=sys.stderr)
        status = 1
    if skipped:
        print("benches skipped for a missing deck: " + ", ".join(skipped), file=sys.stderr)
        if not args.allow_missing:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
