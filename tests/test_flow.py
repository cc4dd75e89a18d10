import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import logic_flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


def test_worst_slacks_reads_setup_and_hold():
    assert logic_flow.worst_slacks(text("logic_sta_slow.log")) == (1.7192, 0.3681)
    assert logic_flow.worst_slacks(text("logic_sta_fast.log")) == (4.5461, 0.1711)


def test_worst_slacks_keeps_a_negative_sign():
    assert logic_flow.worst_slacks(text("logic_sta_negative.log")) == (-0.812, 0.25)


@pytest.mark.parametrize("name", ["logic_sta_garbled.log", "logic_sta_error.log"])
def test_worst_slacks_fails_on_a_broken_report(name):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.worst_slacks(text(name))


def test_worst_slacks_fails_on_an_empty_report():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.worst_slacks("")


def test_worst_of_picks_the_least_in_both_orders():
    assert logic_flow.worst_of({"slow": (1.0, 0.5), "fast": (2.0, 0.1)}) == (1.0, 0.1)
    assert logic_flow.worst_of({"slow": (2.0, 0.1), "fast": (1.0, 0.5)}) == (1.0, 0.1)
    assert logic_flow.worst_of({"slow": (-0.3, 0.2), "fast": (0.4, -0.05)}) == (-0.3, -0.05)


def test_worst_of_fails_on_a_missing_corner():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.worst_of({"slow": (1.0, 0.5)})


def test_router_violations_counts_the_report():
    assert logic_flow.router_violations(text("logic_drc_two.rpt"), text("logic_route_two.log")) == 2
    assert logic_flow.router_violations("", text("logic_route_clean.log")) == 0


def test_router_violations_fails_when_report_and_log_disagree():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.router_violations("", text("logic_route_two.log"))
    with pytest.raises(logic_flow.FlowError):
        logic_flow.router_violations(text("logic_drc_two.rpt"), text("logic_route_clean.log"))


def test_router_violations_fails_without_a_count():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.router_violations("", "[INFO DRT-0198] Complete detail routing.\n")
