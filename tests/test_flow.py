"""Readers of the flow bench: slack, router and DRC counts, area."""

import difflib
import os
import re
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


def test_worst_duty_in_both_orders():
    slow, fast = flow.worst_slacks(case("sta_slow.log")), flow.worst_slacks(case("sta_fast.log"))
    negative = flow.worst_slacks(case("sta_negative_ns.log"))
    cases = {("slow", "50/50"): slow, ("fast", "50/50"): fast, ("slow", "55/45"): negative, ("fast", "55/45"): fast}
    for figures in (cases, dict(reversed(list(cases.items())))):
        (setup, setup_case), (hold, hold_case) = flow.worst_over_corners(figures)
        assert (setup_case, hold_case) == (("slow", "55/45"), ("slow", "55/45"))
        assert setup == pytest.approx(-2.384) and hold == pytest.approx(0.012)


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


def test_marker_boxes():
    assert flow.marker_box("polygon: (1.3,2.05;1.3,2.1;1.35,2.1;1.35,2.05)") == (1.3, 2.05, 1.35, 2.1)
    assert flow.marker_box("edge-pair: (0.108,0.068;0.0905,0.068)/(0.096,0.054;0.1135,0.054)") == (0.0905, 0.054, 0.1135, 0.068)
    assert flow.marker_box("edge: (0.2,0.12;0.2,0.1)") == (0.2, 0.1, 0.2, 0.12)
    assert flow.marker_box("polygon: (-0.041,-0.012;-0.041,0.012;-0.017,0.012)") == (-0.041, -0.012, -0.017, 0.012)


@pytest.mark.parametrize("value", [
    "polygon: (1.3,2.05;1.3,x;1.35,2.1)",
    "polygon: (1.3,2.05;1.3)",
    "polygon: ()",
    "text: 'M1'",
    "polygon: (1.3,nan;1.3,2.1)",
])
def test_garbled_marker_fails(value):
    with pytest.raises(flow.FlowError):
        flow.marker_box(value)


def test_drc_markers():
    markers = flow.drc_markers(case("drc.lyrdb"))
    assert len(markers) == 9
    assert markers[0] == ("M1.S.2", "pll_ctrl", (1.1, 2.1, 1.12, 2.12))
    assert markers[3][:2] == ("LIG.LISD.S.7", "TIEHIx1_ASAP7_75t_R:r0")


def test_drc_with_no_markers():
    text = case("drc.lyrdb")
    empty = text[:text.index(" <items>")] + " <items>\n </items>\n</report-database>\n"
    assert flow.drc_markers(empty) == []


@pytest.mark.parametrize("change", [
    ("<name>GATE.S.1</name>", "<name>GATE.S.9</name>"),
    (" <categories>\n", " <kinds>\n"),
    ("</report-database>", ""),
    ("<category>'M4.S.5'</category>", ""),
    ("<cell>pll_ctrl</cell>\n   <visited>", "<visited>"),
    ("<value>edge: (0.2,0.1;0.2,0.12)</value>", ""),
    ("(1.1,2.1;1.1,2.12;", "(1.1,2.1;1.1,two;"),
])
def test_drc_report_that_fails(change):
    text = case("drc.lyrdb")
    assert change[0] in text
    with pytest.raises(flow.FlowError):
        flow.drc_markers(text.replace(*change, 1))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "6_drc.lyrdb", "KLayout DRC report")


# kit cells and their placements

def sizes():
    return flow.cell_sizes(case("cells.lef"))


def placed():
    return flow.placements(case("placed.def"), sizes())


def test_cell_sizes():
    assert sizes() == {"AND3x1_ASAP7_75t_R": (0.324, 0.27), "BUFx2_ASAP7_75t_R": (0.324, 0.27),
                       "DFFASRHQNx1_ASAP7_75t_R": (1.404, 0.27), "TIEHIx1_ASAP7_75t_R": (0.162, 0.27)}


def test_placements():
    places = {instance: (cell, orientation, box) for instance, cell, orientation, box in placed()}
    assert len(places) == 6
    assert places["buffer"] == ("BUFx2_ASAP7_75t_R", "N", pytest.approx((1.324, 2.0, 1.648, 2.27)))
    assert places["tie_mirrored"] == ("TIEHIx1_ASAP7_75t_R", "FS", pytest.approx((2.0, 2.27, 2.162, 2.54)))
    assert places["\\flop[0]$_DFF_PN0_"][2] == pytest.approx((3.0, 2.0, 4.404, 2.27))


@pytest.mark.parametrize("change", [
    ("UNITS DISTANCE MICRONS 1000 ;\n", ""),
    ("END COMPONENTS", "END"),
    ("+ PLACED ( 1324 2000 ) N", "+ PLACED ( 1324 ) N"),
])
def test_def_that_fails(change):
    with pytest.raises(flow.FlowError):
        flow.placements(case("placed.def").replace(*change), sizes())


def test_lef_without_sizes_fails():
    with pytest.raises(flow.FlowError):
        flow.cell_sizes(case("cells.lef").replace("SIZE", "AREA"))


def test_within():
    cell = (1.0, 2.0, 1.324, 2.27)
    assert flow.within((1.1, 2.1, 1.12, 2.12), cell)
    assert flow.within((1.3, 2.1, 1.324, 2.27), cell)
    assert not flow.within((1.3, 2.05, 1.35, 2.1), cell)
    assert not flow.within((0.9, 2.1, 0.95, 2.12), cell)
    assert not flow.within(cell, (1.1, 2.1, 1.12, 2.12))


def test_placed_cell_under():
    places = placed()
    assert flow.placed_cell_under((1.1, 2.1, 1.12, 2.12), places)[0] == "and_gate"
    assert flow.placed_cell_under((1.6, 2.1, 1.648, 2.12), places)[0] == "buffer"
    assert flow.placed_cell_under((1.3, 2.05, 1.35, 2.1), places) is None
    assert flow.placed_cell_under((0.1, 0.1, 0.2, 0.2), places) is None


def test_markers_sorted_by_kit_cell():
    counted, inside = flow.sort_markers(flow.drc_markers(case("drc.lyrdb")), "pll_ctrl", placed(), sizes())
    assert inside == {"TIEHIx1_ASAP7_75t_R": (2, 3), "DFFASRHQNx1_ASAP7_75t_R": (1, 1)}
    assert [(rule, cell) for rule, cell, _ in counted] == [
        ("M1.S.2", "pll_ctrl over AND3x1_ASAP7_75t_R"),
        ("GATE.S.1", "pll_ctrl"),
        ("M4.S.5", "pll_ctrl over BUFx2_ASAP7_75t_R"),
        ("V0.S.1", "TIEHIx1_ASAP7_75t_R:r0"),
        ("V4.M5.AUX.2", "VIA_VIA45_1_2_58_58"),
        ("M1.S.6", "AND3x1_ASAP7_75t_R:r0"),
    ]


def test_unknown_variant_fails():
    markers = [("V0.S.1", "TIEHIx1_ASAP7_75t_R:r45", (0.05, 0.05, 0.1, 0.1))]
    with pytest.raises(flow.FlowError):
        flow.sort_markers(markers, "pll_ctrl", placed(), sizes())


# the project's technology LEF

def layer_text(lef, name):
    found = re.findall(rf"^LAYER {name}\s*$(.*?)^END {name}\s*$", lef, re.M | re.S)
    assert len(found) == 1, f"no single layer {name}"
    return found[0]


def test_flow_reads_our_technology_lef():
    config = (ROOT / "flow" / "config.mk").read_text()
    assert re.findall(r"^override export TECH_LEF\s*=\s*\$\(FLOW_DIR\)/(\S+)\s*$", config, re.M) == ["asap7_tech_pll.lef"]
    assert (ROOT / "flow" / "asap7_tech_pll.lef").is_file()


def test_detailed_placement_leaves_no_single_free_site():
    # A free site between two cells, filled by FILLERxp5 or left empty, breaks GATE.S.1 in the top row.
    config = (ROOT / "flow" / "config.mk").read_text()
    padding = re.findall(r"^export CELL_PAD_IN_SITES_DETAIL_PLACEMENT\s*=\s*(\S+)\s*$", config, re.M)
    assert len(padding) == 1 and padding[0].isdigit() and int(padding[0]) >= 1


def test_technology_lef_has_the_deck_spacings():
    lef = (ROOT / "flow" / "asap7_tech_pll.lef").read_text()

    # Below 44 nm of parallel run (M4.S.5), and at a corner, 47 nm: two shapes on adjacent tracks
    # (24 nm apart) then need 40 nm between their tips (M4.S.3).
    table = re.search(r"SPACINGTABLE\s+PARALLELRUNLENGTH([^;]*);", layer_text(lef, "M4"))
    assert table is not None
    rows = [row.split() for row in table.group(1).split("WIDTH")]
    assert [float(value) for value in rows[0]] == [0.0, 0.044]
    assert [float(value) for value in rows[1]] == [0.0, 0.047, 0.024]
    assert all(float(value) >= 0.025 for row in rows[2:] for value in row[1:])

    # V1.S.4: 27 nm between cuts
    assert re.findall(r"^\s*SPACING (\S+) ;", layer_text(lef, "V1"), re.M) == ["0.027"]


# the run-time copy of the KLayout deck

LATCH_UP_LINES = [
    '(active.interacting(gate) &amp; nselect).sized(30.um).not_interacting(active &amp; pselect - nwell).size(-30.um)'
    '.output("ACTIVE.LUP.1" , "ACTIVE.LUP.1 : latch-up")',
    '(active.interacting(gate) &amp; pselect).sized(30.um).not_interacting(active &amp; nselect &amp; nwell).size(-30.um)'
    '.output("ACTIVE.LUP.1" , "ACTIVE.LUP.1 : latch-up")',
]
SMALL_DECK = ["deep", 'active.width(16.nm).output("ACTIVE.W.3", "active width")', *LATCH_UP_LINES,
              'nwell.space(27.nm).output("WELL.S.1", "nwell space")']


def test_latch_up_check_runs_on_flat_layers():
    lines = flow.latch_up_flat("\n".join(SMALL_DECK)).split("\n")
    assert lines[:2] == SMALL_DECK[:2] and lines[-1] == SMALL_DECK[-1]
    assert lines[2:9] == ["flat", "lup_nwell = input(1, 0)", "lup_gate = input(7, 0)", "lup_active = input(11, 0)",
                          "lup_nselect = input(12, 0)", "lup_pselect = input(13, 0)", "deep"]
    assert lines[9] == ('(lup_active.interacting(lup_gate) &amp; lup_nselect).sized(30.um).not_interacting(lup_active &amp; '
                        'lup_pselect - lup_nwell).size(-30.um).output("ACTIVE.LUP.1" , "ACTIVE.LUP.1 : latch-up")')
    assert lines[10].startswith("(lup_active.interacting(lup_gate) &amp; lup_pselect)")
    assert "not_interacting(lup_active &amp; lup_nselect &amp; lup_nwell)" in lines[10]
    assert len(lines) == len(SMALL_DECK) + 7


@pytest.mark.parametrize("deck", [
    [line for line in SMALL_DECK if line not in LATCH_UP_LINES],
    [line for line in SMALL_DECK if line != LATCH_UP_LINES[1]],
    [SMALL_DECK[0], LATCH_UP_LINES[0], SMALL_DECK[1], LATCH_UP_LINES[1]],
    [line.replace("(active.interacting(gate)", "(active.and(gate)") for line in SMALL_DECK],
])
def test_deck_without_the_two_latch_up_lines_fails(deck):
    with pytest.raises(flow.FlowError):
        flow.latch_up_flat("\n".join(deck))


@pytest.mark.skipif(not (Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms/asap7/drc/asap7.lydrc").is_file(),
                    reason="no ORFS asap7 platform")
def test_platform_deck_changes_only_in_the_latch_up_check():
    platform = (Path(os.environ["FLOW_HOME"]) / "platforms/asap7/drc/asap7.lydrc").read_bytes().decode()
    ours = flow.latch_up_flat(platform).split("\n")
    before = platform.split("\n")
    added = [line for line in difflib.ndiff(before, ours) if line.startswith("+ ")]
    removed = [line for line in difflib.ndiff(before, ours) if line.startswith("- ")]
    assert len(removed) == 2 and all('.output("ACTIVE.LUP.1"' in line for line in removed)
    code = [line[2:] for line in added]
    assert code[:7] == ["flat"] + [f"lup_{name} = input({layer}, 0)" for name, layer in
                                   (("nwell", 1), ("gate", 7), ("active", 11), ("nselect", 12), ("pselect", 13))] + ["deep"]
    assert [re.sub(r"\blup_", "", line) for line in code[7:]] == [line[2:] for line in removed]
    modes = [line.strip() for line in ours if line.strip() in ("deep", "flat", "tiles(1000.um)")]
    assert modes == ["tiles(1000.um)", "deep", "flat", "deep"]
    for rule in flow.DECK_RULES:
        assert any(f'"{rule}' in line for line in ours), rule
