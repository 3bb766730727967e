# ---------------------------------------------------------------------------
# test_stimulus.py  Decoder input sources of the whole-circuit benches
# ---------------------------------------------------------------------------
import re

import pytest

from pelta import stimulus


def pwl_points(text):
    numbers = [float(word) for word in re.search(r"pwl\(([^)]*)\)", text)[1].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def test_pwl_holds_levels_between_edges():
    points = pwl_points(stimulus.pwl([(0, 0), (1e-6, 1), (3e-6, 1), (4e-6, 0)], 0, 1.2))
    assert level_at(points, 0.5e-6) == 0 and level_at(points, 2e-6) == 1.2 and level_at(points, 5e-6) == 0
    assert level_at(points, 1e-6) == pytest.approx(0.6)


def test_load_spans_its_sampling_edge_alone():
    lines = stimulus.sources([(1, 81), (12, 1994)], 1.2)
    load = pwl_points(next(line for line in lines if line.startswith("vload")))
    edges = [stimulus.edge_time(number) for number in range(20)]
    high = [number for number, edge in enumerate(edges) if level_at(load, edge) > 0.6]
    assert high == [1, 12]


def test_code_bits_are_set_before_their_edge():
    lines = stimulus.sources([(1, 81), (12, 1994)], 1.2)
    for bit in range(11):
        points = pwl_points(next(line for line in lines if line.startswith(f"vcode{bit} ")))
        for number, code in ((1, 81), (12, 1994)):
            expected = 1.2 if (code >> bit) & 1 else 0.0
            assert level_at(points, stimulus.edge_time(number) - 1e-9) == expected


def test_cosim_ports_run_clock_reset_load_then_code_high_bit_first():
    lines = stimulus.sources([(1, 5)], 1.2)
    bridge = next(line for line in lines if line.startswith("aadc"))
    inputs = re.search(r"\[([^\]]*)\]", bridge)[1].split()
    assert inputs[:3] == ["clk", "rst", "load"]
    assert inputs[3:] == [f"code{bit}" for bit in range(10, -1, -1)]
