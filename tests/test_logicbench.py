# ---------------------------------------------------------------------------
# test_logicbench.py  Decoder bench summaries and one real run
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from pelta import logicbench

ROOT = Path(__file__).resolve().parent.parent

DECODER_GOOD = """\
mismatch lines come first when there are any
SUMMARY pelta_decoder_tb codes=2048 checks=6146 failures=0
pelta_decoder_tb.sv:86: $finish called at 8195000000 (1ps)
"""
RESET_GOOD = "SUMMARY pelta_decoder_reset_tb checks=24 unknown_outputs=0 failures=0\n"
DECODER_FAILING = "SUMMARY pelta_decoder_tb codes=2048 checks=6146 failures=3072\n"
RESET_FAILING = "SUMMARY pelta_decoder_reset_tb checks=24 unknown_outputs=210 failures=6\n"


# ---------------------------------------------------------------- parsing

def test_good_summaries_give_zero():
    assert logicbench.parse_summary(DECODER_GOOD, "pelta_decoder_tb") == {"codes": 2048, "checks": 6146, "failures": 0}
    assert logicbench.figures(DECODER_GOOD, RESET_GOOD) == (0, 0)


def test_failing_counts_are_read_exactly():
    assert logicbench.figures(DECODER_FAILING, RESET_GOOD) == (3072, 0)
    assert logicbench.figures(DECODER_GOOD, RESET_FAILING) == (6, 210)
    assert logicbench.figures(DECODER_FAILING, RESET_FAILING) == (3078, 210)


def test_missing_summary_fails():
    with pytest.raises(ValueError, match="no summary"):
        logicbench.figures("mismatch: in reset, code 0\n", RESET_GOOD)
    with pytest.raises(ValueError, match="no summary"):
        logicbench.figures(DECODER_GOOD, "")


def test_repeated_summary_fails():
    with pytest.raises(ValueError, match="2 summary lines"):
        logicbench.figures(DECODER_GOOD + DECODER_FAILING, RESET_GOOD)


@pytest.mark.parametrize("line", [
    "SUMMARY pelta_decoder_tb codes=2048 checks=6146 failures=",
    "SUMMARY pelta_decoder_tb codes=2048 checks=6146 failures=-1",
    "SUMMARY pelta_decoder_tb codes=2048 checks=6146 failures=x",
    "SUMMARY pelta_decoder_tb codes=2048 failures=0 checks=6146",
    "SUMMARY pelta_decoder_reset_tb checks=24 unknown_outputs=0 failures=0",
    "SUMMARY pelta_decoder_tb codes=2048 checks=6146 failures=0 unknown_outputs=0",
    "prefix SUMMARY pelta_decoder_tb codes=2048 checks=6146 failures=0",
])
def test_garbled_summary_fails(line):
    with pytest.raises(ValueError, match="garbled"):
        logicbench.figures(line + "\n", RESET_GOOD)


def test_short_or_empty_bench_fails():
    with pytest.raises(ValueError, match="2047 of 2048 codes"):
        logicbench.figures("SUMMARY pelta_decoder_tb codes=2047 checks=6143 failures=0\n", RESET_GOOD)
    with pytest.raises(ValueError, match="no check"):
        logicbench.figures(DECODER_GOOD, "SUMMARY pelta_decoder_reset_tb checks=0 unknown_outputs=0 failures=0\n")


# ---------------------------------------------------------------- Icarus failures

def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "pelta_decoder.sv"
    broken.write_text("module pelta_decoder (input logic clk;\nendmodule\n")
    monkeypatch.setattr(logicbench, "DECODER", broken)
    with pytest.raises(RuntimeError, match="iverilog failed"):
        logicbench.compile_bench("pelta_decoder_tb", tmp_path)


def test_fatal_stop_fails_after_a_summary(tmp_path):
    source = tmp_path / "stops.sv"
    source.write_text("module stops;\n  initial begin\n"
                      "    $display(\"SUMMARY pelta_decoder_reset_tb checks=1 unknown_outputs=0 failures=0\");\n"
                      "    $fatal(1, \"stopped\");\n  end\nendmodule\n")
    image = tmp_path / "stops.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source)], check=True)
    with pytest.raises(RuntimeError, match="vvp stopped"):
        logicbench.run_bench(image, tmp_path)


# ---------------------------------------------------------------- real benches

def test_real_benches_pass_on_the_decoder(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "pelta.logicbench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "failures = 0\nunknown_outputs = 0\n"
    assert (tmp_path / "pelta_decoder_tb.log").is_file() and (tmp_path / "pelta_decoder_reset_tb.log").is_file()
