"""Per-reference-cycle model of the pohaku-ring loop: PFD, pump, differential filter, VCO, divider, lock detector."""

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

BANDS = 8
CORNERS = ("tt", "ss", "ff")
PARAMETER_FOLDER = Path(__file__).resolve().parent / "parameters"
PRESET_RESISTANCE = 3.5e3
TAP_VOLTS = 0.1
# Gauss-Legendre nodes for the VCO phase integral; the filter response is smooth within a piece
GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(4)
PIECE = 200e-12


@dataclass
class LoopParameters:
    f_ref: float
    icp_unit: float
    r: float
    c1: float
    c2: float
    band_vdiff: list
    band_freq: list
    div_delay: float = 60e-12
    pfd_reset: float = 40e-12
    v2i_pole: float = 1.5e9
    vdiff_limit: float = 0.2
    lockdet_window: float = 150e-12
    corner: str = "tt"
    preset_resistance: float = PRESET_RESISTANCE
    lockdet_late: float | None = None    # thresholds of each flag where they differ; lockdet_window otherwise
    lockdet_early: float | None = None
    tap_volts: float = TAP_VOLTS         # Vdiff that each preset tap holds, half the measured step

    def __post_init__(self):
        for name in ("f_ref", "icp_unit", "r", "c1", "c2", "div_delay", "pfd_reset", "v2i_pole", "vdiff_limit",
                     "lockdet_window", "preset_resistance", "tap_volts"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"loop parameter {name} must be a positive number, not {value!r}")
            setattr(self, name, float(value))
        for name in ("lockdet_late", "lockdet_early"):
            value = getattr(self, name)
            if value is None:
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"loop parameter {name} must be a positive number or absent, not {value!r}")
            setattr(self, name, float(value))
        if not isinstance(self.corner, str):
            raise ValueError(f"loop parameter corner must be a name, not {self.corner!r}")

        volts = np.asarray(self.band_vdiff, dtype=float)
        if volts.ndim != 1 or len(volts) < 2 or not np.all(np.isfinite(volts)) or np.any(np.diff(volts) <= 0):
            raise ValueError(f"band_vdiff must be at least two rising Vdiff points, not {self.band_vdiff!r}")
        try:
            hertz = np.asarray(self.band_freq, dtype=float)
        except (TypeError, ValueError):
            raise ValueError("band_freq must be a table of numbers, one row a band") from None
        if hertz.shape != (BANDS, len(volts)) or not np.all(np.isfinite(hertz)) or np.any(hertz <= 0):
            raise ValueError(f"band_freq must hold {BANDS} bands of {len(volts)} positive frequencies, "
                             f"not an array of shape {hertz.shape}")
        self.band_vdiff = volts.tolist()
        self.band_freq = hertz.tolist()
        self._volts, self._hertz = volts, hertz

    def frequency(self, band, vdiff):
        """VCO frequency (Hz) on the measured band curve, straight-line extension past its ends."""
        volts, hertz = self._volts, self._hertz[self._band(band)]
        vdiff = np.asarray(vdiff, dtype=float)
        inside = np.interp(vdiff, volts, hertz)
        low_slope = (hertz[1] - hertz[0]) / (volts[1] - volts[0])
        high_slope = (hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2])
        below = hertz[0] + low_slope * (vdiff - volts[0])
        above = hertz[-1] + high_slope * (vdiff - volts[-1])
        value = np.where(vdiff < volts[0], below, np.where(vdiff > volts[-1], above, inside))
        return float(value) if value.ndim == 0 else value

    def kvco(self, band, vdiff):
        """Local slope of the band curve (Hz/V): the segment that holds vdiff."""
        volts, hertz = self._volts, self._hertz[self._band(band)]
        segment = int(np.clip(np.searchsorted(volts, vdiff, side="right") - 1, 0, len(volts) - 2))
        return float((hertz[segment + 1] - hertz[segment]) / (volts[segment + 1] - volts[segment]))

    def _band(self, band):
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
            raise ValueError(f"band must be 0 to {BANDS - 1}, not {band!r}")
        return int(band)

    def to_json(self):
        return json.dumps({key: value for key, value in asdict(self).items() if not key.startswith("_")}, indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ValueError(f"loop parameters are not JSON: {error}") from None
        if not isinstance(data, dict):
            raise ValueError("loop parameters must be a JSON object")
        required = {"f_ref", "icp_unit", "r", "c1", "c2", "band_vdiff", "band_freq"}
        known = required | {"div_delay", "pfd_reset", "v2i_pole", "vdiff_limit", "lockdet_window", "corner",
                            "preset_resistance", "lockdet_late", "lockdet_early", "tap_volts"}
        if required - data.keys():
            raise ValueError(f"loop parameters lack {', '.join(sorted(required - data.keys()))}")
        if data.keys() - known:
            raise ValueError(f"unknown loop parameters {', '.join(sorted(data.keys() - known))}")
        return cls(**data)


def read_json(path, what):
    """The JSON held in a file; a missing or garbled file raises ValueError naming what it should hold."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise ValueError(f"no {what}: {path} ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None


def nominal(corner):
    """The corner's loop parameters as the model bench last measured them on the present circuits.

    The files in model/parameters/ are written by model/save_parameters.py from a model bench run, and each
    names its run. A corner given in full (tt_0p70v_25c) takes its first word.
    """
    key = corner.split("_")[0] if isinstance(corner, str) else corner
    if key not in CORNERS:
        raise ValueError(f"no nominal loop parameters for corner {corner!r}; known: {', '.join(CORNERS)}")
    return read_parameters(PARAMETER_FOLDER / f"{key}.json", key)[1]


def read_parameters(path, key=None):
    """(file contents, LoopParameters) of a file written by model/save_parameters.py, which must name its run.

    With a key, the parameters must be that corner's. Anything missing or malformed raises ValueError.
    """
    path = Path(path)
    data = read_json(path, f"loop parameters for {key or 'a corner'}")
    if not isinstance(data, dict) or not isinstance(data.get("parameters"), dict):
        raise ValueError(f"{path} holds no parameters")
    if not isinstance(data.get("run"), str) or not data["run"].strip():
        raise ValueError(f"{path} does not name the run that measured its parameters")
    try:
        params = LoopParameters.from_json(json.dumps(data["parameters"]))
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if key is not None and params.corner != key:
        raise ValueError(f"{path} holds the parameters of corner {params.corner!r}")
    return data, params


@dataclass
class Cycle:
    """One reference period; up and dn are the times UP and DN are high within it (s)."""
    div_edges: list
    phase_error: float | None
    vdiff: float
    up: float
    dn: float
    early: bool
    late: bool
    band: int = 0
    frequency: float = 0.0


class Filter:
    """R in series with C1, and C2, across FST-SLW; the preset switches add a conductance across.

    Node equations, with v = Vdiff across C2 and w the voltage on C1:
        C2 dv/dt = I - (v - w)/R - G v
        C1 dw/dt = (v - w)/R
    The network is linear, so a piece of constant pump current I has the exact solution
    x(t) = exp(A t) x0 + A^-1 (exp(A t) - 1) b I, taken on A's eigenvectors.
    """

    def __init__(self, r, c1, c2, conductance):
        a = np.array([[-(1 / r + conductance) / c2, 1 / (r * c2)],
                      [1 / (r * c1), -1 / (r * c1)]])
        self.rates, self.modes = np.linalg.eig(a)
        self.rates, self.modes = self.rates.real, self.modes.real
        self.inverse = np.linalg.inv(self.modes)
        self.drive = self.inverse @ np.array([1 / c2, 0.0])

    def state(self, x0, current, t):
        """Filter state [v, w] at the times t (s) after x0, with the pump current held."""
        t = np.atleast_1d(np.asarray(t, dtype=float))
        lam = self.rates[:, None]
        decay = np.exp(lam * t)
        # (exp(lam t) - 1)/lam, which is t on the charge mode (lam = 0 without preset)
        small = np.abs(lam * t) < 1e-9
        gain = np.where(small, t * (1 + lam * t / 2), np.expm1(lam * t) / np.where(lam == 0, 1, lam))
        modal = decay * (self.inverse @ x0)[:, None] + gain * (self.drive * current)[:, None]
        return self.modes @ modal


class Loop:
    """Per reference cycle model of the analog loop (pump, filter, VCO, divider, PFD, lock detector)."""

    def __init__(self, params, n, band, vdiff=0.0, phase_error=0.0):
        self.params = params
        self.period = 1 / params.f_ref
        self.filters = {False: Filter(params.r, params.c1, params.c2, 0.0),
                        True: Filter(params.r, params.c1, params.c2, 1 / (2 * params.preset_resistance))}
        self.x = np.array([float(vdiff), float(vdiff)])
        self.n = n
        self.band = band
        self.up = self.dn = False
        self.reset_at = None
        self.divider_held = False
        self.output_edges = []
        self.samples = []
        self.previous_edges = []
        self.tap_current = 0.0
        self.vco_phase = 0.0
        self.vco_running = True
        self.phase_known = False
        self.late_window = params.lockdet_late or params.lockdet_window
        self.early_window = params.lockdet_early or params.lockdet_window

        # Divider phase: the counter's own edge comes div_delay before the divided edge. A divided
        # edge ahead of the first reference edge starts the run at the counter's edge before it.
        if not abs(phase_error) < self.period / 2:
            raise ValueError(f"phase error must lie within half a reference period, not {phase_error!r}")
        counter_edge = phase_error - params.div_delay
        self.remaining = params.frequency(band, vdiff) * max(counter_edge, 0.0)
        self.lead = None
        if counter_edge < 0:
            self.remaining = float(n)
            self.lead = counter_edge
            self.output_edges = [phase_error]

    @property
    def vdiff(self):
        return float(self.x[0])

    def cycle(self, *, n, band, icp, preset, hold, div_reset=False, tap=0, osc_off=None, ref_edge=True,
              hold_at=None):
        """Advance by one reference period, from a reference rising edge at t = 0.

        With preset, tap = +1 or -1 moves the preset's reference to +tap_volts or -tap_volts (the pump's
        tapp and tapn); without preset the taps do nothing. osc_off = True stops the oscillator's phase, which
        restarts at 0 on the first reference edge without it; the divider released after a reset counts
        from the next rising oscillator edge (phase k + 1/2). Left as None, the divider counts from the
        reference edge itself. ref_edge = False is a missing reference edge: the PFD gets no UP, so a
        divided edge leaves DN high until hold, which hold_at (s into the period) raises mid-cycle.
        """
        self.params._band(band)
        if isinstance(tap, bool) or tap not in (-1, 0, 1):
            raise ValueError(f"preset tap must be -1, 0 or +1, not {tap!r}")
        if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
            raise ValueError(f"divide ratio must be a positive integer, not {n!r}")
        if isinstance(icp, bool) or not isinstance(icp, (int, np.integer)) or not 0 <= icp < 64:
            raise ValueError(f"pump code must be 0 to 63, not {icp!r}")
        # a new ratio is compared with the count so far, so the count in progress ends at the new N
        if int(n) != self.n and not self.divider_held:
            self.remaining += int(n) - self.n
        self.n, self.band = int(n), int(band)
        if osc_off is not None:
            self.vco_phase = 0.0 if osc_off else self.vco_phase
            self.phase_known = True
        self.vco_running = not osc_off

        # divider reset and release on this reference edge
        if div_reset:
            self.divider_held = True
            self.output_edges = []
            self.remaining = float(self.n)
        elif self.divider_held:
            self.divider_held = False
            self.remaining = float(self.n)
            if self.phase_known:
                late = self.vco_phase - 0.5
                self.remaining += math.floor(late) - late
        # the preset's conductance towards its tap is a constant current into the filter
        self.tap_current = tap * self.params.tap_volts / (2 * self.params.preset_resistance) if preset else 0.0

        # the first call also runs the start's lead, from the counter edge before the first reference edge
        if self.lead is not None:
            lead_edges, _, _ = self._run(self.lead, 0.0, icp=icp, preset=preset, hold=hold, counting=True)
            self.previous_edges = [edge + self.period for edge in lead_edges]
            self.lead = None

        if hold_at is not None and not 0.0 <= hold_at <= self.period:
            raise ValueError(f"hold must rise within the period, not at {hold_at!r}")
        if hold:
            self.up = self.dn = False
            self.reset_at = None
        elif ref_edge:
            self._set_up(0.0)
        if ref_edge:
            self.samples.append(("late", self.late_window))

        counting = not self.divider_held
        if hold or hold_at is None:
            edges, widths, flags = self._run(0.0, self.period, icp=icp, preset=preset, hold=hold,
                                             counting=counting)
        else:
            edges, widths, flags = self._run(0.0, hold_at, icp=icp, preset=preset, hold=False, counting=counting)
            self.up = self.dn = False
            self.reset_at = None
            later, held_widths, held_flags = self._run(hold_at, self.period, icp=icp, preset=preset, hold=True,
                                                       counting=counting)
            edges += later
            widths = [widths[0] + held_widths[0], widths[1] + held_widths[1]]
            flags |= held_flags
        candidates = [edge - self.period for edge in self.previous_edges] + edges
        self.previous_edges = edges
        near = [edge for edge in candidates if abs(edge) < self.period]
        phase_error = min(near, key=abs) if near else None

        # carry what falls past the next reference edge
        self.output_edges = [edge - self.period for edge in self.output_edges]
        self.samples = [(kind, at - self.period) for kind, at in self.samples]
        if self.reset_at is not None:
            self.reset_at -= self.period
        return Cycle(div_edges=edges, phase_error=phase_error, vdiff=self.vdiff, up=widths[0], dn=widths[1],
                     early="early" in flags, late="late" in flags, band=self.band,
                     frequency=self.params.frequency(self.band, self._clamp(self.vdiff)))

    # PFD: a reference edge sets UP, a divided edge sets DN, both high clears both after the reset delay
    def _set_up(self, at):
        self.up = True
        if self.dn and self.reset_at is None:
            self.reset_at = at + self.params.pfd_reset

    def _set_dn(self, at):
        self.dn = True
        if self.up and self.reset_at is None:
            self.reset_at = at + self.params.pfd_reset

    def _clamp(self, v):
        return np.clip(v, -self.params.vdiff_limit, self.params.vdiff_limit)

    def _run(self, start, stop, *, icp, preset, hold, counting):
        """Events from start to stop: divided edges, PFD resets, lock detector samples; returns edges, widths, flags."""
        params = self.params
        current_unit = icp * params.icp_unit
        filter_ = self.filters[bool(preset)]
        edges, flags = [], set()
        widths = [0.0, 0.0]
        t = start
        while True:
            times = [stop] + [edge for edge in self.output_edges if edge >= t]
            times += [at for _, at in self.samples if at >= t]
            if self.reset_at is not None:
                times.append(max(self.reset_at, t))
            next_event = min(times)

            # net differential pump current: UP charges FST and discharges SLW
            current = current_unit * (int(self.up and not self.dn) - int(self.dn and not self.up))
            current += self.tap_current
            duration = next_event - t
            counter_edge = self._counter_edge(filter_, current, duration) if counting else None
            if counter_edge is not None:
                duration = counter_edge
            widths[0] += duration * self.up
            widths[1] += duration * self.dn
            cycles = self._cycles(filter_, current, duration) if duration > 0 else 0.0
            self.x = filter_.state(self.x, current, duration)[:, 0]
            self.x = self._clamp(self.x)
            t = next_event if counter_edge is None else t + duration
            if counting:
                self.remaining -= cycles
            if self.vco_running:
                self.vco_phase += cycles
            if counter_edge is not None:
                self.remaining = float(self.n)
                self.output_edges.append(t + params.div_delay)
                continue
            if t >= stop:
                return edges, widths, flags

            # events due now
            for edge in [edge for edge in self.output_edges if edge <= t]:
                self.output_edges.remove(edge)
                edges.append(edge)
                if not hold:
                    self._set_dn(edge)
                self.samples.append(("early", edge + self.early_window))
            if self.reset_at is not None and self.reset_at <= t:
                self.up = self.dn = False
                self.reset_at = None
            for sample in [sample for sample in self.samples if sample[1] <= t]:
                self.samples.remove(sample)
                kind, _ = sample
                if kind == "late" and self.up and not self.dn:
                    flags.add("late")
                if kind == "early" and self.dn and not self.up:
                    flags.add("early")

    def _cycles(self, filter_, current, duration):
        """VCO cycles over a piece: the integral of the band curve's frequency as Vdiff moves.

        The V2I pole lies above 1 GHz, well past the loop's bandwidth, so the frequency follows Vdiff at once
        here and the pole is counted in the linear analysis only.
        """
        pieces = max(1, math.ceil(duration / PIECE))
        edges = np.linspace(0.0, duration, pieces + 1)
        half = np.diff(edges) / 2
        times = (edges[:-1, None] + half[:, None] * (GAUSS_NODES[None, :] + 1)).ravel()
        vdiff = filter_.state(self.x, current, times)[0]
        hertz = self.params.frequency(self.band, self._clamp(vdiff))
        return float(np.sum(hertz.reshape(pieces, -1) * GAUSS_WEIGHTS[None, :] * half[:, None]))

    def _counter_edge(self, filter_, current, duration):
        """Time into the piece at which the counter has seen its remaining VCO cycles, or None."""
        if self.remaining <= 0:
            return 0.0
        if duration <= 0 or self._cycles(filter_, current, duration) < self.remaining:
            return None
        low, high = 0.0, duration
        guess = min(duration, self.remaining / self.params.frequency(self.band, self._clamp(self.x[0])))
        for _ in range(60):
            left = self._cycles(filter_, current, guess) - self.remaining
            if left > 0:
                high = guess
            else:
                low = guess
            if abs(left) < 1e-9:
                break
            hertz = self.params.frequency(self.band, self._clamp(filter_.state(self.x, current, guess)[0, 0]))
            guess = guess - left / hertz
            if not low < guess < high:
                guess = (low + high) / 2
        return guess


def trajectory(params, n, band, vdiff, phase_error, cycles, icp=None):
    """Phase error (divided minus reference, s) at each reference edge of a free run from that state."""
    loop = Loop(params, n, band, vdiff=vdiff, phase_error=phase_error)
    code = 2 * n if icp is None else icp
    errors = []
    for _ in range(cycles):
        result = loop.cycle(n=n, band=band, icp=code, preset=False, hold=False)
        errors.append(np.nan if result.phase_error is None else result.phase_error)
    return np.array(errors)
