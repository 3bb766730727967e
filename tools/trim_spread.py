#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_spread.py  Spread of segment spans and overlaps over transfers
# ---------------------------------------------------------------------------
"""Usage: trim_spread.py TRANSFER.csv ...

Reads tester transfers (the model bench leaves one, transfer_trim.csv, in
each run folder) and prints how far each segment's span and each overlap
lies from the median of the others in its own transfer: the rms over every
segment of every transfer, and the worst with its file and codes. These are
the figures that the trim's span and overlap tolerances are derived from.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pelta import trim  # noqa: E402


@dataclass(frozen=True)
class Spread:
    count: int
    rms: float
    worst: float
    where: str


def deviations(levels):
    """({codes: span less the others' median}, {codes: overlap less the
    others' median}) of one transfer."""
    runs = trim.checked_runs(levels)
    found = []
    for sizes in (trim.spans(levels, runs), trim.overlaps(levels, runs)):
        found.append({codes: size - others for codes, (size, others) in trim.deviations(sizes).items()})
    return tuple(found)


def spread(named):
    """(span Spread, overlap Spread) over NAMED {name: deviations dict}, as
    deviations() gives them for each transfer."""
    if not named:
        raise trim.TrimError("no transfers")
    result = []
    for part in (0, 1):
        values = [(abs(value), f"{name}, codes {codes[0]} and {codes[1]}")
                  for name, found in named.items() for codes, value in found[part].items()]
        if not values:
            raise trim.TrimError("the transfers hold no segment checked whole")
        worst, where = max(values, key=lambda pair: pair[0])
        rms = math.sqrt(sum(value * value for value, _ in values) / len(values))
        result.append(Spread(len(values), rms, worst, where))
    return tuple(result)


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    try:
        named = {}
        for path in paths:
            levels = trim.read_transfer(path)
            trim.check_cover(levels)
            named[str(path)] = deviations(levels)
        span, overlap = spread(named)
    except trim.TrimError as error:
        print(f"trim_spread: {error}", file=sys.stderr)
        return 1

    print(f"transfers = {len(named)}")
    for word, figure in (("span", span), ("overlap", overlap)):
        print(f"{word}_count = {figure.count}")
        print(f"{word}_rms_uv = {1e6 * figure.rms:.1f}")
        print(f"{word}_worst_uv = {1e6 * figure.worst:.1f}  ({figure.where})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
