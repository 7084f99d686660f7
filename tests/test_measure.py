import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from measure import (average_power, carrier_frequency, crossings, divided_edge_counts, edge_errors,  # noqa: E402
                     frequency_error_ppm, lock_time, phase_errors, read_waveforms, spur_dbc, step_error_pct)

F_REF = 300e6
F_CARRIER = 4.8e9


def ngspice_grid(stop, points, seed=1):
    """Non-uniform time points, each moved up to 30 % of a step off a uniform grid."""
    time = np.linspace(0, stop, points + 1)
    time[1:-1] += np.random.default_rng(seed).uniform(-0.3, 0.3, points - 1) * stop / points
    return time


# read_waveforms

def test_read_ngspice_wrdata(ngspice_outputs):
    waves = read_waveforms(ngspice_outputs / "wrdata_rc.txt")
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

VDD = 0.7
EDGE = 10e-12
T_REF = 1 / F_REF


def clock(time, rises, high):
    """A 0-to-VDD clock with linear edges of EDGE, rising at each of rises and high for high seconds."""
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise, 0.0), (rise + EDGE, VDD), (rise + high, VDD), (rise + high + EDGE, 0.0)]
    points, levels = zip(*corners)
    return np.interp(time, points, levels)


def settling_edges(first_locked, count=200, offset=25e-12, start=3e-9):
    """Reference edges, and divided edges far off the settled offset before first_locked and within 4 ps of it after."""
    ref = start + T_REF * np.arange(count)
    errors = offset + 4e-12 * np.cos(np.arange(count))
    errors[:first_locked] = -60e-12
    errors[first_locked // 2] = offset
    return ref, ref + errors


def end_of(ref):
    return ref[-1] + T_REF


def test_lock_time_finds_settling_edge():
    ref, div = settling_edges(70)
    assert lock_time(ref, div, end_of(ref), 0.0) == pytest.approx(ref[70])


def test_lock_time_needs_hold_cycles():
    ref, div = settling_edges(110)
    assert lock_time(ref, div, end_of(ref), 0.0) == pytest.approx(ref[110])
    ref, div = settling_edges(111)
    assert lock_time(ref, div, end_of(ref), 0.0) is None


@pytest.mark.parametrize("edit", ["missing", "extra"])
def test_lock_time_restarts_after_a_wrong_count(edit):
    ref, div = settling_edges(20)
    if edit == "missing":
        div = np.delete(div, 60)
    else:
        div = np.sort(np.append(div, ref[60] + 0.3 * T_REF))
    assert lock_time(ref, div, end_of(ref), 0.0) == pytest.approx(ref[61])


def test_lock_time_judges_only_whole_windows():
    # the last reference edge's window runs past the end, so its late divided edge is not yet due
    ref, div = settling_edges(20)
    div = div[:-1]
    assert lock_time(ref, div, ref[-1] + 0.4 * T_REF, 0.0) == pytest.approx(ref[20])
    assert lock_time(ref, div, end_of(ref), 0.0) is None


@pytest.mark.parametrize("ppm, locked", [(99.0, True), (-99.0, True), (101.0, False), (-101.0, False)])
def test_lock_time_needs_the_output_frequency(ppm, locked):
    ref, div = settling_edges(20)
    assert (lock_time(ref, div, end_of(ref), ppm) is not None) == locked


def loop_waves(stop=1.5e-6, carrier=16 * F_REF, divided_stop=None, step=5e-12):
    """Reference and divided clocks in lock 30 ps apart, and an output carrier; the divided clock may stop."""
    time = np.arange(0, stop, step)
    ref = 3e-9 + T_REF * np.arange(int((stop - 3e-9) / T_REF))
    div = ref + 30e-12
    if divided_stop is not None:
        div = div[div < divided_stop]
    return time, clock(time, ref, T_REF / 2), clock(time, div, T_REF / 2), clock(time, np.arange(0, stop, 1 / carrier),
                                                                              0.5 / carrier - EDGE)


def waveform_lock(time, ref, div, out, target=16 * F_REF, tail=300e-9):
    end = time[-1]
    error = frequency_error_ppm(carrier_frequency(time, out, VDD / 2, end - tail, end), target)
    ref_edges = crossings(time, ref, VDD / 2, "rise")
    div_edges = crossings(time, div, VDD / 2, "rise")
    return lock_time(ref_edges, div_edges, end, error), error


def test_lock_of_a_locked_loop():
    lock, error = waveform_lock(*loop_waves())
    assert lock == pytest.approx(3e-9 + EDGE / 2, abs=1e-13)
    assert abs(error) < 1


def test_no_lock_when_the_divided_clock_stops():
    lock, error = waveform_lock(*loop_waves(divided_stop=1e-6))
    assert abs(error) < 1
    assert lock is None


def test_no_lock_at_a_divider_counting_fourteen():
    lock, error = waveform_lock(*loop_waves(carrier=14 * F_REF))
    assert error == pytest.approx(-125000, rel=1e-3)
    assert lock is None


def test_lock_time_rejects_short_run():
    ref, div = settling_edges(10, count=89)
    with pytest.raises(ValueError):
        lock_time(ref, div, end_of(ref), 0.0)


@pytest.mark.parametrize("ref, div, ppm", [
    ([0.0], [0.0], 0.0),
    (np.arange(100) * T_REF, np.append(np.arange(99) * T_REF, np.nan), 0.0),
    (np.arange(100) * T_REF, np.arange(100) * T_REF, math.nan),
], ids=["one reference edge", "nan edge", "nan frequency"])
def test_lock_time_rejects_garbled(ref, div, ppm):
    with pytest.raises(ValueError):
        lock_time(ref, div, 1e-6, ppm)


def test_divided_edge_counts():
    ref = np.arange(6) * T_REF
    div = np.array([0.1, 1.0, 1.2, 3.4, 5.6]) * T_REF
    judged, counts = divided_edge_counts(ref, div, 5.4 * T_REF)
    assert judged == pytest.approx(ref[:5])
    assert list(counts) == [1, 2, 0, 1, 0]


# edge_errors and step_error_pct

def test_edge_errors_sign_and_missing_edge():
    ref = np.arange(5) * T_REF
    div = np.delete(ref + np.array([-1e-9, 40e-12, -25e-12, 3e-12, 0]), 3)
    errors = edge_errors(ref, div, ref[-1] + T_REF)
    assert errors[[0, 1, 2, 4]] == pytest.approx([-1e-9, 40e-12, -25e-12, 0], abs=1e-16)
    assert np.isnan(errors[3])


@pytest.mark.parametrize("shift", [+1, -1], ids=["model above", "model below"])
def test_step_error_known_answer_both_orders(shift):
    measured = -1e-9 * np.exp(-np.arange(100) / 20)
    model = measured.copy()
    model[30] += shift * 150e-12
    model[60] -= shift * 90e-12
    assert step_error_pct(measured, model, -1e-9) == pytest.approx(15)
    assert step_error_pct(model, measured, 1e-9) == pytest.approx(15)


@pytest.mark.parametrize("measured, model, step", [
    (np.zeros(10), np.zeros(9), 1e-9),
    (np.append(np.zeros(9), np.nan), np.zeros(10), 1e-9),
    (np.zeros(10), np.append(np.nan, np.zeros(9)), 1e-9),
    (np.zeros(10), np.zeros(10), 0.0),
    (np.zeros(1), np.zeros(1), 1e-9),
], ids=["lengths differ", "measured edge missing", "model edge missing", "zero step", "one edge"])
def test_step_error_rejects_garbled(measured, model, step):
    with pytest.raises(ValueError):
        step_error_pct(measured, model, step)


# carrier_frequency

@pytest.mark.parametrize("frequency", [4.2e9, 4.8e9])
def test_carrier_frequency_known_answer(frequency):
    time = ngspice_grid(400e-9, 400 * 240)
    value = 0.35 + 0.35 * np.sin(2 * np.pi * frequency * time + 0.4)
    assert carrier_frequency(time, value, 0.35, 100e-9, 400e-9) == pytest.approx(frequency, rel=2e-6)


@pytest.mark.parametrize("frequency, expected", [(4.8e9 * (1 + 2e-4), 200), (4.8e9 * (1 - 2e-4), -200)])
def test_frequency_error_sign(frequency, expected):
    assert frequency_error_ppm(frequency, 4.8e9) == pytest.approx(expected)


def test_carrier_frequency_rejects_a_stopped_carrier():
    time = np.linspace(0, 300e-9, 3001)
    with pytest.raises(ValueError):
        carrier_frequency(time, np.full(time.shape, 0.7), 0.35, 0, 300e-9)
    with pytest.raises(ValueError):
        frequency_error_ppm(math.nan, 4.8e9)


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
