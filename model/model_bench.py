"""Model testbench: block measurements at the corner, linear analysis, and the logic's RTL around the loop model."""

import json
import os
import re
import subprocess
import sys

import numpy as np

import blocks
import calibration
import linear
import loop_model
import pump_bench
from pll import ROOT, VCO_CYCLES, SimulationFailed, bits, node_lines, vco_deck, vco_frequency

F_REF = 300e6
N_VALUES = range(8, 17, 2)
SPREAD = (0.8, 1.0, 1.2)
R_NOMINAL = 17.5e3
C1_NOMINAL = 5.7e-12
SPACING = 21
VDIFF_LIMIT = 0.2
SCALE = 16
JITTER = (-1, 0, 1)
SEEDS = range(1, 31)
NOMINAL_GRID = tuple(round(-0.3 + 0.05 * k, 2) for k in range(13))
SEED_POINTS = (-0.2, -0.1, 0.0, 0.1, 0.2)
NOMINAL_TAPS = (calibration.TAP_VOLTS, -calibration.TAP_VOLTS)
RUNNER = ROOT / "tb" / "run.py"
PYTHON = ROOT / "build" / "venv" / "bin" / "python"

# area estimate: ASAP7 fin pitch 27 nm and contacted gate pitch 54 nm; a one-finger FinFET of n fins
# takes n + 2 fin pitches by two gate pitches, and the filter's capacitors take 10 fF/um2
FIN_PITCH = 27e-3
GATE_PITCH = 54e-3
CAP_DENSITY = 10e-15
ANALOG_TOP = "pll_top"


def lock_point(volts, hertz, target):
    """Vdiff (V) at which a band reaches target on a cubic through its points, and the slope there (Hz/V)."""
    fit = np.polyfit(volts, hertz, 3)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, 0, target])) if abs(root.imag) < 1e-9]
    inside = [root for root in roots if -VDIFF_LIMIT <= root <= VDIFF_LIMIT]
    if inside:
        vdiff, reaches = min(inside, key=abs), True
    else:
        vdiff, reaches = (VDIFF_LIMIT if target > np.polyval(fit, 0.0) else -VDIFF_LIMIT), False
    return vdiff, float(np.polyval(np.polyder(fit), vdiff)), reaches


def lock_band(centres, target):
    """The band whose mid-control frequency lies nearest the target, as the logic's search chooses it."""
    return min(range(len(centres)), key=lambda band: abs(centres[band] - target))


def loop_cases(maps, icp_units, div_delay, pole, codes=None):
    """fc and phase margin at every even N, its band of lock, and R and C at 0.8, 1.0 and 1.2 of nominal, with
    icp = codes[(N, band)], the logic's auto pump code, or 2N without codes."""
    cases = []
    for res_factor in SPREAD:
        table = np.array(maps[res_factor])
        centres = table[:, blocks.VDIFF_POINTS.index(0.0)]
        for cap_factor in SPREAD:
            for n in N_VALUES:
                target = n * F_REF
                band = lock_band(centres, target)
                vdiff, kvco, reaches = lock_point(np.array(blocks.VDIFF_POINTS), table[band], target)
                c1 = C1_NOMINAL * cap_factor
                code = codes[(n, band)] if codes is not None else 2 * n
                gain = linear.LoopGain(icp=code * icp_units[res_factor], kvco=kvco, n=n, r=R_NOMINAL * res_factor,
                                       c1=c1, c2=c1 / SPACING, f_ref=F_REF, v2i_pole=pole,
                                       delay=1 / (2 * F_REF) + div_delay)
                cases.append({
                    "name": f"N {n}, band {band}, R x{res_factor:.1f}, C x{cap_factor:.1f}",
                    "n": n, "band": band, "res_factor": res_factor, "cap_factor": cap_factor, "vdiff": vdiff,
                    "reaches": reaches, "kvco": kvco, "code": code, "icp": gain.icp, "gain": gain,
                    "fc": gain.unity_gain(), "pm": gain.phase_margin(),
                })
    return cases


# calibrated analysis

def trims_from_codes(codes):
    """Each band's trim from the logic's auto codes at scale 16: the code at N = 16 is the trim itself. Every other
    N must then give round(N x trim / 16), so a table that is not the auto code fails."""
    trims = []
    for band in range(blocks.BANDS):
        trim = codes[(16, band)]
        if not 0 < trim < 63:
            raise SimulationFailed(f"band {band}: the code {trim} at N = 16 is no trim (it may be clamped)")
        for n in N_VALUES:
            expected = min(63, (n // 2 * trim * SCALE + 64) >> 7)
            if codes[(n, band)] != expected:
                raise SimulationFailed(f"N = {n}, band {band}: the logic's code {codes[(n, band)]} is not the auto code "
                                       f"{expected} of trim {trim}")
        trims.append(trim)
    return trims


# tap step

def tap_deck(corner, tap):
    """The pump idle under preset with one tap raised, into the filter and the V2I, for an operating point."""
    vdd = corner.vdd
    lines = [f"* preset tap {tap} of the Kvco count", corner.includes(), f"Vdd vdd 0 {vdd}"]
    levels = {"pd": 0, "preset": vdd, "up": 0, "upb": vdd, "dn": 0, "dnb": vdd, "tapp": vdd if tap == "tapp" else 0,
              "tapn": vdd if tap == "tapn" else 0, "high": vdd, "low": vdd - 0.25}
    for name, level in levels.items():
        lines += [f"V{name} {name}_drive 0 {level}", f"R{name} {name}_drive {name} 2k"]
    lines += bits("icp", blocks.CODE, 6, vdd)
    lines += bits("band", 0, 3, vdd)
    lines += [
        "xbias vdd 0 pd iref_cp iref_vco bias",
        "xcp vdd 0 pd up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 preset tapp tapn iref_cp fst slw cp",
        "xlpf vdd 0 fst slw lpf",
        "xvco_bias vdd 0 pd fst slw band0 band1 band2 iref_vco pbias pband0 pband1 pband2 tail vco_bias",
    ]
    # the ring has no operating point, so its six stages are held steered
    lines += [f"xstage{k} vdd 0 high low p{k} n{k} pbias tail pband0 pband1 pband2 vco_cell" for k in range(1, 7)]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("iref_cp", "iref_vco", "fst", "slw", "pbias", "tail")]
    lines += [".op", ".control", "run", "print v(fst) v(slw)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_vdiff(text):
    """Vdiff (V) from an operating point's printed v(fst) and v(slw); a missing or garbled value fails."""
    values = {}
    for node, value in re.findall(r"(?m)^v\((fst|slw)\)\s*=\s*(\S+)\s*$", text):
        try:
            values[node] = float(value)
        except ValueError:
            raise ValueError(f"the operating point printed v({node}) = {value}") from None
    if set(values) != {"fst", "slw"}:
        raise ValueError("the operating point printed no v(fst) and v(slw)")
    return values["fst"] - values["slw"]


def tap_step(corner):
    """Vdiff (V) held by tapp and by tapn at this corner, each from an operating point."""
    held = {}
    for tap in ("tapp", "tapn"):
        text = corner.simulate(f"tap_{tap}", tap_deck(corner, tap))
        try:
            held[tap] = held_vdiff(text)
        except ValueError as error:
            raise SimulationFailed(f"tap_{tap}: {error}; see {corner.folder / f'tap_{tap}.log'}") from None
    if not held["tapp"] > 0 > held["tapn"]:
        raise SimulationFailed(f"the taps hold Vdiff at {held['tapp'] * 1e3:+.2f} and {held['tapn'] * 1e3:+.2f} mV, "
                               "not either side of 0")
    return held["tapp"], held["tapn"]


# the oscillator's common-mode gain

COMMON_STEP = 0.01
# vco_frequency's cycles end by 2.9 ns at ss, so these runs stop at COMMON_RUN rather than 4.5 ns. Their time
# steps up to there are the longer run's, and the reading is the same.
COMMON_RUN = 3.5e-9


def common_mode_frequency(corner, band, vdiff, common):
    """vco_frequency from a run that stops at COMMON_RUN; a run too short for its cycles goes to vco_frequency."""
    name = f"vco_b{band}_{'p' if vdiff >= 0 else 'm'}{abs(vdiff) * 1e3:04.0f}_cm{common * 1e3:.0f}"
    try:
        text = corner.simulate(name, vco_deck(corner, band, vdiff, COMMON_RUN, common))
    except SimulationFailed:
        text = ""
    times = {key: float(value) for key, value in re.findall(r"(?m)^(t_first|t_last)\s*=\s*(\S+)", text)}
    if len(times) == 2 and times["t_last"] > times["t_first"]:
        return VCO_CYCLES / (times["t_last"] - times["t_first"])
    return vco_frequency(corner, band, vdiff, common)


def common_mode_gain(corner, band, vdiff):
    """df/dVcm (Hz/V) of the oscillator at band and vdiff, from runs with the control's common mode
    COMMON_STEP either side of vdd/2."""
    high = common_mode_frequency(corner, band, vdiff, corner.vdd / 2 + COMMON_STEP)
    low = common_mode_frequency(corner, band, vdiff, corner.vdd / 2 - COMMON_STEP)
    return (high - low) / (2 * COMMON_STEP)


def band_at(table, band, volts):
    """A band's frequency (Hz) at volts on the cubic through its points at blocks.VDIFF_POINTS."""
    return np.polyval(np.polyfit(blocks.VDIFF_POINTS, table[band], 3), volts)


def start_up_count(table, band, taps=NOMINAL_TAPS):
    """Count difference between the taps (Vdiff high and low, V) in one band of a table at blocks.VDIFF_POINTS,
    read on the band's cubic, with the first edge of each window at phase 0."""
    high, low = band_at(table, band, taps[0]), band_at(table, band, taps[1])
    return calibration.count_difference(high, low, F_REF)


def calibrated_cases(table, trims, res_factor, cap_factor, jitter=JITTER, ideal=False, taps=NOMINAL_TAPS):
    """Every start-up at an even N (its band of lock measured there) followed by every even N (the measured ratio
    reused in that N's band of lock), each count difference with its jitter added: a list of dicts with the pump
    code, Kvco at the lock point and the loop's passives, fc and pm still to be computed.

    With ideal, the difference is the exact (f(+0.1) - f(-0.1)) / count_hz with no rounding of the code's ratio,
    which leaves out the count's quantization.
    """
    table = np.asarray(table, dtype=float)
    if table.shape != (blocks.BANDS, len(blocks.VDIFF_POINTS)) or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError(f"a band table must be {blocks.BANDS} x {len(blocks.VDIFF_POINTS)} positive frequencies")
    if len(trims) != blocks.BANDS:
        raise ValueError(f"{len(trims)} trims for {blocks.BANDS} bands")
    centres = table[:, blocks.VDIFF_POINTS.index(0.0)]
    locks = {}
    for n in N_VALUES:
        band = lock_band(centres, n * F_REF)
        locks[n] = (band, *lock_point(np.array(blocks.VDIFF_POINTS), table[band], n * F_REF))
    cases = []
    for start in N_VALUES:
        measured = locks[start][0]
        exact = (band_at(table, measured, taps[0]) - band_at(table, measured, taps[1])) / calibration.count_hz(F_REF)
        counted = start_up_count(table, measured, taps)
        for extra in ((0,) if ideal else jitter):
            difference = exact if ideal else counted + extra
            for n in N_VALUES:
                band, vdiff, kvco, reaches = locks[n]
                if ideal:
                    code = min(63.0, max(1.0, n // 2 * trims[band] * SCALE * calibration.TARGET_QUARTERS[measured]
                                         / (512 * difference)))
                    clamped = code in (1.0, 63.0)
                else:
                    code, clamped = calibration.calibrated_icp(n // 2, trims[band], SCALE, measured, difference)
                cases.append({"n": n, "start": start, "band": band, "measured": measured, "difference": difference,
                              "jitter": extra,
                              "code": code, "clamped": clamped, "vdiff": vdiff, "kvco": kvco, "reaches": reaches,
                              "res_factor": res_factor, "cap_factor": cap_factor})
    return cases


def solve_cases(cases, div_delay, pole):
    """fc and pm of every case (its icp in A already set), computed together; each case gains fc and pm."""
    if not cases:
        raise ValueError("no cases to solve")
    c1 = np.array([C1_NOMINAL * case["cap_factor"] for case in cases])
    fc, pm = linear.margins(np.array([case["icp"] for case in cases]), np.array([case["kvco"] for case in cases]),
                            np.array([case["n"] for case in cases]),
                            np.array([R_NOMINAL * case["res_factor"] for case in cases]), c1, c1 / SPACING, F_REF, pole,
                            1 / (2 * F_REF) + div_delay)
    for case, frequency, margin in zip(cases, fc, pm):
        case["fc"], case["pm"] = float(frequency), float(margin)
    return cases


def case_name(case):
    seeds = []
    if case.get("pump_seed"):
        seeds.append(f"pump seed {case['pump_seed']}")
    if case.get("oscillator_seed"):
        seeds.append(f"oscillator seed {case['oscillator_seed']}")
    jitter = "" if "jitter" not in case else f"{case['jitter']:+d} count"
    start = f"started at N {case['start']} (band {case['measured']}, difference {case['difference']:g}{', ' + jitter if jitter else ''})"
    return (f"N {case['n']}, band {case['band']}, R x{case['res_factor']:.1f}, C x{case['cap_factor']:.1f}, {start}, "
            f"icp {case['code']:g}" + (", " + ", ".join(seeds) if seeds else ", no mismatch"))


def spread(cases):
    """Greatest fc over least, and the two cases."""
    low, high = linear.worst(cases, "fc", min), linear.worst(cases, "fc", max)
    return high["fc"] / low["fc"], low, high


def chord(table, band, taps=NOMINAL_TAPS):
    """Slope (Hz/V) of a band between the taps, on its cubic."""
    return (band_at(table, band, taps[0]) - band_at(table, band, taps[1])) / (taps[0] - taps[1])


def with_gain(case, div_delay, pole):
    c1 = C1_NOMINAL * case["cap_factor"]
    gain = linear.LoopGain(icp=case["icp"], kvco=case["kvco"], n=case["n"], r=R_NOMINAL * case["res_factor"], c1=c1,
                           c2=c1 / SPACING, f_ref=F_REF, v2i_pole=pole, delay=1 / (2 * F_REF) + div_delay)
    return {**case, "gain": gain}


def report_spreads(cases, maps, tables, trims, own, band_48, icp_units, delay, pole, taps=NOMINAL_TAPS):
    """Where the spread of fc comes from: each source on its own, the count's quantization and the curvature."""
    groups = [
        ("no mismatch, started at the same N", lambda case: not case["pump_seed"] and not case["oscillator_seed"]
         and case["start"] == case["n"]),
        ("no mismatch, with N moves after start-up", lambda case: not case["pump_seed"] and not case["oscillator_seed"]),
        ("pump seeds alone", lambda case: not case["oscillator_seed"]),
        ("oscillator seeds alone", lambda case: not case["pump_seed"]),
        ("everything", lambda case: True),
    ]
    for label, keep in groups:
        chosen = [case for case in cases if keep(case)]
        ratio, low, high = spread(chosen)
        print(f"fc spread, {label}: {ratio:.3f} ({low['fc'] / 1e6:.2f} to {high['fc'] / 1e6:.2f} MHz)")

    # the same without the count's quantization and jitter
    ideal = []
    for factor in SPREAD:
        for cap_factor in SPREAD:
            for case in calibrated_cases(maps[factor], trims, factor, cap_factor, ideal=True, taps=taps):
                ideal.append({**case, "pump_seed": 0, "oscillator_seed": 0,
                              "icp": case["code"] * icp_units[factor]})
    solve_cases(ideal, delay, pole)
    for label, keep in (("started at the same N", lambda case: case["start"] == case["n"]), ("with N moves", lambda case: True)):
        ratio, low, high = spread([case for case in ideal if keep(case)])
        print(f"fc spread with the exact difference and no rounding, no mismatch, {label}: {ratio:.3f} "
              f"({low['fc'] / 1e6:.2f} to {high['fc'] / 1e6:.2f} MHz)")

    # what the count sees against what the loop sees
    table = np.array(maps[own])
    centres = table[:, blocks.VDIFF_POINTS.index(0.0)]
    for n in N_VALUES:
        band = lock_band(centres, n * F_REF)
        vdiff, kvco, _ = lock_point(np.array(blocks.VDIFF_POINTS), table[band], n * F_REF)
        print(f"N {n:2d}, band {band}: slope at the lock point ({vdiff * 1e3:+.0f} mV) {kvco / 1e9:.3f} GHz/V, chord "
              f"{chord(table, band, taps) / 1e9:.3f} GHz/V, slope over chord {kvco / chord(table, band, taps):.3f}; trim x target "
              f"{trims[band] * calibration.TARGET_QUARTERS[band]}")


# mismatch seeds

def pump_order_text(cells):
    return "\n\n".join(blocks.subcircuit_text(cells, name) for name in blocks.PUMP_ORDER) + "\n"


def oscillator_order_text(cells, outbuf, vco):
    """The duty bench's netlist as it draws its seeds: its cells in order, with a copy of vco_cell a stage and of
    c2c a converter, and the vco after them. outbuf is only there for its draws."""
    import duty_bench
    parts = [outbuf if name == "outbuf" else blocks.subcircuit_text(cells, name) for name in blocks.OSCILLATOR_ORDER]
    return duty_bench.expanded_netlist("\n\n".join(parts), vco)


def without(text, name):
    block = blocks.subcircuit_text(text, name)
    return text.replace(block, "")


def node_voltages(log, skip):
    """Node voltages from an operating point's 'print all', leaving out branch currents, internal device nodes and skip."""
    voltages = {}
    for node, value in re.findall(r"(?m)^(\S+) = (\S+)$", log):
        if "#" in node or "(" in node or node in skip:
            continue
        voltages[node] = float(value)
    if not voltages:
        raise SimulationFailed("the operating point printed no node voltages")
    return voltages


PUMP_DRIVES = {"sweep", "vdd", "up_drive", "dn_drive", "pd_drive", "preset_drive"} | {f"icp{b}_drive" for b in range(6)}


def held_pumps(corner, cells, own_res):
    """Pump current per code (A) at code 32 at each R factor of SPREAD, with UP and DN (A) and FST's common mode (V)
    at each, from operating points with UP and then DN held high; and the nodesets of the nominal pump at the
    corner's own R for UP and for DN, which start every other point. An R whose points are not found is measured
    by blocks.pump_current's run instead."""
    if not any(abs(factor - own_res) < 1e-9 for factor in SPREAD):
        raise SimulationFailed(f"no R factor of {SPREAD} is the corner's own R x{own_res:g}")
    text = pump_order_text(cells)
    path = corner.folder / "cells_pump_nominal.spice"
    path.write_text(blocks.renamed(text, ("bias", "cp"), "_nominal"))
    held, starts = {}, {}
    # the corner's own R first, so that the others start from its points
    for factor in sorted(SPREAD, key=lambda value: abs(value - own_res)):
        override = None if abs(factor - own_res) < 1e-9 else factor
        params = blocks.parameter_lines(override)
        tag = "r" if override is None else f"r{override:.2f}"
        found, points = [], {}
        try:
            for drive, side in ((0, "up"), (1, "dn")):
                # with no point solved yet, UP starts at vdd/2 on FST and SLW and DN from UP's point
                nodesets = starts.get(drive, points.get(0, ()))
                current, common, voltages = blocks.pump_point(corner, f"pump_op_{tag}_{side}", path, text, "nominal",
                                                              drive, nodesets, params)
                found.append((current, common))
                points[drive] = node_lines(".nodeset", {node: value for node, value in voltages.items()
                                                        if node not in PUMP_DRIVES})
        except SimulationFailed as failure:
            print(f"pump at R x{factor:.1f} from a transient, its operating points not found: {failure}")
            held[factor] = blocks.pump_current(corner, override)
            continue
        if override is None:
            starts = points
        # UP drives current into FST, through the holding source and out of SLW
        (up, up_common), (dn, dn_common) = found
        dn = -dn
        held[factor] = (blocks.per_code(up, dn, f"pump at R x{factor:.1f}"), up, dn, (up_common, dn_common))
    return held, starts


def pump_seeds(corner, cells, starts, seeds=SEEDS):
    """Pump current per code (A) at code 32 of each seed, from its operating points with UP and then DN held high,
    each started from the nominal pump's point (starts, by drive). A seed whose points are not found so, or that
    has no nominal points to start from, takes the DC sweep from UP to DN."""
    text = pump_order_text(cells)
    units, swept = {}, []
    for seed in seeds:
        label = f"seed{seed:02d}"
        drawn = pump_bench.mismatch_netlist(text, corner_sigma(), np.random.default_rng(seed))
        path = corner.folder / f"cells_pump_{label}.spice"
        path.write_text(blocks.renamed(drawn, ("bias", "cp"), f"_{label}"))
        own = {drive: [line.replace("_nominal", f"_{label}") for line in lines] for drive, lines in starts.items()}
        try:
            if set(own) != {0, 1}:
                raise SimulationFailed("no nominal points")
            up = blocks.pump_point(corner, f"pump_op_{label}_up", path, text, label, 0, own[0])[0]
            dn = -blocks.pump_point(corner, f"pump_op_{label}_dn", path, text, label, 1, own[1])[0]
            units[seed] = blocks.per_code(up, dn, label)
        except SimulationFailed:
            found, _ = blocks.pump_seed_currents(corner, f"pump_op_{label}", path, text, [label], own.get(0, ()))
            units[seed] = found[label]
            swept.append(seed)
    if swept:
        print(f"pump seeds from the DC sweep, their operating points not found from the nominal's: {swept}")
    return units


def corner_sigma():
    sigma = float(os.environ.get("SIGNOFF_SIGMA_VT1", "nan"))
    if not np.isfinite(sigma) or sigma <= 0:
        raise SimulationFailed("SIGNOFF_SIGMA_VT1 must be set by signoff")
    return sigma


def inverse(values, grid, targets):
    """Points of grid at which a monotonic curve values reaches each target, linear between points and beyond the ends."""
    values, grid = np.asarray(values, dtype=float), np.asarray(grid, dtype=float)
    if len(values) != len(grid) or len(grid) < 2:
        raise ValueError("a curve needs two or more points on its grid")
    steps = np.diff(values)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("the curve is not monotonic over its grid")
    if steps[0] < 0:
        values, grid = values[::-1], grid[::-1]
    targets = np.asarray(targets, dtype=float)
    inside = np.interp(targets, values, grid)
    below = grid[0] + (targets - values[0]) * (grid[1] - grid[0]) / (values[1] - values[0])
    above = grid[-1] + (targets - values[-1]) * (grid[-1] - grid[-2]) / (values[-1] - values[-2])
    return np.where(targets < values[0], below, np.where(targets > values[-1], above, inside))


def seed_table(table, nominal_gates, seed_gates):
    """A seed's band table at blocks.VDIFF_POINTS: at each band and Vdiff the seed's pbias is found on the nominal
    pbias curve of that band, and the nominal band curve (a cubic through its points) is read at that Vdiff.

    nominal_gates[band] is pbias over NOMINAL_GRID, seed_gates[band] pbias over SEED_POINTS.
    """
    if tuple(SEED_POINTS) != tuple(blocks.VDIFF_POINTS):
        raise ValueError("the seeds' points must be the band table's")
    rows, equivalent = [], []
    for band, hertz in enumerate(table):
        fit = np.polyfit(blocks.VDIFF_POINTS, hertz, 3)
        volts = inverse(nominal_gates[band], NOMINAL_GRID, seed_gates[band])
        rows.append([float(value) for value in np.polyval(fit, volts)])
        equivalent.append(volts)
    return rows, equivalent


def oscillator_seeds(corner, cells, seeds=SEEDS):
    """pbias and the summed stage tail current of the nominal oscillator bias over NOMINAL_GRID in every band, and of
    each seed over SEED_POINTS, each seed's Newton started from the nominal point of its band."""
    vco = (ROOT / "cells" / "vco.sp").read_text()
    outbuf = blocks.subcircuit_text((ROOT / "cells" / "outbuf.sp").read_text(), "outbuf")
    text = oscillator_order_text(cells, outbuf, vco)
    nominal_path = corner.folder / "cells_oscillator_nominal.spice"
    nominal_path.write_text(without(text, "outbuf"))
    nominal, nominal_tails, nodesets = {}, {}, {}
    held = {"sweep", "vd", "cm", "fst", "slw", "vdd", "high", "low", "band0_drive", "band1_drive", "band2_drive"}
    for band in range(blocks.BANDS):
        # A DC sweep solves its first point from scratch, so the nominal point that starts every seed's sweep (and
        # this band's own) is solved once on its own.
        name = f"oscillator_op_nominal_b{band}"
        log = blocks.operating_point_log(corner, nominal_path, f"{name}_start", band, SEED_POINTS[0])
        nodesets[band] = node_lines(".nodeset", node_voltages(log, held))
        schedule = [(band, volts) for volts in NOMINAL_GRID]
        nominal_tails[band], nominal[band], _ = blocks.tail_currents(corner, nominal_path, name, schedule,
                                                                     nodesets=nodesets[band])
    gates, tails, paths = {}, {}, {}
    for seed in seeds:
        path = corner.folder / f"cells_oscillator_seed{seed:02d}.spice"
        path.write_text(without(pump_bench.mismatch_netlist(text, corner_sigma(), np.random.default_rng(seed)), "outbuf"))
        paths[seed] = path
        gates[seed], tails[seed] = {}, {}
        for band in range(blocks.BANDS):
            schedule = [(band, volts) for volts in SEED_POINTS]
            tails[seed][band], gates[seed][band], _ = blocks.tail_currents(
                corner, path, f"oscillator_op_seed{seed:02d}_b{band}", schedule, nodesets=nodesets[band])
    return {"pbias": nominal, "tail": nominal_tails}, {"pbias": gates, "tail": tails}, paths, nominal_path


def bode_plot(path, cases, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.geomspace(1e5, 3e8, 400)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for label, case in cases:
        response = case["gain"].open_loop(frequency)
        upper.semilogx(frequency / 1e6, 20 * np.log10(np.abs(response)), label=label)
        line, = lower.semilogx(frequency / 1e6, np.degrees(np.unwrap(np.angle(response))), label=label)
        upper.plot(case["fc"] / 1e6, 0, "o", color=line.get_color(), markersize=3)
        lower.plot(case["fc"] / 1e6, case["pm"] - 180, "o", color=line.get_color(), markersize=3)
    upper.axhline(0, color="grey", linewidth=0.5)
    lower.axhline(-180 + 55, color="grey", linewidth=0.5, linestyle=":")
    upper.set_ylabel("|L| (dB)")
    lower.set_ylabel("phase of L (deg)")
    lower.set_xlabel("frequency (MHz)")
    lower.set_ylim(-270, -90)
    upper.legend(fontsize=7)
    upper.set_title(f"pohaku-ring open-loop gain, {corner_name} (model on measured blocks)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def instance_fins(cells):
    """Fins of every FinFET under each subcircuit, and its subcircuit instances, from the cells' netlists."""
    devices, children = {}, {}
    for path in sorted(cells.glob("*.sp")):
        name = None
        for line in path.read_text().splitlines():
            words = line.split("$")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                devices[name], children[name] = [], []
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "Nn":
                fins = [int(word.split("=")[1]) for word in words if word.startswith("nfin=")]
                if len(fins) != 1:
                    raise ValueError(f"{path.name}: {words[0]} has no single nfin")
                devices[name].append(fins[0])
            elif name and words[0][0] in "Xx":
                children[name].append(words[-1])
    return devices, children


def device_area(top, devices, children):
    """um2 of every FinFET under top."""
    if top not in devices:
        raise ValueError(f"no subcircuit {top} among the cells")
    own = sum((fins + 2) * FIN_PITCH * 2 * GATE_PITCH for fins in devices[top])
    return own + sum(device_area(child, devices, children) for child in children[top])


def analog_area():
    devices, children = instance_fins(ROOT / "cells")
    capacitance = 0.0
    for line in (ROOT / "cells" / "lpf.sp").read_text().splitlines():
        match = re.match(r"^C(zero|pole|ground_fst|ground_slw)\s+\S+\s+\S+\s+\{(.*)\}", line)
        if match:
            # the netlist's own arithmetic, at nominal capacitance
            capacitance += eval(match[2], {"__builtins__": {}}, {"cap_factor": 1.0})
    if capacitance < 5e-12:
        raise ValueError(f"the filter's capacitors add up to {capacitance * 1e12:.2f} pF; lpf.sp was not read")
    # the oscillator bias's filter capacitors, written as {5p*cap_factor}
    filters = 0.0
    for line in (ROOT / "cells" / "vco_bias.sp").read_text().splitlines():
        match = re.match(r"^Cf_\w+\s+\S+\s+\S+\s+\{([0-9.]+)p\*cap_factor\}", line)
        if match:
            filters += float(match[1]) * 1e-12
    if filters <= 0:
        raise ValueError("vco_bias.sp has no bias filter capacitor")
    capacitance += filters
    return device_area(ANALOG_TOP, devices, children), capacitance / CAP_DENSITY


def write_cases(folder, corner_key):
    """Lock from reset at every even N and relock after steps of 2 up and down, as case files of the logic bench."""
    paths = []
    for n in N_VALUES:
        paths.append(("lock", n, None))
        for step in (2, -2):
            if n + step in N_VALUES:
                paths.append(("relock", n, n + step))
    files = []
    for scenario, n, to in paths:
        name = f"model_lock_n{n}" if scenario == "lock" else f"model_relock_n{n}_to_n{to}"
        case = {"name": name, "scenario": scenario, "corner": corner_key, "n": n, "expect": {"outcome": "lock"},
                "about": "the model bench's corner parameters"}
        if to is not None:
            case["steps"] = [to]
        path = folder / "cases" / f"{name}.json"
        path.parent.mkdir(exist_ok=True)
        path.write_text(json.dumps(case, indent=1) + "\n")
        files.append(path)
    return files


def run_logic(corner, parameters, corner_key):
    """The logic's RTL around the model at this corner's parameters, through the logic bench's runner."""
    if not RUNNER.is_file():
        raise SimulationFailed(f"the logic bench's runner {RUNNER.relative_to(ROOT)} is not there, so lock_us and "
                               "relock_us cannot be measured")
    folder = corner.folder
    (folder / "loop_parameters.json").write_text(parameters.to_json() + "\n")
    cases = write_cases(folder, corner_key)
    out = folder / "logic"
    command = [str(PYTHON), str(RUNNER), "--parameters", str(folder / "loop_parameters.json")]
    for path in cases:
        command += ["--case", str(path)]
    command += ["--out", str(out)]
    before = os.times()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = os.times()
    corner.cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
    (folder / "logic.log").write_text(done.stdout + done.stderr)
    print(done.stdout, end="")
    if done.returncode != 0:
        raise SimulationFailed(f"the logic bench's runner exited with {done.returncode}; see {folder / 'logic.log'}")
    try:
        results = json.loads((out / "results.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SimulationFailed(f"the logic bench wrote no readable results.json ({error})") from None
    return results, cases


def code_table(results, name="pump_codes"):
    """{(N, band): icp} from the pump_codes case's result; a missing, failed or garbled table fails."""
    result = results.get(name)
    if not isinstance(result, dict) or not result.get("passed"):
        detail = result.get("detail", "failed") if isinstance(result, dict) else "no result"
        raise SimulationFailed(f"the logic's pump codes were not read: {detail}")
    table = result.get("icp_table")
    if not isinstance(table, dict) or sorted(table) != sorted(str(n) for n in N_VALUES):
        raise SimulationFailed(f"the pump code table does not cover N = {list(N_VALUES)}: {table!r}")
    codes = {}
    for n in N_VALUES:
        row = table[str(n)]
        if (not isinstance(row, list) or len(row) != blocks.BANDS
                or any(isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 64 for code in row)):
            raise SimulationFailed(f"the pump codes at N = {n} are not {blocks.BANDS} codes of 0 to 63: {row!r}")
        codes.update({(n, band): code for band, code in enumerate(row)})
    return codes


def pump_codes(corner):
    """The auto pump code that the RTL sets at every even N and band, read from STATUS through the logic's runner."""
    if not RUNNER.is_file():
        raise SimulationFailed(f"the logic bench's runner {RUNNER.relative_to(ROOT)} is not there, so the pump "
                               "codes cannot be read")
    path = corner.folder / "cases" / "pump_codes.json"
    path.parent.mkdir(exist_ok=True)
    path.write_text(json.dumps({"name": "pump_codes", "scenario": "pump_codes",
                                "about": "icp in use at every N and band, for the linear analysis"}, indent=1) + "\n")
    out = corner.folder / "pump_codes"
    command = [str(PYTHON), str(RUNNER), "--case", str(path), "--out", str(out)]
    before = os.times()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = os.times()
    corner.cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
    (corner.folder / "pump_codes.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationFailed(f"the logic bench's runner exited with {done.returncode}; see "
                               f"{corner.folder / 'pump_codes.log'}")
    try:
        results = json.loads((out / "results.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SimulationFailed(f"the pump code run wrote no readable results.json ({error})") from None
    return code_table(results)


def logic_figures(results, names):
    """Worst lock and relock times (us) and the case of each; a case missing, failed or without its time fails."""
    worst = {}
    misses = []
    for name in names:
        if name not in results:
            misses.append(f"{name}: no result")
            continue
        result = results[name]
        key = "lock_us" if name.startswith("model_lock") else "relock_us"
        value = result.get(key)
        if not result.get("passed") or not isinstance(value, (int, float)) or not np.isfinite(value):
            misses.append(f"{name}: {result.get('detail', 'failed')}")
            continue
        if key not in worst or value > worst[key][0]:
            worst[key] = (float(value), name)
    return worst, misses


def model(corner):
    """The model bench; pll.py runs as the main module, so its failures are caught here under this module's names."""
    try:
        measure_and_analyse(corner)
    except (SimulationFailed, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)


def measure_and_analyse(corner):
    corner_key = corner.name.split("_")[0]
    own_res = float(os.environ.get("SIGNOFF_RES_FACTOR", "nan"))
    own_cap = float(os.environ.get("SIGNOFF_CAP_FACTOR", "nan"))
    if not np.isfinite(own_res) or not np.isfinite(own_cap):
        raise SimulationFailed("SIGNOFF_RES_FACTOR and SIGNOFF_CAP_FACTOR must be set by signoff")

    # blocks at R x 0.8, 1.0 and 1.2, since the bias and the V2I follow the filter's resistor type
    maps, icp_units = {}, {}
    cells = corner.netlist.read_text()
    held, pump_starts = held_pumps(corner, cells, own_res)
    for res_factor in SPREAD:
        override = None if abs(res_factor - own_res) < 1e-9 else res_factor
        icp_units[res_factor], up, dn, common = held[res_factor]
        maps[res_factor] = blocks.band_map(corner, res_factor=override)
        print(f"R x{res_factor:.1f}: Icp {icp_units[res_factor] * 1e6:.4f} uA a code (UP {up * 1e6:.2f} uA, DN "
              f"{dn * 1e6:.2f} uA at code {blocks.CODE}, common mode {common[0]:.3f} V), Icp x R "
              f"{icp_units[res_factor] * R_NOMINAL * res_factor * 1e3:.2f} mV a code, cpu {corner.cpu:.0f} s")
        for band, row in enumerate(maps[res_factor]):
            print(f"  band {band}: " + " ".join(f"{value / 1e9:.4f}" for value in row) + " GHz at Vdiff "
                  + " ".join(f"{v:+.1f}" for v in blocks.VDIFF_POINTS))

    # the pump's two gains at the corner's own R: held, as the model takes it, and pulsed, as the loop sees it
    steady = icp_units[min(SPREAD, key=lambda value: abs(value - own_res))] * blocks.CODE
    pulsed, pulsed_common = blocks.pulsed_pump_current(corner)
    print(f"pump at code {blocks.CODE}, nominal devices: held {steady * 1e6:.3f} uA, pulsed slope {pulsed * 1e6:.3f} uA "
          f"({pulsed / steady:.3f} of held) from a settled common mode of {pulsed_common:.3f} V, cpu {corner.cpu:.0f} s")
    print(f"icp_steady_ua = {steady * 1e6:.3f}")
    print(f"icp_pulsed_ua = {pulsed * 1e6:.3f}")

    table = np.array(maps[SPREAD[1]])
    band_48 = lock_band(table[:, blocks.VDIFF_POINTS.index(0.0)], 16 * F_REF)
    reset = blocks.pfd_reset(corner)
    windows = blocks.lockdet_windows(corner)
    delay, counts = blocks.divider_delay(corner, band_48)
    pole, poles = blocks.v2i_pole(corner, band_48)
    print(f"PFD reset overlap {reset * 1e12:.1f} ps; divider delay {delay * 1e12:.1f} ps from the ring's crossing, "
          f"ring cycles between divided edges {counts}; V2I pole {pole / 1e9:.2f} GHz in band {band_48} (tail "
          f"{poles[0] / 1e9:.2f}, load gate {poles[1] / 1e9:.2f} GHz); cpu {corner.cpu:.0f} s")
    print(f"lock detector flags late above {windows['late'] * 1e12:.1f} ps and early above "
          f"{windows['early'] * 1e12:.1f} ps (within 12.5 ps); cpu {corner.cpu:.0f} s")
    taps = tap_step(corner)
    print(f"preset taps hold Vdiff at {taps[0] * 1e3:+.2f} mV (tapp) and {taps[1] * 1e3:+.2f} mV (tapn), a step of "
          f"{(taps[0] - taps[1]) * 1e3:.2f} mV; cpu {corner.cpu:.0f} s")
    print(f"tap_step_mv = {(taps[0] - taps[1]) * 1e3:.2f}")
    lock_vdiff, lock_kvco, _ = lock_point(np.array(blocks.VDIFF_POINTS), table[band_48], 16 * F_REF)
    kcm = common_mode_gain(corner, band_48, lock_vdiff)
    print(f"oscillator at N = 16 (band {band_48}, Vdiff {lock_vdiff * 1e3:+.1f} mV): {kcm / 1e9:+.3f} GHz/V for the "
          f"control's common mode, {kcm / lock_kvco:+.3f} of Kvco; cpu {corner.cpu:.0f} s")
    print(f"vco_kcm_ghz_per_v = {kcm / 1e9:.3f}")

    # the logic's auto codes, without calibration, and the trims they hold
    codes = pump_codes(corner)
    for n in N_VALUES:
        print(f"auto icp from the logic at N = {n:2d}, bands 0 to 7: " + " ".join(f"{codes[(n, band)]:2d}"
                                                                              for band in range(blocks.BANDS)))
    trims = trims_from_codes(codes)
    print("trims from the logic's codes at N = 16, bands 0 to 7: " + " ".join(map(str, trims)))
    plain = loop_cases(maps, icp_units, delay, pole, codes)
    print(f"without calibration (auto codes, no mismatch; not a row): fc {linear.worst(plain, 'fc', min)['fc'] / 1e6:.3f} to "
          f"{linear.worst(plain, 'fc', max)['fc'] / 1e6:.3f} MHz, least phase margin {linear.worst(plain, 'pm', min)['pm']:.2f} deg")

    # mismatch seeds
    print("pump seeds: bias, pfd, cp and lpf drawn as the pump bench draws them; Icp at code 32 from the operating "
          "point with UP and then DN held high, Vdiff held at 0 and the common mode left to the pump's correction, at "
          "the corner's R; each seed's ratio to nominal is assumed to hold at R x0.8 and x1.2")
    print("oscillator seeds: drawn as the duty bench draws them; pbias from operating points of bias and vco_bias with "
          "the six stages held steered, at Vdiff -0.2 to +0.2 V in every band; a seed's band table is the nominal band "
          "curve read where the nominal pbias equals the seed's, which assumes that the ring's own devices, the "
          "converters and div2 move the frequency at a given pbias by little (checked on transistors below), and the "
          "same reading is assumed to hold at R x0.8 and x1.2")
    own = SPREAD[min(range(len(SPREAD)), key=lambda k: abs(SPREAD[k] - own_res))]
    before = corner.cpu
    pump_nominal = icp_units[own]
    pump_units = pump_seeds(corner, cells, pump_starts)
    ratios = {0: 1.0, **{seed: unit / pump_nominal for seed, unit in pump_units.items()}}
    print(f"pump seeds, Icp at code {blocks.CODE} from each seed's operating point (nominal "
          f"{pump_nominal * blocks.CODE * 1e6:.2f} uA): " + ", ".join(f"{seed} {unit * blocks.CODE * 1e6:.2f}"
                                                                       for seed, unit in pump_units.items()) + " uA")
    print(f"pump seeds: sigma {pump_bench.sigma_pct(list(pump_units.values())):.2f} %, {min(ratios.values()):.3f} to "
          f"{max(ratios.values()):.3f} of nominal; cpu {corner.cpu - before:.1f} s")
    middle = blocks.VDIFF_POINTS.index(0.0)
    nominal_bias, seed_bias, paths, nominal_path = oscillator_seeds(corner, cells)
    gates_nominal, gates = nominal_bias["pbias"], seed_bias["pbias"]
    tables = {factor: {0: maps[factor]} for factor in SPREAD}
    for seed in SEEDS:
        for factor in SPREAD:
            tables[factor][seed], volts = seed_table(maps[factor], gates_nominal, gates[seed])
            if factor == own:
                print(f"oscillator seed {seed:2d}: pbias gives Vdiff " + " ".join(f"{value * 1e3:+.0f}" for value in volts[band_48])
                      + f" mV in band {band_48} for " + " ".join(f"{value * 1e3:+.0f}" for value in blocks.VDIFF_POINTS)
                      + f"; {tables[factor][seed][band_48][middle] / maps[factor][band_48][middle]:.4f} of the nominal "
                      f"frequency at Vdiff 0, chord {chord(tables[factor][seed], band_48) / chord(maps[factor], band_48):.4f} of "
                      "nominal")
    predicted = {seed: tables[own][seed][band_48][middle] / maps[own][band_48][middle] for seed in SEEDS}
    checked = [min(predicted, key=predicted.get), max(predicted, key=predicted.get)]
    expected = maps[own][band_48][middle]
    reference, _ = blocks.ring_speed(corner, nominal_path, "ring_check_nominal", band_48, 0.0, expected)
    for seed in checked:
        speed, drift = blocks.ring_speed(corner, paths[seed], f"ring_check_seed{seed:02d}", band_48, 0.0,
                                         expected * predicted[seed])
        by_tail = seed_table(maps[own], nominal_bias["tail"], seed_bias["tail"][seed])[0][band_48][middle] / expected
        print(f"oscillator seed {seed:2d} on transistors, band {band_48} at Vdiff 0: {speed / reference:.4f} of the nominal "
              f"ring, {predicted[seed]:.4f} from its pbias, {by_tail:.4f} from its tail current (period drift "
              f"{drift * 100:+.2f} % over the window)")
    print(f"cpu of the seeds' measurements: {corner.cpu - before:.1f} s")

    # calibrated analysis
    print("calibration: at each start-up N its band of lock is counted at the taps' measured Vdiff on the cubic "
          "through the band table's points (first edges at phase 0, then one count more and one less), and every N "
          "then runs in its own band "
          "of lock with the measured ratio reused; R and C at 0.8 to 1.2 with the pump current per code and the band "
          "curves measured at each R, since the bias follows R")
    print("seeds together: each pump seed with the nominal oscillator, and each oscillator seed with the nominal pump "
          "and with the pump seeds of least and greatest current, which give the ends because fc rises with Icp")
    low_pump, high_pump = min(pump_units, key=pump_units.get), max(pump_units, key=pump_units.get)
    combinations = [(0, 0)] + [(seed, 0) for seed in SEEDS] + [(pump, seed) for seed in SEEDS
                                                               for pump in (0, low_pump, high_pump)]
    base = {}
    for factor in SPREAD:
        for cap_factor in SPREAD:
            for seed in [0, *SEEDS]:
                base[factor, cap_factor, seed] = calibrated_cases(tables[factor][seed], trims, factor, cap_factor,
                                                                  taps=taps)
    cases = []
    for pump, seed in combinations:
        for factor in SPREAD:
            for cap_factor in SPREAD:
                for case in base[factor, cap_factor, seed]:
                    cases.append({**case, "pump_seed": pump, "oscillator_seed": seed,
                                  "icp": case["code"] * icp_units[factor] * ratios[pump]})
    solve_cases(cases, delay, pole)
    # the analysis's inputs, so that a change of trims, counts or seeds can be studied on this run's blocks
    (corner.folder / "analysis.json").write_text(json.dumps({
        "trims": trims, "icp_units": {str(factor): unit for factor, unit in icp_units.items()},
        "pump_ratios": {str(seed): ratio for seed, ratio in ratios.items()}, "div_delay": delay, "v2i_pole": pole,
        "taps": list(taps),
        "tables": {str(factor): {str(seed): [list(map(float, row)) for row in table] for seed, table in by_seed.items()}
                   for factor, by_seed in tables.items()}}) + "\n")
    nominal_cases = [case for case in cases if not case["pump_seed"] and not case["oscillator_seed"]]
    print("calibrated, no mismatch, started at the same N, difference as counted:")
    print("N  band  R     C     Vdiff(mV)  Kvco(GHz/V)  difference  icp  Icp(uA)  fc(MHz)  pm(deg)")
    for case in nominal_cases:
        if case["start"] == case["n"] and case["jitter"] == 0:
            print(f"{case['n']:2d}  {case['band']}     x{case['res_factor']:.1f}  x{case['cap_factor']:.1f}  "
                  f"{case['vdiff'] * 1e3:+7.1f}{'' if case['reaches'] else '!'}   {case['kvco'] / 1e9:6.3f}       "
                  f"{case['difference']:3d}        {case['code']:2d}  {case['icp'] * 1e6:6.2f}   {case['fc'] / 1e6:6.2f}   "
                  f"{case['pm']:5.1f}")
    short = sorted({f"N {case['n']}, band {case['band']}, R x{case['res_factor']:.1f}" for case in nominal_cases
                    if not case["reaches"]})
    if short:
        print("bands of lock that do not reach the target within Vdiff +-0.2 V (marked !): " + "; ".join(short))
    clamped = [case for case in cases if case["clamped"]]
    if clamped:
        print(f"{len(clamped)} of {len(cases)} cases clamp icp, e.g. {case_name(clamped[0])}")
    report_spreads(cases, maps, tables, trims, own, band_48, icp_units, delay, pole, taps)
    low = linear.worst(cases, "fc", min)
    high = linear.worst(cases, "fc", max)
    margin = linear.worst(cases, "pm", min)
    print(f"least fc at {case_name(low)}")
    print(f"greatest fc at {case_name(high)}")
    print(f"least phase margin at {case_name(margin)}")
    print(f"bw_spread = {high['fc'] / low['fc']:.3f}")
    print(f"bw_min_mhz = {low['fc'] / 1e6:.3f}")
    print(f"bw_max_mhz = {high['fc'] / 1e6:.3f}")
    print(f"pm_min_deg = {margin['pm']:.2f}")
    nominal_case = next(case for case in nominal_cases if case["n"] == 16 and case["start"] == 16 and case["jitter"] == 0
                        and case["res_factor"] == 1.0 and case["cap_factor"] == 1.0)
    bode_plot(corner.folder / "bode.png", [("N 16, R and C nominal", with_gain(nominal_case, delay, pole)),
                                           ("least margin", with_gain(margin, delay, pole))], corner.name)

    # area
    devices, capacitors = analog_area()
    print(f"analog area: devices {devices:.1f} um2, loop and bias filter capacitors {capacitors:.1f} um2 at "
          f"{CAP_DENSITY * 1e15:.0f} fF/um2")
    print(f"analog_area_um2 = {devices + capacitors:.1f}")

    # the logic's RTL around the model at this corner's parameters
    index = SPREAD.index(min(SPREAD, key=lambda factor: abs(factor - own_res)))
    parameters = loop_model.LoopParameters(
        f_ref=F_REF, icp_unit=icp_units[SPREAD[index]], r=R_NOMINAL * own_res, c1=C1_NOMINAL * own_cap,
        c2=C1_NOMINAL * own_cap / SPACING, band_vdiff=list(blocks.VDIFF_POINTS), band_freq=maps[SPREAD[index]],
        div_delay=delay, pfd_reset=reset, v2i_pole=pole, vdiff_limit=VDIFF_LIMIT,
        lockdet_window=(windows["late"] + windows["early"]) / 2, lockdet_late=windows["late"],
        lockdet_early=windows["early"], tap_volts=(taps[0] - taps[1]) / 2, corner=corner_key)
    print(f"cpu: {corner.cpu:.0f} s of block measurements and analysis at {corner.name}")

    # A missing runner or a case without lock leaves its figure unprinted, so its row fails as not measured,
    # while the rows above are still read.
    try:
        results, case_files = run_logic(corner, parameters, corner_key)
    except SimulationFailed as failure:
        print(f"lock_us and relock_us not measured: {failure}")
        print(f"model bench: lock_us and relock_us not measured: {failure}", file=sys.stderr)
        print(f"cpu: {corner.cpu:.0f} s at {corner.name}")
        return
    worst, misses = logic_figures(results, [path.stem for path in case_files])
    for key in ("lock_us", "relock_us"):
        missed = [miss for miss in misses if miss.startswith("model_lock" if key == "lock_us" else "model_relock")]
        if missed:
            print(f"{key} not measured, cases without a lock: " + "; ".join(missed))
            print(f"model bench: {key} not measured: " + "; ".join(missed), file=sys.stderr)
        elif key in worst:
            print(f"worst {key.split('_')[0]} at {worst[key][1]}")
            print(f"{key} = {worst[key][0]:.3f}")
    print(f"cpu: {corner.cpu:.0f} s at {corner.name}")
