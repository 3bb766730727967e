# ---------------------------------------------------------------------------
# test_transfer_post.py  Whole-circuit transfer gap from the sweep file
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def write_sweep(folder, levels):
    lines = [f" {code:.10e} {level:.10e}" for code, level in enumerate(levels)]
    (folder / "transfer.dat").write_text("\n".join(lines) + "\n")


def run(folder):
    return subprocess.run([sys.executable, "-m", "pelta.post.transfer"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed in {output!r}")


def test_uniform_ramp_gives_its_step(tmp_path):
    write_sweep(tmp_path, [0.05 + 1.2e-3 * code for code in range(2048)])
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "gap_lsb") == pytest.approx(1.2e-3 / (1.8 / 1023), rel=1e-4)


def test_wide_step_in_the_span_sets_the_gap(tmp_path):
    levels = [0.05 + 1.2e-3 * code for code in range(2048)]
    levels = levels[:1000] + [level + 1.8e-3 for level in levels[1000:]]
    write_sweep(tmp_path, levels)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "gap_lsb") == pytest.approx(3.0e-3 / (1.8 / 1023), rel=1e-4)


@pytest.mark.parametrize("text", ["", " 0 0.1\n 1 0.2\n", " 0 0.1 0 0.2\n", " 0 abc\n" * 2048])
def test_short_or_garbled_sweep_fails(tmp_path, text):
    (tmp_path / "transfer.dat").write_text(text)
    done = run(tmp_path)
    assert done.returncode != 0 and "gap_lsb" not in done.stdout


def test_sweep_out_of_order_fails(tmp_path):
    write_sweep(tmp_path, [0.05 + 1.2e-3 * code for code in range(2048)])
    text = (tmp_path / "transfer.dat").read_text().splitlines()
    text[3], text[4] = text[4], text[3]
    (tmp_path / "transfer.dat").write_text("\n".join(text) + "\n")
    assert run(tmp_path).returncode != 0


def test_missing_sweep_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0 and "no such data file" in done.stderr
