#!/usr/bin/env python3
"""Fin counts of the lock detector."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fet  # noqa: E402

SAMPLE_DELAY_PS = 150
VDD = 0.7
CAP_CALIBRATION = 0.6  # measured over estimated load: 200 fins gave 150 ps at tt
DATA_FINS = 2  # each data device, driven by the 1-fin data inverters
WRITE_MARGIN = 2  # sampler stack over latch current
LATCH_FINS = 1
SIDES = ("early", "late")


def saturation_current(device, corner="tt"):
    return fet.at_vgs(device, VDD, corner, 0.35)["id_per_fin"]


def cap_fins():
    """Gate fins that a 1-fin rvt inverter takes SAMPLE_DELAY_PS to pull through half the supply."""
    swing = [point["cgg_per_fin"] for point in fet.curve("nmos_rvt", "tt", 0.1) if 0 <= point["vgs"] <= VDD]
    average_cgg = sum(swing) / len(swing)
    delay = (SAMPLE_DELAY_PS - fet.fo4_ps("tt", "slvt")) * 1e-12
    return math.ceil(CAP_CALIBRATION * delay * saturation_current("nmos_rvt") / (average_cgg * VDD / 2))


def window_fins():
    """Two window devices in series with the data device must beat the latch by WRITE_MARGIN."""
    needed = WRITE_MARGIN * LATCH_FINS * saturation_current("pmos_rvt") / saturation_current("nmos_slvt")
    return math.ceil(2 / (1 / needed - 1 / DATA_FINS) - 1e-9)


def sizes():
    window = window_fins()
    devices = {}
    for side in SIDES:
        devices.update({
            f"N{side}_delay_p": 1, f"N{side}_delay_n": 1, f"N{side}_delay_cap": cap_fins(),
            f"N{side}_clock_p": 1, f"N{side}_clock_n": 1,
            f"N{side}_close_p": 1, f"N{side}_close_n": 1,
            f"N{side}_data_p": 1, f"N{side}_data_n": 1,
            f"N{side}_data2_p": 1, f"N{side}_data2_n": 1,
            f"N{side}_set_open": window, f"N{side}_set_close": window, f"N{side}_set_data": DATA_FINS,
            f"N{side}_clear_open": window, f"N{side}_clear_close": window, f"N{side}_clear_data": DATA_FINS,
            f"N{side}_latch_p": LATCH_FINS, f"N{side}_latch_n": LATCH_FINS,
            f"N{side}_latchb_p": LATCH_FINS, f"N{side}_latchb_n": LATCH_FINS,
        })
    return devices


if __name__ == "__main__":
    for name, nfin in sizes().items():
        print(f"lockdet {name} nfin={nfin}")
