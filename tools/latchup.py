#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# latchup.py  Reach of every part of N+ active to a substrate tie (LU.b)
# ---------------------------------------------------------------------------
"""Usage: latchup.py GDS [--top CELL]

The kit's latch-up rule LU.b: the space from any part of N+ active outside an
n-well to a substrate tie is at most 20 um. The kit's KLayout deck keeps an
N+ active shape that has any part within reach, so a tall device with a tie
at one end passes it; this script measures every part. `make layout` runs it
on the drawn array.

It prints the largest distance from a part of N+ active to its nearest tie
and each part beyond 20 um, by the centre of its box in um. Exit 0 when every
part is within reach, 1 when a part is not, and 2 when the layout can't be
judged: a missing or unreadable file, no such cell, no N+ active or no tie.

Layers as the kit's deck derives them:
    N+ active      Activ and not (pSD or nSD.block), outside NWell and PWell.block
    substrate tie  Activ and pSD, outside NWell and PWell.block
Distances are Euclidean: a tie's reach is its Minkowski sum with a 64-gon
inside the circle, which reads at most 0.12 % long.
"""

import math
import sys
from pathlib import Path

import klayout.db as db

LIMIT_UM = 20.0
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
SIDES = 64
RESOLUTION_UM = 0.005


class LayoutError(Exception):
    """The layout can't be judged."""


def read(path, top=None):
    """Return the merged N+ active and substrate ties of a cell, in database units, and the unit."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable: {error}") from None
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells; name one with --top")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutError(f"{path}: no cell {top}")

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    activ = region(ACTIV)
    wells = region(NWELL) + region(PWELL_BLOCK)
    psd = region(PSD)
    n_active = (activ - psd - region(NSD_BLOCK) - wells).merged()
    ties = ((activ & psd) - wells).merged()
    if n_active.is_empty():
        raise LayoutError(f"{path}: no N+ active outside an n-well in {cell.name}")
    if ties.is_empty():
        raise LayoutError(f"{path}: no substrate tie in {cell.name}")
    return n_active, ties, layout.dbu


def reach(ties, radius):
    """Every point within radius (database units) of a tie, a little short of it."""
    if radius <= 0:
        return ties.dup()
    # a 64-gon whose vertices lie on the circle: inside it, so reach is never overstated
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                round(radius * math.sin(2 * math.pi * k / SIDES)))
                       for k in range(SIDES)])
    grown = db.Region()
    # convex pieces have no holes, which a Minkowski sum would fill
    for piece in ties.decompose_convex_to_region().each():
        grown.insert(piece.minkowski_sum(disc, False))
    return (grown + ties).merged()


def far_parts(n_active, ties, radius):
    """The parts of N+ active farther than radius (database units) from every tie."""
    return n_active - reach(ties, radius)


def worst_distance(n_active, ties, dbu):
    """The largest distance in um from a part of N+ active to its nearest tie."""
    low = 0.0
    box = (n_active + ties).bbox()
    high = math.hypot(box.width(), box.height()) / math.cos(math.pi / SIDES) + 1
    if not far_parts(n_active, ties, high).is_empty():
        raise LayoutError("N+ active out of reach of every tie within the layout's span")
    step = RESOLUTION_UM / dbu
    while high - low > step:
        middle = (low + high) / 2
        if far_parts(n_active, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def judge(path, top=None, limit_um=LIMIT_UM):
    """Return (worst distance in um, [(x, y) centre of each part beyond the limit])."""
    n_active, ties, dbu = read(path, top)
    far = far_parts(n_active, ties, limit_um / dbu)
    places = sorted((part.bbox().center().x * dbu, part.bbox().center().y * dbu) for part in far.each())
    return worst_distance(n_active, ties, dbu), places


def main(argv):
    args = list(argv)
    top = None
    if "--top" in args:
        at = args.index("--top")
        if at + 1 >= len(args):
            print("latchup: --top needs a cell name", file=sys.stderr)
            return 2
        top = args[at + 1]
        del args[at:at + 2]
    if len(args) != 1:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    try:
        worst, places = judge(args[0], top)
    except LayoutError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 2
    print(f"LU.b: farthest part of N+ active {worst:.2f} um from a substrate tie, "
          f"limit {LIMIT_UM:.1f} um; {len(places)} parts beyond it")
    for x, y in places:
        print(f"LU.b: beyond {LIMIT_UM:.1f} um at ({x:.3f}, {y:.3f})")
    return 1 if places else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
