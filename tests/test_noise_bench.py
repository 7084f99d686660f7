"""Noise bench measurements: ISF from crossings, spectrum fits, edge jitter and the closed-loop integral."""

import math
import sys
from collections import defaultdict
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import noise_bench as nb  # noqa: E402

# pytest.approx keeps an absolute tolerance of 1e-12 beside any rel, which would pass every jitter in seconds,
# so each comparison of a small quantity sets abs=0.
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
    assert period == pytest.approx(PERIOD, rel=1e-9, abs=0)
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
    assert white == pytest.approx(4e-24, rel=1e-6, abs=0)
    assert flicker == pytest.approx(2e-19, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        nb.white_and_flicker(frequencies, np.full(21, np.nan))
    with pytest.raises(ValueError):
        nb.white_and_flicker(frequencies[:3], np.ones(3))


def test_edge_jitter_known_answer():
    # 1e-24 A^2/Hz for 5 ps (0.35 V at 0.07 V/ps) is a charge of sqrt(0.5e-24 * 5e-12) C on 1 fF slewing at 7e10 V/s
    expected = math.sqrt(0.5e-24 * 5e-12) / (1e-15 * 7e10)
    assert nb.edge_jitter(1e-24, 1e-15, 7e10, 0.7) == pytest.approx(expected, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        nb.edge_jitter(1e-24, 0.0, 7e10, 0.7)


def test_sampled_edge_jitter_integrates_back():
    # white edge jitter sampled at 300 MHz carries its whole variance below 150 MHz
    frequencies = np.geomspace(1, 150e6, 2001)
    jitter = 1e-12
    psd = np.full_like(frequencies, nb.sampled_phase_noise(jitter, 300e6))
    assert nb.rms_jitter(frequencies, psd, 300e6, low=1, high=150e6) == pytest.approx(jitter, rel=1e-3, abs=0)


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
    assert found == pytest.approx(expected, rel=0.01, abs=0)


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


# bias lines: per-device spectra, the group table and the spectrum's integration

KELVIN = 300.15
SENSITIVITY = 2e9
RESISTANCE = 1e6
CORNER = 100e3
LOOP = 10e6


def filtered_white(frequencies, sensitivity=SENSITIVITY, corner=CORNER, resistance=RESISTANCE):
    """Frequency-noise PSD of 4kT/R through R parallel C into sensitivity (Hz/V), as noise_rc.sp builds it."""
    return sensitivity ** 2 * 4 * nb.BOLTZMANN * KELVIN * resistance / (1 + (np.asarray(frequencies) / corner) ** 2)


def type_one(f):
    return LOOP / (1j * np.asarray(f))


def filtered_white_jitter(low, high, sensitivity=SENSITIVITY, corner=CORNER, carrier=4.8e9):
    """Closed form: S_f / f^2 through |1/(1+G)|^2 = f^2 / (f^2 + fL^2), integrated from low to high."""
    def span(pole):
        return (math.atan(high / pole) - math.atan(low / pole)) / pole

    level = sensitivity ** 2 * 4 * nb.BOLTZMANN * KELVIN * RESISTANCE
    variance = level * corner ** 2 / (LOOP ** 2 - corner ** 2) * (span(corner) - span(LOOP))
    return math.sqrt(variance) / (2 * math.pi * carrier)


def loop_jitter(frequencies, density):
    grid = np.geomspace(1e3, 1e9, 1201)
    phase = nb.frequency_noise_phase(frequencies, density, grid)
    return nb.rms_jitter(grid, nb.output_phase_noise(grid, type_one, 0.0, phase, 16), 4.8e9)


def test_known_answer_is_sharp_to_a_factor_of_two():
    expected = filtered_white_jitter(nb.BAND_LOW, nb.BAND_HIGH)
    for other in (filtered_white_jitter(nb.BAND_LOW, nb.BAND_HIGH, corner=2 * CORNER),
                  filtered_white_jitter(nb.BAND_LOW, nb.BAND_HIGH, sensitivity=2 * SENSITIVITY)):
        assert abs(other / expected - 1) > 0.3


def test_filtered_white_noise_integrates_to_the_closed_form():
    # ngspice's dec 10 points from 1 kHz to 1 GHz, a power law between them
    frequencies = np.logspace(3, 9, 61)
    found = loop_jitter(frequencies, filtered_white(frequencies))
    assert found == pytest.approx(filtered_white_jitter(nb.BAND_LOW, nb.BAND_HIGH), rel=0.01, abs=0)


def test_ngspice_rc_gives_the_known_spectrum_and_jitter(ngspice_outputs):
    frequencies, devices = nb.read_contributions(ngspice_outputs / "noise_rc.txt")
    assert set(devices) == {"xvco.xbias.rf_one", "xvco.rstage", "xbias.rb"}
    lines = nb.group_spectra(devices)
    assert set(lines) == {"rf_one", "bias_core"}
    assert np.allclose(lines["rf_one"], filtered_white(frequencies), rtol=0.005)
    core = filtered_white(frequencies, sensitivity=1e8, corner=1 / (2 * math.pi * 20e3 * 1e-12), resistance=20e3)
    assert np.allclose(lines["bias_core"], core, rtol=0.005)
    found = loop_jitter(frequencies, lines["rf_one"])
    assert found == pytest.approx(filtered_white_jitter(nb.BAND_LOW, nb.BAND_HIGH), rel=0.01, abs=0)


def test_device_paths():
    assert nb.device_path("onoise_r.xvco.xbias.rf_ref") == "xvco.xbias.rf_ref"
    assert nb.device_path("onoise_n.xbias.nb_load") == "xbias.nb_load"
    assert nb.device_path("onoise_rcp_load") == "rcp_load"


@pytest.mark.parametrize("path, line", [
    ("xvco.xbias.nrtail", "replica"), ("xvco.xbias.nrload2", "replica"), ("xvco.xbias.nlower1", "swing_reference"),
    ("xvco.xbias.nfine", "v2i"), ("xvco.xbias.ntail", "tail_diode"), ("xvco.xbias.nstep2", "band_dac"),
    ("xvco.xbias.notatail", "replica_amplifier"), ("xvco.xbias.npass0", "finger_gates"),
    ("xvco.xbias.npark_tail", "power_down"), ("xbias.nb_load", "bias_core"), ("xvco.xbias.rf_iref", "rf_iref"),
    ("rband2", "logic_drivers")])
def test_group_table_places_each_device(path, line):
    assert set(nb.group_spectra({path: np.ones(3)})) == {line}


def test_ring_devices_leave_the_bias_lines():
    lines = nb.group_spectra({"xvco.xstage4.ntail": np.ones(3), "xvco.ncap1p": np.ones(3), "xvco.xbias.ntail": np.ones(3)})
    assert list(lines) == ["tail_diode"]


def test_lines_add_their_devices():
    lines = nb.group_spectra({"xvco.xbias.nrtail": np.full(3, 2.0), "xvco.xbias.nrpair": np.full(3, 3.0),
                              "xvco.xbias.rf_a": np.full(3, 1.0), "xvco.xbias.rf_b": np.full(3, 4.0)})
    assert np.allclose(lines["replica"], 5.0)
    assert np.allclose(lines["rf_a"], 1.0) and np.allclose(lines["rf_b"], 4.0)


def test_an_unassigned_device_fails():
    with pytest.raises(nb.SimulationFailed, match="xvco.xbias.nsettle"):
        nb.group_spectra({"xvco.xbias.nrtail": np.ones(3), "xvco.xbias.nsettle": np.ones(3)})


def test_a_device_in_two_lines_fails():
    table = nb.NOISE_GROUPS + (("extra", r"xvco\.xbias\.nr\w+"),)
    with pytest.raises(nb.SimulationFailed, match="more than one"):
        nb.group_spectra({"xvco.xbias.nrtail": np.ones(3)}, table)


def damaged(folder, tmp_path, change):
    lines = (folder / "noise_rc.txt").read_text().splitlines()
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def scaled_column(lines, name, factor):
    column = lines[0].split().index(name)
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = f"{float(row[column]) * factor:.10e}"
    return [lines[0]] + ["  ".join(row) for row in rows]


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-20] + [lines[-20][:30]],
    lambda lines: lines[:10] + [lines[10].replace("e+02", "e+0x", 1)] + lines[11:],
    lambda lines: lines[:10] + [lines[10].rsplit(None, 1)[0] + "  nan"] + lines[11:],
    lambda lines: [lines[0].replace("onoise_spectrum", "onoise_total")] + lines[1:],
    lambda lines: lines[:3],
    lambda lines: scaled_column(lines, "onoise_r.xvco.xbias.rf_one", 1.1),
    lambda lines: scaled_column(lines, "onoise_r.xbias.rb_thermal", 0.5),
], ids=["truncated row", "not a number", "nan", "no total", "too short", "devices miss the total", "parts miss a device"])
def test_a_garbled_spectrum_fails(ngspice_outputs, tmp_path, change):
    with pytest.raises(nb.SimulationFailed):
        nb.read_contributions(damaged(ngspice_outputs, tmp_path, change))


def test_a_missing_spectrum_fails(tmp_path):
    with pytest.raises(nb.SimulationFailed):
        nb.read_contributions(tmp_path / "bias_noise.txt")


def test_a_spectrum_short_of_the_grid_fails():
    frequencies = np.logspace(3, 8, 51)
    with pytest.raises(ValueError):
        nb.frequency_noise_phase(frequencies, filtered_white(frequencies), np.geomspace(1e3, 1e9, 100))


def test_output_edge_jitter_counts_its_share_of_the_band():
    # white edge jitter sampled at 4.8 GHz spreads over 0 to 2.4 GHz; 10 kHz to 150 MHz holds (150 MHz - 10 kHz) / 2.4 GHz
    frequencies = np.geomspace(1e3, 1e9, 1201)
    psd = np.full_like(frequencies, nb.sampled_phase_noise(1e-12, nb.F_OUT))
    expected = 1e-12 * math.sqrt((nb.BAND_HIGH - nb.BAND_LOW) / (nb.F_OUT / 2))
    assert nb.rms_jitter(frequencies, psd, nb.F_OUT) == pytest.approx(expected, rel=1e-6, abs=0)


def test_ring_structure_from_the_cells():
    ring = nb.Ring(nb.ROOT / "cells" / "vco_cell.sp")
    assert ring.stages == 6 and ring.outputs == ["vco_p", "vco_n"]
    assert {"xvco.tail", "xvco.pbias"} <= set(ring.bias_nets.values())
    assert not set(ring.bias_nets.values()) & set(ring.nodes)
    assert "xvco.p1" in ring.nodes and len(ring.nodes) == 2 * ring.stages


def test_ring_variant_cuts_only_the_cells(tmp_path):
    ring = nb.Ring(nb.ROOT / "cells" / "vco_cell.sp")
    text = ring.variant(tmp_path / "vco.sp", {port: f"cell_{net}" for port, net in ring.bias_local.items()}).read_text()
    cells = [line.split() for line in text.splitlines() if line.split()[-1:] == [nb.RING_CELL]]
    assert len(cells) == ring.stages
    assert all(f"cell_{net}" in words and net not in words for words in cells for net in ring.bias_local.values())
    bias = next(line.split() for line in text.splitlines() if line.split()[-1:] == [nb.RING_BIAS])
    assert set(ring.bias_local.values()) <= set(bias)


def test_lines_follow_the_table_order():
    devices = {"xvco.xbias.rf_b": np.ones(3), "xvco.xbias.ntail": np.ones(3), "xbias.rb": np.ones(3),
               "xvco.xbias.rf_a": np.ones(3)}
    assert list(nb.group_spectra(devices)) == ["bias_core", "tail_diode", "rf_a", "rf_b"]


# pump code on the calibrated loop

TRIMS = [26, 29, 31, 33, 35, 37, 39, 41]
COUNT = 18.75e6


def auto_codes(trims=TRIMS):
    return {(n, band): min(63, (n // 2 * trim * 16 + 64) >> 7) for n in range(8, 17, 2)
            for band, trim in enumerate(trims)}


def band_points(counts_apart):
    """Frequencies at -0.1, 0 and +0.1 V whose taps lie counts_apart counts apart about 4.8 GHz."""
    half = counts_apart / 2 * COUNT
    return [-0.1, 0.0, 0.1], [4.8e9 - half + 1e6, 4.8e9, 4.8e9 + half + 1e6]


def test_calibrated_code_at_band_5_is_the_calibrations():
    # 26 counts against the band's 29.75 raise trim 37 to round(37 x 29.75 / 26) = 42
    volts, hertz = band_points(26)
    code, auto, difference, clamped = nb.calibrated_code(auto_codes(), 5, volts, hertz)
    assert (code, auto, difference, clamped) == (42, 37, 26, False)
    assert (code, clamped) == nb.calibration.calibrated_icp(8, 37, 16, 5, 26)


def test_calibrated_code_at_the_target_count_is_the_auto_code():
    # 30 counts, the whole count nearest the band's 29.75
    volts, hertz = band_points(30)
    assert nb.calibrated_code(auto_codes(), 5, volts, hertz)[:3] == (37, 37, 30)


def test_calibrated_code_follows_n_and_the_tap_order():
    volts, hertz = band_points(26)
    assert nb.calibrated_code(auto_codes(), 5, volts, hertz, n=8)[0] == 21
    # taps read the wrong way round give a negative difference, which clamps
    assert nb.calibrated_code(auto_codes(), 5, volts[::-1], hertz)[1:] == (37, -26, True)


@pytest.mark.parametrize("damage", ["no tap", "nan", "lengths", "no code", "not the auto code"])
def test_calibrated_code_fails_on_garbled_input(damage):
    volts, hertz = band_points(26)
    codes = auto_codes()
    if damage == "no tap":
        volts = [-0.2, 0.0, 0.1]
    elif damage == "nan":
        hertz[2] = float("nan")
    elif damage == "lengths":
        hertz = hertz[:2]
    elif damage == "no code":
        del codes[(16, 5)]
    else:
        codes[(12, 2)] += 1
    with pytest.raises((ValueError, nb.SimulationFailed)):
        nb.calibrated_code(codes, 5, volts, hertz)


# supply noise

def first_order(frequencies, fc=9e6):
    return fc / (1j * np.asarray(frequencies, dtype=float))


def flat_supply_jitter(pushing, fc=9e6, noise=1e-3, band=150e6, low=nb.BAND_LOW, high=nb.BAND_HIGH, carrier=nb.F_OUT):
    """Closed form: K^2 noise^2 / band / f^2 through f^2 / (f^2 + fc^2), integrated from low to high."""
    variance = pushing ** 2 * noise ** 2 / band * (math.atan(high / fc) - math.atan(low / fc)) / fc
    return math.sqrt(variance) / (2 * math.pi * carrier)


GRID = np.geomspace(1e3, 1e9, 1201)


def test_flat_pushing_through_a_first_order_loop_gives_the_closed_form():
    found = nb.supply_jitter(GRID, first_order, 1.5e9, 1.5e9, 50e3)
    assert found == pytest.approx(flat_supply_jitter(1.5e9), rel=1e-3, abs=0)
    # about 1.66 ps at 1.5 MHz/mV, 9 MHz and 4.8 GHz
    assert found * 1e12 == pytest.approx(1.66, abs=0.01)
    # twice the pushing gives twice the jitter, and the sign does not matter
    assert nb.supply_jitter(GRID, first_order, -3e9, -3e9, 50e3) == pytest.approx(2 * found, rel=1e-3, abs=0)


def test_the_filters_corner_picks_the_static_or_the_fast_pushing():
    # a corner far below the band leaves the fast figure, one far above it the static
    fast = nb.supply_jitter(GRID, first_order, -1.2e9, 1.0e9, 1.0)
    static = nb.supply_jitter(GRID, first_order, -1.2e9, 1.0e9, 1e12)
    assert fast == pytest.approx(flat_supply_jitter(1.2e9), rel=1e-3, abs=0)
    assert static == pytest.approx(flat_supply_jitter(1.0e9), rel=1e-3, abs=0)


@pytest.mark.parametrize("fast, static, corner", [(float("nan"), 1e9, 50e3), (1e9, 1e9, 0.0), (1e9, float("inf"), 50e3)])
def test_supply_jitter_fails_on_garbled_input(fast, static, corner):
    with pytest.raises(ValueError):
        nb.supply_jitter(GRID, first_order, fast, static, corner)


def test_filter_time_constant_is_the_cells():
    text = (nb.ROOT / "cells" / "vco_bias.sp").read_text()
    assert "Rf_iref iref irefl {640k*res_factor}" in text and "Cf_iref irefl vdd {5p*cap_factor}" in text
    assert "Rf_nbias nbias_raw nbias {320k*res_factor}" in text and "Cf_nbias nbias vss {10p*cap_factor}" in text
    assert nb.FILTER_TAU == pytest.approx(3.2e-6)


def test_supply_deck_steps_vdd_and_the_set_band_bits(monkeypatch, tmp_path):
    called = {}
    monkeypatch.setattr(nb.pll, "bias_preset", lambda corner, **options: called.update(options) or "* preset")
    corner = type("Corner", (), {"vdd": 0.7, "header": tmp_path / "h.sp", "netlist": tmp_path / "n.sp"})()
    timing = {"before": (1.2e-9, 2.7e-9), "at": 2.7e-9, "after": (3.7e-9, 5.2e-9)}
    text = nb.supply_deck(corner, "supply_nominal", 5, 0.02, 0.7, 0.707, timing, 4e-12)
    supply = "PWL(0 0.700000 2.7000e-09 0.700000 2.7500e-09 0.707000)"
    assert f"Vdd vdd 0 {supply}" in text and f"Vband0 band0_drive 0 {supply}" in text and f"Vband2 band2_drive 0 {supply}" in text
    assert "Vband1 band1_drive 0 0\n" in text and "Vfst fst 0 0.360000" in text
    assert called == {"band": 5, "vdiff": 0.02, "vdd": 0.7}


# frequency sensitivity decks

def test_ring_variant_without_the_bias_keeps_the_rewired_cells(tmp_path):
    ring = nb.Ring(nb.ROOT / "cells" / "vco_cell.sp")
    text = ring.variant(tmp_path / "vco.sp", {port: f"cell_{net}" for port, net in ring.bias_local.items()}, bias=False).read_text()
    lines = [line.split() for line in text.splitlines()]
    assert not any(words[-1:] == [nb.RING_BIAS] for words in lines)
    assert sum(words[-1:] == [nb.RING_CELL] for words in lines) == ring.stages
    assert any(words[-1:] == [nb.RING_BIAS] for words in
               (line.split() for line in ring.variant(tmp_path / "full.sp", {}).read_text().splitlines()))


def sensitivity_text(tmp_path, bias):
    corner = SimpleNamespace(vdd=0.7, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    return nb.sensitivity_deck(corner, "step_tail_p", 4, -0.04, PERIOD, [".ic v(vdd)=0.700000"], vco=tmp_path / "vco.sp",
                               sources=["Vcell_tail xvco.cell_tail 0 dc 0.365"], bias=bias)


def test_a_bias_step_deck_leaves_out_the_bias_and_keeps_the_ring_and_its_loads(tmp_path):
    names = [line.split()[0] for line in sensitivity_text(tmp_path, False).splitlines() if line.strip()]
    assert not {"xbias", "Rcp_load", "Cw_iref_cp", "Cw_iref_vco"} & set(names)
    assert {"xvco", "xc2c_div", "xc2c_out", "xdiv2", "Vcell_tail", "Cw_vco_p"} <= set(names)
    full = [line.split()[0] for line in sensitivity_text(tmp_path, True).splitlines() if line.strip()]
    assert {"xbias", "Rcp_load", "Cw_iref_cp", "Cw_iref_vco"} <= set(full)


def test_a_sensitivity_run_holds_its_settling_and_measured_cycles(tmp_path):
    tran = next(line.split() for line in sensitivity_text(tmp_path, True).splitlines() if line.startswith(".tran"))
    assert float(tran[1]) == pytest.approx(PERIOD / nb.SENSITIVITY_POINTS, rel=1e-3)
    assert float(tran[2]) == pytest.approx((nb.SENSITIVITY_SETTLE_CYCLES + nb.SENSITIVITY_CYCLES) * PERIOD, rel=1e-3)
    assert nb.SENSITIVITY_SETTLE_CYCLES == 5 and nb.SENSITIVITY_CYCLES == 12


def test_each_bias_point_gets_its_own_lone_device_deck(tmp_path):
    netlist = nb.ROOT / "cells" / "vco_cell.sp"
    ring = nb.Ring(netlist)
    corner = SimpleNamespace(vdd=0.7, header=tmp_path / "header.spice", netlist=netlist)
    points = [defaultdict(lambda: 0.3) for _ in range(3)]
    jobs, runs = nb.lone_device_decks(corner, ring, points)
    devices = nb.cell_devices(netlist)[0]
    assert [name for name, _, _ in jobs] == ["lone0", "lone1", "lone2"]
    assert len(runs) == 3 * len(devices)
    for index, (name, deck, outputs) in enumerate(jobs):
        tags = [tag for _, point, tag in runs if point == index]
        assert outputs == [f"lone_{tag}.txt" for tag in tags]
        assert deck.count("\nnoise ") == len(devices) and all(tag.endswith(f"_{index}") for tag in tags)
        assert sum(line.startswith("N") for line in deck.splitlines()) == len(devices)
