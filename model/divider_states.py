#!/usr/bin/env python3
"""States of divm that miss its cycle, counted from the divider_states deck's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck_cpu import cpu_seconds  # noqa: E402
from measure import crossings, read_waveforms  # noqa: E402

RATIOS = range(3, 8)
STATES = 16
SETTLE_CLOCKS = 6
PERIODS = 3


def rise_clocks(waveforms, m, settle=SETTLE_CLOCKS, periods=PERIODS):
    """Clocks, counted from the end of the settling clocks, on which each copy's out rises.

    The count spans the given periods of m + 1 clocks. A clock's slot runs from a quarter
    cycle before its rise to a quarter cycle before the next, so that an out edge just
    after its clock stays with it.
    """
    for name in ("v(vdd)", "v(clk0)"):
        if name not in waveforms:
            raise ValueError(f"m = {m}: no {name} in the waveforms")
    time = waveforms["time"]
    level = waveforms["v(vdd)"][0] / 2
    if not level > 0:
        raise ValueError(f"m = {m}: vdd reads {2 * level:g} V")

    clock = crossings(time, waveforms["v(clk0)"], level, "rise")
    needed = settle + periods * (m + 1) + 1
    if clock.size < needed:
        raise ValueError(f"m = {m}: {clock.size} clock rises, the count needs {needed}")
    slots = clock[settle:needed] - np.median(np.diff(clock)) / 4

    found = {}
    for state in range(STATES):
        name = f"v(out{state})"
        if name not in waveforms:
            raise ValueError(f"m = {m}: no {name} in the waveforms")
        rises = crossings(time, waveforms[name], level, "rise")
        rises = rises[(rises >= slots[0]) & (rises < slots[-1])]
        found[state] = (np.searchsorted(slots, rises, "right") - 1).tolist()
    return found


def off_cycle(found, m, periods=PERIODS):
    """States that do not rise exactly once every m + 1 clocks."""
    def on_cycle(clocks):
        return len(clocks) == periods and clocks[0] <= m and all(
            later - earlier == m + 1 for earlier, later in zip(clocks, clocks[1:]))
    return sorted(state for state, clocks in found.items() if not on_cycle(clocks))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        total = 0
        for m in RATIOS:
            found = rise_clocks(read_waveforms(folder / f"states_m{m}"), m)
            missed = off_cycle(found, m)
            for state in missed:
                print(f"divider_states: at m {m} state {state:04b} (out q1 q2 q3) rises on clocks {found[state]}")
            print(f"states_off_cycle_m{m} = {len(missed)}")
            total += len(missed)
        print(f"states_off_cycle = {total}")
        print(f"cpu_s = {cpu_seconds((folder / 'run.log').read_text()):.2f}")
    except (OSError, ValueError) as error:
        sys.exit(f"divider_states: {folder}: {error}")


if __name__ == "__main__":
    main()
