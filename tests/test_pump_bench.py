import sys

import numpy as np
import pytest

from netlist import ROOT

sys.path.insert(0, str(ROOT / "model"))
import deck_cpu  # noqa: E402
import pump_bench  # noqa: E402


# charge of one cycle

def test_charge_of_a_pulse_pair():
    # 16 uA into FST and out of SLW for 100 ps, then 16 uA the other way for 40 ps
    time = np.array([0, 1e-9, 1e-9, 1.1e-9, 1.1e-9, 2e-9, 2e-9, 2.04e-9, 2.04e-9, 3e-9])
    fst = np.array([0, 0, 16e-6, 16e-6, 0, 0, -16e-6, -16e-6, 0, 0])
    charge = pump_bench.cycle_charge(time, fst, -fst, 0.5e-9, 2.5e-9)
    assert charge == pytest.approx(16e-6 * 60e-12, rel=1e-9)


def test_charge_sign_follows_fst():
    time = np.linspace(0, 1e-9, 11)
    into_slw = np.full(11, 1e-6)
    assert pump_bench.cycle_charge(time, -into_slw, into_slw, 0, 1e-9) == pytest.approx(-1e-15)


def test_common_current_carries_no_charge():
    time = np.linspace(0, 1e-9, 11)
    both = np.full(11, 5e-6)
    assert pump_bench.cycle_charge(time, both, both, 0, 1e-9) == pytest.approx(0, abs=1e-30)


def test_charge_window_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    fst = np.array([0.0, 2.0, 2.0])
    # from 0.5 to 1.5: the ramp from 1 to 2 then flat, half of (fst - slw) with slw = 0
    assert pump_bench.cycle_charge(time, fst, np.zeros(3), 0.5, 1.5) == pytest.approx((0.5 * (0.5 + 1.0) / 2 + 0.5 * 1.0))


@pytest.mark.parametrize("start, stop", [(-1.0, 1.0), (0.5, 3.0), (1.0, 1.0)])
def test_charge_window_outside_the_run_fails(start, stop):
    with pytest.raises(ValueError):
        pump_bench.cycle_charge([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], [0.0, 0.0, 0.0], start, stop)


def test_charge_of_garbled_currents_fails():
    with pytest.raises(ValueError):
        pump_bench.cycle_charge([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], [0.0, 0.0, 0.0], 0.0, 2.0)
    with pytest.raises(ValueError):
        pump_bench.cycle_charge([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], [0.0, 0.0, 0.0], 0.0, 1.0)


# zero-charge offset

def test_zero_offset_between_two_points():
    # 16 uA of gain: charge = 16 uA * (offset - 3 ps)
    offsets = [-15e-12, 15e-12]
    charges = [16e-6 * (offset - 3e-12) for offset in offsets]
    assert pump_bench.zero_offset(offsets, charges) == pytest.approx(3e-12, abs=1e-16)


def test_zero_offset_from_three_points_and_negative_error():
    offsets = [-15e-12, 0.0, 15e-12]
    charges = [8e-6 * (offset + 7e-12) for offset in offsets]
    assert pump_bench.zero_offset(offsets, charges) == pytest.approx(-7e-12, abs=1e-16)


def test_zero_offset_outside_the_points():
    offsets = [-15e-12, 15e-12]
    charges = [16e-6 * (offset - 25e-12) for offset in offsets]
    assert pump_bench.zero_offset(offsets, charges) == pytest.approx(25e-12, abs=1e-16)


@pytest.mark.parametrize("offsets, charges", [
    ([1e-12], [1e-16]),
    ([1e-12, 1e-12], [1e-16, 2e-16]),
    ([-1e-12, 1e-12], [1e-16]),
    ([-1e-12, 1e-12], [float("nan"), 1e-16]),
    ([-1e-12, 1e-12], [2e-16, -2e-16]),
    ([-1e-12, 1e-12], [1e-16, 1e-16]),
])
def test_zero_offset_of_bad_input_fails(offsets, charges):
    with pytest.raises(ValueError):
        pump_bench.zero_offset(offsets, charges)


# pump current from the charge slope

def _pulse_charge(width):
    # 16 uA into FST and out of SLW for the UP pulse's extra width, as one cycle's net charge
    time = np.array([0.0, 1e-9, 1e-9, 1e-9 + width, 1e-9 + width, 3e-9])
    fst = np.array([0.0, 0.0, 16e-6, 16e-6, 0.0, 0.0])
    return pump_bench.cycle_charge(time, fst, -fst, 0.0, 3e-9)


def test_pump_current_from_two_offsets():
    # the extra UP width follows the offset around a 5 ps static error
    offsets = [-15e-12, 15e-12]
    charges = [_pulse_charge(offset + 20e-12) for offset in offsets]
    assert pump_bench.pump_current(offsets, charges) == pytest.approx(16e-6, rel=1e-6)


def test_pump_current_ignores_the_static_error():
    offsets = [-15e-12, 0.0, 15e-12]
    assert pump_bench.pump_current(offsets, [8e-6 * (offset - 9e-12) for offset in offsets]) == pytest.approx(8e-6, rel=1e-9)
    assert pump_bench.pump_current(offsets[::-1], [8e-6 * (offset - 9e-12) for offset in offsets[::-1]]) == pytest.approx(8e-6, rel=1e-9)


@pytest.mark.parametrize("offsets, charges", [
    ([-15e-12], [1e-16]),
    ([-15e-12, -15e-12], [1e-16, 2e-16]),
    ([-15e-12, 15e-12], [1e-16]),
    ([-15e-12, 15e-12], [float("nan"), 1e-16]),
    ([-15e-12, 15e-12], [2e-16, -2e-16]),
])
def test_pump_current_of_bad_input_fails(offsets, charges):
    with pytest.raises(ValueError):
        pump_bench.pump_current(offsets, charges)


# worst of seeds

def test_worst_magnitude_in_both_orders():
    assert pump_bench.worst_magnitude([3e-12, -12e-12, 5e-12]) == -12e-12
    assert pump_bench.worst_magnitude([5e-12, -12e-12, 3e-12][::-1]) == -12e-12
    assert pump_bench.worst_magnitude([2e-12, 9e-12]) == 9e-12
    assert pump_bench.worst_magnitude([9e-12, 2e-12]) == 9e-12


@pytest.mark.parametrize("values", [[], [1e-12, float("nan")], [float("inf")]])
def test_worst_magnitude_of_bad_input_fails(values):
    with pytest.raises(ValueError):
        pump_bench.worst_magnitude(values)


# spread of the pump current over seeds

def test_sigma_of_the_mean_in_both_orders():
    # 15 and 17 uA: sigma 1 uA on a mean of 16 uA
    assert pump_bench.sigma_pct([15e-6, 17e-6]) == pytest.approx(6.25)
    assert pump_bench.sigma_pct([17e-6, 15e-6]) == pytest.approx(6.25)


def test_sigma_against_a_given_reference():
    assert pump_bench.sigma_pct([15e-6, 17e-6], 20e-6) == pytest.approx(5.0)
    assert pump_bench.sigma_pct([16e-6, 16e-6, 16e-6]) == 0.0


@pytest.mark.parametrize("values, reference", [
    ([], None),
    ([16e-6], None),
    ([16e-6, float("nan")], None),
    ([16e-6, 17e-6], 0.0),
    ([-16e-6, -17e-6], None),
    ([16e-6, 17e-6], float("inf")),
])
def test_sigma_of_bad_input_fails(values, reference):
    with pytest.raises(ValueError):
        pump_bench.sigma_pct(values, reference)



def test_spread_against_the_nominal_current_in_both_orders():
    # 15 and 17 uA against 16 uA: sigma 1 uA, least 93.75 %, greatest 106.25 %
    for currents in ([15e-6, 17e-6], [17e-6, 15e-6]):
        sigma, least, greatest = pump_bench.current_spread(currents, 16e-6)
        assert (sigma, least, greatest) == (pytest.approx(6.25), pytest.approx(93.75), pytest.approx(106.25))


def test_spread_of_low_seeds_reads_below_the_nominal():
    # every seed low: the extremes are taken against the nominal devices, not the seeds' mean
    sigma, least, greatest = pump_bench.current_spread([12e-6, 14e-6], 16e-6)
    assert (sigma, least, greatest) == (pytest.approx(6.25), pytest.approx(75.0), pytest.approx(87.5))


@pytest.mark.parametrize("currents, nominal", [
    ([16e-6, 17e-6], 0.0),
    ([16e-6, 17e-6], float("nan")),
    ([16e-6], 16e-6),
    ([16e-6, -1e-6], 16e-6),
    ([16e-6, float("inf")], 16e-6),
])
def test_spread_of_bad_input_fails(currents, nominal):
    with pytest.raises(ValueError):
        pump_bench.current_spread(currents, nominal)



# time points around the pulses

def pulse_instants(text):
    words = text[len("pwl("):-1].split()
    return [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]


def test_grid_covers_each_edge_every_2_ps():
    instants, values = pulse_instants(pump_bench.pulse_grid(2e-9, 1e-9, 3.2e-9))
    # the origin, then 51 instants from 10 ps before to 90 ps after each of the edges at 2 and 3 ns
    assert len(instants) == 1 + 2 * 51
    assert instants[1] == pytest.approx(1.99e-9) and instants[51] == pytest.approx(2.09e-9)
    assert instants[52] == pytest.approx(2.99e-9) and instants[-1] == pytest.approx(3.09e-9)
    assert np.diff(instants[1:52]) == pytest.approx(np.full(50, 2e-12))
    assert np.all(np.diff(instants[51:53]) > 800e-12)
    assert values[1:5] == [0.0, 1e-3, 0.0, 1e-3]


def test_grid_stops_at_the_end_of_the_run():
    instants, _ = pulse_instants(pump_bench.pulse_grid(2e-9, 1e-9, 3.051e-9))
    assert instants[-1] == pytest.approx(3.05e-9) and len(instants) == 1 + 51 + 31


def test_measuring_runs_end_clear_of_an_edge():
    # the last charge window ends half a period after the last measured edge, and the run a little after it
    stop = pump_bench.FIRST_EDGE + (pump_bench.CYCLES - 0.5) * pump_bench.PERIOD + pump_bench.RUN_TAIL
    edges = pump_bench.FIRST_EDGE + np.arange(pump_bench.CYCLES + 1) * pump_bench.PERIOD
    assert np.min(np.abs(edges - stop)) > pump_bench.PERIOD / 4


@pytest.mark.parametrize("first_edge, period, stop", [(2e-9, 0.0, 3e-9), (2e-9, 1e-9, 1e-9), (10e-12, 1e-9, 3e-9)])
def test_grid_of_bad_input_fails(first_edge, period, stop):
    with pytest.raises(ValueError):
        pump_bench.pulse_grid(first_edge, period, stop)


# settled common mode

def test_settled_value_of_a_geometric_approach():
    # 0.40 V approached from 0.35 V, the gap halving each cycle
    samples = [0.40 - 0.05 * 0.5 ** cycle for cycle in range(4)]
    assert pump_bench.settled_value(samples) == pytest.approx(0.40)


def test_settled_value_from_above_and_already_settled():
    assert pump_bench.settled_value([0.36, 0.352, 0.3504]) == pytest.approx(0.35)
    assert pump_bench.settled_value([0.34, 0.35, 0.35]) == 0.35


def test_samples_that_only_dither_have_settled():
    # a seed at ff: 20 uV up and down about 300.55 mV
    assert pump_bench.settled_value([0.30054, 0.30056, 0.30054, 0.30056]) == 0.30056
    with pytest.raises(ValueError):
        pump_bench.settled_value([0.30054, 0.30064, 0.30054, 0.30064])


def test_zero_step_between_two_runs():
    # the step per cycle is -0.1 mV at 309 mV and +0.4 mV at 307 mV, so it crosses zero at 308.6 mV
    creeping = [0.3093, 0.3092, 0.3091, 0.3090]
    rising = [0.3065, 0.3069, 0.3073, 0.3077]
    crossing = pump_bench.zero_step_level(creeping, rising)
    assert crossing == pytest.approx(0.30905 - (-0.0001) * (0.3075 - 0.30905) / (0.0004 + 0.0001), abs=1e-9)
    assert 0.3077 < crossing < 0.30905
    assert pump_bench.zero_step_level(rising, creeping) == pytest.approx(crossing, abs=1e-9)


@pytest.mark.parametrize("first, second", [
    ([0.3093, 0.3092, 0.3091], [0.3068, 0.3067, 0.3066]),
    ([0.3093, 0.3092, 0.3091], [0.3091, 0.3090, 0.308901]),
    ([0.3093], [0.3065, 0.3069]),
    ([0.3093, float("nan")], [0.3065, 0.3069]),
])
def test_zero_step_without_a_crossing_in_reach_fails(first, second):
    with pytest.raises(ValueError):
        pump_bench.zero_step_level(first, second)


@pytest.mark.parametrize("samples", [
    [0.35, 0.36],
    [0.35, float("nan"), 0.36],
    [0.30, 0.35, 0.45],
    [0.30, 0.35, 0.32],
    [0.35, 0.35, 0.36],
])
def test_settled_value_of_bad_samples_fails(samples):
    with pytest.raises(ValueError):
        pump_bench.settled_value(samples)


def test_operating_voltage_read_from_the_print():
    text = "v(fst) = 3.543000e-01\nv(slw) = 3.541000e-01\n"
    assert pump_bench.operating_voltage(text, "fst") == pytest.approx(0.3543)
    assert pump_bench.operating_voltage(text, "slw") == pytest.approx(0.3541)


@pytest.mark.parametrize("text", ["v(slw) = 3.5e-01\n", "v(fst) = 3.5e-01\nv(fst) = 3.6e-01\n", "v(fst) = nan\n"])
def test_operating_voltage_missing_or_repeated_fails(text):
    with pytest.raises(ValueError):
        pump_bench.operating_voltage(text, "fst")


# idle drift

def test_slope_between_two_instants():
    time = np.linspace(0, 200e-9, 201)
    vdiff = 0.1 - 2e-15 * time / 1e-9 * 1e6  # -2e-9 V/ns
    assert pump_bench.slope_between(time, vdiff, 5e-9, 205e-9 - 5e-9) == pytest.approx(-2e-15 / 1e-9 * 1e6, rel=1e-6)


def test_slope_outside_the_run_fails():
    with pytest.raises(ValueError):
        pump_bench.slope_between([0.0, 1.0], [0.0, 1.0], 0.0, 2.0)


# mismatch netlist

def test_mismatch_scales_with_fins_and_repeats_with_seed():
    text = ("* cell\n.subckt demo vdd vss a y\nNone y a vss vss nmos_rvt l=20n nfin=1\n"
            "Nfour y a vdd vdd pmos_rvt l=20n nfin=4\nCw y vss {cwire}\n.ends\n")
    first = pump_bench.mismatch_netlist(text, 0.015, np.random.default_rng(3))
    again = pump_bench.mismatch_netlist(text, 0.015, np.random.default_rng(3))
    assert first == again
    draws = np.random.default_rng(3).standard_normal(2)
    shifts = [float(line.split("delvtrand=")[1]) for line in first.splitlines() if "delvtrand=" in line]
    assert shifts == pytest.approx([0.015 * draws[0], 0.015 / 2 * draws[1]], rel=1e-5)
    assert "Cw y vss {cwire}" in first and "delvtrand" not in first.splitlines()[4]


# wrdata columns

def test_read_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time i(vfst_pin) i(vslw_pin)\n 0 1e-6 2e-6\n 1e-9 3e-6 4e-6\n")
    columns = pump_bench.read_columns(path, ["time", "i(vslw_pin)"])
    assert columns["i(vslw_pin)"].tolist() == [2e-6, 4e-6]


@pytest.mark.parametrize("text", [" time i(vfst_pin)\n 0 1e-6\n 1e-9 2e-6\n", " time i(vfst_pin) i(vslw_pin)\n 0 1e-6\n 1e-9 2e-6 3e-6\n",
                                  " time i(vfst_pin) i(vslw_pin)\n"])
def test_read_columns_of_bad_file_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        pump_bench.read_columns(path, ["time", "i(vfst_pin)", "i(vslw_pin)"])


def test_read_columns_of_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        pump_bench.read_columns(tmp_path / "none.txt", ["time"])


# CPU of a deck

def test_deck_cpu_adds_every_analysis():
    log = "Total analysis time (seconds) = 1.5\nx = 2\nTotal analysis time (seconds) = 0.25\n"
    assert deck_cpu.cpu_seconds(log) == pytest.approx(1.75)


def test_deck_cpu_without_an_analysis_fails():
    with pytest.raises(ValueError):
        deck_cpu.cpu_seconds("Total elapsed time (seconds) = 3\n")


# failed runs

@pytest.mark.parametrize("log, failed", [
    ("Warning: singular matrix:  check node nup_lock_p#t\nNote: Dynamic gmin stepping completed\n", False),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.96e-09\n", True),
    ("Error: The operating point could not be simulated successfully.\n", True),
    ("singular matrix\n", True),
])
def test_failed_run_is_recognised(log, failed):
    assert bool(pump_bench.FAILED.search(log)) == failed


def test_nodesets_leave_out_held_and_internal_nodes():
    text = "ctl = 0.0000000000e+00\nxpfd.state_up = 7.0e-01\nfst = 4.79e-01\nnup_lock_p#di = 1e-3\nvdd#branch = -1e-4\n"
    assert pump_bench.nodeset_lines(text) == [".nodeset v(ctl)=0.000000000e+00", ".nodeset v(xpfd.state_up)=7.000000000e-01"]


def test_nodesets_from_a_log_without_voltages_fail():
    with pytest.raises(ValueError):
        pump_bench.nodeset_lines("Error: The operating point could not be simulated successfully.\n")



def test_start_nodesets_from_the_first_row(tmp_path):
    path = tmp_path / "nominal_start.txt"
    path.write_text(" time band0 fst xpfd.state_up n.xpfd.nup_keep_n#t vdd#branch\n"
                    " 0 1.5e-3 0.3675 0.735 0.735 -5e-3\n 1e-12 2.5e-3 0.3674 0.735 0.735 -5e-3\n")
    assert pump_bench.start_nodesets(path) == [".nodeset v(band0)=1.500000000e-03", ".nodeset v(xpfd.state_up)=7.350000000e-01"]


@pytest.mark.parametrize("text", ["", " time band0\n", " band0 pbias\n 1e-3 0.4\n", " time band0 pbias\n 0 1e-3\n",
                                  " time fst\n 0 0.3675\n"])
def test_start_nodesets_of_bad_file_fails(tmp_path, text):
    path = tmp_path / "nominal_start.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        pump_bench.start_nodesets(path)


class FailingCorner:
    """Records each deck and fails the first few runs as ngspice would."""

    def __init__(self, folder, failures):
        self.folder = folder
        self.failures = failures
        self.decks = []

    def simulate(self, name, deck, outputs):
        self.decks.append(deck)
        (self.folder / f"{name}.log").write_text("Timestep too small\n")
        if len(self.decks) <= self.failures:
            raise pump_bench.SimulationFailed(f"{name}: ngspice failed (Timestep too small)")


def fallback_decks(tmp_path, failures, nodesets):
    def make(tries):
        return f"nodesets {len(tries.get('nodesets', ()))} step {tries.get('step', pump_bench.LONGEST_STEP):.0e}"

    corner = FailingCorner(tmp_path, failures)
    pump_bench.simulate_with_fallback(corner, "seed01_m15ps", make, nodesets)
    return corner.decks


def test_fallback_starts_from_the_nodesets_then_drops_them_then_refines_the_step(tmp_path):
    nodesets = [".nodeset v(up)=0", ".nodeset v(dn)=0"]
    assert fallback_decks(tmp_path, 0, nodesets) == ["nodesets 2 step 1e-10"]
    assert fallback_decks(tmp_path, 3, nodesets) == ["nodesets 2 step 1e-10", "nodesets 0 step 1e-10", "nodesets 2 step 1e-11",
                                                     "nodesets 2 step 5e-12"]
    assert (tmp_path / "seed01_m15ps_attempt3.log").exists()


def test_fallback_without_nodesets_and_every_attempt_failing(tmp_path):
    assert fallback_decks(tmp_path, 1, []) == ["nodesets 0 step 1e-10", "nodesets 0 step 1e-11"]
    with pytest.raises(pump_bench.SimulationFailed):
        fallback_decks(tmp_path, 4, [])



class SettleCorner(FailingCorner):
    vdd = 0.7
    header = "header.spice"

    def simulate(self, name, deck, outputs):
        super().simulate(name, deck, outputs)
        return "v(fst) = 3.4e-01\nv(slw) = 3.4e-01\nband0 = 1e-3\nfst = 3.4e-01\n"


def settle_decks(tmp_path, failures, nodesets, settle_nodesets):
    corner = SettleCorner(tmp_path, failures)
    common = pump_bench.settled_common(corner, "cells.spice", "seed01_settle", nodesets, settle_nodesets)
    return common, [[line for line in deck.splitlines() if line.startswith(".nodeset")] for deck in corner.decks]


def test_settling_starts_from_another_seed_then_none_then_the_nominal_start(tmp_path):
    settle, start = [".nodeset v(up)=7.0e-01"], [".nodeset v(up)=0"]
    half = ".nodeset v(fst)=0.35"
    assert settle_decks(tmp_path, 0, start, settle) == (pytest.approx(0.34), [[half, *settle]])
    assert settle_decks(tmp_path, 2, start, settle)[1] == [[half, *settle], [half], [half, *start]]
    assert settle_decks(tmp_path, 1, start, ())[1] == [[half], [half, *start]]
    with pytest.raises(pump_bench.SimulationFailed):
        settle_decks(tmp_path, 3, start, settle)


def test_settle_start_from_a_seed_log(tmp_path):
    corner = SettleCorner(tmp_path, 0)
    (tmp_path / "seed00_settle.log").write_text("v(fst) = 3.4e-01\nfst = 3.4e-01\nxcp.nb = 2.5e-01\nvsettle#branch = 1e-6\n")
    assert pump_bench.settle_start(corner) == [".nodeset v(xcp.nb)=2.500000000e-01"]
    (tmp_path / "seed00_settle.log").write_text("Error: The operating point could not be simulated successfully.\n")
    with pytest.raises(ValueError):
        pump_bench.settle_start(corner)
    with pytest.raises(OSError):
        pump_bench.settle_start(corner, 1)

class DeckCorner:
    vdd = 0.7
    header = "header.spice"


def test_decks_load_the_oscillator_bias_with_the_ring():
    run = pump_bench.deck(DeckCorner(), "cells.spice", "seed01_p15ps", 15e-12, common=0.34)
    assert "Cring_pbias pbias 0 2.04e-13" in run and "Cring_tail tail 0 2.08e-13" in run
    assert "Vgrid grid 0 pwl(" in run and ".tran 1p 7.100000e-09 0 1.000e-10" in run
    assert "v(fst)=0.34 v(slw)=0.34" in run and "div_source 0 pulse(0.7 0 2.015000e-09" in run
    start = pump_bench.deck(DeckCorner(), "cells.spice", "nominal_start", 0.0, stop=pump_bench.START_RUN, start=True)
    assert "Cring_tail tail 0 2.08e-13" in start and "Vgrid" not in start
    assert "wrdata nominal_start.txt all" in start and ".tran 1p 1.000000e-12 0" in start
    assert "v(xpfd.state_up)=0.7 v(xpfd.state_dn)=0.7" in start

def test_mismatch_leaves_the_load_cells_nominal_and_keeps_the_draws():
    pump = ".subckt cp vdd vss a y\nNone y a vss vss nmos_rvt l=20n nfin=1\n.ends cp\n"
    load = ".SUBCKT vco_bias vdd vss a\nNwide a a vss vss nmos_slvt l=20n nfin=1274\n.ends vco_bias\n"
    later = ".subckt lpf vdd vss a\nNfour a a vdd vdd pmos_rvt l=20n nfin=4\n.ends\n"
    shifted = pump_bench.mismatch_netlist(pump + load + later, 0.015, np.random.default_rng(5), ("vco_bias",))
    alone = pump_bench.mismatch_netlist(pump + later, 0.015, np.random.default_rng(5))
    assert "Nwide a a vss vss nmos_slvt l=20n nfin=1274\n" in shifted
    assert [line for line in shifted.splitlines() if "delvtrand" in line] == [line for line in alone.splitlines() if "delvtrand" in line]
    assert shifted.count("delvtrand") == 2


def test_mismatch_goes_ahead_of_an_inline_comment():
    text = "Nsense y a vss vss nmos_slvt l=20n nfin=4 $ 4 fins: sense\n"
    shifted = pump_bench.mismatch_netlist(text, 0.015, np.random.default_rng(1))
    body, _, comment = shifted.partition(" $ ")
    assert "delvtrand=" in body and comment.strip() == "4 fins: sense"
