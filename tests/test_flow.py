import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from flow import FlowError, parse_derate_pct, parse_layout_checks, parse_route_drc, parse_worst_slack  # noqa: E402

CASES = ROOT / "tests/cases/flow"


def case(name):
    return (CASES / name).read_text()


# corner timing
def test_worst_slack_known_answer():
    assert parse_worst_slack(case("timing_slow.log")) == pytest.approx((7.5855, 0.3176), abs=1e-9)


def test_worst_slack_keeps_sign():
    text = "worst slack max -0.1250\nworst slack min 0.0400\n"
    assert parse_worst_slack(text) == pytest.approx((-0.125, 0.04))


@pytest.mark.parametrize("name", ["timing_truncated.log", "timing_garbled.log"])
def test_worst_slack_damaged(name):
    with pytest.raises(FlowError):
        parse_worst_slack(case(name))


def test_worst_slack_without_paths():
    # an unconstrained design reports infinite slack
    with pytest.raises(FlowError):
        parse_worst_slack("worst slack max INF\nworst slack min INF\n")


def test_worst_slack_twice():
    with pytest.raises(FlowError):
        parse_worst_slack(case("timing_slow.log") + "worst slack max 1.0\n")


# derate
def test_derate_known_answer():
    assert parse_derate_pct(case("written.sdc")) == pytest.approx(5.0)


@pytest.mark.parametrize("early, late", [(0.95, 1.08), (0.92, 1.05)])
def test_derate_smaller_side(early, late):
    text = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert parse_derate_pct(text) == pytest.approx(5.0)


@pytest.mark.parametrize("first, second", [("cell_delay", "net_delay"), ("net_delay", "cell_delay")])
def test_derate_smaller_kind(first, second):
    text = (f"set_timing_derate -{first} -early 0.9500\nset_timing_derate -{first} -late 1.0500\n"
            f"set_timing_derate -{second} -early 0.9700\nset_timing_derate -{second} -late 1.0300\n")
    assert parse_derate_pct(text) == pytest.approx(3.0)


def test_derate_on_cells_alone():
    text = "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"
    assert parse_derate_pct(text) == 0.0


def test_derate_late_alone():
    assert parse_derate_pct("set_timing_derate -late 1.0500\n") == 0.0


@pytest.mark.parametrize("text", ["create_clock -name clk -period 1000.0000 [get_ports {clk}]\n",
                                  "set_timing_derate -early\n", "set_timing_derate -late 1.0x5\n"])
def test_derate_unreadable(text):
    with pytest.raises(FlowError):
        parse_derate_pct(text)


# detailed routing
def test_route_clean():
    assert parse_route_drc(case("route_drc.rpt"), case("route.log")) == 0


def test_route_two_violations():
    assert parse_route_drc(case("route_drc_two.rpt"), case("route_two.log")) == 2


def test_route_last_count_wins():
    # the first iteration's count stays in the log, so the report must match the last
    with pytest.raises(FlowError):
        parse_route_drc(case("route_drc.rpt"), case("route_two.log"))
    with pytest.raises(FlowError):
        parse_route_drc(case("route_drc_two.rpt"), case("route.log"))


def test_route_truncated_report():
    with pytest.raises(FlowError):
        parse_route_drc(case("route_drc_truncated.rpt"), case("route_two.log"))


def test_route_unfinished_log():
    log = case("route.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(FlowError):
        parse_route_drc(case("route_drc.rpt"), log)


# layout checks
def test_layout_checks_clean():
    assert parse_layout_checks(case("layout_checks.log")) == (0, 0, pytest.approx(3620.0))


def test_layout_checks_violations():
    assert parse_layout_checks(case("layout_checks_unrouted.log")) == (3, 2, pytest.approx(3620.0))


def test_layout_checks_disagree():
    log = case("layout_checks_unrouted.log").replace("design routed: 0", "design routed: 1")
    with pytest.raises(FlowError):
        parse_layout_checks(log)


@pytest.mark.parametrize("line", ["[INFO ANT-0002] Found 0 net violations.", "design routed: 1",
                                  "Design area 3620 um^2 50% utilization."])
def test_layout_checks_missing_line(line):
    with pytest.raises(FlowError):
        parse_layout_checks(case("layout_checks.log").replace(line, ""))
