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

from . import glitch, powerup, settling, stimulus, topbench
from .stepbench import run
from .waveform import read_wrdata

# Held code, near 1.9 V, so the output has its longest slew from AVSS
HELD = 1994

# Power-down case: every supply ramps up over topbench.RAMP with the decoder
# in reset (code 0), HELD is taken at edge LOAD_EDGE, PD is high from PD_HIGH
# to PD_LOW, the held level is taken just before PD_HIGH and the idle
# currents over IDLE, which ends just before PD falls. The clock runs only
# at the edges that take and decode the code. Every case starts from supply
# ramps, since an operating point of the whole macro costs minutes of gmin
# stepping at -40 C. PD_HIGH leaves the power-up, whose output is held until
# the bias lines are in range, about 12 us to reach the held level.
LOAD_EDGE = 1
PD_HIGH, PD_LOW, PD_STOP = 13e-6, 17e-6, 29e-6
IDLE = (15e-6, 16.9e-6)
HELD_WINDOW = 1e-6

# AVDD peak at PD entry
ENTRY_WINDOW = 0.5e-6

# Supply-state cases: the supplies ramp up over topbench.RAMP, and the off
# state is read over STATE. With AVDD first, DVDD follows over DVDD_RAMP,
# and the working VREF current is read over WORKING; the output and the
# switches are read from the start of the ramp up to DVDD_RAMP.
STATE = (3e-6, 6e-6)
DVDD_RAMP = (6.1e-6, 7.1e-6)
WORKING = (9e-6, 10e-6)

# A switch counts as closed once its NMOS gate rises this far above AVSS
# or its PMOS gate falls this far below AVDD; the PMOS wells sit on VREF.
# Below DRIVE_LEVEL of AVDD no shifter output conducts and the PMOS gates
# lag a ramping AVDD by up to a threshold, so they are judged from there on.
GATE_MARGIN = 0.3
DRIVE_LEVEL = 1.2

# Power control lines of the core, read beside the output
RELEASE_NODES = ["v(avdd)", "v(dvdd)"] + [f"v(xmacro.xcore.{name})" for name in ("on", "off", "release", "hold", "ready")]


def closed_switches(enables, disables, avdd, margin=GATE_MARGIN):
    """Count of switches whose NMOS gate ever lies above MARGIN or whose PMOS
    gate ever lies more than MARGIN below AVDD, over equal-length arrays.
    AVDD is a level or, through a ramp, its waveform on the same samples."""
    if len(enables) != len(disables) or not enables:
        raise ValueError("every switch needs both of its gate waveforms")
    return sum(1 for high, low in zip(enables, disables)
               if np.max(high) > margin or np.any(np.asarray(low) < np.asarray(avdd) - margin))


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


def entry_peak(time, current):
    """Largest CURRENT, positive into the AVDD pin, over ENTRY_WINDOW from
    the rise of PD."""
    return powerup.peak(time, current, PD_HIGH, PD_HIGH + ENTRY_WINDOW)


def power_down(folder, environment, vdd, dvdd):
    """Power-up with code 0 held in reset, HELD loaded, then PD entry and
    exit, with the IBIAS sink running."""
    body = [*supplies("{vdd}", "{dvdd}", ramped=True), *stimulus.inputs([(LOAD_EDGE, HELD)], dvdd, gated=True),
            *topbench.pin("pd", [(0, 0), (PD_HIGH, 1), (PD_LOW, 0)], "{vdd}")]
    time, waves = transient(folder, environment, "pd", body, PD_STOP, RELEASE_NODES, 20e-9)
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
    print(f"pd_entry_peak_ua = {entry_peak(time, iavdd) * 1e6:.4f}")
    print(powerup_lines(time, waves, held))


def powerup_lines(time, waves, held):
    """Figures of the power-up of the pd case. Code 0 is held until the
    update edge of the load, against AVSS, as its level lies within a
    fraction of a millivolt of it (design review R5); HELD's level is the
    one taken before PD rises."""
    vout, iavdd = waves["v(vout)"], -waves["i(vavdd)"]
    update = stimulus.edge_time(LOAD_EDGE + 1)
    code0 = powerup.rise_above(time, vout, 0.0, update, 0.0)
    above = powerup.rise_above(time, vout, update, PD_HIGH, held)
    reach = powerup.held_time(time, vout, topbench.RAMP[1], PD_HIGH, held)
    peak, charge = powerup.inrush(time, iavdd, *topbench.RAMP)
    released = release_time(time, waves["v(xmacro.xcore.release)"], waves["v(avdd)"])
    return (f"powerup_code0_mv = {code0 * 1e3:.4f}\npowerup_above_mv = {above * 1e3:.4f}\n"
            f"powerup_over_mv = {max(code0, above) * 1e3:.4f}\npowerup_us = {reach * 1e6:.4f}\n"
            f"release_us = {released * 1e6:.4f}\n"
            f"inrush_peak_ua = {peak * 1e6:.4f}\ninrush_charge_pc = {charge * 1e12:.4f}")


def release_time(time, release, avdd):
    """Seconds from the end of the supply ramp to the first rise of the
    release line past half of AVDD, once AVDD has reached DRIVE_LEVEL;
    negative for a release during the ramp."""
    time, release, avdd = (np.asarray(values, dtype=float) for values in (time, release, avdd))
    risen = np.nonzero((release > avdd / 2) & (avdd >= DRIVE_LEVEL))[0]
    if len(risen) == 0:
        raise ValueError("the output is never released")
    return float(time[risen[0]] - topbench.RAMP[1])


def avdd_first(folder, environment, vdd, dvdd):
    """AVDD, VREF and the sink come up with DVDD held at 0 V and PD low: the
    off state, every switch open. DVDD follows with the decoder in reset, and
    the VREF current with every supply up is the working value that the off
    state's peak from the first ramp on is given against. Gives the
    figures' lines."""
    body = [*supplies("{vdd}", "{dvdd}", ramped=True, dvdd_ramp=DVDD_RAMP), *topbench.held_inputs(), "vpd pd 0 0"]
    nodes = [*topbench.SWITCH_NODES, *RELEASE_NODES]
    time, waves = transient(folder, environment, "avdd_first", body, WORKING[1], nodes, 20e-9)
    ivref, working = (mean(time, -waves["i(vref)"], *window) for window in (STATE, WORKING))
    absent = time <= DVDD_RAMP[0]
    driven = absent & (waves["v(avdd)"] >= DRIVE_LEVEL)
    count = len(topbench.ENABLES)
    enables = [waves[node][absent] for node in topbench.SWITCH_NODES[:count]]
    disables = [waves[node][driven] for node in topbench.SWITCH_NODES[count:]]
    closed = closed_switches(enables, disables, waves["v(avdd)"][driven])
    vout_max = powerup.peak(time, waves["v(vout)"], 0.0, DVDD_RAMP[0])
    iref_peak = powerup.peak(time, np.abs(waves["i(vref)"]), 0.0, DVDD_RAMP[0])
    peak, charge = powerup.inrush(time, -waves["i(vavdd)"], *topbench.RAMP)
    return (f"working_iref_ua = {working * 1e6:.4f}\ndvdd_off_iref_ua = {ivref * 1e6:.5f}\n"
            f"dvdd_off_iref_peak_ua = {iref_peak * 1e6:.4f}\n"
            f"dvdd_off_iref_ratio = {iref_peak / working:.5f}\ndvdd_off_closed = {closed}\n"
            f"dvdd_off_vout_mv = {mean(time, waves['v(vout)'], *STATE) * 1e3:.4f}\n"
            f"dvdd_off_vout_max_mv = {vout_max * 1e3:.4f}\n"
            f"dvdd_off_inrush_peak_ua = {peak * 1e6:.4f}\ndvdd_off_inrush_charge_pc = {charge * 1e12:.4f}")


def dvdd_first(folder, environment, dvdd):
    """VREF and DVDD come up with AVDD held at 0 V, and the decoder runs.
    Gives the figures' lines."""
    body = [*supplies("0", "{dvdd}", ramped=True), *stimulus.inputs([(1, HELD)], dvdd, gated=True), "vpd pd 0 0"]
    time, waves = transient(folder, environment, "dvdd_first", body, STATE[1], [], 20e-9)
    into = mean(time, waves["i(vavdd)"], *STATE)
    return (f"avdd_off_ua = {abs(into) * 1e6:.5f}\n"
            f"avdd_off_iref_ua = {mean(time, -waves['i(vref)'], *STATE) * 1e6:.5f}")


# Slow DVDD cases, outside CI: DVDD ramps over SLOW_RAMP after AVDD, or
# sags to AVSS and comes back over BROWN_OUT, with RST_N low throughout
SLOW_RAMP = (5e-6, 1005e-6)
SLOW_STOP = 1020e-6
BROWN_OUT = (20e-6, 520e-6, 1020e-6)
BROWN_STOP = 1035e-6


def slow_dvdd(folder, environment, name, points, stop):
    """VOUT through a slow DVDD waveform of (time, level) POINTS, with AVDD,
    VREF and the sink ramped over topbench.RAMP and the decoder in reset.
    Gives the figures' lines."""
    others = [line for line in supplies("{vdd}", "0", ramped=True) if not line.startswith("vdvdd")]
    body = [*others, "vdvdd dvdd 0 pwl(" + " ".join(f"{time:g} {level}" for time, level in points) + ")",
            *topbench.held_inputs(), "vpd pd 0 0"]
    # With steps of up to 0.5 us both cases stopped at tt with "Timestep too
    # small" at the decoder output tap0, a few microseconds into the run.
    time, waves = transient(folder, environment, name, body, stop, RELEASE_NODES, 0.1e-6)
    vout_max = powerup.peak(time, waves["v(vout)"], 0.0, stop)
    high = waves["v(xmacro.xcore.release)"] > waves["v(avdd)"] / 2
    released = np.nonzero(~high[:-1] & high[1:])[0] + 1
    if len(released) == 0:
        raise RuntimeError(f"{name}: the output is never released (VOUT at most {vout_max * 1e3:.4f} mV)")
    return (f"{name}_vout_max_mv = {vout_max * 1e3:.4f}\n"
            f"{name}_release_dvdd = {waves['v(dvdd)'][released[-1]]:.4f}")


def main(case):
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    vdd, dvdd = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_DVDD"])
    if case == "pd":
        power_down(folder, environment, vdd, dvdd)
    elif case == "supplies":
        print(avdd_first(folder, environment, vdd, dvdd))
    elif case == "avddoff":
        print(dvdd_first(folder, environment, dvdd))
    elif case == "slow":
        ramp = [(0, 0), (SLOW_RAMP[0], 0), (SLOW_RAMP[1], "{dvdd}")]
        sag = [(0, 0), (topbench.RAMP[0], 0), (topbench.RAMP[1], "{dvdd}"),
               (BROWN_OUT[0], "{dvdd}"), (BROWN_OUT[1], 0), (BROWN_OUT[2], "{dvdd}")]
        with ThreadPoolExecutor(2) as pool:
            first = pool.submit(slow_dvdd, folder, environment, "slow_ramp", ramp, SLOW_STOP)
            second = pool.submit(slow_dvdd, folder, environment, "brown_out", sag, BROWN_STOP)
            print(first.result())
            print(second.result())
    else:
        raise ValueError(f"no case {case!r}: pd, supplies, avddoff or slow")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2:
            raise ValueError("usage: python3 -m pelta.modesbench pd|supplies|avddoff|slow")
        main(sys.argv[1])
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"modes bench: {error}")
