# ---------------------------------------------------------------------------
# agree.py  Model against whole-macro operating points
# ---------------------------------------------------------------------------
"""The agreement bench. Builds the model's raw transfer from block runs at
the corner, draws raw codes with a fixed seed from those whose model levels
lie inside the span, and compares each with the operating point of the
whole macro at that code. Run by signoff for each corner.
"""

import os
import random
import sys
from pathlib import Path

from pelta import decode
from pelta.levels import LSB, SPAN_HIGH, SPAN_LOW
from pelta.modelbench import CORNER, DataError, block_transfers
from pelta.stepbench import ROOT, levels_in_parts

SEED = 20261220
COUNT = 64
# Codes below and above the span, where the output floors; printed apart
OUTSIDE = (0, 32, 64, 2047)


def draw(levels, count=COUNT, seed=SEED, low=SPAN_LOW, high=SPAN_HIGH):
    """COUNT raw codes, rising, drawn with SEED from those whose levels lie in LOW..HIGH."""
    inside = [code for code, level in enumerate(levels) if low <= level <= high]
    if len(inside) < count:
        raise ValueError(f"only {len(inside)} raw codes lie inside {low} V to {high} V")
    return sorted(random.Random(seed).sample(inside, count))


def worst_error(model_levels, circuit_levels, codes):
    """Largest |model - circuit| over CODES, in LSB, and the code where it falls."""
    if not codes:
        raise ValueError("no codes to compare")
    code = max(codes, key=lambda code: abs(model_levels[code] - circuit_levels[code]))
    return abs(model_levels[code] - circuit_levels[code]) / LSB, code


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    transfers, _ = block_transfers(folder, os.environ)
    predicted = transfers[CORNER]

    codes = draw(predicted)
    table, _ = decode.read_table(ROOT / "build/decode/table.txt")
    measured = levels_in_parts(folder, os.environ, table, sorted(set(codes) | set(OUTSIDE)), 2)
    with open(folder / "agree.txt", "w") as record:
        for code in sorted(measured):
            record.write(f"{code} {predicted[code]:.9f} {measured[code]:.9f}\n")

    error, code = worst_error(predicted, measured, codes)
    outside, outside_code = worst_error(predicted, measured, list(OUTSIDE))
    print(f"error_lsb = {error:.5f}")
    print(f"worst_code = {code}")
    print(f"outside_error_lsb = {outside:.5f}")
    print(f"outside_code = {outside_code}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, DataError) as error:
        sys.exit(f"agree bench: {error}")
