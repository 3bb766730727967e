# ---------------------------------------------------------------------------
# array.py  Gap and overlap of the array bench levels
# ---------------------------------------------------------------------------
"""Reads the tap levels that benches/array.sp writes and prints its figures.

Each row of a data file holds a segment m, an ISB code i and the voltages of
CA and CB, after the scale column that wrdata puts first. One file holds the
levels at the run's corner, the other the same sample at the trim condition.
"""

import math
import os
import sys
from pathlib import Path

from pelta import levels

DATA = "array_levels.txt"
TRIM = "array_trim.txt"
LOG = "run.log"
SEGMENTS = 8
CODES = 16


class DataError(Exception):
    pass


def read_taps(path):
    """{(m, i): (T_i, T_(i+1))} for every segment and code, from PATH."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error}") from error

    taps = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError as error:
            raise DataError(f"{path}:{number}: not numbers") from error
        if len(fields) != 5 or not all(math.isfinite(field) for field in fields):
            raise DataError(f"{path}:{number}: expected five finite columns")

        segment, code, ca, cb = fields[1:]
        if segment != int(segment) or code != int(code):
            raise DataError(f"{path}:{number}: segment and code must be whole")
        key = (int(segment), int(code))
        if not (0 <= key[0] < SEGMENTS and 0 <= key[1] < CODES):
            raise DataError(f"{path}:{number}: segment {key[0]}, code {key[1]} out of range")
        if key in taps:
            raise DataError(f"{path}:{number}: segment {key[0]}, code {key[1]} repeated")
        taps[key] = levels.tap_pair(key[1], ca, cb)

    missing = SEGMENTS * CODES - len(taps)
    if missing:
        raise DataError(f"{path}: {missing} of {SEGMENTS * CODES} tap pairs missing")
    return taps


def overlap(taps):
    """Smallest overlap between neighbouring segments, T_16 of m less T_0 of m+1."""
    return min(taps[(m, CODES - 1)][1] - taps[(m + 1, 0)][0] for m in range(SEGMENTS - 1))


def check_log(folder):
    """Fails a run whose operating point fell back to a transient one."""
    log = Path(folder) / LOG
    if log.is_file() and "transient op" in log.read_text(errors="replace").lower():
        raise DataError(f"{log}: an operating point did not converge")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("array: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        check_log(folder)
        taps = read_taps(Path(folder) / DATA)
        trim_taps = read_taps(Path(folder) / TRIM)
        raw = levels.raw_levels(taps[key] for key in sorted(taps))
        trim = levels.raw_levels(trim_taps[key] for key in sorted(trim_taps))
        drift = levels.drift_lsb(trim, raw)
    except (DataError, ValueError) as error:
        print(f"array: {error}", file=sys.stderr)
        return 1

    print(f"gap_lsb = {levels.gap_lsb(raw):.6f}")
    print(f"overlap_mv = {1e3 * overlap(taps):.4f}")
    print(f"drift_lsb = {drift:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
