import json
import re
import subprocess
import sys
from os import environ
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
INTEGRATION = ROOT / "doc" / "integration"
CASES = ROOT / "tests" / "cases" / "integration"
sys.path.insert(0, str(INTEGRATION))
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))
import loop_model  # noqa: E402
import model_bench  # noqa: E402
import package_corners  # noqa: E402
import pohaku_loop  # noqa: E402
import startup_timing  # noqa: E402

KNOWN = json.loads((CASES / "model_bench_ee6ff65.json").read_text())
ROW = re.compile(r"^(\w+_\w+_\w+)\s+(\d)\s+(\d+)\s+([-+][\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+(\S+)$")
PERIOD_US = 1 / 300


def run_example(*arguments, cwd):
    # a bare environment, as in a fresh clone: no PYTHONPATH, only the interpreter
    return subprocess.run([sys.executable, str(INTEGRATION / "example.py"), *arguments], cwd=cwd,
                          capture_output=True, text=True, env={"PATH": environ.get("PATH", "")})


def example_rows(text):
    rows = {}
    for line in text.splitlines():
        match = ROW.match(line)
        if match:
            corner, band, icp, vdiff, kvco, fc, pm, lock = match.groups()
            rows[corner.split("_")[0]] = {"band": int(band), "icp": int(icp), "vdiff_mv": float(vdiff),
                                          "kvco_ghz_per_v": float(kvco), "fc_mhz": float(fc), "pm_deg": float(pm),
                                          "lock_ns": None if lock == "none" else float(lock)}
    return rows


# example and package against the model bench

def test_example_gives_the_model_bench_figures_at_n16(tmp_path):
    done = run_example(cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    rows = example_rows(done.stdout)
    assert sorted(rows) == sorted(pohaku_loop.CORNERS)
    for corner, row in rows.items():
        known = KNOWN[corner]["16"]
        assert (row["band"], row["icp"]) == (known["band"], known["icp"]), corner
        assert row["vdiff_mv"] == pytest.approx(known["vdiff_mv"], abs=0.06), corner
        assert row["kvco_ghz_per_v"] == pytest.approx(known["kvco_ghz_per_v"], abs=0.0006), corner
        assert row["fc_mhz"] == pytest.approx(known["fc_mhz"], abs=0.006), corner
        assert row["pm_deg"] == pytest.approx(known["pm_deg"], abs=0.06), corner
        # the model against the transistor loop bench, which starts from its own measured lock point
        assert 0.8 < row["lock_ns"] / KNOWN[corner]["loop_lock_ns"] < 1.3, corner


@pytest.mark.parametrize("corner", pohaku_loop.CORNERS)
def test_package_gives_the_model_bench_figures_at_n8(corner):
    figures = pohaku_loop.loop_gain(corner, 8)
    known = KNOWN[corner]["8"]
    assert (figures.band, figures.icp) == (known["band"], known["icp"])
    assert figures.vdiff * 1e3 == pytest.approx(known["vdiff_mv"], abs=0.06)
    assert figures.fc / 1e6 == pytest.approx(known["fc_mhz"], abs=0.006)
    assert figures.phase_margin == pytest.approx(known["pm_deg"], abs=0.06)


@pytest.mark.parametrize("corner", pohaku_loop.CORNERS)
def test_package_follows_the_bench_analysis_at_every_n(corner):
    params = pohaku_loop.parameters(corner)
    res, cap = params.r / model_bench.R_NOMINAL, params.c1 / model_bench.C1_NOMINAL
    maps = {factor: params.band_freq for factor in model_bench.SPREAD}
    units = {factor: params.icp_unit for factor in model_bench.SPREAD}
    codes = {(n, band): pohaku_loop.pump_code(n, band) for n in pohaku_loop.N_VALUES for band in range(8)}
    cases = model_bench.loop_cases(maps, units, params.div_delay, params.v2i_pole, codes)
    for case in cases:
        if abs(case["res_factor"] - res) < 1e-9 and abs(case["cap_factor"] - cap) < 1e-9:
            figures = pohaku_loop.loop_gain(corner, case["n"])
            assert figures.band == case["band"]
            assert figures.fc == pytest.approx(case["fc"], rel=1e-6)
            assert figures.phase_margin == pytest.approx(case["pm"], rel=1e-6)


def test_more_pump_current_raises_fc():
    nominal = pohaku_loop.loop_gain("tt", 16)
    # 1.8 times the code at tt, since twice it would pass the largest code of 63
    raised = pohaku_loop.loop_gain("tt", 16, icp=63)
    assert nominal.icp == 35 and raised.fc > 1.5 * nominal.fc


def test_lock_transient_is_the_loop_model_trajectory():
    run = pohaku_loop.lock_transient("tt", 16, cycles=120)
    expected = loop_model.trajectory(pohaku_loop.parameters("tt"), 16, run.band, run.vdiff_start, -1e-9, 120,
                                     icp=run.icp)
    assert np.array_equal(run.phase_error, expected)
    assert run.phase_error[0] == pytest.approx(-1e-9, abs=20e-12)


def test_phase_steps_of_either_sign_settle_from_their_own_side():
    ahead = pohaku_loop.lock_transient("ss", 16, phase_error=-1e-9)
    behind = pohaku_loop.lock_transient("ss", 16, phase_error=+1e-9)
    assert ahead.phase_error[0] < -0.5e-9 and behind.phase_error[0] > 0.5e-9
    for run in (ahead, behind):
        assert run.lock_time is not None and 50e-9 < run.lock_time < 1e-6
        assert abs(run.phase_error[-1]) < 20e-12


def test_a_fast_start_pulls_the_divided_edge_ahead():
    fast = pohaku_loop.lock_transient("ff", 16, phase_error=0.0, frequency_offset=50e6)
    slow = pohaku_loop.lock_transient("ff", 16, phase_error=0.0, frequency_offset=-50e6)
    assert fast.frequency[0] > 16 * 300e6 + 30e6 and slow.frequency[0] < 16 * 300e6 - 30e6
    assert np.nanmin(fast.phase_error[:20]) < -50e-12 and np.nanmax(slow.phase_error[:20]) > 50e-12
    assert fast.lock_time is not None and slow.lock_time is not None


# wrong names and garbled inputs

def test_a_made_up_corner_fails(tmp_path):
    for name in ("nokit_0p70v_25c", "nokit", "TT"):
        with pytest.raises(ValueError, match="no corner"):
            pohaku_loop.parameters(name)
    done = run_example("--corner", "nokit_0p70v_25c", cwd=tmp_path)
    assert done.returncode != 0
    assert "nokit" in done.stderr and not example_rows(done.stdout)


@pytest.mark.parametrize("n", [7, 9, 18, 16.0, True])
def test_a_divide_ratio_outside_the_range_fails(n):
    with pytest.raises(ValueError, match="N must be"):
        pohaku_loop.loop_gain("tt", n)


def garble(tmp_path, change):
    data = json.loads(pohaku_loop.CORNER_FILE.read_text())
    change(data)
    path = tmp_path / "corners.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change", [
    lambda data: data["corners"]["tt"]["parameters"]["band_freq"][3].__setitem__(2, "4.2 GHz"),
    lambda data: data["corners"]["ss"]["parameters"].pop("icp_unit"),
    lambda data: data["corners"].__setitem__("tt", data["corners"]["ss"]),
    lambda data: data["corners"].pop("ff"),
    lambda data: data["pump_codes"].pop("16"),
    lambda data: data["pump_codes"]["8"].__setitem__(0, 64),
    lambda data: data.pop("generated"),
])
def test_a_garbled_corner_set_fails(tmp_path, change):
    with pytest.raises(ValueError):
        pohaku_loop.parameters("tt", source=garble(tmp_path, change))


def test_an_unreadable_corner_set_fails(tmp_path):
    cut = tmp_path / "cut.json"
    cut.write_text(pohaku_loop.CORNER_FILE.read_text()[:500])
    with pytest.raises(ValueError, match="not JSON"):
        pohaku_loop.load(cut)
    with pytest.raises(ValueError, match="no corner set"):
        pohaku_loop.load(tmp_path / "absent.json")


def test_the_package_loads_nothing_beyond_numpy(tmp_path):
    probe = ("import sys; sys.path.insert(0, sys.argv[1]); import pohaku_loop; "
             "print(sorted(m for m in sys.modules if m.split('.')[0] in "
             "{'scipy', 'matplotlib', 'cocotb', 'cocotb_tools', 'pytest', 'measure', 'linear', 'pll', 'blocks', "
             "'loop_model', 'model_bench'}))")
    done = subprocess.run([sys.executable, "-c", probe, str(INTEGRATION)], cwd=tmp_path, capture_output=True,
                          text=True, env={"PATH": environ.get("PATH", "")})
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "[]"


# the generated corner set

def test_the_corner_set_holds_the_model_parameters():
    data = json.loads(pohaku_loop.CORNER_FILE.read_text())
    assert data["generated"].startswith("by doc/integration/package_corners.py")
    for corner in pohaku_loop.CORNERS:
        saved = json.loads((ROOT / "model" / "parameters" / f"{corner}.json").read_text())
        assert data["corners"][corner]["parameters"] == saved["parameters"]
        assert data["corners"][corner]["run"] == saved["run"]


def test_the_corner_generator_refuses_a_garbled_parameter_file(tmp_path):
    saved = json.loads((ROOT / "model" / "parameters" / "ss.json").read_text())
    path = tmp_path / "ss.json"
    path.write_text(json.dumps(saved))
    assert package_corners.read_parameter_file(path, "ss")["corner"] == "ss_0p665v_125c"
    with pytest.raises(ValueError, match="not a run of the tt corner"):
        package_corners.read_parameter_file(path, "tt")
    for field, value in (("run", None), ("parameters", "none")):
        path.write_text(json.dumps({**saved, field: value}))
        with pytest.raises(ValueError):
            package_corners.read_parameter_file(path, "ss")
    path.write_text("{\"generated\": ")
    with pytest.raises(ValueError, match="not JSON"):
        package_corners.read_parameter_file(path, "ss")


# the start-up timing parser

def test_lock_timing_of_a_written_trace():
    found = startup_timing.timing(startup_timing.read_trace(CASES / "trace_lock.json"), "lock")
    assert found["lock_cycles"] == 8
    assert found["lock_us"] == pytest.approx(8 * PERIOD_US, abs=1e-9)
    events = [(entry["cycles"], entry["state"], entry["name"]) for entry in found["table"]]
    assert events == [(0, None, "reset released"), (0, 1, "bias wait"), (2, 2, "search, settle"),
                      (3, 3, "search, count"), (4, 4, "search, choose"), (5, 6, "slew"), (7, 8, "locked"),
                      (8, None, "locked pin")]
    # pins follow the state one cycle later
    assert found["table"][2]["band"] == 4 and found["table"][5]["band"] == 5
    assert (found["band"], found["icp"]) == (5, 33)


def test_reference_stop_timing_of_a_written_trace():
    found = startup_timing.timing(startup_timing.read_trace(CASES / "trace_ref_stop.json"), "ref_stop")
    assert (found["hold_cycles"], found["stopped_cycles"], found["lock_cycles"]) == (2, 4, 10)
    assert found["relock_us"] == pytest.approx(6 * PERIOD_US, abs=1e-9)
    names = [entry["name"] for entry in found["table"]]
    assert names == ["reference stops", "hold rises", "reference returns", "reference return", "divider start",
                     "slew", "locked", "locked pin"]


def test_a_trace_without_lock_fails_unless_partial():
    rows = startup_timing.read_trace(CASES / "trace_lock.json")[:10]
    with pytest.raises(startup_timing.TraceError, match="no lock"):
        startup_timing.timing(rows, "lock")
    partial = startup_timing.timing(rows, "lock", partial=True)
    assert partial["lock_us"] is None and partial["table"][-1]["name"] == "end of the trace, no lock"


@pytest.mark.parametrize("change", [
    lambda rows: rows[3].pop("state"),
    lambda rows: rows[4].__setitem__("cycle", 5),
    lambda rows: rows[5].__setitem__("locked", 2),
    lambda rows: rows[6].__setitem__("band", 8),
    lambda rows: rows[2].__setitem__("us", "0.0067"),
])
def test_a_garbled_trace_fails(tmp_path, change):
    rows = json.loads((CASES / "trace_lock.json").read_text())
    change(rows)
    path = tmp_path / "trace.json"
    path.write_text(json.dumps(rows))
    with pytest.raises(startup_timing.TraceError):
        startup_timing.read_trace(path)


def test_a_missing_or_cut_trace_fails(tmp_path):
    with pytest.raises(startup_timing.TraceError, match="no trace"):
        startup_timing.read_trace(tmp_path / "absent.json")
    cut = tmp_path / "cut.json"
    cut.write_text((CASES / "trace_lock.json").read_text()[:300])
    with pytest.raises(startup_timing.TraceError, match="not JSON"):
        startup_timing.read_trace(cut)


def test_the_timing_report_says_it_is_generated():
    first = (INTEGRATION / "startup-timing.md").read_text().splitlines()[0]
    assert first.startswith("Generated by tb/startup_timing.py from model/parameters/")
