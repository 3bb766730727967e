# ---------------------------------------------------------------------------
# transfer.py  Gap of the whole-circuit raw transfer
# ---------------------------------------------------------------------------
"""Reads the 2048 output levels that the transfer deck swept and prints the
largest gap of the sorted raw transfer over the output span.
"""

import os
import sys
from pathlib import Path

from pelta.levels import gap_lsb
from pelta.waveform import read_wrdata

CODES = 2048


def main(folder):
    sweep, (levels,) = read_wrdata(Path(folder) / "transfer.dat", 1)
    if len(levels) != CODES or any(abs(point - code) > 1e-6 for code, point in enumerate(sweep)):
        raise ValueError(f"the sweep holds {len(levels)} points, not codes 0 to {CODES - 1} in order")
    print(f"gap_lsb = {gap_lsb(levels):.4f}")
    print(f"vout_code0_v = {levels[0]:.6f}\nvout_code2047_v = {levels[-1]:.6f}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (ValueError, KeyError) as error:
        sys.exit(f"transfer: {error}")
