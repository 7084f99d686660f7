"""pll_ctrl closed around the loop model, one case file at a time."""

import copy
import heapq
import json
import os
import sys
import traceback
from pathlib import Path

import numpy as np
import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))
import calibration  # noqa: E402
import loop_model  # noqa: E402
import logic_cases as cases  # noqa: E402

CTRL, DIV, PUMP, STATUS = 0x00, 0x04, 0x08, 0x0C
S_CAL_FAIL = 9
S_CAL_HIGH, S_CAL_LOW = 12, 13
PUMP_CALIBRATE = 1 << 13
STATUS_CLAMP = 1 << 7
STATUS_CALIBRATED = 1 << 14
STICKY = 0x8E
TRIM = (26, 29, 31, 33, 35, 37, 39, 41)
# reference stop: hold within this many divided edges of the missing edge, and the held frequency
HOLD_EDGES = 2
HELD_SHARE = 0.01
HELD_CYCLES = 16
FLAG_DELAY = 150e-12
DIV_PULSE = 200e-12
RESET_CYCLES = 4
SYNCHRONISER_CYCLES = 2
# reference edges from a release of reset to pd falling, and from there to osc_off falling
START_EDGES = 4
BIAS_EDGES = 64
# the gain's 9 cycles after a change of N, band or scale, and the pins' flop
CODE_CYCLES = 10
# the cycle of a tap count's state at which a case's count error is put in, inside the 128-cycle window
TAP_ERROR_CYCLE = 80
OUTPUTS = ("PRDATA", "PREADY", "PSLVERR", "pd", "preset", "tap_p", "tap_n", "hold", "icp", "band", "m", "div_rst", "bypass",
           "out_en", "osc_off", "locked")


class Unknown(Exception):
    pass


def value(signal):
    text = str(signal.value)
    if any(bit not in "01" for bit in text):
        raise Unknown(f"{signal._name} is {text}")
    return int(text, 2)


class CaseFailed(Exception):
    pass


class Harness:
    """Reference clock, divided clock, lock detector flags and APB, all driven from one timeline."""

    def __init__(self, dut, params, case):
        self.dut = dut
        self.params = params
        self.case = case
        self.period = 1 / params.f_ref
        self.period_fs = self.period / 1e-15
        self.start_fs = round(get_sim_time("fs")) + 1_000_000
        self.cycle = 0
        self.events = []
        self.order = 0
        self.ref_running = True
        self.div_high = False
        self.div_edges_driven = 0
        self.bus = []
        self.bus_phase = None
        self.history = []
        self.rng = np.random.default_rng(case.seed)
        self.loop = loop_model.Loop(params, 16, 0, vdiff=0.0, phase_error=0.0)
        self.reset_done_us = None
        self.calibration = None
        self.hold_edges = None
        self.trigger = None
        self.state_run = 0
        self.last_state = None

        dut.ref_in.value = 0
        dut.div_out.value = 0
        dut.early.value = 0
        dut.late.value = 0
        dut.PSEL.value = 0
        dut.PENABLE.value = 0
        dut.PWRITE.value = 0
        dut.PADDR.value = 0
        dut.PWDATA.value = 0
        dut.rst_n.value = 0

    def now_us(self):
        return self.cycle * self.period * 1e6

    def at(self, seconds, signal, level):
        when = self.start_fs + round((self.cycle * self.period + seconds) / 1e-15)
        heapq.heappush(self.events, (when, self.order, signal, level))
        self.order += 1

    async def advance_to(self, when):
        while self.events and self.events[0][0] <= when:
            time, _, signal, level = heapq.heappop(self.events)
            now = round(get_sim_time("fs"))
            if time > now:
                await Timer(time - now, unit="fs")
            self.apply(signal, level)
        now = round(get_sim_time("fs"))
        if when > now:
            await Timer(when - now, unit="fs")

    def apply(self, signal, level):
        if signal == "div":
            if level and not self.div_high:
                self.div_edges_driven += 1
            self.div_high = bool(level)
            self.dut.div_out.value = level
        elif signal == "ref":
            self.dut.ref_in.value = level
        elif signal == "early":
            self.dut.early.value = level
        elif signal == "late":
            self.dut.late.value = level

    def sample(self):
        dut = self.dut
        row = {name: value(getattr(dut, name)) for name in OUTPUTS}
        row["cycle"] = self.cycle
        row["us"] = self.now_us()
        row["rst_n"] = value(dut.rst_n)
        row["ref_running"] = int(self.ref_running)
        try:
            row["state"] = value(dut.state)
        except Unknown:
            row["state"] = -1
        return row

    async def step(self):
        """One reference period: the edge, the RTL's outputs, the model, the period's events."""
        edge = self.start_fs + round(self.cycle * self.period_fs)
        await self.advance_to(edge - 1)
        if self.ref_running:
            self.apply("ref", 1)
        await Timer(1, unit="fs")
        row = self.sample()
        self.history.append(row)
        self.drive_bus(row)

        n = 2 * (row["m"] + 1)
        if row["tap_p"] and row["tap_n"]:
            raise CaseFailed(f"tap_p and tap_n both high at {row['us']:.3f} us")
        # a new code reaches the pins one cycle after the gain; the loop must be held over that cycle
        if not row["hold"] and row["icp"] != value(self.dut.icp_in_use):
            raise CaseFailed(f"loop running on icp {row['icp']} while the code in use is "
                             f"{value(self.dut.icp_in_use)} at {row['us']:.3f} us")
        # divm taken to a new m mid-count can run on a cycle of its own, so m changes only under div_rst
        if len(self.history) > 1 and row["m"] != self.history[-2]["m"] and not row["div_rst"]:
            raise CaseFailed(f"m changed from {self.history[-2]['m']} to {row['m']} without div_rst at {row['us']:.3f} us")
        controls = dict(n=n, band=row["band"], icp=row["icp"], preset=bool(row["preset"]), hold=bool(row["hold"]),
                        div_reset=bool(row["div_rst"]), tap=row["tap_p"] - row["tap_n"],
                        osc_off=bool(row["osc_off"]), ref_edge=self.ref_running)
        saved = copy.deepcopy(self.loop) if not self.ref_running and not row["hold"] else None
        result = self.loop.cycle(**controls)
        if self.ref_running:
            self.at(self.period / 2, "ref", 0)
        edges = self.schedule(result, row)
        if saved is not None:
            result = await self.hold_within(saved, controls, edges, result)
        row["vdiff"] = result.vdiff
        row["frequency"] = result.frequency
        row["phase_error"] = result.phase_error
        row["early"], row["late"] = result.early, result.late
        self.cycle += 1
        return row

    async def hold_within(self, saved, controls, edges, result):
        """With the reference stopped, drive the period's divided edges one by one; if hold rises at one,
        run the period again from its start with hold from that edge, as the pump sees it."""
        base = self.start_fs + round(self.cycle * self.period_fs)
        end = base + round(self.period_fs)
        checks = sorted({event[0] for event in self.events if event[2] == "div" and base <= event[0] < end})
        for at in checks:
            moment = (at - base) * 1e-15
            await self.advance_to(at + 10)
            if value(self.dut.hold):
                self.loop = saved
                again = self.loop.cycle(**controls, hold_at=moment)
                # the rest of the period goes, except the fall of a pulse already started
                kept = [event for event in self.events if event[0] <= at + 10 or event[0] >= end]
                falls = [event for event in self.events
                         if at + 10 < event[0] < end and event[2] == "div" and event[3] == 0 and self.div_high]
                self.events = kept + falls[:1]
                heapq.heapify(self.events)
                self.place([edge for edge in sorted(again.div_edges) if edge > moment], again)
                self.hold_edges = self.div_edges_driven
                return again
        return result

    def schedule(self, result, row):
        """The period's divided edges and flags as events; returns the edge times driven."""
        edges = sorted(result.div_edges)
        edges = self.tap_error(edges, row)
        # in lock the divided edge lies half a period from the falling-edge sample, so it is never carried across
        if self.case.jitter and edges and not row["locked"] and self.rng.random() < self.case.jitter:
            # one divided edge is carried across the falling-edge sample: the sampled count reads one off for a cycle
            pick = int(self.rng.integers(len(edges)))
            shifted = self.period / 2 + (50e-12 if edges[pick] < self.period / 2 else -50e-12)
            neighbours = [e for k, e in enumerate(edges) if k != pick]
            if all(abs(e - shifted) > 2 * DIV_PULSE for e in neighbours):
                edges[pick] = shifted
                edges.sort()
        self.place(edges, result)
        return edges

    def pulses(self, edges):
        """(rise, fall) of each divided pulse, high for half the gap to the next edge as the divider's is."""
        spacing = self.period / max(1, len(edges))
        pulses = []
        for k, rise in enumerate(edges):
            gap = (edges[k + 1] - rise) if k + 1 < len(edges) else spacing
            pulses.append((max(rise, 2e-15), max(rise, 2e-15) + gap / 2))
        return pulses

    def place(self, edges, result):
        for rise, fall in self.pulses(edges):
            self.at(rise, "div", 1)
            self.at(fall, "div", 0)
        self.at(FLAG_DELAY, "early", int(result.early))
        self.at(FLAG_DELAY, "late", int(result.late))

    def tap_error(self, edges, row):
        """A count of one more or one less in the middle of a tap count, where the case asks for it."""
        state = row["state"]
        self.state_run = self.state_run + 1 if state == self.last_state else 1
        self.last_state = state
        if state not in (S_CAL_HIGH, S_CAL_LOW) or self.state_run != TAP_ERROR_CYCLE or len(edges) < 2:
            return edges
        error = self.case.tap_error[0 if state == S_CAL_HIGH else 1]
        if error < 0:
            return edges[1:]
        if error > 0:
            extra = (edges[0] + edges[1]) / 2
            return sorted(edges + [extra])
        return edges

    # APB master: setup after one edge, access after the next, done after the third
    def drive_bus(self, row):
        dut = self.dut
        if self.bus_phase == "access":
            operation = self.bus[0]
            operation["done_us"] = row["us"]
            operation["done"] = True
            self.bus.pop(0)
            self.bus_phase = None
            dut.PSEL.value = 0
            dut.PENABLE.value = 0
        elif self.bus_phase == "setup":
            operation = self.bus[0]
            operation["state_at_access"] = row["state"]
            dut.PENABLE.value = 1
            operation["rdata"] = row["PRDATA"]
            operation["slverr"] = row["PSLVERR"]
            operation["ready"] = row["PREADY"]
            self.bus_phase = "access"
            return
        if not self.bus and self.bus_phase is None and self.trigger is not None and self.trigger[0](row):
            self.bus.append(self.trigger[1])
            self.trigger = None
        if self.bus and self.bus_phase is None:
            operation = self.bus[0]
            dut.PSEL.value = 1
            dut.PENABLE.value = 0
            dut.PWRITE.value = int(operation["write"])
            dut.PADDR.value = operation["address"]
            dut.PWDATA.value = operation["data"]
            self.bus_phase = "setup"

    async def transfer(self, write, address, data=0):
        operation = {"write": write, "address": address, "data": data, "done": False}
        self.bus.append(operation)
        while not operation["done"]:
            await self.step()
        if operation["ready"] != 1:
            raise CaseFailed(f"PREADY was {operation['ready']} in the access phase")
        return operation

    async def write(self, address, data, expect_error=False):
        operation = await self.transfer(True, address, data)
        if bool(operation["slverr"]) != expect_error:
            raise CaseFailed(f"write of {data:#x} to {address:#04x} answered PSLVERR = {operation['slverr']}")
        return operation

    async def read(self, address, expect_error=False):
        operation = await self.transfer(False, address)
        if bool(operation["slverr"]) != expect_error:
            raise CaseFailed(f"read of {address:#04x} answered PSLVERR = {operation['slverr']}")
        return operation["rdata"]

    async def reset(self, release=0.0):
        """Reset, released at the share release of the period after the last reset cycle's edge."""
        self.dut.rst_n.value = 0
        for _ in range(RESET_CYCLES):
            await self.step()
        if release:
            await self.advance_to(self.start_fs + round((self.cycle - 1 + release) * self.period_fs))
        self.dut.rst_n.value = 1
        self.reset_done_us = self.now_us()
        # the bus answers once the reset has passed the reference domain's synchroniser
        for _ in range(SYNCHRONISER_CYCLES):
            await self.step()

    async def run(self, until=None, limit_us=None, cycles=None):
        """Run cycles until a row meets the predicate; returns that row, or None at the limit."""
        end = self.now_us() + limit_us if limit_us is not None else None
        count = 0
        while True:
            row = await self.step()
            count += 1
            if until is not None and until(row):
                return row
            if cycles is not None and count >= cycles:
                return None
            if end is not None and self.now_us() >= end:
                return None


def releases(rows):
    """Bands in which the loop was closed (preset low), in order."""
    bands = []
    for row in rows:
        if not row["preset"] and (not bands or bands[-1] != row["band"]):
            bands.append(row["band"])
    return bands


async def acquire(harness, started_us, expect, what):
    """Wait for lock or cal_fail after a start; check the phase against expect; returns (time to lock, detail)."""
    case = harness.case
    first = len(harness.history)
    row = await harness.run(until=lambda r: r["locked"] or r["state"] == S_CAL_FAIL,
                            limit_us=case.run_us)
    locked_us = None
    if row is not None and row["locked"]:
        locked_us = row["us"] - started_us
        held = await harness.run(until=lambda r: not r["locked"], limit_us=case.hold_us)
        if held is not None:
            raise CaseFailed(f"{what}: lock declared at {locked_us:.3f} us dropped {held['us'] - row['us']:.3f} us later")
    phase = harness.history[first:]
    status = await harness.read(STATUS)
    band = harness.history[-1]["band"]
    bands = releases(phase)
    notes = [f"{what}: closed in bands {bands}"]
    notes += await check_pump_code(harness, status, expect)

    if expect.outcome == "lock":
        if locked_us is None:
            state = "cal_fail" if row is not None else f"no lock within {case.run_us} us"
            raise CaseFailed(f"{what}: {state}, closed in bands {bands}")
        if not status & 1 or status & 0x4:
            raise CaseFailed(f"{what}: STATUS {status:#x} after lock")
        if status & 0x2:
            raise CaseFailed(f"{what}: loss of lock was flagged, STATUS {status:#x}")
        notes.append(f"locked after {locked_us:.3f} us in band {band}")
    else:
        if locked_us is not None or row is None:
            raise CaseFailed(f"{what}: expected cal_fail, {'locked' if locked_us else 'still running'}; "
                             f"closed in bands {bands}")
        if not status & 0x4 or not harness.history[-1]["preset"]:
            raise CaseFailed(f"{what}: cal_fail state without the STATUS bit or preset, STATUS {status:#x}")
        notes.append(f"cal_fail after {row['us'] - started_us:.3f} us")
    if expect.band is not None and band != expect.band:
        raise CaseFailed(f"{what}: ended in band {band}, expected {expect.band}; closed in bands {bands}")
    if expect.search is not None:
        searched = any(r["state"] in (2, 3) for r in phase)
        if searched != expect.search:
            raise CaseFailed(f"{what}: band search {'run' if searched else 'not run'}; closed in bands {bands}")
    if expect.bands is not None and bands != expect.bands:
        raise CaseFailed(f"{what}: closed in bands {bands}, expected {expect.bands}")
    if expect.calibrations is not None:
        runs = sum(1 for a, b in zip(harness.history, harness.history[1:])
                   if b["state"] == S_CAL_HIGH and a["state"] != S_CAL_HIGH)
        if runs != expect.calibrations:
            raise CaseFailed(f"{what}: {runs} tap counts run, expected {expect.calibrations}")
    if expect.difference is not None and status_difference(status) != expect.difference:
        raise CaseFailed(f"{what}: count difference {status_difference(status)}, expected {expect.difference}")
    stepped = len(set(bands)) > 1
    if expect.band_step is not None and stepped != expect.band_step:
        raise CaseFailed(f"{what}: band step {'seen' if stepped else 'missing'}; closed in bands {bands}")
    if expect.never_locked_band is not None:
        wrong = [r for r in phase if r["locked"] and r["band"] == expect.never_locked_band]
        if wrong:
            raise CaseFailed(f"{what}: LOCKED in band {expect.never_locked_band} at {wrong[0]['us']:.3f} us")
    return locked_us, "; ".join(notes)


def status_difference(status):
    """The measured count difference in STATUS bits 29:20, two's complement."""
    raw = (status >> 20) & 0x3FF
    return raw - 0x400 if raw & 0x200 else raw


def measured_band(history):
    """The band of the last tap count in the trace, or None."""
    rows = [row for row in history if row["state"] in (S_CAL_HIGH, S_CAL_LOW)]
    return rows[-1]["band"] if rows else None


async def check_pump_code(harness, status, expect):
    """icp in use against model/calibration.py for the difference and band that the count measured."""
    pump = await harness.read(PUMP)
    half = (await harness.read(DIV)) & 0xF
    band = (status >> 4) & 0x7
    code = (status >> 8) & 0x3F
    scale = (pump >> 8) & 0x1F
    if not pump & 0x40:
        return []
    if not (pump & PUMP_CALIBRATE and status & STATUS_CALIBRATED):
        expected = auto_icp(half, TRIM[band], scale)
        if code != expected:
            raise CaseFailed(f"icp {code} in band {band} at N = {2 * half}, auto code {expected}")
        return []
    measured = measured_band(harness.history)
    if measured is None:
        raise CaseFailed(f"STATUS {status:#x} shows a calibration that the trace never ran")
    difference = status_difference(status)
    expected, clamped = calibration.calibrated_icp(half, TRIM[band], scale, measured, difference)
    if code != expected:
        raise CaseFailed(f"icp {code} in band {band} at N = {2 * half}, calibrated code {expected} "
                         f"(difference {difference} measured in band {measured})")
    flagged = bool(status & STATUS_CLAMP)
    if clamped and not flagged:
        raise CaseFailed(f"icp clamped to {code} without the STATUS flag ({status:#x})")
    if expect.clamp is not None and flagged != expect.clamp:
        raise CaseFailed(f"icp clamp {'flagged' if flagged else 'not flagged'} in STATUS {status:#x}, code {code}")
    harness.calibration = {"difference": difference, "band": measured,
                           "target": calibration.TARGET_QUARTERS[measured] / 4, "icp": code}
    return [f"difference {difference} counts in band {measured} "
            f"(target {calibration.TARGET_QUARTERS[measured] / 4:.2f}), icp {code}"]


async def clear_sticky(harness):
    status = await harness.read(STATUS)
    sticky = status & STICKY
    if sticky:
        await harness.write(STATUS, sticky)
        after = await harness.read(STATUS)
        if after & sticky:
            raise CaseFailed(f"STATUS sticky bits {sticky:#x} did not clear by writing ones: {after:#x}")


async def start(harness):
    case = harness.case
    await harness.reset()
    if case.override_band is not None:
        await harness.write(CTRL, 0x1 | 0x8 | (case.override_band << 4))
    if case.n != 16:
        await harness.write(DIV, case.n // 2)
    if case.scale is not None:
        await harness.write(PUMP, (case.scale << 8) | 0x40 | PUMP_CALIBRATE)
    return harness.reset_done_us


async def scenario_lock(harness):
    case = harness.case
    started = await start(harness)
    lock_us, detail = await acquire(harness, started, case.expect, "from reset")
    if case.expect.max_lock_us is not None and lock_us is not None and lock_us > case.expect.max_lock_us:
        raise CaseFailed(f"lock after {lock_us:.3f} us, limit {case.expect.max_lock_us} us; {detail}")
    await clear_sticky(harness)
    return {"lock_us": lock_us, "relock_us": None, "detail": detail}


async def scenario_relock(harness):
    case = harness.case
    started = await start(harness)
    lock_us, detail = await acquire(harness, started, cases.Expect(), f"from reset at N = {case.n}")
    details = [detail]
    relock = []
    for index, n in enumerate(case.steps):
        await harness.run(cycles=max(1, round(case.dwell_us * 1e-6 / harness.period)))
        operation = await harness.write(DIV, n // 2)
        last = index == len(case.steps) - 1
        expect = case.expect if last else cases.Expect()
        took, detail = await acquire(harness, operation["done_us"], expect, f"step to N = {n}")
        details.append(detail)
        if took is not None:
            relock.append(took)
    worst = max(relock) if relock else None
    if case.expect.max_relock_us is not None and worst is not None and worst > case.expect.max_relock_us:
        raise CaseFailed(f"relock after {worst:.3f} us, limit {case.expect.max_relock_us} us; {'; '.join(details)}")
    await clear_sticky(harness)
    return {"lock_us": lock_us, "relock_us": worst, "detail": "; ".join(details)}


async def scenario_ref_stop(harness):
    case = harness.case
    started = await start(harness)
    lock_us, detail = await acquire(harness, started, cases.Expect(), "from reset")
    details = [detail]

    # count from the first missing reference edge, so that a divided edge of the last running
    # cycle that rounds onto that instant is not taken as one after the stop
    locked_hz = float(np.mean([row["frequency"] for row in harness.history[-HELD_CYCLES:]]))
    harness.ref_running = False
    await harness.advance_to(harness.start_fs + round(harness.cycle * harness.period_fs))
    stop_edges = harness.div_edges_driven
    harness.hold_edges = None
    for _ in range(case.ref_stop_cycles):
        await harness.step()
    if harness.hold_edges is None:
        raise CaseFailed(f"hold never rose at a divided edge in {case.ref_stop_cycles} cycles without the reference")
    raised = harness.hold_edges - stop_edges
    held_hz = harness.history[-1]["frequency"]
    droop = held_hz / locked_hz - 1
    if raised > HOLD_EDGES:
        raise CaseFailed(f"hold rose {raised} divided edges after the reference stopped, held frequency "
                         f"{droop * 100:+.2f} %")
    if abs(droop) > HELD_SHARE:
        raise CaseFailed(f"held frequency {held_hz / 1e9:.4f} GHz is {droop * 100:+.2f} % from its locked "
                         f"{locked_hz / 1e9:.4f} GHz (hold after {raised} divided edges)")
    if value(harness.dut.locked):
        raise CaseFailed("locked stayed high with the reference stopped")
    details.append(f"hold after {raised} divided edges, held frequency {droop * 100:+.2f} % from locked")

    harness.ref_running = True
    returned = harness.now_us()
    first = len(harness.history)
    row = await harness.run(until=lambda r: r["locked"] or r["state"] == S_CAL_FAIL, limit_us=case.run_us)
    phase = harness.history[first:]
    if not any(r["div_rst"] for r in phase):
        raise CaseFailed("the divider was not reset when the reference returned")
    if row is None or not row["locked"]:
        raise CaseFailed(f"no relock within {case.run_us} us of the reference's return")
    relock_us = row["us"] - returned
    held = await harness.run(until=lambda r: not r["locked"], limit_us=case.hold_us)
    if held is not None:
        raise CaseFailed("lock after the reference's return dropped")
    status = await harness.read(STATUS)
    if not status & 0x8:
        raise CaseFailed(f"ref_lost not set in STATUS {status:#x}")
    details.append(f"relocked {relock_us:.3f} us after the reference returned, STATUS {status:#x}")
    await clear_sticky(harness)
    return {"lock_us": lock_us, "relock_us": relock_us, "detail": "; ".join(details)}


async def scenario_shutdown(harness):
    case = harness.case
    started = await start(harness)
    lock_us, detail = await acquire(harness, started, cases.Expect(), "from reset")
    await harness.write(CTRL, 0x1 | 0x2)
    if not value(harness.dut.bypass):
        raise CaseFailed("bypass did not follow CTRL")
    await harness.run(cycles=10)
    first = len(harness.history)
    await harness.write(CTRL, 0x2)
    await harness.run(cycles=20)
    phase = harness.history[first:]
    osc_off = next((r["cycle"] for r in phase if r["osc_off"]), None)
    pd = next((r["cycle"] for r in phase if r["pd"]), None)
    if osc_off is None or pd is None:
        raise CaseFailed(f"after enable was cleared osc_off rose at cycle {osc_off} and pd at {pd}")
    if not osc_off < pd:
        raise CaseFailed(f"pd rose at cycle {pd}, not after osc_off at cycle {osc_off}")
    last = harness.history[-1]
    if not (last["bypass"] and last["preset"] and last["hold"] and last["div_rst"]) or last["locked"]:
        raise CaseFailed(f"outputs after power-down: {last}")
    details = [detail, f"osc_off {pd - osc_off} cycles before pd, bypass held"]

    # enable again with bypass still set
    await harness.write(CTRL, 0x1 | 0x2)
    _, detail = await acquire(harness, harness.now_us(), cases.Expect(), "after enable")
    details.append(detail)
    await clear_sticky(harness)
    return {"lock_us": lock_us, "relock_us": None, "detail": "; ".join(details)}


async def scenario_registers(harness):
    await harness.reset()
    dut = harness.dut
    checks = []

    reset_values = {CTRL: 0x1, DIV: 0x8, PUMP: 0x3060}
    for address, expected in reset_values.items():
        got = await harness.read(address)
        if got != expected:
            raise CaseFailed(f"reset value of {address:#04x} is {got:#x}, expected {expected:#x}")
    status = await harness.read(STATUS)
    if status & (0xF | STICKY | STATUS_CALIBRATED | 0x3FF << 20):
        raise CaseFailed(f"STATUS after reset is {status:#x}")
    checks.append("reset values")

    await harness.write(CTRL, 0x0)
    await harness.run(cycles=8)
    if not (value(dut.pd) and value(dut.osc_off)):
        raise CaseFailed("pd and osc_off not set with enable cleared")

    # icp at every N in the band after reset (R1)
    trim = harness.case.icp_trim
    for half in range(4, 9):
        await harness.write(DIV, half)
        await harness.run(cycles=CODE_CYCLES)
        if await harness.read(DIV) != half:
            raise CaseFailed(f"DIV does not read back {half}")
        expected = auto_icp(half, trim[0])
        if value(dut.m) != half - 1 or value(dut.icp) != expected:
            raise CaseFailed(f"N = {2 * half}: m = {value(dut.m)}, icp = {value(dut.icp)}, expected "
                             f"{half - 1} and {expected}")
        status = await harness.read(STATUS)
        if (status >> 8) & 0x3F != expected:
            raise CaseFailed(f"STATUS icp field {(status >> 8) & 0x3F} at N = {2 * half}, expected {expected}")
    checks.append("icp at N = 8 to 16 in band 0")

    # illegal writes answer PSLVERR and change nothing
    for address, data in ((DIV, 3), (DIV, 9), (DIV, 0x18), (DIV, 0), (CTRL, 0x80), (CTRL, 0x1 << 31),
                          (PUMP, 0x80), (PUMP, 0x4000), (PUMP, 0x1 << 31), (STATUS, 0x1), (STATUS, 0x10),
                          (STATUS, 0x40), (STATUS, 0x100), (STATUS, 0x1 << 20)):
        before = {a: await harness.read(a) for a in (CTRL, DIV, PUMP)}
        await harness.write(address, data, expect_error=True)
        after = {a: await harness.read(a) for a in (CTRL, DIV, PUMP)}
        if before != after:
            raise CaseFailed(f"illegal write of {data:#x} to {address:#04x} changed {before} to {after}")
    for address in (0x10, 0x02, 0x40):
        await harness.read(address, expect_error=True)
        await harness.write(address, 0, expect_error=True)
    checks.append("PSLVERR on illegal writes and unknown addresses")

    # scale 0 in auto mode is refused, and the auto code stays on icp
    code = value(dut.icp)
    if code != auto_icp(8, trim[0]):
        raise CaseFailed(f"icp {code} before the scale 0 writes, expected {auto_icp(8, trim[0])}")
    for data in (0x40 | PUMP_CALIBRATE, 0x40):
        await harness.write(PUMP, data, expect_error=True)
        await harness.run(cycles=CODE_CYCLES)
        pump = await harness.read(PUMP)
        if pump != reset_values[PUMP] or value(dut.icp) != code:
            raise CaseFailed(f"scale 0 write of {data:#x} left PUMP {pump:#x} and icp {value(dut.icp)}, "
                             f"expected {reset_values[PUMP]:#x} and {code}")
    checks.append("PSLVERR on scale 0")

    # pump code: manual, and the scale in auto
    # a manual code reaches the pins one cycle after the register, an auto code after the gain
    await harness.write(PUMP, 13)
    await harness.run(cycles=1)
    if value(dut.icp) != 13:
        raise CaseFailed(f"manual icp 13 reads {value(dut.icp)} on the bus")
    for scale in (24, 31):
        await harness.write(PUMP, (scale << 8) | 0x40)
        await harness.run(cycles=CODE_CYCLES)
        expected = auto_icp(8, trim[0], scale)
        if value(dut.icp) != expected:
            raise CaseFailed(f"scale {scale} at N = 16 gives icp {value(dut.icp)}, expected {expected}")
    await harness.write(PUMP, (24 << 8) | 0x40)
    if await harness.read(PUMP) != (24 << 8) | 0x40:
        raise CaseFailed("PUMP does not read back")
    checks.append("manual icp and scale")

    await harness.write(CTRL, 0x2 | 0x4)
    if not (value(dut.bypass) and value(dut.out_en)):
        raise CaseFailed("bypass and out_en do not follow CTRL")
    if await harness.read(CTRL) != 0x6:
        raise CaseFailed("CTRL does not read back")
    await harness.write(CTRL, 0x1 | 0x8 | (6 << 4))
    # past the 64-cycle bias wait
    await harness.run(cycles=72)
    if value(dut.band) != 6:
        raise CaseFailed(f"band override 6 gives band {value(dut.band)} after the bias wait")
    checks.append("CTRL fields and band override")

    # the trim table at every N and band; scale 31 saturates the top bands at N = 16
    for scale in (31, 24, 16):
        await harness.write(PUMP, (scale << 8) | 0x40)
        codes = await pump_codes(harness)
        for n, row in codes.items():
            for band, code in enumerate(row):
                expected = auto_icp(n // 2, trim[band], scale)
                if code != expected:
                    raise CaseFailed(f"scale {scale}, N = {n}, band {band}: icp {code}, expected {expected}")
    checks.append("icp trim table at every N and band")

    # a tap count in band 6 under the override, then the calibrated code at every N and band
    await harness.write(CTRL, 0x0)
    await harness.run(cycles=8)
    await harness.write(PUMP, (16 << 8) | 0x40 | PUMP_CALIBRATE)
    await harness.write(CTRL, 0x1 | 0x8 | (6 << 4))
    if await harness.run(until=lambda r: r["state"] == 6, limit_us=2.0) is None:
        raise CaseFailed("the tap count under the override did not reach the slew state")
    status = await harness.read(STATUS)
    if not status & STATUS_CALIBRATED:
        raise CaseFailed(f"STATUS {status:#x} does not show the calibration after the tap count")
    difference = status_difference(status)
    for scale in (16, 31):
        await harness.write(PUMP, (scale << 8) | 0x40 | PUMP_CALIBRATE)
        codes = await pump_codes(harness)
        for n, row in codes.items():
            for band, code in enumerate(row):
                expected, _ = calibration.calibrated_icp(n // 2, trim[band], scale, 6, difference)
                if code != expected:
                    raise CaseFailed(f"calibrated, scale {scale}, N = {n}, band {band}: icp {code}, expected "
                                     f"{expected} (difference {difference} in band 6)")
    checks.append(f"calibrated icp at every N and band (difference {difference} in band 6)")
    return {"lock_us": None, "relock_us": None, "detail": ", ".join(checks)}


def auto_icp(half, trim, scale=16):
    """The auto pump code for N = 2 x half: round(2N x trim / 32 x scale / 16), at most 63."""
    return min(63, (half * trim * scale + 64) >> 7)


async def pump_codes(harness):
    """icp in use, from STATUS and the pins, at every even N and band under the band override; {N: [codes]}."""
    dut = harness.dut
    codes = {}
    for band in range(cases.BANDS):
        await harness.write(CTRL, 0x1 | 0x8 | (band << 4))
        for n in cases.N_VALUES:
            await harness.write(DIV, n // 2)
            await harness.run(cycles=CODE_CYCLES)
            status = await harness.read(STATUS)
            code = (status >> 8) & 0x3F
            if (status >> 4) & 0x7 != band or value(dut.band) != band:
                raise CaseFailed(f"band override {band} shows band {(status >> 4) & 0x7} in STATUS and "
                                 f"{value(dut.band)} on the pins")
            if value(dut.icp) != code:
                raise CaseFailed(f"N = {n}, band {band}: icp {value(dut.icp)} on the pins, {code} in STATUS")
            codes.setdefault(n, [None] * cases.BANDS)[band] = code
    return codes


async def scenario_pump_codes(harness):
    await harness.reset()
    # the uncalibrated auto codes, which the model bench scales itself
    await harness.write(PUMP, (16 << 8) | 0x40)
    # past the bias wait, so that a change of the band override takes effect at once
    if await harness.run(until=lambda r: r["state"] not in (0, 1), limit_us=1.0) is None:
        raise CaseFailed("the sequencer did not leave the bias wait")
    codes = await pump_codes(harness)
    table = {str(n): row for n, row in codes.items()}
    return {"lock_us": None, "relock_us": None, "icp_table": table,
            "detail": "icp in use at N " + ", ".join(f"{n}: {row}" for n, row in table.items())}


def write_operation(case):
    if "override_band" in case.write:
        return {"write": True, "address": CTRL, "data": 0x1 | 0x8 | (case.write["override_band"] << 4), "done": False}
    return {"write": True, "address": DIV, "data": case.write["n"] // 2, "done": False}


async def scenario_write_during(harness):
    """A CTRL or DIV write whose access phase lands in one sequencer state; the loop must act on it."""
    case = harness.case
    target = cases.WRITE_STATES[case.write_state]
    operation = write_operation(case)
    started = await start(harness)
    details = []
    if case.write_state == "return_to_zero":
        harness.trigger = (lambda row: row["state"] == target, operation)
    else:
        lock_us, detail = await acquire(harness, started, cases.Expect(), "from reset")
        details.append(detail)
        if case.write_state == "slew":
            await harness.write(DIV, (await harness.read(DIV)) & 0xF)
            harness.trigger = (lambda row: row["state"] == target, operation)
        else:
            harness.ref_running = False
            await harness.run(cycles=case.ref_stop_cycles)
            harness.ref_running = True
            if case.write_state == "ref_return":
                harness.trigger = (lambda row: row["state"] == target, operation)
            else:
                # state 5 lasts one cycle, so the setup goes out in the cycle before it
                harness.trigger = (lambda row: row["state"] == cases.WRITE_STATES["ref_return"]
                                   and value(harness.dut.timer) >= 4 and not value(harness.dut.lost_sync),
                                   operation)
    if await harness.run(until=lambda row: operation["done"], limit_us=case.run_us) is None:
        raise CaseFailed(f"the write was never issued in state {target}")
    if operation["state_at_access"] != target:
        raise CaseFailed(f"the write's access phase came in state {operation['state_at_access']}, not {target}")
    if operation["slverr"]:
        raise CaseFailed("the write answered PSLVERR")
    took, detail = await acquire(harness, operation["done_us"], case.expect, f"write in state {target}")
    details.append(detail)
    if case.expect.max_relock_us is not None and took is not None and took > case.expect.max_relock_us:
        raise CaseFailed(f"lock {took:.3f} us after the write, limit {case.expect.max_relock_us} us")
    await clear_sticky(harness)
    return {"lock_us": None, "relock_us": took, "detail": "; ".join(details)}


async def scenario_lock_loss(harness):
    """Lock, then the band curves move by disturb_pct: loss of lock must be flagged and the loop relock."""
    case = harness.case
    started = await start(harness)
    lock_us, detail = await acquire(harness, started, cases.Expect(), "from reset")
    await harness.run(cycles=max(1, round(case.dwell_us * 1e-6 / harness.period)))
    params = harness.loop.params
    table = (np.asarray(params.band_freq) * (1 + case.disturb_pct / 100)).tolist()
    data = json.loads(params.to_json())
    data["band_freq"] = table
    harness.loop.params = loop_model.LoopParameters.from_json(json.dumps(data))
    moved = harness.now_us()
    row = await harness.run(until=lambda r: not r["locked"], limit_us=case.run_us)
    if row is None:
        raise CaseFailed(f"lock held for {case.run_us} us after the band curves moved by {case.disturb_pct} %")
    status = await harness.read(STATUS)
    if not status & 0x2:
        raise CaseFailed(f"lock dropped without the loss-of-lock flag, STATUS {status:#x}")
    await clear_sticky(harness)
    took, relock = await acquire(harness, moved, case.expect, "after the move")
    if case.expect.max_relock_us is not None and took is not None and took > case.expect.max_relock_us:
        raise CaseFailed(f"relock {took:.3f} us after the move, limit {case.expect.max_relock_us} us")
    return {"lock_us": lock_us, "relock_us": took,
            "detail": f"{detail}; lock lost {row['us'] - moved:.3f} us after a {case.disturb_pct} % move; {relock}"}


async def scenario_fail_write(harness):
    """cal_fail from reset, then a DIV write, which must run the full search again."""
    case = harness.case
    started = await start(harness)
    _, detail = await acquire(harness, started, cases.Expect(outcome="cal_fail", clamp=None),
                              "from reset")
    await clear_sticky(harness)
    operation = await harness.write(DIV, case.steps[0] // 2)
    took, after = await acquire(harness, operation["done_us"], case.expect, f"DIV write of N = {case.steps[0]}")
    return {"lock_us": None, "relock_us": took, "detail": f"{detail}; {after}"}


async def scenario_reset_phases(harness):
    """Reset released at release_phases points over the reference period, each followed by the start and a lock."""
    case = harness.case
    notes = []
    worst = 0.0
    for phase in range(case.release_phases):
        share = phase / case.release_phases
        first = len(harness.history) + RESET_CYCLES
        await harness.reset(release=share)
        started = harness.reset_done_us
        what = f"release at {share:.3f} of the period"
        lock_us, _ = await acquire(harness, started, case.expect, what)
        rows = harness.history[first:]
        pd_low = next((index + 1 for index, row in enumerate(rows) if not row["pd"]), None)
        osc_on = next((index + 1 for index, row in enumerate(rows) if not row["osc_off"]), None)
        if pd_low != START_EDGES or osc_on is None or osc_on - pd_low != BIAS_EDGES:
            raise CaseFailed(f"{what}: pd fell after {pd_low} edges and osc_off after {osc_on}, expected "
                             f"{START_EDGES} and {START_EDGES + BIAS_EDGES}")
        if case.expect.max_lock_us is not None and lock_us > case.expect.max_lock_us:
            raise CaseFailed(f"{what}: lock after {lock_us:.3f} us, limit {case.expect.max_lock_us} us")
        worst = max(worst, lock_us)
        notes.append(f"{share:.3f}: {lock_us:.3f} us")
        await clear_sticky(harness)
    return {"lock_us": worst, "relock_us": None, "detail": "lock after release at " + ", ".join(notes)}


SCENARIOS = {"lock": scenario_lock, "reset_phases": scenario_reset_phases, "write_during": scenario_write_during, "lock_loss": scenario_lock_loss,
             "fail_write": scenario_fail_write, "relock": scenario_relock, "ref_stop": scenario_ref_stop,
             "shutdown": scenario_shutdown, "registers": scenario_registers, "pump_codes": scenario_pump_codes}


def case_parameters(case, base):
    params = base if base is not None else loop_model.nominal(case.corner)
    table = cases.band_table(case, params.band_vdiff, params.band_freq, params.f_ref, params.vdiff_limit)
    data = json.loads(params.to_json())
    data["band_freq"] = table
    # R and C scaled together, and the pump current against R as the constant-gm bias sets it
    for key in ("r", "c1", "c2"):
        data[key] *= case.passives
    data["icp_unit"] /= case.passives
    return loop_model.LoopParameters.from_json(json.dumps(data))


@cocotb.test()
async def run_cases(dut):
    """Every case named in LOGIC_CASES; results go to LOGIC_RESULTS."""
    paths = json.loads(os.environ["LOGIC_CASES"])
    base = None
    if os.environ.get("LOGIC_PARAMETERS"):
        base = loop_model.LoopParameters.from_json(Path(os.environ["LOGIC_PARAMETERS"]).read_text())
    results = {}
    for path in paths:
        case = cases.load(path)
        result = {"passed": False, "lock_us": None, "relock_us": None, "detail": ""}
        harness = None
        try:
            harness = Harness(dut, case_parameters(case, base), case)
            outcome = await SCENARIOS[case.scenario](harness)
            result.update(outcome)
            result["passed"] = True
        except (CaseFailed, Unknown) as error:
            result["detail"] = str(error)
        except Exception as error:  # a crash in a case is that case's failure
            result["detail"] = f"{type(error).__name__}: {error}; " + traceback.format_exc(limit=3).replace("\n", " ")
        results[case.name] = result
        if os.environ.get("LOGIC_TRACE") and harness is not None:
            trace = Path(os.environ["LOGIC_TRACE"]) / f"{case.name}.json"
            trace.write_text(json.dumps(harness.history))
        Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps(results, indent=1))
        dut._log.info("case %s: %s %s", case.name, "pass" if result["passed"] else "fail", result["detail"])
