# ---------------------------------------------------------------------------
# test_levels.py  Raw levels, gap and the array post script
# ---------------------------------------------------------------------------
import math
import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pelta import levels
from pelta.levels import LSB, UNCOVERED

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def ramp(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return [start + k * step for k in range(count)]


def widen(values, index, extra):
    """VALUES with every level from INDEX on raised by EXTRA."""
    return values[:index] + [value + extra for value in values[index:]]


# ------------------------------------------------------------ gap

def test_uniform_ramp_gives_its_step():
    values = ramp(0.0, 2.0, 1.2e-3)
    assert levels.gap_lsb(values) == pytest.approx(1.2e-3 / (1.8 / 1023), rel=1e-6)
    assert levels.gap_lsb(values) == pytest.approx(0.68200, abs=1e-5)


def test_one_wide_step_in_the_span_dominates():
    values = widen(ramp(0.0, 2.0, 1.2e-3), 800, 1.8e-3)
    assert levels.gap_lsb(values) == pytest.approx(3.0e-3 / LSB, rel=1e-6)


def test_wide_steps_outside_the_bracket_do_not_count():
    inner = ramp(0.0995, 1.9007, 1.2e-3)
    assert inner[0] <= 0.1 < inner[1] and inner[-2] < 1.9 <= inner[-1]
    values = [-0.5, 0.0] + inner + [2.2, 3.0]
    assert levels.gap_lsb(values) == pytest.approx(1.2e-3 / LSB, rel=1e-6)


def test_steps_to_the_bracket_levels_count():
    inner = ramp(0.1010, 1.8990, 1.0e-3)
    assert levels.gap_lsb([0.0962] + inner + [1.9000]) == pytest.approx(4.8e-3 / LSB, rel=1e-6)
    assert levels.gap_lsb([0.1000] + inner + [1.9046]) == pytest.approx(5.6e-3 / LSB, rel=1e-6)


def test_a_level_exactly_at_the_span_end_is_the_bracket():
    inner = ramp(0.1010, 1.8990, 1.0e-3)
    values = [0.0, 0.1] + inner + [1.9, 2.5]
    assert levels.gap_lsb(values) == pytest.approx(1.0e-3 / LSB, rel=1e-6)


def test_shuffled_input_gives_the_same_gap():
    values = widen(ramp(0.0, 2.0, 1.2e-3), 500, 0.9e-3)
    shuffled = values[:]
    random.Random(7).shuffle(shuffled)
    assert shuffled != values
    assert levels.gap_lsb(shuffled) == pytest.approx(levels.gap_lsb(values), rel=1e-12)
    assert levels.gap_lsb(values[::-1]) == pytest.approx(2.1e-3 / LSB, rel=1e-6)


@pytest.mark.parametrize("first, second", [(2.0e-3, 3.0e-3), (3.0e-3, 2.0e-3)])
def test_worst_of_two_gaps_whichever_comes_first(first, second):
    values = ramp(0.0, 2.0, 1.0e-3)
    values = widen(values, 400, first - 1.0e-3)
    values = widen(values, 1200, second - 1.0e-3)
    assert levels.gap_lsb(values) == pytest.approx(3.0e-3 / LSB, rel=1e-6)


def test_span_and_lsb_arguments():
    assert levels.gap_lsb([0.0, 1.0, 3.0], low=0.5, high=2.5, lsb=0.5) == pytest.approx(4.0)
    assert levels.gap_lsb([0.0, 1.0, 3.0], low=0.0, high=1.0, lsb=0.25) == pytest.approx(4.0)


@pytest.mark.parametrize("values", [
    ramp(0.101, 2.0, 1.0e-3),
    ramp(0.0, 1.899, 1.0e-3),
    [0.05],
    [1.95],
])
def test_uncovered_span_gives_1000(values):
    assert levels.gap_lsb(values) == UNCOVERED == 1000


@pytest.mark.parametrize("values", [
    [],
    (),
    None,
    "0.5 1.0",
    [0.0, math.nan, 2.0],
    [0.0, math.inf, 2.0],
    [0.0, "1.0", 2.0],
    [0.0, None, 2.0],
    [0.0, True, 2.0],
    [0.0, [1.0], 2.0],
])
def test_empty_or_garbled_levels_fail(values):
    with pytest.raises(ValueError):
        levels.gap_lsb(values)


def test_backwards_span_fails():
    with pytest.raises(ValueError):
        levels.gap_lsb([0.0, 2.0], low=1.9, high=0.1)
    with pytest.raises(ValueError):
        levels.gap_lsb([0.0, 2.0], lsb=0.0)


# ------------------------------------------------------------ tap pairs

def test_even_code_has_its_lower_tap_on_ca():
    assert levels.tap_pair(4, 0.30, 0.32) == (0.30, 0.32)
    assert levels.tap_pair(5, 0.34, 0.32) == (0.32, 0.34)


@pytest.mark.parametrize("code", [-1, 16, 2.0, True, "3"])
def test_tap_pair_rejects_bad_codes(code):
    with pytest.raises(ValueError):
        levels.tap_pair(code, 0.3, 0.32)


def test_pair_levels_divide_the_pair_in_sixteen():
    values = levels.pair_levels(0.100, 0.116)
    assert len(values) == 16
    assert values[0] == pytest.approx(0.100)
    assert values[1] - values[0] == pytest.approx(1.0e-3)
    assert values[-1] == pytest.approx(0.115)


def test_pair_levels_of_a_falling_pair_fall():
    values = levels.pair_levels(0.116, 0.100)
    assert values[1] - values[0] == pytest.approx(-1.0e-3)


def test_raw_levels_join_the_pairs():
    values = levels.raw_levels([(0.0, 0.016), (0.016, 0.048)])
    assert len(values) == 32
    assert values[16] == pytest.approx(0.016)
    assert values[17] - values[16] == pytest.approx(2.0e-3)


@pytest.mark.parametrize("pairs", [[], [(0.0,)], [(0.0, 0.1, 0.2)], [0.5], [("a", 0.1)]])
def test_raw_levels_reject_bad_pairs(pairs):
    with pytest.raises(ValueError):
        levels.raw_levels(pairs)


# ------------------------------------------------------------ post script

def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "pelta.post.array"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(output):
    pairs = (line.split("=") for line in output.splitlines() if "=" in line)
    return {name.strip(): float(value) for name, value in pairs}


def run_case(tmp_path, case, trim_case=None):
    shutil.copy(CASES / case, tmp_path / "array_levels.txt")
    shutil.copy(CASES / (trim_case or case), tmp_path / "array_trim.txt")
    return post(tmp_path)


def test_cases_are_their_generator_output(tmp_path):
    result = subprocess.run([sys.executable, str(CASES / "make_array_cases.py"), str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("array_*.txt"))
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_post_on_ideal_string(tmp_path):
    # pitch 0.24 V, ISB step 20 mV, span 0.32 V
    result = run_case(tmp_path, "array_ideal.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gap_lsb"] == pytest.approx(0.02 / 16 / LSB, abs=1e-5)
    assert values["overlap_mv"] == pytest.approx(80.0, abs=1e-3)
    assert values["drift_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_post_reads_drift_from_the_trim_levels(tmp_path):
    # the run file has tap pair (3, 5) 1 mV higher than the trim file
    trim = (CASES / "array_ideal.txt").read_text().splitlines()
    run = []
    for line in trim:
        fields = line.split()
        if float(fields[1]) == 3 and float(fields[2]) == 5:
            fields[3] = f"{float(fields[3]) + 1e-3:.10e}"
            fields[4] = f"{float(fields[4]) + 1e-3:.10e}"
        run.append(" ".join(fields))
    (tmp_path / "run_levels.txt").write_text("\n".join(run) + "\n")
    shutil.copy(CASES / "array_ideal.txt", tmp_path / "array_trim.txt")
    shutil.copy(tmp_path / "run_levels.txt", tmp_path / "array_levels.txt")
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["drift_lsb"] == pytest.approx(1e-3 / LSB, rel=0.02)


def test_post_fails_without_the_trim_levels(tmp_path):
    shutil.copy(CASES / "array_ideal.txt", tmp_path / "array_levels.txt")
    result = post(tmp_path)
    assert result.returncode != 0
    assert "drift_lsb" not in result.stdout


def test_post_fails_on_garbled_trim_levels(tmp_path):
    result = run_case(tmp_path, "array_ideal.txt", "array_garbled.txt")
    assert result.returncode != 0
    assert "drift_lsb" not in result.stdout


@pytest.mark.parametrize("case", [
    "array_short.txt",
    "array_truncated.txt",
    "array_garbled.txt",
    "array_text.txt",
    "array_nan.txt",
    "array_repeated.txt",
])
def test_post_fails_on_bad_data(tmp_path, case):
    result = run_case(tmp_path, case)
    assert result.returncode != 0
    assert "gap_lsb" not in result.stdout


def test_post_fails_on_missing_data(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0
    assert "gap_lsb" not in result.stdout


def test_post_fails_on_empty_data(tmp_path):
    (tmp_path / "array_levels.txt").write_text("")
    assert post(tmp_path).returncode != 0


def test_post_fails_after_a_transient_operating_point(tmp_path):
    shutil.copy(CASES / "array_ideal.txt", tmp_path / "array_levels.txt")
    shutil.copy(CASES / "array_ideal.txt", tmp_path / "array_trim.txt")
    (tmp_path / "run.log").write_text("Warning: Transient op started\n")
    assert post(tmp_path).returncode != 0


# ------------------------------------------------------------ trim drift

RAMP = [0.05 + 1.0e-3 * code for code in range(2048)]


def test_gain_and_offset_are_not_drift():
    run = [1.02 * level - 0.004 for level in RAMP]
    assert levels.drift_lsb(RAMP, run) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.4e-3, -0.2e-3), (-0.2e-3, 0.4e-3), (-0.4e-3, 0.2e-3)])
def test_largest_shift_is_the_drift(first, second):
    run = list(RAMP)
    run[600] += first
    run[1200] += second
    assert levels.drift_lsb(RAMP, run) == pytest.approx(max(abs(first), abs(second)) / LSB, rel=1e-6)


def test_shift_outside_the_span_is_not_judged():
    run = list(RAMP)
    run[10] += 1e-3
    run[2000] -= 1e-3
    assert levels.drift_lsb(RAMP, run) == pytest.approx(0.0, abs=1e-9)


def test_end_levels_pick_the_line():
    # codes 50 and 1850 lie nearest 0.1 V and 1.9 V; moving one of them tilts
    # the line, and the code halfway between reads half the shift
    run = list(RAMP)
    run[1850] += 0.5e-3
    assert levels.drift_lsb(RAMP, run) == pytest.approx(0.5e-3 / LSB, rel=1e-3)


@pytest.mark.parametrize("trim, run", [(RAMP, RAMP[:-1]), (RAMP, RAMP[::-1]), ([0.5] * 2048, RAMP), (RAMP, [0.5] * 2048), (RAMP, RAMP[:-1] + ["x"])])
def test_drift_rejects_bad_transfers(trim, run):
    with pytest.raises(ValueError):
        levels.drift_lsb(trim, run)
