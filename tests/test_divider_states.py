"""Counting divm's states off its cycle from the divider_states waveforms."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import divider_states  # noqa: E402

VDD = 0.7
PERIOD = 1 / 2.4e9
STEP = PERIOD / 40


def square(time, rises, width):
    """vdd from each rise for width, with 5 ps edges."""
    value = np.zeros_like(time)
    for rise in rises:
        value = np.maximum(value, np.clip((time - rise) / 5e-12 + 0.5, 0, 1) * np.clip((rise + width - time) / 5e-12 + 0.5, 0, 1))
    return VDD * value


def waveforms(m, outs=None, clocks=None):
    """Clock rising at (k + 0.5) periods; every out rises 60 ps after every (m + 1)-th clock unless given."""
    clocks = divider_states.SETTLE_CLOCKS + divider_states.PERIODS * (m + 1) + 1 if clocks is None else clocks
    time = np.arange(0, (clocks + 0.25) * PERIOD, STEP)
    clock_rises = (np.arange(clocks) + 0.5) * PERIOD
    data = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(clk0)": square(time, clock_rises, PERIOD / 2)}
    outs = outs or {}
    for state in range(16):
        rises = outs.get(state, clock_rises[state % (m + 1)::m + 1] + 60e-12)
        data[f"v(out{state})"] = square(time, rises, PERIOD)
    return data


def write(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def test_one_rise_a_period_is_on_cycle():
    found = divider_states.rise_clocks(waveforms(7), 7)
    assert found[5] == [7, 15, 23] and found[6] == [0, 8, 16]
    assert divider_states.off_cycle(found, 7) == []


def test_three_rises_in_eight_clocks_are_counted():
    clock = (np.arange(40) + 0.5) * PERIOD
    parasitic = np.concatenate([clock[start::8] for start in (0, 2, 5)]) + 60e-12
    found = divider_states.rise_clocks(waveforms(7, {2: np.sort(parasitic), 9: np.sort(parasitic)}), 7)
    assert found[2] == [2, 4, 7, 10, 12, 15, 18, 20, 23]
    assert divider_states.off_cycle(found, 7) == [2, 9]


def test_a_ratio_a_clock_off_either_way_is_counted():
    clock = (np.arange(40) + 0.5) * PERIOD
    found = divider_states.rise_clocks(waveforms(4, {0: clock[::4] + 60e-12, 15: clock[::6] + 60e-12}), 4)
    assert found[15] == [0, 6, 12]
    assert divider_states.off_cycle(found, 4) == [0, 15]


def test_a_stuck_output_is_counted():
    data = waveforms(3)
    data["v(out11)"] = np.zeros_like(data["time"])
    assert divider_states.off_cycle(divider_states.rise_clocks(data, 3), 3) == [11]


def test_an_edge_after_its_clock_stays_in_its_period():
    # a rise 100 ps or 5 ps after its clock belongs to that clock
    clock = (np.arange(40) + 0.5) * PERIOD
    late = waveforms(7, {3: clock[6::8] + 100e-12, 4: clock[6::8] + 5e-12})
    found = divider_states.rise_clocks(late, 7)
    assert found[3] == [0, 8, 16] and found[4] == [0, 8, 16]


def test_a_short_run_fails():
    with pytest.raises(ValueError, match="clock rises"):
        divider_states.rise_clocks(waveforms(7, clocks=20), 7)


def test_a_missing_output_fails():
    data = waveforms(5)
    del data["v(out7)"]
    with pytest.raises(ValueError, match="out7"):
        divider_states.rise_clocks(data, 5)


def test_the_script_prints_the_count(tmp_path, monkeypatch, capsys):
    for m in divider_states.RATIOS:
        outs = {}
        if m == 7:
            clock = (np.arange(40) + 0.5) * PERIOD
            outs = {6: np.sort(np.concatenate([clock[start::8] for start in (0, 2, 5)]) + 60e-12)}
        write(tmp_path / f"states_m{m}", waveforms(m, outs))
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\nTotal analysis time (seconds) = 2.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    divider_states.main()
    printed = capsys.readouterr().out
    assert "states_off_cycle_m7 = 1\n" in printed and "states_off_cycle_m3 = 0\n" in printed
    assert "states_off_cycle = 1\n" in printed
    assert "cpu_s = 15.00\n" in printed


def run_folder(folder, monkeypatch, ratios=divider_states.RATIOS, log="Total analysis time (seconds) = 1\n"):
    """A run folder with on-cycle waveforms at the given ratios and the given ngspice log."""
    for m in ratios:
        write(folder / f"states_m{m}", waveforms(m))
    (folder / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))


def test_a_missing_file_fails(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch, ratios=(3, 4, 5, 6))
    with pytest.raises(SystemExit) as stop:
        divider_states.main()
    assert "states_m7" in str(stop.value)


def test_a_garbled_file_fails(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch)
    text = (tmp_path / "states_m5").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "states_m5").write_text("\n".join(text) + "\n")
    with pytest.raises(SystemExit) as stop:
        divider_states.main()
    assert "not a number" in str(stop.value)


def test_a_log_without_cpu_fails(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch, log="no analysis here\n")
    with pytest.raises(SystemExit):
        divider_states.main()


def test_the_deck_runs_past_the_last_clock_the_count_needs():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "divider_states.sp").read_text()
    # the sine holds for one cycle, so clk rises near (k + 1.25) clocks
    assert re.search(r"(?m)^Vsine sine 0 sin\(\{vdd/2\} \{vdd/2\} \{fclk\} \{tclk\} 0 -90\)$", deck)
    held, settle, periods, tail = map(float, re.search(
        r"let stop = \((\d+) \+ (\d+) \+ (\d+) \* \(\$m \+ 1\) \+ ([\d.]+)\) \* tclk", deck).groups())
    assert (held, settle, periods) == (1, divider_states.SETTLE_CLOCKS, divider_states.PERIODS)
    for m in divider_states.RATIOS:
        needed = divider_states.SETTLE_CLOCKS + divider_states.PERIODS * (m + 1) + 1
        last_rise = needed - 1 + 1.25
        assert last_rise + 0.25 < held + settle + periods * (m + 1) + tail
