# ---------------------------------------------------------------------------
# test_decode.py  Decoder table reading and static drive sources
# ---------------------------------------------------------------------------
import re

import pytest

from pelta import decode


def table_text(rows=range(2048), reset=True, bad=None):
    lines = ["# test table"]
    if reset:
        lines.append("reset " + "1" * 29 + "0")
    for code in rows:
        bits = format((code * 2654435761) & (2**30 - 1), "030b")
        lines.append(f"{code} {bits}")
    if bad:
        lines.append(bad)
    return "\n".join(lines) + "\n"


def test_table_bits_come_lowest_first(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(table_text())
    rows, reset = decode.read_table(path)
    assert len(rows) == 2048
    assert reset[0] == 0 and all(reset[1:])
    word = (5 * 2654435761) & (2**30 - 1)
    assert rows[5] == tuple((word >> bit) & 1 for bit in range(30))


@pytest.mark.parametrize("text", [
    table_text(rows=range(2047)),
    table_text(reset=False),
    table_text(bad="7 0101"),
    table_text(bad="2048 " + "0" * 30),
    table_text(bad="12 " + "0" * 29 + "x"),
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
    # codes 2, 3, 1, 0 carry bit 0 as 0, 1, 1, 0
    assert points == [(-1, 0), (0.4, 0), (0.6, 1), (2.4, 1), (2.6, 0), (5, 0)]
    steady = " ".join(lines[lines.index("+ )") + 1:lines.index("+ )", lines.index("+ )") + 1) + 1])
    assert "-1, 1" in steady and "0.4" not in steady


def test_inputs_follow_decoder_bit_order():
    assert decode.INPUTS[0] == "msb0" and decode.INPUTS[8] == "tap0"
    assert decode.INPUTS[25] == "lsb0" and decode.INPUTS[29] == "lsbf"
    assert len(decode.INPUTS) == decode.WIDTH
