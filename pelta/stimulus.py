# ---------------------------------------------------------------------------
# stimulus.py  Decoder clock, reset, load and code sources
# ---------------------------------------------------------------------------
"""Bench sources for the decoder's inputs and its co-simulation in ngspice.

Every input is a DVDD-level source with real edges behind a source
resistance, sampled by an adc_bridge into the decoder RTL that Icarus runs
through d_cosim. The decoder's outputs leave through dac_bridges with real
edges, inverted, into the kit inverters of benches/drivers.inc.
"""

from .decode import WIDTH

PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
EDGE = 2e-9
RESET_RELEASE = 1.2e-6
# Input nodes in the decoder's port order
NAMES = ["clk", "rst", "load"] + [f"code{bit}" for bit in reversed(range(11))]


def edge_time(number, period=PERIOD):
    """Time of rising clock edge NUMBER (0, 1, 2 ...), at the middle of its ramp."""
    return FIRST_EDGE + number * period


def pwl(points, low, high):
    """A PWL source text that holds each logic level until the next point."""
    words, level = ["0", f"{high if points[0][1] else low}"], points[0][1]
    for time, value in points[1:]:
        if value != level:
            words += [f"{time - EDGE / 2:.9g}", f"{high if level else low}", f"{time + EDGE / 2:.9g}", f"{high if value else low}"]
            level = value
    return "pwl(" + " ".join(words) + ")"


def clock(dvdd, period=PERIOD, edges=None):
    """A free-running clock, or with EDGES one that pulses only at those edge
    numbers, each pulse half a period wide."""
    if edges is None:
        return f"vclk clk_src 0 pulse(0 {dvdd} {FIRST_EDGE - EDGE / 2:.9g} {EDGE:g} {EDGE:g} {period / 2 - EDGE:.9g} {period:g})"
    points = [(0, 0)]
    for number in sorted(set(edges)):
        points += [(edge_time(number, period), 1), (edge_time(number, period) + period / 2, 0)]
    return f"vclk clk_src 0 {pwl(points, 0, dvdd)}"


def inputs(loads, dvdd, period=PERIOD, gated=False):
    """Deck lines that drive nodes clk, rst, load and code0 to code10: reset,
    then each (edge number, code) of LOADS.

    The code is set half a period before its sampling edge, LOAD is high
    across that edge alone, and the decoder's outputs follow one edge later.
    A GATED clock pulses only at those two edges of each load.
    """
    edges = [number + shift for number, _ in loads for shift in (0, 1)] if gated else None
    lines = [clock(dvdd, period, edges), f"vrst rst_src 0 {pwl([(0, 0), (RESET_RELEASE, 1)], 0, dvdd)}"]
    load_points, code_points = [(0, 0)], {bit: [(0, 0)] for bit in range(11)}
    for number, code in loads:
        sample = edge_time(number, period)
        load_points += [(sample - period / 2, 1), (sample + period / 2, 0)]
        for bit in range(11):
            code_points[bit].append((sample - period / 2, (code >> bit) & 1))
    lines.append(f"vload load_src 0 {pwl(load_points, 0, dvdd)}")
    lines += [f"vcode{bit} code{bit}_src 0 {pwl(code_points[bit], 0, dvdd)}" for bit in range(11)]
    for name in NAMES:
        lines += [f"rsrc_{name} {name}_src {name} 100", f"cin_{name} {name} 0 5f"]
    return lines


def sources(loads, dvdd, period=PERIOD, gated=False):
    """The inputs of LOADS sampled into the decoder RTL, which Icarus runs."""
    lines = inputs(loads, dvdd, period, gated)
    digital_in = " ".join(f"d_{name}" for name in NAMES)
    digital_out = " ".join(f"drv_{bit}" for bit in reversed(range(WIDTH)))
    analog_out = " ".join(f"drive{bit}" for bit in reversed(range(WIDTH)))
    lines += [
        f"aadc [{' '.join(NAMES)}] [{digital_in}] logic_in",
        # One threshold: a band between two would pass the clock through X, and
        # Verilog takes both 0 to X and X to 1 as rising edges.
        f".model logic_in adc_bridge in_low={dvdd / 2:.4g} in_high={dvdd / 2:.4g}",
        f"adecoder [{digital_in}] [{digital_out}] decoder",
        '.model decoder d_cosim simulation="ivlng" sim_args=["./decoder.vvp"]',
        f"adac [{digital_out}] [{analog_out}] logic_out",
        f".model logic_out dac_bridge out_low={dvdd:.4g} out_high=0 t_rise=0.3n t_fall=0.3n",
    ]
    return lines
