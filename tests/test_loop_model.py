import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import linear  # noqa: E402
import loop_model  # noqa: E402


# type II case worked by hand: R 24 kOhm, C1 4.32 pF, C2 = C1/19, 1.25 uA per N, 3 GHz/V, N = 16
def known_loop(**changes):
    values = dict(icp=1.25e-6 * 16, kvco=3e9, n=16, r=24e3, c1=4.32e-12, c2=4.32e-12 / 19, v2i_pole=None, delay=0.0)
    values.update(changes)
    return linear.LoopGain(**values)


def test_known_type_two_loop():
    loop = known_loop()
    assert loop.unity_gain() == pytest.approx(12.7e6, abs=0.05e6)
    assert loop.phase_margin() == pytest.approx(60.7, abs=0.1)

    sampled = known_loop(delay=None)
    assert sampled.unity_gain() == pytest.approx(12.7e6, abs=0.05e6)
    assert sampled.phase_margin() == pytest.approx(53.1, abs=0.1)


def test_pole_of_the_v2i_costs_phase():
    assert known_loop(v2i_pole=1.5e9).phase_margin() == pytest.approx(60.7 - np.degrees(np.arctan(12.67 / 1500)), abs=0.05)


@pytest.mark.parametrize("name", ["icp", "kvco"])
def test_a_factor_of_two_in_loop_gain_is_seen(name):
    doubled = known_loop(**{name: getattr(known_loop(), name) * 2})
    halved = known_loop(**{name: getattr(known_loop(), name) / 2})
    assert doubled.unity_gain() > 1.5 * 12.7e6
    assert halved.unity_gain() < 12.7e6 / 1.5


def test_impedance_at_its_limits():
    loop = known_loop()
    assert abs(loop.impedance(2j * np.pi * 1e3)) == pytest.approx(1 / (2 * np.pi * 1e3 * (4.32e-12 * 20 / 19)), rel=1e-3)
    assert abs(loop.impedance(2j * np.pi * 1e11)) < 24e3 / 100


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_in_both_orders(order):
    cases = [{"name": "a", "pm": 61.0, "fc": 7e6}, {"name": "b", "pm": 54.0, "fc": 9e6}][::order]
    assert linear.worst(cases, "pm", min)["name"] == "b"
    assert linear.worst(cases, "fc", max)["name"] == "b"
    assert linear.worst(cases, "fc", min)["name"] == "a"


@pytest.mark.parametrize("bad", [{"icp": None}, {"kvco": "3e9"}, {"n": 0}, {"r": float("nan")}, {"c2": -1e-12},
                                 {"delay": -1e-9}])
def test_missing_or_garbled_loop_gain_fails(bad):
    with pytest.raises(ValueError):
        known_loop(**bad)


def test_worst_of_a_case_without_its_figure_fails():
    with pytest.raises(ValueError):
        linear.worst([{"name": "a", "pm": 60.0}, {"name": "b"}], "pm", min)
    with pytest.raises(ValueError):
        linear.worst([], "pm", min)


# loop model, on a fixed typed-in set so that the known answers do not move with each model bench run
def reference(corner):
    """The first loop's figures: each band a straight line of Kvco through its Vdiff-0 frequency."""
    table = {
        "tt": (1.0, 1.0, 1.00, 5, 4.822, 0.50, 2.76, 37e-12, 62.5e-12),
        "ss": (1.2, 1.2, 1.27, 6, 4.800 + 1.08 * 0.0693, 0.31, 1.08, 50e-12, 86e-12),
        "ff": (0.8, 0.8, 0.83, 5, 4.800 - 4.07 * 0.0136, 0.50, 4.07, 28e-12, 47e-12),
    }
    res_factor, cap_factor, icp_r, preset_band, centre, step, kvco, reset, delay = table[corner]
    volts = [-0.2, -0.1, 0.0, 0.1, 0.2]
    frequencies = [[(centre + step * (band - preset_band) + kvco * v) * 1e9 for v in volts] for band in range(8)]
    return loop_model.LoopParameters(
        f_ref=300e6, icp_unit=0.5e-6 * icp_r / res_factor, r=17.5e3 * res_factor, c1=5.7e-12 * cap_factor,
        c2=5.7e-12 * cap_factor / 21, band_vdiff=volts, band_freq=frequencies, div_delay=delay, pfd_reset=reset,
        corner=corner)


def tt_start(params=None):
    params = params or reference("tt")
    band = min(range(8), key=lambda b: abs(params.frequency(b, 0.0) - 4.8e9))
    vdiff = (4.8e9 - params.frequency(band, 0.0)) / params.kvco(band, 0.0)
    return params, band, vdiff


def test_reference_figures():
    tt = reference("tt")
    assert tt.frequency(5, 0.0) == pytest.approx(4.822e9)
    assert tt.kvco(5, 0.0) == pytest.approx(2.76e9)
    ss = reference("ss")
    assert ss.icp_unit * ss.r == pytest.approx(1.27 * 0.5e-6 * 17.5e3)
    assert ss.frequency(6, -0.0693) == pytest.approx(4.8e9, rel=1e-6)


# nominal(): these read the committed parameter files of model/parameters
@pytest.mark.parametrize("corner", ["tt_0p70v_25c", "ss", "ff"])
def test_nominal_loads_the_measured_set(corner):
    key = corner.split("_")[0]
    params = loop_model.nominal(corner)
    data = json.loads((loop_model.PARAMETER_FOLDER / f"{key}.json").read_text())
    assert params.corner == key
    assert params == loop_model.LoopParameters.from_json(json.dumps(data["parameters"]))
    assert "save_parameters.py" in data["generated"] and data["run"] and key in data["command"]
    assert params.c2 == pytest.approx(params.c1 / 21)
    # every corner reaches 2.4 and 4.8 GHz within the control range
    assert params.frequency(0, -0.2) < 2.4e9 and params.frequency(7, 0.2) > 4.8e9


def test_nominal_of_an_unknown_corner_fails():
    with pytest.raises(ValueError):
        loop_model.nominal("nokit")


@pytest.mark.parametrize("text", [None, "{not json", json.dumps({"run": "x"}),
                                  json.dumps({"run": "x", "parameters": json.loads(reference("ss").to_json())})])
def test_nominal_from_a_missing_or_wrong_file_fails(tmp_path, monkeypatch, text):
    if text is not None:
        (tmp_path / "tt.json").write_text(text)
    monkeypatch.setattr(loop_model, "PARAMETER_FOLDER", tmp_path)
    with pytest.raises(ValueError):
        loop_model.nominal("tt")


def test_band_curve_extends_straight():
    params = reference("tt")
    slope = params.kvco(3, 0.19)
    assert params.frequency(3, 0.3) == pytest.approx(params.frequency(3, 0.2) + slope * 0.1)


def test_phase_step_settles_to_lock():
    params, band, vdiff = tt_start()
    errors = loop_model.trajectory(params, 16, band, vdiff, -1e-9, 300)
    assert errors[0] == pytest.approx(-1e-9)
    assert np.all(np.abs(errors[-90:]) < 10e-12)
    assert abs(errors[-1]) < 1e-12


@pytest.mark.parametrize("start", [300e-12, -300e-12])
def test_correction_has_the_right_sign(start):
    params, band, vdiff = tt_start()
    loop = loop_model.Loop(params, 16, band, vdiff=vdiff, phase_error=start)
    first = loop.cycle(n=16, band=band, icp=32, preset=False, hold=False)
    second = loop.cycle(n=16, band=band, icp=32, preset=False, hold=False)
    assert first.phase_error == pytest.approx(start, abs=2e-12)
    # a late divided edge pumps UP for the error plus the reset overlap, and Vdiff rises
    if start > 0:
        assert first.up == pytest.approx(start + params.pfd_reset, abs=2e-12)
        assert first.dn == pytest.approx(params.pfd_reset, abs=1e-15)
        assert first.vdiff > vdiff
    else:
        assert first.vdiff < vdiff
    assert abs(second.phase_error) < abs(start) - 20e-12


@pytest.mark.parametrize("start, early, late", [(-300e-12, True, False), (300e-12, False, True), (50e-12, False, False),
                                                (-50e-12, False, False)])
def test_lock_detector_flags(start, early, late):
    params, band, vdiff = tt_start()
    loop = loop_model.Loop(params, 16, band, vdiff=vdiff, phase_error=start)
    flags = loop.cycle(n=16, band=band, icp=0, preset=False, hold=False)
    # the early sample follows the divided edge of the next reference edge, so take it from the second cycle
    flags_next = loop.cycle(n=16, band=band, icp=0, preset=False, hold=False)
    assert (flags.late, flags_next.early) == (late, early)


def test_preset_pulls_vdiff_to_zero():
    params = reference("ss")
    loop = loop_model.Loop(params, 16, 6, vdiff=0.15)
    for _ in range(300):
        result = loop.cycle(n=16, band=6, icp=32, preset=True, hold=True)
    assert abs(result.vdiff) < 1e-3
    assert result.up == 0 and result.dn == 0


@pytest.mark.parametrize("tap, volts", [(1, 0.1), (-1, -0.1)])
def test_preset_taps_pull_vdiff(tap, volts):
    params = reference("tt")
    loop = loop_model.Loop(params, 8, 4, vdiff=0.0)
    for _ in range(600):
        result = loop.cycle(n=8, band=4, icp=32, preset=True, hold=True, tap=tap)
    assert result.vdiff == pytest.approx(volts, abs=1e-4)
    assert result.frequency == pytest.approx(params.frequency(4, volts), rel=1e-4)


@pytest.mark.parametrize("tap, volts", [(1, 0.092), (-1, -0.092)])
def test_preset_taps_hold_the_measured_step(tap, volts):
    params = replace(reference("tt"), tap_volts=0.092)
    loop = loop_model.Loop(params, 8, 4, vdiff=0.0)
    for _ in range(600):
        result = loop.cycle(n=8, band=4, icp=32, preset=True, hold=True, tap=tap)
    assert result.vdiff == pytest.approx(volts, abs=1e-4)


@pytest.mark.parametrize("value", [0.0, -0.1, float("nan"), "0.1"])
def test_tap_volts_must_be_a_positive_number(value):
    with pytest.raises(ValueError):
        replace(reference("tt"), tap_volts=value)


def test_taps_do_nothing_without_preset():
    params, band, _ = tt_start()
    loop = loop_model.Loop(params, 16, band, vdiff=0.05)
    for _ in range(50):
        result = loop.cycle(n=16, band=band, icp=32, preset=False, hold=True, tap=1)
    assert result.vdiff == pytest.approx(0.05, abs=1e-12)


def test_tap_count_follows_the_band_curve():
    params = reference("tt")
    loop = loop_model.Loop(params, 8, 4, vdiff=0.0)
    counts = {}
    for tap in (1, -1):
        for _ in range(600):
            loop.cycle(n=8, band=4, icp=0, preset=True, hold=True, tap=tap)
        counts[tap] = sum(len(loop.cycle(n=8, band=4, icp=0, preset=True, hold=True, tap=tap).div_edges)
                          for _ in range(128))
    expected = (params.frequency(4, 0.1) - params.frequency(4, -0.1)) * 128 / params.f_ref / 8
    assert counts[1] - counts[-1] == pytest.approx(expected, abs=1.5)


def test_hold_keeps_vdiff():
    params, band, _ = tt_start()
    loop = loop_model.Loop(params, 16, band, vdiff=0.1, phase_error=500e-12)
    for _ in range(100):
        result = loop.cycle(n=16, band=band, icp=32, preset=False, hold=True)
        assert not result.early and not result.late
    assert result.vdiff == pytest.approx(0.1, abs=1e-12)


@pytest.mark.parametrize("n", [8, 12, 16])
def test_divider_counts_n_vco_cycles(n):
    params, band, vdiff = tt_start()
    loop = loop_model.Loop(params, n, band, vdiff=vdiff)
    edges = []
    loop.cycle(n=n, band=band, icp=0, preset=False, hold=True, div_reset=True)
    for k in range(12):
        result = loop.cycle(n=n, band=band, icp=0, preset=False, hold=True)
        edges += [k * loop.period + edge for edge in result.div_edges]
    period = n / params.frequency(band, vdiff)
    # released on the reference edge: first edge N VCO cycles and the divider delay later
    assert edges[0] == pytest.approx(period + params.div_delay, abs=1e-15)
    assert np.diff(edges) == pytest.approx(period, abs=1e-15)


def test_a_new_ratio_ends_the_count_in_progress_at_the_new_n():
    params, band, vdiff = tt_start()
    loop = loop_model.Loop(params, 10, band, vdiff=vdiff)
    loop.cycle(n=10, band=band, icp=0, preset=False, hold=True, div_reset=True)
    edges = []
    # 16 oscillator cycles a reference period, so the switch comes 8 cycles into a count of 10
    for k in range(6):
        n = 10 if k < 3 else 16
        result = loop.cycle(n=n, band=band, icp=0, preset=False, hold=True)
        edges += [(k * loop.period + edge, n) for edge in result.div_edges]
    period = 1 / params.frequency(band, vdiff)
    gaps = np.diff([edge for edge, _ in edges])
    switch = next(index for index, (_, n) in enumerate(edges) if n == 16)
    # the count running at the switch ends after 16 oscillator cycles from its start, not 10
    assert gaps[switch - 1] == pytest.approx(16 * period, abs=1e-15)
    assert gaps[switch - 2] == pytest.approx(10 * period, abs=1e-15)


def test_divider_starts_on_the_oscillator_edge_after_release():
    params, band, vdiff = tt_start()
    loop = loop_model.Loop(params, 16, band, vdiff=vdiff)
    loop.cycle(n=16, band=band, icp=0, preset=False, hold=True, div_reset=True, osc_off=True)
    first = loop.cycle(n=16, band=band, icp=0, preset=False, hold=True, osc_off=False)
    period = 1 / params.frequency(band, vdiff)
    # the oscillator starts at phase 0 with that edge, so its 16th rising edge is at 15.5 cycles
    assert first.div_edges[0] == pytest.approx(15.5 * period + params.div_delay, abs=1e-15)
    # a later reset: the count starts at the next rising edge, a whole number of cycles and a half from the start
    for _ in range(3):
        loop.cycle(n=16, band=band, icp=0, preset=False, hold=True, osc_off=False)
    loop.cycle(n=16, band=band, icp=0, preset=False, hold=True, div_reset=True, osc_off=False)
    start = 5 * loop.period
    released = loop.cycle(n=16, band=band, icp=0, preset=False, hold=True, osc_off=False)
    cycles = (start + released.div_edges[0] - params.div_delay) / period
    assert cycles - math.floor(cycles) == pytest.approx(0.5, abs=1e-6)
    assert released.div_edges[0] - params.div_delay <= 16 * period + 1e-15


def test_divider_held_in_reset_gives_no_edges():
    params, band, vdiff = tt_start()
    loop = loop_model.Loop(params, 16, band, vdiff=vdiff)
    for _ in range(5):
        result = loop.cycle(n=16, band=band, icp=32, preset=False, hold=True, div_reset=True)
        assert result.div_edges == [] and result.phase_error is None


def test_step_error_of_a_shifted_band_curve():
    # finding R6: a 0.5 % error in the band curve must leave the step response within 10 %
    params, band, vdiff = tt_start()
    shifted = replace(params, band_freq=(np.array(params.band_freq) * 1.005).tolist())
    truth = loop_model.trajectory(params, 16, band, vdiff, -1e-9, 300)
    model = loop_model.trajectory(shifted, 16, band, vdiff, -1e-9, 300)
    assert np.max(np.abs(model - truth)) / 1e-9 < 0.10
    assert np.max(np.abs(model - truth)) > 0


def test_parameters_survive_json():
    params = reference("ff")
    again = loop_model.LoopParameters.from_json(params.to_json())
    assert again == params
    assert again.frequency(2, 0.05) == params.frequency(2, 0.05)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("icp_unit"),
    lambda data: data.update(r="17.5k"),
    lambda data: data.update(band_freq=data["band_freq"][:7]),
    lambda data: data.update(band_vdiff=[0.2, 0.1, 0.0, -0.1, -0.2]),
    lambda data: data.update(c2=0),
    lambda data: data.update(kvco=3e9),
])
def test_missing_or_garbled_parameters_fail(change):
    data = json.loads(reference("tt").to_json())
    change(data)
    with pytest.raises(ValueError):
        loop_model.LoopParameters.from_json(json.dumps(data))
    with pytest.raises(ValueError):
        loop_model.LoopParameters.from_json("{not json")


def test_bad_cycle_inputs_fail():
    params, band, vdiff = tt_start()
    loop = loop_model.Loop(params, 16, band, vdiff=vdiff)
    with pytest.raises(ValueError):
        loop.cycle(n=16, band=8, icp=32, preset=False, hold=False)
    with pytest.raises(ValueError):
        loop.cycle(n=16, band=band, icp=64, preset=False, hold=False)
    with pytest.raises(ValueError):
        loop.cycle(n=16, band=band, icp=32, preset=True, hold=True, tap=2)


@pytest.mark.parametrize("start, early, late", [(100e-12, False, True), (-100e-12, False, False),
                                                (-130e-12, True, False), (80e-12, False, False)])
def test_flags_with_a_window_for_each_side(start, early, late):
    params, band, vdiff = tt_start(replace(reference("tt"), lockdet_late=90e-12, lockdet_early=120e-12))
    loop = loop_model.Loop(params, 16, band, vdiff=vdiff, phase_error=start)
    first = loop.cycle(n=16, band=band, icp=0, preset=False, hold=False)
    second = loop.cycle(n=16, band=band, icp=0, preset=False, hold=False)
    assert (first.late, second.early) == (late, early)
    assert loop_model.LoopParameters.from_json(params.to_json()) == params


# small-signal step

def first_order_loop(fc):
    """C1 so large and C2 so small that Z is R alone: L = Icp Kvco R / (N s), fc exactly, no delay or pole."""
    r, kvco, n = 10e3, 3e9, 16
    return linear.LoopGain(icp=2 * math.pi * fc * n / (kvco * r), kvco=kvco, n=n, r=r, c1=1e-6,
                           c2=1e-18, v2i_pole=None, delay=0.0)


def test_step_of_a_first_order_loop_decays_at_fc():
    fc = 5e6
    loop = first_order_loop(fc)
    assert loop.unity_gain() == pytest.approx(fc, rel=1e-3)
    response = linear.step_response(loop, 20)
    expected = np.exp(-2 * math.pi * fc * np.arange(20) / 300e6)
    assert response[:, 0] == pytest.approx(expected, abs=5e-3)
    # half fc would decay to 0.59 at edge 10, and twice fc to 0.12
    assert response[10, 0] == pytest.approx(0.351, abs=0.01)


def test_step_of_a_type_two_loop_undershoots_and_returns():
    response = linear.step_response(known_loop(delay=None), 400)[:, 0]
    assert response[0] == 1.0
    assert response.min() < -0.05
    assert abs(response[-1]) < 1e-3


def test_vdiff_offset_moves_the_divided_edge_early():
    # a positive Vdiff speeds the ring, so the divided edge comes early at first
    response = linear.step_response(known_loop(delay=None), 10)[:, 1]
    assert response[0] == 0.0 and response[3] < 0


@pytest.mark.parametrize("scale", [0.6, 1.7])
def test_step_fit_finds_the_loop_gain(scale):
    loop = known_loop(delay=None)
    scaled = known_loop(delay=None, icp=loop.icp * scale)
    basis = linear.step_response(scaled, 120)
    errors = -30e-12 * basis[:, 0] + 1e-3 * basis[:, 1] + 3e-12
    found, fc, rms = linear.fit_step(errors, loop)
    assert found == pytest.approx(scale, rel=1e-3)
    assert fc == pytest.approx(scaled.unity_gain(), rel=1e-3)
    assert rms < 1e-15


@pytest.mark.parametrize("errors", [np.full(120, 5e-12), np.append(np.linspace(-30e-12, 0, 119), np.nan),
                                    np.linspace(-30e-12, 0, 20)])
def test_step_fit_of_a_flat_broken_or_short_trajectory_fails(errors):
    with pytest.raises(ValueError):
        linear.fit_step(errors, known_loop(delay=None))


def test_step_fit_outside_its_scales_fails():
    loop = known_loop(delay=None)
    errors = -30e-12 * linear.step_response(known_loop(delay=None, icp=loop.icp * 8), 120)[:, 0]
    with pytest.raises(ValueError):
        linear.fit_step(errors, loop)
