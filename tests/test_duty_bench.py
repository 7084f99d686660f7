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
