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

from . import glitch, settling, stimulus, topbench, trim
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


def plan(nearest, quiet, every_kind=True):
    """(label, raw low, raw high, boundary) of each step pair to run.

    The quiet map's first in-segment ISB step and its change at BOUNDARY
    come first, then, with EVERY_KIND, its ISB step of the other kind and
    the nearest-level map's boundary steps of the kinds the quiet map does
    not show.
    """
    isb_pairs = [(f"isb_{name}", low, high, False) for name, (_, low, high) in sorted(isb_steps(quiet).items())]
    quiet_change = boundary_steps(quiet)
    if len(quiet_change) != 1:
        raise ValueError(f"the quiet map changes from segment {BOUNDARY} to {BOUNDARY + 1} {len(quiet_change)} times")
    (quiet_kind, (_, low, high)), = quiet_change.items()
    pairs = [isb_pairs[0], (f"quiet_{quiet_kind}", low, high, True)]
    if every_kind:
        pairs += isb_pairs[1:]
        pairs += [(f"nearest_{name}", low, high, True) for name, (_, low, high) in sorted(boundary_steps(nearest).items())
                  if name != quiet_kind]
    return pairs


def loads(pairs):
    """(edge, code) loads running each pair up and back, and the index in the
    load list of each measured step as (label, direction, index, boundary)."""
    sequence, steps = [], []
    for label, low, high, boundary in pairs:
        sequence += [low, high, low]
        steps += [(label, "rise", len(sequence) - 2, boundary), (label, "fall", len(sequence) - 1, boundary)]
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


def run_part(folder, environment, dvdd, pairs):
    """Runs the steps of PAIRS in a transient of its own in FOLDER and gives
    (label, direction, boundary, peak, area, VREF peak) of each step."""
    folder.mkdir(exist_ok=True)
    schedule, steps = loads(pairs)
    stop = stimulus.edge_time(schedule[-1][0] + 1 + CODE_EDGES, PERIOD)
    body = ["vavdd avdd 0 {vdd}", "vdvdd dvdd 0 {dvdd}", "vref vrefsrc 0 2.5", "ibias ibias 0 2u", "vpd pd 0 0",
            *stimulus.inputs(schedule, dvdd, PERIOD, gated=True),
            ".control", "save v(vout) v(vref) v(clk) v(load)", f"tran 5n {stop:g} 0 20n",
            "wrdata glitch.dat v(vout) v(vref) v(clk) v(load)", ".endc"]
    run(folder, "glitch", topbench.deck("* code-step glitch of the whole macro", body, environment))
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


def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    dvdd = float(environment["SIGNOFF_DVDD"])
    nearest, quiet = trim.choose_map(NOMINAL), trim.choose_quiet_map(NOMINAL)
    print(f"nearest_boundary_codes = {segment_changes(nearest)}\nquiet_boundary_codes = {segment_changes(quiet)}")

    # Every kind of step runs at the typical corner, where the boundary
    # figures are reported, as transients of two pairs at once, one thread
    # each and each in a folder of its own. The other corners run one ISB
    # step and the quiet map's boundary step, which the rows judge.
    typical = environment["SIGNOFF_CORNER"] == "tt"
    pairs = plan(nearest, quiet, every_kind=typical)
    parts = [pairs[start:start + 2] for start in range(0, len(pairs), 2)]
    with ThreadPoolExecutor(len(parts)) as pool:
        jobs = [pool.submit(run_part, folder / f"part{number}", environment, dvdd, part)
                for number, part in enumerate(parts)]
        results = [step for job in jobs for step in job.result()]

    worst = {True: [0.0, 0.0, 0.0], False: [0.0, 0.0, 0.0]}
    for label, direction, boundary, peak, area, kick in results:
        print(f"{label}_{direction}_mv = {peak * 1e3:.4f}\n{label}_{direction}_nvs = {area * 1e9:.5f}")
        print(f"{label}_{direction}_vref_mv = {kick * 1e3:.4f}")
        worst[boundary] = [max(old, new) for old, new in zip(worst[boundary], (peak * 1e3, area * 1e9, kick * 1e3))]
    print(f"isb_excursion_mv = {worst[False][0]:.4f}\nisb_area_nvs = {worst[False][1]:.5f}")
    print(f"isb_vref_mv = {worst[False][2]:.4f}")
    print(f"boundary_excursion_mv = {worst[True][0]:.4f}\nboundary_area_nvs = {worst[True][1]:.5f}")
    print(f"vref_mv = {worst[True][2]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, trim.TrimError) as error:
        sys.exit(f"glitch bench: {error}")
