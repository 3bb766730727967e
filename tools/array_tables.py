#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# array_tables.py  Placement and routing tables of the string array
# ---------------------------------------------------------------------------
"""Usage: array_tables.py [OUTPUT]

Writes the placement and routing tables that layout/pelta_array.tcl sources,
by default into layout/pelta_array_tables.tcl, from the rppd units of the
schematic spice/pelta_array.spice. `make tables` runs it.
"""

import math
import random
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice/pelta_array.spice"
TABLES = ROOT / "layout/pelta_array_tables.tcl"
COMMAND = "python3 tools/array_tables.py"

# ---------------------------------------------------------------- grid
# As drawn by pelta_array.tcl, which checks the lanes against its risers and
# the tracks against each other. Offsets count from the centre unit.
ROWS = 3
COLUMNS = 33
CENTRE = (1, 16)
DUMMIES = {(0, 0), (1, 0), (2, 0), (0, 32), (1, 32), (2, 32), (1, 1), (1, 31)}
ARRAY_X = 5.0
PITCH_X = 7.0
STUB = 0.6
LANE_OFFSETS = (1.8, 2.6, 3.4, 4.2, 5.0)
TRACK_GAP = 0.8
MIN_TRACK = 0.6
RISER_CLEARANCE = 0.6

# switch row
SWITCH_GAP = 2.0
TAP_WIDTH = 2.32
MSB_WIDTH = 4.66

# ---------------------------------------------------------------- search
# Annealing over wire length: the horizontal span of every net in every
# channel it uses, and CHANNEL_RISE of lane for each channel boundary crossed.
SEED = 2048
MOVES = 60000
START_TEMPERATURE = 60.0
CHANNEL_RISE = 30.0
AVSS_MISS = 1.0e4
CROWDING = 40.0


class TableError(Exception):
    pass


def column_x(column):
    return ARRAY_X + column * PITCH_X


def mirror(spot):
    row, column = spot
    return (2 * CENTRE[0] - row, 2 * CENTRE[1] - column)


# ---------------------------------------------------------------- schematic

def read_units(path=SCHEMATIC):
    """[(unit, first net, second net)] of the rppd units, in schematic order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    units = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 5 and fields[4] == "rppd":
            units.append((fields[0].lower(), fields[1].lower(), fields[2].lower()))
    if not units:
        raise TableError(f"{path}: no rppd unit")
    return units


def group_of(unit):
    match = re.fullmatch(r"xr(t|o)\d+|xr([ab]\d|i\d+)_\d", unit)
    if not match:
        raise TableError(f"{unit}: not a unit of RT, the overlap, rA, rB or an ISB step")
    return "r" + (match.group(1) or match.group(2))


def groups_of(units):
    groups = defaultdict(list)
    for unit, _, _ in units:
        groups[group_of(unit)].append(unit)
    sizes = {"rt": 9, "ro": 2}
    sizes.update({f"r{kind}{m}": 2 for kind in "ab" for m in range(8)})
    sizes.update({f"ri{k}": 3 for k in range(16)})
    found = {name: len(members) for name, members in groups.items()}
    if found != sizes:
        raise TableError(f"unit groups {sorted(found.items())} differ from {sorted(sizes.items())}")
    return groups


# ---------------------------------------------------------------- switch row

def risers():
    """[(x, net)] of the switch terminals rising into channel 0."""
    result = []
    x = 2.0
    for k in range(17):
        a_net = "vl" if k == 0 else "vh" if k == 16 else f"tap{k}"
        element = x + SWITCH_GAP
        result += [(element + TAP_WIDTH + 0.6, a_net), (element + TAP_WIDTH + 1.4, "cb" if k % 2 else "ca")]
        x = element + TAP_WIDTH + SWITCH_GAP
    for m in range(8):
        element = x + SWITCH_GAP
        result += [(element + MSB_WIDTH + 0.6, "avss" if m == 0 else f"n{m}"), (element + MSB_WIDTH + 1.4, "vl")]
        element += MSB_WIDTH + SWITCH_GAP
        result += [(element + MSB_WIDTH + 0.6, f"a{m + 1}"), (element + MSB_WIDTH + 1.4, "vh")]
        x += SWITCH_GAP + 2 * (MSB_WIDTH + SWITCH_GAP)
    return [(round(x, 3), net) for x, net in result]


RISERS = risers()


# ---------------------------------------------------------------- placement

def skolem(count):
    """COUNT pairs of 0 .. 2 COUNT - 1 whose differences are 1 .. COUNT."""
    owner = [None] * (2 * count)

    def fill(difference):
        if difference == 0:
            return True
        for first in range(2 * count - difference):
            if owner[first] is None and owner[first + difference] is None:
                owner[first] = owner[first + difference] = difference
                if fill(difference - 1):
                    return True
                owner[first] = owner[first + difference] = None
        return False

    if not fill(count):
        raise TableError(f"no Skolem pairing of order {count}")
    pairs = defaultdict(list)
    for position, difference in enumerate(owner):
        pairs[difference].append(position)
    return [tuple(pairs[difference]) for difference in range(1, count + 1)]


def block_triples(a, b):
    """Two ISB triples from the cross pairs at row-0 offsets A and B.

    Each triple takes row 0 of one pair, row 2 of the other and one unit of
    row 1, whose pair sits at offsets +-(B - A), so both sum to zero."""
    row, column = CENTRE
    return ([(row - 1, column + a), (row + 1, column - b), (row, column + b - a)],
            [(row - 1, column + b), (row + 1, column - a), (row, column + a - b)])


class Layout:
    """Spots and orientations of the units, and the wire length they cost."""

    def __init__(self, units):
        self.units = [unit for unit, _, _ in units]
        self.nets = {unit: (first, second) for unit, first, second in units}
        self.groups = groups_of(units)
        self.touching = defaultdict(list)
        for unit, first, second in units:
            self.touching[first].append(unit)
            self.touching[second].append(unit)
        self.fixed = defaultdict(list)
        for x, net in RISERS:
            self.fixed[net].append((0, x))
        self.spot = {}
        self.top_first = {unit: True for unit in self.units}
        self.start()
        self.at = {spot: unit for unit, spot in self.spot.items()}
        self.cost = {net: self.net_cost(net) for net in self.touching}

    def start(self):
        # ISB on row-0 offsets -15 .. 0, its steps paired as a Skolem
        # sequence so that the row-1 pairs differ; the rest on cross pairs
        # at offsets 1 .. 15 and the free row-1 pairs
        half = CENTRE[1] - 1
        self.blocks = [[first - half, second - half] for first, second in skolem(8)]
        taken = {abs(b - a) for a, b in self.blocks}
        triples = [triple for a, b in self.blocks for triple in block_triples(a, b)]
        for k, triple in enumerate(triples):
            for unit, spot in zip(self.groups[f"ri{k}"], triple):
                self.spot[unit] = spot
        row, column = CENTRE
        pairs = [((row - 1, column + offset), (row + 1, column - offset)) for offset in range(1, half + 1)]
        pairs += [((row, column - d), (row, column + d)) for d in range(1, half) if d not in taken]
        holders = [f"r{kind}{m}" for kind in "ba" for m in range(7, -1, -1)] + ["ro"]
        for name, pair in zip(holders, pairs):
            for unit, spot in zip(self.groups[name], pair):
                self.spot[unit] = spot
        rt_spots = [CENTRE] + [spot for pair in pairs[len(holders):] for spot in pair]
        for unit, spot in zip(self.groups["rt"], rt_spots):
            self.spot[unit] = spot
        used = set(self.spot.values())
        if len(used) != len(self.units) or used & DUMMIES:
            raise TableError("starting placement overlaps itself or a dummy")

    def ends(self, unit):
        """(top net, bottom net) of UNIT."""
        first, second = self.nets[unit]
        return (first, second) if self.top_first[unit] else (second, first)

    def terminals(self, net):
        result = list(self.fixed[net])
        for unit in self.touching[net]:
            row, column = self.spot[unit]
            top, bottom = self.ends(unit)
            x = column_x(column)
            if bottom == net:
                result.append((row, x - STUB))
            if top == net:
                result.append((row + 1, x + STUB))
        return result

    def net_cost(self, net):
        points = self.terminals(net)
        if net == "avss":
            return AVSS_MISS * sum(1 for channel, _ in points if channel not in (0, ROWS))
        channels = defaultdict(list)
        for channel, x in points:
            channels[channel].append(x)
        if len(channels) == 1 and net != "vref":
            (xs,) = channels.values()
            return max(xs) - min(xs)
        xs = sorted(x for _, x in points)
        lane = xs[(len(xs) - 1) // 2]
        length = sum(max(max(v), lane) - min(min(v), lane) for v in channels.values())
        top = ROWS + 1 if net == "vref" else max(channels)
        return length + CHANNEL_RISE * (top - min(channels))

    def total(self):
        return sum(self.cost.values())

    # moves: each returns the units it moved, and an undo

    def flip(self, unit):
        self.top_first[unit] = not self.top_first[unit]
        return [unit], lambda: self.flip(unit)

    def exchange(self, pairs):
        """Swaps the units on each (spot, spot) of PAIRS."""
        moved = []
        for first, second in pairs:
            one, other = self.at.get(first), self.at.get(second)
            if one:
                self.spot[one] = second
                moved.append(one)
            if other:
                self.spot[other] = first
                moved.append(other)
            self.at.pop(first, None)
            self.at.pop(second, None)
            if one:
                self.at[second] = one
            if other:
                self.at[first] = other
        return moved, lambda: self.exchange(pairs)

    def isb_spots(self):
        return {spot for a, b in self.blocks for triple in block_triples(a, b) for spot in triple}

    def reblock(self, index, side, offset):
        """Moves one cross pair of block INDEX to OFFSET, or returns None."""
        a, b = self.blocks[index]
        old, keep = (a, b) if side == 0 else (b, a)
        row, column = CENTRE
        if offset in (a, b) or any(offset in block for block in self.blocks):
            return None
        old_d, new_d = keep - old, keep - offset
        if not 1 <= abs(new_d) <= column - 2:
            return None
        isb = self.isb_spots()
        if (row, column + new_d) in isb and abs(new_d) != abs(old_d):
            return None
        swaps = [((row - 1, column + old), (row - 1, column + offset)),
                 ((row + 1, column - old), (row + 1, column - offset))]
        if new_d == -old_d:
            swaps.append(((row, column + old_d), (row, column - old_d)))
        else:
            swaps += [((row, column + old_d), (row, column + new_d)),
                      ((row, column - old_d), (row, column - new_d))]
        moved, undo_swaps = self.exchange(swaps)
        self.blocks[index] = [offset, keep] if side == 0 else [keep, offset]

        def undo():
            undo_swaps()
            self.blocks[index] = [a, b]
        return moved, undo


def anneal(layout, moves=MOVES, seed=SEED):
    """Lowers the wire length of LAYOUT by simulated annealing."""
    generator = random.Random(seed)

    def pick(items):
        return items[int(generator.random() * len(items))]

    steps = [f"ri{k}" for k in range(16)]
    units = layout.units
    group_names = sorted(name for name, members in layout.groups.items() if len(members) > 1)
    column = CENTRE[1]
    current = layout.total()
    best = (current, dict(layout.spot), dict(layout.top_first), [list(block) for block in layout.blocks])
    for move in range(moves):
        temperature = START_TEMPERATURE * (1.0 - move / moves) + 1e-3
        kind = generator.random()
        if kind < 0.35:
            result = layout.flip(pick(units))
        elif kind < 0.6:
            members = layout.groups[pick(group_names)]
            first = pick(members)
            second = pick([unit for unit in members if unit != first])
            result = layout.exchange([(layout.spot[first], layout.spot[second])])
        elif kind < 0.75:
            first, second = pick(steps), pick(steps)
            if first == second:
                continue
            result = layout.exchange([(layout.spot[one], layout.spot[other])
                                      for one, other in zip(layout.groups[first], layout.groups[second])])
        elif kind < 0.9:
            isb = layout.isb_spots()
            free = [spot for spot in layout.spot.values() if spot not in isb and spot != CENTRE and spot < mirror(spot)]
            first, second = pick(free), pick(free)
            if first == second:
                continue
            result = layout.exchange([(first, second), (mirror(first), mirror(second))])
        else:
            offset = int(generator.random() * (2 * column - 1)) - (column - 1)
            result = layout.reblock(int(generator.random() * len(layout.blocks)),
                                    int(generator.random() * 2), offset)
            if result is None:
                continue
        moved, undo = result
        nets = sorted({net for unit in moved for net in layout.nets[unit]})
        before = sum(layout.cost[net] for net in nets)
        after = {net: layout.net_cost(net) for net in nets}
        change = sum(after.values()) - before
        if change <= 0 or generator.random() < math.exp(-change / temperature):
            layout.cost.update(after)
            current += change
            if current < best[0] - 1e-9:
                best = (current, dict(layout.spot), dict(layout.top_first), [list(block) for block in layout.blocks])
        else:
            undo()
    _, spot, top_first, blocks = best
    layout.spot, layout.top_first, layout.blocks = spot, top_first, blocks
    layout.at = {spot: unit for unit, spot in layout.spot.items()}
    layout.cost = {net: layout.net_cost(net) for net in layout.touching}
    return layout


def place(units):
    """{unit: (row, column, top net, bottom net)}."""
    layout = anneal(Layout(units))
    return {unit: (*layout.spot[unit], *layout.ends(unit)) for unit in layout.units}


def centroids(placement):
    """{group: (row offset, column offset)} of each group's mean spot."""
    members = defaultdict(list)
    for unit, (row, column, _, _) in placement.items():
        members[group_of(unit)].append((row - CENTRE[0], column - CENTRE[1]))
    return {group: (sum(r for r, _ in spots) / len(spots), sum(c for _, c in spots) / len(spots))
            for group, spots in members.items()}


# ---------------------------------------------------------------- routing

def points(placement):
    """{(net, channel): [x]} of the unit heads and the switch risers."""
    result = defaultdict(list)
    for unit, (row, column, top, bottom) in placement.items():
        if (row, column) in DUMMIES or not (0 <= row < ROWS and 0 <= column < COLUMNS):
            raise TableError(f"{unit}: spot {row} {column} is not free")
        x = column_x(column)
        for net, channel, stub in ((bottom, row, x - STUB), (top, row + 1, x + STUB)):
            if net == "avss":
                if channel not in (0, ROWS):
                    raise TableError(f"{unit}: AVSS head in channel {channel}, away from the ring")
                continue
            result[net, channel].append(round(stub, 3))
    for x, net in RISERS:
        if net != "avss":
            result[net, 0].append(x)
    return result


def extent(xs):
    low = min(xs)
    return low, max(max(xs), low + MIN_TRACK)


def route(placement):
    """{net: (lane x or None, [(channel, track)])}."""
    terminals = points(placement)
    nets = sorted({net for net, _ in terminals}, key=natural)
    channels = {net: sorted(channel for other, channel in terminals if other == net) for net in nets}
    for net in nets:
        if len(channels[net]) == 1 and net != "vref" and len(terminals[net, channels[net][0]]) < 2:
            raise TableError(f"{net}: one terminal only")

    # crowding of each channel in 0.2 um bins, each track grown by half the gap
    width = int((column_x(COLUMNS) + 10.0) / 0.2)
    crowding = [[0] * width for _ in range(ROWS + 1)]

    def bins(low, high):
        return int((low - TRACK_GAP / 2) / 0.2), math.ceil((high + TRACK_GAP / 2) / 0.2)

    def occupy(channel, low, high):
        first, last = bins(low, high)
        for index in range(first, last):
            crowding[channel][index] += 1

    laned = [net for net in nets if len(channels[net]) > 1 or net == "vref"]
    for net in nets:
        if net not in laned:
            occupy(channels[net][0], *extent(terminals[net, channels[net][0]]))

    # lanes: longest nets first, each in the slot that adds least wire and
    # least crowding; channels 1 and 2 are drawn equally tall
    def spread(net):
        xs = [x for channel in channels[net] for x in terminals[net, channel]]
        return max(xs) - min(xs)

    slots = [round(column_x(column) + offset, 3) for column in range(COLUMNS - 1) for offset in LANE_OFFSETS]
    spans = defaultdict(list)
    lanes = {}
    for net in sorted(laned, key=lambda net: (-spread(net), natural(net))):
        low_channel = channels[net][0]
        high_channel = ROWS + 1 if net == "vref" else channels[net][-1]
        peaks = [max(row) for row in crowding]
        peaks[1] = peaks[2] = max(peaks[1], peaks[2])
        best = None
        for slot in slots:
            if any(low_channel <= high and low <= high_channel for low, high in spans[slot]):
                continue
            if low_channel == 0 and any(abs(slot - x) < RISER_CLEARANCE and other != net for x, other in RISERS):
                continue
            cost = 0.0
            for channel in channels[net]:
                xs = terminals[net, channel]
                low, high = extent(xs + [slot])
                first, last = bins(low, high)
                peak = max(crowding[channel][first:last]) + 1
                weight = 2 if channel in (1, 2) else 1
                cost += (high - low) - (max(xs) - min(xs)) + CROWDING * weight * max(0, peak - peaks[channel])
            if best is None or (cost, slot) < best:
                best = (cost, slot)
        if best is None:
            raise TableError(f"{net}: no free lane")
        lanes[net] = best[1]
        spans[best[1]].append((low_channel, high_channel))
        for channel in channels[net]:
            occupy(channel, *extent(terminals[net, channel] + [best[1]]))

    # tracks, left edge first
    tracks = defaultdict(list)
    for channel in range(ROWS + 1):
        wires = []
        for net in nets:
            if (net, channel) in terminals:
                xs = terminals[net, channel] + ([lanes[net]] if net in lanes else [])
                wires.append((*extent(xs), natural(net), net))
        wires.sort()
        ends = []
        for low, high, _, net in wires:
            for number, end in enumerate(ends):
                if low >= end + TRACK_GAP:
                    ends[number] = high
                    break
            else:
                number = len(ends)
                ends.append(high)
            tracks[net].append((channel, number))
    return {net: (lanes.get(net), tracks[net]) for net in nets}


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


# ---------------------------------------------------------------- output

def tables(units):
    placement = place(units)
    routing = route(placement)
    lines = [
        f"# Generated by {COMMAND} (make tables) from the rppd",
        "# units of the schematic; do not edit.",
        "#",
        "# RT holds the centre and four point-symmetric pairs, every rA, rB and the",
        "# overlap section one point-symmetric pair, and every ISB step a triple",
        "# whose offsets from the centre sum to zero. A net's terminals go onto one",
        "# track in each channel that they reach, and a lane joins the tracks of a",
        "# net in more than one channel.",
        "",
        "# unit, row, column, net at its top end, net at its bottom end",
        "set placement {",
    ]
    for unit, _, _ in units:
        row, column, top, bottom = placement[unit]
        lines.append(f"    {unit:<9} {row} {column:2d}  {top:<7} {bottom}")
    lines += [
        "}",
        "",
        "# net, lane x in um or \"-\", then channel and track pairs",
        "set routing {",
    ]
    for net, (lane, pairs) in routing.items():
        lane_text = "-" if lane is None else f"{lane:.2f}"
        pair_text = " ".join(f"{channel} {number}" for channel, number in pairs)
        lines.append(f"    {net:<8} {lane_text:>7}  {{{pair_text}}}")
    lines += ["}", ""]
    return "\n".join(lines)


def main(arguments):
    if len(arguments) > 1:
        print(__doc__, file=sys.stderr)
        return 2
    target = Path(arguments[0]) if arguments else TABLES
    try:
        text = tables(read_units())
    except TableError as error:
        print(f"array_tables: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    print(f"array_tables: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
