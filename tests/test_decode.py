# ---------------------------------------------------------------------------
# test_decode.py  Decoder table reading and static drive sources
# ---------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pelta import decode

ROOT = Path(__file__).resolve().parent.parent


def word(code):
    """Active-high control word of raw code {m, i, k}."""
    m, i, k = code >> 8, (code >> 4) & 15, code & 15
    return (1 << m) | (3 << (8 + i)) | ((k ^ (15 * (i & 1))) << 25) | ((i & 1) << 29)


def table_text(rows=range(2048), reset=True, bad=None, value=word):
    lines = ["# test table"]
    if reset:
        lines.append("reset " + format(value(0), "030b"))
    for code in rows:
        lines.append(f"{code} {format(value(code), '030b')}")
    if bad:
        lines.append(bad)
    return "\n".join(lines) + "\n"


def test_table_bits_come_lowest_first(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(table_text())
    rows, reset = decode.read_table(path)
    assert len(rows) == 2048
    # reset is the decode of code 0: msb0, tap0 and tap1
    assert [bit for bit, level in enumerate(reset) if level] == [0, 8, 9]
    # code 1365: m 5, i 5, k 5, so msb5, tap5, tap6, lsb1, lsb3 and lsbf
    assert [bit for bit, level in enumerate(rows[1365]) if level] == [5, 13, 14, 26, 28, 29]


def test_active_low_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(table_text(value=lambda code: word(code) ^ (2**30 - 1)))
    with pytest.raises(ValueError, match="active-high"):
        decode.read_table(path)


@pytest.mark.parametrize("text", [
    table_text(rows=range(2047)),
    table_text(reset=False),
    table_text(bad="7 0101"),
    table_text(bad="2048 " + format(word(0), "030b")),
    table_text(bad="12 " + format(word(12), "030b")),
    table_text(bad="12 " + "0" * 29 + "x"),
    table_text(rows=range(1, 2048), bad="0 " + format(word(0) | 4, "030b")),
    table_text(rows=range(1, 2048), bad="0 " + format(word(0) & ~1, "030b")),
    table_text(rows=range(1, 2048), bad="0 " + format(word(0) | 1 << 12, "030b")),
    "",
])
def test_short_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        decode.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="no decoder table"):
        decode.read_table(tmp_path / "absent.txt")


def test_sweep_source_steps_between_points():
    table = {code: tuple([code % 2] + [1] * 29) for code in range(4)}
    lines = decode.sweep_sources(table, [2, 3, 1, 0])
    source = " ".join(lines[:lines.index("+ )") + 1]).replace("+ ", "")
    numbers = [float(word) for word in re.findall(r"-?\d+\.?\d*", source.split("v(code)")[1])]
    points = list(zip(numbers[0::2], numbers[1::2]))
    # codes 2, 3, 1, 0 carry bit 0 as 0, 1, 1, 0, held on drive0 and through 2 kOhm on msb0
    assert lines[0].startswith("bdrive0 drive0 0 ")
    assert points == [(-1, 0), (0.4, 0), (0.6, 1), (2.4, 1), (2.6, 0), (5, 0)]
    end = lines.index("+ )")
    assert lines[end + 1] == "rdrive0 drive0 msb0 2k"
    steady = " ".join(lines[end + 2:lines.index("+ )", end + 1) + 1])
    assert steady.startswith("bdrive1 drive1 0 ")
    assert "-1, 1" in steady and "0.4" not in steady
    assert sum(line.startswith("rdrive") for line in lines) == decode.WIDTH


def bits(value):
    return tuple((value >> bit) & 1 for bit in range(decode.WIDTH))


def test_sweep_order_takes_the_fewest_changed_bits_next():
    # words 0b0000, 0b0011, 0b0111 and 0b1000 for codes 0 to 3
    table = {0: bits(0b0000), 1: bits(0b0011), 2: bits(0b0111), 3: bits(0b1000)}
    # from 3: 0 differs in one bit, then 1 in two and 2 in one
    assert decode.sweep_order(table, [0, 1, 2, 3]) == [3, 0, 1, 2]
    assert decode.sweep_order(table, [3, 2, 1, 0]) == [3, 0, 1, 2]
    # from 0: 3 differs in one bit and 1 in two, so 3 comes first
    assert decode.sweep_order(table, [0, 1, 2, 3], start=0) == [0, 3, 1, 2]


def test_sweep_order_breaks_ties_by_the_nearest_code():
    table = {5: bits(0b01), 6: bits(0b00), 9: bits(0b11), 2: bits(0b11)}
    # from 6 both 2 and 9 differ in two bits after 5; 5 first, then 2 or 9
    assert decode.sweep_order(table, [2, 5, 6, 9], start=6) == [6, 5, 2, 9]
    # from 5 codes 6 and 9 each differ in one bit; 6 is nearer
    assert decode.sweep_order(table, [9, 6, 5, 2], start=5) == [5, 6, 9, 2]


def test_sweep_order_weighs_a_segment_change_twice():
    msb0, msb1 = 1 << 0, 1 << 1
    taps = (1 << 8) | (1 << 9) | (1 << 10)
    # from code 0, code 1 changes the segment (two MSB bits, weight four)
    # and code 2 three tap bits (weight three)
    table = {0: bits(msb0), 1: bits(msb1), 2: bits(msb0 | taps)}
    assert decode.sweep_order(table, [0, 1, 2], start=0) == [0, 2, 1]


def test_sweep_order_of_the_decoder_table_changes_fewer_bits():
    table = {code: bits(word(code)) for code in range(2048)}
    codes = list(range(512))
    order = decode.sweep_order(table, codes)
    assert sorted(order) == codes and order[0] == 511
    changed = lambda sequence: sum(bin(word(a) ^ word(b)).count("1") for a, b in zip(sequence, sequence[1:]))
    assert changed(order) < 0.7 * changed(codes[::-1])


def test_sweep_order_without_codes_or_with_a_foreign_start_fails():
    table = {0: bits(0), 1: bits(1)}
    with pytest.raises(ValueError, match="no codes"):
        decode.sweep_order(table, [])
    with pytest.raises(ValueError, match="start code 7"):
        decode.sweep_order(table, [0, 1], start=7)
    with pytest.raises(KeyError):
        decode.sweep_order(table, [0, 1, 2])


def test_inputs_follow_decoder_bit_order():
    assert decode.INPUTS[0] == "msb0" and decode.INPUTS[8] == "tap0"
    assert decode.INPUTS[25] == "lsb0" and decode.INPUTS[29] == "lsbf"
    assert len(decode.INPUTS) == decode.WIDTH


def test_words_give_each_code_its_control_word(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text(table_text())
    output = tmp_path / "words.sp"
    decode.write_words(table, output)
    lines = output.read_text().splitlines()
    assert lines[0].startswith("* Generated by pelta/decode.py")
    assert len(lines) == 2049
    assert lines[1] == ".csparam word_0 = 769"
    # code 2047: msb7, tap15, tap16 and lsbf, with k = 15 reversed to no lsb group
    assert lines[2048] == f".csparam word_2047 = {(1 << 7) + (3 << 23) + (1 << 29)}"
    assert lines[1366] == f".csparam word_1365 = {word(1365)}" and word(1365) != word(682)


def test_words_of_a_garbled_table_fail(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text(table_text(rows=range(2047)))
    done = subprocess.run([sys.executable, "-m", "pelta.decode", "--words", str(table), str(tmp_path / "words.sp")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "2047 codes" in done.stderr
    assert not (tmp_path / "words.sp").exists()
