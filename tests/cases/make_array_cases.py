#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_array_cases.py  Writes the array bench data files of test_levels
# ---------------------------------------------------------------------------
# Run from the project root, or with a folder to write into. The ideal string
# has a pitch of 0.24 V and taps 20 mV apart; each line holds the scale
# column, segment, code, CA and CB as wrdata writes them. The other files
# spoil it in one way each.
import sys
from pathlib import Path

PITCH, STEP = 0.24, 0.02
FOLDER = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("tests/cases")


def line(values):
    return "".join(f" {value:.10e} " for value in values)


ideal = []
for segment in range(8):
    for code in range(16):
        taps = [segment * PITCH + tap * STEP for tap in (code, code + 1)]
        ca, cb = (taps[0], taps[1]) if code % 2 == 0 else (taps[1], taps[0])
        ideal.append(line([ca, segment, code, ca, cb]))

# line number, counted from 1, and what replaces it
spoilt = {
    "garbled": (41, " 6.4000000000e-01  2.0000000000e+00  8.0000000000e+00  6.40000000e-01 6.6000000000e-01 2.0"),
    "nan": (58, " 1.0e+00  3.0e+00  9.0e+00  nan  1.0e+00 "),
    "repeated": (42, ideal[40]),
    "text": (91, "Error: no such vector v(ca)"),
    "truncated": (128, "2.0000000000e+00 7.0000000000e+00 1.5000000000e+01"),
}

files = {"ideal": ideal, "short": ideal[:100]}
for name, (number, text) in spoilt.items():
    files[name] = ideal[:number - 1] + [text] + ideal[number:]
for name, lines in files.items():
    (FOLDER / f"array_{name}.txt").write_text("\n".join(lines) + "\n")
