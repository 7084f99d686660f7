#!/usr/bin/env python3
"""Fin counts of the output buffer (outbuf)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fet

CORNER = "tt"
VDD = 0.7
LOAD = 10e-15              # external load on out
BUFFER_FINS = 4            # kit BUFx4 input, 2 NMOS and 2 PMOS fins
DRIVER_FANOUT = 4
CLOCK_FANOUT = 2           # local clkb, refb, muxb and muxd inverters
LOGIC_FINS = 1             # latches, requests and inverters off the clock path
CLOCK_NAND_FINS = 1        # inverter-equivalent NMOS fins of the clock-path NANDs

nmos = fet.at_vgs("nmos_rvt", VDD, CORNER)
pmos = fet.at_vgs("pmos_rvt", VDD, CORNER)
ratio = nmos["id_per_fin"] / pmos["id_per_fin"]
cgg = (nmos["cgg_per_fin"] + pmos["cgg_per_fin"]) / 2

sizes = {}


def inverter(name, load_fins, fanout):
    """Returns the input fins of an inverter that drives load_fins of gate at the given fanout."""
    nfin = max(1, round(load_fins / fanout / (1 + ratio)))
    pfin = max(1, round(nfin * ratio))
    sizes[f"N{name}_n"] = nfin
    sizes[f"N{name}_p"] = pfin
    return nfin + pfin


def two_input(name, nfin, pfin):
    for suffix in ("a", "b"):
        sizes[f"N{name}_n{suffix}"] = nfin
        sizes[f"N{name}_p{suffix}"] = pfin


def latch(name, forward):
    sizes[f"N{name}_pass_n"] = sizes[f"N{name}_pass_p"] = LOGIC_FINS
    for device in ("keep_n", "keep_nc", "keep_p", "keep_pc"):
        sizes[f"N{name}_{device}"] = LOGIC_FINS
    if forward == "inverter":
        sizes[f"N{name}_out_n"] = sizes[f"N{name}_out_p"] = LOGIC_FINS
    else:
        two_input(f"{name}_out", LOGIC_FINS, LOGIC_FINS)


# output driver, tapered back from the load
load_fins = LOAD / cgg + BUFFER_FINS
stage = inverter("drive3", load_fins, DRIVER_FANOUT)
stage = inverter("drive2", stage, DRIVER_FANOUT)
inverter("drive1", stage, DRIVER_FANOUT)

# clock path NANDs, series NMOS doubled for even edges
nand_nfin = 2 * CLOCK_NAND_FINS
nand_pfin = max(1, round(CLOCK_NAND_FINS * ratio))
for name in ("clkgate", "refgate", "mux", "gate"):
    two_input(name, nand_nfin, nand_pfin)

# local clocks: each drives two clocked gates of each of its latches
inverter("clkb", 8 * LOGIC_FINS, CLOCK_FANOUT)
inverter("refb", 8 * LOGIC_FINS, CLOCK_FANOUT)
muxd = inverter("muxd", 2 * LOGIC_FINS, CLOCK_FANOUT)
inverter("muxb", 4 * LOGIC_FINS + muxd, CLOCK_FANOUT)

# select, clear and interlock
for name in ("bypass_b", "clear_b"):
    sizes[f"N{name}_n"] = sizes[f"N{name}_p"] = LOGIC_FINS
two_input("clkreq", LOGIC_FINS, LOGIC_FINS)
two_input("refreq", LOGIC_FINS, LOGIC_FINS)

# synchronizers and the out_en gate
for name in ("cm1", "cs1", "cm2", "cs2"):
    latch(name, "clear")
for name in ("rm1", "rs1", "rm2", "rs2", "ga", "gb"):
    latch(name, "inverter")

for device, nfin in sizes.items():
    print(f"outbuf {device} nfin={nfin}")
