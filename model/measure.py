"""Lock time, reference spur and power from the loop testbench's waveforms."""

import math
from pathlib import Path

import numpy as np

# 4-term Blackman-Harris, sidelobes near -92 dB and a main lobe of +-4 bins
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 3
POINTS_PER_CYCLE = 40
MIN_REFERENCE_PERIODS = 20


def read_waveforms(path):
    """Vectors of an ngspice wrdata file (wr_singlescale, wr_vecnames) by header name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [words for words in lines if words]
    if not lines:
        raise ValueError(f"{path}: empty")

    names = lines[0]
    if names[0] != "time":
        raise ValueError(f"{path}: header must start with time, not {names[0]}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: not a finite number")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")

    data = np.array(rows)
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise ValueError(f"{path}: time goes backwards")

    # The sub-femtosecond steps ngspice takes after a breakpoint print as repeated
    # time stamps at wrdata's default eight digits. We keep the last row of each repeat.
    data = data[np.append(step > 0, True)]
    if len(data) < 2:
        raise ValueError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, value, level, edge):
    """Times (s) at which value crosses level on a rise or fall edge, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")

    # A sample exactly at the level counts as above it, so a touch is one rise and one fall.
    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(ref_edges, div_edges):
    """Reference edge times and the nearest divided edge's lag behind each (s)."""
    ref_edges = np.sort(np.asarray(ref_edges, dtype=float))
    div_edges = np.sort(np.asarray(div_edges, dtype=float))
    if ref_edges.size < 2:
        raise ValueError("need at least two reference edges")
    if div_edges.size == 0:
        return np.empty(0), np.empty(0)

    half_period = np.mean(np.diff(ref_edges)) / 2
    after = np.searchsorted(div_edges, ref_edges)
    before = np.clip(after - 1, 0, div_edges.size - 1)
    after = np.clip(after, 0, div_edges.size - 1)
    nearest = np.where(
        np.abs(div_edges[before] - ref_edges) <= np.abs(div_edges[after] - ref_edges),
        div_edges[before],
        div_edges[after],
    )
    errors = nearest - ref_edges
    kept = np.abs(errors) < half_period
    return ref_edges[kept], errors[kept]


def divided_edge_counts(ref_edges, div_edges, end):
    """Reference edges whose half-period window either side ends by end (s), and the divided edges in each window."""
    judged, counts, _ = _reference_windows(ref_edges, div_edges, end)
    return judged, counts


def _reference_windows(ref_edges, div_edges, end):
    ref_edges = _edge_times(ref_edges, "ref_edges")
    div_edges = _edge_times(div_edges, "div_edges")
    if ref_edges.size < 2:
        raise ValueError("need at least two reference edges")
    half_period = np.mean(np.diff(ref_edges)) / 2
    judged = ref_edges[ref_edges + half_period <= end]
    first = np.searchsorted(div_edges, judged - half_period, "left")
    counts = np.searchsorted(div_edges, judged + half_period, "left") - first
    return judged, counts, first


def edge_errors(ref_edges, div_edges, end):
    """Divided minus reference edge time (s) at each judged reference edge; nan where it has no single divided edge."""
    judged, counts, first = _reference_windows(ref_edges, div_edges, end)
    div_edges = _edge_times(div_edges, "div_edges")
    errors = np.full(judged.shape, np.nan)
    single = counts == 1
    errors[single] = div_edges[first[single]] - judged[single]
    return errors


def step_error_pct(measured, model, step):
    """Largest gap (%) between two phase-error trajectories, one value a reference edge, as a share of step."""
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if measured.ndim != 1 or measured.shape != model.shape or measured.size < 2:
        raise ValueError(f"trajectories of {measured.shape} and {model.shape} edges cannot be compared")
    if not (math.isfinite(step) and step != 0):
        raise ValueError(f"step {step} s is not a usable scale")
    missing = np.flatnonzero(~np.isfinite(measured) | ~np.isfinite(model))
    if missing.size:
        raise ValueError(f"reference edge {missing[0]} has no phase error in one trajectory")
    return float(100 * np.max(np.abs(measured - model)) / abs(step))


def settled_offset(errors, settled_cycles=30):
    """Mean error (s) of the last settled_cycles reference edges."""
    return float(np.mean(np.asarray(errors, dtype=float)[-settled_cycles:]))


def lock_time(ref_edges, div_edges, end, frequency_error_ppm, tolerance=10e-12, hold_cycles=90,
              settled_cycles=30, ppm_limit=100):
    """First reference edge (s) of a hold that lasts to end, or None.

    In the hold every reference edge has exactly one divided edge within half a period,
    that edge stays within tolerance of its settled offset, at least hold_cycles edges
    follow, and the output frequency is within ppm_limit of its target.
    """
    if not math.isfinite(frequency_error_ppm):
        raise ValueError(f"frequency error {frequency_error_ppm} is not a number")
    judged, counts, _ = _reference_windows(ref_edges, div_edges, end)
    if judged.size < hold_cycles:
        raise ValueError(f"{judged.size} reference edges, fewer than hold_cycles = {hold_cycles}")
    errors = edge_errors(ref_edges, div_edges, end)
    single = counts == 1
    tail = errors[-settled_cycles:]
    if np.any(np.isnan(tail)):
        return None
    settled = float(np.mean(tail))
    outside = np.flatnonzero(~single | ~(np.abs(errors - settled) <= tolerance))
    first = outside[-1] + 1 if outside.size else 0
    if judged.size - first < hold_cycles or abs(frequency_error_ppm) > ppm_limit:
        return None
    return float(judged[first])


def carrier_frequency(time, value, level, start, stop):
    """Mean frequency (Hz) of value over [start, stop] from its first and last counted rising edges."""
    time, value = _windowed(time, value, start, stop, "value")
    rises = crossings(time, value, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise ValueError(f"{rises.size} rising edges in {start} to {stop} s, too few for a frequency")
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def frequency_error_ppm(frequency, target):
    if not (math.isfinite(frequency) and target > 0):
        raise ValueError(f"frequency {frequency} Hz against target {target} Hz")
    return (frequency / target - 1) * 1e6


def _edge_times(edges, name):
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} must be a 1-D array of finite times")
    return edges


def _window(length):
    phase = 2 * np.pi * np.arange(length) / length
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def _lobe_power(power, centre):
    low = max(centre - LOBE_BINS, 0)
    return np.sum(power[low:centre + LOBE_BINS + 1])


def _windowed(time, value, start, stop, name):
    """The two arrays, checked to be of one length and to hold the window [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError(f"time and {name} must be 1-D arrays of equal length")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start} to {stop} s lies outside the data")
    return time, value


def spur_dbc(time, value, f_ref, start, stop):
    """Larger reference sideband of the oscillator output relative to its carrier (dBc)."""
    time, value = _windowed(time, value, start, stop, "value")
    span = stop - start
    if span * f_ref < MIN_REFERENCE_PERIODS:
        raise ValueError(f"window holds {span * f_ref:.1f} reference periods, fewer than {MIN_REFERENCE_PERIODS}")

    # Carrier estimate from the mid-level rises, only to choose the resampling step
    inside = (time >= start) & (time <= stop)
    middle = (value[inside].max() + value[inside].min()) / 2
    rises = crossings(time[inside], value[inside], middle, "rise")
    if rises.size < 2:
        raise ValueError("no carrier in the window")
    f_estimate = (rises.size - 1) / (rises[-1] - rises[0])
    length = max(math.ceil(POINTS_PER_CYCLE * f_estimate * span), int(np.count_nonzero(inside)))

    # Windowed spectrum
    uniform = np.interp(start + span * np.arange(length) / length, time, value)
    uniform -= uniform.mean()
    power = np.abs(np.fft.rfft(uniform * _window(length))) ** 2
    bin_width = 1 / span

    # Carrier as the largest peak, refined by the lobe's centroid
    carrier = LOBE_BINS + 1 + int(np.argmax(power[LOBE_BINS + 1:-LOBE_BINS]))
    lobe = np.arange(carrier - LOBE_BINS, carrier + LOBE_BINS + 1)
    centre = np.sum(lobe * power[lobe]) / np.sum(power[lobe])
    offset = f_ref / bin_width
    sidebands = [int(round(centre - offset)), int(round(centre + offset))]
    if sidebands[0] <= LOBE_BINS or sidebands[1] + LOBE_BINS >= power.size:
        raise ValueError("a sideband falls outside the spectrum")

    worst = max(_lobe_power(power, sideband) for sideband in sidebands)
    return 10 * math.log10(worst / _lobe_power(power, carrier))


def average_power(time, supply_current, vdd, start, stop):
    """Mean power (W) a supply of vdd (V) delivers over [start, stop] (s), from its ngspice current (A)."""
    time, current = _windowed(time, supply_current, start, stop, "supply_current")

    # ngspice reports a source's current as negative while it delivers power
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    power = -vdd * np.interp(points, time, current)
    energy = np.sum(np.diff(points) * (power[1:] + power[:-1]) / 2)
    mean = energy / (stop - start)
    if mean < 0:
        raise ValueError(f"mean power {mean} W is negative, so the current's sign is reversed")
    return float(mean)
