"""The line's tuning at one corner: phase error against vctrl for each band, and the lock voltage.

The open line runs from the real input buffer, bias and control bias, with the PFD on ph0 and ph10 as their load.
One transient sweeps vctrl slowly across the pump's window; each cycle gives one point (vctrl at mid-flight of the
edge, phase error of ph10 against the next ph0). A DC run at the interpolated voltage then checks the point.
"""

from dataclasses import dataclass

import numpy as np

from . import decks, measure, sim

# Pump window at which the vctrl monitor trips; the search takes the first band that reaches T inside it.
WINDOW = (0.27, 0.42)
SETTLE_CYCLES = 8
# The control bias charges its gate lines from zero after a uic start, which takes about 4 ns at the slow end.
SETTLE_TIME = 5e-9


# Steps a cycle: ps-level figures (lock voltage, phase error) and frequency figures (band ends)
FINE_STEPS = 200
COARSE_STEPS = 50
# The input node (50 Ohm into the receiver's gate) is stiff, and trap stopped with a timestep too small at
# steps above about 3 ps, so no step is longer than this.
MAX_STEP = 2.5e-12


def settle_time(period):
    return max(SETTLE_CYCLES * period, SETTLE_TIME)


def step_for(period, steps):
    return min(period / steps, MAX_STEP)


def _deck(corner, band, period, vctrl_source, stop, probes, steps=FINE_STEPS, initial=""):
    codes = decks.codes({"b0": band & 1, "b1": band >> 1, "pdn": 0, "en": 0, "preset": 0})
    step = step_for(period, steps)
    return (decks.supplies() + decks.clock("clk_in", period) + codes + vctrl_source + decks.open_line() + initial +
            f".tran {step:.4g} {stop:.6g} 0 {step:.4g} uic\n.control\nrun\n"
            f"wrdata line.dat {' '.join(f'v({p})' for p in probes)}\n.endc\n")


def _errors(corner, waves, period, start):
    half = corner.vdd / 2
    ref = measure.crossings(waves["time"], waves["ph0"], half)
    line = measure.crossings(waves["time"], waves["ph10"], half)
    ref = ref[ref > start]
    nearest = np.array([ref[np.argmin(np.abs(ref - edge))] for edge in line[line > start + period / 2]])
    edges = line[line > start + period / 2]
    keep = np.abs(edges - nearest) < period / 2
    return edges[keep], (edges - nearest)[keep]


@dataclass
class Curve:
    band: int
    vctrl: np.ndarray
    error_ps: np.ndarray

    def voltage_at(self, error_ps):
        """vctrl at which the phase error is error_ps, by interpolation on the monotonic part of the curve."""
        order = np.argsort(self.error_ps)
        errors, volts = self.error_ps[order], self.vctrl[order]
        if not errors[0] <= error_ps <= errors[-1]:
            raise measure.MeasureError(f"band {self.band}: error {error_ps} ps lies outside {errors[0]:.1f} to {errors[-1]:.1f} ps")
        return float(np.interp(error_ps, errors, volts))


def tuning(corner, band, period, cycles=32, window=WINDOW, seed=None, name=None):
    """Phase error (ps) against vctrl over the window, fast end first."""
    high, low = window[1] + 0.02, window[0] - 0.02
    begin = settle_time(period)
    stop = begin + cycles * period
    source = f"vforce vctrl 0 pwl(0 {high} {begin:.6g} {high} {stop:.6g} {low})\n"
    result = sim.run(name or f"tuning_b{band}", _deck(corner, band, period, source, stop, ["ph0", "ph10", "vctrl"]), corner, seed)
    waves = measure.read_wrdata(result.folder / "line.dat", ["ph0", "ph10", "vctrl"])
    edges, errors = _errors(corner, waves, period, begin)

    # past T + T/2 the nearest ph0 edge is the wrong one, and the curve is cut there
    wrapped = np.nonzero(np.diff(errors) < -period / 4)[0]
    if wrapped.size:
        edges, errors = edges[:wrapped[0] + 1], errors[:wrapped[0] + 1]
    flight = edges - (period + errors) / 2
    return Curve(band, np.interp(flight, waves["time"], waves["vctrl"]), errors * 1e12)


def held_run(corner, band, period, vctrl, seed, name, steps, settle, stop, initial="", extra=()):
    """(settled line delay less the period in ps, the run's result) with vctrl held, from the edges after settle.
    Each edge is followed tap by tap, so a line more than half a period off still reads its own delay instead of
    wrapping onto the next reference edge. initial: .ic lines that start the bias nearer its working point. extra:
    nodes written to line.dat after the taps."""
    source = f"vforce vctrl 0 {vctrl:.6g}\n"
    probes = [f"ph{tap}" for tap in range(11)]
    result = sim.run(name, _deck(corner, band, period, source, stop, probes + list(extra), steps, initial), corner,
                     seed)
    waves = measure.read_wrdata(result.folder / "line.dat", probes + list(extra))
    rows = tap_edges(waves["time"], [waves[probe] for probe in probes], corner.vdd / 2, period, settle)
    return float((settled_delay(rows) - period) * 1e12), result


def error_at(corner, band, period, vctrl, seed=None, name=None, steps=FINE_STEPS):
    """Settled line delay less the period (ps) with vctrl held, the bias started from zero."""
    settle = settle_time(period)
    return held_run(corner, band, period, vctrl, seed, name or f"hold_b{band}", steps, settle, settle + 6 * period)[0]


def band_for(corner, period, seed=None, tag="", window=WINDOW):
    """The first band, from band 0, whose held errors at the window's fast and slow ends bracket zero, as the
    search takes it; returns (band, {band: (fast-end error, slow-end error)}) in ps."""
    ends = {}
    for band in range(4):
        fast = error_at(corner, band, period, window[1], seed, f"band{tag}_b{band}_fast", COARSE_STEPS)
        slow = error_at(corner, band, period, window[0], seed, f"band{tag}_b{band}_slow", COARSE_STEPS)
        ends[band] = (fast, slow)
        if fast <= 0 <= slow:
            return band, ends
    raise measure.MeasureError(f"no band brackets T = {period * 1e12:.1f} ps inside the window: {ends}")


def lock_voltage(corner, band, period, target_ps=0.0, seed=None, tag="", window=WINDOW, tolerance_ps=0.5, steps=4):
    """vctrl at which the held line's error is target_ps, by secant steps on held runs from the window's ends.
    Returns (vctrl, held error in ps) of the last step; fails if it has not come within tolerance_ps."""
    tried = [window[1], window[0]]
    errors = [error_at(corner, band, period, volts, seed, f"lock{tag}_b{band}_{index}") for index, volts in enumerate(tried)]
    for step in range(steps):
        if abs(errors[-1] - target_ps) <= tolerance_ps:
            break
        if errors[-1] == errors[-2]:
            raise measure.MeasureError(f"band {band}: the held error does not move with vctrl")
        slope = (errors[-1] - errors[-2]) / (tried[-1] - tried[-2])
        tried.append(float(np.clip(tried[-1] + (target_ps - errors[-1]) / slope, window[0] - 0.05, window[1] + 0.05)))
        errors.append(error_at(corner, band, period, tried[-1], seed, f"lock{tag}_b{band}_{step + 2}"))
    if abs(errors[-1] - target_ps) > tolerance_ps:
        raise measure.MeasureError(f"band {band}: the held error is {errors[-1]:.2f} ps after {steps} secant steps")
    return tried[-1], errors[-1]


# a bracket narrower than this that has not landed means that the held error jumps across the target
SEARCH_CLOSED_V = 1e-4


def search_voltage(held, points, target_ps, period, tolerance_ps, runs=12):
    """vctrl at which the held error comes within tolerance_ps of target_ps. held(vctrl) gives the error in ps (inf
    for a line that loses its pulses, which is slower than T); points {vctrl: error} holds the errors known so far,
    which must bracket the target, and every run is added to it. Each run goes inside the bracket, at the root of a
    quadratic in the line's frequency through the three nearest points, or of the line through the bracket's ends,
    or at its middle where neither lands inside or the bracket did not halve over the last two runs."""
    goal = 1 / (period * 1e12 + target_ps)
    widths = []
    for run in range(runs + 1):
        volts = sorted(points)
        errors = np.array([points[value] for value in volts])
        finite = np.isfinite(errors)
        if np.any(np.diff(errors[finite]) > 0) or np.any(~finite[1:] & finite[:-1]):
            raise measure.MeasureError(f"the held error does not fall as vctrl rises: {format_points(points)}")
        close = [value for value in volts if abs(points[value] - target_ps) <= tolerance_ps]
        if close:
            return min(close, key=lambda value: abs(points[value] - target_ps))
        slow = [value for value in volts if points[value] > target_ps]
        fast = [value for value in volts if points[value] < target_ps]
        if not slow or not fast:
            raise measure.MeasureError(f"the held errors do not bracket {target_ps:+.1f} ps: {format_points(points)}")
        low, high = slow[-1], fast[0]
        if high - low < SEARCH_CLOSED_V:
            raise measure.MeasureError(f"the held error jumps across {target_ps:+.1f} ps at {low:.4f} V: "
                                       f"{format_points(points)}")
        if run == runs:
            break
        widths.append(high - low)
        guess = next_voltage(points, low, high, goal, period)
        if guess is None or (len(widths) > 2 and widths[-1] > widths[-3] / 2):
            guess = (low + high) / 2
        points[guess] = held(guess)
    raise measure.MeasureError(f"no held error within {tolerance_ps} ps of {target_ps:+.1f} ps after {runs} runs: "
                               f"{format_points(points)}")


def next_voltage(points, low, high, goal, period):
    """The root of the line's frequency model strictly inside (low, high), or None. The model is the quadratic through
    the bracket's ends and the next nearest point, else the line through the ends."""
    rates = {volts: 1 / (period * 1e12 + error) for volts, error in points.items() if np.isfinite(error)}
    if low not in rates:
        return None
    straight = low + (goal - rates[low]) * (high - low) / (rates[high] - rates[low])
    roots = []
    others = [volts for volts in rates if volts not in (low, high)]
    if others:
        nearest = min(others, key=lambda volts: min(abs(volts - low), abs(volts - high)))
        first, second, third = sorted([low, high, nearest])
        slope_low = (rates[second] - rates[first]) / (second - first)
        slope_high = (rates[third] - rates[second]) / (third - second)
        a = (slope_high - slope_low) / (third - first)
        # rate - goal = a (v - first)^2 + b (v - first) + c
        b, c = slope_low - a * (second - first), rates[first] - goal
        if a != 0 and b * b >= 4 * a * c:
            roots = [first + (-b + sign * np.sqrt(b * b - 4 * a * c)) / (2 * a) for sign in (1, -1)]
    inside = [float(root) for root in roots if low < root < high]
    if inside:
        return min(inside, key=lambda root: abs(root - straight))
    return float(straight) if low < straight < high else None


def format_points(points):
    return ", ".join(f"{volts:.4f} V {error:+.1f} ps" for volts, error in sorted(points.items()))


# ---------------------------------------------------------------- line delay and band ends

def tap_edges(time, taps, level, period, start=0.0):
    """Crossing times of each input edge after start along the line, one row (ph0 … ph10) an edge. Every tap's edge is
    the first one after the previous tap's, so a line slower than a period still pairs its own edges; a cell that
    takes half a period or more means a lost pulse and fails."""
    if len(taps) < 2:
        raise measure.MeasureError("the line needs at least two taps")
    edges = [measure.crossings(time, tap, level) for tap in taps]
    rows = []
    for first in edges[0][edges[0] > start]:
        row = [first]
        for later in edges[1:]:
            following = later[later > row[-1]]
            if following.size == 0:
                break
            if following[0] - row[-1] >= period / 2:
                raise measure.MeasureError(f"a cell took {(following[0] - row[-1]) * 1e12:.1f} ps, half a period or more")
            row.append(following[0])
        if len(row) == len(taps):
            rows.append(row)
    if not rows:
        raise measure.MeasureError("no edge went through the whole line")
    return np.array(rows)


def settled_delay(rows, count=3, tolerance=0.01):
    """Mean line delay (first to last tap) of the last count edges, which must agree within tolerance of it."""
    delays = rows[-count:, -1] - rows[-count:, 0]
    if delays.size < count:
        raise measure.MeasureError(f"{delays.size} edges through the line, {count} needed")
    mean = float(np.mean(delays))
    if mean <= 0 or np.ptp(delays) > tolerance * mean:
        raise measure.MeasureError(f"line delay not settled: {', '.join(f'{d * 1e12:.1f}' for d in delays)} ps")
    return mean


def band_figures(ends):
    """Range figures from each band's held line delays {band: (fast end, slow end)} in seconds: the lowest and highest
    lock frequency in GHz and the least overlap of adjacent bands, f_high(b+1) / f_low(b) - 1, in %."""
    bands = sorted(ends)
    if bands != list(range(len(bands))) or len(bands) < 2:
        raise measure.MeasureError(f"bands {bands} given, 0 to 3 expected")
    for band in bands:
        fast, slow = ends[band]
        if not 0 < fast < slow:
            raise measure.MeasureError(f"band {band}: fast end {fast} s is not below slow end {slow} s")
    figures = {"f_low_ghz": 1e-9 / ends[bands[-1]][1], "f_high_ghz": 1e-9 / ends[0][0]}
    overlaps = [ends[band][1] / ends[band + 1][0] - 1 for band in bands[:-1]]
    figures["overlap_min_pct"] = 100 * min(overlaps)
    for band in bands:
        figures[f"band{band}_fast_ghz"] = 1e-9 / ends[band][0]
        figures[f"band{band}_slow_ghz"] = 1e-9 / ends[band][1]
    for band, overlap in zip(bands, overlaps):
        figures[f"overlap{band}{band + 1}_pct"] = 100 * overlap
    return figures
