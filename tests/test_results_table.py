# ---------------------------------------------------------------------------
# test_results_table.py  README results table from the sign-off report
# ---------------------------------------------------------------------------
import json
import sys
import tomllib
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).resolve().parent / "cases"
REPORT = CASES / "results_report.json"
sys.path.insert(0, str(ROOT / "tools"))

import results_table  # noqa: E402
from results_table import BEGIN, END, ResultsError  # noqa: E402

LIMITS = tomllib.loads((ROOT / "signoff/pelta.limits.toml").read_text())
README = f"# Title\n\nAbove.\n\n{BEGIN}\nold table\n{END}\n\nBelow.\n"


def report():
    return json.loads(REPORT.read_text())


def run(tmp_path, data=None, readme=README):
    """results_table.main on a copy of README and a report of DATA, or the
    made-up report; (exit status, README afterwards)."""
    path = REPORT
    if data is not None:
        path = tmp_path / "report.json"
        path.write_text(data if isinstance(data, str) else json.dumps(data))
    target = tmp_path / "README.md"
    target.write_text(readme)
    return results_table.main([str(path), str(target)]), target.read_text()


def row_line(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| {name} |")]
    assert len(lines) == 1, text
    return lines[0]


# ---------------------------------------------------------------- known report

def test_the_made_up_report_gives_its_table(tmp_path):
    status, text = run(tmp_path)
    assert status == 0
    assert row_line(text, "inl") == "| inl | Post-trim INL, model | at most 0.5 LSB | 0.3733 LSB | slow sample 3 | met | model |"
    assert row_line(text, "gain") == ("| gain | Buffer open-loop DC gain | at least 70 dB | 88.31 dB | slow | met"
                                      " | schematic |")
    assert row_line(text, "gap").endswith("| 0.7406 LSB | slow sample 10 | met | schematic, extracted pelta_array |")
    assert row_line(text, "idd").endswith("| at most 40 uA | 19.62 uA | tt | met | schematic, extracted pelta_array |")
    assert row_line(text, "model_agreement").endswith("| model against schematic, extracted pelta_array |")
    assert row_line(text, "flow_hold").endswith("| at least 0 ns | 0.112 ns | tt | met | routed decoder |")


def test_stretch_and_pending_rows_say_so(tmp_path):
    _, text = run(tmp_path)
    assert row_line(text, "inl_stretch").endswith("| at most 0.4 LSB | 0.3733 LSB | slow sample 3 | met (stretch) | model |")
    assert "| reported | 20.41 uA | fast | measured (stretch) |" in row_line(text, "iref")
    assert "| 61.27 deg | slow | missed, pending |" in row_line(text, "phase_margin")


def test_every_locked_row_is_listed_in_the_locked_order(tmp_path):
    _, text = run(tmp_path)
    listed = [line.split(" | ")[0][2:] for line in text.splitlines() if line.startswith("| ") and " | " in line]
    assert listed == ["Row"] + [row["name"] for row in LIMITS["spec"]]


def test_only_the_part_between_the_markers_is_rewritten(tmp_path):
    _, text = run(tmp_path)
    before, _, rest = text.partition(BEGIN)
    inside, _, after = rest.partition(END)
    assert before == "# Title\n\nAbove.\n\n" and after == "\n\nBelow.\n"
    assert "old table" not in inside
    assert "(verdict SIGNOFF OPEN)" in inside and "`make results`" in inside
    status, again = run(tmp_path, readme=text)
    assert status == 0 and again == text


def test_a_missed_row_shows_its_figure(tmp_path):
    data = report()
    item = next(item for item in data["checks"]["spec"]["items"] if item["name"] == "settling")
    item["status"] = "fail"
    data["figures"]["spec.settling"] = 5.31
    item["text"] = "5.31 us (at most 5) at fast; 3 values from 2.1 to 5.31, 1 outside"
    status, text = run(tmp_path, data)
    assert status == 0
    assert row_line(text, "settling").endswith("| 5.31 us | fast | missed | schematic, extracted pelta_array |")


@pytest.mark.parametrize("bench, drawn, expected", [
    ("loop", set(), "schematic"),
    ("loop", {"pelta_buffer"}, "schematic, extracted pelta_buffer"),
    ("loop", {"pelta_interp", "pelta_buffer", "pelta_bias"}, "extracted pelta_interp, pelta_buffer, pelta_bias"),
    ("model", {"pelta_array"}, "model"),
])
def test_the_source_follows_the_drawn_blocks(bench, drawn, expected):
    assert results_table.source(bench, drawn) == expected


def test_the_readme_holds_one_pair_of_markers_after_the_block_diagram():
    text = (ROOT / "README.md").read_text()
    assert text.count(BEGIN) == 1 and text.count(END) == 1
    diagram = text.index("decoder (kit gates, registered outputs)")
    assert diagram < text.index(BEGIN) < text.index(END) < text.index("## 1. Results")


# ---------------------------------------------------------------- bad reports

def without_row(name):
    data = report()
    data["figures"].pop(f"spec.{name}")
    spec = data["checks"]["spec"]
    spec["items"] = [item for item in spec["items"] if item["name"] != name]
    spec["notes"] = [note for note in spec["notes"] if not note.startswith(f"stretch row {name},")]
    return data


def changed(change):
    data = report()
    change(data)
    return data


BAD = [
    ("garbled", REPORT.read_text()[:400], "not a readable report"),
    ("empty", "", "not a readable report"),
    ("list", "[]", "not a report"),
    ("other design", changed(lambda data: data.update(name="pelta_array")), "not of pelta"),
    ("partial run", changed(lambda data: data.update(verdict="PARTIAL")), "not that of a whole run"),
    ("no spec check", changed(lambda data: data["checks"].pop("spec")), "no spec check"),
    ("no figures", changed(lambda data: data.pop("figures")), "no figures"),
    ("row absent", without_row("dnl"), "row dnl is not in the report"),
    ("stretch row absent", without_row("iref"), "stretch row iref is not in the report"),
    ("figure absent", changed(lambda data: data["figures"].pop("spec.gain")), "row gain has no figure"),
    ("figure not a number", changed(lambda data: data["figures"].update({"spec.gain": "88"})), "row gain has no figure"),
    ("row not judged", changed(lambda data: data["checks"]["spec"]["items"][4].update(status="error")),
     "could not be judged"),
    ("place lost", changed(lambda data: data["checks"]["spec"]["items"][4].update(text="0.4 LSB")),
     "does not say where"),
]


@pytest.mark.parametrize("data, message", [case[1:] for case in BAD], ids=[case[0] for case in BAD])
def test_a_bad_report_fails_and_leaves_the_readme(tmp_path, capsys, data, message):
    status, text = run(tmp_path, data)
    assert status == 1 and text == README
    error = capsys.readouterr().err
    assert error.startswith("results_table: ") and message in error, error


def test_a_missing_report_fails(tmp_path, capsys):
    target = tmp_path / "README.md"
    target.write_text(README)
    assert results_table.main([str(tmp_path / "absent.json"), str(target)]) == 1
    assert "no sign-off report" in capsys.readouterr().err
    assert target.read_text() == README


@pytest.mark.parametrize("readme", ["# Title\n", f"{BEGIN}\n", f"{END}\n{BEGIN}\n", f"{BEGIN}\n{END}\n{BEGIN}\n{END}\n"])
def test_a_readme_without_one_pair_of_markers_fails(tmp_path, capsys, readme):
    status, text = run(tmp_path, readme=readme)
    assert status == 1 and text == readme
    assert "needs one line" in capsys.readouterr().err
