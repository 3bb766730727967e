# ---------------------------------------------------------------------------
# glitchbench.py  Output and VREF glitch of 1-LSB code steps
# ---------------------------------------------------------------------------
"""The glitch bench: steps the whole macro, through its gate decoder, across
1-LSB steps of the production maps of the nominal transfer, both ways, and
measures each step's glitch at VOUT and the VREF pin. Run by signoff for
each corner.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import glitch, settling, stepbench, stimulus, topbench, trim
from .trim import segment, segment_changes
from .stepbench import run
from .waveform import read_wrdata

# Nominal raw transfer: eight segments of 256 steps starting 192 steps apart
PITCH, STEP = 0.236, 0.001229
NOMINAL = [(code >> 8) * PITCH + (code & 255) * STEP for code in range(2048)]

# The boundary in the middle of the MSB string, where its nodes are highest
# in resistance and the ISB string settles slowest
BOUNDARY = 3

# Clock and load timing: the first code at edge FIRST_EDGE, after reset is
# released, and given FIRST_EDGES to settle; then one code every CODE_EDGES
# edges of a 4 MHz clock. Each level is the mean over SETTLED before its
# window ends.
PERIOD = 0.25e-6
FIRST_EDGE = 3
CODE_EDGES = 4
FIRST_EDGES = 12
SETTLED = 0.3e-6


def isb(raw):
    return (raw >> 4) & 15


def kind(lower, upper):
    """Parities of the ISB codes on either side of a step, as 'even-odd' etc."""
    names = ("even", "odd")
    return f"{names[isb(lower) & 1]}-{names[isb(upper) & 1]}"


def isb_steps(code_map, low=512):
    """First code of CODE_MAP from LOW on whose 1-LSB step changes the ISB code
    inside a segment, for each parity kind, as {kind: (code, raw, raw next)}."""
    found = {}
    for code in range(low, len(code_map) - 1):
        lower, upper = code_map[code], code_map[code + 1]
        if segment(lower) == segment(upper) and isb(lower) != isb(upper):
            found.setdefault(kind(lower, upper), (code, lower, upper))
    return found


def boundary_steps(code_map, boundary=BOUNDARY):
    """Steps of CODE_MAP from segment BOUNDARY to the next, first of each kind."""
    found = {}
    for code in range(len(code_map) - 1):
        lower, upper = code_map[code], code_map[code + 1]
        if segment(lower) == boundary and segment(upper) == boundary + 1:
            found.setdefault(kind(lower, upper), (code, lower, upper))
    return found


def lsb_steps(code_map, low=512):
    """First steps of CODE_MAP from LOW on that switch interpolator groups
    without moving a string conductor's group count, as {kind: (code, raw,
    raw next)}: the major carry (LSB code 7 to 8, all four binary groups
    switch at once) with the ISB code even and odd, and a step that moves
    one binary group alone."""
    found = {}
    for code in range(low, len(code_map) - 1):
        lower, upper = code_map[code], code_map[code + 1]
        if segment(lower) != segment(upper) or isb(lower) != isb(upper):
            continue
        first, second = lower & 15, upper & 15
        if (first, second) == (7, 8):
            found.setdefault(f"carry_{('even', 'odd')[isb(lower) & 1]}", (code, lower, upper))
        elif bin(first ^ second).count("1") == 1:
            found.setdefault("group", (code, lower, upper))
    return found


def fixed_step(code_map, low=512):
    """First ISB step of CODE_MAP from LOW on from LSB code 15 to 0, where the
    fixed unit alone changes conductor, as (code, raw, raw next)."""
    for code in range(low, len(code_map) - 1):
        lower, upper = code_map[code], code_map[code + 1]
        if segment(lower) == segment(upper) and isb(upper) == isb(lower) + 1 and (lower & 15, upper & 15) == (15, 0):
            return code, lower, upper
    raise ValueError("the map has no ISB step from LSB code 15 to 0")


def plan(nearest, quiet):
    """(label, raw low, raw high, class) of each step pair to run, where the
    class is isb, lsb or boundary.

    The first GATED pairs are the quiet map's first in-segment ISB step, its
    ISB step that moves the fixed unit alone, its change at BOUNDARY and its
    major carry with the ISB code even. The ISB step of the other parity,
    the carry with the ISB code odd, a step of one binary group and the
    nearest-level map's boundary steps of the kinds the quiet map does not
    show follow.
    """
    isb_pairs = [(f"isb_{name}", low, high, "isb") for name, (_, low, high) in sorted(isb_steps(quiet).items())]
    quiet_change = boundary_steps(quiet)
    if len(quiet_change) != 1:
        raise ValueError(f"the quiet map changes from segment {BOUNDARY} to {BOUNDARY + 1} {len(quiet_change)} times")
    (quiet_kind, (_, low, high)), = quiet_change.items()
    lsb = lsb_steps(quiet)
    missing = {"carry_even", "carry_odd", "group"} - set(lsb)
    if missing:
        raise ValueError(f"the map has no LSB step of kind {', '.join(sorted(missing))}")
    _, fixed_low, fixed_high = fixed_step(quiet)
    pairs = [isb_pairs[0], ("isb_fixed", fixed_low, fixed_high, "isb"),
             (f"quiet_{quiet_kind}", low, high, "boundary"), ("lsb_carry_even", *lsb["carry_even"][1:], "lsb")]
    pairs += isb_pairs[1:]
    pairs += [("lsb_carry_odd", *lsb["carry_odd"][1:], "lsb"), ("lsb_group", *lsb["group"][1:], "lsb")]
    pairs += [(f"nearest_{name}", low, high, "boundary") for name, (_, low, high) in sorted(boundary_steps(nearest).items())
              if name != quiet_kind]
    return pairs


def loads(pairs):
    """(edge, code) loads running each pair up and back, and the index in the
    load list of each measured step as (label, direction, index, class)."""
    sequence, steps = [], []
    for label, low, high, group in pairs:
        sequence += [low, high, low]
        steps += [(label, "rise", len(sequence) - 2, group), (label, "fall", len(sequence) - 1, group)]
    edges = [FIRST_EDGE + FIRST_EDGES + CODE_EDGES * (index - 1) if index else FIRST_EDGE for index in range(len(sequence))]
    return list(zip(edges, sequence)), steps


def measure(time, vout, vref, updates, index, stop):
    """(before, after, peak, area, VREF peak) of the step updated at UPDATES[INDEX]."""
    start = updates[index]
    end = updates[index + 1] if index + 1 < len(updates) else stop
    before, after, peak, area = glitch.step_glitch(time, vout, start, end, SETTLED)
    reference = settling.mean_between(time, vref, start - SETTLED, start)
    kick = glitch.peak_deviation(time, vref, start, end, reference)
    return before, after, peak, area, kick


def checked_step(label, direction, before, after):
    """The step must move about one LSB the way it was asked to."""
    moved = (after - before) / settling.LSB
    if (moved > 0) != (direction == "rise") or not 0.2 < abs(moved) < 3:
        raise ValueError(f"step {label} {direction} moved {moved:+.3f} LSB")


def run_part(folder, environment, dvdd, pairs, gates=True):
    """Runs the steps of PAIRS in a transient of its own in FOLDER and gives
    (label, direction, boundary, peak, area, VREF peak) of each step. With
    GATES the decoder is the top level's gate netlist, else its RTL in
    Icarus behind the kit inverters of the core-level benches."""
    folder.mkdir(exist_ok=True)
    schedule, steps = loads(pairs)
    # as the deck prints it, so that the last window ends where the waveform does
    stop = float(f"{stimulus.edge_time(schedule[-1][0] + 1 + CODE_EDGES, PERIOD):g}")
    analysis = [".control", "save v(vout) v(vref) v(clk) v(load)", f"tran 5n {stop:g} 0 20n",
                "wrdata glitch.dat v(vout) v(vref) v(clk) v(load)", ".endc"]
    title = "* code-step glitch of the whole macro"
    if gates:
        body = ["vavdd avdd 0 {vdd}", "vdvdd dvdd 0 {dvdd}", "vref vrefsrc 0 2.5", "ibias ibias 0 2u", "vpd pd 0 0",
                *stimulus.inputs(schedule, dvdd, PERIOD, gated=True), *analysis]
        text = topbench.deck(title, body, environment)
    else:
        stepbench.link_decoder(folder)
        body = ["vavdd avdd 0 {vdd}", stepbench.nodesets(), stepbench.FLOATING,
                *stimulus.sources(schedule, dvdd, PERIOD, gated=True), *analysis]
        text = stepbench.deck(title, body, environment)
    run(folder, "glitch", text)
    time, (vout, vref, clock, load) = read_wrdata(folder / "glitch.dat", 4)

    updates = settling.update_edges(time, clock, load, dvdd / 2)
    if len(updates) != len(schedule):
        raise ValueError(f"{len(updates)} output updates seen for {len(schedule)} loads")
    results = []
    for label, direction, index, boundary in steps:
        before, after, peak, area, kick = measure(time, vout, vref, updates, index, stop)
        checked_step(label, direction, before, after)
        results.append((label, direction, boundary, peak, area, kick))
    return results


CLASSES = ("isb", "lsb", "boundary")
# Pairs of the plan that run through the gate decoder at the typical corner
GATED = 4


def worst_by_class(results):
    """{class: [excursion mV, area nV s, VREF excursion mV]}, the worst of the
    RESULTS of each class; a class with no step fails."""
    worst = {}
    for _, _, group, peak, area, kick in results:
        figures = (peak * 1e3, area * 1e9, kick * 1e3)
        worst[group] = [max(old, new) for old, new in zip(worst.get(group, figures), figures)]
    missing = [group for group in CLASSES if group not in worst]
    if missing:
        raise ValueError(f"no step of class {', '.join(missing)} was measured")
    return worst


def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    dvdd = float(environment["SIGNOFF_DVDD"])
    nearest, quiet = trim.choose_map(NOMINAL), trim.choose_quiet_map(NOMINAL)
    print(f"nearest_boundary_codes = {segment_changes(nearest)}\nquiet_boundary_codes = {segment_changes(quiet)}")

    # The typical corner runs the first GATED pairs through the top level's
    # gate decoder, two a transient. Every other pair, and every pair at slow
    # and fast, runs through the decoder's RTL, in two transients: without
    # the gates' own edges a step takes a sixth of the time, and the figures
    # agree to 0.03 mV on ISB steps (design notes, 1.41).
    pairs = plan(nearest, quiet)
    gated = GATED if environment["SIGNOFF_CORNER"] == "tt" else 0
    size = -(-(len(pairs) - gated) // 2)
    parts = [(pairs[start:start + 2], True) for start in range(0, gated, 2)]
    parts += [(pairs[start:start + size], False) for start in range(gated, len(pairs), size)]
    with ThreadPoolExecutor(len(parts)) as pool:
        jobs = [pool.submit(run_part, folder / f"part{number}", environment, dvdd, part, gates)
                for number, (part, gates) in enumerate(parts)]
        results = [step for job in jobs for step in job.result()]

    for label, direction, _, peak, area, kick in results:
        print(f"{label}_{direction}_mv = {peak * 1e3:.4f}\n{label}_{direction}_nvs = {area * 1e9:.5f}")
        print(f"{label}_{direction}_vref_mv = {kick * 1e3:.4f}")
    worst = worst_by_class(results)
    for group in ("isb", "lsb"):
        print(f"{group}_excursion_mv = {worst[group][0]:.4f}\n{group}_area_nvs = {worst[group][1]:.5f}")
        print(f"{group}_vref_mv = {worst[group][2]:.4f}")
    print(f"boundary_excursion_mv = {worst['boundary'][0]:.4f}\nboundary_area_nvs = {worst['boundary'][1]:.5f}")
    print(f"vref_mv = {worst['boundary'][2]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, trim.TrimError) as error:
        sys.exit(f"glitch bench: {error}")
