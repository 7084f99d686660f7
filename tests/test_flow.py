"""Readers of the flow bench: slack, router and DRC counts, area."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# slack

def test_slack_in_ns():
    assert flow.worst_slacks(case("sta_slow.log")) == pytest.approx((0.0389, 0.02759))
    assert flow.worst_slacks(case("sta_fast.log")) == pytest.approx((0.568352, 0.017422))


def test_slack_follows_the_unit():
    assert flow.worst_slacks(case("sta_negative_ns.log")) == pytest.approx((-2.384, 0.012))


def test_worst_corner_in_both_orders():
    slow, fast = flow.worst_slacks(case("sta_slow.log")), flow.worst_slacks(case("sta_fast.log"))
    for figures in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        (setup, setup_corner), (hold, hold_corner) = flow.worst_over_corners(figures)
        assert (setup_corner, hold_corner) == ("slow", "fast")
        assert setup == pytest.approx(0.0389) and hold == pytest.approx(0.017422)


def test_negative_slack_wins():
    fast = flow.worst_slacks(case("sta_fast.log"))
    negative = flow.worst_slacks(case("sta_negative_ns.log"))
    for figures in ({"slow": negative, "fast": fast}, {"fast": fast, "slow": negative}):
        (setup, corner), _ = flow.worst_over_corners(figures)
        assert (setup, corner) == (pytest.approx(-2.384), "slow")


@pytest.mark.parametrize("change", [
    ("worst slack max 38.900\n", ""),
    ("worst slack min 27.590\n", ""),
    (" time 1ps\n", ""),
    (" time 1ps\n", " time 1ms\n"),
    ("worst slack max 38.900", "worst slack max INF"),
    ("worst slack max 38.900", "worst slack max 38.9.0"),
    ("worst slack min 27.590", "worst slack min nan"),
    ("worst slack min 27.590\n", "worst slack min 27.590\nworst slack min 3.000\n"),
])
def test_slack_report_that_fails(change):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(case("sta_slow.log").replace(*change))


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_over_corners({})


# area

def test_area_and_cells():
    assert flow.design_size(case("sta_slow.log")) == (pytest.approx(484.2018), 1973)


@pytest.mark.parametrize("change", [
    ("core area 484.2018 um2\n", ""),
    ("logic cells 1973\n", ""),
    ("core area 484.2018", "core area 484,2018"),
    ("core area 484.2018", "core area 0"),
])
def test_area_report_that_fails(change):
    with pytest.raises(flow.FlowError):
        flow.design_size(case("sta_slow.log").replace(*change))


# router

def test_router_last_count():
    assert flow.router_violations(case("route.log")) == 0
    assert flow.router_violations(case("route_left.log")) == 5


@pytest.mark.parametrize("change", [
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    ("Number of violations", "Violations"),
    ("Number of violations = 0.", "Number of violations = many."),
])
def test_route_log_that_fails(change):
    with pytest.raises(flow.FlowError):
        flow.router_violations(case("route.log").replace(*change))


# KLayout DRC

def test_rule_names():
    assert flow.rule_name("'GATE.S.1'") == "GATE.S.1"
    assert flow.rule_name("'  '") == "M1.S.2"
    assert flow.rule_name("'LIG.SDT.S.8LIG.SDT.S.8 : Min. spacing between LIG and SDT : 14nm'") == "LIG.SDT.S.8"
    assert flow.rule_name("M4.S.5") == "M4.S.5"


def test_drc_markers():
    beyond, waived, by_rule = flow.drc_markers(case("drc.lyrdb"))
    assert (beyond, waived) == (2, 4)
    assert by_rule == {"GATE.S.1": 2, "M1.S.2": 1, "LIG.LISD.S.7": 1, "M2.S.1": 2}


def test_drc_with_no_markers():
    text = case("drc.lyrdb")
    empty = text[:text.index(" <items>")] + " <items>\n </items>\n</report-database>\n"
    assert flow.drc_markers(empty)[:2] == (0, 0)


@pytest.mark.parametrize("change", [
    ("<name>GATE.S.1</name>", "<name>GATE.S.9</name>"),
    (" <categories>\n", " <kinds>\n"),
    ("</report-database>", ""),
    ("<category>'M2.S.1'</category>", ""),
])
def test_drc_report_that_fails(change):
    text = case("drc.lyrdb")
    assert change[0] in text
    with pytest.raises(flow.FlowError):
        flow.drc_markers(text.replace(*change, 1))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "6_drc.lyrdb", "KLayout DRC report")
