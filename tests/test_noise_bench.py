"""Noise bench measurements: ISF from crossings, spectrum fits, edge jitter and the closed-loop integral."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import noise_bench as nb  # noqa: E402

PERIOD = 208e-12


def synthetic_crossings(steps, kicks, cycles=80, start=1e-9):
    """Rising and falling crossings of an oscillator whose crossings move by steps[j] after kicks[j]."""
    rises, falls = [], []
    for index in range(cycles):
        for edges, offset in ((rises, 0.0), (falls, PERIOD / 2)):
            at = start + index * PERIOD + offset
            at += sum(step for step, kick in zip(steps, kicks) if kick < at)
            edges.append(at)
    return np.array(rises), np.array(falls)


def kick_times(count, start=1e-9):
    return start + (3 + 4 * np.arange(count)) * PERIOD + np.linspace(0.1, 0.9, count) * PERIOD


def test_phase_steps_recover_known_steps_and_period():
    kicks = kick_times(8)
    steps = np.array([0.3, -0.2, 0.5, 0.1, -0.4, 0.25, 0.0, 0.15]) * 1e-12
    rises, falls = synthetic_crossings(steps, kicks, cycles=40)
    period, found, phases, residual = nb.phase_steps(rises, falls, kicks)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert np.allclose(found, steps, atol=1e-17)
    # each kick's phase is read against the crossings as the earlier kicks left them
    earlier = np.concatenate(([0.0], np.cumsum(steps)[:-1]))
    assert np.allclose(phases, 2 * np.pi * (np.linspace(0.1, 0.9, 8) - earlier / PERIOD), atol=1e-6)
    assert residual < 1e-16


def test_a_later_crossing_is_a_phase_lag():
    # a step of +1 ps after a charge of +1 fC is a lag of 2 pi / 208 rad, so the sensitivity is negative
    values = nb.sensitivity([1e-12, -1e-12], PERIOD, [1e-15, 1e-15])
    assert values[0] == pytest.approx(-2 * np.pi * 1e-12 / PERIOD / 1e-15)
    assert values[1] == pytest.approx(-values[0])


@pytest.mark.parametrize("damage", ["nan", "missing crossing", "too few kicks", "kick outside"])
def test_phase_steps_fail_on_garbled_input(damage):
    kicks = kick_times(6)
    rises, falls = synthetic_crossings(np.full(6, 1e-13), kicks, cycles=30)
    if damage == "nan":
        rises[5] = np.nan
    elif damage == "missing crossing":
        rises = np.delete(rises, 10)
    elif damage == "too few kicks":
        kicks = kicks[:2]
    else:
        kicks = np.append(kicks, rises[-1] + 5 * PERIOD)
    with pytest.raises(ValueError):
        nb.phase_steps(rises, falls, kicks)


def test_kicks_too_close_for_recovery_fail():
    kicks = 1e-9 + (3 + np.arange(6)) * PERIOD + 0.5 * PERIOD
    rises, falls = synthetic_crossings(np.full(6, 1e-13), kicks, cycles=30)
    with pytest.raises(ValueError):
        nb.phase_steps(rises, falls, kicks)


def test_isf_checks_see_sign_and_scale():
    phases = np.linspace(0, 2 * np.pi, 20, endpoint=False)
    main = np.sin(phases) + 0.2
    check = phases[::3] + 0.05
    spread, slope = nb.isf_checks(phases, main, check, np.sin(check) + 0.2)
    assert spread < 0.02 and slope == pytest.approx(1, abs=0.02)
    _, slope = nb.isf_checks(phases, main, check, -(np.sin(check) + 0.2))
    assert slope == pytest.approx(-1, abs=0.02)
    spread, slope = nb.isf_checks(phases, main, check, 2 * (np.sin(check) + 0.2))
    assert slope == pytest.approx(2, abs=0.04) and spread > 0.5
    # the other side of the pair is the same function half a cycle on
    _, slope = nb.isf_checks(phases, main, check, np.sin(check + np.pi) + 0.2, shift=np.pi)
    assert slope == pytest.approx(1, abs=0.02)


def test_white_and_flicker_fit():
    frequencies = np.geomspace(1e3, 1e8, 21)
    white, flicker = nb.white_and_flicker(frequencies, 4e-24 + 2e-19 / frequencies)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(2e-19, rel=1e-6)
    with pytest.raises(ValueError):
        nb.white_and_flicker(frequencies, np.full(21, np.nan))
    with pytest.raises(ValueError):
        nb.white_and_flicker(frequencies[:3], np.ones(3))


def test_edge_jitter_known_answer():
    # 1e-24 A^2/Hz for 5 ps (0.35 V at 0.07 V/ps) is a charge of sqrt(0.5e-24 * 5e-12) C on 1 fF slewing at 7e10 V/s
    expected = math.sqrt(0.5e-24 * 5e-12) / (1e-15 * 7e10)
    assert nb.edge_jitter(1e-24, 1e-15, 7e10, 0.7) == pytest.approx(expected)
    with pytest.raises(ValueError):
        nb.edge_jitter(1e-24, 0.0, 7e10, 0.7)


def test_sampled_edge_jitter_integrates_back():
    # white edge jitter sampled at 300 MHz carries its whole variance below 150 MHz
    frequencies = np.geomspace(1, 150e6, 2001)
    jitter = 1e-12
    psd = np.full_like(frequencies, nb.sampled_phase_noise(jitter, 300e6))
    assert nb.rms_jitter(frequencies, psd, 300e6, low=1, high=150e6) == pytest.approx(jitter, rel=1e-3)


def type_two(fn, zeta):
    wn = 2 * np.pi * fn
    return lambda f: (2 * zeta * wn * (2j * np.pi * np.asarray(f)) + wn ** 2) / (2j * np.pi * np.asarray(f)) ** 2


@pytest.mark.parametrize("fn, zeta", [(4e6, 0.7), (2e6, 1.2)])
def test_white_fm_through_a_type_two_loop(fn, zeta):
    # L(f) = a/f^2 is a one-sided phase PSD of 2a/f^2; through 1/(1+G) = s^2/(s^2 + 2 zeta wn s + wn^2) the
    # whole integral of S_phi is 2a pi / (4 zeta fn)
    a = 1e2
    carrier = 4.8e9
    frequencies = np.geomspace(1, 1e13, 4001)
    psd = nb.output_phase_noise(frequencies, type_two(fn, zeta), 0.0, 2 * a / frequencies ** 2, 16)
    expected = math.sqrt(2 * a * math.pi / (4 * zeta * fn)) / (2 * math.pi * carrier)
    found = nb.rms_jitter(frequencies, psd, carrier, low=1, high=1e13)
    assert found == pytest.approx(expected, rel=0.01)


def test_reference_side_gains_n_inside_the_loop():
    frequencies = np.array([1e3, 1e4])
    psd = nb.output_phase_noise(frequencies, type_two(4e6, 0.7), np.ones(2), 0.0, 16)
    assert np.allclose(psd, 256, rtol=1e-3)


def test_rms_jitter_needs_the_band():
    frequencies = np.geomspace(1e5, 1e9, 50)
    with pytest.raises(ValueError):
        nb.rms_jitter(frequencies, np.ones(50), 4.8e9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_run_in_both_orders(order):
    runs = [{"corner": "tt", "jitter_ps": 3.0}, {"corner": "ss", "jitter_ps": 4.5}][::order]
    assert nb.worst_run(runs)["corner"] == "ss"


def test_worst_run_fails_without_a_figure():
    with pytest.raises(ValueError):
        nb.worst_run([{"corner": "tt", "jitter_ps": 3.0}, {"corner": "ss"}])


def test_gmin_warnings_pass_only_when_gmin_stepping_completed():
    settled = "Warning: singular matrix:  check nodes a and b\nNote: Dynamic gmin stepping completed\n"
    assert not nb.FAILED.search(nb.past_gmin_warnings(settled))
    assert nb.FAILED.search(nb.past_gmin_warnings("Warning: singular matrix:  check nodes a and b\n"))
    assert nb.FAILED.search(nb.past_gmin_warnings(settled + "Error: timestep too small\n"))
