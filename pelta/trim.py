# ---------------------------------------------------------------------------
# trim.py  Production trim map from a measured raw transfer
# ---------------------------------------------------------------------------
"""Chooses, for every 10-bit code, the raw code whose measured level lies
nearest its place on the line through the measured end levels, and writes
the map that the chip stores. The quiet map keeps each code in one MSB
segment and changes segment once in each overlap.

Raw code s = {m, i, k}: m = s[10:8] is the MSB segment, i = s[7:4] the ISB
code and k = s[3:0] the LSB code. Inside a segment the levels rise with
s[7:0] by one raw step, a sixteenth of a tap step of the string; segment
m+1 starts twelve tap steps above segment m, so the top 64 raw codes of m
overlap the bottom 64 of m+1. A transfer that breaks this structure is
refused.
"""

import argparse
import bisect
import csv
import math
import numbers
import os
import re
import statistics
import sys
import tempfile
from dataclasses import dataclass
from itertools import accumulate
from pathlib import Path

from pelta.levels import LSB, SPAN_HIGH, SPAN_LOW, gap_lsb, volts

RAW_CODES  = 2048
CODES      = 1024
FULL_SCALE = CODES - 1
MAX_GAP    = 0.85
HEADER     = ["code", "volts"]
WHOLE      = re.compile(r"[+-]?\d+")
NUMBER     = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
HEX_WORD   = re.compile(r"[0-9a-fA-F]{3}")

# Structure of the raw DAC
SEGMENT_CODES = 256         # raw codes of one MSB segment
SEGMENTS      = RAW_CODES // SEGMENT_CODES
ISB_CODES     = 16          # raw codes of one tap pair
NOISE         = 30e-6       # largest tester error of one averaged level

# A good level lies within the interpolator's error (a few 0.1 LSB) of its
# place, and so do its neighbours, so where they put it misses by 1 LSB at
# most; 2 LSB (2.9 raw steps) off is a wrong reading.
FAR = 2 * LSB
# The interpolator moves one unit from the lower tap to the upper one per
# code, so levels rise; two readings 30 uV off each can seem to fall 60 uV.
FALL = 2 * NOISE
# Spans and overlaps are held to the median of the other segments'. Over
# 50 trim transfers of the model bench (30 mismatch samples at tt, samples
# 1 to 10 again at slow and fast) a span lies 0.315 mV rms from it (1.14 mV
# worst) and an overlap 0.213 mV rms (0.63 mV), by tools/trim_spread.py.
# Six times that, rounded up, fails a good part's 13 checks less than once
# in 10^7 were the spread normal. The 60 uV added is the tester's noise on
# the two levels of each difference. A segment read 4 mV off moves two
# overlaps by 4 mV.
SPREAD_SIGMAS  = 6
SPAN_SPREAD    = 0.32e-3
OVERLAP_SPREAD = 0.22e-3
SPAN_SLIP      = SPREAD_SIGMAS * SPAN_SPREAD + 2 * NOISE
OVERLAP_SLIP   = SPREAD_SIGMAS * OVERLAP_SPREAD + 2 * NOISE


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
    """TrimError unless the levels keep the structure of the raw DAC and
    cover the span with no gap over MAX_GAP."""
    values = transfer(levels)
    check_structure(values)
    check_cover(values)


def check_cover(values):
    """TrimError unless VALUES cover the span with no gap over MAX_GAP."""
    lowest, highest = min(values), max(values)
    if lowest > SPAN_LOW:
        raise TrimError(f"lowest level {lowest:.6f} V does not reach {SPAN_LOW} V")
    if highest < SPAN_HIGH:
        raise TrimError(f"highest level {highest:.6f} V does not reach {SPAN_HIGH} V")

    gap = gap_lsb(values)
    if gap > MAX_GAP:
        raise TrimError(f"largest gap {gap:.4f} LSB in the span exceeds {MAX_GAP} LSB")


# ---------------------------------------------------------------- structure

def check_structure(values):
    """TrimError naming the codes whose levels lie far from their neighbours
    or fall inside a segment, or the segments whose span or overlap lies
    more than SPAN_SLIP or OVERLAP_SLIP from the others'."""
    runs = checked_runs(values)
    far = far_codes(values, runs)
    if far:
        raise TrimError(f"levels far from their neighbours in a segment (over {1e3 * FAR:.2f} mV off)"
                        f" at {named('code', far)}")
    falls = [f"{code} to {code + 1}" for code in falling_codes(values, runs)]
    if falls:
        raise TrimError(f"levels fall inside a segment (by over {1e6 * FALL:.0f} uV) at {named('step', falls)}")
    slips = span_slips(values, runs) + overlap_slips(values, runs)
    if slips:
        raise TrimError("; ".join(slips))


def checked_runs(values):
    """The raw codes of each segment that are checked, from the ISB code of
    the lower end code to that of the upper one.

    The rest lies outside the span, and near ground the output does not
    follow the string.
    """
    bottom, top = end_codes(values)
    if bottom > top:
        raise TrimError(f"the code nearest {SPAN_LOW} V, {bottom}, lies above the one nearest {SPAN_HIGH} V, {top}")
    first, stop = bottom - bottom % ISB_CODES, top - top % ISB_CODES + ISB_CODES
    return [range(max(first, start), min(stop, start + SEGMENT_CODES))
            for start in range(0, RAW_CODES, SEGMENT_CODES)]


def far_codes(values, runs):
    """Codes whose level lies more than FAR from where each of its two nearest
    neighbours in its run puts it, a median step of the run per code apart."""
    far = []
    for run in runs:
        if len(run) > 2:
            step = statistics.median(values[code + 1] - values[code] for code in run[:-1])
            far += [code for code in run
                    if all(abs(values[code] - values[near] - (code - near) * step) > FAR
                           for near in neighbours(code, run))]
    return far


def neighbours(code, run):
    """The two codes of RUN nearest CODE: one each side, or the next two at an end."""
    if code == run[0]:
        return code + 1, code + 2
    if code == run[-1]:
        return code - 1, code - 2
    return code - 1, code + 1


def falling_codes(values, runs):
    """Codes of a run whose next level lies more than FALL under their own."""
    return [code for run in runs for code in run[:-1] if values[code + 1] < values[code] - FALL]


def spans(values, runs):
    """{(bottom code, top code): top level less bottom level} of each segment
    checked whole."""
    return {(run[0], run[-1]): values[run[-1]] - values[run[0]] for run in runs if len(run) == SEGMENT_CODES}


def overlaps(values, runs):
    """{(top code, bottom code): top level of a segment less bottom level of
    the next} of each pair of neighbouring checked segments."""
    pairs = [(lower[-1], upper[0]) for lower, upper in zip(runs, runs[1:])
             if lower and upper and upper[0] == lower[-1] + 1]
    return {(top, bottom): values[top] - values[bottom] for top, bottom in pairs}


def deviations(sizes):
    """{key: (size, median of the others)} of each of SIZES that has others."""
    found = {}
    for key, size in sizes.items():
        others = [other for name, other in sizes.items() if name != key]
        if others:
            found[key] = (size, statistics.median(others))
    return found


def span_slips(values, runs):
    """What is wrong with the span of each segment checked whole."""
    return [f"segment {low // SEGMENT_CODES} (codes {low} to {high}) spans {1e3 * span:.2f} mV,"
            f" over {1e3 * SPAN_SLIP:.2f} mV from the others' {1e3 * others:.2f} mV"
            for (low, high), (span, others) in deviations(spans(values, runs)).items()
            if abs(span - others) > SPAN_SLIP]


def overlap_slips(values, runs):
    """What is wrong with the overlap of each pair of neighbouring checked segments."""
    return [f"segments {top // SEGMENT_CODES} and {bottom // SEGMENT_CODES} overlap by {1e3 * overlap:.2f} mV"
            f" (codes {top} and {bottom}), over {1e3 * OVERLAP_SLIP:.2f} mV from the others' {1e3 * others:.2f} mV"
            for (top, bottom), (overlap, others) in deviations(overlaps(values, runs)).items()
            if abs(overlap - others) > OVERLAP_SLIP]


def named(noun, items, shown=8):
    """'NOUN item' for one item, else their count and the first SHOWN."""
    if len(items) == 1:
        return f"{noun} {items[0]}"
    listed = ", ".join(str(item) for item in items[:shown]) + (", ..." if len(items) > shown else "")
    return f"{len(items)} {noun}s: {listed}"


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


def end_codes(values):
    """(raw code nearest SPAN_LOW, raw code nearest SPAN_HIGH), the second's
    level above the first's."""
    ranked, codes = rank(values)
    bottom, top = nearest(ranked, codes, SPAN_LOW), nearest(ranked, codes, SPAN_HIGH)
    if not values[top] > values[bottom]:
        raise TrimError(f"the level nearest {SPAN_HIGH} V does not lie above the level nearest {SPAN_LOW} V")
    return bottom, top


def line(values, bottom, top):
    """Target of each 10-bit code: its place on the line through the levels of
    raw codes BOTTOM and TOP."""
    low, high = values[bottom], values[top]
    return [low + (high - low) * code / FULL_SCALE for code in range(CODES)]


def choose_map(levels):
    """Raw code for each 10-bit code: ends nearest 0.1 V and 1.9 V, the rest
    nearest their place on the line through the two end levels."""
    values = transfer(levels)
    ranked, codes = rank(values)
    bottom, top = end_codes(values)
    targets = line(values, bottom, top)
    return [bottom] + [nearest(ranked, codes, target) for target in targets[1:-1]] + [top]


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


# ---------------------------------------------------------------- quiet map

def segment(raw_code):
    """MSB segment of RAW_CODE."""
    return raw_code // SEGMENT_CODES


def segment_changes(code_map):
    """How many steps between adjacent codes of CODE_MAP change MSB segment."""
    return sum(segment(lower) != segment(upper) for lower, upper in zip(code_map, code_map[1:]))


@dataclass(frozen=True)
class Segment:
    """The levels of one MSB segment, sorted, and the raw code of each."""
    ranked: list
    codes: list

    @classmethod
    def of(cls, values, number):
        """Segment NUMBER of the transfer VALUES."""
        start = number * SEGMENT_CODES
        ranked, codes = rank(values[start:start + SEGMENT_CODES])
        return cls(ranked, [start + code for code in codes])

    def nearest(self, target):
        """Raw code of the level nearest TARGET, as nearest()."""
        return nearest(self.ranked, self.codes, target)

    def miss(self, target):
        """Distance from TARGET to the nearest level."""
        above = bisect.bisect_left(self.ranked, target)
        return min(abs(level - target) for level in self.ranked[max(above - 1, 0):above + 1])


def choose_quiet_map(levels):
    """Raw code for each 10-bit code, changing segment once in each overlap:
    the ends and targets of choose_map, and each other code nearest its
    target among the raw codes of its segment (assigned_segments)."""
    values = transfer(levels)
    bottom, top = end_codes(values)
    targets = line(values, bottom, top)
    segments = [Segment.of(values, number) for number in range(SEGMENTS)]
    assigned = assigned_segments(targets, segments, segment(bottom), segment(top))
    inner = [segments[assigned[code]].nearest(targets[code]) for code in range(1, FULL_SCALE)]
    return [bottom] + inner + [top]


def assigned_segments(targets, segments, first, last):
    """Segment of each 10-bit code: FIRST, one up at each change code, LAST
    from the last change code on; no change code precedes the one before."""
    if last < first:
        raise TrimError(f"the segment of the upper end, {last}, lies below that of the lower end, {first}")
    changes = list(accumulate((change_code(targets, segments[number], segments[number + 1])
                               for number in range(first, last)), max))
    return [first + bisect.bisect_right(changes, code) for code in range(CODES)]


def change_code(targets, lower, upper):
    """First 10-bit code in segment UPPER rather than LOWER.

    The codes it affects are the inner codes whose targets lie in the
    overlap, between the lowest level of UPPER and the highest of LOWER (or
    in the gap between them). Of the splits of those codes, lower ones in
    LOWER and the rest in UPPER, it takes the one whose worst error is
    least; at equal worst errors the next worst decides, and so on, and at
    equal errors throughout the lowest change code.
    """
    start = bisect.bisect_left(targets, upper.ranked[0], 1, FULL_SCALE)
    stop = bisect.bisect_right(targets, lower.ranked[-1], 1, FULL_SCALE)
    affected = range(min(start, stop), max(start, stop))
    below = [lower.miss(targets[code]) for code in affected]
    above = [upper.miss(targets[code]) for code in affected]
    split = min(range(len(affected) + 1), key=lambda n: sorted(below[:n] + above[n:], reverse=True))
    return affected.start + split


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

DESCRIPTION = """\
Writes the trim map of a raw transfer measured at 27 C and AVDD 3.3 V.
Codes 0 and 1023 take the raw codes whose levels lie nearest 0.1 V and
1.9 V, and every other code the raw code nearest its place on the line
through those two levels."""

EPILOG = """\
A transfer with a code missing, repeated or out of range, a level that is
not a number, levels that miss 0.1 V or 1.9 V, a gap over 0.85 LSB in the
span, or levels that break the raw DAC's structure (a level far from its
neighbours, levels falling inside a segment, a segment whose span or
overlap differs from the others') is refused. The reason is printed on
one line, naming the codes where the structure is broken, no map is
written and the exit status is 1. Otherwise the map is written and its
INL, DNL, offset, gain error and number of segment changes are printed."""


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise TrimError(message)


def main(argv=None):
    parser = Parser(prog="pelta-trim", formatter_class=argparse.RawDescriptionHelpFormatter,
                    description=DESCRIPTION, epilog=EPILOG)
    parser.add_argument("transfer", help="tester file of all 2048 raw codes, one code,volts a line in any order")
    parser.add_argument("map", help="map file to write, 1024 lines of one 3-digit hex word for $readmemh")
    parser.add_argument("--quiet", action="store_true",
                        help="write the quiet map, for a part whose code changes while its output is"
                             " being read (a sensor's readout). The map changes MSB segment once in each"
                             " overlap, so at most 7 of the 1023 steps between adjacent codes carry the"
                             " larger output glitch of a segment change. Its INL and DNL, printed as for"
                             " the default map, stay within the specification's limits of 0.5 LSB and"
                             " 0.9 LSB on a good part.")

    try:
        arguments = parser.parse_args(argv)
        if Path(arguments.transfer).resolve() == Path(arguments.map).resolve():
            raise TrimError("the map would overwrite the transfer")
        levels = read_transfer(arguments.transfer)
        check_transfer(levels)
        code_map = (choose_quiet_map if arguments.quiet else choose_map)(levels)
        result = figures(levels, code_map)
        write_map(arguments.map, code_map)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"inl_lsb = {result.inl_lsb:.4f}")
    print(f"dnl_lsb = {result.dnl_lsb:.4f}")
    print(f"offset_mv = {1e3 * result.offset_v:.4f}")
    print(f"gain_error_pct = {1e2 * result.gain_error:.4f}")
    print(f"segment_changes = {segment_changes(code_map)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
