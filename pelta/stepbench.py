# ---------------------------------------------------------------------------
# stepbench.py  Full-scale step and supply ramp of the whole macro
# ---------------------------------------------------------------------------
"""The step bench: finds the raw codes nearest 0.1 V and 1.9 V from operating
points of the whole macro, steps between them with the decoder running in
Icarus, and ramps the supply. Run by signoff for each corner and sample.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decode, powerup, settling, stimulus
from .waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
LOW, HIGH = 0.1, 1.9
# Codes whose level lies within 20 mV of each target in the nominal design:
# segment 0 around code 81 and segment 7 around code 1994. Near both ends
# many operating points need gmin stepping (design notes, 1.40), so the
# ranges are no wider than a corner's offset needs.
CANDIDATES = {LOW: range(65, 98), HIGH: range(1978, 2011)}

# Edge numbers of the loads: start code, end code (rise), start code (fall)
START_EDGE, RISE_EDGE, FALL_EDGE = 1, 12, 28
STEP_STOP = 45e-6
RAMP_STOP = 40e-6
RAMP_TIME = 10e-6

MACRO = """\
xcore vref ibias vout 0
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ lsb0 lsb1 lsb2 lsb3 lsbf
+ dvdd avdd 0 pelta_core
cload vout 0 10p
vdvdd dvdd 0 {dvdd}
vref  vrefsrc 0 2.5
rref  vrefsrc vref 100
ibias ibias 0 2u
rbias ibias 0 10meg
"""

# The supply ramp case ramps every supply and the IBIAS sink together
RAMP_MACRO = (MACRO.replace("vdvdd dvdd 0 {dvdd}", f"vdvdd dvdd 0 pwl(0 0 {RAMP_TIME:g} {{dvdd}})")
              .replace("vref  vrefsrc 0 2.5", f"vref  vrefsrc 0 pwl(0 0 {RAMP_TIME:g} 2.5)")
              .replace("ibias ibias 0 2u", f"ibias ibias 0 pwl(0 0 {RAMP_TIME:g} 2u)"))


# The decoder's outputs are all low before reset, so every switch is open and
# the strings float in the first operating point; 1 TOhm to ground at every
# node lets it converge and takes picoamperes.
FLOATING = ".option rshunt=1e12"

# Nodes behind open switches hold only by junction leakage in the DC sweeps.
# 0.01 pA/V from every node to AVSS lets Newton settle them near the floor;
# 1 pA/V, as FLOATING, drew 1.5 nA from the n-well node and slowed the
# sweep at slow (design notes, 1.40).
SWEEP_SHUNT = ".option rshunt=1e14"


def nodesets(prefix="xcore"):
    """Starting guesses for the off detector and the VREF switch of the macro
    instance PREFIX: without them the first operating point can fail its gmin
    and source stepping. Supplies at AVSS at the start take none."""
    return (f".nodeset v({prefix}.on)={{vdd}} v({prefix}.off)=0 v({prefix}.xpower.sense)=0"
            f" v({prefix}.xpower.vgate)=0 v({prefix}.xpower.pdb)={{vdd}} v({prefix}.vs)=2.49 v({prefix}.vw)=2.5"
            f" v({prefix}.release)={{vdd}} v({prefix}.hold)=0 v({prefix}.ready)={{vdd}}")


# Estimated wire loads of the core level, named through a core placed as xcore
WIRES = ROOT / "spice/pelta_core_wires.spice"


CORE = ROOT / "spice/pelta_core.spice"


def subcircuit_nets(text):
    """(ports, inner nets) of the one subcircuit in the SPICE TEXT."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise ValueError(f"{len(heads)} subcircuits where one was expected")
    ports = set(heads[0][2:])
    nets = set()
    for line in lines:
        if line[0].lower() == "x":
            words = [word for word in line.split() if "=" not in word]
            nets.update(words[1:-1])
    return ports, nets - ports


def wire_loads(instance="xcore", core=CORE, wires=WIRES):
    """Lines of the core's estimated wire loads for a core placed as INSTANCE.

    Every load must sit on a net of the core: an inner net named through
    xcore, or a port by its own name. ngspice would take a misspelt inner
    net as a new node and leave the load hanging.
    """
    ports, inner = subcircuit_nets(Path(core).read_text())
    text = Path(wires).read_text()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        net = words[1]
        name = net[len("xcore."):] if net.startswith("xcore.") else None
        if (name is None and net not in ports) or (name is not None and name not in inner):
            raise ValueError(f"wire load {words[0]} sits on {net}, which is no net of the core")
    return text.replace(" xcore.", f" {instance}.")


def whole_deck(title, includes, options, macro, body, environment, core="xcore"):
    """A deck of the whole macro: the corner's models and blocks, the kit's
    cells, INCLUDES, the OPTIONS line, the MACRO with its loads, the wire
    loads of its core instance CORE and BODY."""
    kit_cells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return "\n".join([
        title,
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        f".include {kit_cells}",
        *(f".include {path}" for path in includes),
        *options,
        macro,
        wire_loads(core),
        *body,
        ".end",
        "",
    ])


def deck(title, body, environment, drivers=True, macro=MACRO):
    """A whole deck: the corner's models, the blocks, the level and, for the
    transients, the kit-cell drivers of benches/drivers.inc."""
    includes = [ROOT / "spice/pelta_core.spice"] + ([ROOT / "benches/drivers.inc"] if drivers else [])
    return whole_deck(title, includes, [".option method=gear reltol=1e-4 klu"], macro, body, environment)


def run(folder, name, text):
    """Run one deck in FOLDER; its log must show no error and no fallback operating point."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines() if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|Transient op", line)]
    if done.returncode != 0 or problems:
        raise RuntimeError(f"{name}: ngspice failed: {problems[:3] or done.returncode}")


def sweep_levels(folder, name, environment, table, order):
    """VOUT at the operating point of each code, from one DC sweep that steps
    through the codes of ORDER in turn."""
    # Operating points at reltol 1e-3 can land 0.2 LSB off at -40 C
    body = ["vavdd avdd 0 {vdd}", "vcode code 0 0", ".option reltol=1e-6", SWEEP_SHUNT, nodesets(),
            *decode.sweep_sources(table, order), ".control",
            f"dc vcode 0 {len(order) - 1} 1", f"wrdata {name}.dat v(vout)", ".endc"]
    run(folder, name, deck("* operating points of the whole macro", body, environment, drivers=False))
    sweep, (levels,) = read_wrdata(folder / f"{name}.dat", 1)
    if len(levels) != len(order) or any(abs(point - index) > 1e-6 for index, point in enumerate(sweep)):
        raise RuntimeError(f"{name}: the operating-point sweep did not cover every code")
    return dict(zip(order, levels))


def operating_levels(folder, environment, table, codes):
    """VOUT at the operating point of each of CODES, from one DC sweep in
    decode.sweep_order from the highest code, or, where ngspice fails on
    that one, from one in that order from the lowest. Near the floor, where
    the output stage leaves regulation, a point can be hard to reach from
    one side (design notes, 1.39 and 1.40); both failing is a failure."""
    failures = []
    codes = list(codes)
    for name, start in (("levels", max(codes)), ("levels_up", min(codes))):
        order = decode.sweep_order(table, codes, start)
        try:
            return sweep_levels(folder, name, environment, table, order)
        except RuntimeError as error:
            failures.append(str(error))
    raise RuntimeError("; ".join(failures))


def levels_in_parts(folder, environment, table, codes, parts):
    """operating_levels of CODES as PARTS sweeps at once, one thread each and
    each in a folder of its own."""
    size = -(-len(codes) // parts)
    ranges = [codes[start:start + size] for start in range(0, len(codes), size)]
    for number in range(len(ranges)):
        (folder / f"part{number}").mkdir(exist_ok=True)
    with ThreadPoolExecutor(len(ranges)) as pool:
        jobs = [pool.submit(operating_levels, folder / f"part{number}", environment, table, part)
                for number, part in enumerate(ranges)]
        levels = {}
        for job in jobs:
            levels.update(job.result())
    return levels


def link_decoder(folder):
    """Links the decoder image that d_cosim loads into FOLDER, where ngspice runs."""
    vvp = ROOT / "build/decoder.vvp"
    if not vvp.is_file():
        raise RuntimeError(f"{vvp} is missing: run make first")
    link = folder / "decoder.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)


def transient(folder, environment, name, loads, stop, supply, guesses=()):
    dvdd = float(environment["SIGNOFF_DVDD"])
    body = [supply, *guesses, *stimulus.sources(loads, dvdd), ".control", "save v(vout) v(clk) v(load) v(avdd)",
            f"tran 10n {stop:g} 0 20n", f"wrdata {name}.dat v(vout) v(clk) v(load) v(avdd)", ".endc"]
    run(folder, name, deck(f"* {name} of the whole macro", body, environment))
    return read_wrdata(folder / f"{name}.dat", 4)


def ramp_transient(folder, environment, code):
    """Every supply ramped from AVSS over RAMP_TIME with CODE loaded: VOUT,
    the AVDD pin current and the release line."""
    dvdd = float(environment["SIGNOFF_DVDD"])
    nodes = "v(vout) i(vavdd) v(xcore.release)"
    ramp = f"vavdd avdd 0 pwl(0 0 {RAMP_TIME:g} {{vdd}})"
    body = [ramp, FLOATING, *stimulus.sources([(START_EDGE, code)], dvdd), ".control", f"save {nodes}",
            f"tran 10n {RAMP_STOP:g} 0 20n", f"wrdata ramp.dat {nodes}", ".endc"]
    run(folder, "ramp", deck("* supply ramp of the whole macro", body, environment, macro=RAMP_MACRO))
    return read_wrdata(folder / "ramp.dat", 3)


def ramp_lines(time, vout, current, release, level, avdd):
    """Figures of the supply ramp against LEVEL, the operating point of the
    loaded code: the rise past it, the time after the ramp to reach it, the
    release and the AVDD inrush over the ramp."""
    above = powerup.rise_above(time, vout, 0.0, RAMP_STOP, level)
    reach = powerup.held_time(time, vout, RAMP_TIME, RAMP_STOP, level)
    released = settling.crossings(time, release, avdd / 2, rising=True)
    if len(released) == 0:
        raise ValueError("the output is never released")
    peak, charge = powerup.inrush(time, current, 0.0, RAMP_TIME)
    return (f"ramp_above_mv = {above * 1e3:.4f}\nramp_settle_us = {reach * 1e6:.4f}\n"
            f"ramp_release_us = {released[0] * 1e6:.4f}\n"
            f"ramp_inrush_peak_ua = {peak * 1e6:.4f}\nramp_inrush_charge_pc = {charge * 1e12:.4f}")


def nearest_code(levels, candidates, target):
    """The code of CANDIDATES whose level lies nearest TARGET. A nearest code
    at either end of CANDIDATES fails, since the true one may lie beyond."""
    code = min(candidates, key=lambda code: abs(levels[code] - target))
    if code in (min(candidates), max(candidates)):
        raise ValueError(f"the code nearest {target} V, {code}, is the last of its candidates")
    return code


def step_figures(time, vout, clock, load, threshold, expected, stop):
    """Settling and level figures of each step after the first load.

    EXPECTED holds (name, level before, level after) for each step, from the
    operating points of its codes. The settled level before a step is the
    mean over FINAL_WINDOW before its update edge; the level after it is the
    final mean of its window. Each figure is (name, update time, window,
    settling time, level error in LSB, overshoot in volts).
    """
    updates = settling.update_edges(time, clock, load, threshold)
    if len(updates) != len(expected) + 1:
        raise ValueError(f"{len(updates)} output updates seen for {len(expected) + 1} loads")
    figures, worst = [], 0.0
    for index, (name, before, after) in enumerate(expected, 1):
        step = updates[index]
        end = updates[index + 1] if index + 1 < len(updates) else stop
        settle, final = settling.settle_time(time, vout, step, end)
        start = settling.mean_between(time, vout, step - settling.FINAL_WINDOW, step)
        error = max(abs(start - before), abs(final - after)) / settling.LSB
        worst = max(worst, error)
        past = settling.overshoot(time, vout, step, end, final)
        figures.append((name, step, end - step, settle, error, past))
    return figures, worst


def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    table, _ = decode.read_table(ROOT / "build/decode/table.txt")
    link_decoder(folder)
    dvdd, lsb = float(environment["SIGNOFF_DVDD"]), settling.LSB

    # Codes nearest the ends of the span
    codes = [code for target in (LOW, HIGH) for code in CANDIDATES[target]]
    levels = levels_in_parts(folder, environment, table, codes, 2)
    low, high = nearest_code(levels, CANDIDATES[LOW], LOW), nearest_code(levels, CANDIDATES[HIGH], HIGH)
    for target, code in ((LOW, low), (HIGH, high)):
        if abs(levels[code] - target) > 8 * lsb:
            raise RuntimeError(f"no candidate code lies near {target} V: code {code} gives {levels[code]:.5f} V")
    print(f"code_low = {low}\ncode_high = {high}")
    print(f"level_low_v = {levels[low]:.6f}\nlevel_high_v = {levels[high]:.6f}")

    # Full-scale step up and down, and the supply ramp with the end code
    # loaded, as two transients at once, one thread each
    loads = [(START_EDGE, low), (RISE_EDGE, high), (FALL_EDGE, low)]
    with ThreadPoolExecutor(2) as pool:
        stepping = pool.submit(transient, folder, environment, "step", loads, STEP_STOP, "vavdd avdd 0 {vdd}", [nodesets(), FLOATING])
        ramping = pool.submit(ramp_transient, folder, environment, high)
        time, (vout, clock, load, _) = stepping.result()
        ramp_time, (ramp_vout, ramp_current, ramp_release) = ramping.result()
    expected = [("rise", levels[low], levels[high]), ("fall", levels[high], levels[low])]
    figures, worst = step_figures(time, vout, clock, load, dvdd / 2, expected, STEP_STOP)
    for name, step, window, settle, _, past in figures:
        print(f"step_{name}_at_us = {step * 1e6:.4f}\nwindow_{name}_us = {window * 1e6:.4f}")
        print(f"settle_{name}_us = {settle * 1e6:.4f}\nsettle_us = {settle * 1e6:.4f}")
        print(f"overshoot_{name}_mv = {past * 1e3:.4f}\novershoot_mv = {past * 1e3:.4f}")
    print(f"level_error_lsb = {worst:.4f}")

    reach, final = settling.settle_time(ramp_time, ramp_vout, 0.0, RAMP_STOP)
    print(f"startup_us = {reach * 1e6:.4f}\nstartup_error_lsb = {abs(final - levels[high]) / lsb:.4f}")
    vdd = float(environment["SIGNOFF_VDD"])
    print(ramp_lines(ramp_time, ramp_vout, -ramp_current, ramp_release, levels[high], vdd))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"step bench: {error}")
