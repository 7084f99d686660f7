import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))
import blocks  # noqa: E402
import model_bench  # noqa: E402

VOLTS = np.array(blocks.VDIFF_POINTS)


def test_ring_frequency_in_each_window():
    time = np.arange(0, 6e-9, 1e-12)
    frequency = np.where(time < 3e-9, 4.0e9, 5.0e9)
    phase = np.cumsum(frequency) * 1e-12
    waves = np.sin(2 * np.pi * phase)
    first, second = blocks.frequencies(time, waves, [(0.5e-9, 2.9e-9), (3.5e-9, 5.9e-9)])
    assert first == pytest.approx(4.0e9, rel=1e-3)
    assert second == pytest.approx(5.0e9, rel=1e-3)


def test_ring_that_stops_fails():
    time = np.arange(0, 6e-9, 1e-12)
    waves = np.where(time < 3e-9, np.sin(2 * np.pi * 4e9 * time), 0.2)
    with pytest.raises(ValueError):
        blocks.frequencies(time, waves, [(0.5e-9, 2.9e-9), (3.5e-9, 5.9e-9)])


def test_staircase_holds_each_vdiff():
    fst, slw, windows, stop = blocks.steps([-0.2, 0.0, 0.2], 0.5e-9, [1e-9, 1e-9, 1e-9], 1e-9, 0.7)
    assert windows == [(pytest.approx(1.5e-9), pytest.approx(2.5e-9)), (pytest.approx(3.0e-9), pytest.approx(4.0e-9)),
                       (pytest.approx(4.5e-9), pytest.approx(5.5e-9))]
    assert stop == pytest.approx(5.5e-9)
    assert fst.startswith("pwl(0.0000e+00 0.25000") and slw.startswith("pwl(0.0000e+00 0.45000")


def test_lock_point_on_a_known_curve():
    hertz = 4.8e9 + 3e9 * VOLTS - 2e9 * VOLTS ** 2
    vdiff, slope, reaches = model_bench.lock_point(VOLTS, hertz, 4.9e9)
    assert reaches
    assert 4.8e9 + 3e9 * vdiff - 2e9 * vdiff ** 2 == pytest.approx(4.9e9)
    assert slope == pytest.approx(3e9 - 4e9 * vdiff)


def test_lock_point_out_of_reach_is_flagged():
    hertz = 4.0e9 + 1e9 * VOLTS
    vdiff, slope, reaches = model_bench.lock_point(VOLTS, hertz, 4.8e9)
    assert not reaches and vdiff == 0.2 and slope == pytest.approx(1e9)


@pytest.mark.parametrize("order", [1, -1])
def test_band_nearest_the_target(order):
    centres = [2.3e9, 2.8e9, 3.4e9, 3.9e9][::order]
    expected = 1 if order == 1 else 2
    assert model_bench.lock_band(centres, 2.9e9) == expected


@pytest.mark.parametrize("order", [1, -1])
def test_worst_logic_times_in_both_orders(order):
    results = {
        "model_lock_n8": {"passed": True, "lock_us": 1.2, "relock_us": None, "detail": ""},
        "model_lock_n16": {"passed": True, "lock_us": 2.1, "relock_us": None, "detail": ""},
        "model_relock_n8_to_n10": {"passed": True, "lock_us": 1.2, "relock_us": 0.9, "detail": ""},
        "model_relock_n16_to_n14": {"passed": True, "lock_us": 2.1, "relock_us": 0.4, "detail": ""},
    }
    names = list(results)[::order]
    worst, misses = model_bench.logic_figures(results, names)
    assert worst["lock_us"] == (2.1, "model_lock_n16")
    assert worst["relock_us"] == (0.9, "model_relock_n8_to_n10")
    assert misses == []


def test_a_case_without_lock_or_result_is_a_miss():
    results = {"model_lock_n8": {"passed": False, "lock_us": None, "relock_us": None, "detail": "cal_fail"},
               "model_lock_n10": {"passed": True, "lock_us": float("nan"), "relock_us": None, "detail": ""}}
    worst, misses = model_bench.logic_figures(results, ["model_lock_n8", "model_lock_n10", "model_lock_n12"])
    assert worst == {}
    assert len(misses) == 3


def test_device_area_of_a_small_hierarchy(tmp_path):
    (tmp_path / "leaf.sp").write_text(".subckt leaf a b\nN1 a b 0 0 nmos_rvt l=20n nfin=2 $ two\n"
                                      "C1 a 0 {cwire}\n.ends leaf\n")
    (tmp_path / "top.sp").write_text(".subckt top a\nx1 a a leaf\nx2 a a leaf\nN9 a a 0 0 pmos_rvt l=20n nfin=4\n.ends top\n")
    devices, children = model_bench.instance_fins(tmp_path)
    unit = model_bench.FIN_PITCH * 2 * model_bench.GATE_PITCH
    assert model_bench.device_area("top", devices, children) == pytest.approx(unit * (2 * 4 + 6))
    with pytest.raises(ValueError):
        model_bench.device_area("nokit", devices, children)


def test_device_without_fins_fails(tmp_path):
    (tmp_path / "bad.sp").write_text(".subckt bad a\nN1 a a 0 0 nmos_rvt l=20n\n.ends bad\n")
    with pytest.raises(ValueError):
        model_bench.instance_fins(tmp_path)


def test_generated_cases_read_in_the_logic_bench(tmp_path):
    import logic_cases
    files = model_bench.write_cases(tmp_path, "ss")
    loaded = logic_cases.load_all(files)
    assert {case.name for case in loaded} == {path.stem for path in files}
    assert sum(case.scenario == "lock" for case in loaded) == 5
    assert sum(case.scenario == "relock" for case in loaded) == 8


def test_pole_of_a_single_pole_response():
    frequency = np.geomspace(1e6, 1e11, 201)
    response = np.abs(0.09 / (1 + 1j * frequency / 2e9))
    assert blocks.minus_3db(frequency, response) == pytest.approx(2e9, rel=0.01)


def test_response_that_never_falls_fails():
    frequency = np.geomspace(1e6, 1e11, 201)
    with pytest.raises(ValueError):
        blocks.minus_3db(frequency, np.ones_like(frequency))
    with pytest.raises(ValueError):
        blocks.minus_3db(frequency[:1], np.ones(1))


class FakeCorner:
    def __init__(self, folder, log, failure):
        self.folder, self.log, self.failure = folder, log, failure

    def simulate(self, name, deck):
        (self.folder / f"{name}.log").write_text(self.log)
        if self.failure:
            raise blocks.SimulationFailed(self.failure)
        return self.log


GMIN_LOG = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node n.x1.nd#di\n\n"
            "Note: Dynamic gmin stepping completed\nup_ps = 2.3e+02\n")


def test_gmin_warning_that_completes_is_no_failure(tmp_path):
    corner = FakeCorner(tmp_path, GMIN_LOG, "pfd: ngspice failed (singular matrix)")
    assert "up_ps" in blocks.simulate_past_gmin_warning(corner, "pfd", "")


@pytest.mark.parametrize("log, failure", [
    (GMIN_LOG.replace("Dynamic gmin stepping completed", "gmin stepping failed"), "pfd: ngspice failed (singular matrix)"),
    (GMIN_LOG + "doAnalyses: TRAN:  Timestep too small\n", "pfd: ngspice failed (singular matrix)"),
    (GMIN_LOG, "pfd: ngspice failed (Timestep too small)"),
])
def test_other_failures_still_fail(tmp_path, log, failure):
    with pytest.raises(blocks.SimulationFailed):
        blocks.simulate_past_gmin_warning(FakeCorner(tmp_path, log, failure), "pfd", "")


# pulsed pump current on nominal devices

class PulsedCorner:
    def __init__(self, folder):
        self.netlist = folder / "cells.spice"
        self.netlist.write_text("* cells\n")
        self.cpu = 10.0


def pulsed_bench(monkeypatch, tmp_path, charges, failure=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_SIGMA_VT1", "0.015")

    def seed_error(corner, seed, base, nodesets):
        assert seed == 0 and base == "* cells\n"
        corner.cpu += 20.0
        if failure:
            raise failure
        return 1e-12, charges, 0.34

    monkeypatch.setattr(blocks.pump_bench, "nominal_nodesets", lambda corner: [])
    monkeypatch.setattr(blocks.pump_bench, "seed_error", seed_error)


def test_pulsed_current_is_the_slope_of_charge_against_offset(monkeypatch, tmp_path):
    # 16.5 uA of slope with a 2 ps static error
    charges = [16.5e-6 * (offset - 2e-12) for offset in blocks.pump_bench.OFFSETS]
    pulsed_bench(monkeypatch, tmp_path, charges)
    corner = PulsedCorner(tmp_path)
    current, common = blocks.pulsed_pump_current(corner)
    assert current == pytest.approx(16.5e-6, rel=1e-9) and common == 0.34
    assert corner.cpu == pytest.approx(30.0)


@pytest.mark.parametrize("charges, failure", [
    ([1e-16, -1e-16], None),
    ([1e-16, float("nan")], None),
    ([0.0, 0.5e-15], blocks.pump_bench.SimulationFailed("seed00_p15ps: ngspice failed (Timestep too small)")),
])
def test_pulsed_current_that_falls_or_fails_raises(monkeypatch, tmp_path, charges, failure):
    pulsed_bench(monkeypatch, tmp_path, charges, failure)
    corner = PulsedCorner(tmp_path)
    with pytest.raises(blocks.SimulationFailed):
        blocks.pulsed_pump_current(corner)
    assert corner.cpu == pytest.approx(30.0)


# pump codes from the logic
def straight_maps():
    """Bands 0.6 GHz apart from 2.4 GHz, 3 GHz/V each, so N = 8 + 2b locks in band b at Vdiff 0."""
    table = [[(2.4e9 + 0.6e9 * band) + 3e9 * v for v in VOLTS] for band in range(8)]
    return {factor: table for factor in model_bench.SPREAD}, {factor: 0.5e-6 for factor in model_bench.SPREAD}


def codes_of(rule):
    return {(n, band): rule(n, band) for n in model_bench.N_VALUES for band in range(8)}


def test_loop_cases_take_the_logic_codes():
    maps, units = straight_maps()
    plain = model_bench.loop_cases(maps, units, 60e-12, 5e9)
    same = model_bench.loop_cases(maps, units, 60e-12, 5e9, codes_of(lambda n, band: 2 * n))
    assert [case["fc"] for case in plain] == [case["fc"] for case in same]
    case = next(case for case in same if case["n"] == 16 and case["res_factor"] == 1.0 and case["cap_factor"] == 1.0)
    assert case["band"] == 4 and case["code"] == 32 and case["icp"] == pytest.approx(16e-6)
    assert case["kvco"] == pytest.approx(3e9, rel=1e-6)

    doubled = model_bench.loop_cases(maps, units, 60e-12, 5e9, codes_of(lambda n, band: 4 * n))
    for low, high in zip(same, doubled):
        assert high["fc"] > 1.5 * low["fc"]

    # one wrong trim entry moves the cases of that band alone
    wrong = model_bench.loop_cases(maps, units, 60e-12, 5e9,
                                   codes_of(lambda n, band: 2 * n + (6 if band == 2 else 0)))
    for good, bad in zip(same, wrong):
        assert (bad["fc"] > 1.1 * good["fc"]) == (good["band"] == 2)


def table_result(**changes):
    table = {str(n): [n + band for band in range(8)] for n in model_bench.N_VALUES}
    result = {"passed": True, "lock_us": None, "relock_us": None, "detail": "", "icp_table": table}
    result.update(changes)
    return {"pump_codes": result}


def test_code_table_known_answer():
    codes = model_bench.code_table(table_result())
    assert len(codes) == 40
    assert codes[(8, 0)] == 8 and codes[(16, 7)] == 23 and codes[(10, 3)] == 13


@pytest.mark.parametrize("results", [
    {},
    table_result(passed=False),
    table_result(icp_table=None),
    table_result(icp_table={str(n): [n] * 8 for n in (8, 10, 12, 14)}),
    table_result(icp_table={str(n): [n] * 7 for n in model_bench.N_VALUES}),
    table_result(icp_table={str(n): [64] * 8 for n in model_bench.N_VALUES}),
    table_result(icp_table={str(n): [True] * 8 for n in model_bench.N_VALUES}),
    table_result(icp_table={str(n): ["16"] * 8 for n in model_bench.N_VALUES}),
])
def test_missing_or_garbled_code_table_fails(results):
    with pytest.raises(blocks.SimulationFailed):
        model_bench.code_table(results)


def test_codes_read_from_the_rtl_follow_the_trim_table(tmp_path):
    # the registers case holds the table that the register map gives; this runs the RTL in Icarus
    import logic_cases
    trim = logic_cases.load(ROOT / "tests" / "cases" / "logic" / "registers.toml").icp_trim

    class Corner:
        folder, cpu = tmp_path, 0.0

    corner = Corner()
    codes = model_bench.pump_codes(corner)
    for (n, band), code in codes.items():
        # 2N x trim / 32, halves rounded up
        assert code == min(63, (2 * n * trim[band] + 16) // 32)
    assert codes[(16, 0)] == trim[0] and codes[(16, 7)] == trim[7]
    assert corner.cpu > 0


@pytest.mark.parametrize("gain", [1.5e9, -0.4e9])
def test_common_mode_gain_from_two_runs(monkeypatch, gain):
    class Corner:
        vdd = 0.7

    seen = []

    def frequency(corner, band, vdiff, common):
        seen.append((band, vdiff, common))
        return 4.8e9 + 3e9 * vdiff + gain * (common - 0.35)

    monkeypatch.setattr(model_bench, "common_mode_frequency", frequency)
    assert model_bench.common_mode_gain(Corner(), 4, -0.036) == pytest.approx(gain, rel=1e-6)
    assert sorted(seen) == [(4, -0.036, pytest.approx(0.34)), (4, -0.036, pytest.approx(0.36))]


class TimingCorner:
    """Answers the oscillator's run with a log of its two crossing times, or fails as ngspice would."""

    def __init__(self, log, failure=None):
        self.vdd, self.log, self.failure, self.decks = 0.7, log, failure, []

    def simulate(self, name, deck):
        self.decks.append((name, deck))
        if self.failure:
            raise blocks.SimulationFailed(self.failure)
        return self.log


def test_common_mode_frequency_from_the_short_run(monkeypatch):
    monkeypatch.setattr(model_bench, "vco_deck", lambda corner, band, vdiff, stop, common: f"stop {stop} cm {common}")
    monkeypatch.setattr(model_bench, "vco_frequency", lambda *args: pytest.fail("the short run was enough"))
    corner = TimingCorner("t_first             =   1.00000e-09\nt_last              =   2.60000e-09\n")
    # 8 cycles in 1.6 ns
    assert model_bench.common_mode_frequency(corner, 4, -0.0383, 0.36) == pytest.approx(5e9)
    assert corner.decks == [("vco_b4_m0038_cm360", f"stop {model_bench.COMMON_RUN} cm 0.36")]


@pytest.mark.parametrize("log, failure", [
    ("t_first = 1.0e-09\n", None),
    ("t_first = 2.6e-09\nt_last = 1.0e-09\n", None),
    ("", "vco_b4_p0020_cm340: ngspice failed (Error: measure t_last out of interval)"),
])
def test_common_mode_frequency_falls_back_to_the_longer_runs(monkeypatch, log, failure):
    monkeypatch.setattr(model_bench, "vco_deck", lambda *args: "deck")
    monkeypatch.setattr(model_bench, "vco_frequency", lambda corner, band, vdiff, common: 4.7e9 + band + common)
    assert model_bench.common_mode_frequency(TimingCorner(log, failure), 4, 0.02, 0.34) == 4.7e9 + 4 + 0.34


def test_pfd_run_reads_the_second_pair_before_the_clocks_fall():
    class Corner:
        vdd = 0.7

        def includes(self):
            return "* cells"

    deck = blocks.pfd_deck(Corner(), -200e-12)
    stop = float(re.search(r"(?m)^\.tran 2p (\S+)$", deck)[1])
    windows = re.findall(r"integ .* from=(\S+) to=(\S+)", deck)
    reads = [float(value) for value in re.findall(r"find .* at=(\S+)", deck)]
    period, first = 1 / 300e6, 1.2e-9
    second = first + period
    assert len(windows) == 2 and len(reads) == 2 and len(set(reads)) == 1
    # the window opens after the first pair, holds the whole of the second and ends where the flags are read
    for begin, end in windows:
        assert first + 0.3e-9 < float(begin) < second - 0.3e-9 and float(end) == pytest.approx(reads[0], abs=1e-13)
    assert second + 200e-12 + 300e-12 < reads[0] < stop < second + period / 2 - 100e-12
