"""Icarus reset test of pll_ctrl: every output known after reset from an unknown power-up."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

OUTPUTS = ("PRDATA", "PREADY", "PSLVERR", "pd", "preset", "tap_p", "tap_n", "hold", "icp", "band", "m", "div_rst", "bypass",
           "out_en", "osc_off", "locked")
REF_PS = 3333
DIV_PS = 3119
AFTER_CYCLES = 200


def unknown_bits(dut):
    bits = {}
    for name in OUTPUTS:
        text = str(getattr(dut, name).value).lower()
        count = sum(1 for bit in text if bit not in "01")
        if count:
            bits[name] = count
    return bits


@cocotb.test()
async def reset_unknown(dut):
    """No initial values: clocks run and the bus idles, then reset is applied and released."""
    dut.PSEL.value = 0
    dut.PENABLE.value = 0
    dut.PWRITE.value = 0
    dut.PADDR.value = 0
    dut.PWDATA.value = 0
    dut.early.value = 0
    dut.late.value = 0
    dut.rst_n.value = 1
    Clock(dut.ref_in, REF_PS, unit="ps").start()
    Clock(dut.div_out, DIV_PS, unit="ps").start(start_high=False)

    await Timer(5 * REF_PS, unit="ps")
    await ReadOnly()
    before = unknown_bits(dut)
    dut._log.info("state before reset %s, timer %s", dut.state.value, dut.timer.value)

    await Timer(1, unit="ps")
    dut.rst_n.value = 0
    await Timer(4 * REF_PS, unit="ps")
    await ReadOnly()
    during = unknown_bits(dut)
    await Timer(1, unit="ps")
    dut.rst_n.value = 1

    worst = dict(during)
    for _ in range(AFTER_CYCLES):
        await RisingEdge(dut.ref_in)
        await Timer(REF_PS // 4, unit="ps")
        await ReadOnly()
        for name, count in unknown_bits(dut).items():
            worst[name] = max(worst.get(name, 0), count)

    result = {"before_reset": sum(before.values()), "reset_unknown": sum(worst.values()), "bits": worst}
    Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps(result, indent=1))
    dut._log.info("before reset %s, after reset %s", before, worst)
