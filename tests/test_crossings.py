# ---------------------------------------------------------------------------
# test_crossings.py  Crossing table from the values that signoff leaves
# ---------------------------------------------------------------------------
import json
import tomllib

import pytest

from pelta import crossings
from pelta.crossings import CrossingError, Run

HEADER = "row,where,value,unit,netlist\n"

CONFIG = """
kind = "models"

[[bench]]
name = "shifter"
deck = "benches/shifter.sp"

[[spec]]
name   = "delay"
about  = "Level shifter delay"
figure = "shifter.delay_ns"
max    = 20
unit   = "ns"

[[spec]]
name    = "delay_samples"
about   = "Level shifter delay"
figure  = "shifter.delay_ns"
max     = 20
unit    = "ns"
samples = 3
"""


def write_values(folder, lines):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def sample_lines(corner, values):
    return [f"delay_samples,{corner} sample {number},{value},ns,schematic"
            for number, value in enumerate(values, start=1)]


# ---------------------------------------------------------------- values

@pytest.mark.parametrize("values", [[4.5, 1.25, 3.0], [3.0, 1.25, 4.5]])
def test_cell_spans_least_to_greatest_in_either_order(tmp_path, values):
    path = write_values(tmp_path, [f"delay,sf,2.0,ns,schematic"] + sample_lines("sf", values))
    rows = crossings.load_config("c.toml", root=_config(tmp_path))[1]
    text, netlists = crossings.cell(Run("x", "sf", "c.toml", "shifter", "sf", 3), rows,
                                    crossings.read_values(path))
    assert text == "1.25..4.5"
    assert netlists == {"schematic"}


def test_nominal_run_leaves_the_sampled_row_out(tmp_path):
    path = write_values(tmp_path, ["delay,sf,2.0,ns,schematic"])
    rows = crossings.load_config("c.toml", root=_config(tmp_path))[1]
    text, _ = crossings.cell(Run("x", "sf", "c.toml", "shifter", "sf", 0), rows, crossings.read_values(path))
    assert text == "2"


def test_sample_without_value_is_named(tmp_path):
    path = write_values(tmp_path, ["delay,sf,2.0,ns,schematic"] + sample_lines("sf", [3.0, 3.5]))
    rows = crossings.load_config("c.toml", root=_config(tmp_path))[1]
    text, _ = crossings.cell(Run("x", "sf", "c.toml", "shifter", "sf", 3), rows, crossings.read_values(path))
    assert text == "2..3.5 (1 of 3 runs gave no value)"


def test_run_without_any_value_says_so(tmp_path):
    path = write_values(tmp_path, [])
    rows = crossings.load_config("c.toml", root=_config(tmp_path))[1]
    text, _ = crossings.cell(Run("x", "sf", "c.toml", "shifter", "sf", 3), rows, crossings.read_values(path))
    assert text == "no value"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(CrossingError, match="cannot read"):
        crossings.read_values(tmp_path / "spec" / "values.csv")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\ndelay,sf,2.0\n",
    HEADER + "delay,sf,abc,ns,schematic\n",
    HEADER + "delay,sf,,ns,schematic\n",
    HEADER + "delay,sf,nan,ns,schematic\n",
    HEADER + "delay,sf,2.0,ns\n",
    HEADER + "delay,sf,2.0,ns,schematic,extra\n",
    HEADER + ",sf,2.0,ns,schematic\n",
])
def test_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(CrossingError):
        crossings.read_values(path)


# ---------------------------------------------------------------- table

def _config(root):
    (root / "c.toml").write_text(CONFIG)
    return root


def _table(root, manifest):
    out = root / "out"
    out.mkdir(exist_ok=True)
    (out / crossings.MANIFEST).write_text(json.dumps(manifest))
    runs = [Run("shifter_sf", "sf", "c.toml", "shifter", "sf", 3),
            Run("shifter_fs", "fs", "c.toml", "shifter", "fs", 3)]
    return crossings.write_table(runs, out="out", root=root, command="make crossing")


def test_table_has_a_column_per_crossing(tmp_path):
    _config(tmp_path)
    write_values(tmp_path / "out" / "shifter_sf", ["delay,sf,4.0,ns,schematic"] + sample_lines("sf", [3.9, 4.1, 4.0]))
    write_values(tmp_path / "out" / "shifter_fs", ["delay,fs,2.0,ns,schematic"] + sample_lines("fs", [2.2, 1.9, 2.0]))
    text = _table(tmp_path, {"shifter_sf": {"status": "ran", "exit": 0}, "shifter_fs": {"status": "ran", "exit": 0}})

    assert ".. list-table::" in text
    assert "     - sf\n     - fs\n" in text
    assert ("   * - Level shifter delay\n     - ns\n     - at most 20\n     - 3.9..4.1\n     - 1.9..2.2\n") in text
    assert "Made by ``make crossing``. Every figure is from the schematic." in text
    assert (tmp_path / "out" / crossings.TABLE).read_text() == text


def test_table_names_other_netlists(tmp_path):
    _config(tmp_path)
    write_values(tmp_path / "out" / "shifter_sf", ["delay,sf,4.0,ns,extracted"])
    write_values(tmp_path / "out" / "shifter_fs", ["delay,fs,2.0,ns,schematic"])
    text = _table(tmp_path, {"shifter_sf": {"status": "ran", "exit": 1}, "shifter_fs": {"status": "ran", "exit": 1}})
    assert "From the extracted: Level shifter delay." in text
    assert "Every figure is from the schematic" not in text


def test_table_marks_a_skipped_run(tmp_path):
    _config(tmp_path)
    write_values(tmp_path / "out" / "shifter_sf", ["delay,sf,4.0,ns,schematic"])
    text = _table(tmp_path, {"shifter_sf": {"status": "ran", "exit": 1},
                             "shifter_fs": {"status": "skipped", "reason": "benches/shifter.sp does not exist"}})
    assert "     - not run, no deck\n" in text
    assert "not run, benches/shifter.sp does not exist" in text


def test_table_fails_on_a_run_without_values(tmp_path):
    _config(tmp_path)
    write_values(tmp_path / "out" / "shifter_sf", ["delay,sf,4.0,ns,schematic"])
    with pytest.raises(CrossingError, match="shifter_fs"):
        _table(tmp_path, {"shifter_sf": {"status": "ran", "exit": 0}, "shifter_fs": {"status": "ran", "exit": 0}})


def test_table_fails_on_a_run_never_made(tmp_path):
    _config(tmp_path)
    write_values(tmp_path / "out" / "shifter_sf", ["delay,sf,4.0,ns,schematic"])
    with pytest.raises(CrossingError, match="shifter_fs"):
        _table(tmp_path, {"shifter_sf": {"status": "ran", "exit": 0}})


def test_verdicts_keep_missed_and_unmeasured_rows():
    log = ("shifter sf: delay_ns=3.9\n"
           "row delay, met on the schematic: 3.9 ns (at most 20) at sf\n"
           "row gain, missed on the schematic: 61.7 dB (at least 70) at ff_hot_low\n"
           "row rails, not measured: 1 of 1 runs gave no value\n"
           "row unity, measured on the schematic: 1.2 MHz (no limit) at sf\n")
    assert crossings.verdicts(log) == ["row gain, missed on the schematic: 61.7 dB (at least 70) at ff_hot_low",
                                       "row rails, not measured: 1 of 1 runs gave no value"]


def test_plan_covers_each_bench_at_its_crossings():
    runs = crossings.plan()
    assert [run.corner for run in runs if run.bench == "shifter"] == ["slow", "ff_hot_low", "ss_hot_low", "ss_bcs",
                                                                       "ff_wcs", "sf", "fs"]
    assert [run.corner for run in runs if run.bench == "loop"] == ["slow", "ff_hot_low", "ss_hot_low", "ss_bcs",
                                                                    "ff_wcs"]
    assert {run.samples for run in runs if run.bench in ("array", "shifter")} == {10}
    assert {run.samples for run in runs if run.bench in ("loop", "ampstep", "margins")} == {0}
    step = [run for run in runs if run.bench == "step"]
    assert len(step) == 1
    assert step[0].command(crossings.OUT)[:8] == ["signoff", "sim", "signoff/pelta.toml", "step",
                                                  "--corner", "slow", "--at", "vdd=3.6"]


def test_every_crossing_of_the_plan_is_a_corner_of_the_file():
    text = (crossings.ROOT / crossings.CONFIG).read_text()
    corners = {corner["name"]: corner for corner in tomllib.loads(text)["corner"]}
    planned = {run.corner for run in crossings.plan() if run.config == crossings.CONFIG}
    assert planned <= set(corners)
    low_mim = corners["ss_hot_low"]
    assert (low_mim["process"], low_mim["vdd"], low_mim["temp"], low_mim["cap"]) == ("ss", 3.0, 85, "bcs")


def test_margins_runs_probe_the_schematic():
    margins = [run for run in crossings.plan() if run.bench == "margins"]
    assert margins and all("--schematic" in run.command("out") for run in margins)
    assert all("--schematic" not in run.command("out") for run in crossings.plan() if run.bench != "margins")


def test_row_of_another_corner_leaves_the_cell_empty(tmp_path):
    path = write_values(tmp_path, [])
    rows = [{"name": "idd", "figure": "power.idd_ua", "corners": ["tt"]}]
    text, _ = crossings.cell(Run("x", "sf", "c.toml", "power", "sf", 0), rows, crossings.read_values(path))
    assert text == ""


def test_table_names_a_transient_operating_point(tmp_path):
    _config(tmp_path)
    write_values(tmp_path / "out" / "shifter_sf", ["delay,sf,4.0,ns,schematic"])
    write_values(tmp_path / "out" / "shifter_fs", ["delay,fs,2.0,ns,schematic"])
    log = tmp_path / "out" / "shifter_fs" / "spec" / "shifter" / "fs" / "levels.log"
    log.parent.mkdir(parents=True)
    log.write_text("Warning: source stepping failed\nNote: Transient op started\n")
    text = _table(tmp_path, {"shifter_sf": {"status": "ran", "exit": 0}, "shifter_fs": {"status": "ran", "exit": 0}})
    assert "transient operating point in spec/shifter/fs/levels.log" in text
    assert text.count("transient operating point") == 1
