# ---------------------------------------------------------------------------
# trim.py  Production trim map from a measured raw transfer
# ---------------------------------------------------------------------------
"""Chooses, for every 10-bit code, the raw code whose measured level lies
nearest its place on the line through the measured end levels, and writes
the map that the chip stores.
"""

import argparse
import bisect
import csv
import math
import numbers
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from pelta.levels import SPAN_HIGH, SPAN_LOW, gap_lsb, volts

RAW_CODES  = 2048
CODES      = 1024
FULL_SCALE = CODES - 1
MAX_GAP    = 0.85
HEADER     = ["code", "volts"]
WHOLE      = re.compile(r"[+-]?\d+")
NUMBER     = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
HEX_WORD   = re.compile(r"[0-9a-fA-F]{3}")


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class Figures:
    inl_lsb: float
    dnl_lsb: float
    offset_v: float
    gain_error: float


# ---------------------------------------------------------------- transfer

def read_transfer(path):
    """The 2048 levels of a tester's `code,volts` file, indexed by raw code.

    Blank lines and lines that start with # are skipped, and one header line
    `code,volts` may come before the first level.
    """
    path = Path(path)
    found = {}
    header_allowed = True
    try:
        with open(path, newline="", encoding="utf-8-sig") as stream:
            reader = csv.reader(stream)
            for row in reader:
                line = reader.line_num
                if not row or (len(row) == 1 and not row[0].strip()) or row[0].lstrip().startswith("#"):
                    continue
                fields = [field.strip() for field in row]
                if header_allowed and [field.lower() for field in fields] == HEADER:
                    header_allowed = False
                    continue
                header_allowed = False

                code, level = parse_row(fields, f"{path}:{line}")
                if code in found:
                    raise TrimError(f"{path}:{line}: code {code} repeated (first on line {found[code][1]})")
                found[code] = (level, line)
    except UnicodeDecodeError as error:
        raise TrimError(f"{path}: not a text file") from error
    except (OSError, csv.Error) as error:
        raise TrimError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from error

    if not found:
        raise TrimError(f"{path}: no levels")
    missing = [code for code in range(RAW_CODES) if code not in found]
    if missing:
        listed = ", ".join(str(code) for code in missing[:5]) + (", ..." if len(missing) > 5 else "")
        raise TrimError(f"{path}: {len(missing)} of {RAW_CODES} codes missing ({listed})")
    return [found[code][0] for code in range(RAW_CODES)]


def parse_row(fields, where):
    """(code, level) of one data line; WHERE names the file and line."""
    if len(fields) != 2:
        raise TrimError(f"{where}: expected 2 columns (code,volts), found {len(fields)}")
    code_text, level_text = fields

    if not WHOLE.fullmatch(code_text):
        raise TrimError(f"{where}: code {code_text!r} is not a whole number")
    code = int(code_text)
    if not 0 <= code < RAW_CODES:
        raise TrimError(f"{where}: code {code} is outside 0 to {RAW_CODES - 1}")

    if not NUMBER.fullmatch(level_text):
        raise TrimError(f"{where}: level {level_text!r} is not a number")
    level = float(level_text)
    if not math.isfinite(level):
        raise TrimError(f"{where}: level {level_text!r} is not finite")
    return code, level


def finite(levels):
    """LEVELS as finite floats, or TrimError."""
    try:
        return volts(levels)
    except ValueError as error:
        raise TrimError(f"transfer: {error}") from error


def transfer(levels):
    """LEVELS as 2048 finite floats, or TrimError."""
    values = finite(levels)
    if len(values) != RAW_CODES:
        raise TrimError(f"transfer holds {len(values)} levels, not {RAW_CODES}")
    return values


def check_transfer(levels):
    """TrimError unless the levels cover the span with no gap over MAX_GAP."""
    values = transfer(levels)
    lowest, highest = min(values), max(values)
    if lowest > SPAN_LOW:
        raise TrimError(f"lowest level {lowest:.6f} V does not reach {SPAN_LOW} V")
    if highest < SPAN_HIGH:
        raise TrimError(f"highest level {highest:.6f} V does not reach {SPAN_HIGH} V")

    gap = gap_lsb(values)
    if gap > MAX_GAP:
        raise TrimError(f"largest gap {gap:.4f} LSB in the span exceeds {MAX_GAP} LSB")


# ---------------------------------------------------------------- map

def rank(levels):
    """(sorted levels, raw code of each); the lower raw code first among equal levels."""
    codes = sorted(range(len(levels)), key=lambda code: (levels[code], code))
    return [levels[code] for code in codes], codes


def nearest(ranked, codes, target):
    """Raw code whose level lies nearest TARGET in the ranked levels.

    At equal distance the lower level wins, and among equal levels the lower
    raw code.
    """
    above = bisect.bisect_left(ranked, target)
    if above == len(ranked):
        index = above - 1
    elif above == 0:
        index = 0
    elif target - ranked[above - 1] <= ranked[above] - target:
        index = above - 1
    else:
        index = above
    index = bisect.bisect_left(ranked, ranked[index])
    return codes[index]


def choose_map(levels):
    """Raw code for each 10-bit code: ends nearest 0.1 V and 1.9 V, the rest
    nearest their place on the line through the two end levels."""
    values = transfer(levels)
    ranked, codes = rank(values)

    bottom = nearest(ranked, codes, SPAN_LOW)
    top = nearest(ranked, codes, SPAN_HIGH)
    low, high = values[bottom], values[top]
    if not high > low:
        raise TrimError(f"the level nearest {SPAN_HIGH} V does not lie above the level nearest {SPAN_LOW} V")

    inner = [nearest(ranked, codes, low + (high - low) * code / FULL_SCALE) for code in range(1, FULL_SCALE)]
    return [bottom] + inner + [top]


def checked_map(code_map, raw_codes=RAW_CODES):
    """CODE_MAP as a list of 1024 ints in 0 .. RAW_CODES-1, or TrimError."""
    try:
        words = list(code_map)
    except TypeError as error:
        raise TrimError("the map is not a sequence of raw codes") from error
    if len(words) != CODES:
        raise TrimError(f"the map holds {len(words)} codes, not {CODES}")
    for code, word in enumerate(words):
        if isinstance(word, bool) or not isinstance(word, numbers.Integral) or not 0 <= word < raw_codes:
            raise TrimError(f"map entry {code} is {word!r}, not a raw code in 0 to {raw_codes - 1}")
    return [int(word) for word in words]


# ---------------------------------------------------------------- figures

def mapped(levels, code_map):
    """The levels of LEVELS that CODE_MAP selects, code 0 first."""
    values = finite(levels)
    return [values[word] for word in checked_map(code_map, len(values))]


def line_errors(out):
    """(INL, DNL) of the mapped levels OUT against the line through their ends."""
    low, high = out[0], out[-1]
    step = (high - low) / FULL_SCALE
    if not step > 0:
        raise TrimError("the mapped end levels do not rise")

    inl = [(level - (low + code * step)) / step for code, level in enumerate(out)]
    dnl = [(upper - lower) / step - 1 for lower, upper in zip(out, out[1:])]
    return inl, dnl


def errors(levels, code_map):
    """(INL, DNL) of every code of CODE_MAP applied to LEVELS, in LSB of the
    line through the levels of the two end codes.

    LEVELS may come from another condition than the one the map was chosen
    at.
    """
    return line_errors(mapped(levels, code_map))


def figures(levels, code_map):
    """Largest INL and DNL, offset and gain error of CODE_MAP applied to LEVELS."""
    out = mapped(levels, code_map)
    inl, dnl = line_errors(out)
    low, high = out[0], out[-1]
    return Figures(inl_lsb=max(abs(value) for value in inl),
                   dnl_lsb=max(abs(value) for value in dnl),
                   offset_v=low - SPAN_LOW,
                   gain_error=(high - low) / (SPAN_HIGH - SPAN_LOW) - 1)


# ---------------------------------------------------------------- map file

def write_map(path, code_map):
    """Writes one 3-digit hex word a line for $readmemh.

    The words go to a temporary file in the same folder, which then replaces
    PATH, so an interrupted run leaves either the old map or the new one.
    """
    words = checked_map(code_map)
    path = Path(path)
    text = "".join(f"{word:03x}\n" for word in words)

    temporary = None
    try:
        handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
        temporary = None
    except OSError as error:
        raise TrimError(f"{path}: cannot write ({error.strerror or error})") from error
    finally:
        if temporary is not None and os.path.exists(temporary):
            os.unlink(temporary)


def read_map(path):
    """The 1024 raw codes of a map file written by write_map."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from error
    words = []
    for line, text in enumerate(lines, 1):
        if not HEX_WORD.fullmatch(text):
            raise TrimError(f"{path}:{line}: {text!r} is not a 3-digit hex word")
        words.append(int(text, 16))
    return checked_map(words)


# ---------------------------------------------------------------- command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise TrimError(message)


def main(argv=None):
    parser = Parser(prog="python3 -m pelta.trim",
                    description="Writes the trim map of a measured raw transfer.")
    parser.add_argument("transfer", help="tester file, one code,volts a line")
    parser.add_argument("map", help="map file to write, one hex word a line")

    try:
        arguments = parser.parse_args(argv)
        if Path(arguments.transfer).resolve() == Path(arguments.map).resolve():
            raise TrimError("the map would overwrite the transfer")
        levels = read_transfer(arguments.transfer)
        check_transfer(levels)
        code_map = choose_map(levels)
        result = figures(levels, code_map)
        write_map(arguments.map, code_map)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"inl_lsb = {result.inl_lsb:.4f}")
    print(f"dnl_lsb = {result.dnl_lsb:.4f}")
    print(f"offset_mv = {1e3 * result.offset_v:.4f}")
    print(f"gain_error_pct = {1e2 * result.gain_error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
