#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of supply, temperature, devices and passives."""

import argparse
import dataclasses
import math
import os
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_output as output  # noqa: E402

sys.path.insert(0, str(output.ROOT / "model"))
import deck_cpu  # noqa: E402

ROOT = output.ROOT
CONFIG = "sweeps/crossings.toml"
TYPICAL = "tt_0p70v_25c"
WORK = Path("build/work/sweeps/crossings")
REPORT = ROOT / "doc" / "crossings.md"
FCLK = 4.8e9


@dataclasses.dataclass
class Crossing:
    corner: str
    label: str
    base: str
    changes: dict


CROSSINGS = [
    Crossing("ss_0p665v_m40c", "slow and cold", "ss_0p665v_125c", {"temp": -40}),
    Crossing("ff_0p665v_125c", "fast and hot at low supply", "ff_0p735v_m40c", {"vdd": 0.665, "temp": 125}),
    Crossing("ff_0p735v_m40c_rc_high", "ff devices, passives +20 %", "ff_0p735v_m40c", {"res_factor": 1.2, "cap_factor": 1.2}),
    Crossing("ss_0p665v_125c_rc_low", "ss devices, passives -20 %", "ss_0p665v_125c", {"res_factor": 0.8, "cap_factor": 0.8}),
]


class Missing(Exception):
    pass


class Run:
    """The figures of one bench at one corner, by sweep point."""

    def __init__(self, figures, params):
        self.figures = figures
        self.params = params

    def get(self, name, **changes):
        point = tuple(sorted((key, float(value)) for key, value in changes.items()))
        values = self.figures.get(point, {}).get(name)
        if not values or not math.isfinite(values[-1]):
            raise Missing(f"{name} not measured" + "".join(f" at {key} = {value:g}" for key, value in point))
        return values[-1]


@dataclasses.dataclass
class Check:
    text: str
    passes: object  # (run, typical run) -> bool
    detail: object = None  # (run, typical run) -> text shown beside a miss


@dataclasses.dataclass
class Block:
    name: str
    bench: str
    at: tuple
    why: str
    checks: list


def icp_r_ratio(run, typical):
    return run.get("iref_cp_ua") * run.params["res_factor"] / typical.get("iref_cp_ua")


def pump_currents(run):
    names = ("icp_up_ua", "icp_dn_ua", "icp_up_high_ua", "icp_dn_high_ua", "icp_up_low_ua", "icp_dn_low_ua")
    return [run.get(name) for name in names]


def flat(values, spread):
    mean = sum(values) / len(values)
    return mean > 0 and all(abs(value / mean - 1) <= spread for value in values)


RING_POINTS = [(band, vdiff) for band in (0, 7) for vdiff in (-0.2, 0.2)]
SWING_SHARE = 0.5
TOGGLE_SHARE = 0.9


def weakest_swing(run, typical):
    """(band, vdiff, swing in V, share of tt's swing) at the point where the ring swings least against tt."""
    shares = []
    for band, vdiff in RING_POINTS:
        swing = run.get("swing", band=band, vdiff=vdiff)
        shares.append((band, vdiff, swing, swing / typical.get("swing", band=band, vdiff=vdiff)))
    return min(shares, key=lambda share: share[3])


def weakest_toggle(run):
    """(band, vdiff, converter output swing as a share of vdd) at the point where c2c toggles least."""
    return min(((band, vdiff, run.get("c2c_toggle", band=band, vdiff=vdiff)) for band, vdiff in RING_POINTS),
               key=lambda toggle: toggle[2])


def swing_text(run, typical):
    band, vdiff, swing, share = weakest_swing(run, typical)
    return f"{swing * 1e3:.0f} mV in band {band} at {vdiff:+g} V, {share:.2f} of tt"


def toggle_text(run):
    band, vdiff, toggle = weakest_toggle(run)
    return f"{toggle:.2f} of vdd in band {band} at {vdiff:+g} V"


def period_right(run, code):
    clocks = 2 * (code + 1)
    return abs(run.get(f"period_ps_m{code}") * 1e-12 * FCLK - clocks) < 0.01


BLOCKS = [
    Block("bias", "bias_tc", (), "the only bench of the bias alone", [
        Check("both outputs carry current", lambda run, typical: run.get("iref_cp_ua") > 0 and run.get("iref_vco_ua") > 0),
        Check("Icp·R within 15 % of tt", lambda run, typical: abs(icp_r_ratio(run, typical) - 1) <= 0.15,
              lambda run, typical: f"{icp_r_ratio(run, typical):.3f} of tt"),
    ]),
    Block("pfd", "pfd_reset", (), "one short transient of the PFD with its real loads", [
        Check("reset overlap above 0, so no dead zone", lambda run, typical: run.get("overlap_ps") > 0),
        Check("reset overlap 30 to 50 ps", lambda run, typical: 30 <= run.get("overlap_ps") <= 50,
              lambda run, typical: f"{run.get('overlap_ps'):.1f} ps"),
    ]),
    Block("lockdet", "lockdet_sign", ("offset=-500e-12,500e-12,20e-12",), "the flags need an early, a late and a near edge", [
        Check("early flagged at -500 ps", lambda run, typical: run.get("early", offset=-500e-12) >= 0.9 and run.get("late", offset=-500e-12) <= 0.1),
        Check("late flagged at +500 ps", lambda run, typical: run.get("late", offset=500e-12) >= 0.9 and run.get("early", offset=500e-12) <= 0.1),
        Check("neither flagged at 20 ps", lambda run, typical: run.get("early", offset=20e-12) <= 0.1 and run.get("late", offset=20e-12) <= 0.1),
    ]),
    Block("cp", "cp_current", (), "it reads the pump current itself, where cp_preset_hold and cp_lock_cm only show the control held", [
        Check("UP and DN within 15 % of their mean over Vdiff 0 and +-0.2 V", lambda run, typical: flat(pump_currents(run), 0.15)),
    ]),
    Block("vco_bias and vco_cell", "vco_tune", ("band=0,7", "vdiff=-0.2,0.2"),
          "four points of the ring give both ends of the range and the swing that the converters see, where vco_poles is a small-signal run and the vco bench takes 3 CPU minutes", [
        Check("band 0 at Vdiff -0.2 V at most 2.4 GHz", lambda run, typical: run.get("f_ghz", band=0, vdiff=-0.2) <= 2.4),
        Check("band 7 at Vdiff +0.2 V at least 4.8 GHz", lambda run, typical: run.get("f_ghz", band=7, vdiff=0.2) >= 4.8),
        Check(f"ring swing at every point at least {SWING_SHARE:g} of tt's",
              lambda run, typical: weakest_swing(run, typical)[3] >= SWING_SHARE, swing_text),
        Check(f"c2c output at every point at least {TOGGLE_SHARE:g} of vdd",
              lambda run, typical: weakest_toggle(run)[2] >= TOGGLE_SHARE, lambda run, typical: toggle_text(run)),
    ]),
    Block("c2c", "c2c_duty", (), "the only converter bench", [
        Check("duty 48 to 52 %", lambda run, typical: 48 <= run.get("duty_pct") <= 52, lambda run, typical: f"{run.get('duty_pct'):.1f} %"),
    ]),
    Block("outbuf", "outbuf_drive", (), "one run, where outbuf_switch needs 16 phases", [
        Check("both edges driven into the load", lambda run, typical: run.get("rise_ps") > 0 and run.get("fall_ps") > 0),
        Check("duty moved by at most 2 points", lambda run, typical: abs(run.get("duty_shift_pct")) <= 2),
    ]),
    Block("div2", "div2_range", ("fclk=1.1e9,4.8e9,10e9",), "dynamic logic can fail at both ends of its clock range", [
        Check(f"divides at {frequency / 1e9:g} GHz", lambda run, typical, frequency=frequency: run.get("divides", fclk=frequency) >= 0.5)
        for frequency in (1.1e9, 4.8e9, 10e9)
    ]),
    Block("divm", "divider_ratio", (), "the one bench of the whole divider", [
        Check("period exactly 2 (m + 1) clocks at m = 3 to 7", lambda run, typical: all(period_right(run, code) for code in range(3, 8))),
    ]),
]


def corner_params(path=ROOT / CONFIG, limits=ROOT / "signoff" / "pll.limits.toml"):
    """{corner: {'vdd', 'temp', 'process' and each parameter}} of the sign-off and crossing corners."""
    corners = {}
    for file in (limits, path):
        with open(file, "rb") as stream:
            for entry in tomllib.load(stream).get("corner", []):
                corners[entry["name"]] = {"process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"]} | entry["params"]
    return corners


def check_crossings(corners):
    """Every crossing corner must be its base corner with exactly the stated changes."""
    for crossing in CROSSINGS:
        expected = corners[crossing.base] | crossing.changes
        if corners.get(crossing.corner) != expected:
            raise ValueError(f"{CONFIG}: corner {crossing.corner} is {corners.get(crossing.corner)}, not {expected}")


def read_block(block, folder, corners):
    """{corner: Run or fault text}, and the CPU seconds of every run."""
    stdout = Path(str(folder) + ".stdout")
    if not stdout.exists():
        raise output.OutputError(f"{stdout} is missing")
    runs, _ = output.read_sim_output(stdout.read_text())
    found, cpu = {}, 0.0
    for corner in [TYPICAL, *(crossing.corner for crossing in CROSSINGS)]:
        mine = {changes: fault for (bench, where, changes), fault in runs.items() if bench == block.bench and where == corner}
        faults = [fault for fault in mine.values() if fault]
        if not mine:
            found[corner] = "signoff printed no run: " + (stdout.read_text().strip().splitlines() or ["nothing"])[-1]
            continue
        figures = {}
        for changes in mine:
            run = output.run_folder(folder, block.bench, corner, changes)
            try:
                figures[changes] = output.log_figures(run)
                cpu += run_cpu(run, figures[changes])
            except output.OutputError:
                continue
        found[corner] = faults[0] if faults else Run(figures, corners[corner])
    return found, cpu


def run_cpu(run, figures):
    if "cpu_s" in figures:
        return figures["cpu_s"][-1]
    try:
        return deck_cpu.cpu_seconds((Path(run) / "run.log").read_text())
    except (OSError, ValueError):
        return 0.0


def verdict(block, run, typical):
    if isinstance(run, str):
        return f"failed to run: {run}"
    misses = []
    for check in block.checks:
        try:
            if not check.passes(run, typical):
                misses.append(check.text + (f" ({check.detail(run, typical)})" if check.detail else ""))
        except Missing as error:
            misses.append(f"{check.text} ({error})")
    return "works" if not misses else "misses " + "; ".join(misses)


def figure_rows(found):
    """[(label, {corner: value})] of every figure printed at any corner."""
    table = {}
    for corner, run in found.items():
        if isinstance(run, str):
            continue
        for changes, figures in run.figures.items():
            for name, values in figures.items():
                label = name + "".join(f", {key} = {value:g}" for key, value in changes)
                table.setdefault(label, {})[corner] = values[-1]
    return sorted(table.items())


def render(results, total_cpu, here, commands):
    columns = [TYPICAL, *(crossing.corner for crossing in CROSSINGS)]
    lines = [f"Generated by sweeps/crossings.py on commit {here}; do not edit.", "", "# Corner crossings", ""]
    lines += [
        "The sign-off corners pair slow devices with hot and fast with cold, each with its own passive spread. "
        "The specification's ranges allow other pairings, so we run each block's shortest bench at four crossings "
        "beside tt and judge whether the block still works. Every figure is from the schematic (transistors).",
        "",
        "| corner | crossing | process | vdd (V) | temp (C) | res_factor | cap_factor |",
        "|---|---|---|---|---|---|---|",
    ]
    corners = corner_params()
    for name, label in [(TYPICAL, "typical, for reference"), *((crossing.corner, crossing.label) for crossing in CROSSINGS)]:
        corner = corners[name]
        lines.append(f"| {name} | {label} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{corner['res_factor']:g} | {corner['cap_factor']:g} |")
    lines += ["", "## Verdicts", "", "| block | bench | " + " | ".join(columns) + " |", "|---|---|" + "---|" * len(columns)]
    for block, found, _ in results:
        typical = found.get(TYPICAL)
        typical = typical if isinstance(typical, Run) else Run({}, {})
        lines.append(f"| {block.name} | {block.bench} | " + " | ".join(verdict(block, found[corner], typical) for corner in columns) + " |")
    lines += ["", "A block works when every one of its checks holds:", "",
              "| block | bench | swept | why this bench | checks |", "|---|---|---|---|---|"]
    for block, _, _ in results:
        swept = ", ".join(block.at) or "nothing"
        lines.append(f"| {block.name} | {block.bench} | {swept} | {block.why} | {'; '.join(check.text for check in block.checks)} |")
    lines += ["", "## Figures", ""]
    for block, found, cpu in results:
        lines += [f"### {block.name} ({block.bench}, {cpu:.0f} CPU seconds)", "",
                  "| figure | " + " | ".join(columns) + " |", "|---|" + "---|" * len(columns)]
        for label, values in figure_rows(found):
            lines.append(f"| {label} | " + " | ".join(output.format_number(values.get(corner)) for corner in columns) + " |")
        lines.append("")
    lines += ["## Runs", "", f"The whole run took {total_cpu / 60:.1f} CPU minutes ({total_cpu:.0f} s). Each bench ran once for every corner:", ""]
    lines += [f"    {command}" for command in commands]
    return "\n".join(lines) + "\n"


def simulate(block, folder, jobs):
    names = ",".join([TYPICAL, *(crossing.corner for crossing in CROSSINGS)])
    output.simulate([CONFIG, block.bench, "--corner", names, *(word for setting in block.at for word in ("--at", setting)),
                     "-j", str(jobs)], folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--only", help="blocks, with commas between them")
    parser.add_argument("--read-only", action="store_true", help="write the report from the folders of an earlier run")
    args = parser.parse_args(argv)

    check_crossings(corner_params())
    chosen = [block for block in BLOCKS if not args.only or block.name in args.only.split(",")]
    here = output.commit()
    commit_file = Path(str(args.work) + ".commit")
    if not args.read_only:
        args.work.mkdir(parents=True, exist_ok=True)
        commit_file.write_text(here + "\n")
        for block in chosen:
            simulate(block, args.work / block.bench, args.jobs)

    results, commands, total = [], [], 0.0
    for block in chosen:
        folder = args.work / block.bench
        found, cpu = read_block(block, folder, corner_params())
        results.append((block, found, cpu))
        commands.append(Path(str(folder) + ".command").read_text().strip())
        total += cpu
    args.report.write_text(render(results, total, output.recorded_commit(args.work), commands))
    failed = [block.name for block, found, _ in results if any(isinstance(run, str) for run in found.values())]
    print(f"crossings: {len(results)} blocks, {total / 60:.1f} CPU minutes, failed runs in: {', '.join(failed) or 'none'}; {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
