#!/usr/bin/env python3
"""Held step of cp_refloss and the frequency error it gives at the corner's Kvco, read from the deck's log."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import deck_cpu  # noqa: E402
import loop_model  # noqa: E402
import model_bench  # noqa: E402
from noise_bench import past_gmin_warnings  # noqa: E402
from pll import FAILED  # noqa: E402

N = 16
BEFORE = "vdiff_before_mv"
HELD = "vdiff_hold_start_mv"
MEASURE = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)")


def measurements(text):
    """The deck's .meas results by name; a failed run, or a name printed twice, is an error.

    The lock detector's tied-off flag loads leave internal nodes that gmin stepping reports as singular before
    it completes, so those warnings alone are no failure.
    """
    if "Total analysis time" not in text:
        raise ValueError("the run did not finish its analysis")
    failed = FAILED.search(past_gmin_warnings(text))
    if failed:
        raise ValueError(f"the run failed ({failed[0].strip()})")
    found = {}
    for name, value in MEASURE.findall(text):
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} = {value} is not a number") from None
    return found


def held_step(found):
    """Vdiff held less Vdiff before the loss (V)."""
    missing = [name for name in (BEFORE, HELD) if name not in found]
    if missing:
        raise ValueError(f"the log holds no {', '.join(missing)}")
    values = [found[BEFORE], found[HELD]]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{BEFORE} and {HELD} must be finite, not {values}")
    return (found[HELD] - found[BEFORE]) * 1e-3


def lock_gain(parameters, n=N):
    """Band of lock at n, its Vdiff (V), Kvco there (Hz/V) and the locked frequency (Hz), as the model bench finds
    them on the corner's band curves."""
    table = parameters.band_freq
    centres = [row[blocks.VDIFF_POINTS.index(0.0)] for row in table]
    target = n * parameters.f_ref
    band = model_bench.lock_band(centres, target)
    vdiff, kvco, reaches = model_bench.lock_point(parameters.band_vdiff, table[band], target)
    if not reaches:
        raise ValueError(f"band {band} does not reach {target / 1e9:.2f} GHz within the control range")
    if not kvco > 0:
        raise ValueError(f"band {band}: Kvco {kvco / 1e9:.3f} GHz/V at the lock point is not positive")
    return band, vdiff, kvco, target


def error_pct(step, kvco, locked):
    """Held frequency less the locked one, in per cent of the locked frequency."""
    return 100 * kvco * step / locked


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    log = folder / "run.log"
    try:
        text = log.read_text()
        step = held_step(measurements(text))
        parameters = loop_model.nominal(corner)
        band, vdiff, kvco, locked = lock_gain(parameters)
        cpu = deck_cpu.cpu_seconds(text)
    except (OSError, ValueError) as error:
        sys.exit(f"refloss: {log}: {error}")
    print(f"lock at N = {N}: band {band}, Vdiff {vdiff * 1e3:+.1f} mV, Kvco {kvco / 1e9:.3f} GHz/V from the {corner} "
          "loop parameters (schematic, model bench)")
    print(f"held_step_mv = {step * 1e3:.3f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"held_error_pct = {error_pct(step, kvco, locked):.4f}")
    print(f"cpu_s = {cpu:.2f}")


if __name__ == "__main__":
    main()
