# ============================================================================
# test_flow.py    violations and slack of the routed controller
# ============================================================================

from pathlib import Path

import pytest

from analysis import flow
from analysis.flow import FlowError

CASES = Path(__file__).parent / "cases"

ROUTE_LOG = (CASES / "flow_route.log").read_text()
DRC_REPORT = (CASES / "flow_route_drc.rpt").read_text()
SLOW_LOG = (CASES / "flow_timing_slow.log").read_text()
FAST_LOG = (CASES / "flow_timing_fast.log").read_text()


# routing

def test_counts_come_from_the_last_pass():
    assert flow.route_violations(ROUTE_LOG, DRC_REPORT) == (2, 1)


def test_clean_route_counts_zero():
    log = ROUTE_LOG.replace("= 2.", "= 0.").replace("Found 1 net", "Found 0 net")
    log = log.replace("Found 2 pin", "Found 0 pin")
    assert flow.route_violations(log, "") == (0, 0)


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(FlowError):
        flow.route_violations(ROUTE_LOG, "")


def test_missing_antenna_check_fails():
    log = ROUTE_LOG.split("[INFO DRT-0180]")[0]
    with pytest.raises(FlowError):
        flow.route_violations(log, DRC_REPORT)


def test_missing_drc_count_fails():
    log = "\n".join(line for line in ROUTE_LOG.splitlines() if "DRT-0199" not in line)
    with pytest.raises(FlowError):
        flow.route_violations(log, DRC_REPORT)


def test_garbled_count_fails():
    with pytest.raises(FlowError):
        flow.route_violations(ROUTE_LOG.replace("= 2.", "= two."), DRC_REPORT)
    with pytest.raises(FlowError):
        flow.route_violations(ROUTE_LOG.replace("Found 1 net violations.", "Found net violations."),
                              DRC_REPORT)


# timing

def test_slacks_of_one_corner():
    assert flow.corner_slacks(SLOW_LOG, "slow") == {"setup": -0.8796, "hold": 0.2287}


def test_worst_is_the_least_over_corners():
    worst = flow.worst_slacks({"slow": flow.corner_slacks(SLOW_LOG, "slow"),
                               "fast": flow.corner_slacks(FAST_LOG, "fast")})
    assert worst == {"setup": -0.8796, "hold": 0.0610}


def test_missing_hold_fails():
    log = "\n".join(line for line in SLOW_LOG.splitlines() if "hold" not in line)
    with pytest.raises(FlowError):
        flow.corner_slacks(log, "slow")


def test_garbled_slack_fails():
    with pytest.raises(FlowError):
        flow.corner_slacks(SLOW_LOG.replace("setup -0.8796", "setup -0.8796 ns"), "slow")
    with pytest.raises(FlowError):
        flow.corner_slacks(SLOW_LOG.replace("-0.8796", "-O.8796"), "slow")


def test_untimed_design_fails():
    with pytest.raises(FlowError):
        flow.corner_slacks(SLOW_LOG.replace("0.2287", "1000000000000000019884624838656.0000"), "slow")


def test_log_of_another_corner_fails():
    with pytest.raises(FlowError):
        flow.corner_slacks(FAST_LOG, "slow")


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flow.worst_slacks({})


# settings

def test_settings_from_print_targets():
    printed = "SLOW_LIB_FILES: /kit/ss.lib\nLOG_DIR: /work/logs\n"
    assert flow.flow_variables(printed, ["SLOW_LIB_FILES", "LOG_DIR"]) == {
        "SLOW_LIB_FILES": "/kit/ss.lib", "LOG_DIR": "/work/logs"}


def test_empty_or_missing_setting_fails():
    with pytest.raises(FlowError):
        flow.flow_variables("SLOW_LIB_FILES: \n", ["SLOW_LIB_FILES"])
    with pytest.raises(FlowError):
        flow.flow_variables("LOG_DIR: /work/logs\n", ["SLOW_LIB_FILES", "LOG_DIR"])
