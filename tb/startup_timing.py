#!/usr/bin/env python3
"""Sequencer timing of pll_ctrl around the loop model at each corner, into doc/integration/startup-timing.md."""

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop_model  # noqa: E402

OUT = ROOT / "doc" / "integration" / "startup-timing.md"
WORK = ROOT / "build" / "work" / "integration" / "startup_timing"
CORNERS = {"tt": "tt_0p70v_25c", "ss": "ss_0p665v_125c", "ff": "ff_0p735v_m40c"}
INPUTS = ("model/parameters", "model/loop_model.py", "rtl/pll_ctrl.sv", "tb")

STATES = {0: "off", 1: "bias wait", 2: "search, settle", 3: "search, count", 4: "search, choose",
          5: "divider start", 6: "slew", 7: "fit test", 8: "locked", 9: "cal_fail", 10: "reference return",
          11: "shutdown", 12: "tap count at +0.1 V", 13: "tap count at -0.1 V",
          14: "divider start after the tap count"}

# case stem, title, case fields
SCENARIOS = (
    ("lock_n16", "Lock from reset at N = 16", {"scenario": "lock", "n": 16}),
    ("lock_n8", "Lock from reset at N = 8", {"scenario": "lock", "n": 8}),
    ("relock_n16_n14", "Relock after a DIV write from N = 16 to 14", {"scenario": "relock", "n": 16, "steps": [14]}),
    ("ref_stop_n16", "Reference stop and return at N = 16", {"scenario": "ref_stop", "n": 16}),
)

FLAGS = ("rst_n", "ref_running", "locked", "hold", "preset", "div_rst")
RANGES = {"state": range(-1, 15), "m": range(8), "band": range(8), "icp": range(64)}


class TraceError(ValueError):
    pass


def check_rows(rows, origin):
    """The per-cycle rows of one case's trace; a missing field or a gap in the cycles is an error."""
    if not isinstance(rows, list) or len(rows) < 2:
        raise TraceError(f"{origin}: a trace is a list of at least two rows")
    for index, row in enumerate(rows):
        if not isinstance(row, dict):
            raise TraceError(f"{origin}: row {index} is not a table")
        cycle, us = row.get("cycle"), row.get("us")
        if isinstance(cycle, bool) or not isinstance(cycle, int) or cycle != rows[0].get("cycle", 0) + index:
            raise TraceError(f"{origin}: row {index} has cycle {cycle!r}; the cycles must run one by one")
        if isinstance(us, bool) or not isinstance(us, (int, float)) or not math.isfinite(us):
            raise TraceError(f"{origin}: row {index} has no time")
        for name in FLAGS:
            if row.get(name) not in (0, 1) or isinstance(row.get(name), bool):
                raise TraceError(f"{origin}: row {index} has {name} = {row.get(name)!r}, not 0 or 1")
        for name, allowed in RANGES.items():
            value = row.get(name)
            if isinstance(value, bool) or not isinstance(value, int) or value not in allowed:
                raise TraceError(f"{origin}: row {index} has {name} = {value!r}")
    return rows


def read_trace(path):
    try:
        rows = loop_model.read_json(path, "trace")
    except ValueError as error:
        raise TraceError(str(error)) from None
    return check_rows(rows, str(path))


def first(rows, start, test, what):
    for index in range(start, len(rows)):
        if test(rows[index], rows[index - 1] if index else None):
            return index
    raise TraceError(f"the trace has no {what} after cycle {rows[start]['cycle'] if start < len(rows) else start}")


def phase(rows, start, events=(), partial=False):
    """State changes from rows[start] to the locked pin, with extra (index, event) rows; times from start.

    A partial phase, the trace of a failed case, may end without lock.
    """
    lock = find(rows, start + 1, lambda row, before: row["locked"] == 1 and before["locked"] == 0, "lock", partial)
    period = (rows[-1]["us"] - rows[0]["us"]) / (rows[-1]["cycle"] - rows[0]["cycle"])
    end = len(rows) - 1 if lock is None else lock
    entries = [(index, 0, text) for index, text in events if index is not None]
    for index in range(max(start, 1), end + 1):
        if rows[index]["state"] != rows[index - 1]["state"]:
            entries.append((index, 1, None))
    entries.append((end, 2, "locked pin" if lock is not None else "end of the trace, no lock"))
    table = []
    for index, _, text in sorted(entries, key=lambda entry: entry[:2]):
        # band and icp pins follow the state one cycle later
        after = rows[min(index + 1, len(rows) - 1)]
        state = rows[index]["state"]
        table.append({"cycles": index - start, "us": rows[index]["us"] - rows[start]["us"],
                      "state": None if text else state, "name": text or STATES.get(state, "unknown"),
                      "band": after["band"], "icp": after["icp"]})
    locked = lock is not None
    return {"start": start, "lock": lock, "lock_cycles": lock - start if locked else None,
            "lock_us": rows[lock]["us"] - rows[start]["us"] if locked else None,
            "band": rows[end]["band"], "icp": rows[end]["icp"], "period_ns": period * 1e3, "table": table}


def find(rows, start, test, what, partial):
    try:
        return first(rows, start, test, what)
    except TraceError:
        if partial:
            return None
        raise


def timing(rows, scenario, partial=False):
    """The phase that the scenario times: from reset release, from the DIV write, or from the reference stop."""
    release = first(rows, 1, lambda row, before: row["rst_n"] == 1 and before["rst_n"] == 0, "reset release")
    if scenario == "lock":
        return phase(rows, release, [(release, "reset released")], partial)
    locked = first(rows, release, lambda row, _: row["locked"] == 1, "lock from reset")
    if scenario == "relock":
        # m is a flop behind the DIV register, so the write is the cycle before m moves
        moved = first(rows, locked, lambda row, before: row["m"] != before["m"], "DIV write")
        write = moved - 1
        return phase(rows, write, [(write, f"DIV write, m = {rows[moved]['m']}")], partial)
    if scenario == "ref_stop":
        stop = first(rows, locked, lambda row, _: row["ref_running"] == 0, "reference stop")
        back = find(rows, stop, lambda row, _: row["ref_running"] == 1, "reference return", partial)
        hold = find(rows, stop, lambda row, _: row["hold"] == 1, "hold", partial)
        if hold is not None and back is not None and hold > back:
            raise TraceError("hold rose only after the reference returned")
        result = phase(rows, stop, [(stop, "reference stops"), (hold, "hold rises"), (back, "reference returns")],
                       partial=partial or back is None)
        result["hold_cycles"] = None if hold is None else hold - stop
        result["stopped_cycles"] = None if back is None else back - stop
        result["relock_us"] = (rows[result["lock"]]["us"] - rows[back]["us"]
                               if result["lock"] is not None and back is not None else None)
        return result
    raise TraceError(f"no timing for scenario {scenario!r}")


def case_files(folder):
    folder.mkdir(parents=True, exist_ok=True)
    files = []
    for key in CORNERS:
        for stem, _, fields in SCENARIOS:
            path = folder / f"{stem}_{key}.json"
            case = {"name": f"{stem}_{key}", "corner": key, "expect": {"outcome": "lock"},
                    "about": "start-up timing for the integration guide", **fields}
            path.write_text(json.dumps(case, indent=1) + "\n")
            files.append(path)
    return files


def simulate(folder):
    """Every case in Icarus with its trace; returns the harness's results and the timing of each case."""
    sys.path.insert(0, str(ROOT / "tb"))
    import sim

    files = case_files(folder / "cases_in")
    traces = folder / "traces"
    traces.mkdir(parents=True, exist_ok=True)
    for old in traces.glob("*.json"):
        old.unlink()
    env = {"LOGIC_CASES": json.dumps([str(path) for path in files]), "LOGIC_TRACE": str(traces)}
    results = sim.simulate("cocotb_cases", folder / "cases", env)
    timings, misses = {}, {}
    for path in files:
        name = path.stem
        result = results.get(name)
        if not isinstance(result, dict):
            raise TraceError(f"the testbench gave no result for case {name}")
        scenario = json.loads(path.read_text())["scenario"]
        timings[name] = timing(read_trace(traces / f"{name}.json"), scenario, partial=not result.get("passed"))
        if result.get("passed"):
            agree(name, scenario, timings[name], result)
        else:
            misses[name] = result.get("detail") or "failed without detail"
    return timings, misses


def agree(name, scenario, found, result):
    """The harness's own lock or relock time must be the one read from the trace."""
    key = "lock_us" if scenario == "lock" else "relock_us"
    ours = found["relock_us"] if scenario == "ref_stop" else found["lock_us"]
    theirs = result.get(key)
    if not isinstance(theirs, (int, float)) or abs(theirs - ours) > 1e-6:
        raise TraceError(f"case {name}: the trace gives {ours:.4f} us, the testbench {theirs!r}")


def source_commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (not a git checkout)"
    changed = sorted(line[3:] for line in status if line.strip())
    if not changed:
        return f"commit {head}"
    listed = changed[0] if len(changed) == 1 else f"{', '.join(changed[:-1])} and {changed[-1]}"
    return f"commit {head} with working-tree changes to {listed}"


def figure(value, form="{:.3f}"):
    return "case failed" if value is None else form.format(value)


def report(timings, misses, commit, cpu, folder):
    lines = [f"Generated by tb/startup_timing.py from model/parameters/tt.json, ss.json and ff.json on {commit}; "
             "do not edit.", "", "# Start-up timing of pll_ctrl", ""]
    period = next(iter(timings.values()))["period_ns"]
    lines += [
        "pll_ctrl ran in Icarus around the loop model at each corner's parameters, as the logic bench runs it, so "
        "every figure here comes from the logic and the model, not from transistors. Times count from reset "
        "release, from the DIV write or from the first missing reference edge, in reference cycles of "
        f"{period:.3f} ns. The state is the STATUS state field, and the band and icp are those on the pins one "
        f"cycle after each change. The run took {cpu:.0f} CPU seconds in `{folder}`.", "",
        "## Summary", "", "| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]

    def row(label, stem, key, form="{:.3f}"):
        return f"| {label} | " + " | ".join(figure(timings[f"{stem}_{corner}"][key], form) for corner in CORNERS) + " |"

    lines += [
        row("lock from reset at N = 16 (us)", "lock_n16", "lock_us"),
        row("band at lock, N = 16", "lock_n16", "band", "{}"),
        row("icp at lock, N = 16", "lock_n16", "icp", "{}"),
        row("lock from reset at N = 8 (us)", "lock_n8", "lock_us"),
        row("relock after the DIV write, N = 16 to 14 (us)", "relock_n16_n14", "lock_us"),
        row("hold after the reference stops (cycles)", "ref_stop_n16", "hold_cycles", "{}"),
        row("relock after the reference returns (us)", "ref_stop_n16", "relock_us"),
    ]
    stopped = sorted({found["stopped_cycles"] for found in timings.values() if found.get("stopped_cycles")})
    lines += ["", f"The reference was stopped for {' or '.join(map(str, stopped)) or 'an unknown number of'} cycles. "
              "Lock is the rise of the locked pin, which follows the STATUS lock bit (state 8) by one cycle.", ""]
    if misses:
        lines += ["Cases that failed in the testbench, whose tables end where the case stopped:", ""]
        lines += [f"- {name}: {detail}" for name, detail in sorted(misses.items())]
        lines.append("")

    for stem, title, _ in SCENARIOS:
        lines += [f"## {title}", ""]
        for key, corner in CORNERS.items():
            found = timings[f"{stem}_{key}"]
            lines += [f"### {corner}", "", "| cycle | time (us) | state | event | band | icp |",
                      "|---|---|---|---|---|---|"]
            for entry in found["table"]:
                state = "" if entry["state"] is None else str(entry["state"])
                lines.append(f"| {entry['cycles']} | {entry['us']:.3f} | {state} | {entry['name']} | "
                             f"{entry['band']} | {entry['icp']} |")
            lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(WORK), help="folder for the Icarus run and its traces")
    parser.add_argument("--out", default=str(OUT))
    arguments = parser.parse_args()
    folder = Path(arguments.work).resolve()
    sys.path.insert(0, str(ROOT / "tb"))
    from logic_bench import cpu_seconds

    try:
        timings, misses = simulate(folder)
    except (TraceError, OSError, RuntimeError) as error:
        sys.exit(f"startup_timing.py: {error}")
    try:
        shown = folder.relative_to(ROOT)
    except ValueError:
        shown = folder
    Path(arguments.out).write_text(report(timings, misses, source_commit(), cpu_seconds(), shown))
    for key in CORNERS:
        print(f"{key}: lock from reset at N = 16 after {figure(timings[f'lock_n16_{key}']['lock_us'])} us")
    print(f"failed cases: {', '.join(sorted(misses)) or 'none'}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
