#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py  Datasheet plots and the model sweep summary
# ---------------------------------------------------------------------------
"""Usage: datasheet.py plots | sweep

plots  draws the datasheet's curves into doc/ from the runs that `make
       datasheet` leaves in build/datasheet/.
sweep  summarises the model over mismatch from the runs that `make
       model-sweep` leaves in build/sweep/, into doc/model_sweep.csv.
"""

import csv
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pelta import trim  # noqa: E402
from pelta.levels import LSB, gap_lsb  # noqa: E402
from pelta.waveform import read_wrdata  # noqa: E402

RUNS = ROOT / "build/datasheet"
SWEEP = ROOT / "build/sweep"
DOC = ROOT / "doc"
CORNERS = ("tt", "slow", "fast")
SIZE = (6.4, 3.4)
DPI = 90


def run_folder(bench, corner, out):
    folder = RUNS / out / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"datasheet: {folder} is missing; run make datasheet")
    return folder


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}")


# ---------------------------------------------------------------- raw transfer

def plot_transfer():
    code, (vout,) = read_wrdata(run_folder("transfer", "tt", "transfer") / "transfer.dat", 1)
    levels = sorted(float(level) for level in vout)
    inside = [level for level in levels if 0.1 - LSB <= level <= 1.9 + LSB]
    steps = [(upper - lower) / LSB for lower, upper in zip(inside, inside[1:])]

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(code, vout, linewidth=0.8)
    left.set_xlabel("raw code")
    left.set_ylabel("VOUT (V)")
    left.set_title("Raw transfer, tt")
    right.plot(steps, ".", markersize=1.5)
    right.axhline(0.85, color="red", linewidth=0.8)
    right.set_xlabel("sorted level in the span")
    right.set_ylabel("step (LSB)")
    right.set_title(f"Sorted steps, largest {gap_lsb(levels):.3f} LSB")
    save(figure, "datasheet_transfer.png")


# ---------------------------------------------------------------- after trim

def trimmed(corner):
    folder = run_folder("model", corner, f"model_{corner}")
    levels = trim.read_transfer(folder / "transfer_corner.csv")
    code_map = trim.read_map(folder / "map.hex")
    return trim.errors(levels, code_map)


def plot_linearity():
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=True)
    for corner in CORNERS:
        inl, dnl = trimmed(corner)
        top.plot(inl, linewidth=0.6, label=f"{corner}, worst {max(map(abs, inl)):.3f}")
        bottom.plot(range(1, len(dnl) + 1), dnl, linewidth=0.6, label=f"{corner}, worst {max(map(abs, dnl)):.3f}")
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    top.set_title("After trim, map written at 27 C and 3.3 V (model)", fontsize=10)
    top.legend(fontsize=7, loc="upper right")
    bottom.legend(fontsize=7, loc="upper right")
    save(figure, "datasheet_linearity.png")


# ---------------------------------------------------------------- step and loop

def plot_step():
    time, (vout, _, _, _) = read_wrdata(run_folder("step", "tt", "step") / "step.dat", 4)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time * 1e6, vout, linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Full-scale step into 10 pF, whole macro, tt")
    save(figure, "datasheet_step.png")


def plot_loop():
    folder = run_folder("loop", "tt", "loop")
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    for level in ("0.1", "1.0", "1.9"):
        frequency, (decibels, degrees) = read_wrdata(folder / f"loop_{level}", 2)
        gain.semilogx(frequency, decibels, linewidth=0.8, label=f"VOUT {level} V")
        phase.semilogx(frequency, degrees, linewidth=0.8)
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Buffer loop gain in unity feedback into 10 pF, tt")
    gain.legend(fontsize=7)
    save(figure, "datasheet_loop.png")


# ---------------------------------------------------------------- model sweep

OWN_VDD = {"tt": 3.3, "slow": 3.0, "fast": 3.6}
SWEEP_CONDITIONS = {("tt", 3.3): "tt", ("slow", 3.0): "slow", ("fast", 3.6): "fast",
                    ("fast", 3.0): "fast, AVDD 3.0 V"}


def condition(where):
    """(corner, AVDD) of a values.csv place such as 'fast vdd=3.0 sample 7' or 'tt sample 3'."""
    words = where.split(" sample")[0].split()
    vdd = OWN_VDD.get(words[0])
    for word in words[1:]:
        if word.startswith("vdd="):
            vdd = float(word[4:])
    return words[0], vdd


def sweep_values():
    """{(figure, condition): [values]} of INL and DNL over every sample.

    INL comes from the rows inl and inl_hot_low, which judge one run twice
    where both apply, so each run is counted once.
    """
    runs = {}
    for corner in CORNERS:
        path = SWEEP / f"model_{corner}" / "spec" / "values.csv"
        if not path.is_file():
            raise SystemExit(f"datasheet: {path} is missing; run make model-sweep")
        with path.open() as handle:
            for row in csv.DictReader(handle):
                figure = {"inl": "inl", "inl_hot_low": "inl", "dnl": "dnl"}.get(row["row"])
                label = SWEEP_CONDITIONS.get(condition(row["where"]))
                if figure and label:
                    runs[(figure, label, row["where"])] = float(row["value"])
    found = {}
    for (figure, label, _), value in runs.items():
        found.setdefault((figure, label), []).append(value)
    missing = [label for label in SWEEP_CONDITIONS.values() if ("dnl", label) not in found]
    if missing:
        raise SystemExit(f"datasheet: the sweep holds no runs for {', '.join(missing)}")
    return found


def summarise_sweep():
    found = sweep_values()
    lines = ["# Written by tools/datasheet.py sweep from the runs of make model-sweep",
             "row,condition,samples,mean_lsb,sigma_lsb,worst_lsb"]
    for condition in SWEEP_CONDITIONS.values():
        for row in ("inl", "dnl"):
            values = found[(row, condition)]
            lines.append(f"{row},{condition},{len(values)},{statistics.mean(values):.4f},"
                         f"{statistics.stdev(values):.4f},{max(values):.4f}")
    (DOC / "model_sweep.csv").write_text("\n".join(lines) + "\n")
    print("wrote doc/model_sweep.csv")

    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, row, limit in ((axes[0], "inl", 0.5), (axes[1], "dnl", 0.9)):
        for condition in SWEEP_CONDITIONS.values():
            axis.hist(found[(row, condition)], bins=20, histtype="step", label=condition)
        axis.axvline(limit, color="red", linewidth=0.8)
        axis.set_xlabel(f"largest {row.upper()} after trim (LSB)")
        axis.legend(fontsize=7)
    axes[0].set_ylabel("samples")
    axes[0].set_title("Model, 100 samples a corner", fontsize=9)
    save(figure, "datasheet_sweep.png")


def main(argv):
    if argv == ["plots"]:
        plot_transfer()
        plot_linearity()
        plot_step()
        plot_loop()
    elif argv == ["sweep"]:
        summarise_sweep()
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
