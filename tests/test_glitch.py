# ---------------------------------------------------------------------------
# test_glitch.py  Glitch, recovery and supply-state measurements
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from pelta import glitch, glitchbench, modesbench
from pelta.settling import LSB


# ---------------------------------------------------------------- outside the band

def spike(before, after, height, width=1.0):
    """A step from BEFORE to AFTER at t = 1 with a triangle of HEIGHT past AFTER
    on top, WIDTH wide at its base, then flat to t = 4."""
    sign = 1 if after >= before else -1
    time = [0.0, 1.0, 1.0 + 1e-9, 1.5, 1.5 + width / 2, 1.5 + width, 4.0]
    value = [before, before, after, after, after + sign * height, after, after]
    return np.array(time), np.array(value)


def test_monotonic_step_reads_zero():
    time = np.linspace(0, 4, 401)
    value = np.clip(time - 1, 0, 1)
    assert glitch.outside_band(time, value, 0.5, 4, 0.0, 1.0) == (0.0, 0.0)


@pytest.mark.parametrize("before, after", [(0.0, 1.0), (1.0, 0.0)])
def test_triangle_past_the_band(before, after):
    time, value = spike(before, after, 0.5)
    peak, area = glitch.outside_band(time, value, 0.5, 4, before, after)
    assert peak == pytest.approx(0.5)
    assert area == pytest.approx(0.25)


def test_wider_spike_doubles_the_area():
    time, value = spike(0.0, 1.0, 0.5, width=2.0)
    assert glitch.outside_band(time, value, 0.5, 4, 0.0, 1.0)[1] == pytest.approx(0.5)


def test_kick_the_wrong_way_counts():
    time = np.array([0.0, 1.0, 1.5, 2.0, 4.0])
    value = np.array([1.0, 1.0, 0.6, 2.0, 2.0])
    peak, area = glitch.outside_band(time, value, 0.5, 4, 1.0, 2.0)
    assert peak == pytest.approx(0.4)
    # 0.4 V deep, from 1.0 to 1.5 down and back to the band edge at 1.5 + 0.5 * 0.4 / 1.4
    assert area == pytest.approx(0.5 * 0.4 * (0.5 + 0.5 * 0.4 / 1.4))


def test_crossing_is_split_at_the_band_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.5, 1.5, 1.0])
    peak, area = glitch.outside_band(time, value, 0.0, 3.0, 0.0, 1.0)
    assert peak == pytest.approx(0.5)
    # above 1.0 from t = 1.5 to 3.0, a triangle 0.5 high
    assert area == pytest.approx(0.5 * 1.5 * 0.5)


def test_window_outside_the_waveform_fails():
    time, value = spike(0.0, 1.0, 0.5)
    with pytest.raises(ValueError):
        glitch.outside_band(time, value, 3.0, 5.0, 0.0, 1.0)


def test_garbled_waveform_fails():
    time, value = spike(0.0, 1.0, 0.5)
    value[3] = math.nan
    with pytest.raises(ValueError):
        glitch.outside_band(time, value, 0.5, 4, 0.0, 1.0)


# ---------------------------------------------------------------- steps and deviation

def test_step_glitch_takes_levels_from_the_settled_stretches():
    time, value = spike(0.2, 0.9, 0.1)
    before, after, peak, area = glitch.step_glitch(time, value, 1.0, 4.0, 0.5)
    assert (before, after) == (pytest.approx(0.2), pytest.approx(0.9))
    assert peak == pytest.approx(0.1)
    assert area == pytest.approx(0.05)


def test_step_window_shorter_than_its_settled_stretch_fails():
    time, value = spike(0.0, 1.0, 0.5)
    with pytest.raises(ValueError):
        glitch.step_glitch(time, value, 1.0, 1.2, 0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_deviation_either_way(sign):
    time = np.linspace(0, 2, 201)
    value = 2.5 + sign * 0.01 * np.exp(-((time - 1) / 0.05) ** 2)
    assert glitch.peak_deviation(time, value, 0.5, 1.5, 2.5) == pytest.approx(0.01, rel=1e-3)


# ---------------------------------------------------------------- recovery

def test_recovery_of_a_ramp():
    time = np.array([0.0, 1.0, 3.0, 6.0])
    value = np.array([0.0, 0.0, 2.0, 2.0])
    # within 0.1 of 2.0 from t = 2.9 on, 1.9 after the start at 1.0
    assert glitch.recovery_time(time, value, 1.0, 6.0, 2.0, 0.1) == pytest.approx(1.9)


def test_recovery_against_the_held_level_not_the_final_one():
    time = np.array([0.0, 1.0, 3.0, 6.0])
    value = np.array([0.0, 0.0, 2.0, 2.0])
    with pytest.raises(ValueError):
        glitch.recovery_time(time, value, 1.0, 6.0, 1.0, 0.5 * LSB)


# ---------------------------------------------------------------- closed switches

def test_closed_switches_counts_either_side():
    low, high = np.zeros(5), np.full(5, 3.3)
    lifted = np.array([0, 0, 0.5, 0, 0])
    sagged = np.array([3.3, 3.3, 2.0, 3.3, 3.3])
    assert modesbench.closed_switches([low, low, low], [high, high, high], 3.3) == 0
    assert modesbench.closed_switches([lifted, low, low], [high, high, sagged], 3.3) == 2
    assert modesbench.closed_switches([low, lifted], [sagged, high], 3.3) == 2


def test_closed_switches_needs_both_gates():
    with pytest.raises(ValueError):
        modesbench.closed_switches([np.zeros(3)], [], 3.3)
    with pytest.raises(ValueError):
        modesbench.closed_switches([], [], 3.3)


# ---------------------------------------------------------------- glitch bench plan

def test_nominal_maps_and_steps():
    nearest = [code for code in range(2048)][:1024]
    assert glitchbench.segment_changes(nearest) == 3
    assert glitchbench.kind(0x3f3, 0x402) == "odd-even"
    assert glitchbench.kind(0x402, 0x3f3) == "even-odd"


def test_boundary_steps_are_found_by_kind():
    code_map = [0x3e0, 0x3f0, 0x400, 0x3f2, 0x412, 0x420]
    found = glitchbench.boundary_steps(code_map)
    assert found == {"odd-even": (1, 0x3f0, 0x400), "odd-odd": (3, 0x3f2, 0x412)}


def test_step_checks_direction_and_size():
    glitchbench.checked_step("x", "rise", 1.0, 1.0 + LSB)
    with pytest.raises(ValueError):
        glitchbench.checked_step("x", "fall", 1.0, 1.0 + LSB)
    with pytest.raises(ValueError):
        glitchbench.checked_step("x", "rise", 1.0, 1.0)
    with pytest.raises(ValueError):
        glitchbench.checked_step("x", "rise", 1.0, 1.0 + 5 * LSB)


def test_lsb_steps_are_found_by_kind():
    # raw codes as {segment, isb, lsb}: carry with isb 2 (even) and 3 (odd), a one-group step
    code_map = [0x424, 0x427, 0x428, 0x42b, 0x437, 0x438, 0x440, 0x441]
    found = glitchbench.lsb_steps(code_map, low=0)
    assert found == {"carry_even": (1, 0x427, 0x428), "carry_odd": (4, 0x437, 0x438), "group": (6, 0x440, 0x441)}


def test_lsb_steps_skip_isb_and_segment_steps():
    code_map = [0x42f, 0x430, 0x3f7, 0x508, 0x417, 0x428]
    assert glitchbench.lsb_steps(code_map, low=0) == {}


def test_fixed_step_moves_from_lsb_code_15_to_0():
    code_map = [0x41e, 0x41f, 0x420, 0x4ff, 0x500]
    assert glitchbench.fixed_step(code_map, low=0) == (1, 0x41f, 0x420)
    with pytest.raises(ValueError, match="15 to 0"):
        glitchbench.fixed_step([0x41e, 0x41f, 0x421, 0x4ff, 0x500], low=0)


def test_plan_of_the_nominal_maps_covers_every_class():
    nearest = glitchbench.trim.choose_map(glitchbench.NOMINAL)
    quiet = glitchbench.trim.choose_quiet_map(glitchbench.NOMINAL)
    pairs = glitchbench.plan(nearest, quiet)
    labels = [label for label, *_ in pairs]
    assert labels[:4] == ["isb_even-odd", "isb_fixed", "quiet_odd-odd", "lsb_carry_even"]
    assert {"isb_odd-even", "lsb_carry_odd", "lsb_group"} <= set(labels)
    for label, low, high, group in pairs:
        steps = nearest if label.startswith("nearest_") else quiet
        assert steps.index(low) + 1 == steps.index(high)
        assert group == {"isb": "isb", "lsb": "lsb", "quiet": "boundary", "nearest": "boundary"}[label.split("_")[0]]
    carry = dict((label, (low, high)) for label, low, high, _ in pairs)["lsb_carry_even"]
    assert [code & 15 for code in carry] == [7, 8] and (carry[0] >> 4) & 1 == 0
    kinds = [(label, group) for label, _, _, group in pairs if label.startswith("nearest_")]
    assert kinds and all(group == "boundary" and not label.endswith("odd-odd") for label, group in kinds)


def test_plan_fails_without_an_lsb_kind():
    quiet = glitchbench.trim.choose_quiet_map(glitchbench.NOMINAL)
    nearest = glitchbench.trim.choose_map(glitchbench.NOMINAL)
    broken = [code if code & 15 != 8 else code + 1 for code in quiet]
    with pytest.raises(ValueError, match="carry_even, carry_odd"):
        glitchbench.plan(nearest, broken)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_class_takes_each_figure_apart(order):
    results = [("a", "rise", "isb", 1e-3, 2e-10, 4e-4), ("b", "fall", "isb", 3e-3, 1e-10, 1e-4),
               ("c", "rise", "lsb", 0.5e-3, 5e-11, 2e-4), ("d", "rise", "boundary", 50e-3, 9e-9, 2e-3)][::order]
    worst = glitchbench.worst_by_class(results)
    assert worst["isb"] == pytest.approx([3.0, 0.2, 0.4])
    assert worst["lsb"] == pytest.approx([0.5, 0.05, 0.2])
    assert worst["boundary"] == pytest.approx([50.0, 9.0, 2.0])


def test_worst_by_class_fails_on_a_missing_class():
    with pytest.raises(ValueError, match="lsb"):
        glitchbench.worst_by_class([("a", "rise", "isb", 1e-3, 2e-10, 4e-4), ("d", "rise", "boundary", 5e-2, 9e-9, 2e-3)])
