#!/usr/bin/env python3
"""duty testbench: duty cycle of clk_out at 4.8 GHz through vco, c2c and outbuf over fixed mismatch seeds."""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
import pll  # noqa: E402
import pump_bench  # noqa: E402
import vco_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import fet  # noqa: E402

F_TARGET = pll.F_TARGET
# Seed k draws its threshold shifts from numpy's default_rng(k) (PCG64), in netlist order.
SEEDS = range(1, 31)
PARALLEL = 2
POINTS_PER_CYCLE = 50
FINER = 4
CYCLES = 11
MIN_CYCLES = 10
RETUNES = 4
RERUNS = 2
CURVE_POINTS = (-0.2, 0.0, 0.2)
TOLERANCE = 0.01
DRIFT = 0.005
IRREGULAR = 0.1
# The bias starts from zero under uic. At tt the period had settled within 0.1 % by 0.8 ns, and duty_cycle
# checks the drift of every run.
SETTLE = 1.0e-9
# The first window of a measured run opens at 0.7 ns, as the bias starts at its operating point. Against the
# window from 1 ns, the seeds' duty cycles moved by 0.02 % at most and the least and greatest by 0.006 % at
# most at every corner (sign-off run of commit 7e4fe79, schematic); from 0.5 ns they still fell by up to
# 0.03 % at ss.
DUTY_SETTLE = 0.7e-9
# A seed's first run times the ring alone, over the last three cycles of a run that holds four cycles at
# 3.2 GHz after 0.5 ns. Against the last three cycles before 3.2 ns, the seeds' speeds moved by 2e-4 at most
# at every corner (the same run). A slower ring is timed again over the last three cycles before 3.2 ns,
# which holds a ring down to 1.6 GHz. A ring slower than that at the nominal point is timed again at the top
# of the range, in a run long enough for 0.5 GHz.
SPEED_CYCLES = 3
QUICK_START = 0.5e-9
QUICK_FLOOR = 3.2e9
SPEED_START = SETTLE
SPEED_FLOOR = 1.6e9
SLOWEST = 0.5e9
# The ends of the range are timed in one run of the ring alone, band 7 at +0.2 V from the start and then
# band 0 at -0.2 V, over the last two cycles of each step. After the band switch the ring settled within
# 1 % in 0.66 ns at ff (seed 14), so each step holds one cycle more than it measures.
RANGE_CYCLES = 2
RANGE_MARGIN = 0.8
SWITCH_SETTLE = 0.5e-9
F_TOP = F_TARGET
F_BOTTOM = F_TARGET / 2
CONTROL_RESISTANCE = "1k"
LOGIC_RESISTANCE = "2k"
REFERENCE_RESISTANCE = 100
LOAD_C = "10f"
SAVED = ("v(clk_out)", "v(clk_vco)", "v(vco_p)", "v(vco_n)")
RING_SAVED = ("v(vco_p)", "v(vco_n)")
STAGES = 6
CONVERTERS = ("c2c_div", "c2c_out")


class SimulationFailed(Exception):
    pass


class NoClock(Exception):
    """clk_out does not toggle at a seed's point, a finding about the seed rather than a failed run."""


class NoToggle(ValueError):
    pass


class TooFewCycles(ValueError):
    pass


class NotSettled(ValueError):
    pass


FAILURES = (SimulationFailed, pll.SimulationFailed, NoClock, ValueError)


# measurements

def duty_cycle(time_points, value, level, start, cycles=MIN_CYCLES, drift_limit=DRIFT):
    """Duty cycle (%) and frequency (Hz) of value over the whole cycles between its first rise after start and its last rise.

    A cycle runs from a rise through level to the next rise, and must hold exactly one fall.
    """
    time_points = np.asarray(time_points, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_points.shape != value.shape or time_points.ndim != 1 or time_points.size < 2:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(time_points)) and np.all(np.isfinite(value))):
        raise ValueError("the waveform holds a value that is not finite")
    inside = time_points >= start
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples after {start:g} s")
    if value[inside].max() <= level or value[inside].min() >= level:
        raise NoToggle(f"the output does not cross {level:.3f} V after {start:g} s: it does not toggle")

    rises = measure.crossings(time_points, value, level, "rise")
    falls = measure.crossings(time_points, value, level, "fall")
    rises = rises[rises >= start]
    if rises.size < cycles + 1:
        raise TooFewCycles(f"{max(rises.size - 1, 0)} whole cycles after {start:g} s, {cycles} were needed")

    # the fall inside each cycle, checked to be the only one
    first = np.searchsorted(falls, rises[:-1], "right")
    last = np.searchsorted(falls, rises[1:], "left")
    if np.any(last - first != 1):
        bad = int(np.flatnonzero(last - first != 1)[0])
        raise ValueError(f"cycle from {rises[bad]:g} s holds {last[bad] - first[bad]} falls, not one")
    periods = np.diff(rises)
    odd = np.flatnonzero(np.abs(periods / np.median(periods) - 1) > IRREGULAR)
    # Odd cycles that open the window and nowhere else are the ring still starting, so the window moves
    # later. Anywhere else they fail the run.
    if odd.size and np.array_equal(odd, np.arange(odd.size)):
        worst = np.max(np.abs(periods[odd] / np.median(periods) - 1))
        raise NotSettled(f"the first {odd.size} cycles from {rises[0]:g} s are up to {worst * 100:.0f} % off the median period: "
                         "the ring is still starting")
    if odd.size:
        raise ValueError(f"the cycle from {rises[odd[0]]:g} s lasts {periods[odd[0]] / np.median(periods):.2f} of the median period")
    half = periods.size // 2
    drift = np.mean(periods[half:]) / np.mean(periods[:half]) - 1
    if abs(drift) > drift_limit:
        raise NotSettled(f"the period moves by {drift * 100:+.2f} % over the window: the ring has not settled")
    high = falls[first] - rises[:-1]
    span = rises[-1] - rises[0]
    return float(100 * np.sum(high) / span), float((rises.size - 1) / span)


def output_duty(path, vdd, start, cycles=MIN_CYCLES, drift_limit=DRIFT):
    """Duty cycle (%) and frequency (Hz) of clk_out in one run's waveform file, at vdd/2."""
    waves = measure.read_waveforms(path)
    if "v(clk_out)" not in waves:
        raise ValueError(f"{path}: no v(clk_out) column")
    return duty_cycle(waves["time"], waves["v(clk_out)"], vdd / 2, start, cycles, drift_limit)


def ring_cycles(time_points, difference, start, stop, cycles):
    """Frequency (Hz) of the ring's differential output over its last whole cycles between start and stop, at most
    cycles of them, and the change of the last of those periods over the first; None where it gives fewer than two
    cycles or too little swing there."""
    time_points = np.asarray(time_points, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time_points.shape != difference.shape or time_points.ndim != 1:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(time_points)) and np.all(np.isfinite(difference))):
        raise ValueError("the waveform holds a value that is not finite")
    if cycles < 2 or stop <= start:
        raise ValueError(f"need two cycles or more in a window that ends after it starts, not {cycles} in {start:g} to {stop:g} s")
    inside = (time_points >= start) & (time_points <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start:g} and {stop:g} s")
    if time_points[-1] < stop * (1 - 1e-6):
        raise ValueError(f"the run ends at {time_points[-1]:g} s, before {stop:g} s")
    if np.ptp(difference[inside]) < vco_bench.MIN_SWING:
        return None
    rises = measure.crossings(time_points[inside], difference[inside], 0.0, "rise")
    if rises.size < 3:
        return None
    periods = np.diff(rises[-cycles - 1:])
    return float(periods.size / np.sum(periods)), float(periods[-1] / periods[0] - 1)


def range_figures(rings, nominal):
    """Figures of the ring's range over the seeds, from {seed: {"nominal", "top", "bottom": Hz}} with 0 for a ring
    that gives no clock there, and the nominal ring's frequency at the nominal point.

    The sigma (over n - 1) leaves out the seeds that give no clock at the nominal point and names them. A seed is
    short where its top is below F_TOP or its bottom gives no clock or stays above F_BOTTOM.
    """
    if not rings:
        raise ValueError("no seeds to take the ring's range over")
    if not (np.isfinite(nominal) and nominal > 0):
        raise ValueError(f"the nominal ring's frequency {nominal!r} is not a frequency")
    for seed, ring in rings.items():
        if set(ring) != {"nominal", "top", "bottom"}:
            raise ValueError(f"seed {seed}: need the ring's frequency at the nominal point, the top and the bottom")
        if not all(isinstance(value, (int, float)) and np.isfinite(value) and value >= 0 for value in ring.values()):
            raise ValueError(f"seed {seed}: a frequency that is not finite or is negative")

    running = {seed: ring["nominal"] for seed, ring in rings.items() if ring["nominal"] > 0}
    if len(running) < 2:
        raise ValueError(f"{len(running)} seeds run at the nominal point, the sigma needs two")
    short = {}
    for seed, ring in sorted(rings.items()):
        ends = []
        if ring["top"] < F_TOP:
            ends.append("top" if ring["top"] > 0 else "no clock at the top")
        if ring["bottom"] == 0:
            ends.append("no clock at the bottom")
        elif ring["bottom"] > F_BOTTOM:
            ends.append("bottom")
        if ends:
            short[seed] = ends
    top_seed = min(rings, key=lambda seed: (rings[seed]["top"], seed))
    bottom_seed = max(rings, key=lambda seed: (rings[seed]["bottom"], -seed))
    return {
        "ring_sigma_pct": float(100 * np.std(list(running.values()), ddof=1) / nominal),
        "sigma_seeds": sorted(running),
        "stopped_nominal": sorted(set(rings) - set(running)),
        "short": short,
        "f_top_min": rings[top_seed]["top"], "top_seed": top_seed,
        "f_bottom_max": rings[bottom_seed]["bottom"], "bottom_seed": bottom_seed,
    }


def extremes(duties):
    """Seeds of the least and the greatest duty cycle, from {seed: duty}."""
    if not duties:
        raise ValueError("no seeds to take the extremes of")
    if not all(np.isfinite(value) for value in duties.values()):
        raise ValueError("a seed's duty cycle is not finite")
    low = min(duties, key=lambda seed: (duties[seed], seed))
    high = max(duties, key=lambda seed: (duties[seed], -seed))
    return low, high


# netlists

def subcircuit(text, name):
    """The text of one subcircuit definition, from .subckt to its .ends."""
    found = re.search(rf"(?ms)^\.subckt {re.escape(name)}\s.*?^\.ends\b[^\n]*$", text)
    if not found:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return found


def renamed(block, old, new):
    lines = block.splitlines()
    lines[0] = re.sub(rf"^(\.subckt ){re.escape(old)}\b", rf"\g<1>{new}", lines[0])
    lines[-1] = f".ends {new}"
    return "\n".join(lines)


def expanded_netlist(cells, vco):
    """The cells and the vco with one copy of vco_cell for each ring stage and one of c2c for each converter.

    ngspice gives every instance of a subcircuit the same delvtrand, so each instance that must mismatch on
    its own gets its own copy.
    """
    for name, copies in (("vco_cell", [f"vco_cell_{stage}" for stage in range(1, STAGES + 1)]), ("c2c", list(CONVERTERS))):
        found = subcircuit(cells, name)
        block = "\n".join(renamed(found[0], name, copy) for copy in copies)
        cells = cells[:found.start()] + block + cells[found.end():]
    vco, count = re.subn(r"(?m)^(Xstage(\d)\s.*\s)vco_cell\s*$", r"\1vco_cell_\2", vco)
    if count != STAGES:
        raise ValueError(f"the vco names {count} ring stages, not {STAGES}")
    return cells.rstrip("\n") + "\n\n" + vco.rstrip("\n") + "\n"


# decks

class Corner(pll.Corner):
    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_SIGMA_VT1")
                   if name not in os.environ]
        if missing:
            sys.exit(f"duty_bench.py runs as a signoff command bench; {', '.join(missing)} not set")
        super().__init__()
        self.sigma = float(os.environ["SIGNOFF_SIGMA_VT1"])


def staircase(start, switches):
    """PWL text from value start at time 0 through each (time, value) of switches, each step 10 ps long."""
    pairs = [(0.0, start)]
    for moment, value in switches:
        pairs += [(moment, pairs[-1][1]), (moment + 10e-12, value)]
    return "pwl(" + " ".join(f"{moment:.4e} {value:.5f}" for moment, value in pairs) + ")"


def deck(corner, name, netlist, buffer, band, vdiff, stop, step, saved=SAVED, switches=(), presets=(), outbuf=True,
         bias_ic=""):
    """vco with its bias, both converters with div2 on one and outbuf on the other, outbuf into 10 fF and a BUFx4.

    switches moves band and Vdiff to each (time, band, vdiff) in turn. presets are extra (node, volts) pairs
    for the .ic line, and bias_ic the .ic line of the oscillator bias's filtered nodes. Without outbuf, c2c_out
    drives a kit-sized inverter as in the vco bench, which costs half as much a time point and leaves the
    ring's load as it is.
    """
    vdd = corner.vdd
    halves = lambda volts: (vdd / 2 + volts / 2, vdd / 2 - volts / 2)
    fst, slw = halves(vdiff)
    lines = [f"* {'duty' if outbuf else 'ring'} at band {band}, Vdiff {vdiff * 1e3:+.1f} mV" + "".join(
                 f", then band {later} at {volts * 1e3:+.1f} mV from {moment * 1e9:.2f} ns" for moment, later, volts in switches),
             f'.include "{corner.header}"', f'.include "{netlist}"']
    if outbuf:
        lines.append(f'.include "{buffer}"')
    lines += [f"Vdd vdd 0 {vdd}", f"Vload vdd_load 0 {vdd}"]

    # controls, each through the impedance of its driver
    if switches:
        fst_drive = staircase(fst, [(moment, halves(volts)[0]) for moment, _, volts in switches])
        slw_drive = staircase(slw, [(moment, halves(volts)[1]) for moment, _, volts in switches])
    else:
        fst_drive, slw_drive = f"{fst:.5f}", f"{slw:.5f}"
    lines += [f"Vfst fst_drive 0 {fst_drive}", f"Rfst fst_drive fst {CONTROL_RESISTANCE}", f"Cfst fst 0 {vco_bench.CONTROL_C}",
              f"Vslw slw_drive 0 {slw_drive}", f"Rslw slw_drive slw {CONTROL_RESISTANCE}", f"Cslw slw 0 {vco_bench.CONTROL_C}",
              "Vlow low 0 0", f"Vhigh high 0 {vdd}", f"Rref low ref_in {REFERENCE_RESISTANCE}"]
    lines += [f"R{name} low {name} {LOGIC_RESISTANCE}" for name in ("pd", "rst", "bypass", "osc_off")]
    lines += [f"Rout_en high out_en {LOGIC_RESISTANCE}"]
    for bit in range(3):
        level = lambda code: vdd * ((code >> bit) & 1)
        drive = staircase(level(band), [(moment, level(later)) for moment, later, _ in switches]) if switches else level(band)
        lines += [f"Vband{bit} band{bit}_drive 0 {drive}", f"Rband{bit} band{bit}_drive band{bit} {LOGIC_RESISTANCE}"]

    fins = vco_bench.PUMP_REFERENCE_FINS
    lines += [
        "xbias vdd 0 pd iref_cp iref_vco bias",
        f"Npump_ref iref_cp iref_cp vdd vdd pmos_rvt l=20n nfin={fins} {fet.junction_text(fins)}",
        "xvco vdd 0 pd fst slw band0 band1 band2 iref_vco vco_p vco_n vco",
        "xc2c_div vdd 0 vco_p vco_n clk_div c2c_div",
        "xc2c_out vdd 0 vco_p vco_n clk_vco c2c_out",
        "xdiv2 vdd 0 clk_div rst div_q div_qb div2",
    ]
    if outbuf:
        lines += [
            "xoutbuf vdd 0 clk_vco ref_in bypass out_en osc_off clk_out outbuf",
            f"Cload clk_out 0 {LOAD_C}",
            f"xload 0 vdd_load clk_out load_out {pll.KIT_BUFFER}",
            "Cload_out load_out 0 1f",
        ]
    else:
        lines += [f"Nload_{kind} load clk_vco {rail} {rail} {kind}mos_rvt l=20n nfin=4 {fet.junction_text(4)}"
                  for kind, rail in (("p", "vdd"), ("n", "0"))]
    wired = ("fst", "slw", "iref_cp", "iref_vco", "vco_p", "vco_n", "clk_div", "clk_vco", "div_q", "div_qb")
    wired += ("clk_out", "ref_in", "out_en") if outbuf else ("load",)
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in wired]

    # Start the ring a quarter swing apart and outbuf with the VCO clock already selected and enabled,
    # so the run spends no time on start-up or on the enable's synchronizers.
    lines.append(f".ic v(vco_p)={vdd} v(vco_n)={vdd - 0.25} v(fst)={fst:.5f} v(slw)={slw:.5f}")
    if outbuf:
        enabled = {"cm1": vdd, "cs1": 0, "cm2": vdd, "cs2": 0, "rm1": 0, "rs1": vdd, "rm2": 0, "rs2": vdd, "ga": vdd, "gb": 0}
        lines.append(".ic " + " ".join(f"v(xoutbuf.{node})={level}" for node, level in enabled.items()))
    if presets:
        lines.append(".ic " + " ".join(f"v({node})={volts:.5f}" for node, volts in presets))
    if bias_ic:
        lines.append(bias_ic)
    lines += [
        # no operating point: div2 has none at ff
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e} uic",
        ".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saved)}", "run",
        f"wrdata {name}.txt {' '.join(saved)}", "rusage totiter", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def kept_mismatch(text, keep):
    """The mismatched netlist with delvtrand left only on the FinFETs for which keep(subcircuit, device) holds."""
    lines, inside = [], None
    for line in text.splitlines():
        opened = re.match(r"(?i)^\.subckt\s+(\S+)", line)
        if opened:
            inside = opened[1]
        device = line.split(maxsplit=1)[0] if line.strip() else ""
        if inside is None or not keep(inside, device):
            line = re.sub(r" delvtrand=\S+", "", line)
        if re.match(r"(?i)^\.ends\b", line):
            inside = None
        lines.append(line)
    return "\n".join(lines) + "\n"


def in_blocks(names):
    """keep() for the FinFETs of the named subcircuits and their copies."""
    return lambda cell, device: any(cell == name or cell.startswith(name + "_") for name in names)


def only_blocks(text, names):
    """The mismatched netlist with delvtrand left on the FinFETs of the named subcircuits (or their copies) alone."""
    return kept_mismatch(text, in_blocks(names))


def speed_stop(lowest):
    return SPEED_START + (SPEED_CYCLES + 0.5) / lowest


def quick_stop():
    """End of the short speed run: four periods at QUICK_FLOOR after QUICK_START hold four rises, so a ring at
    QUICK_FLOOR or faster gives SPEED_CYCLES whole cycles there."""
    return QUICK_START + (SPEED_CYCLES + 1) / QUICK_FLOOR


class Bench:
    def __init__(self, corner, keep=None, tag=""):
        self.corner = corner
        self.folder = corner.folder
        self.keep = keep
        self.tag = tag
        self.cells = corner.netlist.read_text()
        self.vco = (ROOT / "cells" / "vco.sp").read_text()
        self.buffer = pll.kit_buffer(self.folder)
        nominal = self.folder / "cells_nominal.spice"
        nominal.write_text(expanded_netlist(self.cells, self.vco))
        self.netlists = {None: nominal}
        self.curves = {}
        # a seed that needed a later window keeps it for its next runs
        self.settles = {}
        # every frequency of a seed's ring that a run measured, by (seed, band, Vdiff), for the range
        self.known = {}
        self.speeds = {}
        # (seed, label): the period change over the last cycles of a ring that still moved in its longest run
        self.drifts = {}

    def bias_ic(self, seed, band, vdiff):
        """The seed's own operating point of bias and vco_bias at the run's first band and Vdiff, as .ic lines."""
        return pll.bias_preset(self.corner, "", self.netlist(seed), cells=[f"vco_cell_{stage}" for stage in range(1, STAGES + 1)],
                               band=band, vdiff=vdiff)

    def netlist(self, seed):
        if seed not in self.netlists:
            path = self.folder / f"cells{self.tag}_seed{seed:02d}.spice"
            text = pump_bench.mismatch_netlist(expanded_netlist(self.cells, self.vco), self.corner.sigma, np.random.default_rng(seed))
            path.write_text(kept_mismatch(text, self.keep) if self.keep else text)
            self.netlists[seed] = path
        return self.netlists[seed]

    def simulate(self, name, seed, band, vdiff, expected, points=POINTS_PER_CYCLE):
        """Duty cycle (%) and frequency (Hz) of clk_out at one point, from a run sized for the expected frequency.

        A run with too few cycles is rerun twice as long, and one still settling is rerun with its window
        SETTLE later. NoClock where clk_out does not toggle.
        """
        settle, length = self.settles.get(seed, DUTY_SETTLE), (CYCLES + 1.5) / expected
        for rerun in range(RERUNS + 1):
            run = name + (f"_rerun{rerun}" if rerun else "")
            text = deck(self.corner, run, self.netlist(seed), self.buffer, band, vdiff, settle + length, 1 / (points * F_TARGET),
                        bias_ic=self.bias_ic(seed, band, vdiff))
            self.corner.simulate(run, text, [f"{run}.txt"])
            try:
                result = output_duty(self.folder / f"{run}.txt", self.corner.vdd, settle)
                self.settles[seed] = settle
                self.known[point_key(seed, band, vdiff)] = result[1]
                return result
            except NoToggle as error:
                raise NoClock(f"{run}: {error}") from None
            except TooFewCycles:
                length *= 2
            except NotSettled:
                settle += SETTLE
            except ValueError as error:
                raise SimulationFailed(f"{run}: {error}") from None
        raise SimulationFailed(f"{run}: no settled window of {MIN_CYCLES} cycles in {RERUNS} longer runs")

    def ring_frequency(self, name, seed, band, vdiff, stop, outbuf=False, start=SPEED_START):
        """Frequency (Hz) of the ring's differential output over its last SPEED_CYCLES cycles after start, which
        holds even where the converters stop; None where the ring gives fewer than two cycles or too little swing."""
        saved = SAVED if outbuf else RING_SAVED
        text = deck(self.corner, name, self.netlist(seed), self.buffer, band, vdiff, stop, 1 / (POINTS_PER_CYCLE * F_TARGET),
                    saved, outbuf=outbuf, bias_ic=self.bias_ic(seed, band, vdiff))
        self.corner.simulate(name, text, [f"{name}.txt"])
        try:
            waves = measure.read_waveforms(self.folder / f"{name}.txt")
            found = ring_cycles(waves["time"], waves["v(vco_p)"] - waves["v(vco_n)"], start, stop, SPEED_CYCLES)
        except (KeyError, ValueError) as error:
            raise SimulationFailed(f"{name}: {error}") from None
        return None if found is None else found[0]

    def ring_speed(self, name, seed, band, vdiff):
        """The ring's frequency (Hz) at one point from the short run, or where that holds too few cycles from the
        run that holds a ring down to SPEED_FLOOR (name_slow); None where neither gives a clock."""
        quick = self.ring_frequency(name, seed, band, vdiff, quick_stop(), start=QUICK_START)
        if quick is not None and quick >= QUICK_FLOOR:
            return quick
        return self.ring_frequency(f"{name}_slow", seed, band, vdiff, speed_stop(SPEED_FLOOR))

    def in_parallel(self, work, items):
        """work(item) for every item, PARALLEL ngspice runs at a time; the results in item order."""
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            return list(pool.map(work, items))

    # nominal band curves

    def measure_curves(self):
        curves = self.in_parallel(lambda band: blocks.band_curve(self.corner, band, CURVE_POINTS), range(blocks.BANDS))
        self.curves = dict(enumerate(curves))
        for band, hertz in self.curves.items():
            print(f"band {band}: " + " ".join(f"{value / 1e9:.3f}" for value in hertz) + " GHz at Vdiff "
                  + " ".join(f"{volts:+.1f}" for volts in CURVE_POINTS) + " V", flush=True)

    def curve_frequency(self, band, vdiff):
        return float(np.polyval(np.polyfit(CURVE_POINTS, self.curves[band], 2), vdiff))

    def curve_slope(self, band, vdiff):
        return vco_bench.slope_at(CURVE_POINTS, self.curves[band], vdiff)

    def point_for(self, target):
        """Band and Vdiff that give target on the nominal curves, as the band search would pick them, and whether
        any band reaches it; otherwise the nearest end of the range."""
        found = [(band, vco_bench.target_point(CURVE_POINTS, hertz, target)) for band, hertz in self.curves.items()]
        found = [(band, vdiff) for band, vdiff in found if vdiff is not None]
        if found:
            return *min(found, key=lambda pair: abs(pair[1])), True
        if target > max(max(hertz) for hertz in self.curves.values()):
            return max(self.curves), max(CURVE_POINTS), False
        return min(self.curves), min(CURVE_POINTS), False

    def nominal(self):
        """The 4.8 GHz point of the nominal ring, with its duty cycle and frequency there."""
        band, vdiff, _ = self.point_for(F_TARGET)
        duty, frequency = self.simulate("nominal", None, band, vdiff, F_TARGET)
        if abs(frequency / F_TARGET - 1) > TOLERANCE:
            vdiff += (F_TARGET - frequency) / self.curve_slope(band, vdiff)
            duty, frequency = self.simulate("nominal_retuned", None, band, vdiff, F_TARGET)
        if abs(frequency / F_TARGET - 1) > TOLERANCE:
            raise SimulationFailed(f"the nominal ring runs at {frequency / 1e9:.4f} GHz in band {band} at Vdiff {vdiff * 1e3:+.1f} mV")
        print(f"nominal: band {band}, Vdiff {vdiff * 1e3:+.1f} mV, {frequency / 1e9:.4f} GHz, duty {duty:.3f} %", flush=True)
        return band, vdiff, duty, frequency

    # one seed at 4.8 GHz

    def top(self):
        return max(self.curves), max(CURVE_POINTS)

    def speed(self, seed, start):
        """Band, Vdiff and the seed's ring frequency over the nominal curve's there, or None.

        The seed is timed at the nominal point first, in the short run and where that holds too few cycles in
        the longer one. A ring slower than SPEED_FLOOR there (or one that does not swing) is timed again at the
        top of the range in a run long enough for SLOWEST, and a ring that is slower still at the top gives None.
        """
        name = f"seed{seed:02d}_speed"
        band, vdiff = start
        frequency = self.ring_speed(name, seed, band, vdiff)
        if frequency is None:
            # The top run may be measured for its duty cycle, so it alone carries outbuf.
            band, vdiff = self.top()
            frequency = self.ring_frequency(f"{name}_top", seed, band, vdiff, speed_stop(SLOWEST), True)
            if frequency is None:
                self.known[point_key(seed, band, vdiff)] = 0.0
                return None
        self.known[point_key(seed, band, vdiff)] = frequency
        self.speeds[seed] = frequency / self.curve_frequency(band, vdiff)
        return band, vdiff, self.speeds[seed]

    def measured_at(self, name):
        """Duty cycle (%) and frequency (Hz) of clk_out in a run already made, or None where it holds too few
        settled cycles; NoClock where clk_out does not toggle."""
        try:
            return output_duty(self.folder / f"{name}.txt", self.corner.vdd, SETTLE)
        except NoToggle as error:
            raise NoClock(f"{name}: {error}") from None
        except (TooFewCycles, NotSettled):
            return None
        except ValueError as error:
            raise SimulationFailed(f"{name}: {error}") from None

    def tune(self, seed, start):
        """Duty cycle of one seed at 4.8 GHz, with the band and Vdiff that its own ring needs for it.

        The seed's speed against the nominal curves places its first point. Steps along the slope then
        correct what is left, the first on the nominal slope scaled by the speed and the next ones on the
        secant through the seed's last two runs in the band. A seed that ends a band's range short of
        4.8 GHz moves to the next band, and one beyond the last band is measured there as out of reach.
        """
        found = self.speed(seed, start)
        if found is None:
            band, vdiff = self.top()
            return {"seed": seed, "band": band, "vdiff": vdiff, "duty": None, "f": None, "state": "stopped",
                    "why": f"ring below {SLOWEST / 1e9:.1f} GHz at the top of the range"}
        band, vdiff, speed = found

        # A seed timed at the top and short of 4.8 GHz there is measured in that same run, which is long
        # enough for ten cycles down to about 1.5 GHz.
        if (band, vdiff) == self.top() and speed * self.curve_frequency(band, vdiff) < (1 - TOLERANCE) * F_TARGET:
            try:
                measured = self.measured_at(f"seed{seed:02d}_speed_top")
            except NoClock as stop:
                return {"seed": seed, "band": band, "vdiff": vdiff, "duty": None, "f": None, "state": "stopped", "why": str(stop)}
            if measured is not None:
                return {"seed": seed, "band": band, "vdiff": vdiff, "duty": measured[0], "f": measured[1], "state": "off_target"}
        band, vdiff, _ = self.point_for(F_TARGET / speed)
        history, visited = [], {band}
        for attempt in range(RETUNES + 1):
            name = f"seed{seed:02d}" + (f"_retune{attempt}" if attempt else "")
            expected = speed * self.curve_frequency(band, vdiff)
            try:
                duty, frequency = self.simulate(name, seed, band, vdiff, min(max(expected, SLOWEST), F_TARGET))
            except NoClock as stop:
                return {"seed": seed, "band": band, "vdiff": vdiff, "duty": None, "f": None, "state": "stopped", "why": str(stop)}
            row = {"seed": seed, "band": band, "vdiff": vdiff, "duty": duty, "f": frequency, "state": "reached"}
            history.append((vdiff, frequency))
            error = F_TARGET - frequency
            if abs(error) <= TOLERANCE * F_TARGET:
                return row

            # at an end of the control range with the target beyond it, the next band or none
            end = max(CURVE_POINTS) if error > 0 else min(CURVE_POINTS)
            if abs(vdiff - end) < 1e-9:
                further = band + (1 if error > 0 else -1)
                if further not in self.curves or further in visited:
                    return {**row, "state": "off_target"}
                speed = frequency / self.curve_frequency(band, vdiff)
                band, history = further, []
                visited.add(band)
                scaled = F_TARGET / speed
                vdiff = vco_bench.target_point(CURVE_POINTS, self.curves[band], scaled)
                if vdiff is None:
                    vdiff = max(CURVE_POINTS) if scaled > max(self.curves[band]) else min(CURVE_POINTS)
                continue

            if len(history) > 1:
                (old_vdiff, old_frequency), _ = history[-2:]
                slope = (frequency - old_frequency) / (vdiff - old_vdiff)
            else:
                speed = frequency / self.curve_frequency(band, vdiff)
                slope = speed * self.curve_slope(band, vdiff)
            vdiff = float(np.clip(vdiff + error / slope, min(CURVE_POINTS), max(CURVE_POINTS)))
        raise SimulationFailed(f"{name}: {frequency / 1e9:.4f} GHz after {RETUNES} steps towards {F_TARGET / 1e9:.1f} GHz")

    # the ring's range

    def bottom(self):
        return min(self.curves), min(CURVE_POINTS)

    def ring_range(self, seed, start):
        """The seed's ring frequency (Hz) at the nominal point, at the top and at the bottom of the range, each 0
        where the ring gives no clock above SLOWEST. Points that earlier runs settled at are not run again."""
        if point_key(seed, *start) not in self.known:
            self.known[point_key(seed, *start)] = self.alone(seed, "nominal_long", start)
        ends = {"top": self.top(), "bottom": self.bottom()}
        needed = {label: point for label, point in ends.items() if point_key(seed, *point) not in self.known}
        if needed:
            self.time_range(seed, needed)
        return {"nominal": self.known[point_key(seed, *start)], **{label: self.known[point_key(seed, *point)] for label, point in ends.items()}}

    def time_range(self, seed, needed):
        """One run of the ring alone through the points of {label: point}, each held for one cycle more than it
        measures at the seed's speed. A point that gives no settled cycles there gets a run of its own, unless its
        window was already sized for SLOWEST."""
        speed = self.speeds.get(seed, 1.0)
        switches, windows, moment = [], [], 0.0
        for index, (band, vdiff) in enumerate(needed.values()):
            begin = SETTLE if index == 0 else moment + SWITCH_SETTLE
            if index:
                switches.append((moment, band, vdiff))
            expected = max(RANGE_MARGIN * speed * self.curve_frequency(band, vdiff), SLOWEST)
            windows.append((begin, begin + (RANGE_CYCLES + 1) / expected))
            moment = windows[-1][1]
        name = f"seed{seed:02d}_range"
        text = deck(self.corner, name, self.netlist(seed), self.buffer, *next(iter(needed.values())), moment,
                    1 / (POINTS_PER_CYCLE * F_TARGET), RING_SAVED, switches, outbuf=False,
                    bias_ic=self.bias_ic(seed, *next(iter(needed.values()))))
        self.corner.simulate(name, text, [f"{name}.txt"])
        for (label, point), window in zip(needed.items(), windows):
            longest = window[1] - window[0] >= (RANGE_CYCLES + 1) / SLOWEST * (1 - 1e-9)
            found = self.timed(seed, label, point, name, window, final=longest)
            self.known[point_key(seed, *point)] = found if found is not None else self.alone(seed, f"{label}_long", point)

    def alone(self, seed, label, point):
        """The ring's frequency (Hz) at one point in a run long enough for SLOWEST, or 0 where it gives no clock."""
        name = f"seed{seed:02d}_{label}"
        stop = SETTLE + (RANGE_CYCLES + 1) / SLOWEST
        text = deck(self.corner, name, self.netlist(seed), self.buffer, *point, stop, 1 / (POINTS_PER_CYCLE * F_TARGET), RING_SAVED,
                    outbuf=False, bias_ic=self.bias_ic(seed, *point))
        self.corner.simulate(name, text, [f"{name}.txt"])
        return self.timed(seed, label.removesuffix("_long"), point, name, (SETTLE, stop), final=True)

    def timed(self, seed, label, point, name, window, final):
        """The ring's frequency (Hz) over its last RANGE_CYCLES cycles in window of run name, or None where it gives no
        settled cycles there. A final window gives 0 where the ring gives no clock and keeps a frequency that still
        moves, noting its drift."""
        try:
            waves = measure.read_waveforms(self.folder / f"{name}.txt")
            found = ring_cycles(waves["time"], waves["v(vco_p)"] - waves["v(vco_n)"], *window, RANGE_CYCLES)
        except (KeyError, ValueError) as error:
            raise SimulationFailed(f"{name}: {error}") from None
        if found is None:
            return 0.0 if final else None
        frequency, drift = found
        if abs(drift) <= DRIFT:
            return frequency
        if not final:
            return None
        self.drifts[seed, label] = drift
        return frequency


def point_key(seed, band, vdiff):
    return seed, band, round(vdiff, 6)


def attempt(work, *arguments):
    """work(*arguments), or the failure it raised, so that one seed's failure leaves the others' figures in the log."""
    try:
        return work(*arguments)
    except FAILURES as failure:
        return failure


def cpu_since(children, own):
    """CPU (s) of this process since own and of the ngspice runs it reaped since children."""
    now = os.times()
    spent = (now.children_user - children.children_user) + (now.children_system - children.children_system)
    return spent + time.process_time() - own


def parse_seeds(text):
    seeds = []
    for part in text.split(","):
        low, _, high = part.partition("-")
        seeds += range(int(low), int(high or low) + 1)
    if not seeds:
        raise argparse.ArgumentTypeError("no seeds")
    return seeds


def seed_list(rows):
    return ", ".join(str(row["seed"]) for row in rows) or "none"


def report(results):
    """Each seed's line and the figures over the seeds; a seed with no clock is counted and named, not dropped."""
    for row in results:
        if row["state"] == "stopped":
            print(f"seed {row['seed']:2d}: no clock at band {row['band']}, Vdiff {row['vdiff'] * 1e3:+6.1f} mV ({row['why']})")
            continue
        note = ", 4.8 GHz out of reach" if row["state"] == "off_target" else ""
        print(f"seed {row['seed']:2d}: band {row['band']}, Vdiff {row['vdiff'] * 1e3:+6.1f} mV, {row['f'] / 1e9:.4f} GHz, "
              f"duty {row['duty']:.3f} %{note}")
    off_target = [row for row in results if row["state"] == "off_target"]
    stopped = [row for row in results if row["state"] == "stopped"]
    reached = [row for row in results if row["state"] == "reached"]
    print(f"off-target seeds: {seed_list(off_target)}")
    print(f"seeds with no clock: {seed_list(stopped)}")
    duties = {row["seed"]: row["duty"] for row in results if row["duty"] is not None}
    low, high = extremes(duties)
    print(f"min_pct = {duties[low]:.3f}")
    print(f"max_pct = {duties[high]:.3f}")
    print(f"mean_pct = {np.mean(list(duties.values())):.3f}")
    print(f"sigma_pct = {np.std(list(duties.values())):.3f}")
    print(f"min_seed = {low}")
    print(f"max_seed = {high}")
    print(f"off_target_seeds = {len(off_target)}")
    print(f"stopped_seeds = {len(stopped)}")
    if reached:
        print(f"f_error_max_pct = {max(abs(row['f'] / F_TARGET - 1) for row in reached) * 100:.3f}")


def ghz(frequency):
    return f"{frequency / 1e9:.3f} GHz" if frequency > 0 else "no clock"


def report_range(rings, nominal, top, bottom, drifts=None):
    """Each seed's ring at the three points and the range figures over the seeds; a seed left out of the sigma is
    named, and so is a frequency that still moved in its longest run, with its drift from drifts[seed, label]."""
    drifts = drifts or {}
    timed = lambda seed, label: ghz(rings[seed][label]) + (f" (still moving, {drifts[seed, label] * 100:+.1f} % a cycle)"
                                                          if (seed, label) in drifts else "")
    for seed in sorted(rings):
        print(f"seed {seed:2d} ring: {timed(seed, 'nominal')} at the nominal point, {timed(seed, 'top')} at band {top[0]} "
              f"{top[1]:+.1f} V, {timed(seed, 'bottom')} at band {bottom[0]} {bottom[1]:+.1f} V")
    figures = range_figures(rings, nominal)
    short = figures["short"]
    print("short seeds: " + (", ".join(str(seed) for seed in short) or "none"))
    for seed, ends in short.items():
        print(f"seed {seed:2d} short: {', '.join(ends)}")
    if figures["stopped_nominal"]:
        print(f"ring sigma over {len(figures['sigma_seeds'])} seeds, leaving out seeds "
              f"{', '.join(map(str, figures['stopped_nominal']))} with no clock at the nominal point")
    print(f"ring_nominal_ghz = {nominal / 1e9:.4f}")
    print(f"ring_sigma_pct = {figures['ring_sigma_pct']:.2f}")
    print(f"ring_sigma_seeds = {len(figures['sigma_seeds'])}")
    print(f"seeds_short = {len(short)}")
    print(f"seeds_short_top = {sum(1 for ends in short.values() if any('top' in end for end in ends))}")
    print(f"seeds_short_bottom = {sum(1 for ends in short.values() if any('bottom' in end for end in ends))}")
    print(f"f_top_min_ghz = {figures['f_top_min'] / 1e9:.3f}")
    print(f"f_top_min_seed = {figures['top_seed']}")
    print(f"f_bottom_max_ghz = {figures['f_bottom_max'] / 1e9:.3f}")
    print(f"f_bottom_max_seed = {figures['bottom_seed']}")
    print(f"ring_points_still_moving = {len(drifts)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=parse_seeds, default=list(SEEDS), help="bench-only: seeds to run, e.g. 1-5,9")
    parser.add_argument("--only", help="bench-only: mismatch on these blocks alone, e.g. c2c,outbuf")
    parser.add_argument("--range", action="store_true",
                        help="also time each seed's ring at the nominal point and at both ends of the tuning range")
    parser.add_argument("--step-check", action="store_true",
                        help=f"bench-only: rerun each seed's point at {FINER * POINTS_PER_CYCLE} points a cycle")
    arguments = parser.parse_args()
    corner = Corner()
    started = time.process_time()
    children = os.times()
    try:
        bench = Bench(corner, in_blocks(arguments.only.split(",")) if arguments.only else None)
        bench.measure_curves()
        band, vdiff, nominal, frequency = bench.nominal()
        if arguments.range:
            ring_nominal = bench.ring_speed("nominal_speed", None, band, vdiff)
            if ring_nominal is None:
                raise SimulationFailed(f"the nominal ring gives no clock at band {band}, Vdiff {vdiff * 1e3:+.1f} mV in nominal_speed")
        print(f"cpu: {cpu_since(children, started):.0f} s after the band curves and the nominal runs", flush=True)
        # the range adds a run a seed that no duty figure reads, so it is timed only on request
        if arguments.range:
            work = lambda seed: (attempt(bench.tune, seed, (band, vdiff)), attempt(bench.ring_range, seed, (band, vdiff)))
        else:
            work = lambda seed: (attempt(bench.tune, seed, (band, vdiff)),)
        outcomes = bench.in_parallel(work, arguments.seeds)
        results = [pair[0] for pair in outcomes if isinstance(pair[0], dict)]
        failed = [outcome for pair in outcomes for outcome in pair if not isinstance(outcome, dict)]
        report(results)
        if arguments.range:
            rings = {seed: pair[1] for seed, pair in zip(arguments.seeds, outcomes) if isinstance(pair[1], dict)}
            report_range(rings, ring_nominal, bench.top(), bench.bottom(), bench.drifts)
        if arguments.step_check:
            measured = [row for row in results if row["duty"] is not None]
            fine = bench.in_parallel(lambda row: bench.simulate(f"seed{row['seed']:02d}_fine", row["seed"], row["band"], row["vdiff"],
                                                                row["f"], points=FINER * POINTS_PER_CYCLE), measured)
            shifts = [row["duty"] - duty for row, (duty, _) in zip(measured, fine)]
            for row, (duty, _) in zip(measured, fine):
                print(f"seed {row['seed']:2d}: duty {duty:.3f} % at {FINER * POINTS_PER_CYCLE} points a cycle")
            print(f"step_shift_max_pct = {max(shifts, key=abs):.4f}")
        print(f"nominal_pct = {nominal:.3f}")
        print(f"band = {band}")
        print(f"vdiff_mv = {vdiff * 1e3:.2f}")
        print(f"f_ghz = {frequency / 1e9:.4f}")
        if failed:
            raise SimulationFailed(f"{len(failed)} measurements of {len(outcomes)} seeds failed: " + "; ".join(map(str, failed)))
    except FAILURES as failure:
        print(f"duty bench failed: {failure}", file=sys.stderr)
        print(f"cpu_s = {cpu_since(children, started):.1f}")
        sys.exit(1)
    print(f"cpu_s = {cpu_since(children, started):.1f}")


if __name__ == "__main__":
    main()
