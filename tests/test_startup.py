import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import startup  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "startup"
VDD = 0.7


def log_text():
    return (CASES / "ctrl_lock.log").read_text()


def test_decode_reads_buses_most_significant_first():
    values = startup.decode("0000010001110011100101")
    assert values["icp"] == 35 and values["band"] == 4 and values["m"] == 7
    assert values["locked"] == 1 and values["out_en"] == 1
    assert values["pd"] == values["preset"] == values["hold"] == values["div_rst"] == 0
    # one bit apart at each end of the icp bus
    assert startup.decode("0000000000100000000000")["icp"] == 1
    assert startup.decode("0000010000000000000000")["icp"] == 32


@pytest.mark.parametrize("bits", ["", "000001000111001110010", "00000100011100111001011", "000001000111001110010x"])
def test_decode_refuses_a_vector_of_the_wrong_shape(bits):
    with pytest.raises(startup.StartupError):
        startup.decode(bits)


def test_sequence_known_answer():
    events, calibrations = startup.read_log(log_text())
    assert len(events) == 6 and len(calibrations) == 1
    figures = startup.sequence(events, calibrations, startup.RELEASE)
    release_us = startup.RELEASE * 1e6
    assert figures["lock_us"] == pytest.approx(2.4 - release_us, abs=1e-9)
    assert figures["closed_us"] == pytest.approx(2.0 - release_us, abs=1e-9)
    assert figures["band"] == 4 and figures["band_closed"] == 4 and figures["icp"] == 35
    assert (figures["count_high"], figures["count_low"], figures["difference"]) == (120, 83, 37)


def test_sequence_without_lock_reports_none_and_the_last_codes():
    lines = [line for line in log_text().splitlines() if "state=8" not in line]
    events, calibrations = startup.read_log("\n".join(lines))
    figures = startup.sequence(events, calibrations, startup.RELEASE)
    assert figures["lock_us"] is None and figures["band"] == 4 and figures["icp"] == 35


def test_a_calibration_after_the_loop_closed_is_not_the_start_ups():
    text = log_text() + "ctrl 2600000.0 cal high=130 low=80 band=5\n"
    figures = startup.sequence(*startup.read_log(text), startup.RELEASE)
    assert figures["difference"] == 37


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "ctrl 19333.4 state=1 out=11001011010000111100\n",
    "ctrl 19333.4 state=one out=1100101101000011110010\n",
    "ctrl 19333.4 state=1 out=1100101101000011110010\nngspice says hello\n",
    "ctrl 19333.4 state=1 out=1100101101000011110010\nctrl 19000.0 state=2 out=1100101101000011110010\n",
    "ctrl 19333.4 state=1 out=1100101101000011110010\nctrl 20000.0 bus_error\n",
    "ctrl 1500000.0 cal high=120 low=83 band=4\n",
])
def test_read_log_refuses_missing_or_garbled_lines(text):
    with pytest.raises(startup.StartupError):
        startup.read_log(text)


def test_pll_top_ports_follow_continuations():
    text = ("* top\n.subckt pll_top vdd vss ref_in pd preset tapp tapn hold\n+ icp0 icp1 div_rst\n"
            "xbias vdd vss pd a b bias\n.ends pll_top\n")
    ports = startup.pll_top_ports(text)
    assert ports == ["vdd", "vss", "ref_in", "pd", "preset", "tapp", "tapn", "hold", "icp0", "icp1", "div_rst"]
    assert startup.controls(ports) == ["pd", "preset", "tapp", "tapn", "hold", "icp1", "icp0", "div_rst"]
    assert "tapp" not in startup.controls([port for port in ports if not port.startswith("tap")])


def test_pll_top_ports_refuses_a_file_without_the_subcircuit():
    with pytest.raises(startup.StartupError):
        startup.pll_top_ports("* nothing here\n.subckt pll_other a b\n.ends\n")


def test_the_cells_pll_top_has_every_port_driven():
    ports = startup.pll_top_ports()
    outputs = {"ref_in", "clk_out", "div_out", "early", "late", "vdd", "vss"}
    assert set(ports) - outputs == set(startup.controls(ports))


def steps(time, edges, high=0.5e-9):
    """A 0-to-VDD signal high for high after each edge, with 10 ps ramps."""
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, np.clip((time - edge) / 10e-12, 0, 1) * np.clip((edge + high + 10e-12 - time) / 10e-12, 0, 1))
    return value * VDD


def test_locked_edge_is_the_first_rise_after_the_release():
    time = np.arange(0, 3e-6, 5e-12)
    locked = np.where(time > 2.0e-6, VDD, 0.0) * np.clip((time - 2.0e-6) / 20e-12, 0, 1)
    # a glitch before the release does not count
    locked = np.maximum(locked, steps(time, [5e-9], 0.1e-9))
    edge = startup.locked_edge({"time": time, "v(locked)": locked}, VDD)
    assert edge == pytest.approx(2.0e-6 + 10e-12, abs=2e-12)
    assert startup.locked_edge({"time": time, "v(locked)": np.zeros_like(time)}, VDD) is None


def test_model_result_known_answer():
    results = json.loads((CASES / "model_results.json").read_text())
    model = startup.model_result(results, "lock_n16_tt")
    assert model["lock_us"] == pytest.approx(1.25667, abs=1e-5) and model["band"] == 4


def test_model_result_refuses_a_missing_failed_or_unreadable_case():
    results = json.loads((CASES / "model_results.json").read_text())
    with pytest.raises(startup.StartupError):
        startup.model_result(results, "lock_n16_ss")
    failed = {"lock_n16_tt": {**results["lock_n16_tt"], "passed": False}}
    with pytest.raises(startup.StartupError):
        startup.model_result(failed, "lock_n16_tt")
    garbled = {"lock_n16_tt": {**results["lock_n16_tt"], "detail": "locked somewhere"}}
    with pytest.raises(startup.StartupError):
        startup.model_result(garbled, "lock_n16_tt")


def test_gap_is_signed_against_the_model():
    assert startup.gap_pct(2.4, 2.0) == pytest.approx(20.0)
    assert startup.gap_pct(2.0, 2.4) == pytest.approx(-16.667, abs=1e-3)
    for measured, model in ((float("nan"), 2.0), (2.0, 0.0)):
        with pytest.raises(startup.StartupError):
            startup.gap_pct(measured, model)


def test_handover_passes_once_the_rtl_pd_has_fallen():
    events, _ = startup.read_log(log_text())
    # pd falls on the line at 22.667 ns
    startup.check_handover(events, 24e-9)
    startup.check_handover(events, 22.6667e-9)


@pytest.mark.parametrize("handover", [19e-9, 21e-9, 22.6e-9])
def test_handover_fails_while_the_rtl_still_holds_pd_or_has_no_line(handover):
    events, _ = startup.read_log(log_text())
    with pytest.raises(startup.StartupError):
        startup.check_handover(events, handover)


def test_handover_fails_if_pd_rose_again_before_it():
    text = log_text().replace("ctrl 26000.0 state=1 out=0", "ctrl 26000.0 state=1 out=1")
    events, _ = startup.read_log(text)
    startup.check_handover(events, 24e-9)
    with pytest.raises(startup.StartupError):
        startup.check_handover(events, 27e-9)


class DeckCorner:
    vdd = VDD
    name = "tt_0p70v_25c"

    def __init__(self, folder):
        self.folder = folder

    def includes(self, *parents):
        return "* includes"


def test_deck_starts_the_bias_up_and_gates_pd_alone(tmp_path, monkeypatch):
    monkeypatch.setattr(startup.pll, "bias_preset", lambda corner, parent="": f".ic v({parent}xbias.ng)=0.23")
    deck = startup.startup_deck(DeckCorner(tmp_path), 1e-6).splitlines()
    assert f"Vdd vdd 0 {VDD}" in deck and ".ic v(xpll.xbias.ng)=0.23" in deck
    # the load on clk_out is a gate, and the extracted kit buffer is left out
    assert not any("BUFx4" in line.split("$")[0] or line.startswith("xload") for line in deck)
    assert sum(line.startswith("Nload_") and " clk_out " in line for line in deck) == 2
    gated = [line for line in deck if line.startswith("B") and "pd_gate" in line]
    assert gated == [f"Bpd pd_drive 0 v=v(l_pd)*v(vdd)*v(pd_gate)"]
    gate = next(line for line in deck if line.startswith("Vpd_gate"))
    assert f"0 0 {startup.PD_HANDOVER:.6e} 0 " in gate
    assert startup.RELEASE < startup.PD_HANDOVER < startup.RELEASE + 10 * startup.T_REF


RC_DECK = """* rc segments
V1 a 0 pulse(0 0.7 0 10p 10p 0.5n 1n)
R1 a b 1k
C1 b 0 1p
.tran 1p 20n 0 5p
.end
"""


def segment_corner(folder):
    corner = object.__new__(startup.pll.Corner)
    corner.folder, corner.cpu = folder, 0.0
    return corner


def test_the_loop_driver_runs_our_vectors_and_setup(tmp_path):
    stops = []

    def next_stop(waves):
        stops.append(waves["time"][-1])
        return 12e-9 if len(stops) == 1 else None

    waves = segment_corner(tmp_path).simulate_in_segments("rc", RC_DECK, "rc.txt", 5e-9, next_stop,
                                                          saved=("v(b)",), setup="set num_threads=1\nset xtrtol=7\n")
    assert set(waves) == {"time", "v(b)"}
    assert stops == [pytest.approx(5e-9, abs=10e-12), pytest.approx(12e-9, abs=10e-12)]
    # the RC's 1 ns time constant against a 0.5 ns pulse: b stays well inside the rails
    assert 0.1 < waves["v(b)"][-1000:].max() < 0.6
    assert "set xtrtol=7" in (tmp_path / "rc.log").read_text()


@pytest.mark.parametrize("saved, setup", [(("v(nowhere)",), ""), (("v(b)",), "set_nothing_at_all\n")])
def test_the_loop_driver_fails_on_a_missing_vector_or_a_bad_command(tmp_path, saved, setup):
    with pytest.raises(startup.pll.SimulationFailed):
        segment_corner(tmp_path).simulate_in_segments("rc", RC_DECK, "rc.txt", 5e-9, lambda waves: None,
                                                      saved=saved, setup=setup)
