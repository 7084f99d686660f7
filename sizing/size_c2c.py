#!/usr/bin/env python3
"""Sizes of the CML to CMOS converter (c2c)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fet

AMP_CURRENT = 50e-6
PAIR_GM_ID = 21
LOAD_GM_ID = 14
TAIL_GM_ID = 16

# The amplifier's low level sits near 0.27 V, so the first inverter trips high
# (PMOS twelve times the NMOS) to centre the output duty cycle.
TRIP_RATIO = 12
LOAD_FINS = 8
FANOUT = 0.8
PN_RATIO = 1.5


def sizes():
    pair = fet.fins_for("nmos_slvt", AMP_CURRENT / 2, PAIR_GM_ID)
    load = fet.fins_for("pmos_slvt", AMP_CURRENT / 2, LOAD_GM_ID)
    tail = fet.fins_for("nmos_rvt", AMP_CURRENT, TAIL_GM_ID)
    driver = round(LOAD_FINS / FANOUT)
    driver_n = round(driver / (1 + PN_RATIO))
    return [
        ("Ninp", pair), ("Ninn", pair), ("Nmirror", load), ("Nload", load), ("Ntail", tail),
        ("Nfirstp", TRIP_RATIO), ("Nfirstn", 1),
        ("Nsecondp", driver - driver_n), ("Nsecondn", driver_n),
    ]


if __name__ == "__main__":
    for device, nfin in sizes():
        print(f"c2c {device} nfin={nfin}")
