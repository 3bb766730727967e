#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_trim_nominal.py  Writes the shuffled nominal tester file
# ---------------------------------------------------------------------------
# Run from the project root. The levels are the nominal design's: eight
# segments of 256 steps of 1.229 mV starting 236.0 mV apart. The lines are
# shuffled with a fixed seed and written with CRLF ends, a header and one
# blank line, as a tester may write them.
import random

PITCH, STEP = 0.236, 0.001229
PATH = "tests/cases/trim_nominal_shuffled.csv"

rows = [f"{code},{(code // 256) * PITCH + (code % 256) * STEP:.9f}" for code in range(2048)]
random.Random(2048).shuffle(rows)
rows.insert(1000, "")
lines = ["# Written by tests/cases/make_trim_nominal.py", "code,volts"] + rows
with open(PATH, "w", newline="") as stream:
    stream.write("\r\n".join(lines) + "\r\n")
