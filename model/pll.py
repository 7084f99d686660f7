#!/usr/bin/env python3
"""pohaku-ring loop testbench: find the preset for 4.8 GHz on the corner's own VCO, then run the whole PLL."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 300e6
T_REF = 1 / F_REF
N = 16
F_TARGET = N * F_REF
RUN = 1.5e-6
TAIL = 300e-9
PHASE_STEP = 1e-9
DIV_RELEASE = 2e-9
VDIFF_LIMIT = 0.2
KIT_BUFFER = "BUFx4_ASAP7_75t_R"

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


def bits(name, value, width, vdd):
    """Logic-held codes: each bit from a rail through the output resistance of a flip-flop."""
    lines = []
    for bit in range(width):
        level = vdd if (value >> bit) & 1 else 0
        lines.append(f"V{name}{bit} {name}{bit}_drive 0 {level}")
        lines.append(f"R{name}{bit} {name}{bit}_drive {name}{bit} 2k")
    return lines


def vco_deck(corner, band, vdiff):
    """The vco at one band and Vdiff, loaded as in the loop: two converters, div2 and the output buffer."""
    vdd = corner.vdd
    lines = [f"* vco at band {band}, Vdiff {vdiff:+.4f} V", corner.includes("vco"),
             f"Vdd vdd 0 {vdd}", f"Vfst fst 0 {vdd / 2 + vdiff / 2}", f"Vslw slw 0 {vdd / 2 - vdiff / 2}",
             "Vpd pd 0 0", "Vrst rst 0 0", "Vbypass bypass 0 0", f"Voe out_en 0 {vdd}", "Voff osc_off 0 0", "Vref ref 0 0"]
    lines += bits("band", band, 3, vdd)
    lines += [
        "xbias vdd 0 pd iref_cp iref_vco bias",
        "Rcp_load vdd iref_cp 20k",
        "xvco vdd 0 fst slw band0 band1 band2 iref_vco vco_p vco_n vco",
        "xc2c_div vdd 0 vco_p vco_n clk_div c2c",
        "xc2c_out vdd 0 vco_p vco_n clk_vco c2c",
        "xdiv2 vdd 0 clk_div rst div_q div_qb div2",
        "xoutbuf vdd 0 clk_vco ref bypass out_en osc_off clk_out outbuf",
        "Cload clk_out 0 10f",
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("iref_cp", "iref_vco", "vco_p", "vco_n", "clk_div", "clk_vco", "div_q", "div_qb", "clk_out")]
    lines += [
        f".ic v(vco_p)={vdd} v(vco_n)={vdd - 0.25}",
        # no operating point, as in the loop run: div2 has none at ff
        ".tran 1p 12n 0 2p uic",
        ".meas tran t_first when v(vco_p)=v(vco_n) rise=5",
        ".meas tran t_last when v(vco_p)=v(vco_n) rise=13",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def vco_frequency(corner, band, vdiff):
    name = f"vco_b{band}_{'p' if vdiff >= 0 else 'm'}{abs(vdiff) * 1e3:04.0f}"
    text = corner.simulate(name, vco_deck(corner, band, vdiff))
    times = {key: float(value) for key, value in re.findall(r"(?m)^(t_first|t_last)\s*=\s*(\S+)", text)}
    if len(times) != 2 or times["t_last"] <= times["t_first"]:
        raise SimulationFailed(f"{name}: the vco did not oscillate; see {corner.folder / (name + '.log')}")
    return 8 / (times["t_last"] - times["t_first"])


def preset(corner):
    """The band whose mid-control frequency lies nearest the target, and the Vdiff that gives the target in it."""
    centres = {band: vco_frequency(corner, band, 0.0) for band in range(8)}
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
    return band, vdiff, kvco, centres


def loop_deck(corner, band, vdiff, first_ref, stop, save):
    vdd = corner.vdd
    half = T_REF / 2
    lines = [f"* whole PLL at N = {N}, band {band}, Vdiff {vdiff:+.4f} V", corner.includes("vco", "divider", "pll_top"),
             f'.include "{kit_buffer(corner.folder)}"',
             f"Vdd vdd 0 {vdd}", f"Vload vdd_load 0 {vdd}",
             f"Vref ref_drive 0 pulse(0 {vdd} {first_ref} 20p 20p {half - 20e-12} {T_REF})", "Rref ref_drive ref_in 100",
             f"Vdiv_rst div_rst_drive 0 pwl(0 {vdd} {DIV_RELEASE} {vdd} {DIV_RELEASE + 20e-12} 0)", "Rdiv_rst div_rst_drive div_rst 2k"]
    for name, level in (("pd", 0), ("preset", 0), ("bypass", 0), ("out_en", vdd), ("osc_off", 0)):
        lines += [f"V{name} {name}_drive 0 {level}", f"R{name} {name}_drive {name} 2k"]
    lines += bits("icp", 2 * N, 6, vdd) + bits("band", band, 3, vdd) + bits("m", N // 2 - 1, 3, vdd)
    lines += [
        "xpll vdd 0 ref_in pd preset icp0 icp1 icp2 icp3 icp4 icp5 band0 band1 band2 m0 m1 m2 div_rst bypass out_en osc_off "
        "clk_out div_out early late pll_top",
        "Cload clk_out 0 10f",
        f"xload 0 vdd_load clk_out load_out {KIT_BUFFER}",
        "Cload_out load_out 0 1f",
    ]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("ref_in", "div_out", "clk_out", "early", "late", "div_rst")]
    fst, slw = vdd / 2 + vdiff / 2, vdd / 2 - vdiff / 2
    lines += [
        f".ic v(xpll.fst)={fst} v(xpll.slw)={slw} v(xpll.xlpf.zero)={fst} v(xpll.up)=0 v(xpll.dn)=0",
        f".ic v(xpll.vco_p)={vdd} v(xpll.vco_n)={vdd - 0.25}",
        # The ring and the logic it clocks have no DC state that ngspice can find (gmin and source stepping fail),
        # so the run starts from the preset voltages above, as after a power-up, with no operating point.
        f".tran 1p {stop} 0 {1 / (F_TARGET * 50)} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {save} v(ref_in) v(div_out) v(clk_out) i(vdd) v(xpll.fst) v(xpll.slw)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def first_divided_edge(corner, band, vdiff):
    """A short run with the reference held low: when the divider's first edge comes after its reset."""
    corner.simulate("loop_start", loop_deck(corner, band, vdiff, 1.0, 10e-9, "loop_start.txt"), ["loop_start.txt"])
    waves = measure.read_waveforms(corner.folder / "loop_start.txt")
    edges = measure.crossings(waves["time"], waves["v(div_out)"], corner.vdd / 2, "rise")
    edges = edges[edges > DIV_RELEASE]
    if not len(edges):
        raise SimulationFailed("the divider gave no edge within 10 ns of its reset")
    return edges[0]


def plot(path, ref_times, errors, waves, start, lock, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    upper.plot((ref_times - start) * 1e9, errors * 1e12, ".", markersize=2)
    upper.set_ylabel("divided - reference (ps)")
    if lock is not None:
        for axis in (upper, lower):
            axis.axvline((lock - start) * 1e9, color="grey", linestyle=":")
    step = max(1, len(waves["time"]) // 4000)
    lower.plot((waves["time"][::step] - start) * 1e9, (waves["v(xpll.fst)"] - waves["v(xpll.slw)"])[::step] * 1e3)
    lower.set_ylabel("Vdiff (mV)")
    lower.set_xlabel("time from the first reference edge (ns)")
    upper.set_title(f"pohaku-ring lock at N = {N}, {corner} (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def loop(corner):
    band, vdiff, kvco, centres = preset(corner)
    print("vco at Vdiff 0: " + ", ".join(f"band {key} {value / 1e9:.3f} GHz" for key, value in centres.items()))
    print(f"preset: band {band}, Vdiff {vdiff * 1e3:+.1f} mV, Kvco {kvco / 1e9:.2f} GHz/V")

    divided = first_divided_edge(corner, band, vdiff)
    first_ref = divided + PHASE_STEP
    corner.simulate("loop", loop_deck(corner, band, vdiff, first_ref, first_ref + RUN, "loop.txt"), ["loop.txt"])
    report(corner, measure.read_waveforms(corner.folder / "loop.txt"))


def report(corner, waves):
    """Lock time, spur, power and the control's common mode of one whole-loop run."""
    vdd, time_points = corner.vdd, waves["time"]
    ref_edges = measure.crossings(time_points, waves["v(ref_in)"], vdd / 2, "rise")
    div_edges = measure.crossings(time_points, waves["v(div_out)"], vdd / 2, "rise")
    ref_times, errors = measure.phase_errors(ref_edges, div_edges)
    start = ref_edges[0]
    lock = measure.lock_time(ref_times, errors)
    print(f"phase offset: {errors[0] * 1e12:+.1f} ps at the first reference edge, settled "
          f"{measure.settled_offset(errors) * 1e12:+.2f} ps")

    # the last point stands for the stop time, which wrdata prints rounded
    end = time_points[-1]
    common = (waves["v(xpll.fst)"] + waves["v(xpll.slw)"]) / 2
    held = time_points >= start
    spur = measure.spur_dbc(time_points, waves["v(clk_out)"], F_REF, end - TAIL, end)
    power = measure.average_power(time_points, waves["i(vdd)"], vdd, end - TAIL, end)
    plot(corner.folder / "lock.png", ref_times, errors, waves, start, lock, corner.name)
    print(f"cpu: {corner.cpu:.0f} s at {corner.name}")

    if lock is None:
        print("lock: none within the run")
    else:
        print(f"lock_ns = {(lock - start) * 1e9:.1f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cm_min_v = {common[held].min():.4f}")
    print(f"cm_max_v = {common[held].max():.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--stand-in", default="", help="bench-only: parents replaced by behavioural models (vco, divider)")
    arguments = parser.parse_args()
    corner = Corner()
    corner.stand_ins = {name for name in arguments.stand_in.split(",") if name}
    if corner.stand_ins - {"vco", "divider"}:
        parser.error("--stand-in takes vco and divider only")
    try:
        loop(corner)
    except (SimulationFailed, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
