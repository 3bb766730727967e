# ---------------------------------------------------------------------------
# noise.py  Output noise figures of the noise bench
# ---------------------------------------------------------------------------
"""Reads the .noise run that benches/noise.sp writes: the spectrum at VOUT,
the same referred to VREF, and each device's share. The response from VREF
to VOUT is their ratio. The output noise is an estimate from .noise,
integrated from 1 Hz to the bandwidth from VREF to VOUT.
"""

import math
import os
import re
import sys
from pathlib import Path

from pelta import model
from pelta.levels import LSB

SPECTRUM = "noise.raw"
SHARES_AT = 10e3
STRING_THERMAL = re.compile(r"^onoise_.*\.xarray\..*\.nr1_body thermal noise$")


class DataError(Exception):
    pass


def read_raw(path):
    """[(name, [values])] of a real ngspice ASCII raw file at PATH, in file order.

    The noise shares of one device can carry the same name twice, so names
    need not be unique.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise DataError(f"{path}: not an ngspice ASCII raw file") from None
    flags = next((line for line in lines[:start] if line.startswith("Flags:")), "")
    if "complex" in flags:
        raise DataError(f"{path}: complex data, where a noise plot is real")

    names = []
    for line in lines[start:start + count]:
        fields = line.strip("\n").split("\t")
        if len(fields) < 4 or fields[1].strip() != str(len(names)):
            raise DataError(f"{path}: garbled variable line '{line.strip()}'")
        names.append(fields[2])

    words = " ".join(lines[values_at:]).split()
    if len(words) != points * (count + 1):
        raise DataError(f"{path}: {len(words)} numbers for {points} points of {count} variables")
    columns = [[] for _ in names]
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise DataError(f"{path}: point {point} out of order")
        try:
            values = [float(word) for word in row[1:]]
        except ValueError:
            raise DataError(f"{path}: point {point} holds a word that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}: point {point} holds a value that is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    return list(zip(names, columns))


def column(table, name):
    """The values of the one variable NAME of TABLE."""
    found = [values for key, values in table if key == name]
    if len(found) != 1:
        raise DataError(f"{len(found)} variables named {name}, where one was expected")
    return found[0]


def string_thermal(table, frequency=SHARES_AT):
    """(thermal noise density at VOUT of the array's rppd units together at
    FREQUENCY, unit count)."""
    units = [values for name, values in table if STRING_THERMAL.match(name)]
    if not units:
        raise DataError("the noise run holds no thermal noise of the array's rppd units")
    grid = column(table, "frequency")
    shares = [model.interpolate(grid, values, frequency) for values in units]
    return math.sqrt(sum(share ** 2 for share in shares)), len(units)


def response(table):
    """(frequency, |VOUT / VREF|) from the output and input-referred spectra."""
    frequency = column(table, "frequency")
    output, referred = column(table, "onoise_spectrum"), column(table, "inoise_spectrum")
    if any(value <= 0 for value in referred):
        raise DataError("the input-referred spectrum holds a value that is not positive")
    return frequency, [out / inp for out, inp in zip(output, referred)]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        table = read_raw(folder / SPECTRUM)
        frequency, magnitude = response(table)
        closed_loop = model.bandwidth(frequency, magnitude)
        density = column(table, "onoise_spectrum")
        total = model.integrate(frequency, density, model.F_LOW, closed_loop)
        floor = model.interpolate(frequency, density, SHARES_AT)
        thermal, units = string_thermal(table)
    except (DataError, ValueError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(f"bandwidth_khz = {closed_loop / 1e3:.3f}")
    print(f"noise_uv = {total * 1e6:.4f}")
    print(f"noise_lsb = {total / LSB:.6f}")
    print(f"density_10k_nv = {floor * 1e9:.4f}")
    print(f"string_thermal_nv = {thermal * 1e9:.4f}")
    print(f"string_units = {units}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
