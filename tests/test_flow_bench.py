from pathlib import Path

import pytest

from sartools.flow_bench import (
    CONTROL_PORTS,
    FlowError,
    cell_count,
    comparator_clock_delay,
    control_delays,
    route_violations,
    worst_control,
    worst_of_corners,
    worst_slacks,
)

CASES = Path(__file__).parent / "cases"
TIMING = (CASES / "flow_timing_slow.log").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
TWO_MARKERS = (CASES / "flow_route_drc.rpt").read_text()


def test_slacks_of_one_corner():
    assert worst_slacks(TIMING) == (pytest.approx(0.1570), pytest.approx(0.3651))


def test_missing_hold_slack_fails():
    with pytest.raises(FlowError):
        worst_slacks(TIMING.replace("worst slack min", "worst slack"))


def test_garbled_slack_fails():
    with pytest.raises(FlowError):
        worst_slacks(TIMING.replace("worst slack max 0.1570", "worst slack max INF"))


def test_worst_corner_in_both_orders():
    assert worst_of_corners({"slow": 0.157, "fast": 0.934}) == ("slow", 0.157)
    assert worst_of_corners({"slow": 0.934, "fast": 0.157}) == ("fast", 0.157)
    assert worst_of_corners({"slow": 0.365, "fast": -0.123}) == ("fast", -0.123)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        worst_of_corners({})


def test_every_control_is_read():
    delays = control_delays(TIMING)
    assert sorted(delays) == sorted(CONTROL_PORTS)
    assert len(delays) == 42
    assert delays["smp"] == pytest.approx(1.2921)
    assert worst_control(delays) == ("shrt", pytest.approx(1.3430))


def test_worst_control_in_both_orders():
    assert worst_control({"smp": 1.29, "park[3]": 1.41}) == ("park[3]", 1.41)
    assert worst_control({"park[3]": 1.29, "smp": 1.41}) == ("smp", 1.41)


def test_missing_control_fails():
    lines = [line for line in TIMING.splitlines() if not line.startswith("up_n[4] ")]
    with pytest.raises(FlowError, match=r"up_n\[4\]"):
        control_delays("\n".join(lines))


def test_control_outside_its_budget_fails():
    text = TIMING.replace("lrst (output)                           1.5000", "lrst (output)                          12.3850")
    with pytest.raises(FlowError, match="lrst"):
        control_delays(text)


def test_garbled_control_line_fails():
    text = TIMING.replace("park[9] (output)                        1.5000    1.2296", "park[9] (output)   1.5000  n/a")
    with pytest.raises(FlowError):
        control_delays(text)


def test_missing_control_section_fails():
    with pytest.raises(FlowError):
        control_delays(TIMING.replace("analog controls", "controls"))


def test_comparator_clock_through_the_gate():
    assert comparator_clock_delay(TIMING) == pytest.approx(0.6764)


def test_comparator_clock_without_a_path_fails():
    text = TIMING.split("comparator clock")[0] + "comparator clock\nNo paths found.\n"
    with pytest.raises(FlowError):
        comparator_clock_delay(text)


def test_cell_count():
    assert cell_count(TIMING) == 466
    with pytest.raises(FlowError):
        cell_count(TIMING.replace("cells 466", "cells"))


def test_clean_route_takes_the_last_count():
    assert route_violations(ROUTE_LOG, "") == 0


def test_route_count_matches_the_markers():
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 2.")
    assert route_violations(log, TWO_MARKERS) == 2


def test_route_count_against_other_markers_fails():
    with pytest.raises(FlowError):
        route_violations(ROUTE_LOG, TWO_MARKERS)


def test_unfinished_route_fails():
    with pytest.raises(FlowError):
        route_violations(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.", ""), "")


def test_route_log_without_a_count_fails():
    log = "\n".join(line for line in ROUTE_LOG.splitlines() if "DRT-0199" not in line)
    with pytest.raises(FlowError):
        route_violations(log, "")
