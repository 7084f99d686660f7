import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import pll  # noqa: E402

VDD = 0.7
EDGE = 10e-12


class Corner:
    def __init__(self, folder):
        self.folder, self.vdd, self.name, self.cpu = folder, VDD, "test", 0.0


def clock(time, rises, high):
    """A 0-to-VDD clock with linear edges of EDGE, rising at each of rises and high for high seconds."""
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise, 0.0), (rise + EDGE, VDD), (rise + high, VDD), (rise + high + EDGE, 0.0)]
    points, levels = zip(*corners)
    return np.interp(time, points, levels)


def trajectory(settle_cycles, count):
    return -1e-9 * np.exp(-np.arange(count) / settle_cycles)


def waves(settle_cycles, stop=1.5e-6, step=5e-12, carrier_frequency=pll.F_TARGET, divided_stop=None):
    """A run whose divided edge starts 1 ns early and decays by e every settle_cycles, ending just short of stop."""
    time = np.arange(0, stop - 3e-15, step)
    ref = 3e-9 + pll.T_REF * np.arange(int((stop - 3e-9) / pll.T_REF))
    errors = trajectory(settle_cycles, len(ref))
    if divided_stop is not None:
        errors = errors[ref + errors < divided_stop]
    carrier = np.arange(0, stop, 1 / carrier_frequency)
    return {
        "time": time,
        "v(ref_in)": clock(time, ref, pll.T_REF / 2),
        "v(div_out)": clock(time, ref[:len(errors)] + errors, pll.T_REF / 2),
        "v(clk_out)": clock(time, carrier, 1 / carrier_frequency / 2 - EDGE),
        "i(vdd)": np.full(time.shape, -3e-3),
        "v(xpll.fst)": np.full(time.shape, 0.36),
        "v(xpll.slw)": np.full(time.shape, 0.34),
    }


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_report_known_run(tmp_path, capsys):
    pll.report(Corner(tmp_path), waves(settle_cycles=20))
    printed = figures(capsys.readouterr().out)

    # 1 ns e^(-k/20) first stays within 10 ps at k = 93, one reference period a step
    assert printed["lock_ns"] == pytest.approx(93 * pll.T_REF * 1e9, abs=0.5)
    assert printed["power_mw"] == pytest.approx(2.1, rel=1e-3)
    assert printed["spur_dbc"] < -60
    assert printed["cm_min_v"] == pytest.approx(0.35)
    assert (tmp_path / "lock.png").exists()


def test_report_prints_no_lock_time_for_a_loop_that_never_settles(tmp_path, capsys):
    pll.report(Corner(tmp_path), waves(settle_cycles=400))
    out = capsys.readouterr().out
    assert "lock_ns" not in figures(out)
    assert "lock: none within the run" in out


def test_report_rejects_a_short_run(tmp_path):
    short = {name: values[:1000] for name, values in waves(settle_cycles=20).items()}
    with pytest.raises(ValueError):
        pll.report(Corner(tmp_path), short)


@pytest.mark.parametrize("change", [{"divided_stop": 1e-6}, {"carrier_frequency": 14 * pll.F_REF}],
                         ids=["divided clock stops", "divider counts 14"])
def test_report_prints_no_lock_time_for_lock_that_is_not_lock(tmp_path, capsys, change):
    pll.report(Corner(tmp_path), waves(settle_cycles=20, **change))
    printed = figures(capsys.readouterr().out)
    assert "lock_ns" not in printed
    if "carrier_frequency" in change:
        assert printed["freq_error_ppm"] == pytest.approx(-125000, rel=1e-3)
    else:
        assert abs(printed["freq_error_ppm"]) < 1


def test_report_compares_the_model(tmp_path, capsys):
    # a model that settles twice as fast: the largest gap is at k = 28, 1 ns (e^(-k/40) - e^(-k/20))
    pll.report(Corner(tmp_path), waves(settle_cycles=40), model=lambda cycles: trajectory(20, cycles))
    printed = figures(capsys.readouterr().out)
    gap = max(np.exp(-k / 40) - np.exp(-k / 20) for k in range(200))
    assert printed["step_error_pct"] == pytest.approx(100 * gap, abs=0.2)
    assert printed["freq_error_ppm"] == pytest.approx(0, abs=1)


def test_report_prints_no_agreement_when_the_model_misses_an_edge(tmp_path, capsys):
    pll.report(Corner(tmp_path), waves(settle_cycles=20),
               model=lambda cycles: np.append(trajectory(20, cycles - 1), np.nan))
    printed = figures(capsys.readouterr().out)
    assert "step_error_pct" not in printed
    assert "lock_ns" in printed


RC_DECK = """* rc segments
V1 a 0 pulse(0 0.7 0 10p 10p 0.5n 1n)
R1 a b 1k
C1 b 0 1p
.save v(ref_in) v(div_out) v(clk_out) i(vdd) v(xpll.fst) v(xpll.slw)
Vref ref_in 0 0
Vdiv div_out 0 0
Vclk clk_out 0 0
Vdd vdd 0 0.7
Rfst xpll.fst 0 1k
Rslw xpll.slw 0 1k
.tran 1p 20n 0 5p
.end
"""


def segment_corner(folder):
    corner = Corner(folder)
    corner.simulate_in_segments = pll.Corner.simulate_in_segments.__get__(corner)
    corner._segments = pll.Corner._segments.__get__(corner)
    return corner


def test_run_in_segments_pauses_and_resumes(tmp_path):
    stops = []

    def next_stop(waves):
        stops.append(waves["time"][-1])
        return 12e-9 if len(stops) == 1 else None

    waves = segment_corner(tmp_path).simulate_in_segments("rc", RC_DECK, "rc.txt", 5e-9, next_stop)
    assert stops[0] == pytest.approx(5e-9, abs=10e-12)
    assert stops[1] == pytest.approx(12e-9, abs=10e-12)
    assert waves["time"][-1] == pytest.approx(12e-9, abs=10e-12)
    assert waves["time"][0] == 0


def test_run_in_segments_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(pll.SimulationFailed):
        segment_corner(tmp_path).simulate_in_segments("rc", RC_DECK.replace("R1 a b 1k", "R1 a b"), "rc.txt", 5e-9,
                                                      lambda waves: None)



def settled_lock(waves_run):
    """Lock edge of a waves() run with settle_cycles = 20: the edge after the last one off its settled mean by over 10 ps."""
    end = waves_run["time"][-1]
    count = int((end - 3e-9 - pll.T_REF / 2) / pll.T_REF) + 1
    errors = trajectory(20, count)
    outside = np.flatnonzero(np.abs(errors - errors[-pll.SETTLED_CYCLES:].mean()) > 10e-12)
    return 3e-9 + (outside[-1] + 1) * pll.T_REF + EDGE / 2


@pytest.mark.parametrize("stop", [500e-9, 610e-9])
def test_next_stop_is_the_lock_edge_and_its_held_cycles(stop):
    run = waves(settle_cycles=20, stop=stop)
    wanted = settled_lock(run) + (pll.HOLD_CYCLES + pll.SPARE_CYCLES) * pll.T_REF
    assert wanted > stop
    assert pll.next_stop(Corner(None), run, 3e-9 + pll.RUN_LIMIT) == pytest.approx(wanted, abs=1e-12)


def test_next_stop_ends_a_run_that_holds_its_cycles():
    run = waves(settle_cycles=20, stop=700e-9)
    assert settled_lock(run) + (pll.HOLD_CYCLES + pll.SPARE_CYCLES) * pll.T_REF < 700e-9
    assert pll.next_stop(Corner(None), run, 3e-9 + pll.RUN_LIMIT) is None


def test_next_stop_extends_a_run_without_lock():
    run = waves(settle_cycles=1000, stop=500e-9)
    end = run["time"][-1]
    assert pll.next_stop(Corner(None), run, 3e-9 + pll.RUN_LIMIT) == pytest.approx(end + pll.EXTENSION)
    assert pll.next_stop(Corner(None), run, end + 20e-9) == pytest.approx(end + 20e-9)


class StartCorner(Corner):
    """Runs the start in segments on a made-up divided clock, rising at each of rises, and keeps each pause."""

    def __init__(self, rises):
        super().__init__(None)
        self.rises, self.stops = rises, []

    def simulate_in_segments(self, name, deck, save, stop, next_stop):
        while stop is not None:
            time = np.arange(0, stop + 5e-12, 5e-12)
            waves = {"time": time, "v(div_out)": clock(time, self.rises, 0.8e-9)}
            self.stops.append(time[-1])
            stop = next_stop(waves)
        return waves


@pytest.mark.parametrize("rises, stops", [([2.118e-9], [2.5e-9]), ([0.2e-9, 3.2e-9], [2.5e-9, 3.0e-9, 3.5e-9])])
def test_start_stops_at_the_first_pause_past_the_divided_edge(monkeypatch, rises, stops):
    monkeypatch.setattr(pll, "loop_deck", lambda *args, **keywords: "deck")
    corner = StartCorner(rises)
    assert pll.first_divided_edge(corner, 4, 0.0) == pytest.approx(rises[-1] + EDGE / 2, abs=1e-15)
    assert corner.stops == pytest.approx(stops, abs=6e-12)


def test_start_without_a_divided_edge_after_the_release_fails(monkeypatch):
    monkeypatch.setattr(pll, "loop_deck", lambda *args, **keywords: "deck")
    corner = StartCorner([0.5e-9])
    with pytest.raises(pll.SimulationFailed):
        pll.first_divided_edge(corner, 4, 0.0)
    assert corner.stops[-1] == pytest.approx(pll.FIRST_EDGE_RUN, abs=6e-12)

def straight_parameters(kvco=3.2e9):
    import loop_model

    volts = [-0.2, -0.1, 0.0, 0.1, 0.2]
    table = [[(8 + 2 * band) * 300e6 + kvco * v for v in volts] for band in range(8)]
    return loop_model.LoopParameters(f_ref=300e6, icp_unit=0.5e-6, r=17.5e3, c1=5.7e-12, c2=5.7e-12 / 21,
                                     band_vdiff=volts, band_freq=table, div_delay=100e-12, v2i_pole=6e9)


def step_model(params, band=4, vdiff=0.0):
    model = lambda cycles: None
    model.params, model.band, model.vdiff = params, band, vdiff
    return model


@pytest.mark.parametrize("scale", [0.8, 1.25])
def test_step_fit_prints_both_fc_and_their_ratio(capsys, scale):
    import linear

    model = step_model(straight_parameters())
    gain = pll.step_gain(model)
    # 32 x 0.5 uA and 3.2 GHz/V at N = 16, with the sampling delay and the divider's 100 ps
    assert gain.icp == pytest.approx(16e-6) and gain.kvco == pytest.approx(3.2e9)
    assert gain.delay == pytest.approx(1 / 600e6 + 100e-12)
    faster = linear.LoopGain(icp=gain.icp * scale, kvco=gain.kvco, n=16, r=gain.r, c1=gain.c1, c2=gain.c2,
                             v2i_pole=gain.v2i_pole, delay=gain.delay)
    measured = -30e-12 * linear.step_response(faster, 120)[:, 0] + 2e-12
    predicted = -30e-12 * linear.step_response(gain, 120)[:, 0]
    pll.step_fit(model, measured, predicted)
    printed = figures(capsys.readouterr().out)
    assert printed["step_fc_mhz_transistor"] == pytest.approx(faster.unity_gain() / 1e6, rel=2e-3)
    assert printed["step_fc_mhz_model"] == pytest.approx(gain.unity_gain() / 1e6, rel=2e-3)
    assert printed["step_fc_ratio"] == pytest.approx(faster.unity_gain() / gain.unity_gain(), rel=3e-3)


def test_step_fit_of_a_broken_response_prints_no_figures(capsys):
    model = step_model(straight_parameters())
    measured = np.full(120, np.nan)
    pll.step_fit(model, measured, np.zeros(120))
    printed = figures(capsys.readouterr().out)
    assert not any(name.startswith("step_fc") for name in printed)


def pwl_points(text):
    body = text.split("pwl(", 1)[1].rstrip(")")
    numbers = [float(word) for line in body.splitlines() for word in line.lstrip("+ ").split()]
    return np.array(numbers).reshape(-1, 2)


def test_reference_edges_move_by_the_step_from_its_time():
    text = pll.reference_source(VDD, 1e-9, 1e-9 + 5 * pll.T_REF, step_at=1e-9 + 2.5 * pll.T_REF, step=30e-12)
    points = pwl_points(text)
    rises = points[1::4, 0]
    expected = 1e-9 + pll.T_REF * np.arange(5) + np.array([0, 0, 0, 30e-12, 30e-12])
    assert rises == pytest.approx(expected, abs=1e-15)
    assert np.all(np.diff(points[:, 0]) > 0)
    assert set(points[:, 1]) == {0.0, VDD}


def test_reference_without_a_step_is_a_pulse_train():
    assert pll.reference_source(VDD, 1e-9, 1e-6).startswith("Vref ref_drive 0 pulse(0 0.7 1e-09 20p 20p")
