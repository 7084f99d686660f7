#!/usr/bin/env python3
"""pohaku-ring loop testbench: find the preset for 4.8 GHz on the corner's own VCO, then run the whole PLL."""

import argparse
import itertools
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# blocks imports this script as pll; run as a script, it must find this copy and its SimulationFailed
if __name__ == "__main__":
    sys.modules.setdefault("pll", sys.modules[__name__])

ROOT = Path(__file__).resolve().parent.parent
F_REF = 300e6
T_REF = 1 / F_REF
N = 16
F_TARGET = N * F_REF
TAIL = 300e-9
HOLD_CYCLES = 90
SETTLED_CYCLES = 30
# The run pauses at FIRST_SEGMENT, then stops AFTER_LOCK past the lock edge found so far. The spur
# and power window is the last TAIL of the hold. Each pause judges the lock edge again on the whole
# run so far and goes on to exactly AFTER_LOCK past it if it moved, so two spare cycles only cover the
# rounding of the stop time.
FIRST_SEGMENT = 500e-9
SPARE_CYCLES = 2
AFTER_LOCK = (HOLD_CYCLES + SPARE_CYCLES) * T_REF
EXTENSION = 150e-9
RUN_LIMIT = 2e-6
PHASE_STEP = 1e-9
# A step this small is taken from lock, STEP_AT after the first reference edge, and the run then fits fc to
# the response over STEP_RESPONSE.
SMALL_STEP = 100e-12
STEP_AT = 250e-9
STEP_RESPONSE = 400e-9
STEP_BEFORE = 20
DIV_RELEASE = 2e-9
# the bench's hold on FST and SLW opens here, before the divider leaves reset
HOLD_RELEASE = 1.5e-9
FIRST_EDGE_RUN = 8e-9
# the start run pauses this long after the release, and again each time until the divider's first edge
EDGE_WAIT = 0.5e-9
VDIFF_LIMIT = 0.2
KIT_BUFFER = "BUFx4_ASAP7_75t_R"
STEP = 1 / (F_TARGET * 50)
START_BAND = 5
VCO_FIRST_RISE = 5
VCO_CYCLES = 8
VCO_SHORT_RUN = 4.5e-9
VCO_LONG_RUN = 12e-9
OUTBUF_CLOCK_FINS = 8
SAVED = ("v(ref_in)", "v(div_out)", "v(clk_out)", "i(vdd)", "v(xpll.fst)", "v(xpll.slw)")
OUTBUF_JUNCTIONS = "asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07"
# the bias, the oscillator and its two converters as the chip joins them; each bench adds its own loads
OSCILLATOR = (
    "xbias vdd 0 pd iref_cp iref_vco bias",
    "Rcp_load vdd iref_cp 20k",
    "xvco vdd 0 pd fst slw band0 band1 band2 iref_vco vco_p vco_n vco",
    "xc2c_div vdd 0 vco_p vco_n clk_div c2c",
    "xc2c_out vdd 0 vco_p vco_n clk_vco c2c",
)

# Nodes behind the oscillator bias's filters. A run from uic would take microseconds to charge them, so each
# run starts them from an operating point of the bias (bias_preset).
FILTERED_NODES = ("irefl", "nbias_raw", "nbias", "timer")

# ngspice's own words for a run that went wrong; an ASAP7 abort can still exit 0
FAILED = re.compile(r"(?mi)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|singular matrix|"
                    r"too (few|many) parameters|unable to open|no such (vector|command)|is not a valid")


class SimulationFailed(Exception):
    pass


class Corner:
    """What signoff gives a command bench: the corner's header, the cells' netlist and a folder to work in."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.name = os.environ.get("SIGNOFF_CORNER", "unnamed")
        except KeyError as missing:
            sys.exit(f"pll.py runs as a signoff command bench; {missing} is not set")
        self.cpu = 0.0
        self.stand_ins = set()

    def includes(self, *parents):
        """The corner, the leaf cells, and the parents; a stand-in replaces a parent by its behavioural model."""
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / "cells" / (name + ".sp")}"' for name in parents if name not in self.stand_ins]
        if self.stand_ins & set(parents):
            lines.append(f'.include "{ROOT / "benches" / "behavioural.sp"}"')
        return "\n".join(lines)

    def simulate(self, name, deck, outputs=()):
        """Run one deck in the corner's folder; a failed run raises, whatever ngspice's exit code."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        started = time.process_time()
        before = os.times()
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        after = os.times()
        self.cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        self.cpu += time.process_time() - started
        log.write_text(done.stdout + done.stderr)
        text = done.stdout + done.stderr
        if done.returncode != 0 or FAILED.search(text):
            match = FAILED.search(text)
            raise SimulationFailed(f"{name}: ngspice failed ({match[0].strip() if match else f'exit {done.returncode}'}); see {log}")
        missing = [output for output in outputs if not (self.folder / output).exists()]
        if missing:
            raise SimulationFailed(f"{name}: ngspice wrote no {', '.join(missing)}; see {log}")
        return text

    def simulate_in_segments(self, name, deck, save, first_stop, next_stop, saved=SAVED, setup=""):
        """Run one deck in ngspice's pipe mode, pausing at each stop to write saved to save; next_stop(waves) gives the next or None.

        setup holds ngspice commands sent ahead of the first segment.
        """
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log_path = self.folder / f"{name}.log"
        started = time.process_time()
        before = os.times()
        with open(log_path, "w") as log:
            process = subprocess.Popen(["ngspice", "-p", path.name], cwd=self.folder, stdin=subprocess.PIPE,
                                       stdout=log, stderr=subprocess.STDOUT, text=True)
            try:
                waves = self._segments(process, name, save, first_stop, next_stop, log_path, saved, setup)
                process.stdin.write("quit\n")
                process.stdin.close()
                process.wait(timeout=120)
            finally:
                if process.poll() is None:
                    process.kill()
                    process.wait()
        after = os.times()
        self.cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        self.cpu += time.process_time() - started
        return waves

    def _segments(self, process, name, save, stop, next_stop, log_path, saved, setup):
        commands = setup + "set wr_singlescale\nset wr_vecnames\n"
        analysis = "run"
        segment = 0
        while True:
            segment += 1
            flag = self.folder / f"{name}.segment{segment}"
            flag.unlink(missing_ok=True)
            (self.folder / save).unlink(missing_ok=True)
            commands += f"delete all\nstop when time > {stop}\n{analysis}\nwrdata {save} {' '.join(saved)}\nrusage all\nshell touch {flag.name}\n"
            try:
                process.stdin.write(commands)
                process.stdin.flush()
            except BrokenPipeError:
                raise SimulationFailed(f"{name}: ngspice stopped before segment {segment}; see {log_path}") from None
            commands, analysis = "", "resume"
            while not flag.exists():
                if process.poll() is not None:
                    raise SimulationFailed(f"{name}: ngspice stopped in segment {segment}; see {log_path}")
                time.sleep(1)
            text = log_path.read_text()
            if FAILED.search(text):
                raise SimulationFailed(f"{name}: ngspice failed ({FAILED.search(text)[0].strip()}); see {log_path}")
            if not (self.folder / save).exists():
                raise SimulationFailed(f"{name}: ngspice wrote no {save}; see {log_path}")
            waves = measure.read_waveforms(self.folder / save)
            stop = next_stop(waves)
            print(f"{name} segment {segment}: {waves['time'][-1] * 1e9:.1f} ns, cpu {process_cpu(process.pid):.0f} s, "
                  + ("done" if stop is None else f"next stop {stop * 1e9:.1f} ns"), flush=True)
            if stop is None:
                return waves


def process_cpu(pid):
    """User and system CPU (s) of a running process, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def kit_buffer(folder):
    """Copy the kit's BUFx4 (its extracted netlist) into the run folder, to load the output as the customer will."""
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_R.sp"
    text = source.read_text()
    start = text.index(f"* Design:\t{KIT_BUFFER}\n")
    end = text.index(f"\n.ends", text.index(f".subckt {KIT_BUFFER} ")) + len("\n.ends")
    # the OSDI models take instance names that start with N, and no width beside nfin
    body = re.sub(r"(?m)^M(.*?) W=\S+", r"N\1", text[start:end])
    path = folder / "kit_buffer.sp"
    path.write_text(body + "\n")
    return path


_PRESETS = {}
# run names, unique across the threads of a bench that simulates seeds side by side
_PRESET_NAMES = itertools.count()


def node_lines(card, voltages):
    """.ic or .nodeset lines (card) that put each node of voltages at its value, eight to a line."""
    items = [f"v({node})={value:.6f}" for node, value in voltages.items()]
    return [f"{card} " + " ".join(items[start:start + 8]) for start in range(0, len(items), 8)]


def bias_preset(corner, parent="", netlist=None, cells=("vco_cell",) * 6, band=0, vdiff=0.0, common=None, params=(),
                supplies=("vdd",), vdd=None):
    """.ic lines of preset_voltages, for a run that starts with uic, and of the supply nets at vdd.

    Under uic a node without .ic enters every capacitor's initial charge at 0 V, so a filter capacitor to vdd
    would start with the supply's whole step across it and kick its line as vdd comes up in the first step.
    """
    voltages = preset_voltages(corner, parent, netlist, cells, band, vdiff, common, params, vdd)
    voltages.update({net: corner.vdd if vdd is None else vdd for net in supplies})
    return "\n".join(node_lines(".ic", voltages))


def preset_voltages(corner, parent="", netlist=None, cells=("vco_cell",) * 6, band=0, vdiff=0.0, common=None, params=(),
                    vdd=None):
    """Every node of bias and vco_bias, and the nets between them and the cells, at their operating point (V).

    parent is the path of the level that holds xbias and xvco (empty at the top, "xpll." in the whole loop).
    The operating point is of bias and vco_bias at the run's first band and Vdiff (common mode vdd/2 unless
    given), with the six stages held steered; cells names the stages' subcircuits, for a netlist that gives
    each stage its own copy, params the run's own .param lines (a res_factor apart from the corner's) and vdd a
    supply apart from the corner's (the common mode stays at the corner's vdd/2 unless given). The filtered lines would take microseconds to charge from zero under uic, the
    bias core's large mirrors about 10 ns, and the V2I's wide pair would couple its source's charging into
    FST and SLW, so a run from uic starts every one of these nodes here.
    """
    netlist = Path(netlist or corner.netlist)
    common = corner.vdd / 2 if common is None else common
    vdd = corner.vdd if vdd is None else vdd
    key = (netlist, tuple(cells), band, round(vdiff, 6), round(common, 6), tuple(params), round(vdd, 6))
    if key not in _PRESETS:
        lines = [f"* operating point of the oscillator bias at band {band}, Vdiff {vdiff * 1e3:+.1f} mV",
                 f'.include "{corner.header}"', f'.include "{netlist}"', *params,
                 f"Vdd vdd 0 {vdd}", f"Vfst fst 0 {common + vdiff / 2:.6f}", f"Vslw slw 0 {common - vdiff / 2:.6f}",
                 "Vpd pd 0 0", f"Vhigh high 0 {vdd}", f"Vlow low 0 {vdd - 0.25}"]
        lines += bits("band", band, 3, vdd)
        lines += ["xbias vdd 0 pd iref_cp iref_vco bias", "Rcp_load vdd iref_cp 20k",
                  "xvco_bias vdd 0 pd fst slw band0 band1 band2 iref_vco pbias pband0 pband1 pband2 tail vco_bias"]
        lines += [f"xstage{k} vdd 0 high low p{k} n{k} pbias tail pband0 pband1 pband2 {cell}"
                  for k, cell in enumerate(cells, start=1)]
        _PRESETS[key] = _solve_preset(corner, key, lines)
    renamed = {"xvco_bias.": f"{parent}xvco.xbias.", "xbias.": f"{parent}xbias.", "iref_vco": f"{parent}iref_vco",
               "tail": f"{parent}xvco.tail", "pbias": f"{parent}xvco.pbias", "pband": f"{parent}xvco.pband"}
    values = {}
    for node, value in _PRESETS[key].items():
        prefix = next(key for key in renamed if node.startswith(key))
        values[f"{renamed[prefix]}{node[len(prefix):]}"] = value
    return values


# The ways the preset's operating point is sought, in order. The bias core and the V2I have high-impedance
# nodes whose Newton steps at ff sometimes find no solution from ngspice's own start (gmin and source
# stepping fail too). Any of these that converges gives the same point to within a few uV, since shunts of
# 1 Gohm or more carry less than a pA and a nodeset only chooses where Newton starts; a nodeset from a
# point solved before comes first, as it also takes about a fifth of the Newton iterations.
PRESET_ATTEMPTS = (
    ("a nodeset from the nearest point solved before, shunts of 1 Tohm", "nodeset"),
    ("shunts of 1 Tohm", [".option rshunt=1e12"]),
    ("no shunts", []),
    ("shunts of 1 Gohm", [".option rshunt=1e9"]),
)
PRESET_NODE = re.compile(r"(?m)^((?:xbias|xvco_bias)\.\w+|iref_vco|tail|pbias|pband\d) = (\S+)$")


def _solve_preset(corner, key, circuit):
    """The operating point of one preset circuit, by the first of PRESET_ATTEMPTS that converges."""
    netlist, _, band, vdiff = key[:4]
    failures = []
    for how, options in PRESET_ATTEMPTS:
        if options == "nodeset":
            # solved points at the same corner, this netlist first, then the nearest band and Vdiff
            solved = [(other[0] != netlist, abs(other[2] - band), abs(other[3] - vdiff), index, values)
                      for index, (other, values) in enumerate(list(_PRESETS.items()))]
            if not solved:
                continue
            options = [".option rshunt=1e12"] + node_lines(".nodeset", min(solved)[-1])
        name = f"bias_preset_{next(_PRESET_NAMES)}"
        deck = circuit + options + [".control", "op", "print all", ".endc", ".end"]
        try:
            text = corner.simulate(name, "\n".join(deck) + "\n")
        except SimulationFailed as failure:
            failures.append(f"{how}: {failure}")
            continue
        found = {node: float(value) for node, value in PRESET_NODE.findall(text)}
        wanted = [f"xvco_bias.{node}" for node in FILTERED_NODES] + ["iref_vco", "tail", "pbias"]
        missing = [node for node in wanted if node not in found]
        if missing or not any(node.startswith("xbias.") for node in found):
            raise SimulationFailed(f"{name}: no operating point for {', '.join(missing) or 'the bias core'}")
        if failures:
            print(f"{name}: bias operating point at band {band}, Vdiff {vdiff * 1e3:+.1f} mV found with {how} "
                  f"(before: {'; '.join(failures)})", flush=True)
        return found
    raise SimulationFailed("no bias operating point: " + "; ".join(failures))


def bits(name, value, width, vdd):
    """Logic-held codes: each bit from a rail through the output resistance of a flip-flop."""
    lines = []
    for bit in range(width):
        level = vdd if (value >> bit) & 1 else 0
        lines.append(f"V{name}{bit} {name}{bit}_drive 0 {level}")
        lines.append(f"R{name}{bit} {name}{bit}_drive {name}{bit} 2k")
    return lines


def vco_deck(corner, band, vdiff, stop, common=None):
    """The vco at one band and Vdiff, loaded as in the loop: two converters, div2 and the output buffer's clock gates.

    common is the control's common mode, vdd/2 unless given."""
    vdd = corner.vdd
    common = vdd / 2 if common is None else common
    lines = [f"* vco at band {band}, Vdiff {vdiff:+.4f} V", corner.includes("vco"),
             f"Vdd vdd 0 {vdd}", f"Vfst fst 0 {common + vdiff / 2}", f"Vslw slw 0 {common - vdiff / 2}",
             "Vpd pd 0 0", "Vrst rst 0 0"]
    lines += bits("band", band, 3, vdd)
    lines += [
        *OSCILLATOR,
        "xdiv2 vdd 0 clk_div rst div_q div_qb div2",
        # the output buffer's clock input is 8 NMOS and 8 PMOS fins of gate; one inverter of that size stands for
        # its 130 instances, which would double the cost of each point
        f"Nclk_load_n clk_load clk_vco 0 0 nmos_rvt l=20n nfin={OUTBUF_CLOCK_FINS} {OUTBUF_JUNCTIONS}",
        f"Nclk_load_p clk_load clk_vco vdd vdd pmos_rvt l=20n nfin={OUTBUF_CLOCK_FINS} {OUTBUF_JUNCTIONS}",
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("iref_cp", "iref_vco", "vco_p", "vco_n", "clk_div", "clk_vco",
                                                          "div_q", "div_qb", "clk_load")]
    lines += [
        f".ic v(vco_p)={vdd} v(vco_n)={vdd - 0.25}",
        bias_preset(corner, band=band, vdiff=vdiff, common=common),
        # no operating point, as in the loop run: div2 has none at ff
        f".tran 1p {stop} 0 {STEP} uic",
        f".meas tran t_first when v(vco_p)=v(vco_n) rise={VCO_FIRST_RISE}",
        f".meas tran t_last when v(vco_p)=v(vco_n) rise={VCO_FIRST_RISE + VCO_CYCLES}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def vco_frequency(corner, band, vdiff, common=None):
    """Frequency over VCO_CYCLES cycles at the loop's own time step, in a run just long enough for them."""
    name = f"vco_b{band}_{'p' if vdiff >= 0 else 'm'}{abs(vdiff) * 1e3:04.0f}"
    if common is not None:
        name += f"_cm{common * 1e3:.0f}"
    for stop in (VCO_SHORT_RUN, VCO_LONG_RUN):
        text = corner.simulate(name, vco_deck(corner, band, vdiff, stop, common))
        times = {key: float(value) for key, value in re.findall(r"(?m)^(t_first|t_last)\s*=\s*(\S+)", text)}
        if len(times) == 2 and times["t_last"] > times["t_first"]:
            return VCO_CYCLES / (times["t_last"] - times["t_first"])
    raise SimulationFailed(f"{name}: the vco did not oscillate; see {corner.folder / (name + '.log')}")


def preset(corner):
    """The band whose mid-control frequency lies nearest the target, and the Vdiff that gives the target in it.

    Frequency rises with the band code, so the search walks from a middle band towards the target and stops
    once the target lies between two measured bands, measuring two or three bands instead of eight.
    """
    band = START_BAND
    centres = {band: vco_frequency(corner, band, 0.0)}
    step = 1 if centres[band] < F_TARGET else -1
    while 0 <= band + step < 8:
        band += step
        centres[band] = vco_frequency(corner, band, 0.0)
        if (centres[band] - F_TARGET) * step >= 0:
            break
    band = min(centres, key=lambda key: abs(centres[key] - F_TARGET))
    points = [(-0.1, vco_frequency(corner, band, -0.1)), (0.0, centres[band]), (0.1, vco_frequency(corner, band, 0.1))]
    volts, hertz = np.array(points).T
    fit = np.polyfit(volts, hertz, 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, F_TARGET])) if abs(root.imag) < 1e-12]
    inside = [root for root in roots if abs(root) <= VDIFF_LIMIT]
    if not inside:
        raise SimulationFailed(f"no band reaches {F_TARGET / 1e9:.2f} GHz within Vdiff of +-{VDIFF_LIMIT} V "
                               f"(band {band}: {centres[band] / 1e9:.3f} GHz at 0 V)")
    vdiff = min(inside, key=abs)
    kvco = np.polyval(np.polyder(fit), vdiff)
    return band, vdiff, kvco, centres, (volts, hertz)


def reference_source(vdd, first_ref, stop, step_at=None, step=0.0):
    """The reference's drive: a pulse train from first_ref, or a PWL whose edges from step_at on come step later."""
    half = T_REF / 2
    if step_at is None:
        return f"Vref ref_drive 0 pulse(0 {vdd} {first_ref} 20p 20p {half - 20e-12} {T_REF})"
    points = [(0.0, 0.0)]
    rise = first_ref
    while rise < stop:
        shifted = rise + (step if rise >= step_at else 0.0)
        points += [(shifted, 0.0), (shifted + 20e-12, vdd), (shifted + half, vdd), (shifted + half + 20e-12, 0.0)]
        rise += T_REF
    pairs = [f"{time:.9e} {level:g}" for time, level in points]
    lines = ["Vref ref_drive 0 pwl("] + ["+ " + " ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return "\n".join(lines) + ")"


def loop_deck(corner, band, vdiff, first_ref, stop, save=None, step_at=None, step=0.0):
    """The whole PLL; with no save file the deck has no control block, for a run in segments."""
    vdd = corner.vdd
    lines = [f"* whole PLL at N = {N}, band {band}, Vdiff {vdiff:+.4f} V", corner.includes("vco", "divider", "pll_top"),
             f'.include "{kit_buffer(corner.folder)}"',
             f"Vdd vdd 0 {vdd}", f"Vload vdd_load 0 {vdd}",
             reference_source(vdd, first_ref, stop, step_at, step), "Rref ref_drive ref_in 100",
             f"Vdiv_rst div_rst_drive 0 pwl(0 {vdd} {DIV_RELEASE} {vdd} {DIV_RELEASE + 20e-12} 0)", "Rdiv_rst div_rst_drive div_rst 2k"]
    for name, level in (("pd", 0), ("preset", 0), ("hold", 0), ("bypass", 0), ("out_en", vdd), ("osc_off", 0)):
        lines += [f"V{name} {name}_drive 0 {level}", f"R{name} {name}_drive {name} 2k"]
    lines += bits("icp", 2 * N, 6, vdd) + bits("band", band, 3, vdd) + bits("m", N // 2 - 1, 3, vdd)
    lines += [
        "xpll vdd 0 ref_in pd preset 0 0 hold icp0 icp1 icp2 icp3 icp4 icp5 band0 band1 band2 m0 m1 m2 div_rst bypass out_en osc_off "
        "clk_out div_out early late pll_top",
        "Cload clk_out 0 10f",
        f"xload 0 vdd_load clk_out load_out {KIT_BUFFER}",
        "Cload_out load_out 0 1f",
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("ref_in", "div_out", "clk_out", "early", "late", "div_rst")]
    fst, slw = vdd / 2 + vdiff / 2, vdd / 2 - vdiff / 2
    # The V2I's wide input pair has internal nodes that .ic cannot reach, and their first steps from zero under
    # uic kick FST and SLW by up to 0.2 V. The bench therefore holds both at the preset through 1 ohm until
    # HOLD_RELEASE, before the divider leaves reset, and then opens the hold to 1 Tohm.
    lines += [
        f"Vhold_fst hold_fst 0 {fst:.6f}", f"Vhold_slw hold_slw 0 {slw:.6f}",
        f"Vhold_gate hold_gate 0 pwl(0 1 {HOLD_RELEASE:.4e} 1 {HOLD_RELEASE + 20e-12:.4e} 0)",
        "Shold_fst hold_fst xpll.fst hold_gate 0 hold_switch", "Shold_slw hold_slw xpll.slw hold_gate 0 hold_switch",
        ".model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12",
    ]
    lines += [
        f".ic v(xpll.fst)={fst} v(xpll.slw)={slw} v(xpll.xlpf.zero)={fst} v(xpll.up)=0 v(xpll.dn)=0",
        f".ic v(xpll.vco_p)={vdd} v(xpll.vco_n)={vdd - 0.25}",
        bias_preset(corner, "xpll.", band=band, vdiff=vdiff),
        # The ring and the logic it clocks have no DC state that ngspice can find (gmin and source stepping fail),
        # so the run starts from the preset voltages above, as after a power-up, with no operating point.
        f".save {' '.join(SAVED)}",
        # KLU in place of the default sparse solver; the loop simulation time note has what it saved
        ".option klu",
        f".tran 1p {stop} 0 {STEP} uic",
    ]
    if save:
        lines += [".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {save} {' '.join(SAVED)}", ".endc"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def first_divided_edge(corner, band, vdiff):
    """A short run with the reference held low: when the divider's first edge comes after its reset.

    The run stops at the first pause that holds that edge, a little after it.
    """
    def edges(waves):
        rises = measure.crossings(waves["time"], waves["v(div_out)"], corner.vdd / 2, "rise")
        return rises[rises > DIV_RELEASE]

    def next_stop(waves):
        end = waves["time"][-1]
        if len(edges(waves)) or end >= FIRST_EDGE_RUN - STEP:
            return None
        return min(end + EDGE_WAIT, FIRST_EDGE_RUN)

    deck = loop_deck(corner, band, vdiff, 1.0, FIRST_EDGE_RUN)
    found = edges(corner.simulate_in_segments("loop_start", deck, "loop_start.txt", DIV_RELEASE + EDGE_WAIT, next_stop))
    if not len(found):
        raise SimulationFailed(f"the divider gave no edge within {FIRST_EDGE_RUN * 1e9:.0f} ns of its start")
    return found[0]


def plot(path, ref_times, errors, waves, start, lock, corner, model_times=None, model_errors=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    upper.plot((ref_times - start) * 1e9, errors * 1e12, ".", markersize=2, label="transistors")
    if model_errors is not None:
        upper.plot((model_times - start) * 1e9, model_errors * 1e12, linewidth=1, label="loop model")
    upper.set_ylabel("divided - reference (ps)")
    upper.legend(fontsize=8, markerscale=4)
    if lock is not None:
        for axis in (upper, lower):
            axis.axvline((lock - start) * 1e9, color="grey", linestyle=":")
    step = max(1, len(waves["time"]) // 4000)
    lower.plot((waves["time"][::step] - start) * 1e9, (waves["v(xpll.fst)"] - waves["v(xpll.slw)"])[::step] * 1e3)
    lower.set_ylabel("Vdiff (mV)")
    lower.set_xlabel("time from the first reference edge (ns)")
    source = "schematic" if model_errors is None else "schematic and loop model"
    upper.set_title(f"pohaku-ring lock at N = {N}, {corner} ({source})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def loop(corner, run_limit=RUN_LIMIT, phase_step=PHASE_STEP):
    band, vdiff, kvco, centres, curve = preset(corner)
    print("vco at Vdiff 0: " + ", ".join(f"band {key} {value / 1e9:.3f} GHz" for key, value in sorted(centres.items())))
    print(f"preset: band {band}, Vdiff {vdiff * 1e3:+.1f} mV, Kvco {kvco / 1e9:.2f} GHz/V")
    print(f"cpu: {corner.cpu:.0f} s after the preset")

    model = model_start(corner, band, vdiff, curve, phase_step)
    print(f"cpu: {corner.cpu:.0f} s after the model's block measurements")

    divided = first_divided_edge(corner, band, vdiff)
    if abs(phase_step) < SMALL_STEP:
        # A small step is taken from lock: the run starts on the divided edge and the reference's edges move
        # by the step once the start's common mode and bias have settled.
        first_ref = divided
        step_at = first_ref + STEP_AT
        limit = step_at + run_limit
        deck = loop_deck(corner, band, vdiff, first_ref, limit, step_at=step_at, step=phase_step)
        first_stop = step_at + STEP_RESPONSE
        stops = lambda waves: None if waves["time"][-1] >= first_stop - STEP else first_stop
    else:
        first_ref = divided + phase_step
        step_at = None
        limit = first_ref + run_limit
        deck = loop_deck(corner, band, vdiff, first_ref, limit)
        first_stop = first_ref + min(FIRST_SEGMENT, run_limit)
        stops = lambda waves: next_stop(corner, waves, limit)
    waves = corner.simulate_in_segments("loop", deck, "loop.txt", first_stop, stops)
    report(corner, waves, model, phase_step, step_at)


def next_stop(corner, waves, limit):
    """Where the run should pause next: AFTER_LOCK past the lock edge, judged on the run so far."""
    end = waves["time"][-1]
    if end >= limit - STEP:
        return None
    edges = {name: measure.crossings(waves["time"], waves[name], corner.vdd / 2, "rise") for name in ("v(ref_in)", "v(div_out)")}
    try:
        # the output frequency is judged once, on the whole run; here the phase alone places the lock edge
        lock = measure.lock_time(edges["v(ref_in)"], edges["v(div_out)"], end, 0.0, hold_cycles=SETTLED_CYCLES)
    except ValueError:
        lock = None
    if lock is None:
        return min(end + EXTENSION, limit)
    wanted = lock + AFTER_LOCK
    if wanted <= end:
        return None
    return min(wanted, limit)


def model_start(corner, band, vdiff, curve, phase_step=PHASE_STEP):
    """The loop model with this corner's band curve, filter, pump current, PFD reset and divider delay.

    The model starts from the transistor run's state. A failure here is printed and leaves out
    step_error_pct alone, so the transistor figures still stand.
    """
    try:
        import blocks
        import loop_model

        volts, hertz = curve
        base = loop_model.nominal(corner.name)
        table = [list(np.interp(volts, base.band_vdiff, row)) for row in base.band_freq]
        table[band] = list(hertz)
        res_factor, cap_factor = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("RES_FACTOR", "CAP_FACTOR"))
        icp_unit = blocks.pump_current(corner)[0]
        reset = blocks.pfd_reset(corner)
        delay, _ = blocks.divider_delay(corner, band)
        params = loop_model.LoopParameters(
            f_ref=F_REF, icp_unit=icp_unit, r=17.5e3 * res_factor, c1=5.7e-12 * cap_factor,
            c2=5.7e-12 * cap_factor / 21, band_vdiff=list(volts), band_freq=table, div_delay=delay,
            pfd_reset=reset, v2i_pole=base.v2i_pole, vdiff_limit=VDIFF_LIMIT,
            lockdet_window=base.lockdet_window, corner=corner.name)
    except (ImportError, KeyError, ValueError, SimulationFailed) as failure:
        print(f"model: not set up ({type(failure).__name__}: {failure}), so no step_error_pct")
        return None
    (corner.folder / "loop_model.json").write_text(params.to_json())
    print(f"model: Icp {icp_unit * 1e6:.3f} uA a code step, PFD reset {reset * 1e12:.1f} ps, "
          f"divider delay {delay * 1e12:.1f} ps, band {band} measured at Vdiff " + ", ".join(f"{v:+.2f}" for v in volts))
    model = lambda cycles: loop_model.trajectory(params, N, band, vdiff, -phase_step, cycles)
    model.params, model.band, model.vdiff = params, band, vdiff
    return model


def report(corner, waves, model=None, phase_step=PHASE_STEP, step_at=None):
    """Lock time, output frequency, spur, power, the control's common mode and the model's agreement of one run."""
    vdd, time_points = corner.vdd, waves["time"]
    ref_edges = measure.crossings(time_points, waves["v(ref_in)"], vdd / 2, "rise")
    div_edges = measure.crossings(time_points, waves["v(div_out)"], vdd / 2, "rise")
    ref_times, errors = measure.phase_errors(ref_edges, div_edges)
    start = ref_edges[0]

    # the last point stands for the stop time, which wrdata prints rounded
    end = time_points[-1]
    frequency = measure.carrier_frequency(time_points, waves["v(clk_out)"], vdd / 2, end - TAIL, end)
    frequency_error = measure.frequency_error_ppm(frequency, F_TARGET)
    lock = measure.lock_time(ref_edges, div_edges, end, frequency_error)
    judged, counts = measure.divided_edge_counts(ref_edges, div_edges, end)
    print(f"phase offset: {errors[0] * 1e12:+.1f} ps at the first reference edge, settled "
          f"{measure.settled_offset(errors) * 1e12:+.2f} ps")
    print(f"divided edges: {np.count_nonzero(counts != 1)} of {counts.size} reference edges without exactly one")

    common = (waves["v(xpll.fst)"] + waves["v(xpll.slw)"]) / 2
    held = time_points >= start
    spur = measure.spur_dbc(time_points, waves["v(clk_out)"], F_REF, end - TAIL, end)
    power = measure.average_power(time_points, waves["i(vdd)"], vdd, end - TAIL, end)
    measured = measure.edge_errors(ref_edges, div_edges, end)
    # After a small step the model starts on the step's edge, from lock, and the transistors' offset before the
    # step is taken off both.
    first = 0 if step_at is None else int(np.searchsorted(ref_edges[:measured.size], step_at))
    offset = 0.0 if step_at is None else float(np.nanmean(measured[max(0, first - STEP_BEFORE):first]))
    compared = measured[first:] - offset
    predicted = None if model is None or compared.size < 2 else model(compared.size)
    plot(corner.folder / "lock.png", ref_times, errors, waves, start, lock, corner.name,
         ref_edges[first:measured.size], None if predicted is None else predicted + offset)
    print(f"run: {(end - start) * 1e9:.0f} ns from the first reference edge")
    print(f"cpu: {corner.cpu:.0f} s at {corner.name}")

    if lock is None:
        print("lock: none within the run")
    else:
        print(f"lock_ns = {(lock - start) * 1e9:.1f}")
    print(f"freq_error_ppm = {frequency_error:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cm_min_v = {common[held].min():.4f}")
    print(f"cm_max_v = {common[held].max():.4f}")

    if model is None:
        print("model: loop_model is not importable, so no step_error_pct")
        return
    if step_at is not None:
        print(f"step: {phase_step * 1e12:.1f} ps at reference edge {first}, offset before it {offset * 1e12:+.2f} ps")
    try:
        gap = measure.step_error_pct(compared, predicted, phase_step)
    except ValueError as failure:
        print(f"model: no comparison ({failure}), so no step_error_pct")
        return
    worst = int(np.argmax(np.abs(compared - predicted)))
    print(f"model: largest gap {(compared[worst] - predicted[worst]) * 1e12:+.1f} ps at reference edge {first + worst} "
          f"(transistors {compared[worst] * 1e12:+.1f} ps, model {predicted[worst] * 1e12:+.1f} ps)")
    print(f"step_error_pct = {gap:.2f}")
    if step_at is not None:
        step_fit(model, compared, predicted)


def step_gain(model):
    """The linear loop of the model's own parameters at its lock point, at the pump code 2N."""
    import linear

    params, band = model.params, model.band
    kvco = params.kvco(band, model.vdiff)
    return linear.LoopGain(icp=2 * N * params.icp_unit, kvco=kvco, n=N, r=params.r, c1=params.c1, c2=params.c2,
                           f_ref=params.f_ref, v2i_pole=params.v2i_pole, delay=1 / (2 * params.f_ref) + params.div_delay)


def step_fit(model, measured, predicted):
    """fc of the linear loop that fits each response to the small step, the transistors' and the model's."""
    import linear

    gain = step_gain(model)
    print(f"linear loop of the model: Icp {gain.icp * 1e6:.2f} uA, Kvco {gain.kvco / 1e9:.3f} GHz/V, fc "
          f"{gain.unity_gain() / 1e6:.3f} MHz, phase margin {gain.phase_margin():.2f} deg")
    figures = {}
    for label, errors in (("transistor", measured), ("model", predicted)):
        try:
            scale, fc, rms = linear.fit_step(errors, gain)
        except ValueError as failure:
            print(f"step fit of the {label} response failed: {failure}")
            return
        figures[label] = fc
        print(f"step fit, {label}: loop gain x{scale:.3f} of the model's, fc {fc / 1e6:.3f} MHz, rms residual "
              f"{rms * 1e12:.2f} ps over {errors.size} reference edges")
    print(f"step_fc_mhz_transistor = {figures['transistor'] / 1e6:.3f}")
    print(f"step_fc_mhz_model = {figures['model'] / 1e6:.3f}")
    print(f"step_fc_ratio = {figures['transistor'] / figures['model']:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop", "model"])
    parser.add_argument("--stand-in", default="", help="bench-only: parents replaced by behavioural models (vco, divider)")
    parser.add_argument("--run-limit", type=float, default=RUN_LIMIT, help="bench-only: longest loop run (s)")
    parser.add_argument("--phase-step", type=float, default=PHASE_STEP,
                        help=f"bench-only: reference edge after the divided edge at the start (s); under "
                             f"{SMALL_STEP * 1e12:.0f} ps the run fits the small-signal fc")
    arguments = parser.parse_args()
    corner = Corner()
    corner.stand_ins = {name for name in arguments.stand_in.split(",") if name}
    if corner.stand_ins - {"vco", "divider"}:
        parser.error("--stand-in takes vco and divider only")
    try:
        if arguments.bench == "model":
            import model_bench
            model_bench.model(corner)
        else:
            loop(corner, arguments.run_limit, arguments.phase_step)
    except (SimulationFailed, ValueError) as failure:
        print(f"{arguments.bench} bench failed: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
