#!/usr/bin/env python3
"""Sizes of one ring stage (vco_cell)."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fet

# band plan
STEP_CURRENT = 45e-6
CENTRE_STEPS = 8
BASE_STEPS = 4
BAND_BITS = 3
# four unit rings side by side: a quarter of the noise power at the same frequency
WIDTH = 4

# devices
PAIR_GM_ID = 18
TAIL_GM_ID = 9
SWING = 0.25
# The load gate sits low enough that the replica amplifier keeps its output device
# 0.1 V above its tail in band 7 at ss.
LOAD_VSG = 0.36


def load_current_per_fin(vsg, vsd, corner="tt"):
    low = fet.at_vgs("pmos_slvt", vsg, corner, 0.1)["id_per_fin"]
    high = fet.at_vgs("pmos_slvt", vsg, corner, 0.35)["id_per_fin"]
    return low + (high - low) * (vsd - 0.1) / 0.25


def sizes():
    centre = STEP_CURRENT * CENTRE_STEPS
    pair = fet.fins_for("nmos_slvt", centre / 2, PAIR_GM_ID)
    pair = 3 * math.ceil(pair / 3)
    tail = fet.fins_for("nmos_lvt", centre, TAIL_GM_ID)
    unit = round(STEP_CURRENT / load_current_per_fin(LOAD_VSG, SWING))
    rows = [
        ("Ninp", pair), ("Ninn", pair), ("Ntail", tail),
        ("Nloadp", BASE_STEPS * unit), ("Nloadn", BASE_STEPS * unit),
    ]
    for bit in range(BAND_BITS):
        rows += [(f"Nload{bit}p", unit << bit), (f"Nload{bit}n", unit << bit)]
    return [(device, WIDTH * fins) for device, fins in rows]


if __name__ == "__main__":
    for device, nfin in sizes():
        print(f"vco_cell {device} nfin={nfin}")
