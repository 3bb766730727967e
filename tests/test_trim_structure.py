# ---------------------------------------------------------------------------
# test_trim_structure.py  Refusal of transfers that break the raw DAC's structure
# ---------------------------------------------------------------------------
import os
import re
from pathlib import Path

import pytest

from pelta import trim
from pelta.trim import FALL, FAR, OVERLAP_SLIP, SPAN_SLIP, TrimError

CASES   = Path(__file__).resolve().parent / "cases"
GOOD    = ([CASES / f"trim_good_{number}.csv" for number in (1, 2, 3)]
           + [CASES / "trim_model_tt.csv", CASES / "trim_model_tt_9.csv"])
PITCH   = 0.236
STEP    = 0.001229
OLD_MAP = "old map\n"

# (case, start of the message, codes it names)
BROKEN = [
    ("trim_broken_wrong_reading.csv", "levels far from their neighbours in a segment", "at code 1000$"),
    ("trim_broken_bits_swapped.csv", "levels fall inside a segment", r"at \d+ steps: 65 to 66, 67 to 68, "),
    ("trim_broken_out_of_order.csv", "levels fall inside a segment", "at step 1200 to 1201$"),
    ("trim_broken_short_span.csv", "segment 3 ", r"segment 3 \(codes 768 to 1023\) spans 29\d\.\d\d mV"),
    ("trim_broken_moved_segment.csv", "segments 4 and 5 ",
     r"segments 4 and 5 .* \(codes 1279 and 1280\).*; segments 5 and 6 .* \(codes 1535 and 1536\)"),
    ("trim_broken_displaced_segment.csv", "segments 3 and 4 ",
     r"segments 3 and 4 overlap by 8\d\.\d\d mV \(codes 1023 and 1024\)[^;]*;"
     r" segments 4 and 5 overlap by 7\d\.\d\d mV \(codes 1279 and 1280\)[^;]*$"),
]


def nominal_levels():
    """Eight segments of 256 steps of 1.229 mV, starting 236.0 mV apart."""
    return [(code // 256) * PITCH + (code % 256) * STEP for code in range(2048)]


def moved(levels, codes, volts):
    """LEVELS with those of CODES moved by VOLTS."""
    return [level + volts if code in codes else level for code, level in enumerate(levels)]


def refusal(levels):
    with pytest.raises(TrimError) as caught:
        trim.check_transfer(levels)
    return str(caught.value)


# ---------------------------------------------------------------- good transfers

@pytest.mark.parametrize("path", GOOD, ids=lambda path: path.name)
def test_good_transfers_with_mismatch_and_noise_pass(path):
    trim.check_transfer(trim.read_transfer(path))


def test_the_model_transfer_repeats_levels_under_the_span():
    """The model holds its buffer sweep's lowest point near ground, so ISB
    codes 0 to 2 of segment 0 repeat: they lie under the checked codes."""
    levels = trim.read_transfer(CASES / "trim_model_tt.csv")
    assert levels[16] < levels[15] and levels[32] < levels[31]
    assert trim.checked_runs(levels)[0].start > 47


def test_checked_codes_run_from_the_isb_code_of_one_end_to_that_of_the_other():
    runs = trim.checked_runs(nominal_levels())
    assert runs[0] == range(80, 256) and runs[7] == range(1792, 2000)
    assert runs[1:7] == [range(256 * m, 256 * (m + 1)) for m in range(1, 7)]


def test_a_level_under_the_checked_codes_is_not_checked():
    trim.check_transfer(moved(nominal_levels(), {20}, -0.05))


# ---------------------------------------------------------------- broken transfers

@pytest.mark.parametrize("name, start, codes", BROKEN, ids=[case[0] for case in BROKEN])
def test_a_broken_transfer_is_refused_naming_its_codes(name, start, codes):
    message = refusal(trim.read_transfer(CASES / name))
    assert message.startswith(start)
    assert re.search(codes, message), message


def test_the_wrong_reading_would_move_code_796_by_290_lsb():
    levels = trim.read_transfer(CASES / "trim_broken_wrong_reading.csv")
    good = trim.read_transfer(CASES / "trim_good_1.csv")
    assert levels[1000] == 1.5
    assert trim.choose_map(levels)[796] == 1000
    assert (good[1000] - good[trim.choose_map(good)[796]]) / trim.LSB < -280


def test_the_bit_swap_would_move_half_the_map():
    levels = trim.read_transfer(CASES / "trim_broken_bits_swapped.csv")
    good = trim.read_transfer(CASES / "trim_good_1.csv")
    assert sorted(levels) == sorted(good)
    moves = sum(a != b for a, b in zip(trim.choose_map(levels), trim.choose_map(good)))
    assert 480 <= moves <= 540


def test_the_bit_swap_names_codes_whose_bits_0_and_4_differ():
    message = refusal(trim.read_transfer(CASES / "trim_broken_bits_swapped.csv"))
    named = [int(code) for code in re.findall(r"(\d+) to \d+", message)]
    assert named and all((code & 1) != (code >> 4 & 1) for code in named)


# ---------------------------------------------------------------- thresholds

@pytest.mark.parametrize("sign", [1, -1])
def test_a_level_far_from_its_neighbours_is_named(sign):
    message = refusal(moved(nominal_levels(), {1000}, sign * (FAR + STEP + 1e-4)))
    assert message.startswith("levels far") and message.endswith("at code 1000")


@pytest.mark.parametrize("code", [80, 255, 256, 1999])
def test_a_far_level_at_the_end_of_a_run_is_named_alone(code):
    message = refusal(moved(nominal_levels(), {code}, FAR + STEP + 1e-4))
    assert message.endswith(f"at code {code}")


def test_two_far_levels_are_both_named():
    message = refusal(moved(nominal_levels(), {700, 1500}, -0.1))
    assert message.endswith("at 2 codes: 700, 1500")


def test_a_fall_within_the_noise_passes():
    levels = nominal_levels()
    levels[1001] = levels[1000] - 0.9 * FALL
    trim.check_transfer(levels)
    levels[1001] = levels[1000] - 1.1 * FALL
    assert refusal(levels).endswith("at step 1000 to 1001")


def test_levels_out_of_order_across_segments_pass():
    """Segment 1 starts under the top of segment 0: that is the overlap."""
    levels = nominal_levels()
    assert levels[256] < levels[255]
    trim.check_transfer(levels)


@pytest.mark.parametrize("share, refused", [(0.9, False), (1.1, True)])
def test_a_span_is_held_to_its_tolerance(share, refused):
    """Segment 3 drawn together about its middle, so that each of its
    overlaps moves by half the change of its span."""
    levels = nominal_levels()
    middle = (levels[768] + levels[1023]) / 2
    scale = 1 - share * SPAN_SLIP / (255 * STEP)
    levels = [middle + (level - middle) * scale if code // 256 == 3 else level
              for code, level in enumerate(levels)]
    if refused:
        assert refusal(levels) == (f"segment 3 (codes 768 to 1023) spans {1e3 * 255 * STEP * scale:.2f} mV,"
                                   f" over {1e3 * SPAN_SLIP:.2f} mV from the others' {1e3 * 255 * STEP:.2f} mV")
    else:
        trim.check_transfer(levels)


@pytest.mark.parametrize("share, refused", [(0.9, False), (1.1, True)])
def test_an_overlap_is_held_to_its_tolerance(share, refused):
    levels = moved(nominal_levels(), set(range(1280, 1536)), share * OVERLAP_SLIP)
    if refused:
        message = refusal(levels)
        assert message.startswith("segments 4 and 5 overlap by") and "segments 5 and 6 overlap by" in message
    else:
        trim.check_transfer(levels)


def test_the_displaced_segment_keeps_its_span():
    """Only its two overlaps show a segment read off as a whole."""
    levels = trim.read_transfer(CASES / "trim_broken_displaced_segment.csv")
    good = trim.read_transfer(CASES / "trim_good_1.csv")
    assert levels[1024] == pytest.approx(good[1024] - 0.004, abs=1e-9)
    assert levels[1280] == pytest.approx(good[1280], abs=1e-9)
    assert "spans" not in refusal(levels)


@pytest.mark.parametrize("segment, overlaps", [(0, ["0 and 1"]), (3, ["2 and 3", "3 and 4"]), (7, ["6 and 7"])])
@pytest.mark.parametrize("volts", [0.004, -0.004])
def test_a_segment_read_4_mv_off_is_refused(segment, overlaps, volts):
    levels = moved(nominal_levels(), set(range(256 * segment, 256 * segment + 256)), volts)
    message = refusal(levels)
    assert re.findall(r"segments (\d and \d) overlap", message) == overlaps, message


def test_a_4_mv_displacement_is_refused_over_three_sigma_of_spread():
    """A whole segment read 4 mV off must fail the overlap check even where
    the part's own mismatch moves the overlap 3 sigma the other way."""
    assert 0.004 - 3 * trim.OVERLAP_SPREAD > OVERLAP_SLIP


def test_the_tolerances_sit_over_the_model_spread_and_tester_noise():
    assert SPAN_SLIP == pytest.approx(6 * 0.32e-3 + 60e-6, abs=1e-9)
    assert OVERLAP_SLIP == pytest.approx(6 * 0.22e-3 + 60e-6, abs=1e-9)


def test_ends_out_of_code_order_are_refused():
    levels = nominal_levels()
    levels = levels[1792:] + levels[256:1792] + levels[:256]
    with pytest.raises(TrimError, match="lies above"):
        trim.check_structure(levels)


# ---------------------------------------------------------------- command line

@pytest.mark.parametrize("name, start, codes", BROKEN, ids=[case[0] for case in BROKEN])
@pytest.mark.parametrize("quiet", [False, True])
@pytest.mark.parametrize("old", [False, True])
def test_command_writes_no_map_for_a_broken_transfer(tmp_path, capsys, name, start, codes, quiet, old):
    path = tmp_path / "pelta.hex"
    if old:
        path.write_text(OLD_MAP)
    assert trim.main([str(CASES / name), str(path)] + ["--quiet"] * quiet) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"trim: {start}") and captured.err.count("\n") == 1
    assert re.search(codes, captured.err.rstrip("\n")), captured.err
    assert os.listdir(tmp_path) == (["pelta.hex"] if old else [])
    if old:
        assert path.read_text() == OLD_MAP
