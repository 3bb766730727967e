# ---------------------------------------------------------------------------
# topbench.py  Decks of the whole macro with its gate decoder
# ---------------------------------------------------------------------------
"""Deck text for benches that run the top level pelta, whose decoder is
built from the kit's standard cells by make, so the decoder's own edges and
its state without DVDD are simulated.
"""

from .stepbench import ROOT, whole_deck

GATES = ROOT / "build/gates/pelta_decoder.spice"

MACRO = """\
xmacro vref ibias vout pd clk rst load
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
+ dvdd avdd 0 pelta
cload vout 0 10p
rref  vrefsrc vref 100
rbias ibias 0 10meg
"""

# Switch gates of the string: MSB and tap switches, NMOS side and PMOS side
ENABLES = [f"m{m}" for m in range(8)] + [f"t{i}" for i in range(17)]
SWITCH_NODES = [f"v(xmacro.xcore.{name})" for name in ENABLES] + [f"v(xmacro.xcore.{name[0]}b{name[1:]})" for name in ENABLES]


def deck(title, body, environment):
    """A whole deck: the corner's models and blocks, the kit's cells, the
    gate decoder, the two levels and the macro with its loads."""
    if not GATES.is_file():
        raise RuntimeError(f"{GATES} is missing: run make first")
    includes = [GATES, ROOT / "spice/pelta_core.spice", ROOT / "spice/pelta.spice"]
    # With the default tolerances Newton stalls in the kit's flip-flops at
    # some clock edges ("timestep too small"). A node tolerance of 10 uV, a
    # current tolerance of 100 pA and a charge tolerance a tenth of the
    # default let it through; they lie far below the millivolts and
    # nanoamperes the benches resolve. A hundredth of the default took 56%
    # more time points for the same glitch figures (design notes, 1.40).
    options = [".option method=gear reltol=1e-4 klu vntol=1e-5 abstol=1e-10 chgtol=1e-15"]
    return whole_deck(title, includes, options, MACRO, body, environment, core="xmacro.xcore")


# Supply ramp from AVSS, so that a case with a supply absent starts from an
# operating point with every node at AVSS
RAMP = (0.1e-6, 1.1e-6)


def supply(name, node, level, ramp=None):
    """A supply or reference source at LEVEL, or ramped from AVSS over the
    (start, end) times of RAMP."""
    if ramp is None:
        return f"{name} {node} 0 {level}"
    return f"{name} {node} 0 pwl(0 0 {ramp[0]:g} 0 {ramp[1]:g} {level})"


def held_inputs():
    """Every decoder input held at AVSS, as with DVDD absent."""
    return ["vclk clk 0 0", "vrst rst 0 0", "vload load 0 0"] + [f"vcode{bit} code{bit} 0 0" for bit in range(11)]


def pin(name, points, high):
    """An AVDD-domain pin driven through 1 kOhm by levels at (time, 0 or 1)
    POINTS, with 10 ns edges."""
    words = ["0", f"{high if points[0][1] else 0}"]
    for time, level in points[1:]:
        words += [f"{time - 5e-9:.9g}", f"{0 if level else high}", f"{time + 5e-9:.9g}", f"{high if level else 0}"]
    return [f"v{name} {name}_src 0 pwl({' '.join(words)})", f"r{name} {name}_src {name} 1k"]
