#!/usr/bin/env python3
"""ring_spread testbench: the ring's frequency, swing and bias with mismatch on one group of devices at a time."""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import duty_bench  # noqa: E402
import measure  # noqa: E402
import vco_bench  # noqa: E402

SEEDS = (3, 6, 12, 21)
# (subcircuit, device) patterns, matched whole and without case; ring stages and converters are the
# duty bench's own copies
GROUPS = {
    "bias": (("bias", r".*"),),
    "reference": (("vco_bias", r"Nref|Nnsource|Nndiode"),),
    "band_dac": (("vco_bias", r"Nstep\d|Nswitch\d"),),
    "v2i_pair": (("vco_bias", r"Nv2ip|Nv2in|Nsinkp|Nsinkn"),),
    "v2i_mirror": (("vco_bias", r"Nmirror|Ndump|Nfine"),),
    "tail_diode": (("vco_bias", r"Ntail"),),
    "band_gates": (("vco_bias", r"Npass\d|Noff\d"),),
    "replica": (("vco_bias", r"Nrtail|Nrpair|Nrload\d?"),),
    "amplifier": (("vco_bias", r"Nota\w+"),),
    "swing_reference": (("vco_bias", r"Nupper|Nlower\d*"),),
    "power_down": (("vco_bias", r"Npd_\w+|Npark_\w+"), ("vco", r"Npark_\w+")),
    "filter_switches": (("vco_bias", r"Nshort_\w+|Nsettle_\w+"),),
    "ring_cells": ((r"vco_cell_\d", r".*"),),
    "ring_capacitors": (("vco", r"Ncap\w+"),),
    "converters": ((r"c2c_div|c2c_out|div2|outbuf", r".*"),),
}
EVERYTHING = ((r".*", r".*"),)
START = duty_bench.SETTLE
LOWEST = 1.6e9
PROBES = {
    "tail_bias_ua": "@n.xvco.xbias.ntail[ids]",
    "stage_tail_ua": "@n.xvco.xstage1.ntail[ids]",
    "pbias_v": "v(xvco.pbias)",
    "tail_v": "v(xvco.tail)",
    "vref_v": "v(xvco.xbias.vref)",
    "replica_v": "v(xvco.xbias.replica)",
}
SAVED = ("v(vco_p)", "v(vco_n)") + tuple(PROBES.values())


def keep_group(patterns):
    """keep() for the FinFETs that match one of the (subcircuit, device) patterns."""
    compiled = [(re.compile(cell, re.I), re.compile(device, re.I)) for cell, device in patterns]
    return lambda cell, device: any(c.fullmatch(cell) and d.fullmatch(device) for c, d in compiled)


def parse_group(text):
    """A group by name, 'all', or 'subcircuit:device' for a pattern of its own."""
    if text == "all":
        return EVERYTHING
    if text in GROUPS:
        return GROUPS[text]
    cell, colon, device = text.partition(":")
    if not colon or not cell or not device:
        raise argparse.ArgumentTypeError(f"{text}: neither a group ({', '.join(GROUPS)}) nor subcircuit:device")
    return ((cell, device),)


def ring_figures(waves, start):
    """Frequency (Hz), single-ended swing and differential amplitude (V) of the ring after start, and the mean of
    each probe; the frequency is None where the ring gives fewer than three cycles or too little swing."""
    missing = [name for name in SAVED if name not in waves]
    if missing:
        raise ValueError(f"no column {', '.join(missing)}")
    time_points = np.asarray(waves["time"])
    inside = time_points >= start
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples after {start:g} s")
    positive, negative = waves["v(vco_p)"][inside], waves["v(vco_n)"][inside]
    difference = positive - negative
    try:
        frequency = vco_bench.frequency(time_points[inside], difference, start, time_points[-1])
    except ValueError:
        frequency = None
    figures = {"f": frequency, "swing_v": (np.ptp(positive) + np.ptp(negative)) / 2, "amplitude_v": np.ptp(difference) / 2}
    for name, vector in PROBES.items():
        scale = 1e6 if name.endswith("_ua") else 1.0
        figures[name] = float(np.mean(waves[vector][inside])) * scale
    return figures


def shift_sum(ratios):
    """Product of the groups' frequency ratios, the ratio they would give together if they added in log."""
    if not ratios or any(ratio is None or ratio <= 0 for ratio in ratios):
        raise ValueError("a group gave no frequency")
    return math.exp(sum(math.log(ratio) for ratio in ratios))


class Spread:
    def __init__(self, corner):
        self.corner = corner
        self.curves_bench = duty_bench.Bench(corner)
        self.benches = {}

    def bench(self, name, patterns):
        if name not in self.benches:
            self.benches[name] = duty_bench.Bench(self.corner, keep_group(patterns), tag=f"_{re.sub(r'[^A-Za-z0-9]+', '_', name)}")
            self.benches[name].curves = self.curves_bench.curves
        return self.benches[name]

    def run(self, label, seed, group, patterns, point):
        """Figures of one run; seed None is the nominal ring."""
        bench = self.bench(group, patterns) if seed is not None else self.curves_bench
        band, vdiff = point
        stop = START + (duty_bench.SPEED_CYCLES + 0.5) / LOWEST
        for rerun in range(2):
            name = f"spread_{label}" + ("_long" if rerun else "")
            text = duty_bench.deck(self.corner, name, bench.netlist(seed), bench.buffer, band, vdiff, stop,
                                   1 / (duty_bench.POINTS_PER_CYCLE * duty_bench.F_TARGET), SAVED, bias_ic=bench.bias_ic(seed, band, vdiff))
            self.corner.simulate(name, text, [f"{name}.txt"])
            try:
                figures = ring_figures(measure.read_waveforms(self.corner.folder / f"{name}.txt"), START)
            except ValueError as error:
                raise duty_bench.SimulationFailed(f"{name}: {error}") from None
            if figures["f"] is not None:
                break
            stop = START + 2 * (stop - START)
        return figures


def line(label, figures, nominal):
    speed = "no oscillation" if figures["f"] is None else f"{figures['f'] / 1e9:.3f} GHz ({figures['f'] / nominal['f']:.3f})"
    return (f"{label:34s} {speed:22s} swing {figures['swing_v'] * 1e3:4.0f} mV, amplitude {figures['amplitude_v'] * 1e3:4.0f} mV, "
            f"tail diode {figures['tail_bias_ua']:5.1f} uA, stage tail {figures['stage_tail_ua']:5.1f} uA, "
            f"pbias {figures['pbias_v']:.3f} V, tail {figures['tail_v']:.3f} V, vref {figures['vref_v']:.3f} V, "
            f"replica {figures['replica_v']:.3f} V")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=duty_bench.parse_seeds, default=list(SEEDS), help="bench-only: seeds, e.g. 3,6,21")
    parser.add_argument("--groups", default="all," + ",".join(GROUPS),
                        help="bench-only: groups by name, all, or subcircuit:device patterns, comma-separated")
    parser.add_argument("--points", default="nominal,top", help="bench-only: nominal, top or both")
    arguments = parser.parse_args()
    names = arguments.groups.split(",")
    groups = {name: parse_group(name) for name in names}
    corner = duty_bench.Corner()
    started = time.process_time()
    children = os.times()
    try:
        spread = Spread(corner)
        spread.curves_bench.measure_curves()
        band, vdiff, _, _ = spread.curves_bench.nominal()
        points = {"nominal": (band, vdiff), "top": spread.curves_bench.top()}
        points = {name: points[name] for name in arguments.points.split(",")}
        nominal = dict(zip(points, spread.curves_bench.in_parallel(
            lambda item: spread.run(f"nominal_{item[0]}", None, None, None, item[1]), points.items())))
        work = [(seed, point, group) for seed in arguments.seeds for point in points for group in groups]
        figures = spread.curves_bench.in_parallel(
            lambda item: spread.run(f"seed{item[0]:02d}_{item[1]}_{re.sub(r'[^A-Za-z0-9]+', '_', item[2])}", item[0], item[2],
                                    groups[item[2]], points[item[1]]), work)
        results = dict(zip(work, figures))

        for point, (band, vdiff) in points.items():
            print(f"\n{point} point: band {band}, Vdiff {vdiff * 1e3:+.1f} mV")
            print(line("no mismatch", nominal[point], nominal[point]))
            for seed in arguments.seeds:
                for group in groups:
                    print(line(f"seed {seed} {group}", results[seed, point, group], nominal[point]))
                ratios = [results[seed, point, group]["f"] for group in groups if group in GROUPS]
                if "all" in groups and all(ratio is not None for ratio in ratios) and ratios:
                    together = shift_sum([ratio / nominal[point]["f"] for ratio in ratios])
                    print(f"seed {seed}: the groups' ratios multiply to {together:.3f}")
        for seed in arguments.seeds:
            for point in points:
                if "all" in groups and results[seed, point, "all"]["f"] is not None:
                    print(f"f_ratio_seed{seed}_{point} = {results[seed, point, 'all']['f'] / nominal[point]['f']:.4f}")
    except duty_bench.FAILURES as failure:
        print(f"ring_spread bench failed: {failure}", file=sys.stderr)
        print(f"cpu_s = {duty_bench.cpu_since(children, started):.1f}")
        sys.exit(1)
    print(f"cpu_s = {duty_bench.cpu_since(children, started):.1f}")


if __name__ == "__main__":
    main()
