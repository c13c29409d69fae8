import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import flow

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def swap_corners(text):
    return text.replace("slow", "@").replace("fast", "slow").replace("@", "fast")


# Corner report

def test_corner_slacks_known():
    slacks = flow.corner_slacks(case("corner_slack.rpt"))
    assert slacks == {
        ("slow", "max"): 0.52, ("slow", "min"): 0.64,
        ("fast", "max"): 3.07, ("fast", "min"): -0.0123,
    }


def test_negative_slack_is_negative():
    slacks = flow.corner_slacks(case("corner_slack.rpt"))
    assert flow.worst_slack(slacks, "min") == -0.0123


def test_worst_of_two_paths_in_a_section():
    text = case("corner_slack.rpt")
    first, second = "16.4500   slack (MET)", "0.5200   slack (MET)"
    swapped = text.replace(first, "@").replace(second, first).replace("@", second)
    assert flow.corner_slacks(swapped)[("slow", "max")] == 0.52


@pytest.mark.parametrize("swap, setup_corner, hold_corner", [
    (False, "slow", "fast"),
    (True, "fast", "slow"),
])
def test_worst_corner_in_both_orders(swap, setup_corner, hold_corner):
    text = case("corner_slack.rpt")
    slacks = flow.corner_slacks(swap_corners(text) if swap else text)
    assert flow.worst_slack(slacks, "max") == 0.52
    assert flow.worst_slack(slacks, "min") == -0.0123
    assert slacks[(setup_corner, "max")] == 0.52
    assert slacks[(hold_corner, "min")] == -0.0123
    assert flow.worst_slack(slacks, "max", ("fast", "slow")) == 0.52


def test_missing_corner_section_fails():
    text = case("corner_slack.rpt")
    slacks = flow.corner_slacks(text[:text.index("Corner: fast min")])
    assert flow.worst_slack(slacks, "max") == 0.52
    with pytest.raises(flow.FlowError, match="no min section"):
        flow.worst_slack(slacks, "min")


def test_section_without_paths_fails():
    text = case("corner_slack.rpt")
    text = text[:text.index("Corner: fast min")] + "Corner: fast min\nNo paths found.\n"
    with pytest.raises(flow.FlowError, match="no path in"):
        flow.corner_slacks(text)


def test_unknown_section_fails():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.corner_slacks(case("corner_slack.rpt") + "Corner: slow typical\n")


@pytest.mark.parametrize("old, new", [
    ("0.5200   slack (MET)", "0.5200   slack (MET"),
    ("0.5200   slack (MET)", "O.52OO   slack (MET)"),
    ("0.5200   slack (MET)", "-0.5200   slack (MET)"),
    ("-0.0123   slack (VIOLATED)", "0.0123   slack (VIOLATED)"),
    ("Path Type: min\nCorner: fast", "Path Type: min\nCorner: slow"),
    ("Path Type: max\nCorner: slow\n\n    Delay", "Path Type: mx\nCorner: slow\n\n    Delay"),
])
def test_garbled_corner_report_fails(old, new):
    text = case("corner_slack.rpt")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text.replace(old, new, 1))


def test_check_setup_warning_fails():
    text = case("corner_slack.rpt").replace(
        "Check setup:\n", "Check setup:\nWarning: There are 2 unconstrained endpoints.\n")
    with pytest.raises(flow.FlowError, match="check_setup reports"):
        flow.corner_slacks(text)


def test_missing_check_setup_fails():
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.corner_slacks(case("corner_slack.rpt").replace("Check setup:\n", ""))
    with pytest.raises(flow.FlowError):
        flow.corner_slacks("")


# Route log

def test_route_violations_last_pass():
    assert flow.route_violations(case("route_excerpt.txt")) == 0
    text = case("route_excerpt.txt").replace("Number of violations = 0.", "Number of violations = 3.")
    assert flow.route_violations(text) == 3


def test_route_violations_missing_or_garbled_fails():
    lines = [line for line in case("route_excerpt.txt").splitlines() if "DRT-0199" not in line]
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations("\n".join(lines))
    text = case("route_excerpt.txt").replace("Number of violations = 0.", "Number of violations = none.")
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.route_violations(text)


# Cell type report

def test_logic_cells_known():
    rows = flow.cell_usage(case("report_excerpt.txt"))
    assert rows["Sequential cell"] == (150, 3900.0)
    count, area = flow.logic_cells(rows)
    assert count == 600
    assert area == pytest.approx(7560.60)


@pytest.mark.parametrize("old, new", [
    ("  Inverter                                 30     110.10", "  Inverter   thirty  110.10"),
    ("  Total                                  2200   16110.85", "  Total                                  2201   16110.85"),
    ("  Total                                  2200   16110.85\n", ""),
    ("Cell type report:", "Cell report:"),
    ("  Tap cell                                200     250.25\n", ""),
])
def test_cell_report_garbled_or_missing_fails(old, new):
    text = case("report_excerpt.txt")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.logic_cells(flow.cell_usage(text.replace(old, new)))


# Power

def test_power_at_each_corner():
    assert flow.total_power_mw(case("finish.rpt")) == pytest.approx(1.08)
    assert flow.total_power_mw(case("finish.rpt"), "fast") == pytest.approx(1.62)


@pytest.mark.parametrize("old, new", [
    ("Corner: slow\n", ""),
    ("finish report_power", "finish report_area"),
    ("Total                  7.60e-04   3.10e-04   5.50e-06   1.08e-03 100.0%",
     "Total                  7.60e-04   3.10e-04   5.50e-06   1.08 mW 100.0%"),
    ("Total                  7.60e-04   3.10e-04   5.50e-06   1.08e-03 100.0%\n", ""),
])
def test_power_garbled_or_missing_fails(old, new):
    text = case("finish.rpt")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.total_power_mw(text.replace(old, new))
