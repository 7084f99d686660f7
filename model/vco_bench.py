#!/usr/bin/env python3
"""pohaku-ring vco testbench: every band over the control range at the loop's two common-mode extremes."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import pll  # noqa: E402
from pll import bias_preset  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import fet  # noqa: E402

BANDS = range(8)
VDIFFS = (-0.2, -0.1, 0.0, 0.1, 0.2)
CM_OFFSETS = (-0.025, 0.025)
F_TARGET = 4.8e9
FILTER_R = 17.5e3
PUMP_CODE = 32
PUMP_REFERENCE_FINS = 10
RESULTS = "vco_curves.json"
# the plan's ring speed at ff against tt; ss keeps the tt step
SPEED = {"ff": 1.34}

# run timing: start-up and settling after each Vdiff step in periods of the band's low end (settling never
# under SETTLE), and the measured periods
START_PERIODS = 4
SETTLE_PERIODS = 1
SETTLE = 0.3e-9
RAMP = 50e-12
CONTROL_C = 100e-15
PERIODS = 4
# The tuning runs drive FST and SLW through 100 ohm, so a Vdiff step reaches the capacitors in about 15 ps
# and only the ring and its bias need the settling time. Through 1 kohm the frequency still moved by up to
# 0.02 % after 0.6 ns, while 100 ohm moves each settled frequency by less than 50 ppm (tt, bands 0 and 7).
# The supply runs keep 1 kohm, which lets the controls follow a supply step more as the loop filter does.
CONTROL_R = 100.0
SUPPLY_CONTROL_R = 1e3
MIN_RISES = 3
MIN_SWING = 0.05
# The pump's reference node has no preset and starts at 0 V, so its current settles with a time constant of
# about 1.7 ns at tt and 2.5 ns at ss. The reference is read only in windows that open this late in a run.
IREF_SETTLED = 24e-9

# supply pushing at Vdiff 0 in the lowest, middle and highest bands: every supply of the deck steps by 1 %
# between two windows of PUSH_PERIODS periods, the second PUSH_DELAY after the step, while the bias filters
# (3.2 us) hold their charge. At tt in band 3 the ring had settled within 0.6 ns of its start and 0.5 ns of
# the step.
PUSH_BANDS = (min(BANDS), (min(BANDS) + max(BANDS)) // 2, max(BANDS))
PUSH_STEP = 0.01
PUSH_START = 1.2e-9
PUSH_PERIODS = 6
PUSH_DELAY = 1.0e-9
SUPPLIES = ("vdd", "vring", "vpump")

FAILED = re.compile(r"(?mi)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|singular matrix|"
                    r"too (few|many) parameters|unable to open|no such (vector|command)|is not a valid")


class SimulationFailed(Exception):
    pass


# frequency measurement

def frequency(time, value, start, stop):
    """Mean frequency (Hz) of the rising zero crossings of value between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be 1-D arrays of equal length")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start:g} and {stop:g} s")
    if np.ptp(value[inside]) < MIN_SWING:
        raise ValueError(f"swing {np.ptp(value[inside]):.3g} V between {start:g} and {stop:g} s: not oscillating")
    rises = measure.crossings(time[inside], value[inside], 0.0, "rise")
    if rises.size < MIN_RISES:
        raise ValueError(f"{rises.size} rising crossings between {start:g} and {stop:g} s: not oscillating")
    return (rises.size - 1) / (rises[-1] - rises[0])


def band_overlap_pct(lower, upper):
    """Overlap of two bands' frequency ranges as a share of the narrower range (negative: a gap)."""
    low_span = max(lower) - min(lower)
    high_span = max(upper) - min(upper)
    if low_span <= 0 or high_span <= 0:
        raise ValueError("a band without range")
    return 100 * (max(lower) - min(upper)) / min(low_span, high_span)


def slope_at(vdiffs, frequencies, vdiff):
    """Slope (Hz/V) of a quadratic fit through the points, at vdiff."""
    if len(vdiffs) != len(frequencies) or len(vdiffs) < 3:
        raise ValueError("need three points or more for a slope")
    fit = np.polyfit(vdiffs, frequencies, 2)
    return float(np.polyval(np.polyder(fit), vdiff))


def target_point(vdiffs, frequencies, target):
    """Vdiff within the measured range at which the quadratic fit gives target, or None."""
    fit = np.polyfit(vdiffs, frequencies, 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, target])) if abs(root.imag) < 1e-12]
    inside = [root for root in roots if min(vdiffs) <= root <= max(vdiffs)]
    return min(inside, key=abs) if inside else None


def step_frequencies(time, value, timing):
    """Frequencies (Hz) in the window before the supply step and in the window after it."""
    before, after = timing["before"], timing["after"]
    return frequency(time, value, *before), frequency(time, value, *after)


def pushing(nominal, raised, step):
    """Fast and static supply pushing (Hz/V) from two runs that share their timing.

    nominal starts at the supply and steps up by step; raised starts from the operating point at the supply plus
    step and steps down to the supply. Each is a pair of frequencies (before, after). The static figure compares
    the two runs before the step. The fast figure is the mean change of the two steps, signed by the supply, so
    any drift of the ring that both runs share cancels.
    """
    values = [*nominal, *raised]
    if len(nominal) != 2 or len(raised) != 2 or not all(np.isfinite(values)) or min(values) <= 0:
        raise ValueError("supply pushing needs two positive frequencies from each run")
    if not step > 0:
        raise ValueError("the supply step must be positive")
    fast = ((nominal[1] - nominal[0]) - (raised[1] - raised[0])) / 2 / step
    static = (raised[0] - nominal[0]) / step
    return fast, static


def worst_signed(values):
    """The value of greatest magnitude, its sign kept."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("need finite values to pick the worst")
    return max(values, key=abs)


def summary(curves):
    """Figures over both common modes: curves[cm][band] is a list of frequencies in VDIFFS order."""
    if set(curves) != set(CM_OFFSETS):
        raise ValueError(f"need the common modes {CM_OFFSETS}, got {sorted(curves)}")
    for cm in CM_OFFSETS:
        if set(curves[cm]) != set(BANDS) or any(len(curves[cm][band]) != len(VDIFFS) for band in BANDS):
            raise ValueError(f"common mode {cm:+}: need every band at every Vdiff")
    lowest, highest = min(BANDS), max(BANDS)
    figures = {
        "f_low_ghz": max(curves[cm][lowest][0] for cm in CM_OFFSETS) / 1e9,
        "f_high_ghz": min(curves[cm][highest][-1] for cm in CM_OFFSETS) / 1e9,
        "overlap_min_pct": min(band_overlap_pct(curves[cm][band], curves[cm][band + 1])
                               for cm in CM_OFFSETS for band in BANDS if band + 1 in BANDS),
    }
    for band in BANDS:
        slopes = [slope_at(VDIFFS, curves[cm][band], 0.0) for cm in CM_OFFSETS]
        figures[f"kvco_b{band}_ghz_per_v"] = float(np.mean(slopes)) / 1e9
        figures[f"centre_b{band}_ghz"] = float(np.mean([curves[cm][band][VDIFFS.index(0.0)] for cm in CM_OFFSETS])) / 1e9
    return figures


# decks

class Corner:
    """What signoff gives a command bench: the corner's header, the cells' netlist and a folder to work in."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.res_factor = float(os.environ["SIGNOFF_RES_FACTOR"])
            self.name = os.environ.get("SIGNOFF_CORNER", "unnamed")
            self.speed = SPEED.get(os.environ["SIGNOFF_PROCESS"], 1.0)
        except KeyError as missing:
            sys.exit(f"vco_bench.py runs as a signoff command bench; {missing} is not set")
        self.cpu = 0.0

    # the operating-point runs of bias_preset, as the other command benches run them
    simulate = pll.Corner.simulate

    def start(self, name, deck):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        (self.folder / f"{name}.txt").unlink(missing_ok=True)
        return subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)

    def finish(self, name, process):
        before = os.times()
        text, _ = process.communicate()
        after = os.times()
        self.cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        log = self.folder / f"{name}.log"
        log.write_text(text)
        if process.returncode != 0 or FAILED.search(text):
            match = FAILED.search(text)
            raise SimulationFailed(f"{name}: ngspice failed ({match[0].strip() if match else f'exit {process.returncode}'}); see {log}")
        if not (self.folder / f"{name}.txt").is_file():
            raise SimulationFailed(f"{name}: ngspice wrote no waveforms; see {log}")


def low_end(band):
    """The plan's low end of a band (Hz)."""
    return (1.6 + 0.6 * band) * 1e9


def settle_time(band):
    """Wait (s) after each Vdiff step before a band's window opens."""
    return max(SETTLE, SETTLE_PERIODS / low_end(band))


def plateaus(band, speed=1.0):
    """Start and end (s) of each (common mode, Vdiff) plateau, and the run's time step."""
    # 50 steps in the period of the band's top at the corner's speed; at ff with 9 ps steps in
    # band 0 ngspice stopped on a time step too small, at 5 ps it ran through
    top = (2.8 + 0.6 * band) * 1e9 * speed
    step = 1 / (50 * top)
    # the slowest point of a band runs above 0.8 of the plan's low end
    length = settle_time(band) + PERIODS / (0.8 * low_end(band))
    points, now = [], START_PERIODS / low_end(band)
    for cm in CM_OFFSETS:
        for vdiff in VDIFFS:
            points.append((cm, vdiff, now, now + length))
            now += length
    return points, step


def control_pwl(points, vdd, sign):
    """PWL text for FST (sign +1) or SLW (sign -1) over the plateaus, with RAMP edges."""
    values = []
    for index, (cm, vdiff, begin, end) in enumerate(points):
        level = vdd / 2 + cm + sign * vdiff / 2
        values.append((begin if index else 0.0, level))
        values.append((end - RAMP, level))
    return " ".join(f"{at:.4e} {level:.5f}" for at, level in values)


def circuit(corner, band, supply, fst, slw, drive):
    """The oscillator and its loads, every supply and the set band bits at supply (a level or a PWL).

    FST and SLW follow their sources through drive (ohm).
    """
    lines = [f'.include "{corner.header}"', f'.include "{corner.netlist}"', f'.include "{ROOT / "cells" / "vco.sp"}"',
             f"Vdd vdd 0 {supply}", f"Vring vring 0 {supply}", f"Vpump vpump 0 {supply}", "Vpd pd 0 0", "Vrst rst 0 0",
             f"Vfst fst_drive 0 {fst}", f"Rfst fst_drive fst {drive:g}", f"Vslw slw_drive 0 {slw}", f"Rslw slw_drive slw {drive:g}"]

    # band bits from a rail through a flip-flop's output resistance
    for bit in range(3):
        lines += [f"Vband{bit} band{bit}_drive 0 {supply if (band >> bit) & 1 else 0}", f"Rband{bit} band{bit}_drive band{bit} 2k"]

    # bias with the pump's reference diode, ring on its own supply, loads as on the chip
    lines += [
        "xbias vdd 0 pd iref_cp iref_vco bias",
        f"Npump_ref iref_cp iref_cp vpump vpump pmos_rvt l=20n nfin={PUMP_REFERENCE_FINS} {fet.junction_text(PUMP_REFERENCE_FINS)}",
        "xvco vring 0 pd fst slw band0 band1 band2 iref_vco outp outn vco",
        "xc2c_div vdd 0 outp outn clk_div c2c",
        "xc2c_out vdd 0 outp outn clk_out c2c",
        "xdiv2 vdd 0 clk_div rst div_q div_qb div2",
        # the filter's capacitors to ground on each control node, as the loop has them
        f"Cfst fst 0 {CONTROL_C}", f"Cslw slw 0 {CONTROL_C}",
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("fst", "slw", "iref_cp", "iref_vco", "outp", "outn", "clk_div", "clk_out", "div_q", "div_qb")]
    return lines


def deck(corner, band, points, step):
    vdd = corner.vdd
    stop = points[-1][3]
    lines = [f"* vco bench, band {band}"]
    lines += circuit(corner, band, vdd, f"PWL({control_pwl(points, vdd, +1)})", f"PWL({control_pwl(points, vdd, -1)})",
                     CONTROL_R)

    # no operating point: div2 has none at ff
    vectors = "v(outp) v(outn) v(xvco.pbias) v(xvco.xbias.otatail) i(vring) i(vpump) @n.xvco.xstage6.nloadp[vdssat]"
    lines += [
        f".ic v(outp)={vdd} v(outn)={vdd - 0.25}",
        bias_preset(corner, band=band, vdiff=points[0][1], common=vdd / 2 + points[0][0], supplies=SUPPLIES),
        ".control",
        f"save {vectors}",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata vco_b{band}.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def push_timing(band, speed=1.0):
    """The two windows around the supply step (s), the step's time and the run's time step, as plateaus sets them."""
    top = (2.8 + 0.6 * band) * 1e9 * speed
    # the plan's low end of the band, below its frequency at Vdiff 0
    length = PUSH_PERIODS / ((1.6 + 0.6 * band) * 1e9)
    at = PUSH_START + length
    return {"before": (PUSH_START, at), "at": at, "after": (at + PUSH_DELAY, at + PUSH_DELAY + length)}, 1 / (50 * top)


def supply_step(before, after, at):
    """A supply held at before (V) that ramps to after at time at (s)."""
    return f"PWL(0 {before:.6f} {at:.4e} {before:.6f} {at + RAMP:.4e} {after:.6f})"


def supply_deck(corner, name, band, before, after, timing, step):
    """Vdiff 0 from the bias's operating point at supply before, every supply stepped to after at timing["at"]."""
    supply = supply_step(before, after, timing["at"])
    common = f"{corner.vdd / 2:.5f}"
    lines = [f"* vco bench, band {band} at Vdiff 0, supply {before:.5f} V stepped to {after:.5f} V"]
    lines += circuit(corner, band, supply, common, common, SUPPLY_CONTROL_R)
    lines += [
        f".ic v(outp)={before} v(outn)={before - 0.25}",
        bias_preset(corner, band=band, vdiff=0.0, common=corner.vdd / 2, supplies=SUPPLIES, vdd=before),
        ".control",
        "save v(outp) v(outn)",
        f"tran {step:.4e} {timing['after'][1]:.4e} 0 {step:.4e} uic",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.txt v(outp) v(outn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def column(waves, name):
    for key, value in waves.items():
        if key.lower() == name.lower():
            return value
    raise SimulationFailed(f"the waveforms hold no {name}")


def measure_band(corner, band, points, path):
    waves = measure.read_waveforms(path)
    time = waves["time"]
    differential = column(waves, "v(outp)") - column(waves, "v(outn)")
    rows = []
    settle = settle_time(band)
    for cm, vdiff, begin, end in points:
        window = (time >= begin + settle) & (time <= end - RAMP)
        try:
            hertz = frequency(time, differential, begin + settle, end - RAMP)
        except ValueError as error:
            raise SimulationFailed(f"band {band}, common mode {cm:+.3f} V, Vdiff {vdiff:+.2f} V: {error}") from None
        low = float(np.min(column(waves, "v(outp)")[window]))
        rows.append({
            "cm": cm, "vdiff": vdiff, "f": hertz,
            "headroom": float(np.mean((column(waves, "v(xvco.pbias)") - column(waves, "v(xvco.xbias.otatail)"))[window])),
            "load_vsd": corner.vdd - low,
            "load_vdsat": float(np.mean(np.abs(column(waves, "@n.xvco.xstage6.nloadp[vdssat]")[window]))),
            "swing": float(np.max(column(waves, "v(outp)")[window])) - low,
            "ring_mw": float(-np.mean(column(waves, "i(vring)")[window]) * corner.vdd * 1e3),
            "iref_cp": float(-np.mean(column(waves, "i(vpump)")[window])),
            "opens": begin + settle,
        })
    return rows


def measure_step(band, path, timing):
    waves = measure.read_waveforms(path)
    try:
        return step_frequencies(waves["time"], column(waves, "v(outp)") - column(waves, "v(outn)"), timing)
    except ValueError as error:
        raise SimulationFailed(f"band {band}, supply step: {error}") from None


def run(corner):
    """Every band's tuning rows, and the supply runs' frequencies before and after their steps by (band, run)."""
    jobs = []
    for band in BANDS:
        points, step = plateaus(band, corner.speed)
        jobs.append((f"vco_b{band}", lambda band=band, points=points, step=step: deck(corner, band, points, step),
                     lambda path, band=band, points=points: [dict(row, band=band) for row in measure_band(corner, band, points, path)]))
    raised = corner.vdd * (1 + PUSH_STEP)
    for band in PUSH_BANDS:
        timing, step = push_timing(band, corner.speed)
        for label, before, after in (("nominal", corner.vdd, raised), ("raised", raised, corner.vdd)):
            name = f"push_b{band}_{label}"
            jobs.append((name, lambda name=name, band=band, before=before, after=after, timing=timing, step=step:
                         supply_deck(corner, name, band, before, after, timing, step),
                         lambda path, band=band, label=label, timing=timing: {(band, label): measure_step(band, path, timing)}))

    rows, steps = [], {}
    # two ngspice runs at a time, one thread each
    while jobs:
        batch, jobs = jobs[:2], jobs[2:]
        started = [(name, read, corner.start(name, make())) for name, make, read in batch]
        for name, _, process in started:
            corner.finish(name, process)
        for name, read, _ in started:
            result = read(corner.folder / f"{name}.txt")
            if isinstance(result, dict):
                steps.update(result)
            else:
                rows += result
    return rows, steps


def supply_figures(corner, steps):
    """Fast and static pushing (MHz/mV) of each band in PUSH_BANDS, and the worst of each over them."""
    figures = {}
    missing = [f"band {band} {label}" for band in PUSH_BANDS for label in ("nominal", "raised") if (band, label) not in steps]
    if missing:
        raise ValueError(f"no supply run for {', '.join(missing)}")
    for band in PUSH_BANDS:
        fast, static = pushing(steps[(band, "nominal")], steps[(band, "raised")], corner.vdd * PUSH_STEP)
        figures[f"pushing_fast_b{band}_mhz_per_mv"] = fast / 1e9
        figures[f"pushing_static_b{band}_mhz_per_mv"] = static / 1e9
    for kind in ("fast", "static"):
        figures[f"pushing_{kind}_mhz_per_mv"] = worst_signed(figures[f"pushing_{kind}_b{band}_mhz_per_mv"] for band in PUSH_BANDS)
    return figures


def pump_reference(rows):
    """Mean pump reference current (A) over the windows that open once it has settled."""
    settled = [row["iref_cp"] for row in rows if row["opens"] >= IREF_SETTLED]
    if not settled:
        raise ValueError(f"no window opens {IREF_SETTLED * 1e9:.0f} ns into its run, where the pump reference has settled")
    return float(np.mean(settled))


def report(corner, rows, steps):
    curves = {cm: {band: [next(row["f"] for row in rows if row["band"] == band and row["cm"] == cm and row["vdiff"] == vdiff)
                          for vdiff in VDIFFS] for band in BANDS} for cm in CM_OFFSETS}
    figures = summary(curves)
    figures["replica_headroom_v"] = min(row["headroom"] for row in rows if row["band"] == max(BANDS))
    for band in BANDS:
        edges = [row for row in rows if row["band"] == band and abs(row["vdiff"]) == max(VDIFFS)]
        figures[f"triode_margin_b{band}_v"] = min(row["load_vdsat"] - row["load_vsd"] for row in edges)
    figures["swing_min_v"] = min(row["swing"] for row in rows)
    figures["swing_max_v"] = max(row["swing"] for row in rows)

    # the band whose mid-control frequency lies nearest the target, as the loop's preset takes it
    band = min(BANDS, key=lambda key: abs(figures[f"centre_b{key}_ghz"] * 1e9 - F_TARGET))
    mean_curve = np.mean([curves[cm][band] for cm in CM_OFFSETS], axis=0)
    vdiff = target_point(VDIFFS, mean_curve, F_TARGET)
    iref_cp = pump_reference(rows)
    figures["iref_cp_ua"] = iref_cp * 1e6
    if vdiff is None:
        # The rows (range and overlap) stand on their own, so they are still printed; only the 4.8 GHz point
        # and the figures taken there are missing, and the bench says so.
        print(f"band {band}, whose centre lies nearest {F_TARGET / 1e9:.1f} GHz, does not reach it within the "
              "control range, so there is no band_4g8, kvco_4g8_ghz_per_v, icp_r_kvco_ghz or ring_power_mw")
    else:
        kvco = slope_at(VDIFFS, mean_curve, vdiff)
        pump = PUMP_CODE * iref_cp / PUMP_REFERENCE_FINS
        figures.update({
            "band_4g8": band, "vdiff_4g8_v": vdiff, "kvco_4g8_ghz_per_v": kvco / 1e9,
            "icp_r_kvco_ghz": pump * FILTER_R * corner.res_factor * kvco / 1e9,
            "ring_power_mw": float(np.mean([row["ring_mw"] for row in rows if row["band"] == band and row["vdiff"] == 0.0])),
        })
    figures.update(supply_figures(corner, steps))
    (corner.folder / RESULTS).write_text(json.dumps({"corner": corner.name, "vdiffs": VDIFFS, "rows": rows, "figures": figures}, indent=1))

    for band in BANDS:
        print(f"band {band}: " + "  ".join(
            f"cm {cm * 1e3:+.0f} mV " + " ".join(f"{value / 1e9:.3f}" for value in curves[cm][band]) for cm in CM_OFFSETS) + " GHz")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def plot(folders, output):
    """One tuning-curve figure from the saved results of each corner's run folder."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    found = []
    for folder in map(Path, folders):
        found += [folder / RESULTS] if (folder / RESULTS).is_file() else sorted(folder.glob(f"*/{RESULTS}"))
    if not found:
        raise SystemExit(f"no {RESULTS} in {', '.join(folders)}")
    order = {"tt": 0, "ss": 1, "ff": 2}
    found.sort(key=lambda path: order.get(path.parent.name[:2], 3))
    figure, axes = plt.subplots(1, len(found), figsize=(3.2 * len(found), 3.2), sharey=True, dpi=72)
    for axis, path in zip(np.atleast_1d(axes), found):
        data = json.loads(path.read_text())
        for band in BANDS:
            for cm, style in zip(CM_OFFSETS, ("-", "--")):
                points = sorted((row["vdiff"], row["f"]) for row in data["rows"] if row["band"] == band and row["cm"] == cm)
                volts, hertz = np.array(points).T
                axis.plot(volts, hertz / 1e9, style, color=f"C{band}", linewidth=1, label=f"band {band}" if cm < 0 else None)
        axis.axhspan(2.4, 4.8, color="0.9", zorder=0)
        axis.set_title(data["corner"], fontsize=9)
        axis.set_xlabel("Vdiff (V)")
        axis.grid(True, linewidth=0.3)
    np.atleast_1d(axes)[0].set_ylabel("frequency (GHz)")
    np.atleast_1d(axes)[-1].legend(fontsize=6, loc="lower right")
    figure.suptitle("vco bench, schematic: solid vdd/2 - 25 mV, dashed vdd/2 + 25 mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output} from {len(found)} corners")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", metavar="FOLDER", nargs="+", help="draw the tuning curves saved in these run folders (or their parents)")
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots" / "vco_tuning.png"))
    arguments = parser.parse_args()
    if arguments.plot:
        plot(arguments.plot, arguments.output)
        return

    corner = Corner()
    started = time.process_time()
    try:
        report(corner, *run(corner))
    except (SimulationFailed, pll.SimulationFailed, ValueError) as error:
        sys.exit(f"vco bench failed: {error}")
    print(f"cpu_s = {corner.cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    main()
