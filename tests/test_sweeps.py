import math
import shutil
import sys

import pytest

from netlist import ROOT

sys.path.insert(0, str(ROOT / "sweeps"))
import crossings  # noqa: E402
import signoff_output as output  # noqa: E402
import wireload  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sweeps"
COMMIT = "0123456789abcdef0123456789abcdef01234567"

ROWS = [
    wireload.Row("lock_typical", "loop.lock_ns", high=2000, unit="ns", corners=("tt_0p70v_25c",)),
    wireload.Row("lock_every_corner", "loop.lock_ns", high=2000, unit="ns", corners=("tt_0p70v_25c", "ss_0p665v_125c")),
    wireload.Row("vco_high_end", "vco.f_high_ghz", low=4.8, unit="GHz", corners=("tt_0p70v_25c", "ss_0p665v_125c")),
    wireload.Row("jitter", "noise.jitter_ps", high=5, unit="ps"),
    wireload.Row("jitter_stretch", "noise.jitter_ps", high=4, unit="ps", stretch=True),
]
BUILT = {"loop", "vco"}


def columns(folder=CASES):
    base = wireload.read_column(wireload.Column("0.15 fF", folder / "cwire_0p15", COMMIT), ROWS)
    doubled = wireload.read_column(wireload.Column("0.3 fF", folder / "cwire_0p30", COMMIT), ROWS, wireload.DOUBLED_CWIRE)
    return base, doubled


def entry(entries, name, corner):
    return next(found for found in entries if found[0].name == name and found[1] == corner)


# margins

def test_margin_sign_of_a_max_row():
    assert output.margin(253.3, high=2000) == pytest.approx(1746.7)
    assert output.margin(2100, high=2000) == pytest.approx(-100)


def test_margin_sign_of_a_min_row():
    assert output.margin(6.665, low=4.8) == pytest.approx(1.865)
    assert output.margin(4.7, low=4.8) == pytest.approx(-0.1)


def test_margin_of_a_two_sided_row_is_the_nearer_limit():
    assert output.margin(35, low=30, high=50) == pytest.approx(5)
    assert output.margin(47, low=30, high=50) == pytest.approx(3)
    assert output.margin(7, low=None, high=None) is None


# values.csv

def test_values_known_answer():
    found = output.read_values(CASES / "cwire_0p30")
    assert found[0] == ("lock_typical", "tt_0p70v_25c", {"cwire": 3e-16}, 2100.0)
    assert len(found) == 4


def test_missing_values_csv_fails(tmp_path):
    with pytest.raises(output.OutputError, match="values.csv"):
        output.read_values(tmp_path)


@pytest.mark.parametrize("text", [
    "row,where,value,unit\nvco_high_end,tt_0p70v_25c,6.6,GHz\n",
    "row,where,value,unit,netlist\nvco_high_end,tt_0p70v_25c,six,GHz,schematic\n",
    "row,where,value,unit,netlist\nvco_high_end,tt_0p70v_25c,6.6,GHz\n",
    "row,where,value,unit,netlist\nvco_high_end,tt_0p70v_25c,nan,GHz,schematic\n",
    "row,where,value,unit,netlist\nvco_high_end,tt_0p70v_25c cwire,6.6,GHz,schematic\n",
    "",
])
def test_garbled_values_csv_fails(tmp_path, text):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(output.OutputError):
        output.read_values(tmp_path)


def test_column_of_the_wrong_wire_load_fails():
    with pytest.raises(output.OutputError, match="cwire"):
        wireload.read_column(wireload.Column("0.3 fF", CASES / "cwire_0p15", COMMIT), ROWS, wireload.DOUBLED_CWIRE)


# the study

def test_margins_move_with_the_right_sign():
    entries, _ = wireload.study(ROWS, BUILT, *columns())
    row, corner, kind, before, after, problem = entry(entries, "lock_typical", "tt_0p70v_25c")
    assert (before, after, problem) == (253.3, 2100, "")
    assert output.margin(after, row.low, row.high) - output.margin(before, row.low, row.high) == pytest.approx(-1846.7)

    row, corner, kind, before, after, problem = entry(entries, "vco_high_end", "tt_0p70v_25c")
    assert output.margin(after, row.low, row.high) == pytest.approx(1.8385)


@pytest.mark.parametrize("order", [(4.7, 4.9), (4.9, 4.7)])
def test_worst_of_several_values_is_kept(tmp_path, order):
    shutil.copytree(CASES / "cwire_0p15", tmp_path / "cwire_0p15")
    (tmp_path / "cwire_0p30" / "spec").mkdir(parents=True)
    lines = [f"vco_high_end,ss_0p665v_125c cwire=3e-16,{value},GHz,schematic" for value in order]
    (tmp_path / "cwire_0p30" / "spec" / "values.csv").write_text("\n".join([",".join(output.VALUES_HEADER), *lines]) + "\n")
    _, doubled = columns(tmp_path)
    assert doubled.values[("vco_high_end", "ss_0p665v_125c")] == 4.7


def test_bench_missing_at_one_column_is_a_failure():
    entries, counts = wireload.study(ROWS, BUILT, *columns())
    problem = entry(entries, "lock_every_corner", "ss_0p665v_125c")[5]
    assert "0.3 fF" in problem and "no lock" in problem
    assert "0.15 fF" not in problem
    assert counts == {"read": 2, "held": 0, "failed": 1, "not built": 1}


def test_corner_that_ran_is_read_from_its_log():
    # the loop failed at ss only, and signoff then leaves the row out of values.csv at tt as well
    entries, _ = wireload.study(ROWS, BUILT, *columns())
    assert entry(entries, "lock_every_corner", "tt_0p70v_25c")[4:] == (2100, "")


def test_rows_of_benches_not_built_are_listed():
    entries, _ = wireload.study(ROWS, BUILT, *columns())
    assert entry(entries, "jitter", "")[5] == "not built"
    assert entry(entries, "jitter_stretch", "")[2] == "stretch"


def test_report_counts_and_failures():
    base, doubled = columns()
    entries, counts = wireload.study(ROWS, BUILT, base, doubled)
    text = wireload.render(entries, counts, base, doubled, ["signoff sim ..."])
    assert text.splitlines()[0] == f"Generated by sweeps/wireload.py on commit {COMMIT}; do not edit."
    assert "Verdict: 2 binding rows read at both loads, 0 held at 0.3 fF, 1 failed, 1 not built." in text
    assert "| lock_typical | tt_0p70v_25c | binding | at most 2000 | ns | 253.3 | 2100 | 1747 | -100 | -1847 |" in text
    assert "- lock_every_corner at ss_0p665v_125c: 0.3 fF:" in text


def test_missing_column_fails_every_row(tmp_path):
    (tmp_path / "cwire_0p30").mkdir()
    shutil.copytree(CASES / "cwire_0p15", tmp_path / "cwire_0p15")
    entries, counts = wireload.study(ROWS, BUILT, *columns(tmp_path))
    assert counts["read"] == 0 and counts["failed"] == 3
    assert "values.csv" in entry(entries, "vco_high_end", "tt_0p70v_25c")[5]


def test_base_of_another_commit_is_refused(tmp_path):
    for name in ("cwire_0p30", "signoff"):
        shutil.copytree(CASES / ("cwire_0p15" if name == "signoff" else name), tmp_path / name)
        (tmp_path / f"{name}.command").write_text("signoff sim\n")
    (tmp_path / "cwire_0p30.commit").write_text(COMMIT + "\n")
    (tmp_path / "signoff.commit").write_text(COMMIT.replace("0", "f") + "\n")
    with pytest.raises(SystemExit, match="same clean commit"):
        wireload.main(["--read-only", "--work", str(tmp_path), "--base", str(tmp_path / "signoff"), "--report", str(tmp_path / "r.md")])


def test_unreadable_commit_fails(tmp_path):
    (tmp_path / "run.commit").write_text("not a commit\n")
    with pytest.raises(output.OutputError):
        output.recorded_commit(tmp_path / "run")
    with pytest.raises(output.OutputError):
        output.recorded_commit(tmp_path / "other")


def test_limits_file_rows():
    rows = {row.name: row for row in wireload.read_rows()}
    assert rows["vco_high_end"].low == 4.8 and rows["vco_high_end"].high is None
    assert rows["ref_spur"].corners == ("ss_0p665v_125c",)
    assert rows["lock_every_corner"].corners == wireload.CORNERS
    assert rows["duty_low"].stretch


# signoff sim's printout and logs

def test_sim_output_runs_and_rows():
    runs, rows = output.read_sim_output((CASES / "cwire_0p30.stdout").read_text())
    assert runs[("loop", "tt_0p70v_25c", (("cwire", 3e-16),))] == ""
    assert runs[("vco", "tt_0p70v_25c", (("cwire", 3e-16),))] == ""
    assert "no lock" in runs[("loop", "ss_0p665v_125c", (("cwire", 3e-16),))]
    assert rows["lock_every_corner"][0] == "not measured"
    assert rows["lock_typical"][0] == "missed on the schematic"


def test_log_figures_known_answer():
    figures = output.log_figures(CASES / "run_log")
    assert figures["iref_cp_ua"] == [3.3682]
    assert figures["cpu_s"] == [0.31]
    assert math.isnan(figures["power_uw"][0])
    assert "total" not in figures and "doing" not in figures


def test_run_without_log_fails(tmp_path):
    with pytest.raises(output.OutputError):
        output.log_figures(tmp_path)


def test_run_cpu_reads_cpu_s_and_the_loop_closing_line(tmp_path):
    deck_run = tmp_path / "vco" / "tt"
    deck_run.mkdir(parents=True)
    (deck_run / "command.log").write_text("f_low_ghz = 1.7\ncpu_s = 141.0\n")
    loop_run = tmp_path / "loop" / "tt"
    loop_run.mkdir(parents=True)
    (loop_run / "command.log").write_text("cpu: 27 s after the preset\nlock_ns = 253.3\ncpu: 1647 s at tt_0p70v_25c\n")
    assert wireload.run_cpu(deck_run) == 141.0
    assert wireload.run_cpu(loop_run) == 1647.0


def test_run_cpu_of_a_run_that_printed_none_is_none(tmp_path):
    run = tmp_path / "pump" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("spe_max_ps = 7.1\ncpu: 27 s after the preset\n")
    assert wireload.run_cpu(run) is None
    assert wireload.run_cpu(tmp_path / "missing") is None


def test_run_folder_name():
    assert output.run_folder("out", "div2_range", "ss_0p665v_m40c", (("fclk", 1.1e9),)).name == "ss_0p665v_m40c_fclk_1100000000.0"


# crossings

def test_crossing_corners_follow_their_base():
    crossings.check_crossings(crossings.corner_params())


def test_wrong_crossing_corner_is_refused():
    corners = crossings.corner_params()
    corners["ss_0p665v_m40c"] = corners["ss_0p665v_m40c"] | {"res_factor": 1.0}
    with pytest.raises(ValueError, match="ss_0p665v_m40c"):
        crossings.check_crossings(corners)


def block(name):
    return next(found for found in crossings.BLOCKS if found.name == name)


def run(figures, **params):
    return crossings.Run({(): {name: [value] for name, value in figures.items()}}, params)


def test_bias_icp_r_known_answer():
    typical = run({"iref_cp_ua": 5.0, "iref_vco_ua": 20.0}, res_factor=1.0)
    assert crossings.verdict(block("bias"), run({"iref_cp_ua": 4.4, "iref_vco_ua": 17.0}, res_factor=1.2), typical) == "works"
    low = crossings.verdict(block("bias"), run({"iref_cp_ua": 3.3, "iref_vco_ua": 13.0}, res_factor=1.2), typical)
    assert low == "misses Icp·R within 15 % of tt (0.792 of tt)"
    high = crossings.verdict(block("bias"), run({"iref_cp_ua": 5.0, "iref_vco_ua": 20.0}, res_factor=1.2), typical)
    assert high == "misses Icp·R within 15 % of tt (1.200 of tt)"


def test_lockdet_swapped_flags_miss():
    points = {((("offset", -5e-10),)): {"early": [1.0], "late": [0.0]},
              ((("offset", 5e-10),)): {"early": [0.0], "late": [1.0]},
              ((("offset", 2e-11),)): {"early": [0.0], "late": [0.0]}}
    good = crossings.Run(points, {})
    assert crossings.verdict(block("lockdet"), good, good) == "works"
    swapped = crossings.Run({point: {"early": figures["late"], "late": figures["early"]} for point, figures in points.items()}, {})
    assert crossings.verdict(block("lockdet"), swapped, good).count("flagged at") == 2


def test_divider_period_counts_clocks():
    right = {f"period_ps_m{code}": 2 * (code + 1) / 4.8e9 * 1e12 for code in range(3, 8)}
    assert crossings.verdict(block("divm"), run(right), run(right)) == "works"
    short = right | {"period_ps_m5": 11 / 4.8e9 * 1e12}
    assert crossings.verdict(block("divm"), run(short), run(right)).startswith("misses period")


def test_missing_figure_and_failed_run():
    assert "duty_pct not measured" in crossings.verdict(block("c2c"), run({"period": 2e-10}), run({}))
    assert crossings.verdict(block("c2c"), "ngspice: Timestep too small", run({})) == "failed to run: ngspice: Timestep too small"


def test_pump_currents_must_be_flat():
    names = ("icp_up_ua", "icp_dn_ua", "icp_up_high_ua", "icp_dn_high_ua", "icp_up_low_ua", "icp_dn_low_ua")
    even = run(dict.fromkeys(names, 16.0))
    assert crossings.verdict(block("cp"), even, even) == "works"
    assert crossings.verdict(block("cp"), run(dict.fromkeys(names, 16.0) | {"icp_dn_low_ua": 9.0}), even).startswith("misses")


def test_report_is_written_when_rows_fail(tmp_path):
    for name in ("cwire_0p30", "cwire_0p15"):
        shutil.copytree(CASES / name, tmp_path / name)
        (tmp_path / f"{name}.commit").write_text(COMMIT + "\n")
        (tmp_path / f"{name}.command").write_text(f"signoff sim for {name}\n")
    report = tmp_path / "wireload.md"
    assert wireload.main(["--read-only", "--work", str(tmp_path), "--report", str(report)]) == 1
    text = report.read_text()
    assert "| power | tt_0p70v_25c | binding | at most 12.5 | mW | failed | failed |" in text
    assert "signoff sim for cwire_0p15" in text


def ring(swings, toggles=None):
    points = {}
    for (band, vdiff), swing in swings.items():
        figures = {"f_ghz": [6.0 if band == 7 else 2.0], "swing": [swing]}
        if toggles is not False:
            figures["c2c_toggle"] = [(toggles or {}).get((band, vdiff), 1.0)]
        points[(("band", float(band)), ("vdiff", vdiff))] = figures
    return crossings.Run(points, {})


EVEN_SWING = {(0, -0.2): 0.17, (0, 0.2): 0.20, (7, -0.2): 0.16, (7, 0.2): 0.16}


def test_ring_without_swing_misses_although_it_has_a_frequency():
    typical = ring(EVEN_SWING)
    assert crossings.verdict(block("vco_bias and vco_cell"), typical, typical) == "works"
    flat = ring(EVEN_SWING | {(7, 0.2): 0.008}, {(7, 0.2): 0.0004})
    found = crossings.verdict(block("vco_bias and vco_cell"), flat, typical)
    assert "ring swing at every point at least 0.5 of tt's (8 mV in band 7 at +0.2 V, 0.05 of tt)" in found
    assert "c2c output at every point at least 0.9 of vdd (0.00 of vdd in band 7 at +0.2 V)" in found
    assert "GHz" not in found


@pytest.mark.parametrize("weak", [(0, -0.2), (7, 0.2)])
def test_weakest_swing_is_taken_against_tt_at_the_same_point(weak):
    # the other point has the smaller swing in volts but the larger share of its own tt figure
    other = (7, 0.2) if weak == (0, -0.2) else (0, -0.2)
    typical = ring(EVEN_SWING | {weak: 0.20, other: 0.10})
    found = crossings.weakest_swing(ring(EVEN_SWING | {weak: 0.09, other: 0.06}), typical)
    assert found[:2] == weak and found[3] == pytest.approx(0.45)
    assert crossings.verdict(block("vco_bias and vco_cell"), ring(EVEN_SWING | {weak: 0.09, other: 0.06}), typical) \
        .startswith("misses ring swing")


def test_half_swing_passes_and_toggle_edge():
    typical = ring(EVEN_SWING)
    assert crossings.verdict(block("vco_bias and vco_cell"), ring({point: swing / 2 for point, swing in EVEN_SWING.items()}),
                             typical) == "works"
    partial = crossings.verdict(block("vco_bias and vco_cell"), ring(EVEN_SWING, {(7, -0.2): 0.22}), typical)
    assert partial == "misses c2c output at every point at least 0.9 of vdd (0.22 of vdd in band 7 at -0.2 V)"


def test_ring_swing_not_measured_misses():
    typical = ring(EVEN_SWING)
    found = crossings.verdict(block("vco_bias and vco_cell"), ring(EVEN_SWING, toggles=False), typical)
    assert "c2c_toggle not measured at band = 0 at vdiff = -0.2" in found
    assert "ring swing" not in found
    assert "swing not measured" in crossings.verdict(block("vco_bias and vco_cell"), ring(EVEN_SWING), crossings.Run({}, {}))
