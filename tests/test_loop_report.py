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


def waves(settle_cycles, stop=1.5e-6, step=5e-12):
    """A run whose divided edge starts 1 ns early and decays by e every settle_cycles, ending just short of stop."""
    time = np.arange(0, stop - 3e-15, step)
    ref = 3e-9 + pll.T_REF * np.arange(int((stop - 3e-9) / pll.T_REF))
    errors = -1e-9 * np.exp(-np.arange(len(ref)) / settle_cycles)
    carrier = np.arange(0, stop, 1 / pll.F_TARGET)
    return {
        "time": time,
        "v(ref_in)": clock(time, ref, pll.T_REF / 2),
        "v(div_out)": clock(time, ref + errors, pll.T_REF / 2),
        "v(clk_out)": clock(time, carrier, 1 / pll.F_TARGET / 2 - EDGE),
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
