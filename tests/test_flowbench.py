# ---------------------------------------------------------------------------
# test_flowbench.py  Flow report parsers on known text
# ---------------------------------------------------------------------------
import pytest

from pelta.flowbench import (ReportError, antenna_violations, corner_timing, drc_count, read, sections, worst,
                             worst_slack)

# ---------------------------------------------------------------- sample reports

TIMING = """\
OpenROAD 26Q2
section paths
Startpoint: load (input port clocked by clk)
                                       10.6384   slack (MET)
section setup
worst slack max {setup}
section hold
worst slack min {hold}
section constraints
{constraints}
section electrical
max_slew {slew}
max_capacitance 0
{fanout}
section end
"""

VIOLATION = """\
violation type: Metal Spacing
	srcs: net:_074_ net:clknet_0_clk
	bbox = (62.9800, 80.7400) - (63.2600, 80.9800) on Layer Metal2
"""

SPACING = """\
  violation type: Metal2.Spacing
    srcs: net:tap[3] obs:PDN
    bbox = ( 51.2, 30.0 ) - ( 51.4, 30.2 ) on Layer Metal2
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 33.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0199]   Number of violations = {count}.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""


def timing(setup="10.4949", hold="0.3289", constraints="", slew="0", fanout=""):
    return TIMING.format(setup=setup, hold=hold, constraints=constraints, slew=slew, fanout=fanout)


# ---------------------------------------------------------------- slack

def test_slack_of_a_corner():
    assert corner_timing(timing()) == (10.4949, 0.3289)


def test_negative_slack_keeps_its_sign():
    setup, hold = corner_timing(timing(setup="-0.0125", hold="-1.5"))
    assert setup == -0.0125
    assert hold == -1.5


@pytest.mark.parametrize("values", [(0.3289, 0.0412), (0.0412, 0.3289)])
def test_worst_is_the_least_in_either_order(values):
    assert worst(values) == 0.0412


def test_worst_of_negative_and_positive():
    assert worst([2.5, -0.2]) == -0.2
    assert worst([-0.2, 2.5]) == -0.2


def test_no_corner_raises():
    with pytest.raises(ReportError):
        worst([])


@pytest.mark.parametrize("line", ["worst slack max INF", "worst slack max", "worst slack min 1.0", "slack 1.0"])
def test_garbled_slack_raises(line):
    with pytest.raises(ReportError):
        worst_slack([line], "max")


def test_repeated_slack_raises():
    with pytest.raises(ReportError):
        worst_slack(["worst slack max 1.0", "worst slack max 2.0"], "max")


def test_missing_slack_raises():
    with pytest.raises(ReportError):
        worst_slack([""], "max")


# ---------------------------------------------------------------- report structure

def test_report_cut_short_raises():
    text = timing()
    with pytest.raises(ReportError):
        corner_timing(text[:text.index("section end")])


def test_empty_report_raises():
    with pytest.raises(ReportError):
        corner_timing("")


def test_missing_section_raises():
    text = timing().replace("section hold\nworst slack min 0.3289\n", "")
    with pytest.raises(ReportError):
        corner_timing(text)


def test_repeated_section_raises():
    with pytest.raises(ReportError):
        sections("section setup\nsection setup\nsection end\n")


def test_unconstrained_endpoint_raises():
    problem = "Warning: There are 30 unconstrained endpoints.\n  msb[0]"
    with pytest.raises(ReportError, match="unconstrained"):
        corner_timing(timing(constraints=problem))


def test_slew_violation_raises():
    with pytest.raises(ReportError):
        corner_timing(timing(slew="2"))


def test_fanout_violator_raises():
    with pytest.raises(ReportError):
        corner_timing(timing(fanout="_117_/Y      8     9     -1 (VIOLATED)"))


# ---------------------------------------------------------------- router

def test_clean_route_reads_zero():
    assert drc_count("", ROUTE_LOG.format(count=0, nets=0, pins=0)) == 0


def test_violations_are_counted():
    assert drc_count(VIOLATION + SPACING, ROUTE_LOG.format(count=2, nets=0, pins=0)) == 2


def test_report_against_log_disagreement_raises():
    with pytest.raises(ReportError):
        drc_count(VIOLATION, ROUTE_LOG.format(count=0, nets=0, pins=0))


def test_missing_report_file_raises(tmp_path):
    with pytest.raises(ReportError):
        read(tmp_path / "5_route_drc.rpt")


def test_route_log_without_count_raises():
    with pytest.raises(ReportError):
        drc_count("", "[INFO DRT-0195] Start 2nd optimization iteration.\n")


@pytest.mark.parametrize("report", [
    "violation type: Short\n",
    "violation type: Short\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n",
    VIOLATION.replace("on Layer Metal2", ""),
    "Number of violations: 3\n",
])
def test_garbled_drc_report_raises(report):
    with pytest.raises(ReportError):
        drc_count(report, ROUTE_LOG.format(count=1, nets=0, pins=0))


def test_antennas_from_last_check():
    assert antenna_violations(ROUTE_LOG.format(count=0, nets=2, pins=1)) == 3
    assert antenna_violations(ROUTE_LOG.format(count=0, nets=0, pins=0)) == 0


def test_missing_antenna_check_raises():
    with pytest.raises(ReportError):
        antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")
