# =============================================================================
# test_flow.py
# Report parsing of the decimator's flow script
# =============================================================================

import importlib.util
import os

import pytest

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases")

# Slow library, routed block: cells less 7882 fill and 1134 tap, die 293.98 um square
SETUP       = 38.808
HOLD        = 0.123
AREA        = 37600
UTILISATION = 45
CELLS       = 3406
DIE         = 293.98 * 293.98

SPEC = importlib.util.spec_from_file_location("flow_script", os.path.join(ROOT, "flow", "flow.py"))
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# -----------------------------------------------------------------------------
# Routing DRC
# -----------------------------------------------------------------------------

def test_drc_report_known_count():
    assert flow.drc_count(case("flow_route_drc.rpt")) == 7


def test_drc_report_empty_is_clean():
    assert flow.drc_count("") == 0


def test_route_log_takes_the_last_iteration():
    assert flow.route_log_count(case("flow_route.log")) == 7


def test_route_violations_agree():
    assert flow.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 7


def test_route_violations_disagree_fails():
    log = case("flow_route.log").replace("Number of violations = 7.", "Number of violations = 0.")
    with pytest.raises(flow.FlowError, match="DRC report holds 7 violations, the route log 0"):
        flow.route_violations(case("flow_route_drc.rpt"), log)


def test_drc_report_garbled_fails():
    with pytest.raises(flow.FlowError, match="line 9 not understood"):
        flow.drc_count(case("flow_route_drc_garbled.rpt"))


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_log_count(case("flow_report.log"))


# -----------------------------------------------------------------------------
# Libraries
# -----------------------------------------------------------------------------

def test_libraries_from_the_flow_log():
    found = flow.libraries(case("flow_report.log"))
    assert found["slow"].endswith("/sky130_fd_sc_hd__ss_n40C_1v60.lib")
    assert found["fast"].endswith("/sky130_fd_sc_hd__ff_n40C_1v95.lib")


def test_libraries_one_corner_fails():
    log = "\n".join(line for line in case("flow_report.log").splitlines()
                    if "-corner fast" not in line)
    with pytest.raises(flow.FlowError, match="corners"):
        flow.libraries(log)


# -----------------------------------------------------------------------------
# Timing report
# -----------------------------------------------------------------------------

def test_timing_known_answer():
    figures = flow.timing_figures(case("flow_timing_slow.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(SETUP, abs=1e-3)
    assert figures["hold_slack_ns"] == pytest.approx(HOLD, abs=1e-3)
    assert figures["area_um2"] == pytest.approx(AREA, abs=0.5)
    assert figures["utilisation_pct"] == pytest.approx(UTILISATION, abs=0.5)
    assert figures["cell_count"] == CELLS
    assert figures["die_area_um2"] == pytest.approx(DIE, rel=1e-4)
    assert figures["antenna_nets"] == 0
    assert figures["antenna_pins"] == 0


def test_timing_negative_slack_keeps_its_sign():
    report = case("flow_timing_slow.rpt").replace(f"worst slack min {HOLD:.3f}",
                                                  f"worst slack min -{HOLD:.3f}")
    assert flow.timing_figures(report)["hold_slack_ns"] == pytest.approx(-HOLD, abs=1e-3)


def test_timing_antennas_counted():
    report = case("flow_timing_slow.rpt").replace("Found 0 net violations.", "Found 3 net violations.")
    assert flow.timing_figures(report)["antenna_nets"] == 3


def test_timing_limit_violations_counted():
    report = case("flow_timing_slow.rpt").replace("max slew violation count 0",
                                                  "max slew violation count 2")
    report = report.replace("max cap violation count 0", "max cap violation count 1")
    assert flow.timing_figures(report)["limit_violations"] == 3


def test_timing_truncated_fails():
    with pytest.raises(flow.FlowError, match="0 lines for hold_slack_ns"):
        flow.timing_figures(case("flow_timing_truncated.rpt"))


def test_timing_repeated_line_fails():
    report = case("flow_timing_slow.rpt") + "worst slack max 1.000\n"
    with pytest.raises(flow.FlowError, match="2 lines for setup_slack_ns"):
        flow.timing_figures(report)


def test_timing_check_setup_complaint_fails():
    report = case("flow_timing_slow.rpt").replace(
        "check_setup begin\n", "check_setup begin\nWarning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(flow.FlowError, match="unconstrained endpoint"):
        flow.timing_figures(report)


def test_timing_loaded_driver_without_parasitics_fails():
    report = case("flow_timing_slow.rpt").replace("0 of them with loads", "1 of them with loads")
    with pytest.raises(flow.FlowError, match="without parasitics"):
        flow.timing_figures(report)


def test_worst_picks_the_minimum_in_both_orders():
    assert flow.worst(0.3, 2.0) == 0.3
    assert flow.worst(2.0, 0.3) == 0.3
    assert flow.worst(-0.1, 5.0) == -0.1
    assert flow.worst(5.0, -0.1) == -0.1
    with pytest.raises(flow.FlowError):
        flow.worst()


# -----------------------------------------------------------------------------
# Netlist against RTL
# -----------------------------------------------------------------------------

def printout(words, changed=None):
    lines = ["0 0000"] * 20 + [f"1 {word:04x}" for word in words]
    if changed is not None:
        lines[changed] = "1 ffff"
    return "\n".join(lines) + "\n"


WORDS = list(range(24576, 24576 - 150, -1))


def test_netlist_same_words():
    assert flow.mismatches(printout(WORDS), printout(WORDS)) == 0


def test_netlist_changed_word_counted():
    assert flow.mismatches(printout(WORDS), printout(WORDS, changed=30)) == 1


def test_netlist_short_run_fails():
    with pytest.raises(flow.FlowError, match="printed"):
        flow.mismatches(printout(WORDS), printout(WORDS[:-1]))


def test_netlist_too_few_words_fails():
    with pytest.raises(flow.FlowError, match="valid words"):
        flow.mismatches(printout(WORDS[:50]), printout(WORDS[:50]))


def test_netlist_unknown_reference_fails():
    reference = printout(WORDS).replace("0 0000", "x xxxx", 1)
    with pytest.raises(flow.FlowError, match="unknown bits"):
        flow.mismatches(reference, reference)
