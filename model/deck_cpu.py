#!/usr/bin/env python3
"""CPU time of a signoff deck run, read from its ngspice log."""

import os
import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*(\S+)")


def cpu_seconds(text):
    """Sum of every analysis time in the log; a log without one is an error."""
    times = ANALYSIS.findall(text)
    if not times:
        raise ValueError("the log names no analysis time")
    return sum(float(value) for value in times)


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        print(f"cpu_s = {cpu_seconds(log.read_text()):.2f}")
    except (OSError, ValueError) as error:
        sys.exit(f"deck_cpu: {log}: {error}")


if __name__ == "__main__":
    main()
