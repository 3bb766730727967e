# ---------------------------------------------------------------------------
# flowbench.py  Decoder through the stock flow, timed at slow and fast
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "tools/flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "pelta_decoder"
THREADS = 2

LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class ReportError(Exception):
    """A report that is missing, incomplete or not in the expected form."""


# ---------------------------------------------------------------- timing report

def sections(text):
    """Lines of each 'section NAME' block of the timing script; the last one must be 'end'."""
    found = {}
    name = None
    for line in text.splitlines():
        match = re.fullmatch(r"section (\w+)", line.strip())
        if match:
            name = match.group(1)
            if name in found:
                raise ReportError(f"section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if name != "end":
        raise ReportError("timing report stops before its end")
    return found


def worst_slack(lines, side):
    """The one 'worst slack max|min X' value of a section, in ns."""
    values = []
    for line in lines:
        if not line.strip():
            continue
        match = re.fullmatch(rf"worst slack {side} (-?\d+(?:\.\d+)?)", line.strip())
        if not match:
            raise ReportError(f"unexpected line in {side} slack: {line.strip()!r}")
        values.append(float(match.group(1)))
    if len(values) != 1:
        raise ReportError(f"expected one {side} slack, found {len(values)}")
    return values[0]


def constraint_problems(lines):
    """check_setup prints nothing for a fully constrained design; every line it prints is a problem."""
    return [line.strip() for line in lines if line.strip()]


def electrical_violations(lines):
    """Slew and capacitance violation counts, plus any fanout violator that report_check_types lists."""
    counts = {}
    others = []
    for line in lines:
        if not line.strip():
            continue
        match = re.fullmatch(r"(max_slew|max_capacitance) (\d+)", line.strip())
        if match:
            counts[match.group(1)] = int(match.group(2))
        else:
            others.append(line.strip())
    for name in ("max_slew", "max_capacitance"):
        if name not in counts:
            raise ReportError(f"no {name} count in the electrical section")
    return counts["max_slew"] + counts["max_capacitance"] + (1 if others else 0)


def corner_timing(text):
    """Setup and hold slack of one corner's report; an unconstrained design or an electrical violation raises."""
    found = sections(text)
    for name in ("setup", "hold", "constraints", "electrical"):
        if name not in found:
            raise ReportError(f"no {name} section in the timing report")
    problems = constraint_problems(found["constraints"])
    if problems:
        raise ReportError(f"constraints incomplete: {problems[0]}")
    violations = electrical_violations(found["electrical"])
    if violations:
        raise ReportError(f"{violations} slew, capacitance or fanout violations")
    return worst_slack(found["setup"], "max"), worst_slack(found["hold"], "min")


def worst(values):
    """The least of the corners' slacks."""
    values = list(values)
    if not values:
        raise ReportError("no corner was timed")
    return min(values)


# ---------------------------------------------------------------- router reports

def drc_count(report, log):
    """Violations in the detailed router's report, which must agree with the last count in its log.

    The router leaves an empty report when it finds nothing, so the log's count is
    what shows that the report was written by a finished run."""
    entries = 0
    expected = None
    for line in report.splitlines():
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            if expected is not None:
                raise ReportError(f"DRC report entry cut short before {text!r}")
            entries += 1
            expected = "srcs"
        elif expected == "srcs" and text.startswith("srcs:"):
            expected = "bbox"
        elif expected == "bbox" and re.match(r"bbox = \(.*\) - \(.*\) on Layer \S+", text):
            expected = None
        else:
            raise ReportError(f"unexpected line in DRC report: {text!r}")
    if expected is not None:
        raise ReportError("DRC report ends inside an entry")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("detailed router log holds no violation count")
    if int(counts[-1]) != entries:
        raise ReportError(f"DRC report lists {entries} violations, router log says {counts[-1]}")
    return entries


def antenna_violations(log):
    """Net and pin violations of the last antenna check in the router log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise ReportError("detailed router log holds no antenna check")
    return int(nets[-1]) + int(pins[-1])


# ---------------------------------------------------------------- runs

def require(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path


def read(path):
    return require(path).read_text()


def run_flow(work, flow_home):
    """The stock flow from synthesis to the final design, its output in work/flow.log."""
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", "finish"]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RuntimeError(f"flow stopped with exit code {done.returncode}, see {work / 'flow.log'}")


def run_timing(work, flow_home, results, corner):
    """The routed design at one Liberty corner; returns the report text."""
    environment = dict(os.environ,
                       PELTA_LIB=str(flow_home / "platforms" / PLATFORM / "lib" / LIBRARIES[corner]),
                       PELTA_ODB=str(results / "6_final.odb"),
                       PELTA_SPEF=str(results / "6_final.spef"),
                       PELTA_SDC=str(FLOW / "constraint.sdc"))
    for name in ("PELTA_LIB", "PELTA_ODB", "PELTA_SPEF"):
        require(Path(environment[name]))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "sta.tcl")]
    done = subprocess.run(command, env=environment, cwd=work, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (work / f"timing_{corner}.log").write_text(text)
    if done.returncode != 0:
        raise RuntimeError(f"timing at {corner} stopped with exit code {done.returncode}")
    return text


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/nonexistent"))
    if not (flow_home / "scripts/variables.mk").is_file():
        raise RuntimeError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    run_flow(work, flow_home)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    require(results / "6_final.gds")

    # Router figures
    route_log = read(logs / "5_2_route.log")
    errors = drc_count(read(reports / "5_route_drc.rpt"), route_log)
    antennas = antenna_violations(route_log)
    if antennas:
        raise ReportError(f"{antennas} antenna violations after routing")

    # One corner a session
    setup, hold = {}, {}
    for corner in LIBRARIES:
        setup[corner], hold[corner] = corner_timing(run_timing(work, flow_home, results, corner))
        print(f"{corner}: setup {setup[corner]:.4f} ns, hold {hold[corner]:.4f} ns", file=sys.stderr)

    print(f"setup_slack_ns = {worst(setup.values()):.4f}")
    print(f"hold_slack_ns = {worst(hold.values()):.4f}")
    print(f"drc_errors = {errors}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, RuntimeError, OSError) as error:
        print(f"flowbench: {error}", file=sys.stderr)
        sys.exit(1)
