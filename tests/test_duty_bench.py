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

    def ring(self, band, vdiff):
        return self.speed_factor * self.curve_frequency(band, vdiff)

    def ring_frequency(self, name, seed, band, vdiff, stop):
        self.runs.append(name)
        frequency = self.ring(band, vdiff)
        return frequency if frequency * (stop - duty_bench.SPEED_START) >= duty_bench.SPEED_CYCLES + 0.5 else None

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
    assert bench.runs[0] == "seed07_speed"


def test_a_slow_seed_is_timed_at_the_top_and_measured_there_out_of_reach():
    row, bench = tuned(0.25)
    # the top run is long enough to be measured itself
    assert bench.runs == ["seed07_speed", "seed07_speed_top", "seed07_speed_top read"]
    assert row["state"] == "off_target"
    assert (row["band"], row["vdiff"]) == (7, 0.2)
    assert row["f"] == pytest.approx(0.25 * CURVES[7][2])


def test_a_seed_too_slow_for_the_top_run_is_measured_in_a_run_of_its_own():
    row, bench = tuned(0.15)
    assert bench.runs == ["seed07_speed", "seed07_speed_top", "seed07_speed_top read", "seed07"]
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
