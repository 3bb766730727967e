# ---------------------------------------------------------------------------
# model.py  Raw levels and output noise of the macro
# ---------------------------------------------------------------------------
"""The raw level of code s = {m, i, k} is

    V(s) = T_lo + Vos(T_lo) + a_k(T_lo) (T_hi - T_lo)

where (T_lo, T_hi) is the tap pair that segment m and ISB code i close, read
from the array, Vos is the buffer's offset with every unit on the lower tap
(finite gain included, as it varies over the span), and a_k is the fraction
of the tap step that the units of LSB code k carry to the output. Both come
from the interpolating buffer, swept over the lower tap with the upper one
an ISB step above it, for each parity of i, since odd codes reverse the
conductors and put the fixed unit on the other side. a_0 is zero and a_16
would be one with ideal units.

The output noise is the integral of the .noise spectrum of the macro at
VOUT from F_LOW to the bandwidth from VREF to VOUT.
"""

import bisect
import math
from dataclasses import dataclass

from pelta.levels import LSB, volts

SEGMENTS = 8
ISB_CODES = 16
LSB_CODES = 16
RAW_CODES = SEGMENTS * ISB_CODES * LSB_CODES
ISB_STEP = 19.67e-3
F_LOW = 1.0


def split(code):
    """(m, i, k) of raw code CODE."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < RAW_CODES:
        raise ValueError(f"raw code {code!r} is not in 0..{RAW_CODES - 1}")
    return code >> 8, (code >> 4) & 15, code & 15


def interpolate(grid, values, x):
    """VALUES over the rising GRID, read at X; held at the end values outside."""
    if x <= grid[0]:
        return values[0]
    if x >= grid[-1]:
        return values[-1]
    right = bisect.bisect_right(grid, x)
    x0, x1 = grid[right - 1], grid[right]
    return values[right - 1] + (values[right] - values[right - 1]) * (x - x0) / (x1 - x0)


@dataclass(frozen=True)
class Buffer:
    """Output of the interpolating buffer over a grid of lower-tap voltages.

    out[(parity, k)] holds VOUT at each grid point with the upper tap
    ISB_STEP above the lower one.
    """

    grid: tuple
    out: dict

    def __post_init__(self):
        grid = volts(self.grid)
        if len(grid) < 2 or any(b <= a for a, b in zip(grid, grid[1:])):
            raise ValueError("the buffer grid must rise")
        for parity in (0, 1):
            for k in range(LSB_CODES):
                values = self.out.get((parity, k))
                if values is None or len(volts(values)) != len(grid):
                    raise ValueError(f"buffer output for parity {parity}, code {k} missing or not on the grid")

    def output(self, parity, k, low):
        return interpolate(self.grid, self.out[(parity, k)], low)

    def offset(self, parity, low):
        """Vos: VOUT less the lower tap with every unit on it."""
        return self.output(parity, 0, low) - low

    def weight(self, parity, k, low):
        """a_k: the part of one ISB step that LSB code k adds."""
        return (self.output(parity, k, low) - self.output(parity, 0, low)) / ISB_STEP


def level(code, taps, buffer):
    """V(s) for raw code CODE from TAPS {(m, i): (T_lo, T_hi)} and BUFFER."""
    m, i, k = split(code)
    low, high = taps[(m, i)]
    parity = i % 2
    return low + buffer.offset(parity, low) + buffer.weight(parity, k, low) * (high - low)


def levels(taps, buffer):
    """V(s) for every raw code, in code order."""
    return [level(code, taps, buffer) for code in range(RAW_CODES)]


def buffer_error(buffer, low=0.1, high=1.9):
    """(offset at mid-span, change of the offset across LOW..HIGH per volt).

    The second is the buffer's gain error, finite loop gain and common-mode
    effects together, for even ISB codes.
    """
    middle = (low + high) / 2
    slope = (buffer.offset(0, high) - buffer.offset(0, low)) / (high - low)
    return buffer.offset(0, middle), slope


# ---------------------------------------------------------------- noise

def integrate(frequency, density, low, high):
    """Root of the integral of DENSITY squared (per root hertz) from LOW to HIGH.

    FREQUENCY must rise. The density is interpolated linearly in frequency
    between its points, and the integral is taken by trapezoids.
    """
    frequency, density = volts(frequency), volts(density)
    if len(frequency) != len(density) or len(frequency) < 2:
        raise ValueError("frequency and density must pair up, two points at least")
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise ValueError("the frequency must rise")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"{low:g} Hz to {high:g} Hz lies outside the spectrum")

    points = [(low, interpolate(frequency, density, low))]
    points += [(f, d) for f, d in zip(frequency, density) if low < f < high]
    points.append((high, interpolate(frequency, density, high)))
    power = sum((f1 - f0) * (d0 * d0 + d1 * d1) / 2 for (f0, d0), (f1, d1) in zip(points, points[1:]))
    return math.sqrt(power)


def bandwidth(frequency, magnitude):
    """The first frequency at which MAGNITUDE falls to its first value over root 2."""
    frequency, magnitude = volts(frequency), volts(magnitude)
    if len(frequency) != len(magnitude) or len(frequency) < 2:
        raise ValueError("frequency and magnitude must pair up, two points at least")
    floor = magnitude[0] / math.sqrt(2)
    for (f0, m0), (f1, m1) in zip(zip(frequency, magnitude), zip(frequency[1:], magnitude[1:])):
        if m1 <= floor < m0:
            return f0 * (f1 / f0) ** ((m0 - floor) / (m0 - m1))
    raise ValueError("the response never falls 3 dB")


def noise_lsb(frequency, density, closed_loop_hz):
    """Output noise from F_LOW to the bandwidth from VREF to VOUT, in LSB rms."""
    return integrate(frequency, density, F_LOW, closed_loop_hz) / LSB
