"""Reset of pll_ctrl released at several phases of both clocks (tb/cocotb_reset_phases.py)."""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import cocotb_reset_phases as phases  # noqa: E402
import logic_bench  # noqa: E402
import logic_cases  # noqa: E402

GOOD = {"unknown": {}, "start_edges": 4, "bias_edges": 64, "first_count": 68}


def run_phases(folder, change=None):
    """The reset phase test on a copy of the RTL, with one line of it replaced; returns its results."""
    for part in ("rtl", "tb", "model"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    if change is not None:
        rtl = folder / "rtl" / "pll_ctrl.sv"
        text = rtl.read_text()
        assert text.count(change[0]) == 1, change[0]
        rtl.write_text(text.replace(change[0], change[1]))
    script = ("import json, sys; sys.path.insert(0, 'tb'); import sim; "
              "print(json.dumps(sim.simulate('cocotb_reset_phases', 'run', {})))")
    done = subprocess.run([sys.executable, "-c", script], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return json.loads(done.stdout.strip().splitlines()[-1])


def test_every_release_starts_on_time(tmp_path):
    results = run_phases(tmp_path)
    assert results["phases"] == 8 and len(results["releases"]) == 16
    assert logic_bench.failed_releases(results) == []
    for release in results["releases"]:
        assert (release["start_edges"], release["bias_edges"]) == (4, 64), release
        assert release["first_count"] in (68, 69) and not release["unknown"], release
    assert {release["clock"] for release in results["releases"]} == {"ref_in", "div_out"}


def test_a_one_flop_reset_synchroniser_fails(tmp_path):
    results = run_phases(tmp_path, ("            ref_reset_n    <= ref_reset_meta;\n",
                                    "            ref_reset_n    <= 1'b1;\n"))
    assert len(logic_bench.failed_releases(results)) == 16
    assert {release["start_edges"] for release in results["releases"]} == {3}


def test_a_divided_domain_held_in_reset_fails(tmp_path):
    results = run_phases(tmp_path, ("            div_reset_n    <= div_reset_meta;\n",
                                    "            div_reset_n    <= 1'b0;\n"))
    assert len(logic_bench.failed_releases(results)) == 16
    assert {release["first_count"] for release in results["releases"]} == {0}


def test_judge():
    assert phases.judge(GOOD) == []
    for change in ({"start_edges": 3}, {"start_edges": None}, {"bias_edges": 32}, {"bias_edges": 128},
                   {"first_count": 34}, {"first_count": 137}, {"first_count": None}, {"unknown": {"icp": 6}}):
        assert len(phases.judge({**GOOD, **change})) == 1, change


def test_release_times():
    times = phases.release_times(8, 3333, 3119)
    assert len(times) == 16
    assert times[4] == ("ref_in", 4, 1666) and times[12] == ("div_out", 4, 1559)
    assert times[0][2] == 0 and times[7][2] == 2916
    for bad in (0, -1, 2.5, "8", True):
        with pytest.raises(ValueError):
            phases.release_times(bad, 3333, 3119)


def test_failed_releases_counts_missing_and_garbled_runs():
    good = {"phases": 1, "releases": [{"clock": "ref_in", "phase": 0, "problems": []},
                                      {"clock": "div_out", "phase": 0, "problems": []}]}
    assert logic_bench.failed_releases(good) == []
    assert logic_bench.failed_releases({"phases": 1, "releases": good["releases"][:1]})
    assert logic_bench.failed_releases({"phases": 0, "releases": []})
    bad = {"phases": 1, "releases": [good["releases"][0], {"clock": "div_out", "phase": 0, "problems": ["late"]}]}
    assert logic_bench.failed_releases(bad) == ["div_out phase 0: late"]
    with pytest.raises(KeyError):
        logic_bench.failed_releases({"releases": []})
    results = {"a": {"passed": True}}
    reset = {"reset_unknown": 0, "before_reset": 14}
    assert logic_bench.score(results, reset, good) == (0, 3, 0, [])
    assert logic_bench.score(results, reset, bad) == (1, 3, 0, ["reset_phases"])


CASE = 'name = "phases"\nscenario = "reset_phases"\nrelease_phases = 8\n'


def test_reset_phases_case(tmp_path):
    path = tmp_path / "case.toml"
    path.write_text(CASE)
    assert logic_cases.load(path).release_phases == 8
    for text in (CASE.replace("release_phases = 8\n", ""), CASE.replace("= 8", "= 0"), CASE.replace("= 8", "= 40"),
                 CASE.replace("= 8", "= 2.5"), CASE.replace("= 8", '= "8"')):
        path.write_text(text)
        with pytest.raises(logic_cases.CaseError):
            logic_cases.load(path)
