import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import run_flow  # noqa: E402

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def report(corner, setup, hold):
    return (f"corner {corner}\nworst slack max {setup}\nworst slack min {hold}\n"
            "[INFO ANT-0002] Found 0 net violations.\nunrouted nets 0\n")


def test_known_reports_give_the_worst_of_both_corners():
    reports = {"slow": case("flow_report_slow.txt"), "fast": case("flow_report_fast.txt")}
    figures = run_flow.summary(reports, case("flow_drc_known.rpt"))
    assert figures == {"setup_slack_ns": 2.227, "hold_slack_ns": 0.050, "violations": 3}


def test_corner_order_does_not_matter():
    reports = {"fast": case("flow_report_fast.txt"), "slow": case("flow_report_slow.txt")}
    figures = run_flow.summary(reports, "")
    assert figures["setup_slack_ns"] == 2.227
    assert figures["hold_slack_ns"] == 0.050
    assert figures["violations"] == 1


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_taken_from_either_corner(order):
    values = {"slow": (0.8, 0.31), "fast": (3.5, 0.02)}
    figures = run_flow.summary({corner: report(corner, *values[corner]) for corner in order}, "")
    assert figures["setup_slack_ns"] == 0.8
    assert figures["hold_slack_ns"] == 0.02

    values = {"slow": (4.1, 0.02), "fast": (0.6, 0.31)}
    figures = run_flow.summary({corner: report(corner, *values[corner]) for corner in order}, "")
    assert figures["setup_slack_ns"] == 0.6
    assert figures["hold_slack_ns"] == 0.02


def test_negative_slack_stays_negative():
    figures = run_flow.corner_figures(case("flow_report_negative.txt"), "slow")
    assert figures == {"setup": -0.310, "hold": -0.120, "antennas": 0, "unrouted": 2}
    summary = run_flow.summary({"slow": case("flow_report_negative.txt"),
                                "fast": case("flow_report_fast.txt")}, "")
    assert summary["setup_slack_ns"] == -0.310
    assert summary["hold_slack_ns"] == -0.120
    assert summary["violations"] == 3


def test_drc_entries_counted():
    assert run_flow.drc_count(case("flow_drc_known.rpt")) == 2
    assert run_flow.drc_count("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.drc_count(case("flow_drc_garbled.rpt"))


@pytest.mark.parametrize("name, corner", [
    ("flow_report_garbled.txt", "slow"),
    ("flow_report_unconstrained.txt", "fast"),
    ("flow_report_truncated.txt", "fast"),
    ("flow_report_fast.txt", "slow"),
])
def test_unreadable_report_fails(name, corner):
    with pytest.raises(run_flow.FlowError):
        run_flow.corner_figures(case(name), corner)


def test_doubled_slack_line_fails():
    text = case("flow_report_slow.txt") + "worst slack max 9.000\n"
    with pytest.raises(run_flow.FlowError):
        run_flow.corner_figures(text, "slow")


@pytest.mark.parametrize("reports", [
    {"slow": "corner slow\n"},
    {"slow": report("slow", 1.0, 0.1)},
    {},
])
def test_missing_corner_fails(reports):
    with pytest.raises(run_flow.FlowError):
        run_flow.summary(reports, "")
