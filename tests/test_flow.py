from pathlib import Path

import pytest

from cahdel import flow
from cahdel.flow import FlowError

CASES = Path(__file__).parent / "cases"
WIDTHS = {"coarse": 2, "fine_a": 1, "fine_b": 1}


@pytest.fixture
def corner_text():
    return (CASES / "flow_corner.log").read_text()


@pytest.fixture
def route_log():
    return (CASES / "flow_route.log").read_text()


@pytest.fixture
def drc_report():
    return (CASES / "flow_route_drc.rpt").read_text()


def swap_rows(text, first, second):
    """The text with two whole table rows exchanged."""
    lines = text.splitlines()
    a = next(i for i, line in enumerate(lines) if line.startswith(first))
    b = next(i for i, line in enumerate(lines) if line.startswith(second))
    lines[a], lines[b] = lines[b], lines[a]
    return "\n".join(lines) + "\n"


# CORNER REPORT

def test_corner_figures_known_answer(corner_text):
    found = flow.corner_figures(corner_text, "slow", WIDTHS)
    assert found == {
        "setup_slack_slow_ns": pytest.approx(0.412),
        "hold_slack_slow_ns": pytest.approx(0.183),
        "clock_latency_slow_ns": pytest.approx(0.703),
        "clock_latency_min_slow_ns": pytest.approx(0.621),
        "clock_to_output_slow_ns": pytest.approx(1.521),
        "clock_to_output_min_slow_ns": pytest.approx(1.301),
        "clock_to_line_on_slow_ns": pytest.approx(1.563),
        "clock_to_line_on_min_slow_ns": pytest.approx(1.401),
        "code_delay_slow_ns": pytest.approx(1.563),
    }


def test_code_delay_takes_the_later_of_codes_and_line_on(corner_text):
    # line_on is the later one in the case; moved below every code the codes must give the figure.
    early = corner_text.replace("line_on (output)                        1.6500    1.5630",
                                "line_on (output)                        1.6500    1.1630")
    assert early != corner_text
    assert flow.corner_figures(corner_text, "slow", WIDTHS)["code_delay_slow_ns"] == pytest.approx(1.563)
    found = flow.corner_figures(early, "slow", WIDTHS)
    assert found["code_delay_slow_ns"] == pytest.approx(1.521)
    assert found["clock_to_line_on_slow_ns"] == pytest.approx(1.163)


def test_latest_output_in_either_order(corner_text):
    # The latest arrival is the table's first row; moved last it must still be picked.
    moved = swap_rows(corner_text, "coarse[1] (output)                      1.6500    1.5210",
                      "fine_a[0] (output)                      1.6500    1.4620")
    assert moved != corner_text
    for text in (corner_text, moved):
        assert flow.corner_figures(text, "slow", WIDTHS)["clock_to_output_slow_ns"] == pytest.approx(1.521)


def test_earliest_output_in_either_order(corner_text):
    moved = swap_rows(corner_text, "fine_a[0] (output)                      0.0500",
                      "coarse[1] (output)                      0.0500")
    assert moved != corner_text
    for text in (corner_text, moved):
        assert flow.corner_figures(text, "slow", WIDTHS)["clock_to_output_min_slow_ns"] == pytest.approx(1.301)


def test_setup_and_hold_tables_kept_apart(corner_text):
    latest = flow.output_arrivals(corner_text, "max", WIDTHS)
    earliest = flow.output_arrivals(corner_text, "min", WIDTHS)
    assert latest["fine_a[0]"] == pytest.approx(1.462)
    assert earliest["fine_a[0]"] == pytest.approx(1.301)


def test_clock_latency_reads_rising_edge(corner_text):
    assert flow.clock_latency(corner_text) == (pytest.approx(0.621), pytest.approx(0.703))


# BROKEN CORNER REPORTS

def test_missing_output_bit_fails(corner_text):
    text = corner_text.replace("coarse[0] (output)                      1.6500", "coarse[7] (output)     1.6500")
    with pytest.raises(FlowError, match=r"max table has no coarse\[0\]"):
        flow.output_arrivals(text, "max", WIDTHS)


def test_missing_line_on_fails(corner_text):
    text = corner_text.replace("line_on (output)                        0.0500", "line_off (output)       0.0500")
    with pytest.raises(FlowError, match="min table has no line_on"):
        flow.corner_figures(text, "slow", WIDTHS)


def test_garbled_line_on_fails(corner_text):
    text = corner_text.replace("1.6500    1.5630", "1.6500    1.56.30")
    with pytest.raises(FlowError, match="arrival at line_on"):
        flow.corner_figures(text, "slow", WIDTHS)


def test_full_width_table_expected(corner_text):
    with pytest.raises(FlowError, match="has no"):
        flow.corner_figures(corner_text, "slow")


def test_missing_worst_slack_fails(corner_text):
    with pytest.raises(FlowError, match="worst slack min"):
        flow.corner_figures(corner_text.replace("worst slack min 0.1830\n", ""), "slow", WIDTHS)


def test_infinite_slack_fails(corner_text):
    with pytest.raises(FlowError, match="INF"):
        flow.worst_slack(corner_text.replace("worst slack max 0.4120", "worst slack max INF"), "max")


def test_garbled_slack_fails(corner_text):
    with pytest.raises(FlowError, match="not a number"):
        flow.worst_slack(corner_text.replace("worst slack max 0.4120", "worst slack max 0.41.20"), "max")


def test_repeated_slack_fails(corner_text):
    with pytest.raises(FlowError, match="2 'worst slack max'"):
        flow.worst_slack(corner_text + "worst slack max -1.0000\n", "max")


def test_truncated_latency_fails(corner_text):
    text = corner_text.replace(" 0.6210  0.7030 latency\n", "")
    with pytest.raises(FlowError, match="no latency line"):
        flow.clock_latency(text)


def test_inverted_latency_fails(corner_text):
    text = corner_text.replace(" 0.6210  0.7030 latency", " 0.7030  0.6210 latency")
    with pytest.raises(FlowError, match="runs from"):
        flow.clock_latency(text)


def test_other_clock_fails(corner_text):
    with pytest.raises(FlowError, match="no clock latency report"):
        flow.clock_latency(corner_text, "clk_ref")


def test_setup_warning_fails(corner_text):
    text = corner_text.replace("check_setup begin\n",
                               "check_setup begin\nWarning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(FlowError, match="unconstrained endpoint"):
        flow.corner_figures(text, "slow", WIDTHS)


def test_setup_info_lines_pass(corner_text):
    text = corner_text.replace("check_setup begin\n", "check_setup begin\n[INFO ORD-0030] Using 2 thread(s).\n")
    flow.setup_checked(text)


def test_missing_setup_section_fails(corner_text):
    with pytest.raises(FlowError, match="no check_setup"):
        flow.setup_checked(corner_text.replace("check_setup end\n", ""))


def test_missing_table_fails(corner_text):
    text = corner_text.replace("min_delay/hold group clk_ctl", "min_delay/hold")
    with pytest.raises(FlowError, match="no 'min_delay/hold group' table"):
        flow.output_arrivals(text, "min", WIDTHS)


def test_empty_report_fails():
    with pytest.raises(FlowError):
        flow.corner_figures("", "fast", WIDTHS)


# ROUTING

def test_route_violations_known_answer(route_log, drc_report):
    # The last iteration's 3 against 2 listed, and the last antenna check clean
    assert flow.route_violations(route_log, drc_report) == 3


def test_route_violations_report_above_log(route_log, drc_report):
    log = route_log.replace("Number of violations = 3.", "Number of violations = 1.")
    assert flow.route_violations(log, drc_report) == 2


def test_route_violations_take_last_iteration(route_log):
    rising = route_log.replace("Number of violations = 212.", "Number of violations = 0.")
    assert flow.route_violations(rising, "") == 3
    falling = route_log.replace("Number of violations = 3.", "Number of violations = 0.")
    assert flow.route_violations(falling, "") == 0


def test_antenna_violations_added(route_log, drc_report):
    log = route_log + "[INFO ANT-0002] Found 4 net violations.\n"
    assert flow.route_violations(log, drc_report) == 7


def test_clean_route_is_zero(route_log):
    log = route_log.replace("Number of violations = 3.", "Number of violations = 0.")
    assert flow.route_violations(log, "") == 0


def test_route_log_without_counts_fails(drc_report):
    with pytest.raises(FlowError, match="violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", drc_report)


def test_route_log_without_antenna_check_fails(route_log, drc_report):
    log = "\n".join(line for line in route_log.splitlines() if "ANT-0002" not in line)
    with pytest.raises(FlowError, match="antenna check"):
        flow.route_violations(log, drc_report)


# METRICS

def test_design_size_known_answer():
    size = flow.design_size((CASES / "flow_metrics.json").read_text())
    assert size == {"cells": 1042, "cell_area_um2": pytest.approx(8511.2),
                    "die_area_um2": pytest.approx(19037.1)}


def test_design_size_missing_key_fails():
    text = (CASES / "flow_metrics.json").read_text().replace("finish__design__die__area", "die")
    with pytest.raises(FlowError, match="finish__design__die__area"):
        flow.design_size(text)


def test_design_size_garbled_fails():
    text = (CASES / "flow_metrics.json").read_text()[:60]
    with pytest.raises(FlowError, match="final metrics"):
        flow.design_size(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.read_file(tmp_path / "5_route_drc.rpt")
