#!/usr/bin/env python3
"""Differential input capacitance of the V2I, from the AC currents that v2i_input.sp writes."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck_cpu  # noqa: E402

COLUMNS = ["frequency", "i(vfst)", "i(vfst)", "i(vslw)", "i(vslw)"]
VDIFF = 1.0


def read_currents(text):
    """Frequency (Hz) and the complex currents of Vfst and Vslw from wrdata's one row, real and imaginary parts."""
    rows = [row.split() for row in text.splitlines() if row.strip()]
    if len(rows) != 2 or rows[0] != COLUMNS or len(rows[1]) != len(COLUMNS):
        raise ValueError("expected a header of frequency, i(vfst) and i(vslw) and one row of five numbers")
    values = [float(word) for word in rows[1]]
    if not all(math.isfinite(value) for value in values) or values[0] <= 0:
        raise ValueError("the row holds a value that is not finite, or no positive frequency")
    frequency, fst_real, fst_imag, slw_real, slw_imag = values
    return frequency, complex(fst_real, fst_imag), complex(slw_real, slw_imag)


def differential_capacitance(frequency, fst, slw, vdiff=VDIFF):
    """Capacitance (F) across FST and SLW that draws the same differential current, with FST driven at +vdiff/2 and
    SLW at -vdiff/2. A source's current flows into its positive node, so the circuit draws minus it; a ground
    capacitor on each side counts as their series pair, as the filter's ground capacitors do."""
    differential = (-fst + slw) / 2
    capacitance = differential.imag / (2 * math.pi * frequency * vdiff)
    if not capacitance > 0:
        raise ValueError(f"the input draws no capacitive current ({capacitance:.3e} F)")
    return capacitance


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequency, fst, slw = read_currents((folder / "v2i_input.txt").read_text())
        capacitance = differential_capacitance(frequency, fst, slw)
        cpu = deck_cpu.cpu_seconds((folder / "run.log").read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"v2i_input: {folder}: {error}")
    print(f"v2i_cin_diff_ff = {capacitance * 1e15:.3f}")
    print(f"cpu_s = {cpu:.2f}")


if __name__ == "__main__":
    main()
