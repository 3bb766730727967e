# ---------------------------------------------------------------------------
# powerup.py  Output and supply current through a power-up
# ---------------------------------------------------------------------------
"""Figures of a supply ramp: how far the output passes the level it is held
at, when it reaches that level, and the charge the AVDD pin takes."""

import numpy as np

from .glitch import window
from .settling import LSB, last_outside, mean_between


def rise_above(time, value, start, stop, level):
    """Largest excursion of VALUE above LEVEL from START to STOP, zero if it
    never passes LEVEL."""
    _, values = window(time, value, start, stop)
    return max(0.0, float(values.max() - level))


def peak(time, value, start, stop):
    """Largest VALUE from START to STOP."""
    return float(window(time, value, start, stop)[1].max())


def held_time(time, value, start, stop, level, tolerance=0.5 * LSB):
    """Seconds from START until VALUE last lies beyond TOLERANCE of LEVEL,
    up to STOP. An output still outside at STOP never reached its level,
    which raises ValueError."""
    _, values = window(time, value, start, stop)
    if abs(values[-1] - level) > tolerance:
        raise ValueError(f"the output ends {abs(values[-1] - level) * 1e3:.4g} mV from its level")
    return last_outside(time, value, start, stop, level, tolerance)


def inrush(time, current, start, stop):
    """(peak current, charge) into a supply pin from START to STOP, with
    CURRENT positive into the pin."""
    charge = mean_between(time, current, start, stop) * (stop - start)
    return peak(time, current, start, stop), charge
