# ---------------------------------------------------------------------------
# modesbench.py  Power-down and supply states of the whole macro
# ---------------------------------------------------------------------------
"""The modes bench: one short transient a case, run by signoff for each
corner. Idle currents are read from the transient, never from an operating
point, which can leave a latch metastable.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import glitch, settling, stimulus, topbench
from .stepbench import run
from .waveform import read_wrdata

# Held code, near 1.9 V, so the output has its longest slew from AVSS
HELD = 1994

# Power-down case: the supplies ramp up, PD is high from PD_HIGH to PD_LOW,
# the held level is taken just before PD_HIGH and the idle currents over
# IDLE, which ends just before PD falls. The clock runs only at the edges
# that take and decode the code. Every case starts from supply ramps, since
# an operating point of the whole macro costs minutes of gmin stepping at
# -40 C.
PD_HIGH, PD_LOW, PD_STOP = 9e-6, 13e-6, 25e-6
IDLE = (11e-6, 12.9e-6)
HELD_WINDOW = 1e-6

# Supply-state cases: the supplies ramp up over topbench.RAMP, and the off
# state is read over STATE. With AVDD first, DVDD follows over DVDD_RAMP,
# and the working VREF current is read over WORKING.
STATE = (3e-6, 6e-6)
DVDD_RAMP = (6.1e-6, 7.1e-6)
WORKING = (9e-6, 10e-6)

# A switch counts as closed once its NMOS gate rises this far above AVSS
# or its PMOS gate falls this far below AVDD; the PMOS wells sit on VREF.
GATE_MARGIN = 0.3


def closed_switches(enables, disables, avdd, margin=GATE_MARGIN):
    """Count of switches whose NMOS gate ever lies above MARGIN or whose PMOS
    gate ever lies more than MARGIN below AVDD, over equal-length arrays."""
    if len(enables) != len(disables) or not enables:
        raise ValueError("every switch needs both of its gate waveforms")
    return sum(1 for high, low in zip(enables, disables)
               if np.max(high) > margin or np.min(low) < avdd - margin)


def supplies(avdd, dvdd, ramped=False, dvdd_ramp=None):
    """AVDD, DVDD, VREF and the IBIAS sink; each one at 0 stays there, the
    others ramp over topbench.RAMP with RAMPED, and DVDD over DVDD_RAMP if
    given. The chip's sink runs from its AVDD, so it is absent with AVDD."""
    sink = "0" if avdd == "0" else "2u"
    levels = (("vavdd", "avdd", avdd), ("vdvdd", "dvdd", dvdd), ("vref", "vrefsrc", "2.5"), ("ibias", "ibias", sink))
    ramps = {name: topbench.RAMP if ramped and level != "0" else None for name, _, level in levels}
    if dvdd_ramp:
        ramps["vdvdd"] = dvdd_ramp
    return [topbench.supply(name, node, level, ramps[name]) for name, node, level in levels]


def transient(folder, environment, name, body, stop, nodes, longest):
    nodes = ["v(vout)", "i(vavdd)", "i(vref)", *nodes]
    lines = [*body, ".control", "save " + " ".join(nodes), f"tran 10n {stop:g} 0 {longest:g}",
             f"wrdata {name}.dat " + " ".join(nodes), ".endc"]
    run(folder, name, topbench.deck(f"* {name} case of the whole macro", lines, environment))
    time, values = read_wrdata(folder / f"{name}.dat", len(nodes))
    return time, dict(zip(nodes, values))


def mean(time, value, start, stop):
    return settling.mean_between(time, value, start, stop)


def power_down(folder, environment, vdd, dvdd):
    """PD entry and exit with HELD loaded and the IBIAS sink running."""
    body = [*supplies("{vdd}", "{dvdd}", ramped=True), *stimulus.inputs([(1, HELD)], dvdd, gated=True),
            *topbench.pin("pd", [(0, 0), (PD_HIGH, 1), (PD_LOW, 0)], "{vdd}")]
    time, waves = transient(folder, environment, "pd", body, PD_STOP, [], 20e-9)
    vout, iavdd, ivref = waves["v(vout)"], -waves["i(vavdd)"], -waves["i(vref)"]

    held = mean(time, vout, PD_HIGH - HELD_WINDOW, PD_HIGH)
    avdd_idle = mean(time, iavdd, *IDLE)
    vref_idle = mean(time, ivref, *IDLE)
    vout_idle = mean(time, vout, *IDLE)
    wake = glitch.recovery_time(time, vout, PD_LOW, PD_STOP, held)
    print(f"held_v = {held:.6f}")
    print(f"pd_avdd_na = {avdd_idle * 1e9:.4f}\npd_vref_na = {vref_idle * 1e9:.4f}")
    print(f"pd_current_na = {(abs(avdd_idle) + abs(vref_idle)) * 1e9:.4f}\npd_vout_mv = {vout_idle * 1e3:.4f}")
    print(f"wake_us = {wake * 1e6:.4f}")


def avdd_first(folder, environment, vdd, dvdd):
    """AVDD, VREF and the sink come up with DVDD held at 0 V and PD low: the
    off state, every switch open. DVDD follows with the decoder in reset, and
    the VREF current with every supply up is the working value the off
    state's is given against. Gives the figures' lines."""
    body = [*supplies("{vdd}", "{dvdd}", ramped=True, dvdd_ramp=DVDD_RAMP), *topbench.held_inputs(), "vpd pd 0 0"]
    time, waves = transient(folder, environment, "avdd_first", body, WORKING[1], topbench.SWITCH_NODES, 20e-9)
    ivref, working = (mean(time, -waves["i(vref)"], *window) for window in (STATE, WORKING))
    late = (time >= STATE[0]) & (time <= STATE[1])
    count = len(topbench.ENABLES)
    gates = [waves[node][late] for node in topbench.SWITCH_NODES]
    closed = closed_switches(gates[:count], gates[count:], vdd)
    return (f"working_iref_ua = {working * 1e6:.4f}\ndvdd_off_iref_ua = {ivref * 1e6:.5f}\n"
            f"dvdd_off_iref_ratio = {abs(ivref) / working:.5f}\ndvdd_off_closed = {closed}\n"
            f"dvdd_off_vout_mv = {mean(time, waves['v(vout)'], *STATE) * 1e3:.4f}")


def dvdd_first(folder, environment, dvdd):
    """VREF and DVDD come up with AVDD held at 0 V, and the decoder runs.
    Gives the figures' lines."""
    body = [*supplies("0", "{dvdd}", ramped=True), *stimulus.inputs([(1, HELD)], dvdd, gated=True), "vpd pd 0 0"]
    time, waves = transient(folder, environment, "dvdd_first", body, STATE[1], [], 20e-9)
    into = mean(time, waves["i(vavdd)"], *STATE)
    return (f"avdd_off_ua = {abs(into) * 1e6:.5f}\n"
            f"avdd_off_iref_ua = {mean(time, -waves['i(vref)'], *STATE) * 1e6:.5f}")


def main(case):
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    vdd, dvdd = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_DVDD"])
    if case == "pd":
        power_down(folder, environment, vdd, dvdd)
    elif case == "supplies":
        # two transients at once, one thread each; the figures are printed
        # once both have ended, so that their lines never interleave
        with ThreadPoolExecutor(2) as pool:
            first = pool.submit(avdd_first, folder, environment, vdd, dvdd)
            second = pool.submit(dvdd_first, folder, environment, dvdd)
            print(first.result())
            print(second.result())
    else:
        raise ValueError(f"no case {case!r}: pd or supplies")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2:
            raise ValueError("usage: python3 -m pelta.modesbench pd|supplies")
        main(sys.argv[1])
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"modes bench: {error}")
