import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import vco_bench  # noqa: E402
from vco_bench import BANDS, CM_OFFSETS, VDIFFS  # noqa: E402


def sine(hertz, stop=4e-9, step=2e-12, amplitude=0.1, phase=0.3):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * hertz * time + phase)


def curves(low=1.5e9, high=6.0e9):
    """Straight tuning lines, 0.5 GHz apart and 1.2 GHz wide, from low to high."""
    made = {}
    for cm in CM_OFFSETS:
        made[cm] = {band: [2.0e9 + 0.5e9 * band + 3e9 * vdiff for vdiff in VDIFFS] for band in BANDS}
        made[cm][min(BANDS)][0] = low
        made[cm][max(BANDS)][-1] = high
    return made


# frequency

def test_frequency_known_answer():
    time, value = sine(3.1e9)
    assert vco_bench.frequency(time, value, 0.5e-9, 3.9e-9) == pytest.approx(3.1e9, rel=1e-3)


def test_frequency_of_a_slow_and_a_fast_ring_differ_by_their_ratio():
    slow = vco_bench.frequency(*sine(1.6e9), 0.2e-9, 3.9e-9)
    fast = vco_bench.frequency(*sine(3.2e9), 0.2e-9, 3.9e-9)
    assert fast / slow == pytest.approx(2.0, rel=2e-3)


def test_frequency_counts_rising_crossings_only():
    # a square wave with a short high part still has one rise a period
    time = np.arange(0, 5e-9, 1e-12)
    value = np.where((time * 2e9) % 1 < 0.2, 0.1, -0.1)
    assert vco_bench.frequency(time, value, 0.3e-9, 4.9e-9) == pytest.approx(2e9, rel=1e-3)


def test_frequency_fails_on_a_stopped_ring():
    time = np.arange(0, 4e-9, 2e-12)
    with pytest.raises(ValueError, match="not oscillating"):
        vco_bench.frequency(time, 0.003 * np.sin(2 * np.pi * 3e9 * time), 0.5e-9, 3.9e-9)


def test_frequency_fails_with_too_few_periods():
    time, value = sine(0.4e9, stop=4e-9)
    with pytest.raises(ValueError, match="rising crossings"):
        vco_bench.frequency(time, value, 0.5e-9, 3.9e-9)


def test_frequency_fails_on_an_empty_window():
    time, value = sine(3e9)
    with pytest.raises(ValueError, match="no samples"):
        vco_bench.frequency(time, value, 5e-9, 6e-9)


def test_frequency_fails_on_unequal_arrays():
    time, value = sine(3e9)
    with pytest.raises(ValueError):
        vco_bench.frequency(time, value[:-10], 0.5e-9, 3e-9)


# band figures

def test_overlap_known_answer_and_either_order_of_widths():
    assert vco_bench.band_overlap_pct([1.0, 2.0, 3.0], [2.5, 3.5, 4.5]) == pytest.approx(25.0)
    # the narrower band sets the share, whichever of the two it is
    assert vco_bench.band_overlap_pct([1.0, 3.0], [2.5, 3.5]) == pytest.approx(50.0)
    assert vco_bench.band_overlap_pct([2.0, 3.0], [2.5, 4.5]) == pytest.approx(50.0)


def test_overlap_of_a_gap_is_negative():
    assert vco_bench.band_overlap_pct([1.0, 2.0], [2.5, 3.5]) == pytest.approx(-50.0)


def test_overlap_fails_on_a_band_without_range():
    with pytest.raises(ValueError):
        vco_bench.band_overlap_pct([2.0, 2.0], [2.5, 3.5])


def test_slope_known_answer_and_sign():
    volts = list(VDIFFS)
    assert vco_bench.slope_at(volts, [4.8e9 + 3e9 * v for v in volts], 0.0) == pytest.approx(3e9)
    assert vco_bench.slope_at(volts, [4.8e9 - 3e9 * v for v in volts], 0.0) == pytest.approx(-3e9)


def test_target_point_inside_and_outside_the_range():
    volts = list(VDIFFS)
    line = [4.5e9 + 3e9 * v for v in volts]
    assert vco_bench.target_point(volts, line, 4.8e9) == pytest.approx(0.1)
    assert vco_bench.target_point(volts, line, 6.0e9) is None


def test_summary_known_answer():
    figures = vco_bench.summary(curves())
    assert figures["f_low_ghz"] == pytest.approx(1.5)
    assert figures["f_high_ghz"] == pytest.approx(6.0)
    # bands 1.2 GHz wide stepping 0.5 GHz overlap by 0.7 GHz; band 0 is wider at its low end
    assert figures["overlap_min_pct"] == pytest.approx(100 * 0.7 / 1.2)
    assert figures["kvco_b3_ghz_per_v"] == pytest.approx(3.0)
    assert figures["centre_b3_ghz"] == pytest.approx(3.5)


@pytest.mark.parametrize("order", [(2.1e9, 2.3e9), (2.3e9, 2.1e9)])
def test_summary_takes_the_higher_low_end_of_the_two_common_modes(order):
    made = curves()
    for cm, hertz in zip(CM_OFFSETS, order):
        made[cm][min(BANDS)][0] = hertz
    assert vco_bench.summary(made)["f_low_ghz"] == pytest.approx(2.3)


@pytest.mark.parametrize("order", [(4.7e9, 5.2e9), (5.2e9, 4.7e9)])
def test_summary_takes_the_lower_high_end_of_the_two_common_modes(order):
    made = curves()
    for cm, hertz in zip(CM_OFFSETS, order):
        made[cm][max(BANDS)][-1] = hertz
    assert vco_bench.summary(made)["f_high_ghz"] == pytest.approx(4.7)


@pytest.mark.parametrize("narrow", CM_OFFSETS)
def test_summary_takes_the_least_overlap_of_the_two_common_modes(narrow):
    made = curves()
    made[narrow][4] = [hertz + 0.4e9 for hertz in made[narrow][4]]
    assert vco_bench.summary(made)["overlap_min_pct"] == pytest.approx(100 * 0.3 / 1.2)


def test_summary_fails_on_a_missing_band_or_common_mode():
    made = curves()
    del made[CM_OFFSETS[0]][5]
    with pytest.raises(ValueError):
        vco_bench.summary(made)
    with pytest.raises(ValueError):
        vco_bench.summary({CM_OFFSETS[1]: curves()[CM_OFFSETS[1]]})
    made = curves()
    made[CM_OFFSETS[1]][2] = made[CM_OFFSETS[1]][2][:-1]
    with pytest.raises(ValueError):
        vco_bench.summary(made)


# waveform files

def test_measure_band_fails_on_a_missing_column(tmp_path):
    path = tmp_path / "vco_b0.txt"
    time = np.arange(0, 4e-9, 5e-12)
    rows = "\n".join(f"{t:.6e} {0.1 * np.sin(2 * np.pi * 3e9 * t):.6e}" for t in time)
    path.write_text("time v(outp)\n" + rows + "\n")
    corner = type("Corner", (), {"vdd": 0.7})()
    with pytest.raises(vco_bench.SimulationFailed, match="v\\(outn\\)"):
        vco_bench.measure_band(corner, 0, [(CM_OFFSETS[0], 0.0, 0.0, 4e-9)], path)


def test_measure_band_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "vco_b0.txt"
    path.write_text("time v(outp) v(outn)\n0 0.7 0.45\n1e-12 0.7 nonsense\n")
    with pytest.raises(ValueError):
        vco_bench.measure_band(type("Corner", (), {"vdd": 0.7})(), 0, [], path)


# run timing

def test_settling_is_a_period_of_the_low_end_and_never_under_the_floor():
    assert vco_bench.settle_time(0) == pytest.approx(1 / 1.6e9)
    assert vco_bench.settle_time(2) == pytest.approx(1 / 2.8e9)
    assert vco_bench.settle_time(3) == pytest.approx(vco_bench.SETTLE)
    assert vco_bench.settle_time(7) == pytest.approx(vco_bench.SETTLE)


def test_plateaus_of_band_0_known_answer():
    points, step = vco_bench.plateaus(0)
    assert step == pytest.approx(1 / (50 * 2.8e9))
    assert [(cm, vdiff) for cm, vdiff, _, _ in points] == [(cm, vdiff) for cm in CM_OFFSETS for vdiff in VDIFFS]
    # four periods of 1.6 GHz to start, then a period of it and four of 1.28 GHz each
    length = 1 / 1.6e9 + 4 / 1.28e9
    assert points[0][2] == pytest.approx(2.5e-9)
    assert points[0][3] == pytest.approx(2.5e-9 + length)
    assert points[-1][3] == pytest.approx(2.5e-9 + 10 * length)
    assert all(later[2] == pytest.approx(earlier[3]) for earlier, later in zip(points, points[1:]))


def test_plateaus_shorten_with_the_band_and_the_step_follows_the_corner():
    low, high = vco_bench.plateaus(0)[0], vco_bench.plateaus(7)[0]
    assert high[-1][3] < low[-1][3] / 2
    assert high[0][2] == pytest.approx(4 / 5.8e9)
    assert vco_bench.plateaus(7, 1.34)[1] == pytest.approx(vco_bench.plateaus(7)[1] / 1.34)


def test_measure_band_opens_each_window_after_the_band_settles(tmp_path):
    # 3 GHz until 0.3 ns into the plateau, 2 GHz after: band 7 (0.3 ns) reads 2 GHz, band 0 (0.625 ns) too,
    # and a window opened at the step would read between the two
    time = np.arange(0, 4e-9, 1e-12)
    hertz = np.where(time < 1.25e-9, 3e9, 2e9)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum((hertz[1:] + hertz[:-1]) / 2 * 1e-12)))
    outp, outn = 0.6 + 0.1 * np.sin(phase), 0.6 - 0.1 * np.sin(phase)
    columns = {"time": time, "v(outp)": outp, "v(outn)": outn, "v(xvco.pbias)": 0 * time + 0.4,
               "v(xvco.xbias.otatail)": 0 * time + 0.2, "i(vring)": 0 * time - 1e-2, "i(vpump)": 0 * time - 5e-6,
               "@n.xvco.xstage6.nloadp[vdssat]": 0 * time + 0.15}
    path = tmp_path / "vco_b7.txt"
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                                        for row in zip(*columns.values())) + "\n")
    corner = type("Corner", (), {"vdd": 0.7})()
    for band in (7, 0):
        row, = vco_bench.measure_band(corner, band, [(CM_OFFSETS[0], 0.0, 0.95e-9, 4e-9)], path)
        assert row["f"] == pytest.approx(2e9, rel=1e-3)
    assert vco_bench.frequency(time, outp - outn, 0.95e-9, 4e-9 - vco_bench.RAMP) > 2.05e9


def test_pump_reference_skips_the_windows_of_its_start():
    rows = [{"iref_cp": 45e-6, "opens": 1e-9}, {"iref_cp": 6e-6, "opens": 10e-9},
            {"iref_cp": 5.2e-6, "opens": 25e-9}, {"iref_cp": 5.0e-6, "opens": 35e-9}]
    assert vco_bench.pump_reference(rows) == pytest.approx(5.1e-6)
    assert vco_bench.pump_reference(rows[::-1]) == pytest.approx(5.1e-6)
    with pytest.raises(ValueError, match="settled"):
        vco_bench.pump_reference(rows[:2])
    with pytest.raises(KeyError):
        vco_bench.pump_reference([{"iref_cp": 5e-6}])


def test_the_longest_band_has_windows_after_the_pump_reference_settles():
    points, _ = vco_bench.plateaus(min(BANDS))
    opens = [begin + vco_bench.settle_time(min(BANDS)) for _, _, begin, _ in points]
    assert sum(time >= vco_bench.IREF_SETTLED for time in opens) >= 3


def test_tuning_runs_drive_the_controls_stiffer_than_the_supply_runs(monkeypatch, tmp_path):
    monkeypatch.setattr(vco_bench, "bias_preset", lambda corner, **options: "* preset")
    corner = type("Corner", (), {"vdd": 0.7, "header": tmp_path / "h.sp", "netlist": tmp_path / "n.sp"})()
    points, step = vco_bench.plateaus(3)
    tuning = vco_bench.deck(corner, 3, points, step)
    assert "Rfst fst_drive fst 100\n" in tuning and "Rslw slw_drive slw 100\n" in tuning
    timing, step = vco_bench.push_timing(3)
    supply = vco_bench.supply_deck(corner, "push_b3_nominal", 3, 0.7, 0.707, timing, step)
    assert "Rfst fst_drive fst 1000\n" in supply and "Rslw slw_drive slw 1000\n" in supply


def test_bench_fails_outside_signoff():
    done = subprocess.run([sys.executable, str(ROOT / "model" / "vco_bench.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


# supply pushing

def stepped_clock(before, after, at, stop=8e-9, step=2e-12, drift=0.0):
    """A sine at before (Hz) that steps to after at time at, its phase continuous, both drifting by drift Hz/s."""
    time = np.arange(0, stop, step)
    hertz = np.where(time < at, before, after) + drift * time
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum((hertz[1:] + hertz[:-1]) / 2 * step)))
    return time, 0.1 * np.sin(phase + 0.3)


TIMING = {"before": (1.0e-9, 4.0e-9), "at": 4.0e-9, "after": (5.0e-9, 8.0e-9)}


def test_step_frequencies_known_answer():
    time, value = stepped_clock(3.0e9, 2.9916e9, 4.0e-9)
    before, after = vco_bench.step_frequencies(time, value, TIMING)
    assert before == pytest.approx(3.0e9, rel=2e-5)
    assert after == pytest.approx(2.9916e9, rel=2e-5)


@pytest.mark.parametrize("drift", [0.0, 2e15])
def test_pushing_known_answer_from_two_stepped_clocks(drift):
    # -1.2 MHz/mV fast and +1.0 MHz/mV static on a 7 mV step; a drift that both runs share cancels
    step = 7e-3
    nominal = vco_bench.step_frequencies(*stepped_clock(3.0e9, 3.0e9 - 8.4e6, 4.0e-9, drift=drift), TIMING)
    raised = vco_bench.step_frequencies(*stepped_clock(3.007e9, 3.007e9 + 8.4e6, 4.0e-9, drift=drift), TIMING)
    fast, static = vco_bench.pushing(nominal, raised, step)
    assert fast / 1e9 == pytest.approx(-1.2, rel=0.02)
    assert static / 1e9 == pytest.approx(1.0, rel=0.02)


def test_pushing_signs_follow_the_runs():
    fast, static = vco_bench.pushing((3.0e9, 3.01e9), (3.005e9, 2.995e9), 0.01)
    assert fast == pytest.approx(1e9) and static == pytest.approx(0.5e9)
    # the two runs swapped give the other sign on both
    fast, static = vco_bench.pushing((3.005e9, 2.995e9), (3.0e9, 3.01e9), 0.01)
    assert fast == pytest.approx(-1e9) and static == pytest.approx(-0.5e9)


@pytest.mark.parametrize("nominal, raised, step", [((3e9,), (3e9, 3e9), 0.007), ((3e9, float("nan")), (3e9, 3e9), 0.007),
                                                   ((3e9, 0.0), (3e9, 3e9), 0.007), ((3e9, 3e9), (3e9, 3e9), 0.0)])
def test_pushing_fails_on_missing_or_garbled_input(nominal, raised, step):
    with pytest.raises(ValueError):
        vco_bench.pushing(nominal, raised, step)


def test_worst_signed_keeps_the_sign_in_either_order():
    assert vco_bench.worst_signed([-1.3, 1.1, 0.2]) == -1.3
    assert vco_bench.worst_signed([1.1, -1.3, 0.2]) == -1.3
    assert vco_bench.worst_signed([0.4, -0.2]) == 0.4
    assert vco_bench.worst_signed([-0.2, 0.4]) == 0.4


@pytest.mark.parametrize("values", [[], [0.3, float("nan")]])
def test_worst_signed_fails_on_no_or_garbled_values(values):
    with pytest.raises(ValueError):
        vco_bench.worst_signed(values)


def test_supply_figures_per_band_and_worst():
    corner = type("Corner", (), {"vdd": 0.7})()
    step = 0.7 * vco_bench.PUSH_STEP
    fast = dict(zip(vco_bench.PUSH_BANDS, (-0.7, -1.4, 1.1)))
    steps = {}
    for band in vco_bench.PUSH_BANDS:
        change = fast[band] * 1e9 * step
        steps[(band, "nominal")] = (3e9, 3e9 + change)
        steps[(band, "raised")] = (3e9 + 0.5e9 * step, 3e9 + 0.5e9 * step - change)
    figures = vco_bench.supply_figures(corner, steps)
    assert figures[f"pushing_fast_b{vco_bench.PUSH_BANDS[1]}_mhz_per_mv"] == pytest.approx(-1.4)
    assert figures["pushing_fast_mhz_per_mv"] == pytest.approx(-1.4)
    assert figures["pushing_static_mhz_per_mv"] == pytest.approx(0.5)
    del steps[(vco_bench.PUSH_BANDS[2], "raised")]
    with pytest.raises(ValueError, match="no supply run"):
        vco_bench.supply_figures(corner, steps)


def test_supply_deck_steps_every_supply_and_presets_at_the_first(monkeypatch, tmp_path):
    called = {}
    monkeypatch.setattr(vco_bench, "bias_preset", lambda corner, **options: called.update(options) or "* preset")
    corner = type("Corner", (), {"vdd": 0.7, "header": tmp_path / "h.sp", "netlist": tmp_path / "n.sp"})()
    timing, step = vco_bench.push_timing(5)
    text = vco_bench.supply_deck(corner, "push_b5_nominal", 5, 0.7, 0.707, timing, step)
    supply = f"PWL(0 0.700000 {timing['at']:.4e} 0.700000 {timing['at'] + vco_bench.RAMP:.4e} 0.707000)"
    for source in ("Vdd vdd 0", "Vring vring 0", "Vpump vpump 0", "Vband0 band0_drive 0", "Vband2 band2_drive 0"):
        assert f"{source} {supply}" in text
    assert "Vband1 band1_drive 0 0\n" in text and "Vfst fst_drive 0 0.35000" in text
    assert called["vdd"] == 0.7 and called["supplies"] == vco_bench.SUPPLIES and called["common"] == pytest.approx(0.35)
    assert timing["before"][1] <= timing["at"] < timing["after"][0]
