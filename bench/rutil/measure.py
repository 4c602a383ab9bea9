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


def exponential_fit(errors):
    """Least-squares fit of errors[n] = final + amplitude * ratio**n, as (final, amplitude, ratio, rms residual).
    ratio = 1 - alpha runs over -0.99 to 0.995, so a ringing loop (negative ratio) fits as well as a damped one;
    a drift that never settles fits only with a ratio near 1 and a final value far from the samples."""
    errors = np.asarray(errors, float)
    if errors.size < 6 or not np.all(np.isfinite(errors)):
        raise MeasureError("an exponential fit needs six finite samples at least")
    steps = np.arange(errors.size)

    def solve(ratio):
        basis = np.column_stack([np.ones_like(steps, dtype=float), ratio ** steps])
        coefficients, *_ = np.linalg.lstsq(basis, errors, rcond=None)
        residual = float(np.sqrt(np.mean((basis @ coefficients - errors) ** 2)))
        return residual, coefficients

    grid = np.linspace(-0.99, 0.995, 400)
    best = min(grid, key=lambda ratio: solve(ratio)[0])
    spacing = grid[1] - grid[0]
    fine = np.linspace(max(best - spacing, -0.99), min(best + spacing, 0.995), 201)
    ratio = float(min(fine, key=lambda ratio: solve(ratio)[0]))
    residual, (final, amplitude) = solve(ratio)
    return float(final), float(amplitude), ratio, residual


def lock_verdict(errors, band, window, agreement=1.0):
    """Lock figures of a phase-error sequence, one sample a cycle.

    The tail is the last quarter. Locked needs three things: the old settling rule (the tail stays within band of
    its mean, entered before the tail), the exponential fit of the second half settled inside +-window, and that
    settled value within agreement of the tail's mean, so that a loop still drifting reads unlocked. alpha comes
    from the fit of the whole sequence."""
    errors = np.asarray(errors, float)
    settled, first, mean = settling(errors, band)
    half = errors[errors.size // 2:]
    fitted, _, _, _ = exponential_fit(half)
    _, _, ratio, _ = exponential_fit(errors)
    locked = bool(settled and abs(fitted) <= window and abs(fitted - mean) <= agreement)
    return {"locked": locked, "lock_cycles": first, "final": mean, "fitted": fitted, "alpha": 1 - ratio}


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
