import math
import subprocess
import sys

import pytest

from netlist import ROOT

sys.path.insert(0, str(ROOT / "model"))
import v2i_input  # noqa: E402

HEADER = " frequency         i(vfst)           i(vfst)           i(vslw)           i(vslw)\n"
PYTHON = ROOT / "build" / "venv" / "bin" / "python"


def row(frequency, fst, slw):
    return HEADER + f" {frequency:.10e} {fst.real:.10e} {fst.imag:.10e} {slw.real:.10e} {slw.imag:.10e}\n"


def currents(frequency, floating, grounded):
    """Source currents with FST at +0.5 V and SLW at -0.5 V across a floating capacitor and one to ground on each side."""
    omega = 2 * math.pi * frequency
    into_fst = 1j * omega * (floating * 1.0 + grounded * 0.5)
    return -into_fst, into_fst


def test_a_floating_capacitor_reads_as_itself():
    fst, slw = currents(1e7, 10e-15, 0.0)
    assert v2i_input.differential_capacitance(*v2i_input.read_currents(row(1e7, fst, slw))) == pytest.approx(10e-15, rel=1e-9)


def test_ground_capacitors_count_as_their_series_pair():
    fst, slw = currents(1e8, 4e-15, 20e-15)
    assert v2i_input.differential_capacitance(1e8, fst, slw) == pytest.approx(14e-15, rel=1e-9)


def test_the_recorded_row_at_tt():
    # the row that v2i_input.sp wrote at tt on the cells of this change
    text = HEADER + " 1.0000000000e+07 -1.1808409070e-10 -6.8969603280e-07  1.0744570507e-10  6.8969806614e-07\n"
    assert v2i_input.differential_capacitance(*v2i_input.read_currents(text)) == pytest.approx(10.977e-15, rel=1e-4)


def test_swapped_sources_fail():
    fst, slw = currents(1e7, 10e-15, 0.0)
    with pytest.raises(ValueError):
        v2i_input.differential_capacitance(1e7, slw, fst)


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    HEADER.replace("i(vslw)", "i(vpd)"),
    HEADER + " 1e7 0 -1e-7 0\n",
    HEADER + " 1e7 0 -1e-7 0 nan\n",
    HEADER + " 0 0 -1e-7 0 1e-7\n",
    HEADER + " 1e7 0 -1e-7 0 1e-7\n 2e7 0 -2e-7 0 2e-7\n",
    HEADER + " 1e7 0 -1e-7 0 x\n",
])
def test_missing_or_garbled_rows_fail(text):
    with pytest.raises(ValueError):
        v2i_input.read_currents(text)


def test_missing_output_fails(tmp_path):
    done = subprocess.run([str(PYTHON), str(ROOT / "model" / "v2i_input.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0 and "v2i_cin_diff_ff" not in done.stdout
