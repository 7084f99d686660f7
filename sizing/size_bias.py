#!/usr/bin/env python3
"""Fin counts of the constant-gm bias (cells/bias.sp)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fet  # noqa: E402

CORNER = "tt"
CORE = 20e-6             # each core branch
# The PMOS pair sets the current. One fin at 20 uA keeps it well above weak inversion, where
# the current of a constant-gm core goes as T/R; near 20 uA a fin the corner spread of I x R
# was smallest in an operating-point sweep of the core (1 to 2 fins, ratios 2 to 8).
DIODE_FINS = 1
WIDE_RATIO = 4           # density ratio of the two core PMOS
MIRROR_GM_ID = 12        # NMOS 1:1 mirror, its density free, so the outputs come in whole fins
OUTPUTS = {"Nout_cp": 5e-6, "Nout_vco": 80e-6}
START_SENSE_SHARE = 0.5  # start-up sense against the weak pull-up, as a share of the mirror


def main():
    mirror = fet.fins_for("nmos_rvt", CORE, MIRROR_GM_ID, CORNER)
    fins = {"Nb_diode": DIODE_FINS, "Nb_wide": WIDE_RATIO * DIODE_FINS, "Nb_mirror": mirror, "Nb_load": mirror}
    fins.update({name: round(mirror * current / CORE) for name, current in OUTPUTS.items()})

    # start-up and power-down, minimum apart from the sense
    fins.update(Nst_enable=1, Nst_pull1=1, Nst_pull2=1, Nst_sense=round(START_SENSE_SHARE * mirror), Nst_kick=1)
    fins.update(Npd_inv_p=1, Npd_inv_n=1, Npd_core=1, Npd_load=1, Npd_start=1)

    for name, count in fins.items():
        print(f"bias {name} nfin={count}")


if __name__ == "__main__":
    main()
