# ---------------------------------------------------------------------------
# test_trim_spread.py  Spread of segment spans and overlaps
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import trim_spread  # noqa: E402

PITCH = 0.236
STEP  = 0.001229


def nominal_levels():
    return [(code // 256) * PITCH + (code % 256) * STEP for code in range(2048)]


def shortened(levels, segment, volts):
    """LEVELS with SEGMENT drawn towards its bottom level so that its span is VOLTS shorter."""
    bottom, span = levels[256 * segment], 255 * STEP
    scale = 1 - volts / span
    return [bottom + (level - bottom) * scale if code // 256 == segment else level
            for code, level in enumerate(levels)]


def write(path, levels):
    path.write_text("code,volts\n" + "".join(f"{code},{level:.9f}\n" for code, level in enumerate(levels)))
    return str(path)


# ---------------------------------------------------------------- known answers

def test_a_short_span_shows_in_its_span_and_the_overlap_above():
    spans, overlaps = trim_spread.deviations(shortened(nominal_levels(), 3, 0.5e-3))
    assert spans[(768, 1023)] == pytest.approx(-0.5e-3, abs=1e-9)
    assert all(value == pytest.approx(0, abs=1e-9) for codes, value in spans.items() if codes != (768, 1023))
    assert overlaps[(1023, 1024)] == pytest.approx(-0.5e-3, abs=1e-9)
    assert overlaps[(767, 768)] == pytest.approx(0, abs=1e-9)
    assert sorted(spans) == [(256 * m, 256 * m + 255) for m in range(1, 7)]
    assert len(overlaps) == 7


def test_rms_and_worst_of_one_transfer(capsys, tmp_path):
    path = write(tmp_path / "short.csv", shortened(nominal_levels(), 3, 0.5e-3))
    assert trim_spread.main([path]) == 0
    out = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
    assert out["transfers"] == "1" and out["span_count"] == "6" and out["overlap_count"] == "7"
    assert float(out["span_rms_uv"]) == pytest.approx(500 / math.sqrt(6), abs=0.1)
    assert float(out["overlap_rms_uv"]) == pytest.approx(500 / math.sqrt(7), abs=0.1)
    assert out["span_worst_uv"] == f"500.0  ({path}, codes 768 and 1023)"
    assert out["overlap_worst_uv"] == f"500.0  ({path}, codes 1023 and 1024)"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_is_taken_over_every_transfer_in_either_order(order):
    found = {"small": trim_spread.deviations(shortened(nominal_levels(), 2, 0.3e-3)),
             "large": trim_spread.deviations(shortened(nominal_levels(), 5, -0.6e-3))}
    names = [("small", "large")[index] for index in order]
    span, overlap = trim_spread.spread({name: found[name] for name in names})
    assert span.worst == pytest.approx(0.6e-3, abs=1e-9) and span.where == "large, codes 1280 and 1535"
    assert overlap.worst == pytest.approx(0.6e-3, abs=1e-9) and overlap.where == "large, codes 1535 and 1536"
    assert span.count == 12 and span.rms == pytest.approx(math.sqrt((0.3e-3 ** 2 + 0.6e-3 ** 2) / 12), rel=1e-6)


# ---------------------------------------------------------------- bad input

def test_no_transfer_fails(capsys):
    assert trim_spread.main([]) == 1
    assert capsys.readouterr().err == "trim_spread: no transfers\n"


@pytest.mark.parametrize("name", ["trim_level_text.csv", "trim_missing.csv", "trim_empty.csv", "absent.csv"])
def test_a_garbled_or_missing_transfer_fails(capsys, name):
    assert trim_spread.main([str(CASES / "trim_good_1.csv"), str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("trim_spread: ")


def test_a_transfer_short_of_the_span_fails(capsys, tmp_path):
    path = write(tmp_path / "low.csv", [0.5 * level for level in nominal_levels()])
    assert trim_spread.main([path]) == 1
    assert "does not reach 1.9 V" in capsys.readouterr().err
