import argparse
import sys

import numpy as np
import pytest

from netlist import CELLS, ROOT

sys.path.insert(0, str(ROOT / "model"))
import duty_bench  # noqa: E402
import ring_spread  # noqa: E402

DUTY_CELLS = ["bias", "vco_bias", "vco_cell", "c2c", "outbuf", "div2"]


def real_netlist():
    cells = "\n".join((CELLS / f"{name}.sp").read_text() for name in DUTY_CELLS)
    return duty_bench.expanded_netlist(cells, (CELLS / "vco.sp").read_text())


def fets_by_cell(text):
    """[(subcircuit, device)] of every FinFET, in file order."""
    found, inside = [], None
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            inside = line.split()[1]
        elif line[:1].upper() == "N" and "nfin=" in line:
            found.append((inside, line.split()[0]))
    return found


# groups

def test_every_finfet_of_the_bench_lies_in_exactly_one_group():
    fets = fets_by_cell(real_netlist())
    assert len(fets) > 100
    keeps = {name: ring_spread.keep_group(patterns) for name, patterns in ring_spread.GROUPS.items()}
    for cell, device in fets:
        owners = [name for name, keep in keeps.items() if keep(cell, device)]
        assert len(owners) == 1, (cell, device, owners)


def test_tail_diode_group_holds_the_bias_diode_and_not_the_cell_tails():
    keep = ring_spread.keep_group(ring_spread.GROUPS["tail_diode"])
    assert keep("vco_bias", "Ntail")
    assert not keep("vco_cell_3", "Ntail")
    assert not keep("vco_bias", "Nrtail")


def test_group_keeps_its_own_shifts_alone():
    text = real_netlist()
    shifted = duty_bench.pump_bench.mismatch_netlist(text, 0.015, np.random.default_rng(21))
    kept = duty_bench.kept_mismatch(shifted, ring_spread.keep_group(ring_spread.GROUPS["swing_reference"]))
    marked = [line.split()[0] for line in kept.splitlines() if "delvtrand=" in line]
    assert marked == ["Nupper", "Nlower"]
    # the shifts are the ones of the whole draw, not a new draw
    whole = {line.split()[0]: line for line in shifted.splitlines() if line.startswith(("Nupper", "Nlower"))}
    assert all(line in whole.values() for line in kept.splitlines() if "delvtrand=" in line)


def test_parse_group():
    assert ring_spread.parse_group("all") == ring_spread.EVERYTHING
    assert ring_spread.parse_group("replica") == ring_spread.GROUPS["replica"]
    assert ring_spread.parse_group("vco_bias:Nfine") == (("vco_bias", "Nfine"),)
    for text in ("replicas", "vco_bias:", ":Nfine"):
        with pytest.raises(argparse.ArgumentTypeError):
            ring_spread.parse_group(text)


# figures of one run

def waves(frequency=4e9, swing=0.25, stop=3e-9, points=4000):
    time = np.linspace(0, stop, points)
    phase = 2 * np.pi * frequency * time
    result = {"time": time, "v(vco_p)": 0.575 + swing / 2 * np.sin(phase), "v(vco_n)": 0.575 - swing / 2 * np.sin(phase)}
    result.update({vector: np.full(points, 0.4) for vector in ring_spread.PROBES.values()})
    result["@n.xvco.xbias.ntail[ids]"] = np.full(points, 25e-6)
    return result


def test_ring_figures_known_answer():
    figures = ring_spread.ring_figures(waves(), 1e-9)
    assert figures["f"] == pytest.approx(4e9, rel=1e-3)
    assert figures["swing_v"] == pytest.approx(0.25, rel=0.01)
    assert figures["amplitude_v"] == pytest.approx(0.25, rel=0.01)
    assert figures["tail_bias_ua"] == pytest.approx(25.0)
    assert figures["pbias_v"] == pytest.approx(0.4)


def test_ring_figures_of_a_ring_at_half_the_rate():
    assert ring_spread.ring_figures(waves(frequency=2e9), 1e-9)["f"] == pytest.approx(2e9, rel=1e-3)


def test_small_swing_gives_no_frequency_but_its_swing():
    figures = ring_spread.ring_figures(waves(swing=0.02), 1e-9)
    assert figures["f"] is None
    assert figures["amplitude_v"] == pytest.approx(0.02, rel=0.02)


def test_missing_probe_fails():
    broken = waves()
    del broken["v(xvco.xbias.vref)"]
    with pytest.raises(ValueError, match="vref"):
        ring_spread.ring_figures(broken, 1e-9)


def test_start_after_the_run_fails():
    with pytest.raises(ValueError):
        ring_spread.ring_figures(waves(), 5e-9)


def test_shift_sum():
    assert ring_spread.shift_sum([0.5, 2.0, 0.9]) == pytest.approx(0.9)
    for ratios in ([], [0.9, None]):
        with pytest.raises(ValueError):
            ring_spread.shift_sum(ratios)
