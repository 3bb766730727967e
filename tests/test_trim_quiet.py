# ---------------------------------------------------------------------------
# test_trim_quiet.py  Quiet map: one MSB segment change in each overlap
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from pelta import trim
from pelta.levels import LSB

CASES = Path(__file__).resolve().parent / "cases"
GOOD  = ([CASES / f"trim_good_{seed}.csv" for seed in (1, 2, 3)]
         + [CASES / "trim_model_tt.csv", CASES / "trim_model_tt_9.csv"])
PITCH = 0.236
STEP  = 0.001229

# Grid transfer: raw steps of exactly 1 LSB, segment m starting GRID_PITCH
# codes above m-1, so that the levels of neighbouring segments coincide in
# their overlap and each sits on the target of one 10-bit code. Raw code 10
# lies on 0.1 V and raw code 7 x 256 + 193 on 1.9 V.
GRID_PITCH, GRID_BOTTOM = 120, 10


def nominal_levels():
    """Eight segments of 256 steps of 1.229 mV, starting 236.0 mV apart."""
    return [(code // 256) * PITCH + (code % 256) * STEP for code in range(2048)]


def grid_levels(errors=None):
    """The grid transfer; ERRORS {(segment, 10-bit code): LSB} moves the
    segment's level on that code's target."""
    errors = errors or {}
    levels = []
    for raw in range(2048):
        segment, place = divmod(raw, 256)
        code = GRID_PITCH * segment + place - GRID_BOTTOM
        levels.append(0.1 + (code + errors.get((segment, code), 0.0)) * LSB)
    return levels


def change_codes(code_map):
    """10-bit codes whose segment differs from the code below's."""
    return [code for code in range(1, 1024) if trim.segment(code_map[code]) != trim.segment(code_map[code - 1])]


# ---------------------------------------------------------------- counting

def test_segment_changes_counts_steps_between_segments():
    assert trim.segment_changes([0, 255, 256, 255, 512, 513, 767]) == 3
    assert trim.segment_changes([5] * 1024) == 0
    assert trim.segment_changes([]) == 0


# ---------------------------------------------------------------- nominal string

def test_nominal_quiet_map_changes_segment_seven_times_the_nearest_map_often():
    levels = nominal_levels()
    assert trim.segment_changes(trim.choose_quiet_map(levels)) == 7
    assert 255 <= trim.segment_changes(trim.choose_map(levels)) <= 275


def test_nominal_quiet_map_keeps_the_ends_and_rises_through_the_segments():
    levels = nominal_levels()
    quiet = trim.choose_quiet_map(levels)
    assert quiet[0] == 81 and quiet[1023] == 1994
    segments = [trim.segment(raw) for raw in quiet]
    assert segments == sorted(segments) and sorted(set(segments)) == list(range(8))


def test_nominal_quiet_map_stays_within_half_a_step():
    levels = nominal_levels()
    out = [levels[raw] for raw in trim.choose_quiet_map(levels)]
    low, high = out[0], out[-1]
    assert all(abs(level - (low + (high - low) * code / 1023)) <= STEP / 2 + 1e-12 for code, level in enumerate(out))


# ---------------------------------------------------------------- grid transfer

def test_grid_quiet_map_changes_at_the_bottom_of_each_overlap():
    """Every split is exact, so the lowest change code wins: the first code
    on the upper segment's lowest level."""
    quiet = trim.choose_quiet_map(grid_levels())
    assert change_codes(quiet) == [GRID_PITCH * m - GRID_BOTTOM for m in range(1, 8)]
    assert trim.figures(grid_levels(), quiet).inl_lsb == pytest.approx(0.0, abs=1e-9)


def test_quiet_change_code_keeps_the_worst_error_least():
    """Code 520 misses by 0.3 LSB in segment 4 and code 540 by 0.4 LSB in
    segment 3: only changes from 521 to 540 miss neither."""
    levels = grid_levels({(4, 520): 0.3, (3, 540): 0.4})
    quiet = trim.choose_quiet_map(levels)
    assert change_codes(quiet)[3] == 521
    assert trim.segment(quiet[520]) == 3 and trim.segment(quiet[521]) == 4
    assert trim.figures(levels, quiet).inl_lsb == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("lower, upper, change", [
    (0.2, 0.1, 470),    # 540 in segment 4 misses less than 520 in segment 3: change below 520
    (0.1, 0.2, 541),    # 520 in segment 3 misses less than 540 in segment 4: change above 540
    (0.15, 0.15, 470),  # the same errors either way: the lowest change code
])
def test_quiet_change_code_at_equal_worst_errors(lower, upper, change):
    """Code 560 misses by 0.3 LSB in both segments, so every split has the
    same worst error; code 520 misses by LOWER in segment 3 and code 540 by
    UPPER in segment 4."""
    levels = grid_levels({(3, 560): 0.3, (4, 560): 0.3, (3, 520): lower, (4, 540): upper})
    assert change_codes(trim.choose_quiet_map(levels))[3] == change


def test_quiet_change_code_splits_a_gap():
    """Segment 3 reaches target 500 and segment 4 starts at 504: codes 501 to
    503 lie in the gap, and 502, as far from either, goes up with the lowest
    change code."""
    targets = [float(code) for code in range(1024)]
    lower = trim.Segment([float(level) for level in range(245, 501)], list(range(768, 1024)))
    upper = trim.Segment([float(level) for level in range(504, 760)], list(range(1024, 1280)))
    assert trim.change_code(targets, lower, upper) == 502


def test_quiet_map_refuses_ends_in_falling_segments():
    levels = nominal_levels()
    levels = levels[1792:] + levels[256:1792] + levels[:256]
    with pytest.raises(trim.TrimError):
        trim.choose_quiet_map(levels)


# ---------------------------------------------------------------- good transfers

@pytest.mark.parametrize("path", GOOD, ids=lambda path: path.name)
def test_quiet_map_of_a_good_transfer(path):
    levels = trim.read_transfer(path)
    quiet, nearest = trim.choose_quiet_map(levels), trim.choose_map(levels)
    assert quiet[0] == nearest[0] and quiet[1023] == nearest[1023]
    assert trim.segment_changes(quiet) == 7 < trim.segment_changes(nearest)
    result = trim.figures(levels, quiet)
    assert result.inl_lsb <= 0.5 and result.dnl_lsb <= 0.9


@pytest.mark.parametrize("path", GOOD, ids=lambda path: path.name)
def test_each_quiet_code_is_nearest_its_target_in_its_segment(path):
    levels = trim.read_transfer(path)
    quiet = trim.choose_quiet_map(levels)
    low, high = levels[quiet[0]], levels[quiet[-1]]
    for code in range(1, 1023):
        target = low + (high - low) * code / 1023
        start = trim.segment(quiet[code]) * 256
        best = min(abs(level - target) for level in levels[start:start + 256])
        assert abs(levels[quiet[code]] - target) == best


@pytest.mark.parametrize("path", GOOD, ids=lambda path: path.name)
def test_each_quiet_change_lies_in_its_overlap(path):
    levels = trim.read_transfer(path)
    quiet = trim.choose_quiet_map(levels)
    low, high = levels[quiet[0]], levels[quiet[-1]]
    for upper, code in enumerate(change_codes(quiet), 1):
        target = low + (high - low) * code / 1023
        lower_top = max(levels[(upper - 1) * 256:upper * 256])
        upper_bottom = min(levels[upper * 256:(upper + 1) * 256])
        assert upper_bottom - LSB <= target <= lower_top + LSB


# ---------------------------------------------------------------- command line

@pytest.mark.parametrize("quiet, changes", [(False, None), (True, 7)])
def test_command_writes_the_chosen_map_and_its_segment_changes(tmp_path, capsys, quiet, changes):
    path = tmp_path / "pelta.hex"
    assert trim.main([str(GOOD[0]), str(path)] + ["--quiet"] * quiet) == 0
    levels = trim.read_transfer(GOOD[0])
    expected = trim.choose_quiet_map(levels) if quiet else trim.choose_map(levels)
    assert trim.read_map(path) == expected
    printed = capsys.readouterr().out
    assert f"segment_changes = {changes or trim.segment_changes(expected)}\n" in printed
    assert f"inl_lsb = {trim.figures(levels, expected).inl_lsb:.4f}\n" in printed
