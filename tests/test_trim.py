# ---------------------------------------------------------------------------
# test_trim.py  Production trim map, figures and map file
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from pelta import trim
from pelta.levels import LSB
from pelta.trim import TrimError

ROOT     = Path(__file__).resolve().parents[1]
CASES    = Path(__file__).resolve().parent / "cases"
SHUFFLED = CASES / "trim_nominal_shuffled.csv"
PITCH    = 0.236
STEP     = 0.001229
OLD_MAP  = "old map\n"


# ---------------------------------------------------------------- transfers

def ideal_levels():
    """0.1 V to 1.9 V in 2047 equal steps of 1023/2047 LSB."""
    return [0.1 + code * 1.8 / 2047 for code in range(2048)]


def ideal_map():
    """Target C lies 2C + C/1023 steps up, so it rounds to 2C below C = 512 and to 2C + 1 from there."""
    return [2 * code + (code >= 512) for code in range(1024)]


def nominal_levels():
    """Eight segments of 256 steps of 1.229 mV, starting 236.0 mV apart."""
    return [(code // 256) * PITCH + (code % 256) * STEP for code in range(2048)]


def nearest_by_segment(levels, target):
    """Rounds TARGET inside every segment and keeps the nearest, the lower level at equal distance."""
    candidates = []
    for segment in range(8):
        step = min(255, max(0, round((target - segment * PITCH) / STEP)))
        code = 256 * segment + step
        candidates.append((abs(levels[code] - target), levels[code], code))
    return min(candidates)[2]


def nominal_map():
    levels = nominal_levels()
    low, high = levels[81], levels[1994]
    inner = [nearest_by_segment(levels, low + (high - low) * code / 1023) for code in range(1, 1023)]
    return [81] + inner + [1994]


def write_transfer(path, levels, header=True):
    lines = (["code,volts"] if header else []) + [f"{code},{level:.9f}" for code, level in enumerate(levels)]
    path.write_text("\n".join(lines) + "\n")
    return path


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed in {output!r}")


# ---------------------------------------------------------------- ideal string

def test_ideal_string_maps_to_its_nearest_codes():
    assert trim.choose_map(ideal_levels()) == ideal_map()


def test_ideal_string_figures():
    result = trim.figures(ideal_levels(), ideal_map())
    assert result.inl_lsb == pytest.approx(511 / 2047, abs=1e-9)
    assert result.dnl_lsb == pytest.approx(1022 / 2047, abs=1e-9)
    assert result.offset_v == pytest.approx(0.0, abs=1e-12)
    assert result.gain_error == pytest.approx(0.0, abs=1e-12)


# ---------------------------------------------------------------- nominal MSB jumps

def test_nominal_transfer_passes_the_checks():
    trim.check_transfer(nominal_levels())


def test_nominal_ends_lie_nearest_the_span_ends():
    code_map = trim.choose_map(nominal_levels())
    assert code_map[0] == 81 and code_map[1023] == 1994
    assert 81 * STEP == pytest.approx(0.099549) and 7 * PITCH + 202 * STEP == pytest.approx(1.900258)


def test_nominal_map_matches_rounding_in_each_segment():
    assert trim.choose_map(nominal_levels()) == nominal_map()


def test_nominal_map_uses_both_segments_of_an_overlap():
    code_map = trim.choose_map(nominal_levels())
    segments = [code // 256 for code in code_map]
    assert sorted(set(segments)) == list(range(8))
    assert any(later < earlier for earlier, later in zip(segments, segments[1:]))


def test_nominal_levels_rise_and_stay_within_half_a_step():
    levels = nominal_levels()
    code_map = trim.choose_map(levels)
    out = [levels[code] for code in code_map]
    low, high = out[0], out[-1]
    assert all(upper >= lower for lower, upper in zip(out, out[1:]))
    assert all(abs(level - (low + (high - low) * code / 1023)) <= STEP / 2 + 1e-12 for code, level in enumerate(out))


def test_nominal_figures():
    levels = nominal_levels()
    result = trim.figures(levels, nominal_map())
    span = levels[1994] - levels[81]
    assert result.offset_v == pytest.approx(81 * STEP - 0.1, abs=1e-12)
    assert result.offset_v < 0
    assert result.gain_error == pytest.approx(span / 1.8 - 1, abs=1e-12)
    assert result.gain_error > 0
    assert 0.30 < result.inl_lsb <= STEP / 2 / (span / 1023)
    assert 0.30 < result.dnl_lsb <= STEP / (span / 1023)


# ---------------------------------------------------------------- shuffled tester file

def test_shuffled_file_holds_the_nominal_levels():
    text = SHUFFLED.read_bytes()
    assert b"\r\n\r\n" in text and b"\r\ncode,volts\r\n" in text and text.startswith(b"# Written by")
    assert trim.read_transfer(SHUFFLED) == pytest.approx(nominal_levels(), abs=1e-12)


def test_comment_lines_are_skipped(tmp_path):
    path = write_transfer(tmp_path / "commented.csv", nominal_levels())
    lines = path.read_text().splitlines()
    lines.insert(0, "# lot 7, wafer 3")
    lines.insert(700, "  # retest from here")
    path.write_text("\n".join(lines) + "\n")
    assert trim.read_transfer(path) == pytest.approx(nominal_levels(), abs=1e-12)


def test_shuffled_file_gives_the_nominal_map():
    assert trim.choose_map(trim.read_transfer(SHUFFLED)) == nominal_map()


def test_file_in_order_without_header_gives_the_same_map(tmp_path):
    path = write_transfer(tmp_path / "plain.csv", nominal_levels(), header=False)
    assert trim.choose_map(trim.read_transfer(path)) == nominal_map()


# ---------------------------------------------------------------- offset and gain

def test_offset_and_gain_within_half_a_step_keep_the_map():
    levels = [0.1 + 0.3e-3 + code * (1.8 - 0.2e-3) / 2047 for code in range(2048)]
    assert trim.choose_map(levels) == ideal_map()
    result = trim.figures(levels, ideal_map())
    assert result.offset_v == pytest.approx(0.3e-3, abs=1e-12)
    assert result.gain_error == pytest.approx(-0.2e-3 / 1.8, abs=1e-12)
    assert result.inl_lsb == pytest.approx(511 / 2047, abs=1e-9)
    assert result.dnl_lsb == pytest.approx(1022 / 2047, abs=1e-9)


def test_transfer_lowered_by_whole_steps_shifts_the_map():
    step = 1.8 / 1960
    levels = [0.1 + (code - 40) * step for code in range(2048)]
    expected = [40 + (2 * code * 1960 + 1023) // 2046 for code in range(1024)]
    assert expected[0] == 40 and expected[1023] == 2000
    assert trim.choose_map(levels) == expected


# ---------------------------------------------------------------- tie rule

def test_rank_puts_the_lower_code_first_among_equal_levels():
    assert trim.rank([0.5, 0.25, 0.5, 0.75]) == ([0.25, 0.5, 0.5, 0.75], [1, 0, 2, 3])


@pytest.mark.parametrize("target, code", [
    (0.375, 9),    # 0.25 and 0.5 equally far: the lower level
    (0.625, 4),    # 0.5 and 0.75 equally far: the lower level, lower raw code of the pair
    (0.5, 4),      # on two equal levels: the lower raw code
    (0.6, 4),
    (0.7, 1),
    (0.0, 9),
    (1.0, 1),
])
def test_nearest_at_equal_distance_takes_the_lower_level(target, code):
    ranked, codes = [0.25, 0.5, 0.5, 0.75], [9, 4, 6, 1]
    assert trim.nearest(ranked, codes, target) == code


def test_equal_levels_in_a_transfer_give_the_lower_raw_code():
    levels = ideal_levels()
    levels[2047], levels[1500] = levels[1500], levels[2047]
    levels[1501] = levels[1500]
    code_map = trim.choose_map(levels)
    assert code_map[1023] == 1500
    assert 1501 not in code_map


# ---------------------------------------------------------------- figures

@pytest.mark.parametrize("errors, inl, dnl", [
    ({500: 0.3, 501: -0.25}, 0.3, 0.55),
    ({500: -0.3, 501: 0.25}, 0.3, 0.55),
    ({500: 0.25, 501: -0.3}, 0.3, 0.55),
    ({500: 0.1, 700: -0.4}, 0.4, 0.4),
])
def test_figures_on_a_known_answer(errors, inl, dnl):
    low, step = 0.101, LSB * (1 - 0.002)
    levels = [low + (code + errors.get(code, 0.0)) * step for code in range(1024)] + [2.5] * 1024
    result = trim.figures(levels, list(range(1024)))
    assert result.inl_lsb == pytest.approx(inl, abs=1e-9)
    assert result.dnl_lsb == pytest.approx(dnl, abs=1e-9)
    assert result.offset_v == pytest.approx(1e-3, abs=1e-12)
    assert result.gain_error == pytest.approx(-0.002, abs=1e-12)


def test_errors_give_each_code_its_own_error():
    low, step = 0.101, LSB * (1 - 0.002)
    errors = {500: 0.3, 501: -0.25, 900: -0.1}
    levels = [low + (code + errors.get(code, 0.0)) * step for code in range(1024)] + [2.5] * 1024
    inl, dnl = trim.errors(levels, list(range(1024)))
    assert len(inl) == 1024 and len(dnl) == 1023
    assert inl[500] == pytest.approx(0.3) and inl[501] == pytest.approx(-0.25) and inl[900] == pytest.approx(-0.1)
    assert inl[0] == pytest.approx(0.0, abs=1e-9) and inl[499] == pytest.approx(0.0, abs=1e-9)
    # dnl[C] is the step from code C to code C + 1
    assert dnl[499] == pytest.approx(0.3) and dnl[500] == pytest.approx(-0.55) and dnl[501] == pytest.approx(0.25)


def test_figures_take_the_line_through_the_mapped_ends():
    levels = [0.1 + code * LSB for code in range(1024)] + [0.0] * 1024
    code_map = list(range(1024))
    code_map[1023] = 1024
    levels[1024] = 1.9 + 2 * LSB
    result = trim.figures(levels, code_map)
    step = (1.8 + 2 * LSB) / 1023
    assert result.gain_error == pytest.approx(2 * LSB / 1.8, abs=1e-12)
    assert result.dnl_lsb == pytest.approx(3 * LSB / step - 1, abs=1e-9)
    assert result.inl_lsb == pytest.approx(1022 * (step - LSB) / step, abs=1e-9)


def test_figures_read_the_levels_they_are_given():
    trim_levels = nominal_levels()
    run_levels = [0.002 + 1.01 * level for level in trim_levels]
    code_map = trim.choose_map(trim_levels)
    at_trim, at_run = trim.figures(trim_levels, code_map), trim.figures(run_levels, code_map)
    assert at_run.inl_lsb == pytest.approx(at_trim.inl_lsb, abs=1e-9)
    assert at_run.dnl_lsb == pytest.approx(at_trim.dnl_lsb, abs=1e-9)
    assert at_run.offset_v == pytest.approx(0.002 + 1.01 * 81 * STEP - 0.1, abs=1e-12)
    assert at_run.gain_error == pytest.approx(1.01 * (trim_levels[1994] - trim_levels[81]) / 1.8 - 1, abs=1e-12)


def test_figures_see_a_segment_that_moved_since_trim():
    trim_levels = nominal_levels()
    code_map = trim.choose_map(trim_levels)
    run_levels = [level + (0.5 * LSB if 3 * 256 <= code < 4 * 256 else 0.0) for code, level in enumerate(trim_levels)]
    assert trim.figures(run_levels, code_map).inl_lsb > trim.figures(trim_levels, code_map).inl_lsb + 0.2


@pytest.mark.parametrize("levels, code_map", [
    ([0.1 + code * LSB for code in range(1023)], list(range(1024))),
    ([0.1] * 2048, list(range(1024))),
    ([0.1 + code * LSB for code in range(2048)], list(range(1023))),
    ([0.1 + code * LSB for code in range(2048)], [1023 - code for code in range(1024)]),
    ([0.1 + code * LSB for code in range(1023)] + [float("nan")], list(range(1024))),
])
def test_figures_refuse_a_map_that_does_not_fit(levels, code_map):
    with pytest.raises(TrimError):
        trim.figures(levels, code_map)


# ---------------------------------------------------------------- checks

def gapped_levels(gap_lsb):
    """Steps of 1023/2047 LSB with one step of GAP_LSB at code 1000."""
    step = 1.8 / 2047
    return [0.1 + code * step + (gap_lsb * LSB - step if code >= 1000 else 0.0) for code in range(2048)]


@pytest.mark.parametrize("levels, message", [
    ([level + 0.11 for level in nominal_levels()], "does not reach 0.1 V"),
    ([0.96 * level for level in nominal_levels()], "does not reach 1.9 V"),
    (gapped_levels(0.86), "largest gap 0.8600 LSB"),
    (nominal_levels()[:2047], "2047 levels"),
    (nominal_levels() + [1.0], "2049 levels"),
    (nominal_levels()[:2047] + [float("inf")], "not finite"),
    ("0.1,0.2", "not text"),
])
def test_check_refuses_a_bad_transfer(levels, message):
    with pytest.raises(TrimError, match=message):
        trim.check_transfer(levels)


def test_check_passes_a_gap_just_inside_the_limit():
    trim.check_transfer(gapped_levels(0.84))


# ---------------------------------------------------------------- tester file

BAD_FILES = [
    ("trim_repeated.csv", 4, "code 0 repeated"),
    ("trim_code_too_high.csv", 3, "code 2048 is outside"),
    ("trim_code_negative.csv", 2, "code -1 is outside"),
    ("trim_code_fraction.csv", 3, "not a whole number"),
    ("trim_code_text.csv", 3, "not a whole number"),
    ("trim_level_text.csv", 3, "not a number"),
    ("trim_level_nan.csv", 3, "not a number"),
    ("trim_level_infinite.csv", 3, "not finite"),
    ("trim_level_empty.csv", 3, "not a number"),
    ("trim_three_columns.csv", 2, "found 3"),
    ("trim_one_column.csv", 2, "found 1"),
    ("trim_empty.csv", None, "no levels"),
    ("trim_header_only.csv", None, "no levels"),
    ("trim_missing.csv", None, "2045 of 2048 codes missing"),
]


@pytest.mark.parametrize("name, line, message", BAD_FILES)
def test_read_refuses_a_bad_file_with_its_place(name, line, message):
    path = CASES / name
    where = f"{path}:{line}:" if line else f"{path}:"
    with pytest.raises(TrimError, match=message) as caught:
        trim.read_transfer(path)
    assert str(caught.value).startswith(where)


def test_read_names_the_one_missing_code(tmp_path):
    path = write_transfer(tmp_path / "short.csv", nominal_levels())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("1000,")) + "\n")
    with pytest.raises(TrimError, match=r"1 of 2048 codes missing \(1000\)"):
        trim.read_transfer(path)


def test_read_refuses_a_header_after_the_data(tmp_path):
    path = write_transfer(tmp_path / "late.csv", nominal_levels(), header=False)
    path.write_text(path.read_text() + "code,volts\n")
    with pytest.raises(TrimError, match=r"late.csv:2049: code 'code' is not a whole number"):
        trim.read_transfer(path)


def test_read_accepts_a_spaced_header_in_capitals(tmp_path):
    path = write_transfer(tmp_path / "spaced.csv", nominal_levels(), header=False)
    path.write_text(" Code , Volts \n" + path.read_text())
    assert trim.read_transfer(path) == pytest.approx(nominal_levels(), abs=1e-12)


@pytest.mark.parametrize("content", [b"code,volts\n0,0.1\xff\n", b"code,volts\n0,0.1\x00\n"])
def test_read_refuses_a_file_that_is_not_text(tmp_path, content):
    path = tmp_path / "binary.csv"
    path.write_bytes(content)
    with pytest.raises(TrimError, match="binary.csv"):
        trim.read_transfer(path)


@pytest.mark.parametrize("name", ["absent.csv", "."])
def test_read_refuses_what_cannot_be_opened(tmp_path, name):
    with pytest.raises(TrimError, match="cannot read"):
        trim.read_transfer(tmp_path / name)


# ---------------------------------------------------------------- map file

def test_map_reads_back_word_for_word(tmp_path):
    code_map = nominal_map()
    path = tmp_path / "pelta.hex"
    trim.write_map(path, code_map)
    lines = path.read_text().splitlines()
    assert lines == [f"{code:03x}" for code in code_map]
    assert lines[0] == "051" and lines[1023] == "7ca"
    assert trim.read_map(path) == code_map
    assert os.listdir(tmp_path) == ["pelta.hex"]


def test_map_words_are_three_hex_digits(tmp_path):
    code_map = [0, 0xA7, 2047] + [5] * 1021
    path = tmp_path / "pelta.hex"
    trim.write_map(path, code_map)
    assert path.read_text().splitlines()[:4] == ["000", "0a7", "7ff", "005"]


def test_write_replaces_an_old_map(tmp_path):
    path = tmp_path / "pelta.hex"
    path.write_text(OLD_MAP)
    trim.write_map(path, ideal_map())
    assert trim.read_map(path) == ideal_map()


@pytest.mark.parametrize("code_map", [
    list(range(1023)),
    list(range(1025)),
    list(range(1023)) + [2048],
    [-1] + list(range(1, 1024)),
    [1.0] + list(range(1, 1024)),
    [True] + list(range(1, 1024)),
    ["12"] + list(range(1, 1024)),
    None,
])
@pytest.mark.parametrize("old", [False, True])
def test_write_refuses_a_bad_map_and_writes_nothing(tmp_path, code_map, old):
    path = tmp_path / "pelta.hex"
    if old:
        path.write_text(OLD_MAP)
    with pytest.raises(TrimError):
        trim.write_map(path, code_map)
    assert os.listdir(tmp_path) == (["pelta.hex"] if old else [])
    if old:
        assert path.read_text() == OLD_MAP


@pytest.mark.parametrize("failure", [KeyboardInterrupt, OSError])
def test_interrupted_write_keeps_the_old_map(tmp_path, monkeypatch, failure):
    path = tmp_path / "pelta.hex"
    path.write_text(OLD_MAP)

    def interrupted(source, target):
        raise failure("stopped")

    monkeypatch.setattr(trim.os, "replace", interrupted)
    with pytest.raises((KeyboardInterrupt, TrimError)):
        trim.write_map(path, ideal_map())
    assert path.read_text() == OLD_MAP
    assert os.listdir(tmp_path) == ["pelta.hex"]


def test_write_into_a_missing_folder_fails(tmp_path):
    with pytest.raises(TrimError, match="cannot write"):
        trim.write_map(tmp_path / "absent" / "pelta.hex", ideal_map())


@pytest.mark.parametrize("text", ["", "051\n" * 1023, "051\n" * 1023 + "800\n", "051\n" * 1023 + "51\n"])
def test_read_map_refuses_a_bad_map(tmp_path, text):
    path = tmp_path / "pelta.hex"
    path.write_text(text)
    with pytest.raises(TrimError):
        trim.read_map(path)


# ---------------------------------------------------------------- command line

def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "pelta.trim", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_writes_the_map_and_prints_its_figures(tmp_path):
    path = tmp_path / "pelta.hex"
    result = run_command(SHUFFLED, path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert trim.read_map(path) == nominal_map()

    expected = trim.figures(nominal_levels(), nominal_map())
    assert figure(result.stdout, "inl_lsb") == pytest.approx(expected.inl_lsb, abs=1e-4)
    assert figure(result.stdout, "dnl_lsb") == pytest.approx(expected.dnl_lsb, abs=1e-4)
    assert figure(result.stdout, "offset_mv") == pytest.approx(-0.451, abs=1e-4)
    assert figure(result.stdout, "gain_error_pct") == pytest.approx(100 * expected.gain_error, abs=1e-4)


def test_command_refuses_a_bad_file_on_one_line(tmp_path):
    path = tmp_path / "pelta.hex"
    path.write_text(OLD_MAP)
    result = run_command(CASES / "trim_level_nan.csv", path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("trim: ") and result.stderr.count("\n") == 1
    assert path.read_text() == OLD_MAP


def full_size_bad_files(folder):
    levels = nominal_levels()
    no_low = write_transfer(folder / "no_low.csv", [level + 0.11 for level in levels])
    no_high = write_transfer(folder / "no_high.csv", [0.96 * level for level in levels])
    gap = write_transfer(folder / "gap.csv", gapped_levels(0.86))
    short = write_transfer(folder / "short.csv", levels)
    short.write_text("".join(line + "\n" for line in short.read_text().splitlines() if not line.startswith("1000,")))
    return [no_low, no_high, gap, short]


@pytest.mark.parametrize("old", [False, True])
def test_command_leaves_no_map_after_any_bad_input(tmp_path, capsys, old):
    inputs = tmp_path / "inputs"
    inputs.mkdir()
    bad = [CASES / name for name, _, _ in BAD_FILES] + full_size_bad_files(inputs) + [tmp_path / "absent.csv"]
    folder = tmp_path / "maps"
    folder.mkdir()
    path = folder / "pelta.hex"

    for transfer in bad:
        if old:
            path.write_text(OLD_MAP)
        assert trim.main([str(transfer), str(path)]) == 1, transfer
        captured = capsys.readouterr()
        assert captured.out == ""
        assert captured.err.startswith("trim: ") and captured.err.count("\n") == 1, captured.err
        assert os.listdir(folder) == (["pelta.hex"] if old else []), transfer
        if old:
            assert path.read_text() == OLD_MAP


@pytest.mark.parametrize("arguments", [[], [str(SHUFFLED)], [str(SHUFFLED), "a.hex", "b.hex"]])
def test_command_with_wrong_arguments_fails_on_one_line(capsys, arguments):
    assert trim.main(arguments) == 1
    error = capsys.readouterr().err
    assert error.startswith("trim: ") and error.count("\n") == 1


def test_command_never_writes_the_map_over_its_transfer(tmp_path, capsys):
    path = write_transfer(tmp_path / "transfer.csv", nominal_levels())
    before = path.read_text()
    assert trim.main([str(path), str(path)]) == 1
    assert "overwrite" in capsys.readouterr().err
    assert path.read_text() == before


def test_help_says_what_each_map_is_for(capsys):
    with pytest.raises(SystemExit) as leaving:
        trim.main(["--help"])
    assert leaving.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    for words in ("all 2048 raw codes", "1024 lines of one 3-digit hex word",
                  "code changes while its output is being read", "once in each overlap",
                  "at most 7 of the 1023 steps", "specification's limits of 0.5 LSB and 0.9 LSB",
                  "no map is written and the exit status is 1"):
        assert words in text
    assert "choose_" not in text
