"""Figures from waveforms: edges, frequency, counts, phase error, spur and power."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _signal(time, value):
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time and value differ in shape: {time.shape} and {value.shape}")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a nan or an infinite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise strictly")
    return time, value


def edges(time, value, level, direction="rise"):
    """Times at which the waveform crosses level, linearly interpolated."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction is rise or fall, not {direction!r}")
    time, value = _signal(time, value)
    above = value >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_run(edge_times, least=2):
    """A run of like edges, finite, rising and with no edge missing.

    A missing edge shows as an interval well over the run's median; a fit over the
    count would otherwise take it for a lower frequency without an error."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.ndim != 1 or edge_times.size < least:
        raise MeasureError(f"{least} or more edges are needed, got {edge_times.size}")
    if not np.all(np.isfinite(edge_times)):
        raise MeasureError("an edge time is nan or infinite")
    intervals = np.diff(edge_times)
    if np.any(intervals <= 0):
        raise MeasureError("edge times do not rise")
    if intervals.size >= 2 and intervals.max() > 1.5 * np.median(intervals):
        raise MeasureError(f"an interval of {intervals.max():.4g} s against a median of {np.median(intervals):.4g} s: an edge is missing")
    return edge_times


def frequency(edge_times):
    """Mean frequency from a run of like edges, by a straight-line fit of edge time against count."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < 3:
        raise MeasureError(f"a frequency needs three or more edges, got {edge_times.size}")
    edge_run(edge_times, 3)
    slope = np.polyfit(np.arange(edge_times.size), edge_times, 1)[0]
    if slope <= 0:
        raise MeasureError("edge times do not rise")
    return 1.0 / slope


def counts(fast_edges, slow_edges):
    """Fast edges in each whole period of the slow edges, counting [start, end)."""
    fast_edges, slow_edges = np.asarray(fast_edges, float), np.asarray(slow_edges, float)
    if not (np.all(np.isfinite(fast_edges)) and np.all(np.isfinite(slow_edges))):
        raise MeasureError("an edge time to count is nan or infinite")
    fast_edges, slow_edges = np.sort(fast_edges), np.sort(slow_edges)
    if slow_edges.size < 2:
        raise MeasureError("counting needs two or more slow edges")
    if fast_edges.size == 0:
        raise MeasureError("counting needs fast edges")
    index = np.searchsorted(fast_edges, slow_edges)
    return np.diff(index)


def phase_errors(ref_edges, fb_edges, half_periods=1):
    """Reference edge minus the preceding feedback edge minus the expected interval, one a reference edge.

    The expected interval is half_periods halves of the local feedback period (the
    lock point is the mid-period edge, M output periods after fb for N = 2M)."""
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if fb_edges.size < 2 or ref_edges.size < 1:
        raise MeasureError("phase error needs feedback and reference edges")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(fb_edges))):
        raise MeasureError("a reference or feedback edge is nan or infinite")
    errors, times = [], []
    for edge in ref_edges:
        k = np.searchsorted(fb_edges, edge) - 1
        if k < 0 or k + 1 >= fb_edges.size:
            continue
        period = fb_edges[k + 1] - fb_edges[k]
        errors.append(edge - fb_edges[k] - half_periods * period / 2)
        times.append(edge)
    if not errors:
        raise MeasureError("no reference edge lies between two feedback edges")
    return np.asarray(times), np.asarray(errors)


def spur_dbc(edge_times, offset_hz):
    """Sideband at offset_hz from the carrier, from the rising-edge times of the output.

    The time error of each edge against a straight-line fit is projected on a
    sinusoid at the offset. A tone of peak time error A gives phase deviation
    beta = 2 pi f0 A and each sideband lies at 20 log10(beta / 2) below the carrier."""
    return sidebands_dbc(edge_times, [offset_hz], offset_hz)[0]


def sidebands_dbc(edge_times, offsets_hz, whole_hz):
    """Sidebands at several offsets, fitted together over whole periods of whole_hz.

    Every offset is a multiple of whole_hz, so the tones are orthogonal over the window."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < 8:
        raise MeasureError(f"a spur needs eight or more edges, got {edge_times.size}")
    edge_run(edge_times, 8)
    offsets_hz = [float(offset) for offset in offsets_hz]
    if not offsets_hz or any(not offset > 0 or abs(offset / whole_hz - round(offset / whole_hz)) > 1e-6 for offset in offsets_hz):
        raise MeasureError("each sideband offset must be a positive multiple of the window's frequency")
    span = edge_times[-1] - edge_times[0]
    cycles = span * whole_hz
    if cycles < 1 or span * min(offsets_hz) < 2:
        raise MeasureError(f"the edges span {span * min(offsets_hz):.2f} periods of the offset; two or more are needed")
    count = np.arange(edge_times.size)
    fit = np.polyfit(count, edge_times, 1)
    carrier = 1.0 / fit[0]
    error = edge_times - np.polyval(fit, count)
    whole = math.floor(cycles + 1e-9) / whole_hz
    keep = edge_times <= edge_times[0] + whole
    columns = []
    for offset in offsets_hz:
        angle = 2 * math.pi * offset * edge_times[keep]
        columns += [np.cos(angle), np.sin(angle)]
    # a slow drift of the carrier is taken out with the tones, or it would leak into the lowest offsets
    centred = (count[keep] - count[keep].mean()) / max(float(np.ptp(count[keep])), 1.0)
    basis = np.column_stack([*columns, np.ones(int(keep.sum())), centred, centred ** 2])
    solution = np.linalg.lstsq(basis, error[keep], rcond=None)[0]
    found = []
    for index in range(len(offsets_hz)):
        beta = 2 * math.pi * carrier * math.hypot(solution[2 * index], solution[2 * index + 1])
        found.append(20 * math.log10(beta / 2) if beta > 0 else -200.0)
    return found


def average(time, value, start, stop):
    """Mean of a waveform over [start, stop], by the trapezoid rule."""
    time, value = _signal(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the waveform {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def power_mw(time, supply_current, vdd, start, stop):
    """Power drawn from a supply whose source current is negative when it delivers, in mW."""
    return -average(time, supply_current, start, stop) * vdd * 1e3


def duty(time, value, level, start, stop):
    """Share of [start, stop] that the waveform spends above level."""
    time, value = _signal(time, value)
    return average(time, (value >= level).astype(float), start, stop)


def worst(values, key=abs):
    """The value of largest key; every value must be a number."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst of")
    if any(not isinstance(item, (int, float)) or math.isnan(item) for item in values):
        raise MeasureError("a value to pick the worst of is not a number")
    return max(values, key=key)
