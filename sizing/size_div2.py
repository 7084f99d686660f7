#!/usr/bin/env python3
"""Fin counts for div2, the TSPC divide-by-2, from gate delays at the slow corner."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fet  # noqa: E402

CORNER = "ss"
VDD = 0.66            # top of the swept range, the ss supply is 0.665 V
CWIRE = 0.15e-15
STAGE_S = 7e-12       # C*V/I is optimistic, sized at 10 ps the ss toggle stopped below 11 GHz
LOAD_FINS = 21        # divm clock devices and clock inverter on q
FEEDBACK_FINS = 3     # first-stage gates on s3
MINIMUM = 1           # keeper, reset and reset inverter hold static levels only


def gate_cap(fins, flavour="rvt"):
    return CWIRE + fins * fet.at_vgs(f"nmos_{flavour}", VDD, CORNER)["cgg_per_fin"]


def fins_for_delay(device, load, stack=1, delay=STAGE_S):
    """Fins that slew a node of capacitance load through vdd/2 within delay, through a stack."""
    current = fet.at_vgs(device, VDD, CORNER)["id_per_fin"]
    return max(1, math.ceil(load * VDD / 2 * stack / (current * delay) - 1e-9))


# output buffer
q_load = gate_cap(LOAD_FINS)
q_n = fins_for_delay("nmos_lvt", q_load)
q_p = fins_for_delay("pmos_lvt", q_load)
qb_load = gate_cap(q_n + q_p, "lvt")
qb_n = fins_for_delay("nmos_lvt", qb_load)
qb_p = fins_for_delay("pmos_lvt", qb_load)

# third stage drives the output buffer and the first stage
s3_load = gate_cap(qb_n + qb_p + FEEDBACK_FINS)
s3_n = fins_for_delay("nmos_rvt", s3_load, stack=2)
s3_p = fins_for_delay("pmos_rvt", s3_load)

# second stage, precharged node b, discharged through data, reset and clock
b_load = gate_cap(s3_n + s3_p + MINIMUM)
b_n = fins_for_delay("nmos_rvt", b_load, stack=3)
b_p = fins_for_delay("pmos_rvt", b_load)

# first stage drives the second stage's data device
a_load = gate_cap(b_n)
a_n = fins_for_delay("nmos_rvt", a_load)
a_p = fins_for_delay("pmos_rvt", a_load, stack=2)

sizes = {
    "Np1a": a_p, "Np1b": a_p, "Nn1": a_n,
    "Np2": b_p, "Nn2a": b_n, "Nn2r": b_n, "Nn2b": b_n,
    "Np3": s3_p, "Nn3a": s3_n, "Nn3b": s3_n,
    "Nkp1": MINIMUM, "Nkp2": MINIMUM, "Nkn2": MINIMUM, "Nkn1": MINIMUM,
    "Nrs": MINIMUM, "Nrp": MINIMUM, "Nrn": MINIMUM,
    "Nqbp": qb_p, "Nqbn": qb_n, "Nqp": q_p, "Nqn": q_n,
}

for name, nfin in sizes.items():
    print(f"div2 {name} nfin={nfin}")
