#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# results_table.py  README results table from the sign-off report
# ---------------------------------------------------------------------------
"""Usage: results_table.py [REPORT [README]]

Writes the table of the specification's rows, each with its limit, its
worst figure over the corners and mismatch samples and the netlist that
figure comes from, between the two marker lines of README.md. The figures
are read from the report that `signoff run signoff/pelta.toml` leaves in
build/signoff/pelta/report.json, and the rows from the locked limits.
`make results` runs it.
"""

import json
import math
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
REPORT = ROOT / "build/signoff/pelta/report.json"
README = ROOT / "README.md"
LIMITS = ROOT / "signoff/pelta.limits.toml"
CONFIG = ROOT / "signoff/pelta.toml"
NAME   = "pelta"
BEGIN  = "<!-- results table: begin -->"
END    = "<!-- results table: end -->"

# A whole run ends in one of these; PARTIAL means checks were left out.
VERDICTS = ("PASS", "OPEN", "FAIL")

# Blocks each bench simulates
# The schematic or extracted netlist of each block follows the layout keys
# of the configuration, so this list changes only when a bench does.
CORE = ["pelta_tgate", "pelta_levelshift", "pelta_array", "pelta_interp", "pelta_buffer", "pelta_bias", "pelta_power"]
BLOCKS = {
    "array":    ["pelta_array", "pelta_tgate", "pelta_power"],
    "transfer": CORE,
    "agree":    CORE,
    "loop":     ["pelta_interp", "pelta_buffer", "pelta_bias"],
    "step":     CORE,
    "power":    CORE,
}
OTHER_SOURCES = {
    "model": "model",
    "logic": "RTL in Icarus",
    "flow":  "routed decoder",
}
COMPARED = {"agree": "model against "}


class ResultsError(Exception):
    pass


# ---------------------------------------------------------------- inputs

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{path}: cannot read ({error})") from error


def read_report(path):
    """The report as a dict, or ResultsError unless it is the whole run of NAME."""
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError as error:
        raise ResultsError(f"{path}: no sign-off report; run signoff run signoff/{NAME}.toml first") from error
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ResultsError(f"{path}: not a readable report ({error})") from error
    if not isinstance(report, dict):
        raise ResultsError(f"{path}: not a report")
    if report.get("name") != NAME:
        raise ResultsError(f"{path}: the report of {report.get('name')!r}, not of {NAME}")
    if report.get("verdict") not in VERDICTS:
        raise ResultsError(f"{path}: verdict {report.get('verdict')!r} is not that of a whole run")
    checks = report.get("checks")
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) or not isinstance(spec.get("notes"), list):
        raise ResultsError(f"{path}: the report holds no spec check")
    if not isinstance(report.get("figures"), dict):
        raise ResultsError(f"{path}: the report holds no figures")
    return report


def drawn_cells(config):
    return {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}


# ---------------------------------------------------------------- rows

def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    bounds = [f"{word} {row[key]:g}{unit}" for word, key in (("at least", "min"), ("at most", "max")) if key in row]
    return ", ".join(bounds) or "reported"


def source(bench, drawn):
    """Where a figure of BENCH comes from: the model, or the schematic and the
    extracted blocks that the bench simulates."""
    if bench in OTHER_SOURCES:
        return OTHER_SOURCES[bench]
    if bench not in BLOCKS:
        raise ResultsError(f"bench {bench} has no source listed in {Path(__file__).name}")
    extracted = [block for block in BLOCKS[bench] if block in drawn]
    circuit = "schematic" if not extracted else "extracted " + ", ".join(extracted)
    if extracted and len(extracted) < len(BLOCKS[bench]):
        circuit = "schematic, " + circuit
    return COMPARED.get(bench, "") + circuit


def judged(report, row):
    """(status, where) of ROW in the spec check of REPORT."""
    spec = report["checks"]["spec"]
    if row.get("stretch"):
        prefix = f"stretch row {row['name']}, "
        texts = [note for note in spec["notes"] if isinstance(note, str) and note.startswith(prefix)]
        if not texts:
            raise ResultsError(f"stretch row {row['name']} is not in the report")
        status, _, text = texts[0][len(prefix):].partition(": ")
        return status + " (stretch)", place(text, row)
    items = [item for item in spec["items"] if isinstance(item, dict) and item.get("name") == row["name"]]
    if len(items) != 1:
        raise ResultsError(f"row {row['name']} is {'not' if not items else 'more than once'} in the report")
    item = items[0]
    words = {"pass": "met", "fail": "missed"}
    if item.get("status") not in words:
        raise ResultsError(f"row {row['name']} could not be judged: {item.get('text', '')}")
    status = words[item["status"]]
    if item.get("may_stand"):
        status += ", out of reach"
    elif "pending" in item:
        status += ", pending"
    return status, place(item.get("text", ""), row)


def place(text, row):
    """The corner and sample of the worst value in a row's text."""
    found = re.search(r"\) at (.+?)(;|$)", text if isinstance(text, str) else "")
    if not found:
        raise ResultsError(f"row {row['name']}: the report does not say where its worst value is ({text!r})")
    return found.group(1)


def worst(report, row):
    value = report["figures"].get(f"spec.{row['name']}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResultsError(f"row {row['name']} has no figure in the report")
    unit = f" {row['unit']}" if row.get("unit") else ""
    return f"{value:.4g}{unit}"


def bench_of(row):
    bench, dot, quantity = row.get("figure", "").partition(".")
    if not (bench and dot and quantity):
        raise ResultsError(f"row {row.get('name')!r} names no figure BENCH.NAME")
    return bench


def table(report, limits, config):
    """The lines of the results part of README.md."""
    rows = limits.get("spec")
    if not rows:
        raise ResultsError("the limits hold no [[spec]] row")
    drawn = drawn_cells(config)
    lines = [
        "The specification's rows are listed below with the worst figure of the last whole sign-off",
        f"run over every corner and mismatch sample (verdict SIGNOFF {report['verdict']}). The table is",
        "made by `make results` (tools/results_table.py) from the sign-off report, which",
        "`signoff run signoff/pelta.toml` writes.",
        "",
        "| Row | Figure | Limit | Worst | At | Status | Source |",
        "|-----|--------|-------|-------|----|--------|--------|",
    ]
    for row in rows:
        status, where = judged(report, row)
        cells = [row["name"], row.get("about", ""), limit(row), worst(report, row), where, status,
                 source(bench_of(row), drawn)]
        lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |")
    return lines


# ---------------------------------------------------------------- README

def replaced(text, lines):
    """TEXT with the lines between its BEGIN and END markers replaced by LINES."""
    rows = text.split("\n")
    begins = [number for number, line in enumerate(rows) if line.strip() == BEGIN]
    ends = [number for number, line in enumerate(rows) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise ResultsError(f"README.md needs one line {BEGIN} and, after it, one line {END}")
    return "\n".join(rows[:begins[0] + 1] + lines + rows[ends[0]:])


def write(path, text):
    """Writes TEXT through a temporary file in the same folder, renamed when complete."""
    path = Path(path)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except OSError:
        os.unlink(temporary)
        raise


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) > 2:
        print("usage: results_table.py [REPORT [README]]", file=sys.stderr)
        return 2
    report_path, readme_path = (list(map(Path, arguments)) + [REPORT, README][len(arguments):])[:2]
    try:
        lines = table(read_report(report_path), read_toml(LIMITS), read_toml(CONFIG))
        try:
            text = readme_path.read_text()
        except OSError as error:
            raise ResultsError(f"{readme_path}: cannot read ({error})") from error
        write(readme_path, replaced(text, lines))
    except (ResultsError, OSError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    print(f"results_table: {len(lines) - 7} rows written into {readme_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
