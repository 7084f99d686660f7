#!/usr/bin/env python3
"""Fin counts of the tristate phase-frequency detector."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fet  # noqa: E402

PUMP_GATE_FINS = 8  # 4 NMOS and 4 PMOS switch fins on every output
LOCK_INPUT_FINS = 2  # lock detector data inverter on UP and DN
TRUE_FLAVOUR = "lvt"  # rvt left UP 3 to 4 ps late and slvt 2 ps early in pfd_reset
OUTPUT_FANOUT = 2
SET_FANOUT = 4  # the set pulse lasts about one slow gate delay
RESET_FANOUT = 1  # sets the overlap together with the two delay inverters
WRITE_MARGIN = 2  # writer over keeper current
KEEPER_FINS = 1
PULSE_FINS = 1  # rvt, the slowest inverter, so the set pulse is as long as it can be
RESET_INVERTERS = 3  # odd, the clear devices are PMOS
HOLD_FINS = 1  # hold is static, its pull-downs only need to win at DC
SIDES = ("up", "dn")


def driver_fins(load_fins, fanout):
    """Fins of each device of an inverter with equal NMOS and PMOS."""
    return max(1, math.ceil(load_fins / fanout / 2 - 1e-9))


def saturation_current(device, corner="tt"):
    return fet.at_vgs(device, 0.7, corner, 0.35)["id_per_fin"]


def stage_delay(flavour, input_fins, load_fins):
    """Logical-effort estimate of an inverter delay, scaled from its FO4 delay."""
    return fet.fo4_ps("tt", flavour) * (1 + load_fins / input_fins) / 5


def sizes():
    complement = driver_fins(PUMP_GATE_FINS, OUTPUT_FANOUT)
    split_load = 2 * complement + 2 * KEEPER_FINS
    split = driver_fins(split_load, OUTPUT_FANOUT)

    # UP has one inverter where UPB has two, so it is made of slower devices
    target = stage_delay("slvt", 2 * split, split_load) + stage_delay("slvt", 2 * complement, PUMP_GATE_FINS)
    true_load = PUMP_GATE_FINS + LOCK_INPUT_FINS
    true = min(range(1, 5), key=lambda fins: abs(stage_delay(TRUE_FLAVOUR, 2 * fins, true_load) - target))

    state_load = 2 * split + 2 * true + 3 + 2 * KEEPER_FINS
    set_pull = math.ceil(2 * state_load / SET_FANOUT)
    clear = math.ceil(WRITE_MARGIN * KEEPER_FINS * saturation_current("nmos_rvt") / saturation_current("pmos_slvt"))
    reset_driver = driver_fins(2 * clear, RESET_FANOUT)

    devices = {}
    for side in SIDES:
        devices.update({
            f"N{side}_pulse_p": PULSE_FINS, f"N{side}_pulse_hold_p": PULSE_FINS,
            f"N{side}_pulse_n": PULSE_FINS, f"N{side}_pulse_hold_n": HOLD_FINS,
            f"N{side}_set_clock": set_pull, f"N{side}_set_pulse": set_pull, f"N{side}_clear": clear,
            f"N{side}_keep_p": KEEPER_FINS, f"N{side}_keep_n": KEEPER_FINS,
            f"N{side}_split_p": split, f"N{side}_split_n": split,
            f"N{side}_true_p": true, f"N{side}_true_n": true,
            f"N{side}_comp_p": complement, f"N{side}_comp_n": complement,
        })

    devices.update({"Nreset_nor_p1": 2, "Nreset_nor_p2": 2, "Nreset_nor_n1": 1, "Nreset_nor_n2": 1})
    for stage in range(1, RESET_INVERTERS):
        devices.update({f"Nreset_delay{stage}_p": 1, f"Nreset_delay{stage}_n": 1})
    devices.update({"Nreset_drive_p": reset_driver, "Nreset_hold_p": reset_driver,
                    "Nreset_drive_n": reset_driver, "Nreset_hold_n": HOLD_FINS})
    return devices


if __name__ == "__main__":
    for name, nfin in sizes().items():
        print(f"pfd {name} nfin={nfin}")
