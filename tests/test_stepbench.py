# ---------------------------------------------------------------------------
# test_stepbench.py  Step bench figures from synthetic waveforms
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from pelta.settling import LSB
from pelta import stepbench
from pelta.stepbench import nearest_code, step_figures

PERIOD = 1e-6
STOP = 45e-6


def waveforms(steps, taus, points=90001):
    """Clock rising at 0.5 us + n us; a load at edges 1, 12 and 28; VOUT
    moving to each level of STEPS one edge after its load, with time constant TAUS."""
    time = np.linspace(0, STOP, points)
    clock = np.where((time % PERIOD) >= PERIOD / 2, 1.2, 0.0)
    load = np.zeros_like(time)
    for edge in (1, 12, 28):
        sample = 0.5e-6 + edge * PERIOD
        load[(time > sample - PERIOD / 2) & (time < sample + PERIOD / 2)] = 1.2
    vout = np.full_like(time, steps[0])
    level = steps[0]
    for edge, target, tau in zip((2, 13, 29), steps, taus):
        update = 0.5e-6 + edge * PERIOD
        after = time >= update
        vout[after] = target + (level - target) * np.exp(-(time[after] - update) / tau)
        level = target
    return time, vout, clock, load


def test_rise_and_fall_are_timed_apart():
    time, vout, clock, load = waveforms([0.1, 1.9, 0.1], [0.1e-6, 0.4e-6, 0.2e-6])
    expected = [("rise", 0.1, 1.9), ("fall", 1.9, 0.1)]
    figures, worst = step_figures(time, vout, clock, load, 0.6, expected, STOP)
    (rise, rise_at, rise_window, rise_settle, _, rise_past), (fall, fall_at, _, fall_settle, _, fall_past) = figures
    assert (rise, fall) == ("rise", "fall")
    assert rise_at == pytest.approx(13.5e-6, abs=1e-9) and fall_at == pytest.approx(29.5e-6, abs=1e-9)
    assert rise_window == pytest.approx(16e-6, abs=1e-9)
    assert rise_settle == pytest.approx(0.4e-6 * math.log(1.8 / (0.5 * LSB)), rel=0.01)
    assert fall_settle == pytest.approx(0.2e-6 * math.log(1.8 / (0.5 * LSB)), rel=0.01)
    assert worst < 0.05
    assert rise_past == 0.0 and fall_past == 0.0


def test_undershoot_of_the_fall_is_reported():
    time, vout, clock, load = waveforms([0.1, 1.9, 0.1], [0.1e-6] * 3)
    dip = (time > 30e-6) & (time < 31e-6)
    vout[dip] -= 0.084 * np.sin(np.pi * (time[dip] - 30e-6) / 1e-6)
    figures, _ = step_figures(time, vout, clock, load, 0.6, [("rise", 0.1, 1.9), ("fall", 1.9, 0.1)], STOP)
    assert figures[0][5] == 0.0
    assert figures[1][5] == pytest.approx(0.084, rel=0.01)


def test_slow_fall_is_not_hidden_by_fast_rise():
    time, vout, clock, load = waveforms([0.1, 1.9, 0.1], [0.1e-6, 0.1e-6, 0.5e-6])
    figures, _ = step_figures(time, vout, clock, load, 0.6, [("rise", 0.1, 1.9), ("fall", 1.9, 0.1)], STOP)
    assert figures[1][3] > 2 * figures[0][3]


def test_missing_step_fails_the_levels():
    time, vout, clock, load = waveforms([0.1, 0.1, 0.1], [0.1e-6] * 3)
    figures, worst = step_figures(time, vout, clock, load, 0.6, [("rise", 0.1, 1.9), ("fall", 1.9, 0.1)], STOP)
    assert figures[0][3] == 0.0
    assert worst == pytest.approx(1.8 / LSB, rel=1e-3)


def test_partial_step_fails_the_levels():
    time, vout, clock, load = waveforms([0.1, 1.0, 0.1], [0.1e-6] * 3)
    _, worst = step_figures(time, vout, clock, load, 0.6, [("rise", 0.1, 1.9), ("fall", 1.9, 0.1)], STOP)
    assert worst == pytest.approx(0.9 / LSB, rel=1e-3)


def test_missing_load_fails():
    time, vout, clock, load = waveforms([0.1, 1.9, 0.1], [0.1e-6] * 3)
    load[time > 20e-6] = 0.0
    with pytest.raises(ValueError, match="updates"):
        step_figures(time, vout, clock, load, 0.6, [("rise", 0.1, 1.9), ("fall", 1.9, 0.1)], STOP)


def test_short_last_window_fails():
    time, vout, clock, load = waveforms([0.1, 1.9, 0.1], [0.1e-6] * 3)
    with pytest.raises(ValueError, match="under 10 us"):
        step_figures(time, vout, clock, load, 0.6, [("rise", 0.1, 1.9), ("fall", 1.9, 0.1)], 38e-6)


def test_nearest_code_in_both_orders():
    levels = {9: 0.0978, 10: 0.0995, 11: 0.1012, 12: 0.1030, 13: 0.1048}
    assert nearest_code(levels, [9, 10, 11, 12, 13], 0.1) == 10
    assert nearest_code(levels, [13, 12, 11, 10, 9], 0.1) == 10
    assert nearest_code(levels, [13, 12, 11, 10, 9], 0.1018) == 11


@pytest.mark.parametrize("target", [0.0970, 0.1060])
def test_nearest_code_at_an_end_of_the_candidates_fails(target):
    levels = {9: 0.0978, 10: 0.0995, 11: 0.1012, 12: 0.1030, 13: 0.1048}
    with pytest.raises(ValueError, match="last of its candidates"):
        nearest_code(levels, [9, 10, 11, 12, 13], target)


# Control words of codes 0 to 8 as a binary count: codes 4 and 5 differ in
# one bit, 3 and 4 in three
COUNT = {code: tuple((code >> bit) & 1 for bit in range(30)) for code in range(9)}


def test_levels_come_from_the_sweep_from_the_highest_code_first(monkeypatch, tmp_path):
    seen = []

    def sweep(folder, name, environment, table, order):
        seen.append((name, order))
        return {code: float(code) for code in order}

    monkeypatch.setattr(stepbench, "sweep_levels", sweep)
    levels = stepbench.operating_levels(tmp_path, {}, COUNT, [3, 4, 5])
    assert seen == [("levels", [5, 4, 3])]
    assert levels == {3: 3.0, 4: 4.0, 5: 5.0}


def test_upward_sweep_stands_in_where_the_downward_one_fails(monkeypatch, tmp_path):
    seen = []

    def sweep(folder, name, environment, table, order):
        seen.append(name)
        if name == "levels":
            raise RuntimeError("levels: ngspice failed")
        return {code: 1.0 for code in order}

    monkeypatch.setattr(stepbench, "sweep_levels", sweep)
    assert stepbench.operating_levels(tmp_path, {}, COUNT, [7, 8]) == {7: 1.0, 8: 1.0}
    assert seen == ["levels", "levels_up"]


def test_upward_sweep_starts_from_the_lowest_code(monkeypatch, tmp_path):
    seen = []

    def sweep(folder, name, environment, table, order):
        seen.append((name, order))
        if name == "levels":
            raise RuntimeError("levels: ngspice failed")
        return {code: 1.0 for code in order}

    monkeypatch.setattr(stepbench, "sweep_levels", sweep)
    stepbench.operating_levels(tmp_path, {}, COUNT, [3, 4, 5])
    # from 5: 4 differs in one bit, then 3 in three; from 3: 5 in two, 4 in three
    assert seen == [("levels", [5, 4, 3]), ("levels_up", [3, 5, 4])]


def test_both_sweeps_failing_is_a_failure(monkeypatch, tmp_path):
    def sweep(folder, name, environment, table, order):
        raise RuntimeError(f"{name}: ngspice failed")

    monkeypatch.setattr(stepbench, "sweep_levels", sweep)
    with pytest.raises(RuntimeError, match="levels: ngspice failed; levels_up: ngspice failed"):
        stepbench.operating_levels(tmp_path, {}, COUNT, [1, 2])
