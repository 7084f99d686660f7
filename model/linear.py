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


# step response in lock

STEP_SAMPLES = 64
FIT_SCALES = np.geomspace(0.25, 4.0, 41)
MIN_FIT_EDGES = 60


def _expm(matrix):
    """exp(matrix) by scaling and squaring of a Taylor series; the loop's matrices are small and well scaled."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = term = np.eye(len(matrix))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def step_response(gain, cycles, samples=STEP_SAMPLES):
    """Divided-minus-reference time error at each of cycles reference edges for two starts of the linear loop.

    The first column starts from a unit time error with the filter at rest, as a reference phase step in lock;
    the second from a unit offset on C1, C2 and the V2I's output with no error, as a preset that misses the lock
    Vdiff. The pump's average current follows the error delayed by gain.delay (Tref/2 when None).
    """
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 2:
        raise ValueError(f"a step response needs two or more reference edges, not {cycles!r}")
    period = 1 / gain.f_ref
    dt = period / samples
    lag = int(round((period / 2 if gain.delay is None else gain.delay) / dt))
    pole = 2 * np.pi * gain.v2i_pole if gain.v2i_pole else None

    # states: C2 (Vdiff), C1, the V2I's output, the divided edge's time error
    a = np.zeros((4, 4))
    a[0, 0], a[0, 1] = -1 / (gain.r * gain.c2), 1 / (gain.r * gain.c2)
    a[1, 0], a[1, 1] = 1 / (gain.r * gain.c1), -1 / (gain.r * gain.c1)
    if pole:
        a[2, 0], a[2, 2] = pole, -pole
        a[3, 2] = -gain.kvco / (gain.n * gain.f_ref)
    else:
        a[3, 0] = -gain.kvco / (gain.n * gain.f_ref)
    b = np.array([1 / gain.c2, 0.0, 0.0, 0.0])
    augmented = np.zeros((5, 5))
    augmented[:4, :4], augmented[:4, 4] = a * dt, b * dt
    step = _expm(augmented)
    advance, drive = step[:4, :4], step[:4, 4]

    # both starts at once, one column each
    state = np.array([[0.0, 1.0], [0.0, 1.0], [0.0, 1.0], [1.0, 0.0]])
    history = np.zeros((lag + cycles * samples + 1, 2))
    errors = []
    for index in range(cycles * samples):
        history[index] = state[3]
        if index % samples == 0:
            errors.append(state[3])
        delayed = history[index - lag] if index >= lag else 0.0
        state = advance @ state + np.outer(drive, gain.icp * gain.f_ref * delayed)
    return np.array(errors)


def fit_step(errors, gain, scales=FIT_SCALES):
    """Loop-gain scale, fc (Hz) and rms residual (s) of the linear loop that best fits a phase-error trajectory.

    errors are divided minus reference (s) at successive reference edges from a small phase step in lock. At each
    scale of Icp x Kvco the step, the start's Vdiff offset and the loop's static offset are fitted by least
    squares, and the best scale is refined between its neighbours on the grid.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < MIN_FIT_EDGES:
        raise ValueError(f"a step fit needs {MIN_FIT_EDGES} or more reference edges, not {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise ValueError(f"reference edge {int(np.flatnonzero(~np.isfinite(errors))[0])} has no phase error")
    if np.ptp(errors) < 1e-13:
        raise ValueError("the trajectory does not move, so it has no step to fit")
    target = errors

    def residual(scale):
        basis = np.column_stack([step_response(_scaled(gain, scale), errors.size), np.ones(errors.size)])
        weights = np.linalg.lstsq(basis, target, rcond=None)[0]
        return float(np.sqrt(np.mean((basis @ weights - target) ** 2)))

    scales = np.asarray(scales, dtype=float)
    values = [residual(scale) for scale in scales]
    best = int(np.argmin(values))
    if best in (0, len(scales) - 1):
        raise ValueError(f"the best loop-gain scale lies at the end of {scales[0]:g} to {scales[-1]:g}")
    low, high = np.log(scales[best - 1]), np.log(scales[best + 1])
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(24):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if residual(np.exp(left)) < residual(np.exp(right)):
            high = right
        else:
            low = left
    scale = float(np.exp((low + high) / 2))
    return scale, _scaled(gain, scale).unity_gain(), residual(scale)


def _scaled(gain, scale):
    return LoopGain(icp=gain.icp * scale, kvco=gain.kvco, n=gain.n, r=gain.r, c1=gain.c1, c2=gain.c2, f_ref=gain.f_ref,
                    v2i_pole=gain.v2i_pole, delay=gain.delay)
