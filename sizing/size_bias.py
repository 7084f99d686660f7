#!/usr/bin/env python3
"""Fin counts of the bias core (cells/bias.sp), and with --resistors its resistors."""

import argparse
import math

SIGMA_VT1 = 0.015

# outputs at tt, the currents that the pump's DAC and the oscillator's band map were measured with
OUTPUTS = {"Nout_cp": 5.14e-6, "Nout_vco": 78.5e-6}
CTAT_SHARE = 0.495

# rising term: a weak-inversion pair with n = 1.07 on this kit, so n VT ln 8 is 57.1 mV at 25 C
PAIR_RATIO = 8
PTAT_VOLTS = 57.1e-3
PAIR_OFFSET = 1e-3

# falling term: pmos_lvt at 0.08 uA a fin gives 0.174 V at 25 C and -0.70 mV/K
# (operating points at -40, 25 and 125 C). Against a term proportional to T that asks
# for CTAT/PTAT = 0.174 / (0.70e-3 * 298) = 0.83, a share of 0.45 of the sum; the corner
# sweep of the core put the flattest Icp x R at 0.495.
CTAT_VOLTS = 0.174
CTAT_ERROR = 0.004   # of the sum, one sigma of the reference device's own shift

# copies: every NMOS copy of the sum and every PMOS copy of the rising term runs
# over a resistor, so a threshold shift moves it by the shift over (V + n VT)
NMOS_DEGENERATION = 0.0975
PMOS_DEGENERATION = 0.133
SLOPE_VOLTS = 0.0275  # n VT at 25 C
CP_COPY_ERROR = 0.012
# The pump copy is a quarter of the sum by fins. Measured at tt, its drain sits 70 mV above
# the sum diode's and it gains 1.1 %, and the oscillator copy's sits 56 mV below and loses 1.0 %.
CP_COPY_GAIN = 0.011
VCO_COPY_LOSS = 0.010
SUM = OUTPUTS["Nout_cp"] * 4 / (1 + CP_COPY_GAIN)


def power_of_two(count):
    return 2 ** math.ceil(math.log2(count))


def fins():
    # pair: offset sigma of the diode and the wide device together
    diode = power_of_two(SIGMA_VT1 ** 2 * (1 + 1 / PAIR_RATIO) / PAIR_OFFSET ** 2)
    found = {"Nptat_load": diode, "Nptat_mirror": diode, "Nptat_diode": diode, "Nptat_wide": PAIR_RATIO * diode,
             "Nptat_copy": diode}

    # falling term: the reference device's shift over the whole of I x Rctat
    whole = CTAT_VOLTS / CTAT_SHARE
    reference = power_of_two((SIGMA_VT1 / (CTAT_ERROR * whole)) ** 2)
    found.update(Nctat_ref=reference, Nctat_drive=reference // 2)

    # pump copy: sqrt(1/n + 1/4n) shifts over the degeneration
    spread = SIGMA_VT1 / (CP_COPY_ERROR * (NMOS_DEGENERATION + SLOPE_VOLTS))
    pump = power_of_two(spread ** 2 * (1 + 1 / 4))
    summing = 4 * pump
    found.update(Nctat_feed=summing // 2, Nsum=summing, Nout_cp=pump,
                 Nout_vco=round(summing * OUTPUTS["Nout_vco"] / SUM / (1 - VCO_COPY_LOSS)))

    # supply header, start-up and power-down; the output switches drop under 10 mV
    found.update(Nhead=64, Nst_pull1=1, Nst_pull2=1, Nst_sense=diode // 4, Nst_kick=1, Npd_inv_p=1, Npd_inv_n=1,
                 Nsw_cp=64, Nsw_vco=128, Npd_pair=1, Npd_sum=1, Npd_start=1)
    return found


def resistors(sizes):
    rising = SUM * (1 - CTAT_SHARE)
    per_fin = NMOS_DEGENERATION / SUM * sizes["Nsum"]
    return {
        "Rptat": PTAT_VOLTS / rising,
        "Rctat": CTAT_VOLTS / (SUM * CTAT_SHARE),
        "Rdeg_load": PMOS_DEGENERATION / rising,
        "Rdeg_mirror": PMOS_DEGENERATION / rising,
        "Rdeg_copy": PMOS_DEGENERATION / rising,
        "Rdeg_sum": per_fin / sizes["Nsum"],
        "Rdeg_feed": per_fin / sizes["Nctat_feed"],
        "Rdeg_cp": per_fin / sizes["Nout_cp"],
        "Rdeg_vco": per_fin / sizes["Nout_vco"],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--resistors", action="store_true", help="print the resistors at res_factor 1 instead")
    args = parser.parse_args()
    sizes = fins()
    if args.resistors:
        for name, ohms in resistors(sizes).items():
            print(f"bias {name} {ohms / 1e3:.4g}k")
        return
    for name, count in sizes.items():
        print(f"bias {name} nfin={count}")


if __name__ == "__main__":
    main()
