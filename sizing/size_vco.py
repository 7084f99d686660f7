#!/usr/bin/env python3
"""Load capacitors of the ring parent (vco), one per stage output."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import size_c2c
import size_vco_cell as cell

STAGES = 6
C2C_COPIES = 2

# A 2 mW ring in this kit would run far above 4.8 GHz on its own device capacitance, so each
# output carries a MOS capacitor. Its size is scaled from one ring run (450 fins gave 4.79 GHz
# in band 5 at Vdiff = 0, vco bench at tt) so that band 5 is centred on the plan's 5.2 GHz.
FIT_FINS = 450
FIT_GHZ = 4.79
TARGET_GHZ = 5.2
# The oscillator bias's base is a step under the cells' base, so the capacitor is cut to 0.78 of that
# fit to keep the top of band 7 at ss four sigma of mismatch above 4.8 GHz.
SPEED_MARGIN = 0.78


def sizes():
    # the capacitor scales with the cell's width, so the ring keeps its frequency
    capacitor = round(cell.WIDTH * SPEED_MARGIN * FIT_FINS * FIT_GHZ / TARGET_GHZ / 10) * 10
    # untapped stages carry the c2c input gates of the tapped stage as extra capacitor fins
    c2c_gates = C2C_COPIES * dict(size_c2c.sizes())["Ninp"]
    rows = []
    for stage in range(1, STAGES + 1):
        fins = capacitor if stage == STAGES else capacitor + c2c_gates
        rows += [(f"Ncap{stage}p", fins), (f"Ncap{stage}n", fins)]
    # power-down: outp and n5 held low against leakage only
    rows += [("Npark_outp", 1), ("Npark_n5", 1)]
    return rows


if __name__ == "__main__":
    for device, nfin in sizes():
        print(f"vco {device} nfin={nfin}")
