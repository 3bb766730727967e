# ---------------------------------------------------------------------------
# modelbench.py  Model bench: block runs, trim and post-trim figures
# ---------------------------------------------------------------------------
"""The model bench. For one corner and mismatch sample it runs the array and
the interpolating buffer at the corner and at the trim condition, builds the
raw transfer of each from the model, chooses the production map and the
quiet map on the trim transfer and applies each at the corner. Run by
signoff for each corner and sample.
"""

import math
import os
import sys
from pathlib import Path

from pelta import levels, model, trim
from pelta.post.array import DataError, read_taps
from pelta.stepbench import ROOT, run

# ngspice data of the block decks
ARRAY_DECK = ROOT / "benches/array.sp"
WEIGHTS_DECK = ROOT / "benches/weights.sp"
CORNER, TRIM = "corner", "trim"
ARRAY_FILES = {CORNER: "array_levels.txt", TRIM: "array_trim.txt"}
WEIGHTS_FILES = {CORNER: "weights_levels.txt", TRIM: "weights_trim.txt"}
WEIGHT_CODES = 32


def block_deck(title, bench, environment):
    """A block bench deck on the run's models and cells: its body after the title line."""
    body = Path(bench).read_text().split("\n", 1)[1]
    return "\n".join([
        f"* {title}",
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        body,
    ])


# ---------------------------------------------------------------- block runs

def read_buffer(path):
    """A model.Buffer from the weights deck's data file at PATH.

    Each row holds the sweep point, the code c (parity c / 16, LSB code
    c mod 16), the lower tap and VOUT.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error}") from error

    columns = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise DataError(f"{path}:{number}: not numbers") from None
        if len(fields) != 4 or not all(math.isfinite(field) for field in fields):
            raise DataError(f"{path}:{number}: expected four finite columns")
        _, code, low, out = fields
        if code != round(code) or not 0 <= code < WEIGHT_CODES:
            raise DataError(f"{path}:{number}: code {code:g} is not 0..{WEIGHT_CODES - 1}")
        column = columns.setdefault(int(round(code)), {})
        key = round(low, 6)
        if key in column:
            raise DataError(f"{path}:{number}: code {int(code)} at {low:g} V repeated")
        column[key] = out

    if sorted(columns) != list(range(WEIGHT_CODES)):
        raise DataError(f"{path}: {len(columns)} of {WEIGHT_CODES} codes present")
    grid = sorted(columns[0])
    if any(sorted(column) != grid for column in columns.values()):
        raise DataError(f"{path}: the codes were not swept over one grid")
    out = {(code // 16, code % 16): [columns[code][low] for low in grid] for code in columns}
    try:
        return model.Buffer(tuple(grid), out)
    except ValueError as error:
        raise DataError(f"{path}: {error}") from error


def block_transfers(folder, environment):
    """{CORNER: levels, TRIM: levels} of every raw code, and the buffers."""
    run(folder, "array", block_deck("string array taps", ARRAY_DECK, environment))
    run(folder, "weights", block_deck("interpolator weights", WEIGHTS_DECK, environment))
    transfers, buffers = {}, {}
    for condition in (CORNER, TRIM):
        taps = read_taps(folder / ARRAY_FILES[condition])
        buffers[condition] = read_buffer(folder / WEIGHTS_FILES[condition])
        transfers[condition] = model.levels(taps, buffers[condition])
    return transfers, buffers


def write_transfer(path, volts):
    """The transfer as a tester writes it, for trim.read_transfer."""
    lines = ["code,volts"] + [f"{code},{level:.9f}" for code, level in enumerate(volts)]
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- figures

def tested_transfer(folder, volts):
    """VOLTS as the trim reads them from the tester's file in FOLDER; a
    refusal of the trim's checks is reported, not raised."""
    write_transfer(folder / "transfer_trim.csv", volts)
    tested = trim.read_transfer(folder / "transfer_trim.csv")
    try:
        trim.check_transfer(tested)
    except trim.TrimError as error:
        print(f"model bench: the trim would reject this part: {error}", file=sys.stderr)
    return tested


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    transfers, buffers = block_transfers(folder, os.environ)
    write_transfer(folder / "transfer_corner.csv", transfers[CORNER])

    # Production maps on the trim condition's transfer, as the tester writes it
    tested = tested_transfer(folder, transfers[TRIM])
    code_map, quiet_map = trim.choose_map(tested), trim.choose_quiet_map(tested)
    trim.write_map(folder / "map.hex", code_map)
    trim.write_map(folder / "map_quiet.hex", quiet_map)

    at_trim = trim.figures(tested, code_map)
    after = trim.figures(transfers[CORNER], code_map)
    quiet = trim.figures(transfers[CORNER], quiet_map)
    offset, slope = model.buffer_error(buffers[CORNER])
    print(f"gap_lsb = {levels.gap_lsb(transfers[CORNER]):.6f}")
    print(f"trim_gap_lsb = {levels.gap_lsb(tested):.6f}")
    print(f"trim_inl_lsb = {at_trim.inl_lsb:.6f}")
    print(f"inl_lsb = {after.inl_lsb:.6f}")
    print(f"dnl_lsb = {after.dnl_lsb:.6f}")
    print(f"segment_changes = {trim.segment_changes(code_map)}")
    print(f"quiet_inl_lsb = {quiet.inl_lsb:.6f}")
    print(f"quiet_dnl_lsb = {quiet.dnl_lsb:.6f}")
    print(f"quiet_segment_changes = {trim.segment_changes(quiet_map)}")
    print(f"offset_mv = {1e3 * after.offset_v:.5f}")
    print(f"gain_error_pct = {100 * after.gain_error:.5f}")
    print(f"buffer_offset_mv = {1e3 * offset:.5f}")
    print(f"buffer_gain_error_ppm = {1e6 * slope:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, DataError, trim.TrimError) as error:
        sys.exit(f"model bench: {error}")
