#!/usr/bin/env python3
"""Sizes of the oscillator bias (vco_bias): band DAC, V2I, finger gates, replica and its amplifier."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fet
import size_vco_cell as cell

# currents
IREF = 20e-6
# the reference diode takes four times the copies' current, which quarters its noise and that of bias's output
REFERENCE_CURRENT = 80e-6
TAIL_RATIO = 9
V2I_CURRENT = 20e-6
V2I_PEAK = 20e-6
FLOOR_STEPS = 0
OTA_CURRENT = 20e-6
REPLICA_SCALE = 1

# bias points
MIRROR_GM_ID = 11
V2I_MIRROR_GM_ID = 16
SINK_GM_ID = 18
OTA_GM_ID = 26
V2I_VGS = 0.15
SWITCH_RATIO = 2
RING_STAGES = 6

# swing reference: one slvt PMOS over two slvt NMOS in series, all gates fully on,
# which gave a tap near vdd - 0.25 V at every corner in an operating-point sweep. Eight fins a
# device keep the ratio and lower the tap's noise, which reaches the ring through the swing.
DIVIDER_FINS = 8
DIVIDER = [("Nupper", DIVIDER_FINS), ("Nlower0", DIVIDER_FINS), ("Nlower1", DIVIDER_FINS)]

# power-down: an inverter for pdb, and the loads and tails held off against leakage only
POWER_DOWN = [("Npd_inv_p", 1), ("Npd_inv_n", 1), ("Npark_pbias", 1), ("Npark_tail", 1)]


def sizes():
    cell_sizes = dict(cell.sizes())
    step = cell.STEP_CURRENT / TAIL_RATIO
    assert abs(V2I_CURRENT + FLOOR_STEPS * step - cell.BASE_STEPS * step) < 1e-9, "the band's base is the V2I plus the floor"
    per_fin = fet.at_gm_id("pmos_rvt", MIRROR_GM_ID)["id_per_fin"]
    unit = max(1, round(step / per_fin))
    reference = round(IREF / step) * unit
    diode = fet.fins_for("nmos_rvt", IREF, SINK_GM_ID)
    v2i_fins = round(V2I_PEAK / fet.at_vgs("nmos_slvt", V2I_VGS)["id_per_fin"])
    # slvt mirror at a low Vsg, so the V2I input keeps its Vds at the top of the loop's common mode
    v2i_mirror = fet.fins_for("pmos_slvt", V2I_PEAK, V2I_MIRROR_GM_ID)
    # lvt pair: a larger Vgs sets its tail lower under the replica level, which is what
    # leaves the output device its Vds with pbias low in band 7 at ss
    ota_pair = fet.fins_for("nmos_lvt", OTA_CURRENT, OTA_GM_ID)
    ota_load = fet.fins_for("pmos_slvt", OTA_CURRENT, MIRROR_GM_ID)

    rows = [("Nref", round(REFERENCE_CURRENT / step) * unit), ("Nnsource", reference), ("Nndiode", diode)]
    for bit in range(cell.BAND_BITS):
        rows += [(f"Nstep{bit}", unit << bit), (f"Nswitch{bit}", SWITCH_RATIO * (unit << bit))]
    sink = round(diode * V2I_CURRENT / IREF)
    rows += [
        ("Nv2ip", v2i_fins), ("Nv2in", v2i_fins),
        ("Nsinkp", sink), ("Nsinkn", sink),
        ("Nmirror", v2i_mirror), ("Ndump", v2i_mirror), ("Nfine", v2i_mirror),
        ("Ntail", round(cell_sizes["Ntail"] / TAIL_RATIO)),
    ]
    if FLOOR_STEPS:
        rows.append(("Nfloor", FLOOR_STEPS * unit))
    for bit in range(cell.BAND_BITS):
        rows += [(f"Npass{bit}", RING_STAGES), (f"Noff{bit}", RING_STAGES)]
    rows += [
        ("Nrtail", cell_sizes["Ntail"] // REPLICA_SCALE),
        ("Nrpair", cell_sizes["Ninp"] // REPLICA_SCALE),
        ("Nrload", cell_sizes["Nloadp"] // REPLICA_SCALE),
    ]
    rows += [(f"Nrload{bit}", cell_sizes[f"Nload{bit}p"] // REPLICA_SCALE) for bit in range(cell.BAND_BITS)]
    rows += DIVIDER
    rows += [
        ("Notap", ota_pair), ("Notan", ota_pair),
        ("Notamirror", ota_load), ("Notaload", ota_load),
        ("Notatail", round(diode * 2 * OTA_CURRENT / IREF)),
    ]
    rows += POWER_DOWN
    return rows


if __name__ == "__main__":
    for device, nfin in sizes():
        print(f"vco_bias {device} nfin={nfin}")
