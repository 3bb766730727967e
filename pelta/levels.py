# ---------------------------------------------------------------------------
# levels.py  Raw transfer levels and their largest gap
# ---------------------------------------------------------------------------
"""Raw levels of the three-segment string and the largest gap between them.

A code i of the ISB closes taps i and i+1. Even taps reach conductor CA and
odd taps CB, so the lower tap of the pair sits on CA for even i and on CB for
odd i. The interpolator divides the tap pair into INTERPOLATION equal steps.
"""

import math
import numbers

LSB = 1.8 / 1023
SPAN_LOW = 0.1
SPAN_HIGH = 1.9
INTERPOLATION = 16
UNCOVERED = 1000.0


def volts(values):
    """VALUES as a list of finite floats; ValueError if empty or garbled."""
    if isinstance(values, (str, bytes)):
        raise ValueError("levels must be a sequence of numbers, not text")
    try:
        items = list(values)
    except TypeError as error:
        raise ValueError("levels must be a sequence of numbers") from error
    if not items:
        raise ValueError("no levels")
    for item in items:
        if isinstance(item, bool) or not isinstance(item, numbers.Real):
            raise ValueError(f"level {item!r} is not a number")
        if not math.isfinite(item):
            raise ValueError(f"level {item!r} is not finite")
    return [float(item) for item in items]


def tap_pair(code, ca, cb):
    """(T_i, T_(i+1)) for ISB code CODE, from the voltages of CA and CB."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < 16:
        raise ValueError(f"ISB code {code!r} is not in 0..15")
    ca, cb = volts([ca, cb])
    return (ca, cb) if code % 2 == 0 else (cb, ca)


def pair_levels(lower, upper, steps=INTERPOLATION):
    """The STEPS levels T_i + (k/STEPS)(T_(i+1) - T_i), k = 0 .. STEPS-1."""
    lower, upper = volts([lower, upper])
    return [lower + k * (upper - lower) / steps for k in range(steps)]


def raw_levels(pairs, steps=INTERPOLATION):
    """Every interpolated level of a sequence of (T_i, T_(i+1)) tap pairs."""
    levels = []
    for pair in pairs:
        try:
            lower, upper = pair
        except (TypeError, ValueError) as error:
            raise ValueError(f"tap pair {pair!r} is not two voltages") from error
        levels.extend(pair_levels(lower, upper, steps))
    if not levels:
        raise ValueError("no tap pairs")
    return levels


def gap_lsb(levels, low=SPAN_LOW, high=SPAN_HIGH, lsb=LSB):
    """Largest step, in LSB, between sorted levels that bracket LOW to HIGH.

    The bracket runs from the largest level at or below LOW to the smallest
    level at or above HIGH, both included. A span that no level reaches on
    either side gives UNCOVERED.
    """
    levels = sorted(volts(levels))
    low, high, lsb = volts([low, high, lsb])
    if not low < high or lsb <= 0:
        raise ValueError("the span must rise and the LSB must be positive")

    below = [level for level in levels if level <= low]
    above = [level for level in levels if level >= high]
    if not below or not above:
        return UNCOVERED

    bracket = [level for level in levels if below[-1] <= level <= above[0]]
    widest = max(upper - lower for lower, upper in zip(bracket, bracket[1:]))
    return widest / lsb


def drift_lsb(trim, run, low=SPAN_LOW, high=SPAN_HIGH, lsb=LSB):
    """Largest change of a raw level from TRIM to RUN, in LSB, with gain and
    offset taken out.

    TRIM and RUN hold the same codes in the same order. The codes whose trim
    levels lie nearest LOW and HIGH fix a straight line in each transfer, and
    every level is read as its place along that line. The change is judged
    over the codes whose trim levels lie between the two, and scaled by the
    trim transfer's own span between them.
    """
    trim, run = volts(trim), volts(run)
    if len(trim) != len(run):
        raise ValueError(f"{len(trim)} trim levels against {len(run)} run levels")
    low, high, lsb = volts([low, high, lsb])
    bottom = min(range(len(trim)), key=lambda code: abs(trim[code] - low))
    top = min(range(len(trim)), key=lambda code: abs(trim[code] - high))
    span, run_span = trim[top] - trim[bottom], run[top] - run[bottom]
    if span <= 0 or run_span <= 0 or lsb <= 0:
        raise ValueError("the levels nearest the ends of the span do not rise")

    inside = [code for code in range(len(trim)) if trim[bottom] <= trim[code] <= trim[top]]
    shifts = [(run[code] - run[bottom]) / run_span - (trim[code] - trim[bottom]) / span for code in inside]
    return max(abs(shift) for shift in shifts) * span / lsb
