#!/usr/bin/env python3
"""Sizes of the oscillator bias (vco_bias): band DAC, V2I, finger gates, replica, its amplifier and the bias filters."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fet
import size_vco_cell as cell

# currents
REFERENCE_CURRENT = 80e-6
# bias's output diode is 16 fins, 5 uA a fin; every copy of it keeps that density
REFERENCE_FINS = 16
# nbias charges its filter capacitor within the bias wait
NBIAS_CURRENT = 160e-6
# A cell tail is 1.33 tail diodes, not 9: the diode, the band DAC and the V2I carry 27 times the
# current they had as a one-ninth copy of a ring a quarter as wide, so their own noise counts five times less.
TAIL_RATIO = 4 / 3
# The band's base is the V2I's 2.5 steps, under the cells' base of 4, which puts 2.4 GHz near the
# middle of band 0 at ff and the bottom of band 0 low enough for a slow part. With the base at 4 steps
# 2.4 GHz lay at the bottom, where band 0's gain rose to 6.7 GHz/V and took the loop's phase margin
# under 55 degrees at N = 8; at 3 steps one part in 30 at ff could not come down to 2.4 GHz.
BASE_STEPS = 2.5
FLOOR_STEPS = 0
V2I_CURRENT = 337.5e-6
# the V2I's swing over Vdiff +-0.2 V, set by its degeneration
V2I_SPAN = 152e-6
OTA_CURRENT = 320e-6
# the replica is three cells side by side, because every cell's load follows its relative current noise
REPLICA_WIDTH = 3

# bias points
MIRROR_GM_ID = 11
V2I_MIRROR_GM_ID = 16
SINK_GM_ID = 18
OTA_GM_ID = 26
V2I_VGS = 0.15
SWITCH_RATIO = 2
RING_STAGES = 6

# swing reference: 0.357 kOhm over 0.793 kOhm through a PMOS switch that is off in power-down and wide
# enough that its resistance moves the tap little, and a sink from nbias that pulls the tap back down, so
# that vref follows a steeper share of a supply step than the divider alone would give at the same level
DIVIDER = [("Nupper", 128)]
SWING_SINK_CURRENT = 95e-6

# bias filters: the iref line into the DAC and nbias, and nbias into the V2I sinks and the amplifier's tail.
# Each resistor is shorted by a transmission gate while settle is high.
FILTERS = ("iref", "nbias")
FILTER_SWITCH_FINS = 16
# settle timer: a PMOS charges the timing node while pd is high, and two inverters square it up
SETTLE = [("Nsettle_charge", 1), ("Nsettle_inv1p", 1), ("Nsettle_inv1n", 1), ("Nsettle_inv2p", 1), ("Nsettle_inv2n", 1)]

# power-down: an inverter for pdb, and the loads and tails held off against leakage only
POWER_DOWN = [("Npd_inv_p", 1), ("Npd_inv_n", 1), ("Npark_pbias", 1), ("Npark_tail", 1), ("Npark_iref", 4),
              ("Npark_nbias", 1)]


def sizes():
    cell_sizes = dict(cell.sizes())
    step = cell.WIDTH * cell.STEP_CURRENT / TAIL_RATIO
    per_fin = REFERENCE_CURRENT / REFERENCE_FINS
    unit = max(1, round(step / per_fin))
    assert abs(V2I_CURRENT + FLOOR_STEPS * step - BASE_STEPS * step) < 1e-9, "the band's base is the V2I plus the floor"
    diode = fet.fins_for("nmos_rvt", NBIAS_CURRENT, SINK_GM_ID)
    v2i_fins = round(V2I_CURRENT / fet.at_vgs("nmos_slvt", V2I_VGS)["id_per_fin"])
    # slvt mirror at a low Vsg, so the V2I input keeps its Vds at the top of the loop's common mode
    v2i_mirror = fet.fins_for("pmos_slvt", V2I_CURRENT, V2I_MIRROR_GM_ID)
    # lvt pair: a larger Vgs sets its tail lower under the replica level, which is what
    # leaves the output device its Vds with pbias low in band 7 at ss
    ota_pair = fet.fins_for("nmos_lvt", OTA_CURRENT, OTA_GM_ID)
    ota_load = fet.fins_for("pmos_slvt", OTA_CURRENT, MIRROR_GM_ID)

    rows = [("Nref", REFERENCE_FINS), ("Nnsource", round(NBIAS_CURRENT / per_fin)), ("Nndiode", diode)]
    for bit in range(cell.BAND_BITS):
        rows += [(f"Nstep{bit}", unit << bit), (f"Nswitch{bit}", SWITCH_RATIO * (unit << bit))]
    sink = round(diode * V2I_CURRENT / NBIAS_CURRENT)
    rows += [
        ("Nv2ip", v2i_fins), ("Nv2in", v2i_fins),
        ("Nsinkp", sink), ("Nsinkn", sink),
        ("Nmirror", v2i_mirror), ("Ndump", v2i_mirror), ("Nfine", v2i_mirror),
        ("Ntail", math.ceil(cell_sizes["Ntail"] / TAIL_RATIO)),
    ]
    if FLOOR_STEPS:
        rows.append(("Nfloor", FLOOR_STEPS * unit))
    for bit in range(cell.BAND_BITS):
        rows += [(f"Npass{bit}", cell.WIDTH * (RING_STAGES + REPLICA_WIDTH)), (f"Noff{bit}", cell.WIDTH * (RING_STAGES + REPLICA_WIDTH))]
    rows += [
        ("Nrtail", cell_sizes["Ntail"] * REPLICA_WIDTH),
        ("Nrpair", cell_sizes["Ninp"] * REPLICA_WIDTH),
        ("Nrload", cell_sizes["Nloadp"] * REPLICA_WIDTH),
    ]
    rows += [(f"Nrload{bit}", cell_sizes[f"Nload{bit}p"] * REPLICA_WIDTH) for bit in range(cell.BAND_BITS)]
    rows += DIVIDER
    rows.append(("Nlower", round(diode * SWING_SINK_CURRENT / NBIAS_CURRENT)))
    rows += [
        ("Notap", ota_pair), ("Notan", ota_pair),
        ("Notamirror", ota_load), ("Notaload", ota_load),
        ("Notatail", round(diode * 2 * OTA_CURRENT / NBIAS_CURRENT)),
    ]
    for name in FILTERS:
        rows += [(f"Nshort_{name}_n", FILTER_SWITCH_FINS), (f"Nshort_{name}_p", FILTER_SWITCH_FINS)]
    rows += SETTLE
    rows += POWER_DOWN
    return rows


if __name__ == "__main__":
    for device, nfin in sizes():
        print(f"vco_bias {device} nfin={nfin}")
