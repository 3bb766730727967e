# ---------------------------------------------------------------------------
# test_settling.py  Step timing and settling measurements
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from pelta import settling
from pelta.settling import LSB


def exponential(start, final, step, tau, stop=30e-6, points=30001):
    time = np.linspace(0, stop, points)
    value = np.where(time < step, start, final + (start - final) * np.exp(-(time - step) / tau))
    return time, value


# ------------------------------------------------------------ settling time

@pytest.mark.parametrize("start, final", [(0.1, 1.9), (1.9, 0.1)])
def test_exponential_settles_at_known_time(start, final):
    tau = 0.3e-6
    time, value = exponential(start, final, 5e-6, tau)
    settle, level = settling.settle_time(time, value, 5e-6, 30e-6)
    expected = tau * math.log(abs(final - start) / (0.5 * LSB))
    assert settle == pytest.approx(expected, rel=0.01)
    assert level == pytest.approx(final, abs=1e-6)


def test_slower_step_reads_longer():
    fast = settling.settle_time(*exponential(0.1, 1.9, 5e-6, 0.2e-6), 5e-6, 30e-6)[0]
    slow = settling.settle_time(*exponential(0.1, 1.9, 5e-6, 0.4e-6), 5e-6, 30e-6)[0]
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_late_ringing_sets_the_time():
    time, value = exponential(0.1, 1.9, 5e-6, 0.2e-6)
    value = value + np.where((time > 9e-6) & (time < 9.5e-6), 3 * LSB, 0.0)
    settle, _ = settling.settle_time(time, value, 5e-6, 30e-6)
    assert settle == pytest.approx(4.5e-6, abs=2e-9)


def test_output_that_never_moves_reads_zero():
    time = np.linspace(0, 30e-6, 3001)
    settle, level = settling.settle_time(time, np.full_like(time, 0.1), 5e-6, 30e-6)
    assert settle == 0.0 and level == pytest.approx(0.1)


def test_short_window_fails():
    time, value = exponential(0.1, 1.9, 5e-6, 0.2e-6)
    with pytest.raises(ValueError, match="under 10 us"):
        settling.settle_time(time, value, 5e-6, 14.9e-6)


def test_window_past_the_waveform_fails():
    time, value = exponential(0.1, 1.9, 5e-6, 0.2e-6, stop=20e-6)
    with pytest.raises(ValueError):
        settling.settle_time(time, value, 5e-6, 25e-6)


@pytest.mark.parametrize("time, value", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(ValueError):
        settling.settle_time(time, value, 0.0, 1.0)


# ------------------------------------------------------------ means and edges

def test_mean_is_time_weighted():
    time = np.array([0.0, 1.0, 1.001, 4.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert settling.mean_between(time, value, 0.0, 4.0) == pytest.approx(2.9995 / 4, rel=1e-3)


def test_crossings_follow_the_edge_asked():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert list(settling.crossings(time, value, 0.5, rising=True)) == pytest.approx([0.5])
    assert list(settling.crossings(time, value, 0.5, rising=False)) == pytest.approx([2.5])


def clock_and_load(loads, period=1e-6, stop=10e-6, points=100001):
    """Clock rising at 0.5 us, 1.5 us ...; LOAD high over each (start, stop) of LOADS."""
    time = np.linspace(0, stop, points)
    clock = np.where((time % period) >= period / 2, 1.2, 0.0)
    load = np.zeros_like(time)
    for start, end in loads:
        load[(time > start) & (time < end)] = 1.2
    return time, clock, load


def test_update_edge_is_the_one_after_the_load():
    time, clock, load = clock_and_load([(2.2e-6, 3.2e-6), (6.2e-6, 7.2e-6)])
    edges = settling.update_edges(time, clock, load, 0.6)
    assert edges == pytest.approx([3.5e-6, 7.5e-6], abs=1e-9)


def test_update_edge_ignores_falling_clock():
    time, clock, load = clock_and_load([(2.2e-6, 3.2e-6)])
    assert settling.update_edges(time, clock, load, 0.6) == pytest.approx([3.5e-6], abs=1e-9)
    inverted = 1.2 - clock
    assert settling.update_edges(time, inverted, load, 0.6) == pytest.approx([4.0e-6], abs=1e-9)


def test_no_load_fails():
    time, clock, load = clock_and_load([])
    with pytest.raises(ValueError, match="never high"):
        settling.update_edges(time, clock, load, 0.6)


# ------------------------------------------------------------ overshoot

def ringing(start, final, step=5e-6, peak=0.02, stop=30e-6, points=30001):
    """A ramp of 1 us from START to FINAL that goes PEAK past FINAL at its
    end and decays back within 1 us."""
    time = np.linspace(0, stop, points)
    sign = 1.0 if final > start else -1.0
    ramp = np.clip((time - step) / 1e-6, 0.0, 1.0)
    value = start + (final - start) * ramp
    after = (time > step + 1e-6) & (time < step + 2e-6)
    value[after] += sign * peak * np.sin(np.pi * (time[after] - step - 1e-6) / 1e-6)
    return time, value


@pytest.mark.parametrize("start, final, peak", [(0.1, 1.9, 0.02), (1.9, 0.1, 0.084), (0.1, 1.9, 0.084), (1.9, 0.1, 0.02)])
def test_overshoot_has_its_known_size(start, final, peak):
    time, value = ringing(start, final, peak=peak)
    assert settling.overshoot(time, value, 5e-6, 30e-6, final) == pytest.approx(peak, rel=0.01)


def test_kick_against_the_step_is_not_overshoot():
    # a fall with an 18 mV kick up before it moves and a 5 mV undershoot after
    time, value = ringing(1.9, 0.1, peak=0.005)
    kick = (time > 5e-6) & (time < 5.1e-6)
    value[kick] += 0.018
    assert settling.overshoot(time, value, 5e-6, 30e-6, 0.1) == pytest.approx(0.005, rel=0.01)


def test_approach_from_one_side_reads_zero():
    time, value = exponential(1.9, 0.1, 5e-6, 0.3e-6)
    assert settling.overshoot(time, value, 5e-6, 30e-6, 0.1) == 0.0


def test_overshoot_outside_the_waveform_fails():
    time, value = ringing(0.1, 1.9)
    with pytest.raises(ValueError):
        settling.overshoot(time, value, 5e-6, 31e-6, 1.9)
    with pytest.raises(ValueError):
        settling.overshoot(time, np.full_like(time, np.nan), 5e-6, 30e-6, 1.9)
