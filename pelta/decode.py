# ---------------------------------------------------------------------------
# decode.py  Decoder output table and static bench drive
# ---------------------------------------------------------------------------
"""The decoder's outputs for each raw code, as its RTL wrote them in Icarus,
and the bench sources that replay them into the macro for operating points.
The outputs are active high, so every row has one MSB segment and two taps
high.
"""

import re
from pathlib import Path

CODES = 2048
WIDTH = 30

# Core input names in decoder bit order
INPUTS = [f"msb{m}" for m in range(8)] + [f"tap{i}" for i in range(17)] + [f"lsb{j}" for j in range(4)] + ["lsbf"]
MSB_BITS = range(0, 8)
TAP_BITS = range(8, 25)


def read_table(path):
    """{code: control word bits, bit 0 first} for all 2048 codes, and the reset row."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no decoder table")
    rows, reset = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(reset|\d+) ([01]{%d})" % WIDTH, line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: not a table row: '{line.strip()}'")
        bits = tuple(int(bit) for bit in reversed(match[2]))
        if sum(bits[bit] for bit in MSB_BITS) != 1 or sum(bits[bit] for bit in TAP_BITS) != 2:
            raise ValueError(f"{path}:{number}: not an active-high word of one segment and two taps: '{match[2]}'")
        if match[1] == "reset":
            reset = bits
            continue
        code = int(match[1])
        if code >= CODES or code in rows:
            raise ValueError(f"{path}:{number}: code {code} out of range or given twice")
        rows[code] = bits
    if len(rows) != CODES or reset is None:
        raise ValueError(f"{path}: {len(rows)} codes and {'a' if reset else 'no'} reset row; all 2048 and the reset are needed")
    return rows, reset


def word(bits):
    """A control word's bits as one integer, bit 0 first."""
    return sum(bit << index for index, bit in enumerate(bits))


def sweep_order(table, codes, start=None):
    """CODES in the order a DC sweep takes them: from START (default the
    highest), each next code the one left whose word differs least, the
    nearest in code on a tie. A changed MSB bit counts twice.

    Each changed bit flips a latch in a level shifter, and every point that
    flips any costs ngspice tens of Newton iterations, so a sweep that
    changes one bit where it can runs faster than one in code order. A
    change of segment moves the whole ISB string, and points reached that
    way needed gmin stepping most often (design notes, 1.40).
    """
    left = sorted(set(codes))
    if not left:
        raise ValueError("no codes to sweep")
    current = left[-1] if start is None else start
    if current not in left:
        raise ValueError(f"start code {current} is not among the codes")
    words = {code: word(table[code]) for code in left}
    msb = word([1 if bit in MSB_BITS else 0 for bit in range(WIDTH)])

    def cost(change):
        return bin(change).count("1") + bin(change & msb).count("1")

    order = [current]
    left.remove(current)
    while left:
        here = words[current]
        current = min(left, key=lambda code: (cost(words[code] ^ here), abs(code - current), code))
        order.append(current)
        left.remove(current)
    return order


def sweep_sources(table, codes, dvdd="dvdd", sweep="code"):
    """B-sources that hold each decoder output at its level for the point of a
    DC sweep of node SWEEP, which steps 0, 1, 2 ... through CODES in turn.

    Source N holds word bit N at the DVDD level on node driveN, which reaches
    the macro input of INPUTS[N] through 2 kOhm, the source impedance of a
    kit gate's output. A decoder output at rest sits at a rail, so this is
    its DC model; kit cells between source and macro made ngspice restart
    the operating point by gmin stepping at almost every point of the sweep
    (design notes, 1.39).
    """
    lines = []
    for bit in range(WIDTH):
        levels = [table[code][bit] for code in codes]
        points = [(-1.0, levels[0])]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                points += [(index - 0.6, levels[index - 1]), (index - 0.4, levels[index])]
        points.append((len(levels) + 1.0, levels[-1]))
        pairs = [f"{x:g}, {y}" for x, y in points]
        lines.append(f"bdrive{bit} drive{bit} 0 v = {{{dvdd}}} * pwl(v({sweep})")
        lines += ["+ , " + ", ".join(pairs[start:start + 12]) for start in range(0, len(pairs), 12)]
        lines.append("+ )")
        lines.append(f"rdrive{bit} drive{bit} {INPUTS[bit]} 2k")
    return lines


def word_params(table):
    """.csparam lines that give a bench's control section each code's word."""
    return [f".csparam word_{code} = {word(table[code])}" for code in range(CODES)]


def write_words(table_path, output):
    """Write the word of every code into OUTPUT, saying what made it."""
    table, _ = read_table(table_path)
    lines = ["* Generated by pelta/decode.py from the decoder table; not edited by hand."]
    lines += word_params(table)
    Path(output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    import sys

    arguments = sys.argv[1:]
    if len(arguments) != 3 or arguments[0] != "--words":
        sys.exit("usage: python3 -m pelta.decode --words TABLE OUTPUT")
    arguments = arguments[1:]
    try:
        write_words(*arguments)
    except ValueError as error:
        sys.exit(f"decode: {error}")
