"""pohaku-ring loop model for integration, at the corner parameters that the model bench measured."""

import functools
import importlib
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
MODEL = HERE.parents[2] / "model"
CORNER_FILE = HERE / "corners.json"
CORNERS = ("tt", "ss", "ff")
N_VALUES = tuple(range(8, 17, 2))
BANDS = 8
PHASE_STEP = 1e-9


def _import_model():
    # The model's modules import one another by bare names (measure, linear, pll). They are imported with
    # model/ on the path, and those names are then taken back out of sys.modules and sys.path, so that a
    # module of the same name in the caller's own code is never shadowed.
    names = ("loop_model", "linear", "measure", "pll", "blocks", "model_bench")
    saved_modules = {name: sys.modules.pop(name) for name in names if name in sys.modules}
    saved_path = list(sys.path)
    sys.path.insert(0, str(MODEL))
    try:
        return tuple(importlib.import_module(name) for name in ("loop_model", "linear", "measure", "pll", "model_bench"))
    finally:
        sys.path[:] = saved_path
        for name in names:
            sys.modules.pop(name, None)
        sys.modules.update(saved_modules)


loop_model, linear, measure, _loop_bench, _bench = _import_model()
LoopParameters = loop_model.LoopParameters


def corner_key(corner):
    """tt, ss or ff from a short or full corner name (tt_0p70v_25c)."""
    key = corner.split("_")[0] if isinstance(corner, str) else None
    if key not in CORNERS:
        raise ValueError(f"no corner {corner!r}; the package holds {', '.join(CORNERS)} "
                         "(or their full names, such as tt_0p70v_25c)")
    return key


@dataclass(frozen=True)
class CornerSet:
    names: dict          # tt -> tt_0p70v_25c
    parameters: dict     # tt -> LoopParameters
    pump_codes: dict     # (N, band) -> icp
    header: dict


def load(path=CORNER_FILE):
    """The corner set of a corners.json file; anything missing or garbled raises ValueError."""
    path = Path(path)
    return _load(str(path.resolve()))


@functools.lru_cache(maxsize=8)
def _load(path):
    data = loop_model.read_json(path, "corner set")
    if not isinstance(data, dict) or not isinstance(data.get("generated"), str):
        raise ValueError(f"{path} is not a generated corner set")
    corners, table = data.get("corners"), data.get("pump_codes")
    if not isinstance(corners, dict) or sorted(corners) != sorted(CORNERS):
        raise ValueError(f"{path} must hold the corners {', '.join(CORNERS)}")

    names, parameters = {}, {}
    for key in CORNERS:
        entry = corners[key]
        if not isinstance(entry, dict) or not isinstance(entry.get("corner"), str) or "parameters" not in entry:
            raise ValueError(f"{path}: corner {key} has no name and parameters")
        params = LoopParameters.from_json(json.dumps(entry["parameters"]))
        if params.corner != key or corner_key(entry["corner"]) != key:
            raise ValueError(f"{path}: the {key} entry holds the parameters of {params.corner!r}")
        names[key], parameters[key] = entry["corner"], params

    if not isinstance(table, dict) or sorted(table) != sorted(str(n) for n in N_VALUES):
        raise ValueError(f"{path}: the pump code table must cover N = {list(N_VALUES)}")
    codes = {}
    for n in N_VALUES:
        row = table[str(n)]
        if (not isinstance(row, list) or len(row) != BANDS
                or any(isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 64 for code in row)):
            raise ValueError(f"{path}: the pump codes at N = {n} are not {BANDS} codes of 0 to 63")
        codes.update({(n, band): code for band, code in enumerate(row)})
    header = {key: value for key, value in data.items() if key not in ("corners", "pump_codes")}
    return CornerSet(names, parameters, codes, header)


def corner_name(corner, source=CORNER_FILE):
    return load(source).names[corner_key(corner)]


def parameters(corner, source=CORNER_FILE):
    """The LoopParameters of a corner, as the model bench measured them on the schematic."""
    return load(source).parameters[corner_key(corner)]


def _check_n(n):
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n not in N_VALUES:
        raise ValueError(f"N must be an even number from 8 to 16, not {n!r}")
    return int(n)


def _check_band(band):
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
        raise ValueError(f"band must be 0 to {BANDS - 1}, not {band!r}")
    return int(band)


def pump_code(n, band, source=CORNER_FILE):
    """icp that pll_ctrl sets in auto mode at scale 16, read from the RTL when the set was generated."""
    return load(source).pump_codes[(_check_n(n), _check_band(band))]


def lock_band(corner, n, source=CORNER_FILE):
    """The band whose mid-control frequency lies nearest N x 300 MHz, as the band search chooses it."""
    params = parameters(corner, source)
    centres = np.array(params.band_freq)[:, params.band_vdiff.index(0.0)]
    return int(_bench.lock_band(centres, _check_n(n) * params.f_ref))


def lock_point(corner, n, band, frequency_offset=0.0, source=CORNER_FILE):
    """Vdiff (V) at which the band runs at N x f_ref + frequency_offset, its Kvco there (Hz/V), and whether it
    gets there within the control range."""
    params = parameters(corner, source)
    target = _check_n(n) * params.f_ref + frequency_offset
    row = np.array(params.band_freq)[_check_band(band)]
    vdiff, kvco, reaches = _bench.lock_point(np.array(params.band_vdiff), row, target)
    return float(vdiff), float(kvco), bool(reaches)


@dataclass
class LoopFigures:
    corner: str
    n: int
    band: int
    icp: int
    vdiff: float        # V, lock point
    kvco: float         # Hz/V at the lock point
    reaches: bool
    fc: float           # Hz
    phase_margin: float  # degrees
    gain: object        # linear.LoopGain; gain.open_loop(f) gives L(j 2 pi f)


def loop_gain(corner, n=16, band=None, icp=None, source=CORNER_FILE):
    """Open-loop gain at N and band (by default the band of lock and the RTL's pump code): fc and phase margin.

    The loop delay is half a reference period of sampling plus the divider's own delay, and the V2I pole is
    included, as in the model bench's linear analysis.
    """
    params = parameters(corner, source)
    n = _check_n(n)
    band = lock_band(corner, n, source) if band is None else _check_band(band)
    code = pump_code(n, band, source) if icp is None else icp
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 < code < 64:
        raise ValueError(f"icp must be a pump code of 1 to 63, not {code!r}")
    vdiff, kvco, reaches = lock_point(corner, n, band, source=source)
    gain = linear.LoopGain(icp=int(code) * params.icp_unit, kvco=kvco, n=n, r=params.r, c1=params.c1, c2=params.c2,
                           f_ref=params.f_ref, v2i_pole=params.v2i_pole,
                           delay=1 / (2 * params.f_ref) + params.div_delay)
    return LoopFigures(corner_name(corner, source), n, band, int(code), vdiff, kvco, reaches, gain.unity_gain(),
                       gain.phase_margin(), gain)


@dataclass
class Transient:
    corner: str
    n: int
    band: int
    icp: int
    vdiff_start: float        # V
    times: np.ndarray         # s, reference edges from the first
    phase_error: np.ndarray   # s, divided minus reference edge; nan where none lies within half a period
    vdiff: np.ndarray         # V, after each reference period
    frequency: np.ndarray     # Hz, VCO after each reference period
    lock_time: float | None   # s from the first reference edge
    frequency_error_ppm: float


def lock_transient(corner, n=16, phase_error=-PHASE_STEP, frequency_offset=0.0, cycles=400, band=None, icp=None,
                   source=CORNER_FILE):
    """The closed loop from a phase or frequency step, one reference period at a time.

    The run starts at the band's lock point with the divided edge phase_error after the reference edge
    (the loop bench starts 1 ns ahead, phase_error = -1 ns). A frequency_offset (Hz at the VCO) starts the
    control where the band runs that far from N x f_ref. Lock is judged as the loop bench judges it: every
    edge within 10 ps of its settled offset, one divided edge a reference edge, at least 90 edges to the end,
    and the divided clock within 100 ppm.
    """
    params = parameters(corner, source)
    n = _check_n(n)
    band = lock_band(corner, n, source) if band is None else _check_band(band)
    code = pump_code(n, band, source) if icp is None else icp
    hold = _loop_bench.HOLD_CYCLES
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < hold:
        raise ValueError(f"cycles must be a whole number of at least {hold}, not {cycles!r}")
    vdiff, _, _ = lock_point(corner, n, band, frequency_offset, source)
    loop = loop_model.Loop(params, n, band, vdiff=vdiff, phase_error=phase_error)

    period = 1 / params.f_ref
    div_edges = [phase_error] if phase_error < 0 else []
    errors, controls, frequencies = [], [], []
    for k in range(cycles):
        result = loop.cycle(n=n, band=band, icp=code, preset=False, hold=False)
        div_edges += [k * period + edge for edge in result.div_edges]
        errors.append(np.nan if result.phase_error is None else result.phase_error)
        controls.append(result.vdiff)
        frequencies.append(result.frequency)

    times = np.arange(cycles) * period
    end = cycles * period
    tail = np.array([edge for edge in div_edges if edge >= end - hold * period])
    lock, ppm = None, math.nan
    if tail.size >= 2:
        ppm = float(((tail.size - 1) / (tail[-1] - tail[0]) / params.f_ref - 1) * 1e6)
        lock = measure.lock_time(times, np.array(div_edges), end, ppm, hold_cycles=hold,
                                 settled_cycles=_loop_bench.SETTLED_CYCLES)
    return Transient(corner_name(corner, source), n, band, int(code), vdiff, times, np.array(errors), np.array(controls),
                     np.array(frequencies), lock, ppm)
