"""Linear loop analysis: open-loop gain, unity-gain frequency and phase margin."""

import math
from dataclasses import dataclass

import numpy as np


@dataclass
class LoopGain:
    icp: float           # pump current (A)
    kvco: float          # VCO gain (Hz/V)
    n: int
    r: float
    c1: float
    c2: float
    f_ref: float = 300e6
    v2i_pole: float | None = 1.5e9   # Hz; None leaves it out
    delay: float | None = None       # loop delay (s); None takes the sampling delay Tref/2

    def __post_init__(self):
        for name in ("icp", "kvco", "n", "r", "c1", "c2", "f_ref"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be a positive number, not {value!r}")
        for name in ("v2i_pole", "delay"):
            value = getattr(self, name)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                      or not math.isfinite(value) or value < 0):
                raise ValueError(f"{name} must be a number of zero or more, or None, not {value!r}")

    def impedance(self, s):
        """Differential filter impedance: R in series with C1, C2 across."""
        series = self.r + 1 / (s * self.c1)
        return series / (1 + s * self.c2 * series)

    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        # Icp/(2 pi) A/rad into Z, 2 pi Kvco/s rad/V, divided by N
        gain = self.icp * self.kvco * self.impedance(s) / (self.n * s)
        delay = 1 / (2 * self.f_ref) if self.delay is None else self.delay
        gain = gain * np.exp(-s * delay)
        if self.v2i_pole:
            gain = gain / (1 + s / (2 * np.pi * self.v2i_pole))
        return gain

    def unity_gain(self):
        """fc (Hz): the magnitude falls through 1 once, found by bisection on a log scale."""
        low, high = 1e3, self.f_ref
        if abs(self.open_loop(low)) < 1 or abs(self.open_loop(high)) > 1:
            raise ValueError(f"no unity-gain crossing between {low:.0f} Hz and the reference frequency")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def phase_margin(self):
        """Degrees above -180 at fc: the angle of -L, which starts near 0 for a type II loop."""
        return float(np.degrees(np.angle(-self.open_loop(self.unity_gain()))))


def worst(cases, key, pick):
    """The case (a dict) with the least (pick=min) or greatest (pick=max) key; a case without it fails."""
    if not cases:
        raise ValueError("no cases to pick the worst of")
    for case in cases:
        value = case.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"case {case.get('name', case)} has no number {key}")
    return pick(cases, key=lambda case: case[key])
