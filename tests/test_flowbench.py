from pathlib import Path

import pytest

from mobstak import flowbench

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def sections(text):
    """The report split at its section rules, each part with its title line first."""
    parts = text.split("\n==========================================================================\n")
    return parts[0], parts[1:]


# CORNER SLACK
def test_each_corner_and_check_is_read():
    slacks = flowbench.corner_slacks(case("flow_corners.rpt"))
    assert slacks == {
        ("slow", "setup"): pytest.approx(-1.42),
        ("slow", "hold"): pytest.approx(0.25),
        ("fast", "setup"): pytest.approx(0.76),
        ("fast", "hold"): pytest.approx(-0.16),
    }


def test_worst_is_the_most_negative_of_both_corners():
    slacks = flowbench.corner_slacks(case("flow_corners.rpt"))
    assert flowbench.worst(slacks, "setup") == pytest.approx(-1.42)
    assert flowbench.worst(slacks, "hold") == pytest.approx(-0.16)


def test_worst_does_not_depend_on_the_order_of_corners():
    head, parts = sections(case("flow_corners.rpt"))
    reordered = "\n==========================================================================\n".join(
        [head] + parts[2:] + parts[:2])
    assert reordered.index("finish fast setup") < reordered.index("finish slow setup")
    slacks = flowbench.corner_slacks(reordered)
    assert slacks == flowbench.corner_slacks(case("flow_corners.rpt"))
    assert flowbench.worst(slacks, "setup") == pytest.approx(-1.42)
    assert flowbench.worst(slacks, "hold") == pytest.approx(-0.16)


def test_a_positive_group_never_hides_a_negative_one():
    text = case("flow_corners.rpt").replace("path delay                              4.00",
                                              "path delay                             -4.00")
    slacks = flowbench.corner_slacks(text)
    assert slacks[("slow", "setup")] == pytest.approx(-4.0)
    assert slacks[("fast", "setup")] == pytest.approx(0.76)


@pytest.mark.parametrize("title", ["finish slow setup", "finish fast hold"])
def test_a_missing_section_fails(title):
    head, parts = sections(case("flow_corners.rpt"))
    kept = [part for part in parts if not part.startswith(title)]
    assert len(kept) == len(parts) - 1
    text = "\n==========================================================================\n".join([head] + kept)
    with pytest.raises(flowbench.FlowError, match="no"):
        flowbench.corner_slacks(text)


def test_an_empty_section_fails():
    text = case("flow_corners.rpt").replace("clk_ser                                -0.16", "")
    text = text.replace("asynchronous                            0.11", "")
    text = text.replace("clk_word                                0.16", "")
    with pytest.raises(flowbench.FlowError, match="no hold slack for the fast corner"):
        flowbench.corner_slacks(text)


@pytest.mark.parametrize("line", ["clk_ser                                -1.4x", "clk_ser", "No paths found."])
def test_a_garbled_line_fails(line):
    text = case("flow_corners.rpt").replace("clk_ser                                -1.42", line)
    with pytest.raises(flowbench.FlowError, match="unreadable line"):
        flowbench.corner_slacks(text)


def test_an_unknown_corner_fails():
    text = case("flow_corners.rpt").replace("finish fast hold", "finish typical hold")
    with pytest.raises(flowbench.FlowError, match="unknown section"):
        flowbench.corner_slacks(text)


# ROUTING
def test_a_clean_route_counts_no_violation():
    assert flowbench.route_violations(case("flow_route.log"), "") == 0


def test_violations_left_by_the_router_are_counted():
    assert flowbench.route_violations(case("flow_route_open.log"), case("flow_route_drc_open.rpt")) == 12


def test_a_log_and_report_that_disagree_fail():
    with pytest.raises(flowbench.FlowError, match="lists 12"):
        flowbench.route_violations(case("flow_route.log"), case("flow_route_drc_open.rpt"))
    with pytest.raises(flowbench.FlowError, match="lists 0"):
        flowbench.route_violations(case("flow_route_open.log"), "")


def test_a_route_log_without_a_count_fails():
    with pytest.raises(flowbench.FlowError, match="no count"):
        flowbench.route_violations("[INFO DRT-0194] Start detail routing.\n", "")


# CELLS AND AREA
def test_cells_leave_out_fill_and_taps():
    cells, area, utilization = flowbench.cell_usage(case("flow_report.log"))
    assert cells == 5066 - 2453 - 461
    assert area == pytest.approx(24735)
    assert utilization == pytest.approx(70)


def test_a_report_without_its_total_or_area_fails():
    text = case("flow_report.log")
    with pytest.raises(flowbench.FlowError, match="no total"):
        flowbench.cell_usage(text.replace("  Total ", "  Sum "))
    with pytest.raises(flowbench.FlowError, match="no design area"):
        flowbench.cell_usage(text.replace("Design area", "Area"))
