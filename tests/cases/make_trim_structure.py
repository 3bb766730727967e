#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_trim_structure.py  Writes the tester files of good transfers with
# mismatch and of transfers that break the raw DAC's structure
# ---------------------------------------------------------------------------
# Run from the project root; writes tests/cases/trim_good_*.csv and
# tests/cases/trim_broken_*.csv.
#
# A good transfer: one string of 100 unit resistors of 19.67 mV, each off by
# 0.5 % rms; segment m closes taps 12m + i and 12m + i + 1 for ISB code i and
# the interpolator puts LSB code k at k/16 of the pair. Its units' mismatch
# bows each pair by up to 0.3 LSB, its own for each parity of i, and moves
# each (parity, k) by up to 0.02 LSB more; the buffer adds a common offset of
# up to 5 mV and the tester up to 30 uV to each level. Near ground the
# output holds: a pair whose lower tap lies under 50 mV gives the levels of
# a pair at 50 mV.
#
# The broken ones start from trim_good_1.csv, whose seed puts a level of 1.5 V
# nearest the target of code 796, so that the wrong reading takes the
# nearest-level map of that code 290 LSB off.
import math
import random

UNIT, SPREAD, PITCH_UNITS = 19.67e-3, 0.005, 12
LSB = 1.8 / 1023
BOW, UNITS, OFFSET, NOISE, FLOOR = 0.3 * LSB, 0.02 * LSB, 5e-3, 30e-6, 0.05
FOLDER = "tests/cases"
SEEDS = (4, 5, 13)


def good_levels(seed):
    draw = random.Random(seed)
    taps = [0.0]
    for _ in range(7 * PITCH_UNITS + 16):
        taps.append(taps[-1] + UNIT * (1 + draw.gauss(0, SPREAD)))
    bows = [draw.uniform(-BOW, BOW) for parity in (0, 1)]
    errors = {(parity, k): bows[parity] * math.sin(math.pi * k / 16) + draw.uniform(-UNITS, UNITS)
              for parity in (0, 1) for k in range(16)}
    offset = draw.uniform(-OFFSET, OFFSET)
    levels = []
    for code in range(2048):
        m, i, k = code >> 8, (code >> 4) & 15, code & 15
        low, high = taps[PITCH_UNITS * m + i], taps[PITCH_UNITS * m + i + 1]
        if low < FLOOR:
            low, high = FLOOR, FLOOR + UNIT
        levels.append(low + k / 16 * (high - low) + errors[(i % 2, k)] + offset + draw.uniform(-NOISE, NOISE))
    return levels


def wrong_reading(levels):
    """Code 1000 read as 1.5 V."""
    return [1.5 if code == 1000 else level for code, level in enumerate(levels)]


def bits_swapped(levels):
    """Code bits 0 and 4 swapped on the tester."""
    def swapped(code):
        return code ^ 0x11 if (code & 1) != (code >> 4 & 1) else code
    return [levels[swapped(code)] for code in range(2048)]


def out_of_order(levels):
    """The readings of codes 1200 and 1201 exchanged."""
    levels = list(levels)
    levels[1200], levels[1201] = levels[1201], levels[1200]
    return levels


def short_span(levels):
    """Segment 3 drawn together towards its bottom level by a sixteenth, as if
    one of its taps were lost."""
    bottom = levels[768]
    return [bottom + (level - bottom) * 15 / 16 if code >> 8 == 3 else level for code, level in enumerate(levels)]


def moved_segment(levels):
    """Segment 5 read 10 mV high."""
    return [level + 0.010 if code >> 8 == 5 else level for code, level in enumerate(levels)]


def displaced_segment(levels):
    """Segment 4 read 4 mV (2.3 LSB) low, as a tester range change between
    segments would give."""
    return [level - 0.004 if code >> 8 == 4 else level for code, level in enumerate(levels)]


def write(name, levels):
    lines = ["# Written by tests/cases/make_trim_structure.py", "code,volts"]
    lines += [f"{code},{level:.9f}" for code, level in enumerate(levels)]
    with open(f"{FOLDER}/{name}", "w") as stream:
        stream.write("\n".join(lines) + "\n")


good = [good_levels(seed) for seed in SEEDS]
for number, levels in enumerate(good, 1):
    write(f"trim_good_{number}.csv", levels)
for fault in (wrong_reading, bits_swapped, out_of_order, short_span, moved_segment, displaced_segment):
    write(f"trim_broken_{fault.__name__}.csv", fault(good[0]))
