#!/usr/bin/env python3
"""Fin counts of the constant-gm bias (cells/bias.sp)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fet  # noqa: E402

CORNER = "tt"
CORE = 5e-6              # each core branch
DIODE_GM_ID = 18         # near weak inversion, so the current goes nearly as 1/R
MIRROR_GM_ID = 15
WIDE_RATIO = 8           # density ratio of the two core NMOS
OUTPUTS = {"Nout_cp": 5e-6, "Nout_vco": 20e-6}
START_SENSE_COPIES = 2   # start-up sense against the weak pull-up


def main():
    diode = fet.fins_for("nmos_rvt", CORE, DIODE_GM_ID, CORNER)
    mirror = fet.fins_for("pmos_rvt", CORE, MIRROR_GM_ID, CORNER)
    fins = {"Nb_diode": diode, "Nb_wide": WIDE_RATIO * diode, "Nb_mirror": mirror, "Nb_load": mirror}
    fins.update({name: round(current / CORE) * diode for name, current in OUTPUTS.items()})

    # start-up and power-down, minimum apart from the sense
    fins.update(Nst_enable=1, Nst_pull1=1, Nst_pull2=1, Nst_sense=START_SENSE_COPIES * diode, Nst_kick=1)
    fins.update(Npd_inv_p=1, Npd_inv_n=1, Npd_core=1, Npd_load=1, Npd_start=1)

    for name, count in fins.items():
        print(f"bias {name} nfin={count}")


if __name__ == "__main__":
    main()
