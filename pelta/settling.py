# ---------------------------------------------------------------------------
# settling.py  Step timing and settling measurements
# ---------------------------------------------------------------------------
"""Settling of the output after a code step, as the step bench defines it.

Settling is timed from the clock edge that updates the decoder's outputs to
the last time the output lies more than the tolerance from its final value,
the mean over the last stretch of the window.
"""

import numpy as np

from .waveform import checked

LSB = 1.8 / 1023
FINAL_WINDOW = 2e-6
SHORTEST_WINDOW = 10e-6


def crossings(time, value, level, rising):
    """Times at which VALUE crosses LEVEL upward (rising) or downward, interpolated."""
    time, value = checked(time, value)
    above = value >= level
    if rising:
        starts = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        starts = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - value[starts]) / (value[starts + 1] - value[starts])
    return time[starts] + share * (time[starts + 1] - time[starts])


def update_edges(time, clock, load, threshold):
    """The clock edges that update the decoder's outputs after each load.

    The register takes the code on the rising clock edge at which LOAD is
    high, and the registered decode follows on the next rising edge.
    """
    time, clock = checked(time, clock)
    _, load = checked(time, load)
    edges = crossings(time, clock, threshold, rising=True)
    taken = [index for index, edge in enumerate(edges) if np.interp(edge, time, load) >= threshold]
    updates = []
    for index in taken:
        if index + 1 >= len(edges):
            raise ValueError(f"no clock edge follows the load at {edges[index]:.4g} s")
        if not updates or edges[index + 1] > updates[-1]:
            updates.append(edges[index + 1])
    if not updates:
        raise ValueError("LOAD is never high at a rising clock edge")
    return updates


def mean_between(time, value, start, stop):
    """Time-weighted mean of VALUE from START to STOP."""
    time, value = checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the stretch {start:.4g} s to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, value)
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(points)) / (stop - start))


def settle_time(time, value, step, stop, tolerance=0.5 * LSB):
    """Seconds from STEP until VALUE last lies beyond TOLERANCE of its final mean.

    The final mean is taken over the last FINAL_WINDOW before STOP. A window
    from STEP to STOP shorter than SHORTEST_WINDOW cannot show settling and
    raises ValueError.
    """
    time, value = checked(time, value)
    if stop - step < SHORTEST_WINDOW * (1 - 1e-9):
        raise ValueError(f"the window after the step is {(stop - step) * 1e6:.3g} us, under 10 us")
    if stop > time[-1] * (1 + 1e-12):
        raise ValueError("the window ends after the waveform")
    final = mean_between(time, value, stop - FINAL_WINDOW, stop)
    return last_outside(time, value, step, stop, final, tolerance), final


def last_outside(time, value, start, stop, target, tolerance):
    """Seconds from START until VALUE last lies beyond TOLERANCE of TARGET,
    up to STOP; zero if it never does."""
    time, value = checked(time, value)
    inside = (time >= start) & (time <= stop)
    window_time, error = time[inside], np.abs(value[inside] - target)
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(window_time):
        return float(window_time[last] - start)
    share = (error[last] - tolerance) / (error[last] - error[last + 1])
    crossed = window_time[last] + share * (window_time[last + 1] - window_time[last])
    return float(crossed - start)


def overshoot(time, value, step, stop, final):
    """Largest excursion of VALUE past FINAL in the direction of the step.

    Only the part of the window after VALUE first reaches FINAL counts, so a
    kick the wrong way at the start of the step is not an overshoot. An
    output that approaches FINAL from one side without reaching it reads zero.
    """
    time, value = checked(time, value)
    if not time[0] <= step < stop <= time[-1] * (1 + 1e-12):
        raise ValueError(f"the window {step:.4g} s to {stop:.4g} s lies outside the waveform")
    inside = (time >= step) & (time <= stop)
    rising = final >= float(np.interp(step, time, value))
    past = value[inside] - final if rising else final - value[inside]
    reached = np.nonzero(past >= 0)[0]
    if len(reached) == 0:
        return 0.0
    return float(past[reached[0]:].max())
