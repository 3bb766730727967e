# ---------------------------------------------------------------------------
# glitch.py  Code-change glitch and supply-state measurements
# ---------------------------------------------------------------------------
"""A code step's glitch is what the output does outside the band between its
settled levels before and after the step: its peak distance from the band
(the excursion) and the area of that distance over time (the glitch area).
A step that moves monotonically from one level to the other reads zero.
"""

import numpy as np

from .settling import LSB, last_outside, mean_between
from .waveform import checked


def window(time, value, start, stop):
    """Samples of VALUE from START to STOP, both ends interpolated in."""
    time, value = checked(time, value)
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise ValueError(f"the window {start:.4g} s to {stop:.4g} s lies outside the waveform")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, value)


def outside_band(time, value, start, stop, before, after):
    """(Peak, area) of VALUE's distance outside the band BEFORE..AFTER."""
    points, levels = window(time, value, start, stop)
    low, high = min(before, after), max(before, after)
    distance = np.maximum(levels - high, 0) + np.maximum(low - levels, 0)

    # A sample pair that crosses a band edge is split at the crossing, so
    # the area is exact for a piecewise-linear waveform.
    area = 0.0
    for index in range(len(points) - 1):
        width = points[index + 1] - points[index]
        first, second = distance[index], distance[index + 1]
        edge = high if max(levels[index], levels[index + 1]) > high else low
        crossing = (first == 0) != (second == 0)
        if crossing:
            share = abs(levels[index] - edge) / abs(levels[index + 1] - levels[index])
            area += (first * share + second * (1 - share)) * width / 2
        else:
            area += (first + second) * width / 2
    return float(distance.max()), float(area)


def peak_deviation(time, value, start, stop, reference):
    """Largest |VALUE - REFERENCE| from START to STOP."""
    _, levels = window(time, value, start, stop)
    return float(np.abs(levels - reference).max())


def step_glitch(time, value, update, end, settle):
    """Excursion and area of the step at UPDATE, whose window ends at END.

    The level before is the mean over SETTLE before UPDATE, the level after
    the mean over SETTLE before END. Returns (before, after, peak, area).
    """
    if end - update <= settle:
        raise ValueError(f"the step window of {(end - update) * 1e9:.4g} ns is no longer than its settled stretch")
    before = mean_between(time, value, update - settle, update)
    after = mean_between(time, value, end - settle, end)
    peak, area = outside_band(time, value, update, end, before, after)
    return before, after, peak, area


def recovery_time(time, value, start, stop, target, tolerance=0.5 * LSB):
    """Seconds from START until VALUE last lies beyond TOLERANCE of TARGET.

    An output still outside the tolerance at STOP has not recovered, which
    raises ValueError.
    """
    _, levels = window(time, value, start, stop)
    if abs(levels[-1] - target) > tolerance:
        raise ValueError(f"the output is {abs(levels[-1] - target) * 1e3:.4g} mV from its level at the end of the window")
    return last_outside(time, value, start, stop, target, tolerance)
