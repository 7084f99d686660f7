#!/usr/bin/env python3
"""pohaku-ring start-up bench: pll_top on transistors from reset, with pll_ctrl's RTL in the loop through d_cosim."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import pll  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "benches" / "startup_ctrl.sv"
RTL = ROOT / "rtl" / "pll_ctrl.sv"
F_REF, T_REF, N = pll.F_REF, pll.T_REF, 16
F_TARGET = N * F_REF
STEP = pll.STEP

# Reset: the supply is up, and the bias core and vco_bias start from their operating point with pd low, as in
# the loop bench. From every node at 0 V the run took about 23 Newton iterations a point at tt, far into the
# bias wait. The reference starts at FIRST_REF and rst_n is released a quarter period after the first rising
# edge. pll_ctrl holds pd high under reset and for a few cycles after it, so the deck keeps the macro's pd low
# until PD_HANDOVER and then hands the pin to the RTL; the report checks that the RTL's pd had fallen by then.
FIRST_REF = 1.5e-9
RESET_CYCLES = 1
RELEASE = FIRST_REF + (RESET_CYCLES + 0.25) * T_REF
PD_HANDOVER = RELEASE + 8 * T_REF

# run length in reference cycles from the release; the first pause comes early, so that ngspice's rusage
# lines give the run's rate after about 100 ns
FIRST_CYCLES = 30
EXTENSION_CYCLES = 45
MIN_CYCLES = 9
RUN_CYCLES = 1000
AFTER_LOCK = pll.HOLD_CYCLES + pll.SPARE_CYCLES

# XSPICE timing: the bridges sample and drive in 1 ps and 20 ps, and pll_ctrl's outputs follow the reference
# edge by a flop's clock-to-output delay
SAMPLE_DELAY = 1e-12
OUTPUT_EDGE = 20e-12
CLOCK_TO_OUTPUT = 30e-12

LOAD_JUNCTIONS = "asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07"

# d_cosim's vectors in the wrapper's order, most significant bit first
INPUTS = ("ref_in", "rst_n", "div_out", "early", "late")
OUTPUTS = ("pd", "preset", "tapp", "tapn", "hold", "icp5", "icp4", "icp3", "icp2", "icp1", "icp0",
           "band2", "band1", "band0", "m2", "m1", "m0", "div_rst", "bypass", "out_en", "osc_off", "locked")
SAVED = ("v(ref_in)", "v(div_out)", "v(clk_out)", "v(locked)", "v(xpll.fst)", "v(xpll.slw)")

STATE_LINE = re.compile(r"ctrl (\d+(?:\.\d+)?) state=(\d+) out=([01]+)")
CAL_LINE = re.compile(r"ctrl (\d+(?:\.\d+)?) cal high=(\d+) low=(\d+) band=(\d+)")
ERROR_LINE = re.compile(r"ctrl (\d+(?:\.\d+)?) bus_error")


class StartupError(ValueError):
    pass


# ------------------------------------------------------------------
# the sequencer's log

def decode(bits):
    """pll_ctrl's outputs from one out= field; multi-bit buses as integers."""
    if len(bits) != len(OUTPUTS) or set(bits) - {"0", "1"}:
        raise StartupError(f"output vector {bits!r} is not {len(OUTPUTS)} bits")
    pins = dict(zip(OUTPUTS, (int(bit) for bit in bits)))
    values = {name: value for name, value in pins.items() if not name[-1].isdigit()}
    for bus, width in (("icp", 6), ("band", 3), ("m", 3)):
        values[bus] = sum(pins[f"{bus}{bit}"] << bit for bit in range(width))
    return values


def read_log(text):
    """Every state line of the wrapper's own log as (time s, state, outputs), and the calibration lines."""
    events, calibrations = [], []
    for line in text.splitlines():
        line = line.strip()
        state, cal = STATE_LINE.fullmatch(line), CAL_LINE.fullmatch(line)
        if state:
            events.append((float(state[1]) * 1e-12, int(state[2]), decode(state[3])))
        elif cal:
            calibrations.append({"time": float(cal[1]) * 1e-12, "high": int(cal[2]), "low": int(cal[3]),
                                 "band": int(cal[4])})
        elif ERROR_LINE.fullmatch(line):
            raise StartupError(f"pll_ctrl answered a write with PSLVERR ({line})")
        elif line:
            raise StartupError(f"unreadable sequencer line {line!r}")
    if not events:
        raise StartupError("the log holds no sequencer line")
    times = [event[0] for event in events]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise StartupError("the sequencer's lines run backwards in time")
    return events, calibrations


def check_handover(events, handover):
    """Raise unless pll_ctrl's own pd was already low when the deck gave it the pin at handover (s)."""
    before = [event for event in events if event[0] <= handover]
    if not before:
        raise StartupError(f"no sequencer line before the pd handover at {handover * 1e9:.3f} ns")
    if before[-1][2]["pd"]:
        raise StartupError(f"pll_ctrl still held pd high at the handover ({handover * 1e9:.3f} ns), "
                           "so the macro's bias would have been cut")


def sequence(events, calibrations, release):
    """Band, pump code and times of the start-up from the sequencer's lines (times from release, s).

    The loop closes where preset falls; lock is the first line with locked set. The count difference is
    that of the last calibration before the loop closed.
    """
    closed = next((event for event in events if not event[2]["preset"] and not event[2]["pd"]), None)
    locked = next((event for event in events if event[2]["locked"]), None)
    result = {"closed_us": None, "band_closed": None, "lock_us": None, "band": None, "icp": None,
              "count_high": None, "count_low": None, "difference": None}
    if closed is not None:
        result.update(closed_us=(closed[0] - release) * 1e6, band_closed=closed[2]["band"])
        before = [cal for cal in calibrations if cal["time"] <= closed[0]]
        if before:
            last = before[-1]
            result.update(count_high=last["high"], count_low=last["low"], difference=last["high"] - last["low"])
    if locked is not None:
        result.update(lock_us=(locked[0] - release) * 1e6, band=locked[2]["band"], icp=locked[2]["icp"])
    else:
        result.update(band=events[-1][2]["band"], icp=events[-1][2]["icp"])
    return result


# ------------------------------------------------------------------
# the deck

def pll_top_ports(text=None):
    """pll_top's port list, from its subcircuit line and continuations."""
    text = (ROOT / "cells" / "pll_top.sp").read_text() if text is None else text
    match = re.search(r"(?ms)^\.subckt\s+pll_top\s+(.*?)\n(?!\+)", text)
    if not match:
        raise StartupError("cells/pll_top.sp has no .subckt pll_top line")
    return match[1].replace("\n+", " ").split()


def controls(ports):
    """pll_ctrl's outputs that pll_top takes; an output with no port (tapp and tapn before the taps) is left open."""
    inputs = [name for name in OUTPUTS if name != "locked"]
    return [name for name in inputs if name in ports]


def startup_deck(corner, stop):
    """The whole PLL from reset, pll_ctrl on d_cosim; no control block, for a run in segments."""
    vdd = corner.vdd
    half = T_REF / 2
    ports = pll_top_ports()
    driven = controls(ports)
    lines = [f"* pll_top from reset at N = {N} with pll_ctrl's RTL", corner.includes("vco", "divider", "pll_top"),
             f"Vdd vdd 0 {vdd}",
             f"Vref ref_drive 0 pulse(0 {vdd} {FIRST_REF} 20p 20p {half - 20e-12} {T_REF})", "Rref ref_drive ref_in 100",
             f"Vrst rst_drive 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + 20e-12:.6e} {vdd})", "Rrst rst_drive rst_n 2k",
             f"Vpd_gate pd_gate 0 pwl(0 0 {PD_HANDOVER:.6e} 0 {PD_HANDOVER + 20e-12:.6e} 1)"]

    # bridges and the RTL
    lines += [
        f"Actrl_in [{' '.join(INPUTS)}] [{' '.join('d_' + name for name in INPUTS)}] ctrl_sample",
        f".model ctrl_sample adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay={SAMPLE_DELAY} fall_delay={SAMPLE_DELAY}",
        f"Actrl [{' '.join('d_' + name for name in INPUTS)}] [{' '.join('d_' + name for name in OUTPUTS)}] ctrl",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["startup_ctrl.vvp"] delay={CLOCK_TO_OUTPUT}',
        f"Actrl_out [{' '.join('d_' + name for name in OUTPUTS)}] [{' '.join('l_' + name for name in OUTPUTS)}] ctrl_drive",
        f".model ctrl_drive dac_bridge out_low=0 out_high=1 t_rise={OUTPUT_EDGE} t_fall={OUTPUT_EDGE}",
    ]
    # each output reaches its pin through a flop's 2 kohm
    for name in driven:
        gate = "*v(pd_gate)" if name == "pd" else ""
        lines += [f"B{name} {name}_drive 0 v=v(l_{name})*v(vdd){gate}", f"R{name} {name}_drive {name} 2k"]
    lines += ["Blocked locked 0 v=v(l_locked)*v(vdd)"]

    nets = {"vdd": "vdd", "vss": "0"}
    missing = [port for port in ports if port not in nets and port not in driven
               and port not in ("ref_in", "clk_out", "div_out", "early", "late")]
    if missing:
        raise StartupError(f"pll_top ports with no driver in the start-up deck: {missing}")
    lines += [
        "xpll " + " ".join(nets.get(port, port) for port in ports) + " pll_top",
        "Cload clk_out 0 10f",
        # The kit's extracted BUFx4, which loads clk_out in the loop bench, took about 20 Newton iterations a
        # point here while outbuf parks clk_out low (reset and bias wait), and under 4 once it was taken out.
        # Its input stage stands in for it instead: the same gate on clk_out without the extracted network.
        f"Nload_n load_in clk_out 0 0 nmos_rvt l=20n nfin=2 {LOAD_JUNCTIONS} $ 2 fins: BUFx4's input stage",
        f"Nload_p load_in clk_out vdd vdd pmos_rvt l=20n nfin=2 {LOAD_JUNCTIONS} $ 2 fins: BUFx4's input stage",
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("ref_in", "div_out", "clk_out", "early", "late", "div_rst",
                                                          "load_in")]
    lines += [
        f".ic v(xpll.fst)={vdd / 2} v(xpll.slw)={vdd / 2} v(xpll.xlpf.zero)={vdd / 2} v(xpll.up)=0 v(xpll.dn)=0",
        pll.bias_preset(corner, "xpll."),
        f".save {' '.join(SAVED)}",
        ".option klu",
        f".tran 1p {stop} 0 {STEP} uic",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def build_rtl(corner):
    """The wrapper and pll_ctrl compiled for d_cosim into the run folder."""
    started = os.times()
    done = subprocess.run(["iverilog", "-g2012", "-s", "startup_ctrl", "-o", "startup_ctrl.vvp", str(WRAPPER), str(RTL)],
                          cwd=corner.folder, capture_output=True, text=True)
    after = os.times()
    corner.cpu += (after.children_user - started.children_user) + (after.children_system - started.children_system)
    (corner.folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (corner.folder / "startup_ctrl.vvp").exists():
        raise pll.SimulationFailed(f"iverilog failed on the start-up wrapper: {(done.stdout + done.stderr)[-500:]}")


def locked_edge(waves, vdd):
    """First rise of pll_ctrl's locked output after the release (s), or None."""
    rises = measure.crossings(waves["time"], waves["v(locked)"], vdd / 2, "rise")
    rises = rises[rises > RELEASE]
    return float(rises[0]) if rises.size else None


def phase_lock(waves, vdd, frequency_error_ppm=0.0):
    """The loop bench's lock edge on the run so far (s), or None; ValueError if the run is too short to judge."""
    ref_edges = measure.crossings(waves["time"], waves["v(ref_in)"], vdd / 2, "rise")
    div_edges = measure.crossings(waves["time"], waves["v(div_out)"], vdd / 2, "rise")
    return measure.lock_time(ref_edges, div_edges, waves["time"][-1], frequency_error_ppm)


def next_stop(waves, vdd, limit):
    """The next pause: AFTER_LOCK cycles past the later of the locked output and the phase's lock edge."""
    end = waves["time"][-1]
    if end >= limit - STEP:
        return None
    locked = locked_edge(waves, vdd)
    try:
        lock = phase_lock(waves, vdd)
    except ValueError:
        lock = None
    if locked is None or lock is None:
        return min(end + EXTENSION_CYCLES * T_REF, limit)
    wanted = max(locked, lock) + AFTER_LOCK * T_REF
    if wanted <= end:
        return None
    return min(max(wanted, end + MIN_CYCLES * T_REF), limit)


# ------------------------------------------------------------------
# the model at the same corner

def model_run(corner):
    """pll_ctrl around the loop model in the logic bench's lock case at N = 16 for this corner.

    The case names its corner, so the model takes that corner's parameters from model/parameters/ (the model
    bench's measurements) through loop_model.nominal.
    """
    family = corner.name.split("_")[0]
    case = ROOT / "tests" / "cases" / "logic" / f"lock_n16_{family}.toml"
    out = corner.folder / "model"
    command = [sys.executable, str(ROOT / "tb" / "run.py"), "--case", str(case), "--out", str(out)]
    before = os.times()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = os.times()
    corner.cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
    (corner.folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StartupError(f"the model run failed: {(done.stdout + done.stderr)[-500:]}")
    return model_result(json.loads((out / "results.json").read_text()), case.stem)


def model_result(results, name):
    """Lock time, band and pump code of one lock case in tb/run.py's results; a missing or failed case raises."""
    if name not in results:
        raise StartupError(f"the model run gave no case {name}")
    result = results[name]
    if not result.get("passed") or result.get("lock_us") is None:
        raise StartupError(f"the model's case {name} did not lock: {result.get('detail')}")
    band = re.search(r"locked after [\d.]+ us in band (\d)", result.get("detail", ""))
    if not band:
        raise StartupError(f"the model's case {name} names no band of lock: {result.get('detail')!r}")
    return {"lock_us": float(result["lock_us"]), "band": int(band[1]), "icp": result.get("icp"),
            "detail": result["detail"]}


def gap_pct(measured, model):
    if not (np.isfinite(measured) and np.isfinite(model) and model > 0):
        raise StartupError(f"lock times {measured} and {model} us cannot be compared")
    return (measured / model - 1) * 100


# ------------------------------------------------------------------

def report(corner, waves, model):
    vdd = corner.vdd
    log = corner.folder / "startup_ctrl.log"
    if not log.exists():
        raise StartupError(f"the wrapper wrote no {log.name}")
    events, calibrations = read_log(log.read_text())
    check_handover(events, PD_HANDOVER)
    figures = sequence(events, calibrations, RELEASE)
    end = waves["time"][-1]
    print(f"run: {(end - RELEASE) * 1e9:.1f} ns from the rst_n release at {RELEASE * 1e9:.3f} ns")
    for calibration in calibrations:
        print(f"calibration at {(calibration['time'] - RELEASE) * 1e6:.3f} us in band {calibration['band']}: "
              f"count_high {calibration['high']}, count_low {calibration['low']}")
    if figures["closed_us"] is not None:
        print(f"loop closed at {figures['closed_us']:.3f} us in band {figures['band_closed']}")

    print(f"band = {figures['band']}")
    if figures["difference"] is not None:
        print(f"count_difference = {figures['difference']}")
    else:
        print("count_difference: no calibration in the log")
    print(f"icp = {figures['icp']}")
    if figures["lock_us"] is None:
        print("lock: the locked output never rose")
    else:
        print(f"lock_us = {figures['lock_us']:.3f}")

    try:
        frequency = measure.carrier_frequency(waves["time"], waves["v(clk_out)"], vdd / 2, end - pll.TAIL, end)
        error = measure.frequency_error_ppm(frequency, F_TARGET)
        print(f"freq_error_ppm = {error:.2f}")
        lock = phase_lock(waves, vdd, error)
    except ValueError as failure:
        print(f"loop bench lock criterion: not judged ({failure})")
        lock = None
    if lock is None:
        print("phase lock: none by the loop bench's criterion")
    else:
        print(f"phase_lock_us = {(lock - RELEASE) * 1e6:.3f}")
    print(f"cpu: {corner.cpu:.0f} s at {corner.name}")

    if model is None:
        return figures
    print(f"model: lock_us {model['lock_us']:.3f}, band {model['band']}"
          + (f", icp {model['icp']}" if model.get("icp") is not None else "") + f" ({model['detail']})")
    if figures["lock_us"] is not None:
        print(f"model_gap_pct = {gap_pct(figures['lock_us'], model['lock_us']):.1f}")
    print(f"band_vs_model = {figures['band'] - model['band']:+d}")
    return figures


def startup(corner, run_cycles=RUN_CYCLES):
    """The transistor run and its report; a model run that fails is printed and then fails the bench."""
    model = model_failure = None
    try:
        model = model_run(corner)
        print(f"cpu: {corner.cpu:.0f} s after the model run", flush=True)
    except StartupError as failure:
        model_failure = failure
        print(f"model: {failure}", flush=True)
    build_rtl(corner)
    limit = RELEASE + run_cycles * T_REF
    first = min(RELEASE + FIRST_CYCLES * T_REF, limit)
    (corner.folder / "startup_ctrl.log").unlink(missing_ok=True)
    # XSPICE devices would cut trtol to 1; the loop bench's default of 7 keeps its time-step control
    waves = corner.simulate_in_segments("startup", startup_deck(corner, limit), "startup.txt", first,
                                        lambda waves: next_stop(waves, corner.vdd, limit), saved=SAVED,
                                        setup="set num_threads=1\nset xtrtol=7\n")
    report(corner, waves, model)
    if model_failure is not None:
        raise model_failure


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-cycles", type=int, default=RUN_CYCLES,
                        help="bench-only: longest run, in reference cycles from the release")
    arguments = parser.parse_args()
    corner = pll.Corner()
    try:
        startup(corner, arguments.run_cycles)
    except (pll.SimulationFailed, ValueError) as failure:
        print(f"startup bench failed: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
