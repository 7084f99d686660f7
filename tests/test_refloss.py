"""Held step of cp_refloss and its frequency error."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import loop_model  # noqa: E402
import refloss  # noqa: E402

LOG = (Path(__file__).resolve().parent / "cases" / "refloss_tt.log").read_text()
PYTHON = ROOT / "build" / "venv" / "bin" / "python"


def parameters(kvco=3.2e9, bend=0.0, offset=0.0):
    """Bands whose centres are (8 + 2b) x 300 MHz plus offset, each kvco Hz/V at Vdiff 0 plus bend x Vdiff^2."""
    volts = np.array(blocks.VDIFF_POINTS)
    table = [[(8 + 2 * band) * 300e6 + offset + kvco * v + bend * v * v for v in volts] for band in range(8)]
    return loop_model.LoopParameters(f_ref=300e6, icp_unit=0.5e-6, r=17.5e3, c1=5.7e-12, c2=5.7e-12 / 21,
                                     band_vdiff=list(volts), band_freq=table)


# the log

def test_step_from_the_tt_log():
    # -4.681251 mV held against -0.007799 mV before
    assert refloss.held_step(refloss.measurements(LOG)) == pytest.approx(-4.673452e-3, rel=1e-6)


def test_step_is_held_less_before():
    found = {refloss.BEFORE: 2.0, refloss.HELD: -3.0}
    assert refloss.held_step(found) == pytest.approx(-5e-3)
    found = {refloss.BEFORE: -3.0, refloss.HELD: 2.0}
    assert refloss.held_step(found) == pytest.approx(5e-3)


def test_gmin_warning_that_completes_is_no_failure():
    assert "Warning: singular matrix" in LOG
    assert refloss.measurements(LOG)["late_flag"] == pytest.approx(1.595676e-07)


@pytest.mark.parametrize("damage", ["no held", "no before", "twice", "not a number", "nan", "error", "unfinished",
                                    "singular without gmin"])
def test_garbled_log_fails(damage):
    text = LOG
    if damage == "no held":
        text = text.replace("vdiff_hold_start_mv =", "vdiff_hold_start =")
    elif damage == "no before":
        text = text.replace("vdiff_before_mv     =  -7.798638e-03\n", "")
    elif damage == "twice":
        text = text.replace("late_flag ", "vdiff_hold_start_mv ")
    elif damage == "not a number":
        text = text.replace("-4.681251e+00", "-4.68x1e+00")
    elif damage == "nan":
        text = text.replace("-4.681251e+00", "nan")
    elif damage == "error":
        text = text.replace("  Measurements for", "Error: measure vdiff_hold_start_mv failed\n  Measurements for")
    elif damage == "unfinished":
        text = text.split("Total analysis time")[0]
    else:
        text = text.replace("Note: Dynamic gmin stepping completed", "")
    assert text != LOG
    with pytest.raises(ValueError):
        refloss.held_step(refloss.measurements(text))


# Kvco and the error

def test_lock_gain_on_straight_bands():
    band, vdiff, kvco, locked = refloss.lock_gain(parameters())
    assert (band, locked) == (4, 4.8e9)
    assert vdiff == pytest.approx(0.0, abs=1e-9)
    assert kvco == pytest.approx(3.2e9, rel=1e-9)


def test_lock_gain_is_the_slope_at_the_lock_point():
    # centre 4.8 GHz at band 4, so the lock lies at Vdiff 0, where the slope of kvco v + bend v^2 is kvco
    assert refloss.lock_gain(parameters(bend=4e9))[2] == pytest.approx(3.2e9, rel=1e-6)
    # at N = 14 band 3 locks at 0 V as well
    assert refloss.lock_gain(parameters(kvco=2.5e9), n=14)[:2] == (3, pytest.approx(0.0, abs=1e-9))


def test_lock_gain_fails_where_the_band_cannot_reach():
    # band 4 spans 4.9 GHz +-0.2 MHz
    with pytest.raises(ValueError):
        refloss.lock_gain(parameters(kvco=1e6, offset=100e6))


def test_error_known_answer_and_sign():
    # -4.8 mV at 3 GHz/V is -14.4 MHz, -0.3 % of 4.8 GHz
    assert refloss.error_pct(-4.8e-3, 3e9, 4.8e9) == pytest.approx(-0.3)
    assert refloss.error_pct(4.8e-3, 3e9, 4.8e9) == pytest.approx(0.3)


# the post script as signoff runs it

def run_post(tmp_path, text, corner="tt_0p70v_25c"):
    (tmp_path / "run.log").write_text(text)
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": corner, "PATH": "/usr/bin:/bin"}
    return subprocess.run([str(PYTHON), str(ROOT / "model" / "refloss.py")], env=env, capture_output=True, text=True)


def test_post_prints_its_figures(tmp_path):
    done = run_post(tmp_path, LOG)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["held_step_mv"]) == pytest.approx(-4.673, abs=1e-3)
    assert float(figures["cpu_s"]) == pytest.approx(135.17)
    expected = 100 * float(figures["kvco_ghz_per_v"]) * 1e9 * -4.673452e-3 / 4.8e9
    assert float(figures["held_error_pct"]) == pytest.approx(expected, abs=1e-4)
    assert 3.0 < float(figures["kvco_ghz_per_v"]) < 3.7


@pytest.mark.parametrize("case", ["no log", "unknown corner", "no held"])
def test_post_fails_without_its_inputs(tmp_path, case):
    if case == "no log":
        env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt_0p70v_25c", "PATH": "/usr/bin:/bin"}
        done = subprocess.run([str(PYTHON), str(ROOT / "model" / "refloss.py")], env=env, capture_output=True, text=True)
    elif case == "unknown corner":
        done = run_post(tmp_path, LOG, corner="xx_0p70v_25c")
    else:
        done = run_post(tmp_path, LOG.replace("vdiff_hold_start_mv =", "vdiff_hold_start =", 1))
    assert done.returncode != 0
    assert "held_step_mv" not in done.stdout
