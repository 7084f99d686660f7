import sys

import numpy as np
import pytest

from netlist import ROOT

sys.path.insert(0, str(ROOT / "model"))
import duty_bench  # noqa: E402

VDD = 0.7
PERIOD = 1 / 4.8e9


def square(duty, cycles=14, delay=0.3e-9, edge=15e-12, points=60, period=PERIOD):
    """A trapezoidal clock from 0 to VDD rising at delay, high for duty of each period at half swing."""
    time = np.arange(0, delay + cycles * period, period / points)
    # each rise starts half an edge before its period, so both edges cross half swing at their middle
    phase = ((time - delay + edge / 2) % period) / period
    high = duty / 100
    ramp = edge / period
    value = np.clip(np.minimum(phase / ramp, (high + ramp - phase) / ramp), 0, 1)
    value[time < delay - edge / 2] = 0
    return time, VDD * value


def write_waves(path, time, value, names=("time", "v(clk_out)", "v(clk_vco)")):
    rows = [" ".join(names)] + [f"{t:.9e} {v:.6e} {v:.6e}" for t, v in zip(time, value)]
    path.write_text("\n".join(rows) + "\n")
    return path


# duty cycle

@pytest.mark.parametrize("duty", [40.0, 50.0, 57.5])
def test_duty_known_answer(duty):
    measured, frequency = duty_bench.duty_cycle(*square(duty), VDD / 2, 0.5e-9)
    assert measured == pytest.approx(duty, abs=0.05)
    assert frequency == pytest.approx(4.8e9, rel=1e-4)


def test_forty_percent_reads_forty_not_sixty():
    # an edge swapped for the other reads 60 here
    measured, _ = duty_bench.duty_cycle(*square(40.0), VDD / 2, 0.5e-9)
    assert measured < 45


def test_inverted_clock_reads_the_complement():
    time, value = square(40.0)
    measured, _ = duty_bench.duty_cycle(time, VDD - value, VDD / 2, 0.5e-9)
    assert measured == pytest.approx(60.0, abs=0.05)


def test_frequency_of_a_clock_at_half_the_rate():
    _, frequency = duty_bench.duty_cycle(*square(50.0, period=2 * PERIOD), VDD / 2, 0.5e-9)
    assert frequency == pytest.approx(2.4e9, rel=1e-4)


def test_start_in_the_middle_of_a_high_phase():
    # the window opens while the clock is high, so the first counted cycle starts at the next rise
    start = 0.3e-9 + 3 * PERIOD + 0.2 * PERIOD
    measured, _ = duty_bench.duty_cycle(*square(40.0, cycles=16), VDD / 2, start)
    assert measured == pytest.approx(40.0, abs=0.05)


def test_flat_output_fails():
    time = np.linspace(0, 3e-9, 1000)
    with pytest.raises(ValueError, match="toggle"):
        duty_bench.duty_cycle(time, np.full(time.size, VDD), VDD / 2, 1e-9)


def test_small_swing_below_the_level_fails():
    time, value = square(50.0)
    with pytest.raises(ValueError, match="toggle"):
        duty_bench.duty_cycle(time, 0.3 * value, VDD / 2, 0.5e-9)


def test_too_few_cycles_fail():
    with pytest.raises(ValueError, match="whole cycles"):
        duty_bench.duty_cycle(*square(50.0, cycles=6), VDD / 2, 0.5e-9)


def test_glitch_inside_a_cycle_fails():
    time, value = square(50.0)
    # a dip below half swing in the middle of one high phase splits that cycle in two
    middle = 0.3e-9 + 5 * PERIOD + 0.25 * PERIOD
    value[np.abs(time - middle) < 5e-12] = 0.0
    with pytest.raises(ValueError, match="median period"):
        duty_bench.duty_cycle(time, value, VDD / 2, 0.5e-9)


def test_drifting_period_fails():
    time, value = square(50.0)
    # the same waveform on a time axis that stretches by 4 % over the run
    stretched = time * (1 + 0.04 * time / time[-1])
    with pytest.raises(ValueError, match="settled"):
        duty_bench.duty_cycle(stretched, value, VDD / 2, 0.5e-9)


def test_garbled_values_fail():
    time, value = square(50.0)
    value[100] = np.nan
    with pytest.raises(ValueError):
        duty_bench.duty_cycle(time, value, VDD / 2, 0.5e-9)
    with pytest.raises(ValueError):
        duty_bench.duty_cycle(time[:-1], value, VDD / 2, 0.5e-9)


# waveform files

def test_output_duty_from_a_file(tmp_path):
    path = write_waves(tmp_path / "seed01.txt", *square(45.0))
    measured, frequency = duty_bench.output_duty(path, VDD, 0.5e-9)
    assert measured == pytest.approx(45.0, abs=0.05)
    assert frequency == pytest.approx(4.8e9, rel=1e-4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        duty_bench.output_duty(tmp_path / "seed01.txt", VDD, 0.5e-9)


def test_garbled_file_fails(tmp_path):
    path = write_waves(tmp_path / "seed01.txt", *square(45.0))
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        duty_bench.output_duty(path, VDD, 0.5e-9)


def test_truncated_row_fails(tmp_path):
    path = write_waves(tmp_path / "seed01.txt", *square(45.0))
    lines = path.read_text().splitlines()
    lines[50] = lines[50].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        duty_bench.output_duty(path, VDD, 0.5e-9)


def test_file_without_the_output_fails(tmp_path):
    path = write_waves(tmp_path / "seed01.txt", *square(45.0), names=("time", "v(clk_vco)", "v(clk_div)"))
    with pytest.raises(ValueError, match="clk_out"):
        duty_bench.output_duty(path, VDD, 0.5e-9)


# worst of the seeds

def test_extremes_in_both_orders():
    assert duty_bench.extremes({1: 49.0, 2: 51.5, 3: 50.2}) == (1, 2)
    assert duty_bench.extremes({1: 51.5, 2: 49.0, 3: 50.2}) == (2, 1)


def test_extremes_of_one_seed():
    assert duty_bench.extremes({7: 50.0}) == (7, 7)


@pytest.mark.parametrize("duties", [{}, {1: 50.0, 2: float("nan")}])
def test_extremes_of_nothing_usable_fail(duties):
    with pytest.raises(ValueError):
        duty_bench.extremes(duties)


# netlists

CELLS = """.subckt vco_cell vdd vss inp inn outp outn pbias tail pband0 pband1 pband2
Nloadp outp pbias vdd vdd pmos_rvt l=20n nfin=4
.ends vco_cell
.subckt c2c vdd vss inp inn out
Ninp mirror inp source vss nmos_slvt l=20n nfin=12
.ends c2c
.subckt outbuf vdd vss clk ref bypass out_en osc_off out
Ndrive out clk vss vss nmos_rvt l=20n nfin=20
.ends
"""
VCO = "\n".join([".subckt vco vdd vss pd fst slw band0 band1 band2 iref outp outn"]
                + [f"Xstage{k} vdd vss a{k} b{k} a{k + 1} b{k + 1} pbias tail pband0 pband1 pband2 vco_cell" for k in range(1, 7)]
                + [".ends vco"]) + "\n"


def test_every_stage_and_converter_gets_its_own_copy():
    text = duty_bench.expanded_netlist(CELLS, VCO)
    for stage in range(1, 7):
        assert f".subckt vco_cell_{stage} " in text
        assert f"Xstage{stage} " in text and f" vco_cell_{stage}\n" in text
    assert ".subckt c2c_div " in text and ".subckt c2c_out " in text
    assert ".subckt c2c " not in text and ".subckt vco_cell " not in text


def test_copies_draw_their_own_shifts():
    text = duty_bench.expanded_netlist(CELLS, VCO)
    shifted = duty_bench.pump_bench.mismatch_netlist(text, 0.015, np.random.default_rng(1))
    shifts = [line.split("delvtrand=")[1].split()[0] for line in shifted.splitlines() if "delvtrand=" in line]
    assert len(shifts) == 6 + 2 + 1
    assert len(set(shifts)) == len(shifts)


def test_a_ring_of_five_stages_fails():
    with pytest.raises(ValueError, match="stages"):
        duty_bench.expanded_netlist(CELLS, VCO.replace("Xstage6", "* Xstage6"))


def test_mismatch_on_one_block_alone():
    text = duty_bench.expanded_netlist(CELLS, VCO)
    shifted = duty_bench.pump_bench.mismatch_netlist(text, 0.015, np.random.default_rng(1))
    kept = duty_bench.only_blocks(shifted, ["c2c"])
    lines = [line for line in kept.splitlines() if line.startswith("N")]
    assert [("delvtrand=" in line) for line in lines] == [False] * 6 + [True, True, False]


def test_mismatch_on_chosen_devices_alone():
    text = duty_bench.expanded_netlist(CELLS, VCO)
    shifted = duty_bench.pump_bench.mismatch_netlist(text, 0.015, np.random.default_rng(1))
    kept = duty_bench.kept_mismatch(shifted, lambda cell, device: cell == "vco_cell_2" or device == "Ndrive")
    lines = [line for line in kept.splitlines() if line.startswith("N")]
    assert [("delvtrand=" in line) for line in lines] == [False, True] + [False] * 6 + [True]


# what a failed measurement tells the bench

def test_measurement_failures_are_told_apart():
    time = np.linspace(0, 3e-9, 1000)
    with pytest.raises(duty_bench.NoToggle):
        duty_bench.duty_cycle(time, np.zeros(time.size), VDD / 2, 1e-9)
    with pytest.raises(duty_bench.TooFewCycles):
        duty_bench.duty_cycle(*square(50.0, cycles=6), VDD / 2, 0.5e-9)
    time, value = square(50.0)
    with pytest.raises(duty_bench.NotSettled):
        duty_bench.duty_cycle(time * (1 + 0.04 * time / time[-1]), value, VDD / 2, 0.5e-9)


# retuning a seed, on a ring that runs at a fixed fraction of the nominal curves

CURVES = {band: [(3.0 + 0.5 * band) * 1e9 * factor for factor in (0.8, 1.0, 1.15)] for band in range(8)}


class FakeBench(duty_bench.Bench):
    def __init__(self, speed, clock=True):
        self.curves = CURVES
        self.speed_factor = speed
        self.clock = clock
        self.runs = []
        self.known = {}
        self.speeds = {}

    def ring(self, band, vdiff):
        return self.speed_factor * self.curve_frequency(band, vdiff)

    def ring_frequency(self, name, seed, band, vdiff, stop, outbuf=False, start=duty_bench.SPEED_START):
        self.runs.append(name)
        frequency = self.ring(band, vdiff)
        return frequency if frequency * (stop - start) >= duty_bench.SPEED_CYCLES + 0.5 else None

    def measured_at(self, name):
        self.runs.append(f"{name} read")
        band, vdiff = self.top()
        return (50.0 + band, self.ring(band, vdiff)) if self.ring(band, vdiff) > 1.5e9 else None

    def simulate(self, name, seed, band, vdiff, expected, points=duty_bench.POINTS_PER_CYCLE):
        self.runs.append(name)
        if not self.clock:
            raise duty_bench.NoClock(f"{name}: it does not toggle")
        return 50.0 + band, self.ring(band, vdiff)


def tuned(speed, clock=True):
    bench = FakeBench(speed, clock)
    start = bench.point_for(duty_bench.F_TARGET)[:2]
    return bench.tune(7, start), bench


def test_a_fast_seed_is_placed_in_a_lower_band_and_reaches_the_target():
    row, bench = tuned(1.3)
    assert row["state"] == "reached"
    assert row["f"] == pytest.approx(4.8e9, rel=duty_bench.TOLERANCE)
    assert row["band"] < 3
    assert bench.runs[:2] == ["seed07_speed", "seed07"]


def test_a_ring_below_the_short_runs_floor_is_timed_in_the_longer_run():
    # 0.65 of the nominal curve is 3.12 GHz at the nominal point: 3.9 cycles in the short run, read but too slow
    row, bench = tuned(0.65)
    assert bench.runs[:3] == ["seed07_speed", "seed07_speed_slow", "seed07"]
    assert bench.speeds[7] == pytest.approx(0.65)
    assert row["state"] == "reached"


def test_the_short_speed_run_holds_four_periods_at_its_floor():
    assert (duty_bench.quick_stop() - duty_bench.QUICK_START) * duty_bench.QUICK_FLOOR == pytest.approx(4.0)
    assert duty_bench.quick_stop() < duty_bench.speed_stop(duty_bench.SPEED_FLOOR) / 1.5


def test_a_slow_seed_is_timed_at_the_top_and_measured_there_out_of_reach():
    row, bench = tuned(0.25)
    # the top run is long enough to be measured itself
    assert bench.runs == ["seed07_speed", "seed07_speed_slow", "seed07_speed_top", "seed07_speed_top read"]
    assert row["state"] == "off_target"
    assert (row["band"], row["vdiff"]) == (7, 0.2)
    assert row["f"] == pytest.approx(0.25 * CURVES[7][2])


def test_a_seed_too_slow_for_the_top_run_is_measured_in_a_run_of_its_own():
    row, bench = tuned(0.15)
    assert bench.runs == ["seed07_speed", "seed07_speed_slow", "seed07_speed_top", "seed07_speed_top read", "seed07"]
    assert row["state"] == "off_target" and row["f"] == pytest.approx(0.15 * CURVES[7][2])


def test_a_ring_below_the_slowest_is_reported_without_a_clock():
    row, _ = tuned(0.05)
    assert row["state"] == "stopped" and row["duty"] is None


def test_a_seed_whose_output_stops_is_reported_without_a_clock():
    row, _ = tuned(1.0, clock=False)
    assert row["state"] == "stopped" and "toggle" in row["why"]


def test_report_counts_and_names_seeds_without_a_clock(capsys):
    rows = [{"seed": 4, "band": 3, "vdiff": 0.01, "duty": 51.0, "f": 4.8e9, "state": "reached"},
            {"seed": 9, "band": 7, "vdiff": 0.2, "duty": 47.0, "f": 4.1e9, "state": "off_target"},
            {"seed": 2, "band": 7, "vdiff": 0.2, "duty": None, "f": None, "state": "stopped", "why": "ring below 0.5 GHz"}]
    duty_bench.report(rows)
    printed = capsys.readouterr().out
    assert "off-target seeds: 9\n" in printed and "seeds with no clock: 2\n" in printed
    assert "min_pct = 47.000" in printed and "max_pct = 51.000" in printed
    assert "off_target_seeds = 1" in printed and "stopped_seeds = 1" in printed


# a ring that is still starting

def stretched(cycle, share=0.17, duty=50.0):
    """The clock of square() with one cycle lasting 1 + share periods."""
    time, value = square(duty, cycles=16)
    begin = 0.3e-9 + cycle * PERIOD
    return time + share * PERIOD * np.clip((time - begin) / PERIOD, 0, 1), value


def test_odd_cycles_that_open_the_window_read_as_still_starting():
    # the first cycle in the window lasts 1.17 periods, as seed 13 did at ff
    with pytest.raises(duty_bench.NotSettled, match="still starting"):
        duty_bench.duty_cycle(*stretched(3), VDD / 2, 0.3e-9 + 2.8 * PERIOD)


def test_an_odd_cycle_inside_the_window_still_fails():
    with pytest.raises(ValueError, match="median period") as failure:
        duty_bench.duty_cycle(*stretched(8), VDD / 2, 0.3e-9 + 2.8 * PERIOD)
    assert not isinstance(failure.value, duty_bench.NotSettled)


def test_a_run_still_starting_at_1_ns_is_regular_later(tmp_path):
    # as seed 13 did at ff: the cycle that opens the window from 1.0 ns lasts 1.17 periods, the rest are regular
    period = 1 / 4.739e9
    time, value = square(52.0, cycles=16, period=period)
    time = time + 0.17 * period * np.clip((time - (0.3e-9 + 4 * period)) / period, 0, 1)
    path = write_waves(tmp_path / "start.txt", time, value * 0.735 / VDD)
    with pytest.raises(duty_bench.NotSettled, match="still starting"):
        duty_bench.output_duty(path, 0.735, 1.0e-9)
    duty, frequency = duty_bench.output_duty(path, 0.735, 1.25e-9)
    assert frequency == pytest.approx(4.739e9, rel=1e-3)
    assert 45 < duty < 60


# the ring's own frequency

def ring(period=PERIOD, stop=4e-9, start_period=None, settle=0.0, points=80):
    """A differential ring output of 0.3 V amplitude; its period runs from start_period to period by settle."""
    time = np.arange(0, stop, period / points)
    if start_period is None:
        phase = time / period
    else:
        early = np.minimum(time, settle)
        # the period moves linearly from start_period to period over the first settle seconds
        rate = lambda t: 1 / (start_period + (period - start_period) * t / settle)
        grid = np.linspace(0, settle, 4001)
        integral = np.concatenate([[0], np.cumsum((rate(grid[1:]) + rate(grid[:-1])) / 2 * np.diff(grid))])
        phase = np.interp(early, grid, integral) + np.maximum(time - settle, 0) / period
    return time, 0.3 * np.sin(2 * np.pi * phase)


def test_ring_known_answer():
    frequency, drift = duty_bench.ring_cycles(*ring(), 1e-9, 4e-9, 3)
    assert frequency == pytest.approx(4.8e9, rel=1e-3) and abs(drift) < 1e-3
    assert duty_bench.ring_cycles(*ring(2 * PERIOD), 1e-9, 4e-9, 3)[0] == pytest.approx(2.4e9, rel=1e-3)


def test_ring_takes_its_last_cycles():
    time, value = ring(start_period=1.5 * PERIOD, settle=1.6e-9)
    frequency, drift = duty_bench.ring_cycles(time, value, 0.5e-9, 4e-9, 3)
    assert frequency == pytest.approx(4.8e9, rel=1e-3) and abs(drift) < 1e-3
    # the same ring timed while it starts, its period shrinking
    _, drift = duty_bench.ring_cycles(time, value, 0.2e-9, 1.3e-9, 3)
    assert drift < -0.05


@pytest.mark.parametrize("value", [lambda t: np.zeros(t.size), lambda t: 0.02 * np.sin(2 * np.pi * 4.8e9 * t)])
def test_a_ring_that_does_not_swing_gives_none(value):
    time = np.linspace(0, 4e-9, 4000)
    assert duty_bench.ring_cycles(time, value(time), 1e-9, 4e-9, 3) is None


def test_a_ring_with_one_cycle_in_the_window_gives_none():
    assert duty_bench.ring_cycles(*ring(2e-9), 1e-9, 3.9e-9, 3) is None


def test_ring_garbled_or_short_input_fails():
    time, value = ring()
    value[200] = np.nan
    with pytest.raises(ValueError):
        duty_bench.ring_cycles(time, value, 1e-9, 4e-9, 3)
    time, value = ring()
    with pytest.raises(ValueError):
        duty_bench.ring_cycles(time[:-1], value, 1e-9, 4e-9, 3)
    with pytest.raises(ValueError, match="ends"):
        duty_bench.ring_cycles(time, value, 1e-9, 5e-9, 3)
    with pytest.raises(ValueError):
        duty_bench.ring_cycles(time, value, 1e-9, 4e-9, 1)


# the range over the seeds

def rings(*triples):
    return {seed: {"nominal": nominal * 1e9, "top": top * 1e9, "bottom": bottom * 1e9}
            for seed, (nominal, top, bottom) in enumerate(triples, start=1)}


def test_ring_sigma_known_answer():
    # 0.8, 1.0 and 1.2 of nominal have a sigma of exactly 20 % over n - 1
    figures = duty_bench.range_figures(rings((3.84, 6.0, 1.7), (4.8, 6.5, 1.8), (5.76, 7.0, 1.9)), 4.8e9)
    assert figures["ring_sigma_pct"] == pytest.approx(20.0, rel=1e-9)
    assert figures["sigma_seeds"] == [1, 2, 3] and figures["stopped_nominal"] == []
    assert figures["short"] == {}


def test_ring_sigma_is_over_the_nominal_ring():
    figures = duty_bench.range_figures(rings((3.84, 6.0, 1.7), (4.8, 6.5, 1.8), (5.76, 7.0, 1.9)), 2.4e9)
    assert figures["ring_sigma_pct"] == pytest.approx(40.0, rel=1e-9)


def test_short_seeds_at_either_end():
    figures = duty_bench.range_figures(rings((4.8, 6.5, 1.8), (3.0, 4.7, 1.2), (6.5, 8.0, 3.07), (3.2, 4.74, 0.0),
                                             (4.8, 4.8, 2.4)), 4.8e9)
    assert figures["short"] == {2: ["top"], 3: ["bottom"], 4: ["top", "no clock at the bottom"]}


def test_top_and_bottom_extremes_in_both_orders():
    first = duty_bench.range_figures(rings((4.8, 4.7, 2.5), (4.8, 6.0, 1.9)), 4.8e9)
    second = duty_bench.range_figures(rings((4.8, 6.0, 1.9), (4.8, 4.7, 2.5)), 4.8e9)
    assert (first["f_top_min"], first["top_seed"], first["f_bottom_max"], first["bottom_seed"]) == (4.7e9, 1, 2.5e9, 1)
    assert (second["f_top_min"], second["top_seed"], second["f_bottom_max"], second["bottom_seed"]) == (4.7e9, 2, 2.5e9, 2)


def test_a_ring_with_no_clock_at_the_top_is_short_and_the_least_top():
    figures = duty_bench.range_figures(rings((4.8, 6.5, 1.8), (4.9, 0.0, 1.8)), 4.8e9)
    assert figures["short"] == {2: ["no clock at the top"]}
    assert figures["f_top_min"] == 0.0 and figures["top_seed"] == 2


def test_a_seed_with_no_clock_at_the_nominal_point_is_named_and_left_out_of_the_sigma():
    figures = duty_bench.range_figures(rings((3.84, 6.0, 1.7), (0.0, 4.0, 1.0), (4.8, 6.5, 1.8), (5.76, 7.0, 1.9)), 4.8e9)
    assert figures["stopped_nominal"] == [2] and figures["sigma_seeds"] == [1, 3, 4]
    assert figures["ring_sigma_pct"] == pytest.approx(20.0, rel=1e-9)


@pytest.mark.parametrize("rows, nominal", [
    ({}, 4.8e9),
    (rings((4.8, 6.5, 1.8), (4.8, 6.5, 1.8)), 0.0),
    (rings((4.8, 6.5, 1.8), (4.8, 6.5, 1.8)), float("nan")),
    (rings((4.8, 6.5, 1.8), (4.8, float("nan"), 1.8)), 4.8e9),
    (rings((4.8, 6.5, 1.8), (4.8, -6.5, 1.8)), 4.8e9),
    ({1: {"nominal": 4.8e9, "top": 6.5e9}, 2: {"nominal": 4.8e9, "top": 6.5e9, "bottom": 1.8e9}}, 4.8e9),
    ({1: {"nominal": 4.8e9, "top": None, "bottom": 1.8e9}, 2: {"nominal": 4.8e9, "top": 6.5e9, "bottom": 1.8e9}}, 4.8e9),
    (rings((4.8, 6.5, 1.8), (0.0, 6.5, 1.8)), 4.8e9),
])
def test_range_of_garbled_or_missing_input_fails(rows, nominal):
    with pytest.raises(ValueError):
        duty_bench.range_figures(rows, nominal)


def test_range_report_names_the_short_seeds(capsys):
    duty_bench.report_range(rings((4.8, 6.5, 1.8), (3.0, 4.7, 1.2), (6.5, 8.0, 3.07)), 4.8e9, (7, 0.2), (0, -0.2))
    printed = capsys.readouterr().out
    assert "short seeds: 2, 3\n" in printed and "ring_points_still_moving = 0\n" in printed
    assert "seed  2 ring: 3.000 GHz at the nominal point, 4.700 GHz at band 7 +0.2 V, 1.200 GHz at band 0 -0.2 V" in printed
    for line in ("seeds_short = 2", "seeds_short_top = 1", "seeds_short_bottom = 1", "f_top_min_ghz = 4.700",
                 "f_top_min_seed = 2", "f_bottom_max_ghz = 3.070", "f_bottom_max_seed = 3"):
        assert line + "\n" in printed


# which points a seed's range runs

class RangeBench(FakeBench):
    def time_range(self, seed, needed):
        self.runs.append(("range", tuple(needed.items())))
        for point in needed.values():
            self.known[duty_bench.point_key(seed, *point)] = self.ring(*point)

    def alone(self, seed, label, point):
        self.runs.append((label, point))
        return self.ring(*point)


def ranged(speed):
    bench = RangeBench(speed)
    start = bench.point_for(duty_bench.F_TARGET)[:2]
    bench.tune(7, start)
    bench.runs = []
    return bench.ring_range(7, start), bench, start


def test_a_seed_in_reach_runs_both_ends_in_one_run():
    found, bench, _ = ranged(1.0)
    assert bench.runs == [("range", (("top", (7, 0.2)), ("bottom", (0, -0.2))))]
    assert found["top"] == pytest.approx(CURVES[7][2]) and found["bottom"] == pytest.approx(CURVES[0][0])
    assert found["nominal"] == pytest.approx(duty_bench.F_TARGET, rel=1e-6)


def test_a_slow_seed_reuses_its_top_run():
    found, bench, start = ranged(0.25)
    # its nominal point was never timed, because the ring is below 1.6 GHz there
    assert bench.runs == [("nominal_long", start), ("range", (("bottom", (0, -0.2)),))]
    assert found["top"] == pytest.approx(0.25 * CURVES[7][2])


def test_staircase_text():
    assert duty_bench.staircase(0.7, [(1e-9, 0.0)]) == "pwl(0.0000e+00 0.70000 1.0000e-09 0.70000 1.0100e-09 0.00000)"


def test_deck_takes_presets_and_runs_the_ring_alone():
    class Corner:
        vdd, header = 0.7, "header.spice"
    text = duty_bench.deck(Corner, "x", "cells.spice", "buffer.sp", 7, 0.2, 3e-9, 4e-12, duty_bench.RING_SAVED,
                           [(1.6e-9, 0, -0.2)], [("xvco.pbias", 0.41)], outbuf=False)
    assert ".ic v(xvco.pbias)=0.41000\n" in text
    assert "xoutbuf" not in text and "buffer.sp" not in text and "Nload_n load clk_vco 0 0 nmos_rvt" in text
    assert "Vband2 band2_drive 0 pwl(0.0000e+00 0.70000 1.6000e-09 0.70000 1.6100e-09 0.00000)" in text
    full = duty_bench.deck(Corner, "x", "cells.spice", "buffer.sp", 4, 0.0177, 3e-9, 4e-12)
    assert "xoutbuf" in full and "pwl" not in full and "Vband2 band2_drive 0 0.7" in full


def test_range_report_notes_a_ring_that_still_moves(capsys):
    duty_bench.report_range(rings((4.8, 6.5, 1.8), (3.5, 5.9, 0.734)), 4.8e9, (7, 0.2), (0, -0.2), {(2, "bottom"): -0.0282})
    printed = capsys.readouterr().out
    assert "0.734 GHz (still moving, -2.8 % a cycle) at band 0 -0.2 V" in printed
    assert "ring_points_still_moving = 1\n" in printed


# a measured run, on a corner that answers each deck with a waveform

class WaveCorner:
    def __init__(self, folder, waves):
        self.vdd, self.header, self.folder = VDD, folder / "header.spice", folder
        self.waves = list(waves)
        self.stops = {}

    def simulate(self, name, deck, outputs=()):
        tran = next(line.split() for line in deck.splitlines() if line.startswith(".tran"))
        self.stops[name] = float(tran[2])
        write_waves(self.folder / f"{name}.txt", *self.waves.pop(0))


class MeasuredBench(duty_bench.Bench):
    def __init__(self, corner):
        self.corner, self.folder = corner, corner.folder
        self.buffer = corner.folder / "kit_buffer.sp"
        self.settles, self.known = {}, {}

    def netlist(self, seed):
        return self.folder / f"cells_seed{seed:02d}.spice"

    def bias_ic(self, seed, band, vdiff):
        return ""


def test_a_measured_run_opens_its_window_at_0_7_ns(tmp_path):
    corner = WaveCorner(tmp_path, [square(52.0, cycles=18)])
    duty, frequency = MeasuredBench(corner).simulate("seed07", 7, 4, 0.0, 4.8e9)
    assert duty == pytest.approx(52.0, abs=0.05) and frequency == pytest.approx(4.8e9, rel=1e-3)
    assert corner.stops["seed07"] == pytest.approx(0.7e-9 + (duty_bench.CYCLES + 1.5) / 4.8e9, rel=1e-3)


def test_a_measured_run_still_starting_at_0_7_ns_is_rerun_1_ns_later(tmp_path):
    # the cycle that opens the window from 0.7 ns lasts 1.17 periods, the rest are regular
    time, value = square(52.0, cycles=18)
    time = time + 0.17 * PERIOD * np.clip((time - (0.3e-9 + 2 * PERIOD)) / PERIOD, 0, 1)
    corner = WaveCorner(tmp_path, [(time, value), square(48.0, cycles=24)])
    bench = MeasuredBench(corner)
    duty, _ = bench.simulate("seed07", 7, 4, 0.0, 4.8e9)
    assert list(corner.stops) == ["seed07", "seed07_rerun1"] and duty == pytest.approx(48.0, abs=0.05)
    assert bench.settles[7] == pytest.approx(duty_bench.DUTY_SETTLE + duty_bench.SETTLE)
