"""Edge times, delays and lock figures from sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """ngspice wrdata columns (time, value pairs) as {name: array}, with 'time' from the first pair."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} signals, {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a sample is not a number")
    waves = {"time": data[:, 0]}
    waves.update({name: data[:, 2 * index + 1] for index, name in enumerate(names)})
    step = np.diff(waves["time"])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time goes back")
    # ngspice writes a breakpoint twice; the later sample is kept
    keep = np.append(step > 0, True)
    return {name: values[keep] for name, values in waves.items()}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated between samples."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value need the same length, two samples at least")
    above = value >= level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def next_after(edges, moments):
    """For each moment, the first edge at or after it (nan where there is none)."""
    edges = np.asarray(edges, float)
    place = np.searchsorted(edges, moments)
    return np.where(place < edges.size, edges[np.minimum(place, max(edges.size - 1, 0))] if edges.size else np.nan, np.nan)


def phase_errors(ref_edges, line_edges, period):
    """Phase error of each line edge: its time minus the reference edge one period after the reference edge that launched it.
    Line edge n is paired with reference edge n, and reference edge n+1 is its target. Positive: the line is slow."""
    ref_edges, line_edges = np.asarray(ref_edges, float), np.asarray(line_edges, float)
    count = min(line_edges.size, ref_edges.size - 1)
    if count < 1:
        raise MeasureError("no line edge with a later reference edge")
    errors = line_edges[:count] - ref_edges[1:count + 1]
    if np.any(np.abs(errors) > period / 2):
        raise MeasureError("a line edge lies more than half a period from its target, so the pairing is not that of lock")
    return errors


def settling(errors, band):
    """(settled, index of the first sample from which every later one stays within band of the final value).
    The final value is the mean of the last quarter of the samples. settled is False if the last quarter itself
    spreads beyond the band, or the run never enters it."""
    errors = np.asarray(errors, float)
    if errors.size < 8:
        raise MeasureError("too few cycles to judge settling")
    tail = errors[-max(errors.size // 4, 2):]
    final = float(np.mean(tail))
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    settled = bool(np.ptp(tail) <= band and first < errors.size - tail.size)
    return settled, first, final


def duty(rises, falls, period):
    """Duty of each whole pulse, rise to the following fall, as a share of the period. A last rise with no fall
    after it is an open pulse and is left out; any other rise whose next edge is another rise fails."""
    rises, falls = np.sort(np.asarray(rises, float)), np.sort(np.asarray(falls, float))
    following = next_after(falls, rises)
    later_rise = np.append(rises[1:], np.inf)
    open_end = np.isnan(following) & np.isinf(later_rise)
    if np.any(np.isnan(following) & ~open_end) or np.any(following > later_rise):
        raise MeasureError("a rise is followed by another rise before any fall")
    widths = (following - rises)[~open_end]
    if widths.size == 0:
        raise MeasureError("no pulse with both edges")
    return widths / period
