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
        return open_loop(frequency, self.icp, self.kvco, self.n, self.r, self.c1, self.c2, self.f_ref, self.v2i_pole,
                         self.delay)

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


def open_loop(frequency, icp, kvco, n, r, c1, c2, f_ref=300e6, v2i_pole=1.5e9, delay=None):
    """Open-loop gain at frequency; every argument may be an array of the same shape."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    # Icp/(2 pi) A/rad into Z, 2 pi Kvco/s rad/V, divided by N
    series = r + 1 / (s * c1)
    impedance = series / (1 + s * c2 * series)
    gain = icp * kvco * impedance / (n * s)
    gain = gain * np.exp(-s * (1 / (2 * f_ref) if delay is None else delay))
    if v2i_pole:
        gain = gain / (1 + s / (2 * np.pi * v2i_pole))
    return gain


def margins(icp, kvco, n, r, c1, c2, f_ref=300e6, v2i_pole=1.5e9, delay=None):
    """fc (Hz) and phase margin (deg) of many loops at once, by bisection on a log scale between 1 kHz and f_ref.

    Arrays of equal shape, or scalars; a loop whose gain does not fall through 1 in that span fails.
    """
    values = [np.asarray(value, dtype=float) for value in (icp, kvco, n, r, c1, c2)]
    shape = np.broadcast_shapes(*(value.shape for value in values))
    values = [np.broadcast_to(value, shape) for value in values]
    if not all(np.all(np.isfinite(value)) and np.all(value > 0) for value in values):
        raise ValueError("icp, kvco, n, r, c1 and c2 must be positive numbers")
    gain = lambda frequency: open_loop(frequency, *values, f_ref, v2i_pole, delay)
    low, high = np.full(shape, 1e3), np.full(shape, float(f_ref))
    bad = (np.abs(gain(low)) < 1) | (np.abs(gain(high)) > 1)
    if np.any(bad):
        raise ValueError(f"{int(np.count_nonzero(bad))} loops have no unity-gain crossing between 1 kHz and the reference")
    # 64 halvings of a span of 3e5 leave it within 1e-15 of its width
    for _ in range(64):
        middle = np.sqrt(low * high)
        above = np.abs(gain(middle)) > 1
        low, high = np.where(above, middle, low), np.where(above, high, middle)
    fc = np.sqrt(low * high)
    return fc, np.degrees(np.angle(-gain(fc)))


def worst(cases, key, pick):
    """The case (a dict) with the least (pick=min) or greatest (pick=max) key; a case without it fails."""
    if not cases:
        raise ValueError("no cases to pick the worst of")
    for case in cases:
        value = case.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"case {case.get('name', case)} has no number {key}")
    return pick(cases, key=lambda case: case[key])
