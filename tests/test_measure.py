import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from measure import average_power, crossings, lock_time, phase_errors, read_waveforms, spur_dbc  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F_REF = 300e6
F_CARRIER = 4.8e9


def ngspice_grid(stop, points, seed=1):
    """Non-uniform time points, each moved up to 30 % of a step off a uniform grid."""
    time = np.linspace(0, stop, points + 1)
    time[1:-1] += np.random.default_rng(seed).uniform(-0.3, 0.3, points - 1) * stop / points
    return time


# read_waveforms

def test_read_ngspice_wrdata():
    waves = read_waveforms(CASES / "wrdata_rc.txt")
    assert list(waves) == ["time", "v(ref)", "v(div)", "i(vref)"]
    assert len(waves["time"]) == 40
    assert waves["time"][-1] == pytest.approx(290e-12)
    assert waves["v(ref)"][1] == pytest.approx(4.66666667e-3)
    assert waves["i(vref)"][-1] == pytest.approx(-5.27732245e-4)

    # the 15 ps reference edge crosses mid-supply half-way up
    assert crossings(waves["time"], waves["v(ref)"], 0.35, "rise") == pytest.approx([7.5e-12])


@pytest.mark.parametrize("text", [
    "",
    "v(ref) time\n0 0\n1 1\n",
    "time v(ref)\n0 0\n1e-12\n",
    "time v(ref)\n0 0\n1e-12 0.7V\n",
    "time v(ref)\n0 0\n",
    "time v(ref)\n0 0\n2e-12 0.7\n1e-12 0.7\n",
    "time v(ref)\n0 0\n1e-12 nan\n",
    "time v(ref)\n1e-12 0\n1e-12 0.7\n",
], ids=["empty", "time not first", "short row", "unit suffix", "one row", "time backwards", "nan", "one time stamp"])
def test_read_rejects_garbled(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_waveforms(path)


def test_read_merges_repeated_time_stamps(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(ref)\n0 0\n1e-12 0.2\n1e-12 0.3\n2e-12 0.7\n")
    waves = read_waveforms(path)
    assert waves["time"] == pytest.approx([0, 1e-12, 2e-12])
    assert waves["v(ref)"] == pytest.approx([0, 0.3, 0.7])


def test_read_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_waveforms(tmp_path / "absent.txt")


# crossings

def test_crossings_of_trapezoid():
    # 1 ns period, 20 ps edges: rise from 100 to 120 ps, fall from 600 to 620 ps
    corners = np.array([0, 100, 120, 600, 620, 1100, 1120, 1600, 1620, 2000]) * 1e-12
    levels = np.array([0, 0, 0.7, 0.7, 0, 0, 0.7, 0.7, 0, 0])
    assert crossings(corners, levels, 0.35, "rise") == pytest.approx([110e-12, 1110e-12])
    assert crossings(corners, levels, 0.35, "fall") == pytest.approx([610e-12, 1610e-12])
    assert crossings(corners, levels, 0.175, "rise") == pytest.approx([105e-12, 1105e-12])
    assert crossings(corners, levels, 0.175, "fall") == pytest.approx([615e-12, 1615e-12])


def test_crossings_rejects_bad_input():
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1, 0], 0.5, "both")
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1], 0.5, "rise")


# phase_errors

def test_phase_errors_sign_and_skipped_edge():
    ref = np.arange(8) / F_REF
    lag = np.array([40, -25, 12, 0, 99, -3, 5, 1]) * 1e-12
    div = np.delete(ref + lag, 4)
    times, errors = phase_errors(ref, div)
    assert times == pytest.approx(np.delete(ref, 4))
    assert errors == pytest.approx(np.delete(lag, 4), abs=1e-15)


def test_phase_errors_ignores_far_edge():
    ref = np.arange(4) / F_REF
    div = np.array([0.6, 1.01, 2.0]) / F_REF
    times, errors = phase_errors(ref, div)
    assert times == pytest.approx(ref[1:3])
    assert errors == pytest.approx([0.01 / F_REF, 0], abs=1e-15)


# lock_time

def settling(first_locked, count=200, offset=25e-12):
    """Errors far off the settled offset before first_locked, within 4 ps of it after."""
    errors = offset + 4e-12 * np.cos(np.arange(count))
    errors[:first_locked] = -60e-12
    errors[first_locked // 2] = offset
    return np.arange(count) / F_REF, errors


def test_lock_time_finds_settling_edge():
    times, errors = settling(70)
    assert lock_time(times, errors) == pytest.approx(times[70])


def test_lock_time_needs_hold_cycles():
    times, errors = settling(110)
    assert lock_time(times, errors) == pytest.approx(times[110])
    times, errors = settling(111)
    assert lock_time(times, errors) is None


def test_lock_time_rejects_short_run():
    times, errors = settling(10, count=89)
    with pytest.raises(ValueError):
        lock_time(times, errors)


# spur_dbc

def phase_modulated(beta, edge_sharpness=None, stop=1.5e-6):
    time = ngspice_grid(stop, round(stop * F_CARRIER * 50))
    phase = 2 * np.pi * F_CARRIER * time + beta * np.sin(2 * np.pi * F_REF * time + 0.3)
    if edge_sharpness is None:
        return time, 0.35 + 0.35 * np.sin(phase)
    return time, 0.35 + 0.35 * np.tanh(edge_sharpness * np.sin(phase))


@pytest.mark.parametrize("beta", [0.01, 0.1])
def test_spur_of_phase_modulated_sine(beta):
    time, value = phase_modulated(beta)
    assert spur_dbc(time, value, F_REF, 1.2e-6, 1.5e-6) == pytest.approx(20 * math.log10(beta / 2), abs=0.5)


def test_spur_of_phase_modulated_square():
    # tanh(4 sin) gives edges of about 17 ps at 4.8 GHz
    time, value = phase_modulated(0.003, edge_sharpness=4)
    assert spur_dbc(time, value, F_REF, 1.2e-6, 1.5e-6) == pytest.approx(20 * math.log10(0.003 / 2), abs=0.5)


@pytest.mark.parametrize("upper, lower", [(0.01, 0.001), (0.001, 0.01)])
def test_spur_takes_larger_sideband(upper, lower):
    time = ngspice_grid(300e-9, 300 * 240)
    value = (np.sin(2 * np.pi * F_CARRIER * time)
             + upper * np.sin(2 * np.pi * (F_CARRIER + F_REF) * time)
             + lower * np.sin(2 * np.pi * (F_CARRIER - F_REF) * time))
    assert spur_dbc(time, value, F_REF, 0, 300e-9) == pytest.approx(-40, abs=0.5)


def test_spur_rejects_short_window():
    time, value = phase_modulated(0.01, stop=100e-9)
    with pytest.raises(ValueError):
        spur_dbc(time, value, F_REF, 40e-9, 100e-9)


# average_power

def test_average_power_of_ramp():
    # 1 mA rising to 2 mA over 1 us, sampled densely early and sparsely late
    time = np.concatenate((np.linspace(0, 0.5e-6, 400, endpoint=False), np.linspace(0.5e-6, 1e-6, 7)))
    current = -1e-3 * (1 + time / 1e-6)
    assert average_power(time, current, 0.7, 0.25e-6, 0.75e-6) == pytest.approx(0.7 * 1.5e-3, rel=1e-9)
    assert average_power(time, current, 0.7, 0.1e-6, 1e-6) == pytest.approx(0.7 * 1.55e-3, rel=1e-9)


def test_average_power_rejects_bad_input():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        average_power(time, np.full(11, 1e-3), 0.7, 0, 1e-6)
    with pytest.raises(ValueError):
        average_power(time, np.full(11, -1e-3), 0.7, 0.5e-6, 1.5e-6)
