#!/usr/bin/env python3
"""pohaku-ring noise testbench: an estimate of the loop's rms jitter from the ring's ISF and .noise of each block."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pll  # noqa: E402
import blocks  # noqa: E402
import calibration  # noqa: E402
import linear  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
from pll import FAILED, ROOT, SimulationFailed, bits  # noqa: E402
from pump_bench import read_columns  # noqa: E402
import vco_bench  # noqa: E402
from vco_bench import frequency  # noqa: E402

F_REF = 300e6
N = 16
F_OUT = N * F_REF
BAND_LOW = 10e3
BAND_HIGH = 150e6
BOLTZMANN = 1.380649e-23
PARALLEL = 2
RESULTS = "noise.json"

# bias noise lines: (line, pattern on the instance path as ngspice gives it, matched whole and in any case).
# Every noisy device of the bias deck must match exactly one row. None marks the ring's own devices, which the
# ring share counts, and {name} takes the pattern's named group, so each filter resistor gets its own line.
NOISE_GROUPS = (
    (None, r"xvco\.(?!xbias\.).*"),
    ("bias_core", r"xbias\..*|rcp_load"),
    ("logic_drivers", r"r(band\d+|pd)"),
    ("replica", r"xvco\.xbias\.nr(tail|pair|load\d*)"),
    ("swing_reference", r"xvco\.xbias\.(nupper|nlower\d*|rupper|rlower)"),
    ("v2i", r"xvco\.xbias\.(nv2i[pn]|rdegen|nsink[pn]|nmirror|ndump|nfine|nnsource|nndiode)"),
    ("tail_diode", r"xvco\.xbias\.ntail"),
    ("band_dac", r"xvco\.xbias\.(nref|nstep\d+|nswitch\d+)"),
    ("replica_amplifier", r"xvco\.xbias\.nota(p|n|mirror|load|tail)"),
    ("finger_gates", r"xvco\.xbias\.n(pass|off)\d+"),
    ("power_down", r"xvco\.xbias\.n(pd_inv_[pn]|park_\w+)"),
    ("filter_switches", r"xvco\.xbias\.(nshort_\w+|nsettle_\w+|rsettle)"),
    ("{name}", r"xvco\.xbias\.(?P<name>rf_\w+)"),
)

# ISF run: kicks into the ring's tapped output, each four cycles after the last
KICK_WIDTH = 3e-12
# 0.4 fC on a node of about 100 fF: the ring four units wide needs four times the kick of one unit, so the
# phase step stays well above the fit's few fs of residual
KICK_CHARGE = 4e-16
KICK_SPACING = 4
RECOVERY = 1.5
SETTLE_CYCLES = 10
QUIET_CYCLES = 3
POINTS_PER_CYCLE = 200
MAIN_KICKS = 20
CHECK_KICKS = 6
# (node, charge multiple) of each kick group; outn kicks check the half-period symmetry
GROUPS = (("main", "vco_p", 1.0, MAIN_KICKS), ("negative", "vco_p", -1.0, CHECK_KICKS),
          ("double", "vco_p", 2.0, CHECK_KICKS), ("other_side", "vco_n", 1.0, CHECK_KICKS))
LINEARITY_LIMIT = 0.25
SYMMETRY_LIMIT = 0.35

# bias points over the cycle (k and k + 12 are one point by the ring's symmetry) and the .noise sweeps
BIAS_POINTS = 24
NOISE_SWEEP = "dec 4 1e3 1e8"
# The bias lines are read as spectra rather than fitted, so their sweep is fine enough to follow a filter's pole.
BIAS_SWEEP = "dec 10 1e3 1e9"
# .noise needs an input source with an AC value; this one drives nothing
NOISE_INPUT = "Vnoise_in noise_in 0 dc 0 ac 1"

# the ring as vco.sp builds it
RING_CELL = "vco_cell"
RING_BIAS = "vco_bias"
CELL_INPUTS = ("inp", "inn")
CELL_OUTPUTS = ("outp", "outn")
SUPPLIES = ("vdd", "vss")
STEERED_LOW = 0.25

# frequency sensitivities: threshold shifts on one vco_cell device (every stage at once) and steps on the
# cells' side of each bias net
SHIFT = 5e-3
BIAS_STEP = 2e-3
# The ring starts from the bias's operating point. Over cycles 5 to 17 instead of 10 to 22, every slope above
# 0.5 MHz/mV moved by less than 0.05 % and the held frequency by less than 10 kHz at each corner (sign-off run
# of commit 7e4fe79, schematic).
SENSITIVITY_SETTLE_CYCLES = 5
SENSITIVITY_CYCLES = 12
SENSITIVITY_POINTS = 100
OUTPUT_SETTLE = 2e-9

# supply noise: 1 mV rms, white to 150 MHz, with the vco bench's 1 % step for the pushing. Below the bias
# filters' corner (Rf_iref Cf_iref and Rf_nbias Cf_nbias, both 3.2 us at nominal passives) the filtered lines
# follow the supply and the static pushing applies.
SUPPLY_NOISE = 1e-3
SUPPLY_BAND = 150e6
FILTER_TAU = 640e3 * 5e-12

# divider and PFD edges
DIVIDER_M = N // 2 - 1

# output path, loaded as the duty bench loads it
# The local clocks of outbuf's synchronizer and gate latches only clock static data, so they do not time the output.
OUTPUT_LOAD = "10f"
OUTPUT_CYCLES = 4
OUTPUT_OFF_PATH = ("xoutbuf.clkb", "xoutbuf.muxb", "xoutbuf.muxd")
OUTBUF_ENABLED = {"cm1": 1, "cs1": 0, "cm2": 1, "cs2": 0, "rm1": 0, "rs1": 1, "rm2": 0, "rs2": 1, "ga": 1, "gb": 0}

SOURCES = ("vco", "bias", "pump", "resistor", "divider", "reference", "output")


class NoiseCorner(pll.Corner):
    """pll's corner with a pool of ngspice runs, at most PARALLEL at a time."""

    def simulate_many(self, jobs):
        """Run (name, deck, outputs) jobs; returns each log's text by name, and fails as simulate does."""
        texts, pending, running = {}, list(jobs), []
        before = os.times()
        while pending or running:
            while pending and len(running) < PARALLEL:
                name, deck, outputs = pending.pop(0)
                (self.folder / f"{name}.sp").write_text(deck)
                for output in outputs:
                    (self.folder / output).unlink(missing_ok=True)
                process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=subprocess.PIPE,
                                           stderr=subprocess.STDOUT, text=True)
                running.append((name, outputs, process))
            name, outputs, process = running.pop(0)
            text, _ = process.communicate()
            (self.folder / f"{name}.log").write_text(text)
            if process.returncode != 0 or FAILED.search(past_gmin_warnings(text)):
                match = FAILED.search(past_gmin_warnings(text))
                for _, _, other in running:
                    other.kill()
                    other.wait()
                raise SimulationFailed(f"{name}: ngspice failed ({match[0].strip() if match else f'exit {process.returncode}'}); "
                                       f"see {self.folder / (name + '.log')}")
            missing = [output for output in outputs if not (self.folder / output).exists()]
            if missing:
                raise SimulationFailed(f"{name}: ngspice wrote no {', '.join(missing)}; see {self.folder / (name + '.log')}")
            texts[name] = text
        after = os.times()
        self.cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        return texts


def past_gmin_warnings(text):
    """The log without its singular-matrix warnings if gmin stepping then completed.

    A frozen deck holds every node of a block, which leaves the internal nodes of a device between two held
    nets (the power-down park devices, a finger gate behind an off switch) without a conductance; gmin
    stepping settles them and the noise is read as usual. Any other sign of a failed run still fails.
    """
    if "gmin stepping completed" not in text:
        return text
    return re.sub(r"(?m)^Warning: singular matrix:.*$", "", text)


# measurements

def phase_steps(rises, falls, kicks, recovery=RECOVERY):
    """Period, the crossing delay that each kick leaves (s, later is positive) and the phase of each kick (rad).

    Every rising and falling crossing of the differential output is fitted at once as a line in its cycle
    count plus a step at each kick, so the unkicked period and the steps come from one least-squares fit.
    Crossings less than recovery cycles after a kick are left out while the amplitude recovers.
    """
    rises, falls, kicks = (np.asarray(values, dtype=float) for values in (rises, falls, kicks))
    for name, values in (("rises", rises), ("falls", falls), ("kicks", kicks)):
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise ValueError(f"{name} must be a 1-D array of finite times")
    if len(kicks) < 3 or np.any(np.diff(kicks) <= 0):
        raise ValueError("need three or more kicks in time order")
    if len(rises) < 4 or len(falls) < 4:
        raise ValueError("too few crossings to fit a period")
    for name, values in (("rises", rises), ("falls", falls)):
        gaps = np.diff(values)
        if np.any(gaps <= 0) or np.any(np.abs(gaps / np.median(gaps) - 1) > 0.2):
            raise ValueError(f"{name} are not one crossing a cycle: gaps from {gaps.min():.3g} to {gaps.max():.3g} s")
    period = float(np.median(np.diff(rises)))

    rows, times = [], []
    for column, edges in ((0, rises), (1, falls)):
        for index, edge in enumerate(edges):
            before = kicks[kicks < edge]
            if len(before) and edge - before[-1] < recovery * period:
                continue
            row = np.zeros(3 + len(kicks))
            row[column], row[2] = 1.0, index
            row[3:3 + len(before)] = 1.0
            rows.append(row)
            times.append(edge)
    matrix, times = np.array(rows), np.array(times)
    kicked = matrix[:, 3:].sum(axis=1)
    if min(np.count_nonzero(kicked == count) for count in range(len(kicks) + 1)) < 2:
        raise ValueError("a kick is followed by fewer than two usable crossings before the next")
    if kicks[0] < min(rises[0], falls[0]) or kicks[-1] > max(rises[-1], falls[-1]):
        raise ValueError("a kick lies outside the crossings")
    solution, *_ = np.linalg.lstsq(matrix, times, rcond=None)
    start, period, steps = solution[0], solution[2], solution[3:]
    residual = float(np.sqrt(np.mean((matrix @ solution - times) ** 2)))

    shifts = np.concatenate(([0.0], np.cumsum(steps)[:-1]))
    phases = 2 * np.pi * np.mod((kicks - start - shifts) / period, 1.0)
    return float(period), steps, phases, residual


def sensitivity(steps, period, charges):
    """Phase change per injected charge (rad/C): a later crossing is a phase lag."""
    steps, charges = np.asarray(steps, dtype=float), np.asarray(charges, dtype=float)
    if steps.shape != charges.shape or np.any(charges == 0) or not period > 0:
        raise ValueError("need one nonzero charge a step and a positive period")
    return -2 * np.pi * steps / period / charges


def periodic_interpolation(phases, values, at):
    """Linear interpolation of a function of phase (rad) that wraps at 2 pi."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if phases.shape != values.shape or len(phases) < 3:
        raise ValueError("need three or more points of one function")
    order = np.argsort(phases)
    return np.interp(np.mod(at, 2 * np.pi), phases[order], values[order], period=2 * np.pi)


def isf_checks(main_phases, main_values, check_phases, check_values, shift=0.0):
    """Spread of a check group about the main ISF (shifted by shift rad), as a share of the main ISF's rms, and
    the slope of check against main (1 for a linear, correctly signed response)."""
    expected = periodic_interpolation(main_phases, main_values, np.asarray(check_phases) + shift)
    check_values = np.asarray(check_values, dtype=float)
    scale = float(np.sqrt(np.mean(np.square(main_values))))
    if not scale > 0:
        raise ValueError("the main ISF is zero")
    slope = float(np.dot(expected, check_values) / np.dot(expected, expected))
    return float(np.sqrt(np.mean((check_values - expected) ** 2)) / scale), slope


def white_and_flicker(frequencies, density):
    """White level A and flicker coefficient B of a one-sided noise PSD fitted as A + B/f, in relative terms."""
    frequencies, density = np.asarray(frequencies, dtype=float), np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or len(frequencies) < 4:
        raise ValueError("need four or more points of a spectrum")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(frequencies > 0)):
        raise ValueError("a noise spectrum must be positive and finite")
    matrix = np.column_stack((1 / density, 1 / (frequencies * density)))
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones(len(density)), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def edge_jitter(current_density, capacitance, slew, swing):
    """rms timing error (s) of one switching node: the white noise charge gathered while the node swings
    half its swing, over the charging current."""
    if not (current_density >= 0 and capacitance > 0 and slew > 0 and swing > 0):
        raise ValueError("edge jitter needs a noise density, a capacitance, a slew and a swing")
    window = swing / 2 / slew
    return math.sqrt(current_density / 2 * window) / (capacitance * slew)


def sampled_phase_noise(jitter, rate):
    """One-sided phase PSD (rad^2/Hz) at rate of white edge jitter (s rms) sampled once a cycle."""
    return (2 * np.pi * rate) ** 2 * 2 * jitter ** 2 / rate


def output_phase_noise(frequencies, open_loop, reference_side, vco_side, n):
    """One-sided output phase PSD: reference_side (rad^2/Hz at the PFD) through N G/(1+G), vco_side through 1/(1+G)."""
    gain = open_loop(frequencies)
    low_pass = np.abs(n * gain / (1 + gain)) ** 2
    high_pass = np.abs(1 / (1 + gain)) ** 2
    return low_pass * reference_side + high_pass * vco_side


def rms_jitter(frequencies, phase_psd, carrier, low=BAND_LOW, high=BAND_HIGH):
    """rms jitter (s) of a one-sided phase PSD (rad^2/Hz) integrated from low to high."""
    frequencies, phase_psd = np.asarray(frequencies, dtype=float), np.asarray(phase_psd, dtype=float)
    if frequencies.shape != phase_psd.shape or not np.all(np.diff(frequencies) > 0):
        raise ValueError("phase noise needs rising frequencies, one value each")
    if frequencies[0] > low or frequencies[-1] < high:
        raise ValueError(f"the spectrum from {frequencies[0]:g} to {frequencies[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if not np.all(np.isfinite(phase_psd)) or np.any(phase_psd < 0):
        raise ValueError("a phase PSD must be finite and not negative")
    inside = (frequencies >= low) & (frequencies <= high)
    grid = np.concatenate(([low], frequencies[inside], [high]))
    # piecewise power law between the points, which integrates 1/f^2 slopes exactly
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(phase_psd, 1e-300))))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if f2 <= f1:
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1) if s1 > 0 and s2 > 0 else 0.0
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return math.sqrt(total) / (2 * np.pi * carrier)


def supply_jitter(frequencies, open_loop, fast, static, corner, n=N, carrier=F_OUT, noise=SUPPLY_NOISE, band=SUPPLY_BAND):
    """rms output jitter (s) from white supply noise of noise V rms to band Hz, through the ring's pushing (Hz/V)
    and the loop's high-pass; the pushing is static below the filters' corner (Hz) and fast above it."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not (all(map(math.isfinite, (fast, static))) and corner > 0 and noise > 0 and band > 0):
        raise ValueError("supply jitter needs finite pushing figures and a positive corner, noise and band")
    pushing = fast + (static - fast) / (1 + 1j * frequencies / corner)
    line = np.abs(pushing) ** 2 * noise ** 2 / band / frequencies ** 2
    return rms_jitter(frequencies, output_phase_noise(frequencies, open_loop, 0.0, line, n), carrier)


def worst_run(results, key="jitter_ps"):
    """The result (a dict) with the greatest key; one without it fails."""
    return linear.worst(results, key, max)


def calibrated_code(codes, band, volts, hertz, n=N):
    """The pump code that the start-up calibration sets at n in band on nominal devices, started at n.

    codes is the logic's auto code table, which holds the trims, and volts and hertz the band's frequencies at
    Vdiff points that include the preset's two taps. Returns the code, the auto code, the count difference
    and whether the code clamped.
    """
    volts, hertz = np.asarray(volts, dtype=float), np.asarray(hertz, dtype=float)
    if volts.shape != hertz.shape or volts.ndim != 1 or not np.all(np.isfinite(hertz)):
        raise ValueError("the band's frequencies need one finite value at each Vdiff point")
    taps = []
    for tap in (calibration.TAP_VOLTS, -calibration.TAP_VOLTS):
        found = np.flatnonzero(np.abs(volts - tap) < 1e-9)
        if len(found) != 1:
            raise ValueError(f"the band's points hold no single frequency at the tap {tap:+.1f} V")
        taps.append(float(hertz[found[0]]))
    if (n, band) not in codes:
        raise ValueError(f"the logic's code table has no code at N = {n}, band {band}")
    trims = model_bench.trims_from_codes(codes)
    difference = calibration.count_difference(*taps, F_REF)
    code, clamped = calibration.calibrated_icp(n // 2, trims[band], model_bench.SCALE, band, difference)
    return code, codes[(n, band)], difference, clamped


def device_path(vector):
    """Instance path of a device's noise vector: ngspice writes onoise_r.xvco.xbias.rf_a for xvco.xbias.rf_a."""
    name = vector[len("onoise_"):]
    letter, dot, path = name.partition(".")
    return path if dot and len(letter) == 1 else name


def read_contributions(path):
    """Frequencies and each device's output noise PSD by instance path, from a .noise run with a summary at every point.

    ngspice writes a device's total as onoise_<device> and its parts as onoise_<device>_<part>. The parts must add
    up to their total and the totals to onoise_spectrum, so a device read twice or not at all fails the run.
    """
    path = Path(path)
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SimulationFailed(f"{path.name}: {error}") from None
    if len(rows) < 5:
        raise SimulationFailed(f"{path.name}: too few rows for a spectrum")
    header = rows[0]
    if "frequency" not in header or "onoise_spectrum" not in header:
        raise SimulationFailed(f"{path.name}: no frequency or onoise_spectrum column")
    if any(len(row) != len(header) for row in rows[1:]):
        raise SimulationFailed(f"{path.name}: a row does not match the header's {len(header)} columns")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise SimulationFailed(f"{path.name}: a value is not a number") from None
    if not np.all(np.isfinite(data)) or np.any(data < 0):
        raise SimulationFailed(f"{path.name}: a value is negative or not finite")
    frequencies = data[:, header.index("frequency")]
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise SimulationFailed(f"{path.name}: frequencies must be positive and rising")

    columns = {}
    for column, name in enumerate(header):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            columns.setdefault(name, []).append(column)
    totals = [name for name in columns if not any(name.startswith(other + "_") for other in columns if other != name)]
    scale = float(np.max(data[:, header.index("onoise_spectrum")]))
    devices, summed = {}, np.zeros(len(frequencies))
    for name in totals:
        if len(columns[name]) != 1:
            raise SimulationFailed(f"{path.name}: {name} appears {len(columns[name])} times")
        total = data[:, columns[name][0]]
        parts = [column for other, found in columns.items() if other.startswith(name + "_") for column in found]
        if parts and not np.allclose(np.sqrt(np.sum(data[:, parts] ** 2, axis=1)), total, rtol=1e-4, atol=1e-9 * scale):
            raise SimulationFailed(f"{path.name}: the parts of {name} do not add up to it")
        devices[device_path(name)] = total ** 2
        summed += total ** 2
    if not devices or not np.allclose(np.sqrt(summed), data[:, header.index("onoise_spectrum")], rtol=1e-4,
                                      atol=1e-9 * scale):
        raise SimulationFailed(f"{path.name}: the devices do not add up to onoise_spectrum")
    return frequencies, devices


def group_spectra(devices, table=NOISE_GROUPS):
    """Each line's PSD, the sum over its devices, in the table's order; a device that matches no row of the
    table, or two, fails."""
    rows = [(line, re.compile(pattern, re.IGNORECASE)) for line, pattern in table]
    lines, order, unassigned, doubled = {}, {}, [], []
    for path, density in devices.items():
        found = [(index, line, match) for index, (line, pattern) in enumerate(rows)
                 for match in [pattern.fullmatch(path)] if match]
        if len(found) != 1:
            (doubled if found else unassigned).append(path)
            continue
        index, line, match = found[0]
        if line is not None:
            line = line.format(**match.groupdict()).lower()
            lines[line] = lines.get(line, 0.0) + density
            order[line] = index
    if unassigned:
        raise SimulationFailed(f"no noise line for {', '.join(sorted(unassigned))}; add them to NOISE_GROUPS")
    if doubled:
        raise SimulationFailed(f"more than one noise line for {', '.join(sorted(doubled))}")
    return {line: lines[line] for line in sorted(lines, key=lambda line: (order[line], line))}


def frequency_noise_phase(frequencies, density, grid):
    """One-sided phase PSD (rad^2/Hz) on grid of a one-sided frequency-noise PSD (Hz^2/Hz) read at frequencies.

    Between the measured points the PSD follows a power law, so a pole between two points is followed closely.
    """
    frequencies, density, grid = (np.asarray(values, dtype=float) for values in (frequencies, density, grid))
    if frequencies.shape != density.shape or len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("a spectrum needs two or more rising frequencies, one value each")
    if frequencies[0] > grid[0] * (1 + 1e-9) or frequencies[-1] < grid[-1] * (1 - 1e-9):
        raise ValueError(f"the spectrum from {frequencies[0]:g} to {frequencies[-1]:g} Hz does not cover the grid")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("a noise spectrum must be finite and not negative")
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(density, 1e-300))))
    return values / grid ** 2


# decks

def control_sources(vdd, vdiff):
    return [f"Vfst fst 0 {vdd / 2 + vdiff / 2:.6f}", f"Vslw slw 0 {vdd / 2 - vdiff / 2:.6f}",
            "Vpd pd_drive 0 0", "Rpd pd_drive pd 2k", "Vrst rst 0 0"]


def subcircuit(text, name):
    """Ports and body lines of one .subckt in a netlist's text."""
    ports, body = None, []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if ports is None:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
                ports = words[2:]
        elif words[:1] and words[0].lower() == ".ends":
            return ports, body
        else:
            body.append(line)
    raise SimulationFailed(f"no .subckt {name} in the netlist")


class Ring:
    """The ring as vco.sp builds it: its cells, the nets they share with the oscillator's bias and the ring's nodes.

    Nets are named as a deck's top level sees them (vco_p, xvco.p1, xvco.tail).
    """

    def __init__(self, netlist):
        self.text = (ROOT / "cells" / "vco.sp").read_text()
        ports, body = subcircuit(self.text, "vco")
        self.cell_ports, cell_body = subcircuit(Path(netlist).read_text(), RING_CELL)
        line = next(line.split() for line in pll.OSCILLATOR if line.split()[-1] == "vco")
        self.instance = line[0].lower()
        self.outside = dict(zip(ports, line[1:-1]))
        self.cells, bias = [], None
        for text in body:
            words = text.split("$")[0].split()
            if not words or not words[0].lower().startswith("x"):
                continue
            if words[-1] == RING_CELL:
                if len(words) - 2 != len(self.cell_ports):
                    raise SimulationFailed(f"vco.sp: {words[0]} does not match the ports of {RING_CELL}")
                self.cells.append((words[0].lower(), dict(zip(self.cell_ports, words[1:-1]))))
            elif words[-1] == RING_BIAS:
                self.bias_instance, bias = words[0].lower(), set(words[1:-1])
        if not self.cells or bias is None:
            raise SimulationFailed(f"vco.sp: no {RING_CELL} or no {RING_BIAS} instance")

        first = self.cells[0][1]
        self.bias_local = {port: first[port] for port in self.cell_ports if port not in SUPPLIES and first[port] in bias}
        # a cell pin fed from anything but vco_bias would have no sensitivity and no noise line
        loose = set(self.cell_ports) - set(SUPPLIES) - set(CELL_INPUTS) - set(CELL_OUTPUTS) - set(self.bias_local)
        if loose:
            raise SimulationFailed(f"vco.sp: the cells' {', '.join(sorted(loose))} do not come from {RING_BIAS}")
        for name, nets in self.cells:
            if any(nets[port] != net for port, net in self.bias_local.items()):
                raise SimulationFailed(f"vco.sp: {name} takes other bias nets than {self.cells[0][0]}")
        self.bias_nets = {port: self.top(net) for port, net in self.bias_local.items()}
        self.nodes = [self.top(nets[port]) for _, nets in self.cells for port in CELL_OUTPUTS]
        tapped = [(name, nets) for name, nets in self.cells if nets[CELL_OUTPUTS[0]] in self.outside]
        if len(tapped) != 1:
            raise SimulationFailed(f"vco.sp: {len(tapped)} cells drive the vco's outputs, not one")
        self.tapped, self.tapped_nets = tapped[0]
        self.outputs = [self.top(self.tapped_nets[port]) for port in CELL_OUTPUTS]

        # nets inside the tapped cell that the lone devices need
        internal = set()
        for text in cell_body:
            words = text.split("$")[0].split()
            if words and words[0].startswith("N"):
                internal |= set(words[1:5]) - set(self.cell_ports)
        self.internal = {net: f"{self.instance}.{self.tapped}.{net}".lower() for net in sorted(internal)}

    @property
    def stages(self):
        return len(self.cells)

    def top(self, net):
        return self.outside.get(net, f"{self.instance}.{net}").lower()

    def saved(self):
        return self.nodes + list(self.bias_nets.values()) + list(self.internal.values())

    def variant(self, path, rewire, bias=True):
        """A copy of vco.sp at path in which every cell takes rewire[port] on those of its ports, and without its
        vco_bias unless bias."""
        lines, inside = [], False
        for line in self.text.splitlines():
            words = line.split("$")[0].split()
            if words[:2] == [".subckt", "vco"]:
                inside = True
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and words and words[-1] == RING_CELL:
                nets = [rewire.get(port, net) for port, net in zip(self.cell_ports, words[1:-1])]
                line = " ".join([words[0], *nets, words[-1]])
            elif inside and words and words[-1] == RING_BIAS and not bias:
                continue
            lines.append(line)
        path.write_text("\n".join(lines) + "\n")
        return path


def bias_and_vco(ring):
    """The oscillator's lines without the converters on the ring's outputs."""
    return [line for line in pll.OSCILLATOR
            if line.split()[0].lower() == ring.instance or not set(line.split()[1:-1]) & set(ring.outputs)]


def ring_lines(corner, band, vdiff, netlist=None, vco=None):
    """Bias, vco and the ring's own loads (both converters, div2 on one, the output buffer's clock gate)."""
    vdd = corner.vdd
    includes = [f'.include "{corner.header}"', f'.include "{netlist or corner.netlist}"',
                f'.include "{vco or ROOT / "cells" / "vco.sp"}"']
    lines = includes + [f"Vdd vdd 0 {vdd}"] + control_sources(vdd, vdiff) + bits("band", band, 3, vdd)
    lines += [
        *pll.OSCILLATOR,
        "xdiv2 vdd 0 clk_div rst div_q div_qb div2",
        blocks.inverter("clock_load", "clk_vco", "clock_gate", 4),
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("iref_cp", "iref_vco", "vco_p", "vco_n", "clk_div", "clk_vco",
                                                         "div_q", "div_qb", "clock_gate", "fst", "slw")]
    return lines


def kick_schedule(start, period):
    """Kick times, their charges and nodes: each group spreads its kicks evenly over one cycle."""
    kicks, slot = [], 0
    for group, node, multiple, count in GROUPS:
        for index in range(count):
            slot += 1
            at = start + slot * KICK_SPACING * period + (index + 0.5) / count * period
            kicks.append({"group": group, "node": node, "charge": multiple * KICK_CHARGE, "time": at})
    return kicks


def kick_source(name, node, kicks):
    """A PWL current source of triangular pulses into node, KICK_WIDTH wide at the base."""
    points = ["0 0"]
    for kick in kicks:
        peak = 2 * kick["charge"] / KICK_WIDTH
        begin = kick["time"] - KICK_WIDTH / 2
        points += [f"{begin:.6e} 0", f"{kick['time']:.6e} {peak:.6e}", f"{begin + KICK_WIDTH:.6e} 0"]
    return f"I{name} 0 {node} pwl({' '.join(points)})"


def isf_deck(corner, ring, band, vdiff, kicks, stop, period, preset):
    vdd = corner.vdd
    step = period / POINTS_PER_CYCLE
    lines = [f"* ring ISF at band {band}, Vdiff {vdiff:+.4f} V, {len(kicks)} kicks"] + ring_lines(corner, band, vdiff)
    lines += preset
    for node in ("vco_p", "vco_n"):
        lines.append(kick_source(f"kick_{node}", node, [kick for kick in kicks if kick["node"] == node]))
    saved = [f"v({node})" for node in ring.saved()]
    lines += [
        f".ic v(vco_p)={vdd} v(vco_n)={vdd - 0.25}",
        f".save {' '.join(saved)}",
        f".tran {step:.4e} {stop:.4e} 0 {step:.4e} uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata isf.txt {' '.join(saved)}", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def shifted_netlist(corner, device, shift):
    """A copy of the cells' netlist with a threshold shift on one device line of vco_cell."""
    text, inside, found = [], False, 0
    for line in corner.netlist.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "vco_cell"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0] == device:
            body, mark, comment = line.partition(" $ ")
            line = f"{body} delvtrand={shift:.4e}{mark}{comment}"
            found += 1
        text.append(line)
    if found != 1:
        raise SimulationFailed(f"vco_cell has {found} lines for {device}, not one")
    path = corner.folder / f"cells_{device.lower()}_{'p' if shift > 0 else 'm'}.spice"
    path.write_text("\n".join(text) + "\n")
    return path


def sensitivity_deck(corner, name, band, vdiff, period, preset, netlist=None, vco=None, sources=(), bias=True):
    """The ring at the lock point, with one vco_cell device shifted or the cells' bias nets driven by sources.

    Without bias the deck leaves out the bias core and everything on the reference currents, for a vco whose
    cells take their bias from sources alone.
    """
    vdd = corner.vdd
    stop = (SENSITIVITY_SETTLE_CYCLES + SENSITIVITY_CYCLES) * period
    step = period / SENSITIVITY_POINTS
    lines = ring_lines(corner, band, vdiff, netlist, vco)
    if not bias:
        lines = [line for line in lines
                 if line.split()[:1] == ["xvco"] or not {"iref_cp", "iref_vco"} & set(line.split()[1:])]
    lines = [f"* frequency sensitivity {name}"] + lines + list(sources) + preset
    lines += [
        f".ic v(vco_p)={vdd} v(vco_n)={vdd - 0.25}",
        ".save v(vco_p) v(vco_n)",
        f".tran {step:.4e} {stop:.4e} 0 {step:.4e} uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {name}.txt v(vco_p) v(vco_n)", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def held_lines(voltages, prefix="Vh"):
    """A voltage source on every net of voltages, named after the net."""
    return [f"{prefix}_{net.replace('.', '_')} {net} 0 dc {value:.6f}" for net, value in voltages.items()]


def ring_noise_deck(corner, ring, band, vdiff, index, voltages, weights, start=None):
    """The ring frozen at one bias point, every ring node and the cells' bias nets held.

    obs_ring is the ISF-weighted noise current into the tapped stage's outputs (rad/s). start, the steered
    bias operating point, becomes a nodeset of every free bias node.
    """
    # the band finger gates are held too: at ff and -40 C a finger gate with its pass gate nearly off left the
    # operating point singular
    held = {net: voltages[net] for net in ring.nodes + list(ring.bias_nets.values())}
    # The bias core and vco_bias barely move between bias points, but from ngspice's own start their operating
    # point failed at some points at ff (singular at the V2I's pass devices); a nodeset at the steered point
    # only chooses where Newton starts.
    nodeset = pll.node_lines(".nodeset", {net: value for net, value in (start or {}).items() if net not in held})
    sense = [f"Vh_{net.replace('.', '_')}" for net in ring.outputs]
    lines = [f"* ring noise at bias point {index}"] + ring_lines(corner, band, vdiff)[:3]
    lines += [f"Vdd vdd 0 {corner.vdd}"] + control_sources(corner.vdd, vdiff) + bits("band", band, 3, corner.vdd)
    lines += bias_and_vco(ring)
    lines += [line + (" ac 1" if line.startswith(sense[0] + " ") else "") for line in held_lines(held)]
    lines += [
        NOISE_INPUT,
        # with the ring's nodes and the bias nets held, the operating point of the rest failed at ff without it
        ".option rshunt=1e12", *nodeset,
        f"Hring_p obs_ring ring_mid {sense[0]} {weights[0]:.6e}", f"Hring_n ring_mid 0 {sense[1]} {weights[1]:.6e}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"noise v(obs_ring) Vnoise_in {NOISE_SWEEP}", "setplot noise1", f"wrdata ring{index}.txt onoise_spectrum",
        "ac lin 1 1e9 1e9", f"let node_c = -imag(i({sense[0].lower()}))/(2*pi*1e9)", "print node_c", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def steered_lines(corner, ring, band, vdiff, vco):
    """bias and vco_bias with every node free, loaded by the cells held steered.

    Each cell's inputs sit at vdd and vdd - 0.25 V, so the cells load the bias lines as in oscillation without
    oscillating.
    """
    vdd = corner.vdd
    lines = [f'.include "{corner.header}"', f'.include "{corner.netlist}"', f'.include "{vco}"', f"Vdd vdd 0 {vdd}"]
    lines += control_sources(vdd, vdiff) + bits("band", band, 3, vdd) + bias_and_vco(ring)
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("iref_cp", "iref_vco", *ring.outputs)]
    lines += [f"Vring_high {ring.instance}.ring_high 0 {vdd}", f"Vring_low {ring.instance}.ring_low 0 {vdd - STEERED_LOW}"]
    return lines


def preset_lines(voltages):
    """.ic lines that start a transient with these nodes at their operating point."""
    return pll.node_lines(".ic", voltages)


def bias_noise_deck(corner, ring, band, vdiff, vco, slopes, means, start=None):
    """The steered bias deck whose obs_frequency is the ring's frequency (Hz), the sum of df/dV times each bias
    net, so every correlation between the nets is kept. start, the steered operating point, becomes a nodeset."""
    total = "+".join(f"({slopes[port]:.6e})*(v({net})-{means[port]:.6f})" for port, net in ring.bias_nets.items())
    probes = " ".join(f"v({net})" for net in ring.bias_nets.values())
    lines = [f"* bias noise at band {band}, the cells steered"] + steered_lines(corner, ring, band, vdiff, vco)
    lines += pll.node_lines(".nodeset", start or {})
    lines += [
        NOISE_INPUT, f"Bfrequency obs_frequency 0 v={total}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        # a summary at every point keeps each device's own spectrum
        f"noise v(obs_frequency) Vnoise_in {BIAS_SWEEP} 1", "setplot noise1", "wrdata bias_noise.txt all",
        "op", f"print {probes}", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


CELL_LINE = re.compile(r"^(N\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*?)\s*(\$.*)?$")


def cell_devices(netlist, cell="vco_cell"):
    """(name, drain, gate, source, bulk, model, parameters) of each FinFET line of a subcircuit."""
    devices, inside, ports = [], False, []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside, ports = True, words[2:]
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("N"):
            match = CELL_LINE.match(line)
            if not match:
                raise SimulationFailed(f"{cell}: cannot read the device line {line!r}")
            devices.append(match.groups()[:7])
    if not devices:
        raise SimulationFailed(f"no FinFETs under {cell} in {netlist}")
    return devices, ports


def lone_device_decks(corner, ring, points):
    """Every device of the tapped cell alone at its terminal voltages of each bias point; noise of its drain current.

    Each bias point gets a deck of its own, because every .noise analysis solves and sums the noise of the whole
    deck, which grows as the square of its devices in one deck for every point. Returns the jobs and the runs.
    """
    devices, ports = cell_devices(corner.netlist)
    jobs, runs = [], []
    for index, voltages in enumerate(points):
        lines = [f"* ring devices alone at bias point {index}", f'.include "{corner.header}"']
        analyses = []
        nets = {}
        for port in ports:
            net = ring.top(ring.tapped_nets[port])
            nets[port] = corner.vdd if net == "vdd" else 0.0 if net == "0" else voltages[net]
        nets.update({net: voltages[top] for net, top in ring.internal.items()})
        for name, drain, gate, source, bulk, model, parameters in devices:
            values = [nets[drain], nets[gate], nets[source], nets[bulk]]
            tag = f"{name.lower()}_{index}"
            lines += [f"N{tag} d_{tag} g_{tag} s_{tag} b_{tag} {model} {parameters}",
                      f"Vd_{tag} d_{tag} 0 dc {values[0]:.6f}", f"Vg_{tag} g_{tag} 0 dc {values[1]:.6f} ac 1",
                      f"Vs_{tag} s_{tag} 0 dc {values[2]:.6f}", f"Vb_{tag} b_{tag} 0 dc {values[3]:.6f}",
                      f"H_{tag} sense_{tag} 0 Vd_{tag} 1"]
            analyses.append(tag)
            runs.append((name, index, tag))
        lines += [".control", "set wr_singlescale", "set wr_vecnames"]
        for plot, tag in enumerate(analyses):
            lines += [f"noise v(sense_{tag}) Vg_{tag} {NOISE_SWEEP}", f"setplot noise{2 * plot + 1}",
                      f"wrdata lone_{tag}.txt onoise_spectrum inoise_spectrum"]
        lines += [".endc", ".end"]
        jobs.append((f"lone{index}", "\n".join(lines) + "\n", [f"lone_{tag}.txt" for tag in analyses]))
    return jobs, runs


def pump_noise_deck(corner, code, vdiff):
    """bias and cp with UP and DN both held on, FST and SLW held at the lock point; the differential noise current."""
    vdd = corner.vdd
    lines = [f"* pump noise at code {code}, UP and DN on", corner.includes()]
    lines += [f"Vdd vdd 0 {vdd}", "Vpd pd_drive 0 0", "Rpd pd_drive pd 2k", "Vpreset preset_drive 0 0",
              "Rpreset preset_drive preset 2k", f"Von on_drive 0 {vdd}", "Voff off_drive 0 0"]
    lines += bits("icp", code, 6, vdd)
    # UP and DN from the PFD's output inverters, held in their reset-overlap state
    lines += [blocks.inverter("up_drive", "off_drive", "up", 2), blocks.inverter("upb_drive", "on_drive", "upb", 2),
              blocks.inverter("dn_drive", "off_drive", "dn", 2), blocks.inverter("dnb_drive", "on_drive", "dnb", 2)]
    lines += [
        "xbias vdd 0 pd iref_cp iref_vco bias",
        "Nvco_ref iref_vco iref_vco vdd vdd pmos_rvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07",
        "xcp vdd 0 pd up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 preset 0 0 iref_cp fst slw cp",
        f"Vh_fst fst 0 dc {vdd / 2 + vdiff / 2:.6f}", f"Vh_slw slw 0 dc {vdd / 2 - vdiff / 2:.6f}",
        # differential current into the filter, (into FST - into SLW) / 2
        NOISE_INPUT,
        "Hfst obs_pump pump_mid Vh_fst 0.5", "Hslw pump_mid 0 Vh_slw -0.5",
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("iref_cp", "iref_vco", "up", "upb", "dn", "dnb")]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"noise v(obs_pump) Vnoise_in {NOISE_SWEEP}",
              "setplot noise1", "wrdata pump_noise.txt onoise_spectrum", "op", "print i(vh_fst) i(vh_slw)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_circuit(corner, band, vdiff, reset, hold_ref):
    """vco, both converters, the divider at N = 16 and a PFD on the reference and div_out, each output loaded."""
    vdd = corner.vdd
    lines = [corner.includes("vco", "divider"), f"Vdd vdd 0 {vdd}"] + control_sources(vdd, vdiff)[:4]
    lines += [f"Vrst rst_drive 0 {reset}", "Rrst rst_drive rst 2k", "Vhold hold_drive 0 0", "Rhold hold_drive hold 2k"]
    lines += bits("band", band, 3, vdd) + bits("m", DIVIDER_M, 3, vdd)
    lines += [
        *pll.OSCILLATOR,
        "xdivider vdd 0 clk_div rst m0 m1 m2 div_out divider",
        blocks.inverter("clock_load", "clk_vco", "clock_gate", 4),
        "xpfd vdd 0 ref div_out hold up upb dn dnb pfd",
    ]
    if not hold_ref:
        lines.append(blocks.inverter("ref_drive", "ref_src", "ref", 4))
    lines += [blocks.inverter(f"{net}_load", net, f"{net}_gate", 4) for net in ("up", "upb", "dn", "dnb")]
    return lines


def edge_deck(corner, band, vdiff, stop, step, preset):
    """The edge circuit from a divider reset, with the reference through an inverter; every node saved."""
    vdd = corner.vdd
    release = 0.5e-9
    first_ref = release + 1.5e-9
    reset = f"pwl(0 {vdd} {release:.4e} {vdd} {release + 20e-12:.4e} 0)"
    lines = [f"* divider and PFD edges at band {band}"] + edge_circuit(corner, band, vdiff, reset, hold_ref=False)
    lines.append(f"Vref ref_src 0 pulse({vdd} 0 {first_ref:.4e} 20p 20p {0.5 / F_REF - 20e-12:.4e} {1 / F_REF:.4e})")
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("iref_cp", "iref_vco", "vco_p", "vco_n", "clk_div", "clk_vco",
                                                         "div_out", "clock_gate", "ref", "up", "upb", "dn", "dnb",
                                                         "up_gate", "upb_gate", "dn_gate", "dnb_gate", "rst", "hold")]
    lines += preset + [
        f".ic v(vco_p)={vdd} v(vco_n)={vdd - 0.25}",
        f".tran {step:.4e} {stop:.4e} 0 {step:.4e} uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "run", "wrdata edges.txt all", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", first_ref


def frozen_deck(circuit, name, voltages, node):
    """circuit at one instant with every node held; the noise current into node and its capacitance."""
    lines = [f"* {name}: {node} at its switching point"] + circuit
    lines += held_lines(voltages)
    target = f"Vh_{node.replace('.', '_')}"
    lines = [line + " ac 1" if line.startswith(target + " ") else line for line in lines]
    lines += [NOISE_INPUT, f"Hsense obs_edge 0 {target} 1", ".control", "set wr_singlescale", "set wr_vecnames",
              f"noise v(obs_edge) Vnoise_in {NOISE_SWEEP}", "setplot noise1", f"wrdata {name}.txt onoise_spectrum",
              "ac lin 1 1e9 1e9", f"let node_c = -imag(i({target.lower()}))/(2*pi*1e9)", "print node_c", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def outbuf_source(corner):
    """None where the corner's netlist holds outbuf; its schematic where the bench's cell list leaves it out."""
    if re.search(r"(?mi)^\.subckt\s+outbuf\s", corner.netlist.read_text()):
        return None
    print("outbuf is not in this bench's netlist, so it is read from cells/outbuf.sp")
    return ROOT / "cells" / "outbuf.sp"


def output_circuit(corner, band, vdiff, buffer, outbuf):
    """vco with both converters, div2 on one and outbuf on the other, outbuf into 10 fF and a kit BUFx4."""
    vdd = corner.vdd
    lines = [corner.includes("vco")] + ([f'.include "{outbuf}"'] if outbuf else []) + [f'.include "{buffer}"']
    lines += [f"Vdd vdd 0 {vdd}"] + control_sources(vdd, vdiff) + bits("band", band, 3, vdd)
    lines += ["Vref_in ref_in 0 0", "Vbypass bypass 0 0", f"Vout_en out_en 0 {vdd}", "Vosc_off osc_off 0 0"]
    lines += [
        *pll.OSCILLATOR,
        "xdiv2 vdd 0 clk_div rst div_q div_qb div2",
        "xoutbuf vdd 0 clk_vco ref_in bypass out_en osc_off clk_out outbuf",
        f"Cload clk_out 0 {OUTPUT_LOAD}",
        f"xload 0 vdd clk_out load_out {pll.KIT_BUFFER}",
        "Cload_out load_out 0 1f",
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("iref_cp", "iref_vco", "vco_p", "vco_n", "clk_div", "clk_vco",
                                                         "div_q", "div_qb", "clk_out")]
    return lines


def output_deck(corner, band, circuit, stop, step, preset):
    """The output circuit from a preset ring, outbuf started with the VCO clock selected and enabled; every node saved."""
    vdd = corner.vdd
    lines = [f"* output path at band {band}"] + circuit + preset
    lines += [
        f".ic v(vco_p)={vdd} v(vco_n)={vdd - 0.25}",
        ".ic " + " ".join(f"v(xoutbuf.{node})={level * vdd}" for node, level in OUTBUF_ENABLED.items()),
        f".tran {step:.4e} {stop:.4e} 0 {step:.4e} uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "run", "wrdata output.txt all", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def supply_deck(corner, name, band, vdiff, before, after, timing, step):
    """The ring's deck at the lock point from the bias's operating point at supply before, with vdd and the set
    band bits stepped to after at timing["at"]; FST and SLW stay put, as the loop filter holds them."""
    supply = vco_bench.supply_step(before, after, timing["at"])
    lines = [f"* supply step at band {band}, {before:.5f} V to {after:.5f} V"]
    for line in ring_lines(corner, band, vdiff):
        words = line.split()
        if words[0] == "Vdd" or (re.fullmatch(r"Vband\d", words[0]) and float(words[-1]) > 0):
            line = " ".join(words[:3] + [supply])
        lines.append(line)
    lines += [
        pll.bias_preset(corner, band=band, vdiff=vdiff, vdd=before),
        f".ic v(vco_p)={before} v(vco_n)={before - 0.25}",
        ".save v(vco_p) v(vco_n)",
        f".tran {step:.4e} {timing['after'][1]:.4e} 0 {step:.4e} uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {name}.txt v(vco_p) v(vco_n)", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


# steps of the bench

def supply_pushing(corner, band, vdiff):
    """Fast and static supply pushing (Hz/V) at the lock point, by the vco bench's pair of stepped runs."""
    timing = vco_bench.push_timing(band)[0]
    step = 1 / (50 * F_OUT)
    raised = corner.vdd * (1 + vco_bench.PUSH_STEP)
    runs = {"nominal": (corner.vdd, raised), "raised": (raised, corner.vdd)}
    corner.simulate_many([(f"supply_{label}", supply_deck(corner, f"supply_{label}", band, vdiff, *levels, timing, step),
                           [f"supply_{label}.txt"]) for label, levels in runs.items()])
    measured = {}
    for label in runs:
        waves = measure.read_waveforms(corner.folder / f"supply_{label}.txt")
        try:
            measured[label] = vco_bench.step_frequencies(waves["time"], waves["v(vco_p)"] - waves["v(vco_n)"], timing)
        except (KeyError, ValueError) as error:
            raise SimulationFailed(f"supply_{label}: {error}") from None
    return vco_bench.pushing(measured["nominal"], measured["raised"], corner.vdd * vco_bench.PUSH_STEP)


def bias_operating_point(corner, ring, band, vdiff):
    """Every node voltage of bias and vco_bias, and of the nets between them and the cells, with the cells steered.

    Every transient of the bench starts from these, because a filtered bias node would otherwise spend many
    microseconds charging from zero under uic.
    """
    vco = ring.variant(corner.folder / "vco_steered.sp", dict(zip(CELL_INPUTS, ("ring_high", "ring_low"))))
    lines = [f"* bias operating point at band {band}, the cells steered"] + steered_lines(corner, ring, band, vdiff, vco)
    # Newton starts at the loop benches' preset of this band and Vdiff, as ngspice's own start fails at ff
    lines += pll.node_lines(".nodeset", pll.preset_voltages(corner, band=band, vdiff=vdiff))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op", "wrdata bias_op.txt all", ".endc", ".end"]
    corner.simulate_many([("bias_op", "\n".join(lines) + "\n", ["bias_op.txt"])])
    rows = [line.split() for line in (corner.folder / "bias_op.txt").read_text().splitlines() if line.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise SimulationFailed("bias_op.txt: not one row of node voltages under its header")
    try:
        values = dict(zip(rows[0], map(float, rows[1])))
    except ValueError:
        raise SimulationFailed("bias_op.txt: a node voltage is not a number") from None
    inside = ("xbias.", f"{ring.instance}.{ring.bias_instance}.")
    kept = {net: value for net, value in values.items() if "#" not in net and
            (net.startswith(inside) or net in ("iref_cp", "iref_vco", *ring.bias_nets.values()))}
    if not all(net in kept for net in ring.bias_nets.values()) or not all(map(math.isfinite, kept.values())):
        raise SimulationFailed("bias_op.txt: no finite voltage for every bias net")
    return vco, kept


def isf_run(corner, ring, band, vdiff, period, preset):
    start = SETTLE_CYCLES * period + QUIET_CYCLES * period
    kicks = kick_schedule(start, period)
    stop = kicks[-1]["time"] + (KICK_SPACING + 1) * period
    corner.simulate_many([("isf", isf_deck(corner, ring, band, vdiff, kicks, stop, period, preset), ["isf.txt"])])
    waves = measure.read_waveforms(corner.folder / "isf.txt")
    difference = waves["v(vco_p)"] - waves["v(vco_n)"]
    begin = SETTLE_CYCLES * period
    rises = measure.crossings(waves["time"], difference, 0.0, "rise")
    falls = measure.crossings(waves["time"], difference, 0.0, "fall")
    rises, falls = rises[rises > begin], falls[falls > begin]
    times = np.array([kick["time"] for kick in kicks])
    try:
        measured, steps, phases, residual = phase_steps(rises, falls, times)
    except ValueError as error:
        raise SimulationFailed(f"isf: {error}") from None
    values = sensitivity(steps, measured, [kick["charge"] for kick in kicks])
    groups = {group: (phases[mask], values[mask]) for group in {kick["group"] for kick in kicks}
              for mask in [np.array([kick["group"] == group for kick in kicks])]}
    return waves, measured, groups, residual, rises


def bias_points(waves, rises, nets, count=BIAS_POINTS):
    """Node voltages at count evenly spread phases of the last quiet cycle before the first kick."""
    first, second = rises[QUIET_CYCLES - 2], rises[QUIET_CYCLES - 1]
    points = []
    for index in range(count):
        at = first + (second - first) * index / count
        point = {net: float(np.interp(at, waves["time"], waves[f"v({net})"])) for net in nets}
        point["phase"] = 2 * np.pi * index / count
        points.append(point)
    return points


def read_spectrum(path, names=("onoise_spectrum",)):
    try:
        columns = read_columns(path, ["frequency", *names])
    except (OSError, ValueError) as error:
        raise SimulationFailed(f"{path.name}: {error}") from None
    return [columns["frequency"]] + [columns[name] ** 2 for name in names]


def read_capacitance(text, name):
    found = re.findall(r"(?m)^node_c\s*=\s*(\S+)", text)
    if len(found) != 1 or not float(found[0]) > 0:
        raise SimulationFailed(f"{name}: no positive node capacitance in the log")
    return float(found[0])


def frequency_sensitivities(corner, ring, band, vdiff, period, set_bits, means, preset):
    """df/dVt (Hz/V) of each conducting vco_cell device, one stage's share; df/dV (Hz/V) of each bias net as the
    cells see it; and the ring's frequency with those nets held at their means."""
    devices = ["Ntail", "Ninp", "Nloadp"] + [f"Nload{bit}p" for bit in set_bits]
    jobs = []
    for device in devices:
        for sign, tag in ((+1, "p"), (-1, "m")):
            name = f"shift_{device.lower()}_{tag}"
            jobs.append((name, sensitivity_deck(corner, name, band, vdiff, period, preset,
                                                netlist=shifted_netlist(corner, device, sign * SHIFT)), [f"{name}.txt"]))

    # Only the cells' side of each bias net is cut and driven, so the replica and the tail diode on the bias
    # side do not follow the step. Their answer to the bias's own noise is in the bias deck. Cut off from the
    # cells, the bias drives nothing that the ring sees, so these decks leave it out.
    apart = ring.variant(corner.folder / "vco_cells_apart.sp", {port: f"cell_{net}" for port, net in ring.bias_local.items()},
                         bias=False)
    for port in ring.bias_local:
        for sign, tag in ((+1, "p"), (-1, "m")):
            name = f"step_{port}_{tag}"
            sources = [f"Vcell_{net} {ring.instance}.cell_{net} 0 dc "
                       f"{means[other] + (sign * BIAS_STEP if other == port else 0.0):.6f}"
                       for other, net in ring.bias_local.items()]
            jobs.append((name, sensitivity_deck(corner, name, band, vdiff, period, preset_lines({"vdd": corner.vdd}),
                                                vco=apart, sources=sources, bias=False), [f"{name}.txt"]))
    corner.simulate_many(jobs)

    def measured(name):
        waves = measure.read_waveforms(corner.folder / f"{name}.txt")
        try:
            return frequency(waves["time"], waves["v(vco_p)"] - waves["v(vco_n)"], SENSITIVITY_SETTLE_CYCLES * period,
                             waves["time"][-1])
        except ValueError as error:
            raise SimulationFailed(f"{name}: {error}") from None

    shifts = {device: (measured(f"shift_{device.lower()}_p") - measured(f"shift_{device.lower()}_m")) / (2 * SHIFT) / ring.stages
              for device in devices}
    steps = {port: (measured(f"step_{port}_p"), measured(f"step_{port}_m")) for port in ring.bias_local}
    slopes = {port: (high - low) / (2 * BIAS_STEP) for port, (high, low) in steps.items()}
    held = float(np.mean([sum(pair) / 2 for pair in steps.values()]))
    return shifts, slopes, held


def ring_noise(corner, ring, band, vdiff, points, groups, start=None):
    """ISF-weighted white noise of the tapped stage at each bias point ((rad/s)^2/Hz) and its output capacitance."""
    main_phases, main_values = groups["main"]
    jobs = []
    for index, point in enumerate(points):
        weights = (float(periodic_interpolation(main_phases, main_values, point["phase"])),
                   float(periodic_interpolation(main_phases, main_values, point["phase"] + np.pi)))
        point["weights"] = weights
        jobs.append((f"ring{index}", ring_noise_deck(corner, ring, band, vdiff, index, point, weights, start),
                     [f"ring{index}.txt"]))
    texts = corner.simulate_many(jobs)
    whites, capacitances = [], []
    for index in range(len(points)):
        frequencies, density = read_spectrum(corner.folder / f"ring{index}.txt")
        whites.append(white_and_flicker(frequencies, density)[0])
        capacitances.append(read_capacitance(texts[f"ring{index}"], f"ring{index}"))
    return np.array(whites), np.array(capacitances)


def ring_flicker(corner, ring, points, shifts):
    """Flicker frequency noise of the ring (Hz^2/Hz at 1 Hz): each device's gate-referred flicker times its df/dVt.

    Returns the total over every point, each device's share, and the total over every other point.
    """
    jobs, runs = lone_device_decks(corner, ring, points)
    corner.simulate_many(jobs)
    per_device = {}
    for name, index, tag in runs:
        frequencies, output, referred = read_spectrum(corner.folder / f"lone_{tag}.txt", ("onoise_spectrum", "inoise_spectrum"))
        _, flicker = white_and_flicker(frequencies, output)
        per_device.setdefault(name, np.zeros((len(points), 2)))[index] = flicker, float(np.median(output / referred))
    totals, shares = [0.0, 0.0], {}
    for name, values in per_device.items():
        # the n side of each pair and load takes its p twin's sensitivity; fingers that are off have none
        twin = name[:-1] + "p"
        key = name if name in shifts else twin if name.endswith("n") and twin in shifts else None
        if key is None:
            continue
        for slot, rows in enumerate((values, values[::2])):
            if rows[:, 1].sum() <= 0:
                continue
            share = ring.stages * shifts[key] ** 2 * rows[:, 0].sum() / rows[:, 1].sum()
            totals[slot] += share
            if slot == 0:
                shares[name] = share
    return totals[0], shares, totals[1]


def bias_noise(corner, ring, band, vdiff, vco, slopes, means, start=None):
    """Frequency-noise PSD (Hz^2/Hz) of each bias line and of vco_bias's devices, and the bias nets' voltages."""
    deck = bias_noise_deck(corner, ring, band, vdiff, vco, slopes, means, start)
    text = corner.simulate_many([("bias_noise", deck, ["bias_noise.txt"])])["bias_noise"]
    frequencies, devices = read_contributions(corner.folder / "bias_noise.txt")
    lines = group_spectra(devices)
    clash = set(lines) & (set(SOURCES) | {"vco_bias"})
    if clash:
        raise SimulationFailed(f"the bias line names {', '.join(sorted(clash))} are taken by other lines")
    inside = f"{ring.instance}.{ring.bias_instance}."
    vco_bias = sum((density for path, density in devices.items() if path.startswith(inside)), np.zeros(len(frequencies)))
    voltages = {}
    for port, net in ring.bias_nets.items():
        found = re.findall(rf"(?m)^v\({re.escape(net)}\)\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise SimulationFailed(f"bias_noise: no operating point of {net} in the log")
        voltages[port] = float(found[0])
    return frequencies, lines, vco_bias, voltages


def switching_nets(waves, driven):
    """Node names of a wrdata all run, without branch currents, device-internal nodes and the driven nets."""
    return [key for key in waves if key != "time" and "#" not in key and "(" not in key and key not in driven]


def divider_and_reference(corner, band, vdiff, preset):
    """Edge jitter (s rms) of the divided edge (converter, div2, divm, PFD DN side) and of the PFD's UP side."""
    vco_period = 1 / F_OUT
    step = vco_period / 50
    stop = 2.0e-9 + 2 / F_REF + 0.3e-9
    deck, first_ref = edge_deck(corner, band, vdiff, stop, step, preset)
    corner.simulate_many([("edges", deck, ["edges.txt"])])
    waves = measure.read_waveforms(corner.folder / "edges.txt")
    vdd = corner.vdd
    time_points = waves["time"]
    driven = {"vdd", "fst", "slw", "pd", "pd_drive", "rst_drive", "hold_drive", "ref_src"}
    driven |= {net for net in waves if re.fullmatch(r"(band|m)\d(_drive)?", net)}
    nets = switching_nets(waves, driven)

    ref_edges = measure.crossings(time_points, waves["ref"], vdd / 2, "fall")
    div_edges = measure.crossings(time_points, waves["div_out"], vdd / 2, "rise")
    ring_rises = measure.crossings(time_points, waves["vco_p"] - waves["vco_n"], 0.0, "rise")
    if not len(div_edges) or not len(ref_edges):
        raise SimulationFailed("edges: no divided or reference edge in the run")
    divided = div_edges[-1]
    ring_edge = ring_rises[ring_rises < divided][-1]
    delay = divided - ring_edge
    up_rises = measure.crossings(time_points, waves["up"], vdd / 2, "rise")
    dn_rises = measure.crossings(time_points, waves["dn"], vdd / 2, "rise")
    if not np.any(up_rises > ref_edges[-1]) or not np.any(dn_rises > divided):
        raise SimulationFailed("edges: the PFD did not answer the last reference or divided edge")
    # The divided edge runs from the ring's crossing through c2c_div, div2 and divm to the PFD's DN side, and
    # the reference edge through the PFD's UP side. The output converter and the reset path are not on either.
    windows = {"divider": (ring_edge, dn_rises[dn_rises > divided][0],
                           lambda net: not net.startswith(("xpfd.", "up", "xc2c_out", "clk_vco", "clock_gate")) or "dn" in net),
               "reference": (ref_edges[-1], up_rises[up_rises > ref_edges[-1]][0],
                             lambda net: net.startswith("up") or (net.startswith("xpfd.") and "_up" in net))}
    nodes = []
    tail = time_points > time_points[-1] - 2 / F_REF
    for line, (begin, end, wanted) in windows.items():
        for net in nets:
            if not wanted(net) or net.startswith(("xvco.", "xbias.", "vco_", "iref", "ref", "dn_gate", "up_gate",
                                                  "dnb_gate", "upb_gate")):
                continue
            values = waves[net]
            low, high = float(np.min(values[tail])), float(np.max(values[tail]))
            if high - low < vdd / 2:
                continue
            # each node of the path switches once on the edge; the converter's nodes switch again half a cycle later
            crossings = np.sort(np.concatenate([measure.crossings(time_points, values, (low + high) / 2, edge)
                                                for edge in ("rise", "fall")]))
            crossings = crossings[(crossings >= begin) & (crossings <= end)]
            if not len(crossings):
                continue
            at = float(crossings[0])
            slope = float(np.interp(at, time_points[1:], np.abs(np.diff(values)) / np.diff(time_points)))
            # a node that takes longer to swing than the whole path cannot time its edge
            if (high - low) / slope <= end - begin:
                nodes.append((line, net, at, slope, high - low))
    if not any(line == "divider" for line, *_ in nodes) or not any(line == "reference" for line, *_ in nodes):
        raise SimulationFailed("edges: no switching node found on the divided or the reference edge")

    circuit = edge_circuit(corner, band, vdiff, 0, hold_ref=True)
    jobs = []
    for number, (line, net, at, slope, swing) in enumerate(nodes):
        voltages = {other: float(np.interp(at, time_points, waves[other])) for other in nets}
        jobs.append((f"edge{number}", frozen_deck(circuit, f"edge{number}", voltages, net), [f"edge{number}.txt"]))
    texts = corner.simulate_many(jobs)
    totals = {"divider": 0.0, "reference": 0.0}
    detail = []
    for number, (line, net, at, slope, swing) in enumerate(nodes):
        frequencies, current = read_spectrum(corner.folder / f"edge{number}.txt")
        white, _ = white_and_flicker(frequencies, current)
        capacitance = read_capacitance(texts[f"edge{number}"], f"edge{number}")
        jitter = edge_jitter(white, capacitance, slope, swing)
        totals[line] += jitter ** 2
        detail.append((line, net, jitter, capacitance, slope))
    return math.sqrt(totals["divider"]), math.sqrt(totals["reference"]), delay, detail


def output_path(corner, band, vdiff, preset):
    """White edge jitter (s rms) that the output converter and outbuf add to an output edge."""
    period = 1 / F_OUT
    step = period / 50
    stop = OUTPUT_SETTLE + OUTPUT_CYCLES * period
    vdd = corner.vdd
    circuit = output_circuit(corner, band, vdiff, pll.kit_buffer(corner.folder), outbuf_source(corner))
    corner.simulate_many([("output", output_deck(corner, band, circuit, stop, step, preset), ["output.txt"])])
    waves = measure.read_waveforms(corner.folder / "output.txt")
    time_points = waves["time"]
    driven = {"vdd", "fst", "slw", "pd", "pd_drive", "rst", "ref_in", "bypass", "out_en", "osc_off"}
    driven |= {net for net in waves if re.fullmatch(r"band\d(_drive)?", net)}
    nets = switching_nets(waves, driven)

    # Each node of the path switches once a cycle each way. We take its last rise and its last fall, one on the
    # path of an output rise and the other on that of an output fall, whichever way the path inverts.
    tail = time_points >= time_points[-1] - 3 * period
    cutoff = time_points[-1] - period / 4
    transitions = []
    for net in nets:
        if net in OUTPUT_OFF_PATH or not (net in ("clk_vco", "clk_out") or net.startswith(("xc2c_out.", "xoutbuf."))):
            continue
        values = waves[net]
        low, high = float(np.min(values[tail])), float(np.max(values[tail]))
        if high - low < vdd / 2:
            continue
        for edge in ("rise", "fall"):
            found = measure.crossings(time_points[tail], values[tail], (low + high) / 2, edge)
            found = found[found < cutoff]
            if len(found) < 2:
                continue
            at = float(found[-1])
            slope = float(np.interp(at, time_points[1:], np.abs(np.diff(values)) / np.diff(time_points)))
            if (high - low) / slope <= period / 2:
                transitions.append((net, edge, at, slope, high - low))
    if {edge for net, edge, *_ in transitions if net == "clk_out"} != {"rise", "fall"}:
        raise SimulationFailed("output: clk_out does not switch each way once a cycle at the end of the run")

    jobs = []
    for number, (net, edge, at, slope, swing) in enumerate(transitions):
        voltages = {other: float(np.interp(at, time_points, waves[other])) for other in nets}
        jobs.append((f"out{number}", frozen_deck(circuit, f"out{number}", voltages, net), [f"out{number}.txt"]))
    texts = corner.simulate_many(jobs)
    total, detail = 0.0, []
    for number, (net, edge, at, slope, swing) in enumerate(transitions):
        frequencies, current = read_spectrum(corner.folder / f"out{number}.txt")
        white, _ = white_and_flicker(frequencies, current)
        capacitance = read_capacitance(texts[f"out{number}"], f"out{number}")
        jitter = edge_jitter(white, capacitance, slope, swing)
        total += jitter ** 2
        detail.append(("output", f"{net} {edge}", jitter, capacitance, slope))
    # an output rise and an output fall each take one transition of every node
    return math.sqrt(total / 2), detail


def estimate(corner):
    res_factor = float(os.environ["SIGNOFF_RES_FACTOR"])
    cap_factor = float(os.environ["SIGNOFF_CAP_FACTOR"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    ring = Ring(corner.netlist)

    # lock point, loop parameters
    band, vdiff, kvco, _, (volts, hertz) = pll.preset(corner)
    period = 1 / F_OUT
    set_bits = [bit for bit in range(3) if (band >> bit) & 1]
    print(f"lock point: band {band}, Vdiff {vdiff * 1e3:+.1f} mV, Kvco {kvco / 1e9:.3f} GHz/V; cpu {corner.cpu:.0f} s")

    # The product runs the calibrated code once started, so the loop here takes the code that the start-up count
    # gives on these nominal devices, from the same tap frequencies that set the lock point.
    code, auto_code, difference, clamped = calibrated_code(model_bench.pump_codes(corner), band, volts, hertz)
    print(f"icp code {code} at N = {N}, band {band}: the start-up calibration's code on nominal devices, from a count "
          f"difference of {difference} at the taps (the band's target {calibration.TARGET_QUARTERS[band] / 4:g}), in "
          f"place of the auto code {auto_code}{' (clamped)' if clamped else ''}")
    icp_unit = blocks.pump_current(corner)[0]
    overlap = blocks.pfd_reset(corner)
    pole = blocks.v2i_pole(corner, band)[0]
    print(f"icp code {code} at N = {N}, band {band}: {code * icp_unit * 1e6:.2f} uA; reset overlap {overlap * 1e12:.1f} ps; "
          f"V2I pole {pole / 1e9:.2f} GHz; cpu {corner.cpu:.0f} s")

    # bias operating point, ISF
    steered, operating_point = bias_operating_point(corner, ring, band, vdiff)
    # vdd takes its own .ic, because under uic the filter capacitor to vdd would otherwise start with the whole
    # supply across it
    preset = preset_lines({**operating_point, "vdd": corner.vdd})
    waves, measured_period, groups, residual, rises = isf_run(corner, ring, band, vdiff, period, preset)
    main_phases, main_values = groups["main"]
    checks = {group: isf_checks(main_phases, main_values, *groups[group], shift=np.pi if group == "other_side" else 0.0)
              for group in ("negative", "double", "other_side")}
    print(f"ISF: period {measured_period * 1e12:.3f} ps ({1 / measured_period / 1e9:.4f} GHz), fit residual "
          f"{residual * 1e15:.1f} fs; cpu {corner.cpu:.0f} s")
    for group, (spread, slope) in checks.items():
        print(f"ISF check {group}: slope {slope:+.3f} against the main kicks, spread {spread:.3f} of the rms")
    if checks["negative"][1] < 0 or checks["double"][1] < 0:
        raise SimulationFailed("a kick of the other sign or twice the size moved the phase the wrong way")
    for group, limit in (("negative", LINEARITY_LIMIT), ("double", LINEARITY_LIMIT), ("other_side", SYMMETRY_LIMIT)):
        if checks[group][0] > limit:
            raise SimulationFailed(f"ISF check {group}: spread {checks[group][0]:.3f} of the rms exceeds {limit}")

    # bias points, frequency sensitivities
    points = bias_points(waves, rises, ring.saved())
    means = {port: float(np.mean([point[net] for point in points])) for port, net in ring.bias_nets.items()}
    shifts, slopes, held = frequency_sensitivities(corner, ring, band, vdiff, measured_period, set_bits, means, preset)
    print("df/dVt of one stage's device (MHz/mV): " + ", ".join(f"{name} {value / 1e9:+.3f}" for name, value in shifts.items()))
    print("df/dV of the cells' bias nets (MHz/mV): " + ", ".join(f"{port} {value / 1e9:+.3f}" for port, value in slopes.items())
          + f"; the ring runs at {held / 1e9:.4f} GHz with them held at their cycle means; cpu {corner.cpu:.0f} s")

    # ring noise at the cycle's bias points
    whites, capacitances = ring_noise(corner, ring, band, vdiff, points, groups, operating_point)
    ring_white = ring.stages * float(np.mean(whites))
    flicker_total, flicker_shares, flicker_half = ring_flicker(corner, ring, points, shifts)
    # swing over the quiet cycles before the first kick, clear of the start-up from the preset
    quiet = (waves["time"] >= rises[0]) & (waves["time"] <= rises[QUIET_CYCLES - 1])
    swing = float(np.ptp(waves["v(vco_p)"][quiet]))
    q_max = float(np.mean(capacitances)) * swing
    gamma_rms = float(np.sqrt(np.mean(np.square(main_values)))) * q_max
    print(f"ring: white frequency noise {ring_white:.3e} (rad/s)^2/Hz, flicker {flicker_total:.3e} Hz^2 at 1 Hz "
          f"({', '.join(f'{name} {share / flicker_total:.0%}' for name, share in flicker_shares.items())}); node "
          f"{np.mean(capacitances) * 1e15:.2f} fF, swing {swing * 1e3:.0f} mV; cpu {corner.cpu:.0f} s")

    # bias lines
    bias_frequencies, bias_groups, vco_bias_density, voltages = bias_noise(
        corner, ring, band, vdiff, steered, slopes, means, operating_point)
    print("bias nets with the cells steered, against their cycle means (mV): "
          + ", ".join(f"{port} {voltages[port] * 1e3:.1f}/{means[port] * 1e3:.1f}" for port in ring.bias_nets)
          + f"; cpu {corner.cpu:.0f} s")

    # pump
    corner.simulate_many([("pump_noise", pump_noise_deck(corner, code, vdiff), ["pump_noise.txt"])])
    pump_frequencies, pump_density = read_spectrum(corner.folder / "pump_noise.txt")
    pump_white, pump_flicker = white_and_flicker(pump_frequencies, pump_density)
    duty = overlap * F_REF

    # dividers, reference input, output path
    divider_jitter, reference_jitter, delay, detail = divider_and_reference(corner, band, vdiff, preset)
    print(f"edge jitter: divided edge {divider_jitter * 1e15:.1f} fs over {sum(1 for d in detail if d[0] == 'divider')} "
          f"switching nodes, PFD reference side {reference_jitter * 1e15:.1f} fs; divider delay {delay * 1e12:.1f} ps; "
          f"cpu {corner.cpu:.0f} s")
    output_jitter, output_detail = output_path(corner, band, vdiff, preset)
    print(f"edge jitter: output path {output_jitter * 1e15:.1f} fs over {len(output_detail)} transitions; cpu {corner.cpu:.0f} s")

    fast, static = supply_pushing(corner, band, vdiff)
    print(f"supply pushing at the lock point: {fast / 1e9:+.3f} MHz/mV with the bias filters holding, "
          f"{static / 1e9:+.3f} MHz/mV settled; cpu {corner.cpu:.0f} s")

    # closed loop
    r = model_bench.R_NOMINAL * res_factor
    c1 = model_bench.C1_NOMINAL * cap_factor
    gain = linear.LoopGain(icp=code * icp_unit, kvco=kvco, n=N, r=r, c1=c1, c2=c1 / model_bench.SPACING, f_ref=F_REF,
                           v2i_pole=pole, delay=1 / (2 * F_REF) + delay)
    fc = gain.unity_gain()
    frequencies = np.geomspace(1e3, 1e9, 1201)
    icp = code * icp_unit
    s = 2j * np.pi * frequencies

    vco_side = {"vco": ring_white / (2 * np.pi * frequencies) ** 2 + flicker_total / frequencies ** 3}
    vco_side.update({group: frequency_noise_phase(bias_frequencies, density, frequencies)
                     for group, density in bias_groups.items()})
    filter_share = np.abs((1 / (s * gain.c2)) / (r + 1 / (s * c1) + 1 / (s * gain.c2))) ** 2
    resistor_open = 4 * BOLTZMANN * kelvin * r * filter_share * kvco ** 2 / frequencies ** 2
    if pole:
        resistor_open = resistor_open / np.abs(1 + s / (2 * np.pi * pole)) ** 2
    vco_side["resistor"] = resistor_open
    pump_current_density = pump_white * duty + pump_flicker * duty ** 2 / frequencies
    reference_side = {"pump": (2 * np.pi / icp) ** 2 * pump_current_density,
                      "divider": np.full_like(frequencies, sampled_phase_noise(divider_jitter, F_REF)),
                      "reference": np.full_like(frequencies, sampled_phase_noise(reference_jitter, F_REF))}

    outputs = {key: output_phase_noise(frequencies, gain.open_loop, 0.0, line, N) for key, line in vco_side.items()}
    outputs.update({key: output_phase_noise(frequencies, gain.open_loop, line, 0.0, N) for key, line in reference_side.items()})
    # The output path is outside the loop and nothing shapes it. Its white edge jitter, sampled once a 4.8 GHz cycle,
    # spreads flat from 0 to 2.4 GHz, so 10 kHz to 150 MHz holds about a sixteenth of its variance.
    outputs["output"] = np.full_like(frequencies, sampled_phase_noise(output_jitter, F_OUT))
    shares = {key: rms_jitter(frequencies, value, F_OUT) for key, value in outputs.items()}
    shares["bias"] = math.sqrt(sum(shares[group] ** 2 for group in bias_groups))
    vco_bias_phase = frequency_noise_phase(bias_frequencies, vco_bias_density, frequencies)
    shares["vco_bias"] = rms_jitter(frequencies, output_phase_noise(frequencies, gain.open_loop, 0.0, vco_bias_phase, N), F_OUT)
    total = math.sqrt(sum(value ** 2 for key, value in shares.items() if key in outputs))
    free_running = sum(vco_side[key] for key in ["vco", *bias_groups])
    pn_1mhz = 10 * math.log10(float(np.interp(np.log(1e6), np.log(frequencies), free_running)) / 2)

    # the ring's share from every other bias point, as twelve points gave it
    half_line = ring.stages * float(np.mean(whites[::2])) / (2 * np.pi * frequencies) ** 2 + flicker_half / frequencies ** 3
    vco_half = rms_jitter(frequencies, output_phase_noise(frequencies, gain.open_loop, 0.0, half_line, N), F_OUT)
    print(f"ring share over {len(points)} bias points {shares['vco'] * 1e12:.3f} ps, over every other point "
          f"{vco_half * 1e12:.3f} ps")

    supply_corner = 1 / (2 * np.pi * FILTER_TAU * res_factor * cap_factor)
    jitter_supply = supply_jitter(frequencies, gain.open_loop, fast, static, supply_corner)

    (corner.folder / RESULTS).write_text(json.dumps({
        "corner": corner.name, "band": band, "vdiff": vdiff, "kvco": kvco, "code": code, "auto_code": auto_code,
        "count_difference": difference, "icp": icp, "fc": fc,
        "frequencies": frequencies.tolist(), "sources": {key: value.tolist() for key, value in outputs.items()},
        "free_running": free_running.tolist(), "jitter_ps": total * 1e12,
        "shares_ps": {key: value * 1e12 for key, value in shares.items()}, "bias_lines": list(bias_groups),
        "bias_slopes": slopes, "bias_means": means, "ring_whites": whites.tolist(),
        "isf": {group: [values[0].tolist(), values[1].tolist()] for group, values in groups.items()},
        "edges": [list(entry) for entry in detail + output_detail],
        "pushing_fast": fast, "pushing_static": static, "jitter_supply_ps": jitter_supply * 1e12,
    }, indent=1))

    print(f"estimated from the schematic's device noise and sensitivities (model), {BAND_LOW / 1e3:.0f} kHz to "
          f"{BAND_HIGH / 1e6:.0f} MHz at {F_OUT / 1e9:.1f} GHz:")
    print(f"jitter_ps = {total * 1e12:.4f}")
    for key in [*SOURCES, "vco_bias", *bias_groups]:
        print(f"jitter_{key}_ps = {shares[key] * 1e12:.4f}")
    print(f"gamma_rms = {gamma_rms:.4f}")
    print(f"pn_vco_1mhz_dbc = {pn_1mhz:.2f}")
    print(f"fc_mhz = {fc / 1e6:.3f}")
    print(f"estimated apart from jitter_ps, for {SUPPLY_NOISE * 1e3:g} mV rms of white supply noise to "
          f"{SUPPLY_BAND / 1e6:.0f} MHz through the measured pushing (bias filters' corner {supply_corner / 1e3:.1f} kHz):")
    print(f"jitter_supply_ps = {jitter_supply * 1e12:.4f}")
    print(f"pushing_fast_mhz_per_mv = {fast / 1e9:.4f}")
    print(f"pushing_static_mhz_per_mv = {static / 1e9:.4f}")


def plot(folders, output=None):
    """Phase noise by source at the worst of the corners saved in the run folders."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    found = []
    for folder in map(Path, folders):
        found += [folder / RESULTS] if (folder / RESULTS).is_file() else sorted(folder.glob(f"**/{RESULTS}"))
    if not found:
        raise SystemExit(f"no {RESULTS} in {', '.join(folders)}")
    results = [json.loads(path.read_text()) for path in found]
    worst = worst_run(results)
    output = Path(output or ROOT / "doc" / "plots" / f"phase_noise_{worst['corner']}.png")
    frequencies = np.array(worst["frequencies"])
    inside = (frequencies >= 1e3) & (frequencies <= 1e9)
    figure, axis = plt.subplots(figsize=(560 / 72, 400 / 72), dpi=72)
    colours = plt.get_cmap("tab20").colors
    total = np.zeros(np.count_nonzero(inside))
    for index, (key, values) in enumerate(worst["sources"].items()):
        values = np.array(values)[inside]
        total += values
        axis.semilogx(frequencies[inside], 10 * np.log10(np.maximum(values / 2, 1e-30)), linewidth=1,
                      color=colours[index % len(colours)], label=f"{key} {worst['shares_ps'][key]:.2f} ps")
    axis.semilogx(frequencies[inside], 10 * np.log10(total / 2), "k", linewidth=1.5, label=f"total {worst['jitter_ps']:.2f} ps")
    axis.axvspan(BAND_LOW, BAND_HIGH, color="0.93", zorder=0)
    axis.set_ylim(-200, -60)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, loc="lower left", ncol=2)
    axis.set_title(f"estimated phase noise at 4.8 GHz, {worst['corner']} (schematic noise, model loop)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=72)
    print(f"wrote {output} from {len(found)} run(s), worst {worst['corner']} at {worst['jitter_ps']:.3f} ps")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", metavar="FOLDER", nargs="+", help="draw the phase noise saved in these run folders")
    parser.add_argument("--output", help="PNG path; by default doc/plots/phase_noise_<worst corner>.png")
    arguments = parser.parse_args()
    if arguments.plot:
        plot(arguments.plot, arguments.output)
        return
    corner = NoiseCorner()
    started = time.process_time()
    try:
        estimate(corner)
    except (SimulationFailed, ValueError) as error:
        sys.exit(f"noise bench failed: {error}")
    print(f"cpu_s = {corner.cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    main()
