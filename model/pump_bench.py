#!/usr/bin/env python3
"""pump testbench: static phase error and pump current of pfd, cp and lpf over fixed mismatch seeds, and the idle drift of Vdiff."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

PERIOD = 1 / 300e6
FIRST_EDGE = 2e-9
CYCLES = 2
SETTLE_CYCLES = 4
OFFSETS = (-15e-12, 15e-12)
SEEDS = range(1, 31)
CODE = 32
IDLE_START = 5e-9
IDLE_STOP = 205e-9
IDLE_VDIFF = 0.1
HELD = {"fst", "slw", "fst_pin", "slw_pin", "xlpf.zero"}
PULSE_WINDOW = (-10e-12, 90e-12)
PULSE_STEP = 2e-12
LONGEST_STEP = 100e-12
RETRY_STEPS = (10e-12, 5e-12)
IDLE_STEP = 1e-9
START_RUN = 1e-12
# A run that ended on a clock edge, with a grid point there, once stopped on a zero time step, so each run ends
# this long after its last window and clear of the next edge.
RUN_TAIL = 100e-12
# Runs at zero offset, whose clocks fell together, stopped at ff on a time step too small within the falling edge, so
# there the divided clock falls this much later. The PFD acts on rising edges only.
FALL_SKEW = 5e-12
SETTLED_STEP = 50e-6
TRUSTED_REACH = 2e-3
LOAD_CELLS = ("vco_bias",)
# gate capacitance of the ring's six stages on the lines vco_bias drives, held steered at vdd/2 and tt
RING_LOAD = {"pbias": 204e-15, "tail": 208e-15, "pband0": 41e-15, "pband1": 82e-15, "pband2": 164e-15}

# ngspice's own words for a run that went wrong; an ASAP7 abort can still exit 0
FAILED = re.compile(r"(?mi)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|(?<!warning: )singular matrix|"
                    r"too (few|many) parameters|unable to open|no such (vector|command)|is not a valid")
FINFET = re.compile(r"(?i)^N\S*\s.*\bnfin=(\d+)")
SUBCIRCUIT = re.compile(r"(?i)^\.subckt\s+(\S+)")


class SimulationFailed(Exception):
    pass


# measurements

def mismatch_netlist(text, sigma, rng, nominal=()):
    """The netlist with delvtrand = sigma/sqrt(nfin) times a normal draw on every FinFET, in file order, except in
    the subcircuits named in nominal, which take no draw."""
    lines = []
    skipped = {name.lower() for name in nominal}
    inside = None
    for line in text.splitlines():
        opened = SUBCIRCUIT.match(line)
        if opened:
            inside = opened[1].lower()
        elif re.match(r"(?i)^\.ends\b", line):
            inside = None
        found = FINFET.match(line)
        if found and inside not in skipped:
            shift = sigma / math.sqrt(int(found[1])) * rng.standard_normal()
            body, mark, comment = line.partition(" $ ")
            line = f"{body} delvtrand={shift:.6e}{mark}{comment}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    rows = Path(path).read_text().split("\n")
    header = rows[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    data = np.array([[float(word) for word in row.split()] for row in rows[1:] if row.strip()])
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise ValueError(f"{path}: garbled or empty data")
    return {name: data[:, header.index(name)] for name in names}


def _sample(time, value, instant):
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"{instant:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(instant, time, value))


def cycle_charge(time, current_fst, current_slw, start, stop):
    """Differential charge (C) delivered into FST and out of SLW between start and stop, by trapezoids."""
    time = np.asarray(time, dtype=float)
    differential = (np.asarray(current_fst, dtype=float) - np.asarray(current_slw, dtype=float)) / 2
    if len(time) < 2 or np.any(np.diff(time) < 0) or not np.all(np.isfinite(differential)):
        raise ValueError("the currents are not a finite waveform in time order")
    if stop <= start:
        raise ValueError("the window is empty")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([_sample(time, differential, start)], differential[inside], [_sample(time, differential, stop)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def _charge_line(offsets, charges):
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if len(offsets) != len(charges) or len(offsets) < 2 or len(set(offsets.tolist())) < 2:
        raise ValueError("need charges at two or more distinct offsets")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("an offset or a charge is not finite")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise ValueError("the charge does not rise with the offset, so the pump has no gain there")
    return float(slope), float(intercept)


def zero_offset(offsets, charges):
    """Offset at which the net charge per cycle is zero, from a straight line through the points."""
    slope, intercept = _charge_line(offsets, charges)
    return -intercept / slope


def pump_current(offsets, charges):
    """Pump current (A) seen by the loop: the slope of the net charge per cycle against the edge offset."""
    return _charge_line(offsets, charges)[0]


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("no finite values to take the worst of")
    return max(values, key=abs)


def sigma_pct(values, reference=None):
    """Standard deviation of the values in % of the reference, by default of their own mean."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need two or more finite values for a spread")
    reference = float(np.mean(values)) if reference is None else float(reference)
    if not math.isfinite(reference) or reference <= 0:
        raise ValueError(f"the reference {reference:g} is not a positive number")
    return float(100 * np.std(values) / reference)


def pulse_grid(first_edge, period, stop, window=PULSE_WINDOW, step=PULSE_STEP):
    """Instants every step through the window around each reference edge before stop, as a PWL of alternating 0 and 1 mV."""
    if not (period > 0 and step > 0 and window[1] > window[0] and stop > first_edge):
        raise ValueError("the grid needs a positive period and step, a window and a stop after the first edge")
    instants = []
    edge = first_edge
    while edge + window[0] < stop:
        count = int(round((window[1] - window[0]) / step))
        instants += [edge + window[0] + k * step for k in range(count + 1) if edge + window[0] + k * step <= stop]
        edge += period
    if not instants or instants[0] <= 0:
        raise ValueError("the first window starts before the run")
    return "pwl(0 0 " + " ".join(f"{instant:.6e} {1e-3 * (k % 2):g}" for k, instant in enumerate(instants)) + ")"


def current_spread(currents, nominal):
    """Sigma, least and greatest of the seeds' pump currents, each in % of the nominal devices' current."""
    currents = np.asarray(currents, dtype=float)
    nominal = float(nominal)
    if not math.isfinite(nominal) or nominal <= 0:
        raise ValueError(f"the nominal current {nominal:g} is not a positive number")
    if len(currents) < 2 or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError("need two or more positive finite currents for a spread")
    return sigma_pct(currents, nominal), float(100 * currents.min() / nominal), float(100 * currents.max() / nominal)


def settled_value(samples, settled_step=SETTLED_STEP):
    """Limit of samples that approach it geometrically, one a cycle (Aitken's extrapolation of the last three); samples
    whose last two steps are both within settled_step have settled at the last."""
    samples = [float(value) for value in samples]
    if len(samples) < 3 or not all(math.isfinite(value) for value in samples):
        raise ValueError("need three or more finite samples to extrapolate")
    first, second, third = samples[-3:]
    step, next_step = second - first, third - second
    if next_step == 0 or (abs(step) <= settled_step and abs(next_step) <= settled_step):
        return third
    if step == 0 or next_step / step <= 0 or next_step / step >= 1:
        raise ValueError("the samples do not approach a limit geometrically")
    return third - next_step ** 2 / (next_step - step)


def zero_step_level(first, second, reach=3 * TRUSTED_REACH):
    """Level at which the step per cycle would be zero, through the last step of each of two runs (a secant), and no
    further than reach from the later run's last sample."""
    points = []
    for samples in (first, second):
        samples = [float(value) for value in samples]
        if len(samples) < 2 or not all(math.isfinite(value) for value in samples):
            raise ValueError("each run needs two or more finite samples")
        points.append(((samples[-1] + samples[-2]) / 2, samples[-1] - samples[-2]))
    (level, step), (other_level, other_step) = points
    if other_step == step or other_level == level:
        raise ValueError("the two runs end on the same step, so they give no crossing")
    crossing = level - step * (other_level - level) / (other_step - step)
    if abs(crossing - [float(value) for value in second][-1]) > reach:
        raise ValueError(f"the step crosses zero at {crossing:.4f} V, beyond reach of the runs")
    return crossing


def operating_voltage(text, node):
    """One node voltage from ngspice's print after an operating point; a missing or repeated value is an error."""
    found = re.findall(rf"(?m)^v\({re.escape(node)}\) = (\S+)$", text)
    if len(found) != 1:
        raise ValueError(f"the operating point printed {len(found)} values of v({node})")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"v({node}) = {found[0]} is not a voltage")
    return value


def slope_between(time, value, start, stop):
    """Mean slope of a waveform between two instants."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if stop <= start:
        raise ValueError("the window is empty")
    return (_sample(time, value, stop) - _sample(time, value, start)) / (stop - start)


# benches

class Corner:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.sigma = float(os.environ["SIGNOFF_SIGMA_VT1"])
        except KeyError as missing:
            sys.exit(f"pump_bench.py runs as a signoff command bench; {missing} is not set")
        self.cpu = 0.0

    def simulate(self, name, deck, outputs):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        before = os.times()
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        after = os.times()
        self.cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        text = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(text)
        match = FAILED.search(text)
        if done.returncode != 0 or match:
            raise SimulationFailed(f"{name}: ngspice failed ({match[0].strip() if match else f'exit {done.returncode}'})")
        missing = [output for output in outputs if not (self.folder / output).exists()]
        if missing:
            raise SimulationFailed(f"{name}: ngspice wrote no {', '.join(missing)}")
        return text


def deck(corner, netlist, name, offset, clocks=True, vdiff=0.0, stop=None, step=LONGEST_STEP, nodesets=(),
         start=False, settle=False, common=None):
    """pfd, cp and lpf with the bias, real-edged clocks, the lock detector's input on UP and DN and vco_bias's V2I on FST and SLW."""
    vdd = corner.vdd
    half = vdd / 2
    middle = half if common is None else common
    lines = [f"* pump at code {CODE}, divided edge {offset * 1e12:+.1f} ps", f'.include "{corner.header}"', f'.include "{netlist}"',
             ".option method=trap minbreak=1e-15 rshunt=1e12", f"Vdd vdd 0 {vdd}"]

    # code bits and static controls from the logic's 2 kOhm
    for bit in range(6):
        lines += [f"Vicp{bit} icp{bit}_drive 0 {vdd if (CODE >> bit) & 1 else 0}", f"Ricp{bit} icp{bit}_drive icp{bit} 2k"]
    lines += ["Vctl ctl 0 0", "Rpd ctl pd 2k", "Rpreset ctl preset 2k", "Rhold ctl hold 2k"]
    # the band bits only steer the band DAC into the ring's tail line, so band 0 loads FST and SLW as any band does
    lines += [f"Rband{bit} ctl band{bit} 2k" for bit in range(3)]

    # clocks from pulse sources through 100 Ohm into 4-fin inverters
    for clock, delay in (("ref", 0.0), ("div", offset)) if not settle else ():
        if clocks:
            width = PERIOD / 2 - 20e-12 + (FALL_SKEW if clock == "div" and offset == 0 else 0)
            source = f"pulse({vdd} 0 {FIRST_EDGE + delay:.6e} 20p 20p {width:.6e} {PERIOD:.6e})"
        else:
            source = f"{vdd}"
        lines += [f"V{clock} {clock}_source 0 {source}", f"R{clock} {clock}_source {clock}_in 100",
                  f"N{clock}_p {clock} {clock}_in vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07",
                  f"N{clock}_n {clock} {clock}_in 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07"]

    # blocks, the pump's outputs through zero-volt ammeters
    lines += ["Xbias vdd 0 pd iref iref_vco bias",
              "Xpfd vdd 0 ref div hold up upb dn dnb pfd" if not settle else
              f"Vup up 0 {vdd}\nVupb upb 0 0\nVdn dn 0 {vdd}\nVdnb dnb 0 0",
              "Xcp vdd 0 pd up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 preset 0 0 iref fst_pin slw_pin cp",
              "Vfst_pin fst_pin fst 0", "Vslw_pin slw_pin slw 0",
              "Xlpf vdd 0 fst slw lpf"]

    # next stages: the lock detector's data inverters and the oscillator bias, whose V2I pair is biased by its own
    # sinks at 338 uA a side as in the loop
    lines += ["Xv2i vdd 0 pd fst slw band0 band1 band2 iref_vco pbias pband0 pband1 pband2 tail vco_bias"]
    for net in ("up", "dn"):
        lines += [f"N{net}_lock_n {net}_lock {net} 0 0 nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08",
                  f"N{net}_lock_p {net}_lock {net} vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08"]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("up", "upb", "dn", "dnb", "up_lock", "dn_lock", "fst", "slw", "iref",
                                                          "iref_vco", "fst_pin", "slw_pin", "pbias", "pband0", "pband1", "pband2",
                                                          "tail")]
    # Without the ring's gates on pbias and tail, vco_bias's replica loop rings at about 15 GHz at tt and ff. That
    # held the step near 7 ps between the pulses and stopped zero-offset runs at ff on a time step too small.
    lines += [f"Cring_{net} {net} 0 {value:.4g}" for net, value in RING_LOAD.items()]

    if settle:
        # UP and DN both on and Vdiff held at zero by a floating source, so the common mode goes where the
        # correction balances the sources against the sinks
        lines += ["Vsettle fst slw 0", f".nodeset v(fst)={half}"] + list(nodesets)
        return "\n".join(lines + [".control", "op", "print v(fst) v(slw)", "print all", ".endc", ".end"]) + "\n"

    fst, slw = middle + vdiff / 2, middle - vdiff / 2
    stop = stop if stop is not None else FIRST_EDGE + (CYCLES - 0.5) * PERIOD + RUN_TAIL
    if clocks and not start:
        # The pulses last 30 to 70 ps, and with a 10 ps step limit alone the solver took a few points in each,
        # which spread the slope by about 20 % at ff. PWL corners every 2 ps from just before each edge to the end
        # of its pulses force fine steps there. Each corner restarts the step small, which also carries the PFD's
        # reset, so the step between the windows may grow to 100 ps.
        lines += [f"Vgrid grid 0 {pulse_grid(FIRST_EDGE, PERIOD, stop)}", "Rgrid grid 0 1k"]
    lines += list(nodesets)
    # Both PFD states start clear; left to the operating point, a state can come up set and pump from t = 0.
    lines += [f".ic v(fst)={fst} v(slw)={slw} v(xlpf.zero)={fst} v(xpfd.state_up)={vdd} v(xpfd.state_dn)={vdd}",
              f".tran 1p {stop:.6e} 0 {step:.3e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {name}.txt {'all' if start else 'i(vfst_pin) i(vslw_pin) v(fst) v(slw)'}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def nominal_nodesets(corner):
    """Node voltages at the start of a run on nominal devices, as .nodeset lines that start each run's operating point.

    Left alone, every operating point took about a thousand iterations of gmin stepping, a third of a measuring run's
    CPU at ff, and the free PFD came up half set. From these nodes, with the PFD cleared as the runs' .ic does, a seed's
    operating point converges in a few iterations."""
    name = "nominal_start"
    try:
        corner.simulate(name, deck(corner, corner.netlist, name, 0.0, stop=START_RUN, start=True), [f"{name}.txt"])
        return start_nodesets(corner.folder / f"{name}.txt")
    except (SimulationFailed, ValueError):
        # the seeds then have one fallback less; the log stays in the run folder
        print(f"{name}: no nominal operating point to fall back on, see {name}.log", flush=True)
        return []


def nodeset_lines(text):
    """.nodeset lines from ngspice's 'print all' after an operating point, leaving out the held control nodes."""
    lines = []
    for node, value in re.findall(r"(?m)^(\S+) = (\S+)$", text):
        if "#" in node or "(" in node or node in HELD:
            continue
        lines.append(f".nodeset v({node})={float(value):.9e}")
    if not lines:
        raise ValueError("the nominal operating point printed no node voltages")
    return lines


def start_nodesets(path):
    """.nodeset lines from the first row of an ngspice wrdata file of every vector, leaving out held and internal nodes."""
    rows = Path(path).read_text().split("\n")
    header = rows[0].split()
    first = rows[1].split() if len(rows) > 1 else []
    if not header or header[0] != "time" or len(first) != len(header):
        raise ValueError(f"{path}: no start row under the vector names")
    return nodeset_lines("\n".join(f"{node} = {value}" for node, value in zip(header[1:], first[1:])))


def simulate_with_fallback(corner, name, make, nodesets):
    """Run a deck from the nominal start; where its operating point or its first steps fail, run it without those
    nodesets, then with finer steps."""
    attempts = [{"nodesets": nodesets}, {}] if nodesets else [{}]
    attempts += [{"nodesets": nodesets, "step": step} for step in RETRY_STEPS]
    failures = []
    for number, tries in enumerate(attempts):
        try:
            corner.simulate(name, make(tries), [f"{name}.txt"])
        except SimulationFailed as failure:
            failures.append(str(failure))
            log = corner.folder / f"{name}.log"
            if log.exists():
                log.rename(corner.folder / f"{name}_attempt{number + 1}.log")
            continue
        if number:
            # signoff reads ngspice's own words as a failure, so the earlier attempts stay in their logs
            how = f"a step of {tries['step'] * 1e12:g} ps" if "step" in tries else "without nodesets"
            print(f"{name}: ran on attempt {number + 1} ({how})", flush=True)
        return
    raise SimulationFailed("; ".join(failures))


def settled_common(corner, netlist, name, nodesets, settle_nodesets=()):
    """Common mode (V) at which the correction holds the pump with UP and DN on, from an operating point started at
    settle_nodesets where given (another seed's own), then at none, then at the nominal start of the runs."""
    attempts = [{"nodesets": settle_nodesets}] if settle_nodesets else []
    attempts += [{}] + ([{"nodesets": nodesets}] if nodesets else [])
    failures = []
    for number, tries in enumerate(attempts):
        try:
            text = corner.simulate(name, deck(corner, netlist, name, 0.0, settle=True, **tries), [])
            common = operating_voltage(text, "fst")
        except (SimulationFailed, ValueError) as failure:
            failures.append(str(failure))
            log = corner.folder / f"{name}.log"
            if log.exists():
                log.rename(corner.folder / f"{name}_attempt{number + 1}.log")
            continue
        if not 0 < common < corner.vdd:
            raise SimulationFailed(f"{name}: the common mode settled at {common:.4f} V, outside the supply")
        if number:
            how = "without nodesets" if not tries else "on the nominal start"
            print(f"{name}: ran on attempt {number + 1} ({how})", flush=True)
        return common
    raise SimulationFailed("; ".join(failures))


def common_samples(corner, netlist, name, start, nodesets):
    """Common mode (V) once a cycle over a short run at zero edge offset started at start."""
    stop = FIRST_EDGE + (SETTLE_CYCLES - 0.25) * PERIOD + RUN_TAIL
    simulate_with_fallback(corner, name, lambda tries: deck(corner, netlist, name, 0.0, common=start, stop=stop, **tries),
                           nodesets)
    waves = read_columns(corner.folder / f"{name}.txt", ["time", "v(fst)", "v(slw)"])
    common = (waves["v(fst)"] + waves["v(slw)"]) / 2
    # sampled a quarter period before each reference edge, where the pump idles
    return [_sample(waves["time"], common, FIRST_EDGE + cycle * PERIOD - PERIOD / 4) for cycle in range(1, SETTLE_CYCLES + 1)]


def locked_common(corner, netlist, name, start, nodesets):
    """Common mode (V) to which the pump settles at zero edge offset, from a short run started at start.

    The slope reads about 1 % high for each mV that a run starts below this level, because the correction then
    drives the sources. Where the run still creeps at the end (a seed at ff moved 0.1 mV a cycle and Aitken's limit
    lay 13 mV further on), a second run starts TRUSTED_REACH on, and the level is where the step per cycle of the
    two runs' last cycles crosses zero."""
    samples = common_samples(corner, netlist, name, start, nodesets)
    try:
        settled = settled_value(samples)
    except ValueError:
        settled = None
    if settled is None or abs(settled - samples[-1]) > TRUSTED_REACH:
        toward = settled - samples[-1] if settled is not None else samples[-1] - samples[-2]
        probe = samples[-1] + math.copysign(TRUSTED_REACH, toward)
        settled = zero_step_level(samples, common_samples(corner, netlist, f"{name}_probe", probe, nodesets))
        print(f"{name}: the common mode still moved {(samples[-1] - samples[-2]) * 1e3:+.3f} mV a cycle, so a second run "
              f"from {probe * 1e3:.1f} mV places it at {settled * 1e3:.1f} mV", flush=True)
    if not 0 < settled < corner.vdd:
        raise SimulationFailed(f"{name}: the common mode extrapolates to {settled:.4f} V, outside the supply")
    return settled


def seed_error(corner, seed, base, nodesets, settle_nodesets=()):
    """Static phase error (s) of one mismatch seed, seed 0 being the nominal devices: the offset where the net charge
    of the last cycle is zero, with the run started at the seed's own settled common mode. settle_nodesets start the
    settling operating point (see settle_start)."""
    netlist = corner.folder / f"cells_seed{seed:02d}.spice"
    netlist.write_text(base if seed == 0 else mismatch_netlist(base, corner.sigma, np.random.default_rng(seed), LOAD_CELLS))
    # The operating point with UP and DN on starts a run at zero offset, whose common mode per cycle gives
    # the level the pulses settle to; the measuring runs start there.
    start = settled_common(corner, netlist, f"seed{seed:02d}_settle", nodesets, settle_nodesets)
    common = locked_common(corner, netlist, f"seed{seed:02d}_lock", start, nodesets)
    edge = FIRST_EDGE + (CYCLES - 1) * PERIOD
    charges = []
    for offset in OFFSETS:
        name = f"seed{seed:02d}_{'m' if offset < 0 else 'p'}{abs(offset) * 1e12:02.0f}ps"
        simulate_with_fallback(corner, name, lambda tries: deck(corner, netlist, name, offset, common=common, **tries),
                               nodesets)
        waves = read_columns(corner.folder / f"{name}.txt", ["time", "i(vfst_pin)", "i(vslw_pin)"])
        charges.append(cycle_charge(waves["time"], waves["i(vfst_pin)"], waves["i(vslw_pin)"], edge - PERIOD / 2, edge + PERIOD / 2))
    return zero_offset(OFFSETS, charges), charges, common


def settle_start(corner, seed=0):
    """.nodeset lines from one seed's settling operating point, which start the other seeds' ones in a few iterations
    instead of about a thousand of gmin stepping."""
    return nodeset_lines((corner.folder / f"seed{seed:02d}_settle.log").read_text())


def idle_drift(corner):
    """Drift of Vdiff (V/s) and of the common mode with both clocks stopped, so UP = DN = 0, on nominal devices."""
    name = "idle"
    corner.simulate(name, deck(corner, corner.netlist, name, 0.0, clocks=False, vdiff=IDLE_VDIFF, stop=IDLE_STOP, step=IDLE_STEP),
                    [f"{name}.txt"])
    waves = read_columns(corner.folder / f"{name}.txt", ["time", "v(fst)", "v(slw)"])
    vdiff = waves["v(fst)"] - waves["v(slw)"]
    common = (waves["v(fst)"] + waves["v(slw)"]) / 2
    return (slope_between(waves["time"], vdiff, IDLE_START, IDLE_STOP),
            slope_between(waves["time"], common, IDLE_START, IDLE_STOP))


def main():
    corner = Corner()
    started = time.process_time()
    base = corner.netlist.read_text()
    try:
        nodesets = nominal_nodesets(corner)
        settle_nodesets = ()
        errors = []
        currents = []
        commons = []
        for seed in (0, *SEEDS):
            error, charges, common = seed_error(corner, seed, base, nodesets, settle_nodesets)
            current = pump_current(OFFSETS, charges)
            label = f"seed {seed:2d}" if seed else "nominal"
            print(f"{label}: common mode {common * 1e3:6.1f} mV, static phase error {error * 1e12:+7.2f} ps, pump current "
                  f"{current * 1e6:6.2f} uA (charge {charges[0] * 1e15:+.3f} fC at {OFFSETS[0] * 1e12:+.0f} ps, "
                  f"{charges[1] * 1e15:+.3f} fC at {OFFSETS[1] * 1e12:+.0f} ps)", flush=True)
            if not seed:
                nominal = current
                settle_nodesets = settle_start(corner)
                continue
            errors.append(error)
            currents.append(current)
            commons.append(common - corner.vdd / 2)
        drift, common_drift = idle_drift(corner)
        spread, least, greatest = current_spread(currents, nominal)
    except (SimulationFailed, ValueError) as failure:
        print(f"pump: {failure}", file=sys.stderr)
        sys.exit(1)
    worst = worst_magnitude(errors)
    print(f"spe_max_ps = {abs(worst) * 1e12:.3f}")
    print(f"spe_worst_signed_ps = {worst * 1e12:.3f}")
    print(f"spe_sigma_ps = {np.std(errors) * 1e12:.3f}")
    print(f"icp_nominal_ua = {nominal * 1e6:.3f}")
    print(f"icp_min_ua = {min(currents) * 1e6:.3f}")
    print(f"icp_max_ua = {max(currents) * 1e6:.3f}")
    print(f"icp_sigma_pct = {spread:.2f}")
    print(f"icp_least_pct = {least:.2f}")
    print(f"icp_greatest_pct = {greatest:.2f}")
    print(f"cm_settled_min_mv = {min(commons) * 1e3:.2f}")
    print(f"cm_settled_max_mv = {max(commons) * 1e3:.2f}")
    print(f"hold_drift_uv_per_ns = {drift * 1e6 / 1e9:.5f}")
    print(f"hold_cm_drift_uv_per_ns = {common_drift * 1e6 / 1e9:.5f}")
    print(f"cpu_s = {corner.cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    main()
