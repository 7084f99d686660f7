"""Icarus test of pll_ctrl: reset released at several phases of the reference and of the divided clock."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from cocotb_reset import unknown_bits

REF_PS = 3333
DIV_PS = 3119
PHASES = 8
RESET_CYCLES = 4
# reference edges from release to pd falling: two of the synchroniser, one into S_BIAS, one to the pin
START_EDGES = 4
BIAS_EDGES = 64
# The first band count runs 64 reference cycles, which hold 64 x 3333 / 3119 = 68.4 divided edges.
FIRST_COUNT = (68, 69)
WATCH_CYCLES = 150


def release_times(phases, ref_ps, div_ps):
    """(clock, phase, offset in ps from that clock's rising edge) for every release, reference first."""
    if isinstance(phases, bool) or not isinstance(phases, int) or phases < 1:
        raise ValueError(f"phases must be a whole number of at least 1, not {phases!r}")
    return [(clock, phase, (phase * period) // phases)
            for clock, period in (("ref_in", ref_ps), ("div_out", div_ps)) for phase in range(phases)]


def judge(record):
    """The reasons a release failed, from its record; an empty list is a pass."""
    problems = []
    if record["unknown"]:
        problems.append(f"unknown output bits {record['unknown']}")
    if record["start_edges"] != START_EDGES:
        problems.append(f"pd fell {record['start_edges']} reference edges after release, expected {START_EDGES}")
    if record["bias_edges"] != BIAS_EDGES:
        problems.append(f"osc_off fell {record['bias_edges']} edges after pd, expected {BIAS_EDGES}")
    if record["first_count"] not in FIRST_COUNT:
        problems.append(f"first band count {record['first_count']}, expected one of {FIRST_COUNT}")
    return problems


async def release_at(dut, clock, offset_ps):
    """Reset for a few reference cycles, then release offset_ps after a rising edge of clock; returns a record."""
    await Timer(1, unit="ps")
    dut.rst_n.value = 0
    for _ in range(RESET_CYCLES):
        await RisingEdge(dut.ref_in)
    await RisingEdge(getattr(dut, clock))
    if offset_ps:
        await Timer(offset_ps, unit="ps")
    dut.rst_n.value = 1

    unknown = {}
    edges = 0
    start_edges = bias_edges = None
    first_count = None
    while edges < WATCH_CYCLES:
        await RisingEdge(dut.ref_in)
        edges += 1
        await Timer(REF_PS // 4, unit="ps")
        await ReadOnly()
        for name, count in unknown_bits(dut).items():
            unknown[name] = max(unknown.get(name, 0), count)
        if unknown:
            continue
        if start_edges is None and dut.pd.value == 0:
            start_edges = edges
        if start_edges is not None and bias_edges is None and dut.osc_off.value == 0:
            bias_edges = edges - start_edges
        # the first count is stored when the search leaves band 4
        if first_count is None and bias_edges is not None and int(dut.band.value) != 4:
            first_count = int(dut.high_count.value) if int(dut.band.value) < 4 else int(dut.low_count.value)
    return {"unknown": unknown, "start_edges": start_edges, "bias_edges": bias_edges, "first_count": first_count}


@cocotb.test()
async def reset_phases(dut):
    """Both clocks run freely; each release is judged on its start and its first band count."""
    dut.PSEL.value = 0
    dut.PENABLE.value = 0
    dut.PWRITE.value = 0
    dut.PADDR.value = 0
    dut.PWDATA.value = 0
    dut.early.value = 0
    dut.late.value = 0
    dut.rst_n.value = 0
    Clock(dut.ref_in, REF_PS, unit="ps").start()
    Clock(dut.div_out, DIV_PS, unit="ps").start(start_high=False)

    phases = int(os.environ.get("RESET_PHASES", PHASES))
    records = []
    for clock, phase, offset in release_times(phases, REF_PS, DIV_PS):
        record = await release_at(dut, clock, offset)
        record.update(clock=clock, phase=phase, offset_ps=offset, problems=judge(record))
        records.append(record)
        dut._log.info("release %s phase %d/%d: %s", clock, phase, phases, record["problems"] or "pass")
    Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps({"phases": phases, "releases": records}, indent=1))
