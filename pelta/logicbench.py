# ---------------------------------------------------------------------------
# logicbench.py  Decoder bench and reset test in Icarus
# ---------------------------------------------------------------------------
"""A bench that does not compile, crashes or ends without its one summary line
stops the run with a non-zero exit, so no count is ever printed for it.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECODER = ROOT / "rtl/pelta_decoder.sv"
REFERENCE = ROOT / "benches/logic/pelta_decoder_ref.sv"
CODES = 2048

# Each bench's top module and the counts of its summary line, in order
DECODER_BENCH = "pelta_decoder_tb"
RESET_BENCH = "pelta_decoder_reset_tb"
FIELDS = {
    DECODER_BENCH: ("codes", "checks", "failures"),
    RESET_BENCH:   ("checks", "unknown_outputs", "failures"),
}


# ---------------------------------------------------------------- summary parsing

def summary_line(log, bench):
    """The one line of LOG that carries a summary; none or several is an error."""
    lines = [line.strip() for line in log.splitlines() if "SUMMARY" in line]
    if not lines:
        raise ValueError(f"{bench}: no summary line, so the bench did not finish")
    if len(lines) > 1:
        raise ValueError(f"{bench}: {len(lines)} summary lines where one is expected")
    return lines[0]


def parse_summary(log, bench):
    """{count name: value} from the summary line of BENCH in LOG."""
    fields = FIELDS[bench]
    line = summary_line(log, bench)
    pattern = "SUMMARY " + re.escape(bench) + "".join(rf" {name}=(\d+)" for name in fields)
    match = re.fullmatch(pattern, line)
    if not match:
        raise ValueError(f"{bench}: garbled summary line '{line}'")
    return dict(zip(fields, (int(value) for value in match.groups())))


def figures(decoder_log, reset_log):
    """The bench's figures (failures, unknown_outputs) from the two logs.

    The decoder bench must have run through every raw code. Value mismatches
    of the reset test count as failures beside those of the decoder bench.
    """
    decoder = parse_summary(decoder_log, DECODER_BENCH)
    reset = parse_summary(reset_log, RESET_BENCH)
    if decoder["codes"] != CODES:
        raise ValueError(f"{DECODER_BENCH}: {decoder['codes']} of {CODES} codes checked")
    for bench, counts in ((DECODER_BENCH, decoder), (RESET_BENCH, reset)):
        if counts["checks"] == 0:
            raise ValueError(f"{bench}: no check was made")
    return decoder["failures"] + reset["failures"], reset["unknown_outputs"]


# ---------------------------------------------------------------- Icarus

def compile_bench(bench, folder):
    """Compile BENCH with the reference and the decoder into FOLDER/BENCH.vvp."""
    image = folder / f"{bench}.vvp"
    image.unlink(missing_ok=True)
    source = ROOT / "benches/logic" / f"{bench}.sv"
    command = ["iverilog", "-g2012", "-s", bench, "-o", str(image), str(REFERENCE), str(DECODER), str(source)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{bench}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise RuntimeError(f"{bench}: iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")
    return image


def run_bench(image, folder):
    """Run one compiled bench in vvp; its log, or an error if it stopped."""
    done = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{image.stem}.log").write_text(log)
    stops = [line for line in log.splitlines() if re.match(r"\s*(FATAL|ERROR|Error|VVP error)", line)]
    if done.returncode != 0 or stops:
        raise RuntimeError(f"{image.stem}: vvp stopped ({done.returncode}): {stops[:2]}")
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or os.getcwd()).resolve()
    logs = [run_bench(compile_bench(bench, folder), folder) for bench in (DECODER_BENCH, RESET_BENCH)]
    failures, unknown = figures(*logs)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"logic bench: {error}")
