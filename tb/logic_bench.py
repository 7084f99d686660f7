#!/usr/bin/env python3
"""Logic testbench: every case in tests/cases/logic around the loop model, then the Icarus reset tests."""

import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic_cases as cases  # noqa: E402
import run  # noqa: E402
import sim  # noqa: E402

CASES = sim.ROOT / "tests" / "cases" / "logic"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def corner_header():
    """The corner that signoff gave; the logic does not depend on it, but the header must be readable."""
    header = os.environ.get("SIGNOFF_HEADER")
    corner = os.environ.get("SIGNOFF_CORNER", "none")
    if header is None:
        return f"corner {corner}, no signoff header"
    lines = Path(header).read_text().splitlines()
    return f"corner {corner}, signoff header of {len(lines)} lines read"


def failed_releases(phases):
    """The releases of the reset phase test that failed, as text; a run without every release fails too."""
    count = int(phases["phases"])
    releases = phases["releases"]
    if count < 1 or len(releases) != 2 * count:
        return [f"{len(releases)} releases for {count} phases of each clock"]
    return [f"{release['clock']} phase {release['phase']}: {'; '.join(release['problems'])}"
            for release in releases if release["problems"]]


def score(results, reset, phases=None):
    """failures, cases and the failed names from the case results and the reset tests' results."""
    failed = sorted(name for name, result in results.items() if not result["passed"])
    unknown = int(reset["reset_unknown"])
    if unknown > 0 or int(reset["before_reset"]) == 0:
        failed.append("reset_unknown")
    count = len(results) + 1
    if phases is not None:
        count += 1
        if failed_releases(phases):
            failed.append("reset_phases")
    return len(failed), count, unknown, failed


def main():
    started = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", sim.ROOT / "build" / "work" / "logic" / "bench"))
    try:
        print(f"logic bench: {corner_header()}")
        paths = sorted(CASES.glob("*.toml"))
        if not paths:
            raise cases.CaseError(f"no case files in {CASES}")
        results = run.run(paths, folder)
        reset = sim.simulate("cocotb_reset", folder / "reset", {})
        phases = sim.simulate("cocotb_reset_phases", folder / "reset_phases", {})
        releases = failed_releases(phases)
    except (cases.CaseError, sim.SimulatorMissing, OSError, ValueError, KeyError, TypeError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    for name, result in sorted(results.items()):
        figures = "".join(f", {key[:-3]} {result[key]:.3f} us" for key in ("lock_us", "relock_us")
                          if result.get(key) is not None)
        print(f"case {name}: {'pass' if result['passed'] else 'FAIL'}{figures} ({result['detail']})")
    print(f"reset test: {reset['before_reset']} unknown output bits before reset, "
          f"{reset['reset_unknown']} after {reset['bits'] or ''}")
    print(f"reset phase test: {len(phases['releases'])} releases over {phases['phases']} phases of ref_in and of "
          f"div_out, failed: {'; '.join(releases) if releases else 'none'}")

    failures, count, unknown, failed = score(results, reset, phases)
    print(f"failed cases: {', '.join(failed) if failed else 'none'}")
    print(f"failures = {failures}")
    print(f"cases = {count}")
    print(f"reset_unknown = {unknown}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
