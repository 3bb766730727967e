# ---------------------------------------------------------------------------
# test_noise_post.py  Raw-file reading and the noise bench figures
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from pelta.post import noise

ROOT = Path(__file__).resolve().parents[1]
SHARES = Path(__file__).resolve().parent / "cases" / "noise_shares.raw"


def spectrum_raw(frequency, gain, white, units):
    """A noise plot with output noise WHITE, a response GAIN(f) from VREF and
    the array units' thermal shares UNITS, flat over frequency."""
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    names += [f"onoise_n.xcore.xarray.x{n}.nr1_body thermal noise" for n in range(len(units))]
    names.append("onoise_n.xcore.xbias.xrf.nr1_body thermal noise")
    lines = ["Title: * spectrum", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{n}\t{name}\tvoltage-density" for n, name in enumerate(names)]
    lines.append("Values:")
    for point, f in enumerate(frequency):
        values = [white / gain(f), white, *units, 1e-7]
        lines.append(f" {point}\t{f:.12e}")
        lines += [f"\t{value:.12e}" for value in values]
        lines.append("")
    return "\n".join(lines) + "\n"


def test_read_raw_keeps_order_and_repeated_names():
    table = noise.read_raw(SHARES)
    names = [name for name, _ in table]
    assert names[0] == "frequency" and names[-1] == "onoise_spectrum"
    assert names.count("onoise_n.xcore.xarray.x0.nsg13_hv_nmos_flicker") == 2
    assert noise.column(table, "onoise_spectrum") == [7e-8]
    with pytest.raises(noise.DataError):
        noise.column(table, "onoise_n.xcore.xarray.x0.nsg13_hv_nmos_flicker")
    with pytest.raises(noise.DataError):
        noise.column(table, "absent")


def test_string_thermal_sums_the_array_units_alone():
    density, units = noise.string_thermal(noise.read_raw(SHARES))
    # 3 and 4 nV/rtHz add to 5; the bias resistor's 100 nV/rtHz stays out
    assert density == pytest.approx(5e-9)
    assert units == 2


def test_string_thermal_fails_without_rppd_noise(tmp_path):
    text = SHARES.read_text().replace("nr1_body thermal noise", "nr1_body 1/f noise")
    path = tmp_path / "silent.raw"
    path.write_text(text)
    with pytest.raises(noise.DataError):
        noise.string_thermal(noise.read_raw(path))


@pytest.mark.parametrize("damage", [
    ("No. Points: 1", "No. Points: 2"),
    ("No. Variables: 8", "No. Variables: 9"),
    ("\t7.0000000000e-08", "\t7.0e-08x"),
    ("\t7.0000000000e-08", "\tnan"),
    (" 0\t1.0", " 3\t1.0"),
    ("Values:", "Numbers:"),
    ("Flags: real", "Flags: complex"),
])
def test_read_raw_refuses_damaged_files(tmp_path, damage):
    path = tmp_path / "damaged.raw"
    path.write_text(SHARES.read_text().replace(*damage))
    with pytest.raises(noise.DataError):
        noise.read_raw(path)


def test_response_is_output_over_referred_noise():
    table = [("frequency", [1.0, 10.0]), ("inoise_spectrum", [2e-7, 4e-7]), ("onoise_spectrum", [1e-7, 1e-7])]
    assert noise.response(table) == ([1.0, 10.0], [pytest.approx(0.5), pytest.approx(0.25)])
    table[1] = ("inoise_spectrum", [2e-7, 0.0])
    with pytest.raises(noise.DataError):
        noise.response(table)


def test_read_raw_refuses_a_missing_file(tmp_path):
    with pytest.raises(noise.DataError):
        noise.read_raw(tmp_path / "none.raw")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "pelta.post.noise"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_script_on_known_data(tmp_path):
    frequency = [10 ** (n / 20) for n in range(141)]
    pole, white = 1e6, 100e-9

    def gain(f):
        return 0.5 / math.sqrt(1 + (f / pole) ** 2)

    (tmp_path / "noise.raw").write_text(spectrum_raw(frequency, gain, white, [3e-9, 4e-9]))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["bandwidth_khz"]) == pytest.approx(1000, rel=0.01)
    assert float(figures["noise_uv"]) == pytest.approx(100e-9 * math.sqrt(1e6 - 1) * 1e6, rel=0.01)
    assert float(figures["string_thermal_nv"]) == pytest.approx(5.0)
    assert float(figures["density_10k_nv"]) == pytest.approx(100.0)
    assert figures["string_units"] == "2"


def test_post_script_fails_on_a_missing_file(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout
