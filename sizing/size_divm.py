#!/usr/bin/env python3
"""Fin counts for divm, the four-flop shift-register counter, from gate delays at the slow corner."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fet  # noqa: E402

CORNER = "ss"
VDD = 0.66            # top of the swept range, the ss supply is 0.665 V
CWIRE = 0.15e-15
STAGE_S = 10e-12      # half of the 200 ps cycle at 5 GHz holds the feedback gate and two latch stages
OUT_LOAD_FINS = 8     # PFD and lock detector clock inputs
FEEDBACK_STACK = 7    # clock, two ratio devices per window term, q3 and the q1b or q2 device, with m = 7
FEEDBACK_STACK_P = 4  # clock, q1b, q2 and skip
RESET_RATIO = 2       # the out reset overpowers the out pull-up by this factor
KEEPER_RATIO = 2      # the flop-0 slave pull-down carries this many times the keeper current
MINIMUM = 1           # static decode, keeper and the resets that meet no drive


def gate_cap(fins):
    return CWIRE + fins * fet.at_vgs("nmos_lvt", VDD, CORNER)["cgg_per_fin"]


def fins_for_delay(device, load, stack=1):
    """Fins that slew a node of capacitance load through vdd/2 within STAGE_S, through a stack."""
    current = fet.at_vgs(device, VDD, CORNER)["id_per_fin"]
    return max(1, math.ceil(load * VDD / 2 * stack / (current * STAGE_S) - 1e-9))


sizes = {}

# latch stages of the three tap flops, each a clocked inverter of two-device stacks
tap_load = gate_cap(2 + 2 + 2)        # next master, and the feedback gate's tap pair (counted at two fins)
tap_n = fins_for_delay("nmos_lvt", tap_load, stack=2)
tap_p = fins_for_delay("pmos_lvt", tap_load, stack=2)
master_load = gate_cap(tap_n + tap_p)
master_n = fins_for_delay("nmos_lvt", master_load, stack=2)
master_p = fins_for_delay("pmos_lvt", master_load, stack=2)
for flop in ("1", "2", "3"):
    for device in ("mdp", "mcp"):
        sizes[f"Nf{flop}_{device}"] = master_p
    for device in ("mcn", "mdn"):
        sizes[f"Nf{flop}_{device}"] = master_n
    for device in ("sdp", "scp"):
        sizes[f"Nf{flop}_{device}"] = tap_p
    for device in ("scn", "sdn"):
        sizes[f"Nf{flop}_{device}"] = tap_n
    sizes[f"Nf{flop}_rst"] = MINIMUM

# out driver, its reset and the flop-0 slave that feeds it
out_load = gate_cap(OUT_LOAD_FINS + master_n + master_p)
sizes["Noutp"] = fins_for_delay("pmos_lvt", out_load)
sizes["Noutn"] = fins_for_delay("nmos_lvt", out_load)
sizes["Noutrst"] = RESET_RATIO * sizes["Noutp"]
slave_load = gate_cap(sizes["Noutp"] + sizes["Noutn"] + MINIMUM)
slave_n = fins_for_delay("nmos_lvt", slave_load, stack=2)
keeper_current = MINIMUM * fet.at_vgs("pmos_lvt", VDD, CORNER)["id_per_fin"]
slave_n = max(slave_n, math.ceil(KEEPER_RATIO * 2 * keeper_current / fet.at_vgs("nmos_lvt", VDD, CORNER)["id_per_fin"]))
slave_p = fins_for_delay("pmos_lvt", slave_load, stack=2)
sizes.update({"Nf0_sdp": slave_p, "Nf0_scp": slave_p, "Nf0_scn": slave_n, "Nf0_sdn": slave_n, "Nf0_keep": MINIMUM})

# feedback gate, the clocked master of flop 0
feedback_load = gate_cap(slave_n + slave_p)
feedback_n = fins_for_delay("nmos_lvt", feedback_load, stack=FEEDBACK_STACK)
feedback_p = fins_for_delay("pmos_lvt", feedback_load, stack=FEEDBACK_STACK_P)
for device in ("Nfb_ckn", "Nfb_n1", "Nfb_n21", "Nfb_n12", "Nfb_n2", "Nfb_n11", "Nfb_n10", "Nfb_n3", "Nfb_n1b", "Nfb_n2b",
               "Nfb_nskip"):
    sizes[device] = feedback_n
for device in ("Nfb_ckp", "Nfb_p1", "Nfb_p21", "Nfb_p12", "Nfb_p2", "Nfb_p11", "Nfb_p10", "Nfb_p3", "Nfb_p1b", "Nfb_p2b",
               "Nfb_pskip"):
    sizes[device] = feedback_p

# q1b for the m = 7 term, static, with the whole clock-high phase to settle
q1b_load = gate_cap(feedback_n + feedback_p)
sizes["Nq1bp"] = fins_for_delay("pmos_lvt", q1b_load)
sizes["Nq1bn"] = fins_for_delay("nmos_lvt", q1b_load)
# q1 also carries this inverter, so check that its slave still makes it at the taps' fins
q1_load = gate_cap(2 + 2 + 2 + sizes["Nq1bp"] + sizes["Nq1bn"])
assert fins_for_delay("nmos_lvt", q1_load, stack=2) == tap_n and fins_for_delay("pmos_lvt", q1_load, stack=2) == tap_p

# window decode, static
for device in ("Nskip_n2", "Nskip_n1", "Nskip_n0", "Nskip_p2", "Nskip_p1", "Nskip_p0"):
    sizes[device] = MINIMUM

# inverted clock, into every master's NMOS and every slave's PMOS clock device
ckb_load = gate_cap(3 * (master_n + tap_p) + feedback_n + slave_p)
sizes["Nckbp"] = fins_for_delay("pmos_lvt", ckb_load)
sizes["Nckbn"] = fins_for_delay("nmos_lvt", ckb_load)

for name, nfin in sizes.items():
    print(f"divm {name} nfin={nfin}")
