# ---------------------------------------------------------------------------
# test_trim_installed.py  The installed command pelta-trim, run outside the clone
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from pelta import trim

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def outside(tmp_path):
    """A folder outside the clone, holding copies of a good and a broken case."""
    assert ROOT not in tmp_path.parents
    for name in ("trim_good_1.csv", "trim_broken_wrong_reading.csv"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def pelta_trim(folder, *arguments):
    """pelta-trim found on the PATH, run in FOLDER with an empty HOME and no PYTHONPATH."""
    command = shutil.which("pelta-trim")
    assert command, "pelta-trim is not installed: run make"
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    environment["HOME"] = ""
    return subprocess.run([command, *arguments], cwd=folder, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("quiet", [False, True])
def test_installed_command_writes_the_map_from_any_folder(outside, quiet):
    result = pelta_trim(outside, "trim_good_1.csv", "pelta.hex", *["--quiet"] * quiet)
    assert result.returncode == 0, result.stderr
    levels = trim.read_transfer(outside / "trim_good_1.csv")
    expected = trim.choose_quiet_map(levels) if quiet else trim.choose_map(levels)
    assert trim.read_map(outside / "pelta.hex") == expected
    assert f"segment_changes = {trim.segment_changes(expected)}\n" in result.stdout


def test_installed_command_refuses_a_broken_transfer_naming_the_code(outside):
    result = pelta_trim(outside, "trim_broken_wrong_reading.csv", "pelta.hex")
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("trim: levels far") and result.stderr.endswith("at code 1000\n")
    assert not (outside / "pelta.hex").exists()


def test_installed_command_prints_its_help(outside):
    result = pelta_trim(outside, "--help")
    assert result.returncode == 0 and result.stderr == ""
    assert result.stdout.startswith("usage: pelta-trim [-h] [--quiet] transfer map\n")
    assert "--quiet" in result.stdout and "once in each overlap" in " ".join(result.stdout.split())
