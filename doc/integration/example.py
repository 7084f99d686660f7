#!/usr/bin/env python3
"""fc, phase margin and lock time of the pohaku-ring loop at each corner, from the packaged model."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pohaku_loop  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="tt, ss or ff, or a full corner name; every corner by default")
    parser.add_argument("--n", type=int, default=16, help="divide ratio, an even number from 8 to 16")
    parser.add_argument("--step-ns", type=float, default=1.0, help="divided edge ahead of the reference at the start")
    arguments = parser.parse_args()

    rows = []
    try:
        for corner in arguments.corner or pohaku_loop.CORNERS:
            figures = pohaku_loop.loop_gain(corner, arguments.n)
            run = pohaku_loop.lock_transient(corner, arguments.n, phase_error=-arguments.step_ns * 1e-9)
            rows.append((figures, run))
    except ValueError as error:
        print(f"example.py: {error}", file=sys.stderr)
        return 1

    print(f"N = {arguments.n}, lock from a {arguments.step_ns:g} ns phase step, RTL pump code at scale 16")
    print("corner          band  icp  Vdiff(mV)  Kvco(GHz/V)  fc(MHz)  pm(deg)  lock(ns)")
    for figures, run in rows:
        lock = "none" if run.lock_time is None else f"{run.lock_time * 1e9:.1f}"
        print(f"{figures.corner:<15} {figures.band:4d}  {figures.icp:3d}  {figures.vdiff * 1e3:+9.1f}  "
              f"{figures.kvco / 1e9:11.3f}  {figures.fc / 1e6:7.3f}  {figures.phase_margin:7.2f}  {lock:>8}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
