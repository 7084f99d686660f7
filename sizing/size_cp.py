#!/usr/bin/env python3
"""Fin counts of the charge pump (cells/cp.sp)."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fet  # noqa: E402

CORNER = "tt"
VDD = 0.70
UNIT = 0.5e-6            # pump current per code step
IREF = 5e-6              # sunk from the reference input by the bias
ICP = 32 * UNIT          # N = 16 code
BRANCH_GM_ID = 15        # pump sources
UNIT_FINS = 4            # DAC unit, matched by its area and a 150 mV degeneration
SINK_FINS = 128          # sink reference and sinks, matched by their area and a 60 mV degeneration
CASCODE_FINS = 8         # sink cascodes, small so that little charge moves at the switched node
SELECT_PER_FIN = 1e-6    # DAC select switches, gate drive only vdd - nb
SWITCH_DROP = 0.03       # sink switch drop at ICP
LOAD_GM_ID = 10          # common-mode sense loads
FOLD_GM_ID = 15          # fold diode, near the adder drain voltage
ADDER_RATIO = 2          # correction adders against the sense sides
SOURCE_RATIO = 4         # branch sources against the source reference, the correction's gain
PRESET_OHMS = 0.205e3    # each preset transmission gate, small against the filter resistor for the tap steps
TAP_SWITCH = 64          # tap rails and switches, a small share of their 1.9 kOhm arms


def switch_fins(device, vgs, current, drop):
    conductance = fet.at_vgs(device, vgs, CORNER, 0.1)["id_per_fin"] / 0.1
    return math.ceil(current / drop / conductance)


def main():
    fins = {}

    # reference input and code DAC
    fins["Nin"] = round(IREF / UNIT) * UNIT_FINS
    for bit in range(6):
        fins[f"Ndac{bit}"] = UNIT_FINS * 2 ** bit
    for bit in range(6):
        fins[f"Nsel{bit}"] = max(1, math.ceil(2 ** bit * UNIT / SELECT_PER_FIN))

    # pump branches and their replicas
    sink = SINK_FINS
    reference = math.ceil(fet.fins_for("pmos_rvt", ICP, BRANCH_GM_ID, CORNER) / SOURCE_RATIO)
    source = SOURCE_RATIO * reference
    switch = switch_fins("nmos_rvt", VDD - 0.05, ICP, SWITCH_DROP)
    fins.update(Nref_switch=switch, Nref_cascode=CASCODE_FINS, Nref=sink, Nmir=sink // SOURCE_RATIO, Npref=reference)
    fins.update(Ncas_feed=UNIT_FINS, Ncas_diode=1)
    for side in ("up", "dn"):
        fins.update({f"N{side}_source": source, f"N{side}_phase_p": 1, f"N{side}_phase_n": 1, f"N{side}_charge": switch,
                     f"N{side}_spill": switch, f"N{side}_discharge": switch, f"N{side}_dump": switch,
                     f"N{side}_cascode": CASCODE_FINS, f"N{side}_sink": sink})

    # mid-supply reference
    fins.update(Nmid_high=1, Nmid_low=1)

    # power-down: pdb for the upper mid-supply device, and vmid grounded against leakage only
    fins.update(Npd_inv_p=1, Npd_inv_n=1, Npark_vmid=1, Npark_nb=1)

    # common-mode sense, one fin a control node at mid-supply
    side = 2 * fet.at_vgs("nmos_slvt", VDD / 2, CORNER)["id_per_fin"]
    load = fet.fins_for("pmos_lvt", side, LOAD_GM_ID, CORNER)
    fold = fet.fins_for("nmos_rvt", side, FOLD_GM_ID, CORNER)
    fins.update(Nsense_fst=1, Nsense_slw=1, Nsense_mid=2, Nload_sum=load, Nload_mid=load,
                Nfold_mid=load, Nfold_diode=fold)

    # correction adders into the source reference
    fins.update(Nadd_source=ADDER_RATIO * load, Nadd_sink=ADDER_RATIO * fold)

    # preset gates, NMOS and PMOS halves at mid-supply
    pair = sum(fet.at_vgs(device, VDD / 2, CORNER, 0.1)["id_per_fin"] / 0.1 for device in ("nmos_lvt", "pmos_lvt"))
    gate = math.ceil(1 / (PRESET_OHMS * pair))
    fins.update(Npreset_inv_p=4, Npreset_inv_n=4, Npreset_fst_n=gate, Npreset_fst_p=gate,
                Npreset_slw_n=gate, Npreset_slw_p=gate)

    # Kvco taps, resistor arms with switches and rails opened by preset
    fins.update(Ntap_awake=TAP_SWITCH, Ntap_head=TAP_SWITCH, Ntap_foot=TAP_SWITCH, Ntapp_inv_p=1, Ntapp_inv_n=1, Ntapn_inv_p=1,
                Ntapn_inv_n=1, Ntap_fst_raise=TAP_SWITCH, Ntap_fst_lower=TAP_SWITCH, Ntap_slw_raise=TAP_SWITCH,
                Ntap_slw_lower=TAP_SWITCH)

    for name, count in fins.items():
        print(f"cp {name} nfin={count}")


if __name__ == "__main__":
    main()
