#!/usr/bin/env python3
"""bias_mismatch testbench: the bias core's output currents over the pump bench's 30 mismatch seeds."""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pump_bench  # noqa: E402

SEEDS = range(1, 31)
OUTPUTS = ("iref_cp_ua", "iref_vco_ua")
PRINTED = re.compile(r"(?m)^(iref_\w+_ua) = (\S+)$")


# measurements

def read_currents(text):
    """{output: current in uA} from the log of one operating point; every output must be there, once."""
    found = {}
    for name, value in PRINTED.findall(text):
        if name in found:
            raise ValueError(f"{name} printed twice")
        found[name] = float(value)
    missing = [name for name in OUTPUTS if name not in found]
    if missing:
        raise ValueError(f"the log prints no {', '.join(missing)}")
    bad = [name for name in OUTPUTS if not math.isfinite(found[name]) or found[name] <= 0]
    if bad:
        raise ValueError(f"{', '.join(bad)} carries no current")
    return {name: found[name] for name in OUTPUTS}


def summary(nominal, seeds):
    """Figures of each output: its nominal current, the seeds' sigma in % of it, and their extremes."""
    if not seeds:
        raise ValueError("no seeds to summarize")
    figures = {}
    for name in OUTPUTS:
        values = [currents[name] for currents in seeds]
        stem = name[:-len("_ua")]
        figures[name] = nominal[name]
        figures[f"{stem}_sigma_pct"] = pump_bench.sigma_pct(values, nominal[name])
        figures[f"{stem}_min_ua"] = min(values)
        figures[f"{stem}_max_ua"] = max(values)
    return figures


# bench

class Corner(pump_bench.Corner):
    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_SIGMA_VT1")
                   if name not in os.environ]
        if missing:
            sys.exit(f"bias_mismatch.py runs as a signoff command bench; {', '.join(missing)} not set")
        super().__init__()


def deck(corner, netlist):
    """The bias core into the two consumers' reference diodes, at its operating point."""
    return "\n".join([
        "* bias core into its consumers' reference diodes",
        f'.include "{corner.header}"',
        f'.include "{netlist}"',
        f"Vdd vdd 0 {corner.vdd}",
        "Vpd pd 0 0",
        "Xbias vdd 0 pd iref_cp iref_vco bias",
        f"Vload_cp vload_cp 0 {corner.vdd}",
        f"Vload_vco vload_vco 0 {corner.vdd}",
        "Ncp_ref iref_cp iref_cp vload_cp vload_cp pmos_rvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07",
        "Nvco_ref iref_vco iref_vco vload_vco vload_vco pmos_rvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07",
        "Cw_cp iref_cp 0 {cwire}",
        "Cw_vco iref_vco 0 {cwire}",
        ".control", "op",
        "let iref_cp_ua = -1e6 * i(vload_cp)", "let iref_vco_ua = -1e6 * i(vload_vco)",
        "print iref_cp_ua", "print iref_vco_ua",
        ".endc", ".end",
    ]) + "\n"


def measure(corner, name, text):
    netlist = corner.folder / f"{name}.spice"
    netlist.write_text(text)
    return read_currents(corner.simulate(name, deck(corner, netlist), []))


def main():
    corner = Corner()
    started = time.process_time()
    base = corner.netlist.read_text()
    try:
        nominal = measure(corner, "nominal", base)
        seeds = []
        for seed in SEEDS:
            text = pump_bench.mismatch_netlist(base, corner.sigma, np.random.default_rng(seed))
            seeds.append(measure(corner, f"seed{seed:02d}", text))
            print(f"seed {seed:2d}: " + ", ".join(f"{name} {value:.4g}" for name, value in seeds[-1].items()), flush=True)
        figures = summary(nominal, seeds)
    except (pump_bench.SimulationFailed, ValueError) as failure:
        print(f"bias_mismatch: {failure}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {corner.cpu + time.process_time() - started:.1f}")


if __name__ == "__main__":
    main()
