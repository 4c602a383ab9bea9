#!/usr/bin/env python3
"""Duty bench: the loop closed around the line with mismatch, duty codes 6 down to 0 in one transient a frequency."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rutil import decks, line, measure, netlist, sim  # noqa: E402

DECK = "bench/duty.sp"
SEED = 1001
FREQUENCIES_GHZ = (1.6, 3.2)
STEPS_PER_CYCLE = 200
WORKERS = 2

# schedule, in input cycles
# Codes run from 6 down to 0, so that code 0, the most sensitive to the loop's phase error (0.8 of it), comes
# last, when the loop has settled furthest. The run starts at the seed's held lock point, so the loop has only
# the held-to-closed difference of a few ps to settle. Each code is measured in the second period after its
# change (settled_interval). The next change falls inside that period, which is safe because the select is loaded
# only at the start of track, after the period's own set edge.
ORDER = (6, 5, 4, 3, 2, 1, 0)
SETTLE_CYCLES = 6
SLOT_CYCLES = 2
CHANGE_PHASE = 0.37
ENABLE_CYCLE = 1.37

# code changes
HOLD_CYCLES = 2
WIDTH_TOLERANCE = 0.005

PROBES = ([f"ph{k}" for k in range(11)] + ["hold", "set", "rst", "clk_out", "vctrl", "vrep", "vcn", "vcp"] +
          [f"sel{bit}" for bit in range(7)] + ["idd"])

# supply power at the 50 % setting, to set beside the fallback bench's
POWER_CODE = 3


def tag_of(frequency_ghz):
    return f"{frequency_ghz:g}".replace(".", "p")


def tap(code):
    return 8 - code


def nominal_duty(code):
    return (10 - tap(code)) / 10


# ---------------------------------------------------------------- measurements

def pulse_widths(rises, falls, start, end):
    """(rise, width) of every pulse whose rise lies in [start, end); a rise with no fall before the next rise fails."""
    rises, falls = np.sort(np.asarray(rises, float)), np.sort(np.asarray(falls, float))
    chosen = rises[(rises >= start) & (rises < end)]
    if chosen.size == 0:
        raise measure.MeasureError(f"no rising edge between {start * 1e9:.4f} and {end * 1e9:.4f} ns")
    following = measure.next_after(falls, chosen)
    later = measure.next_after(rises, chosen + 1e-15)
    if np.any(np.isnan(following)) or np.any(following > np.nan_to_num(later, nan=np.inf)):
        raise measure.MeasureError(f"a rise near {chosen[0] * 1e9:.4f} ns is followed by another rise before any fall")
    return chosen, following - chosen


def bad_periods(boundaries, rises, falls):
    """Intervals between consecutive boundaries that hold other than exactly one rise and one fall."""
    boundaries = np.asarray(boundaries, float)
    if boundaries.size < 2 or np.any(np.diff(boundaries) <= 0):
        raise measure.MeasureError("fewer than two increasing period boundaries")
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    bad = 0
    for start, end in zip(boundaries[:-1], boundaries[1:]):
        counts = (np.count_nonzero((rises >= start) & (rises < end)), np.count_nonzero((falls >= start) & (falls < end)))
        bad += counts != (1, 1)
    return bad


def period_boundaries(rst, falls, period, start, end):
    """Boundaries a tenth of a period ahead of each hold fall: rst edges shifted by the median rst-to-fall delay.
    Every fall then sits 0.1 T into its interval and every rise, up to 0.8 T after the fall, 0.1 T before its end."""
    rst = np.asarray(rst, float)
    rst = rst[(rst >= start) & (rst < end)]
    delay = measure.next_after(falls, rst) - rst
    delay = delay[np.isfinite(delay)]
    if delay.size == 0:
        raise measure.MeasureError("no output fall after any rst edge")
    return rst + float(np.median(delay)) - 0.1 * period


def tap_delays(ph0, tap_edges, period, start, end, taps):
    """Mean time from each ph0 edge in [start, end) to the edge of tap k launched by it, about k T/10 later."""
    ph0 = np.asarray(ph0, float)
    chosen = ph0[(ph0 >= start) & (ph0 < end)]
    if chosen.size == 0:
        raise measure.MeasureError("no ph0 edge in the window")
    delays = {}
    for k, edges in zip(taps, tap_edges):
        following = measure.next_after(edges, chosen + (k - 0.5) * period / 10)
        delay = following - chosen
        if not np.all(np.isfinite(delay)) or np.any(np.abs(delay - k * period / 10) > period / 20):
            raise measure.MeasureError(f"tap {k} has no edge within T/20 of k T/10 after ph0")
        delays[k] = float(np.mean(delay))
    return delays


def skew(set_edges, rst_edges, ideal, start, end):
    """Mean of each set edge in [start, end) less the rst edge before it and the ideal spacing."""
    set_edges, rst_edges = np.asarray(set_edges, float), np.asarray(rst_edges, float)
    chosen = set_edges[(set_edges >= start) & (set_edges < end)]
    place = np.searchsorted(rst_edges, chosen) - 1
    if chosen.size == 0 or np.any(place < 0):
        raise measure.MeasureError("a set edge has no rst edge before it")
    return float(np.mean(chosen - rst_edges[place] - ideal))


def track_starts(set_edges, rst_edges):
    """The first set edge after each rst edge, the one that starts track. A select loaded at the start of track can
    make the tap mux pass a second set edge, which has no effect on the output."""
    set_edges, rst_edges = np.sort(np.asarray(set_edges, float)), np.sort(np.asarray(rst_edges, float))
    following = measure.next_after(set_edges, rst_edges)
    later = np.append(rst_edges[1:], np.inf)
    return np.unique(following[np.isfinite(following) & (following < later)])


def duty_errors(rises, falls, period, windows):
    """{code: (mean duty, worst |duty - nominal|)} as shares of the period, one entry a (code, start, end) window."""
    found = {}
    for code, start, end in windows:
        _, widths = pulse_widths(rises, falls, start, end)
        duties = widths / period
        found[code] = (float(np.mean(duties)), float(np.max(np.abs(duties - nominal_duty(code)))))
    return found


def worst_code(errors):
    """(code, error) of the largest error; the lower code wins a tie."""
    code = min(errors, key=lambda key: (-errors[key], key))
    return code, errors[code]


def window_power(time, current, start, end, vdd):
    """Mean power that a supply delivers over [start, end], with the ends interpolated between samples. ngspice
    gives the source's own current, which is negative while it delivers."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.size < 2 or time.shape != current.shape:
        raise measure.MeasureError("the supply current needs a sample for every time point, two at least")
    if not time[0] <= start < end <= time[-1]:
        raise measure.MeasureError(f"the supply's samples do not cover {start * 1e9:.4f} to {end * 1e9:.4f} ns")
    inside = (time > start) & (time < end)
    grid = np.concatenate([[start], time[inside], [end]])
    return -vdd * float(np.trapezoid(np.interp(grid, time, current), grid)) / (end - start)


def code_power(waves, windows, code, vdd):
    """Mean supply power over the settled period of one code, from its (code, start, end) window."""
    found = [(start, end) for number, start, end in windows if number == code]
    if not found:
        raise measure.MeasureError(f"no settled period of code {code}")
    if "idd" not in waves:
        raise measure.MeasureError("no supply current in the waveforms")
    return window_power(waves["time"], waves["idd"], *found[0], vdd)


def change_failures(rises, falls, period, boundaries, changes, settled_widths, tolerance=WIDTH_TOLERANCE):
    """Code changes (old, new, time) with a pulse, from the period of the change to the new code's settled period,
    outside the range between the two codes' settled widths widened by tolerance (a share of the period), or with
    a period lacking its pulse. Returns [(old, new, width as a share, or nan for a missing pulse)]."""
    failures = []
    for old, new, time in changes:
        low = min(settled_widths[old], settled_widths[new]) - tolerance * period
        high = max(settled_widths[old], settled_widths[new]) + tolerance * period
        place = int(np.searchsorted(boundaries, time, side="right")) - 1
        if place < 0 or place + 3 >= boundaries.size:
            raise measure.MeasureError(f"the code change at {time * 1e9:.4f} ns lies outside the checked periods")
        try:
            _, widths = pulse_widths(rises, falls, boundaries[place], boundaries[place + 3])
        except measure.MeasureError:
            widths = np.array([])
        if widths.size != 3:
            failures.append((old, new, float("nan")))
        failures += [(old, new, width / period) for width in widths if not low <= width <= high]
    return failures


def every_change(codes=range(7)):
    """A code sequence that makes every ordered change between the codes exactly once (an Euler circuit)."""
    codes = list(codes)
    left = {code: [other for other in reversed(codes) if other != code] for code in codes}
    stack, circuit = [codes[0]], []
    while stack:
        if left[stack[-1]]:
            stack.append(left[stack[-1]].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


# ---------------------------------------------------------------- runs

# Nets of the bias and control bias that set the line's gate lines, relative to the analog top. A uic start
# from zero takes about 5 ns to charge them, so every run starts them from a table of the seed's own settled bias.
BIAS_NETS = (["ibcp", "ibdl", "ipump", "vcn", "vcp", "rdy"] +
             [f"xbias.{net}" for net in ("nb", "pb", "pdnb", "rp", "rs", "su", "sx")] +
             [f"xvcbias.{net}" for net in ("pdnb", "rn", "sv")])
TABLE_SETTLE = 3e-9
TABLE_RAMP = 6e-9
# no clock in the table run, so the input node's step limit does not apply
TABLE_STEP = 5e-12
TABLE_SPAN = (line.WINDOW[1] + 0.06, line.WINDOW[0] - 0.06)

# held runs: two cycles to settle from the table, then three whole edges through a line of up to 1.5 T. A line
# that is slower, or not settled, reads as slow.
HELD_SETTLE_CYCLES = 2
HELD_CYCLES = 6
START_STEP_V = 0.03
LOCK_TOLERANCE_PS = 0.5
SECANT_STEPS = 6

# Starting points for the search, which never decide its result: each band's held delay at the window's slow end
# (dline bench, tt, no seed) and the rise of ln f per volt of vctrl near the slow end (7.5 to 8.7 at tt).
TYPICAL_SLOW_END_PS = (440, 593, 939, 1091)
START_GAIN = 8.0


class BiasTable:
    """Settled bias voltages against vctrl for one seed, from a slow ramp of vctrl on the bias blocks alone."""

    def __init__(self, vctrl, nets):
        order = np.argsort(vctrl)
        self.vctrl = np.asarray(vctrl)[order]
        self.nets = {net: np.asarray(values)[order] for net, values in nets.items()}

    def at(self, vctrl):
        if not self.vctrl[0] <= vctrl <= self.vctrl[-1]:
            raise measure.MeasureError(f"vctrl {vctrl:.3f} V lies outside the bias table")
        return {net: float(np.interp(vctrl, self.vctrl, values)) for net, values in self.nets.items()}

    def initial(self, vctrl, prefix=""):
        """An .ic line for every bias net at vctrl."""
        values = self.at(vctrl)
        return ".ic " + " ".join(f"v({prefix}{net})={volts:.6g}" for net, volts in values.items()) + "\n"


def bias_table(corner, seed, name):
    high, low = TABLE_SPAN
    stop = TABLE_SETTLE + TABLE_RAMP
    step = TABLE_STEP
    body = (decks.supplies() + decks.codes({"pdn": 0, "en": 0, "preset": 0, "ph0": 0, "ph10": 0}) +
            "xbias pdn ibcp ibdl rdy vdd vss rutil_bias\n"
            "xvcbias vctrl ibdl pdn vcn vcp ipump vdd vss rutil_vcbias\n"
            "xpfd ph0 ph10 en up upb dn dnb vdd vss rutil_pfd\n"
            "xcp up upb dn dnb en preset ibcp ipump vctrl vdd vss rutil_cp\n"
            f"vforce vctrl 0 pwl(0 {high} {TABLE_SETTLE:.6g} {high} {stop:.6g} {low})\n"
            f".tran {step:.4g} {stop:.6g} 0 {step:.4g} uic\n.control\nrun\n"
            f"wrdata bias.dat v(vctrl) {' '.join(f'v({net})' for net in BIAS_NETS)}\n.endc\n")
    result = sim.run(name, body, corner, seed)
    waves = measure.read_wrdata(result.folder / "bias.dat", ["vctrl", *BIAS_NETS])
    ramp = waves["time"] > TABLE_SETTLE
    if not np.any(ramp) or waves["vctrl"][ramp].min() > low + 0.01:
        raise measure.MeasureError(f"{name}: the ramp did not run")
    return BiasTable(waves["vctrl"][ramp], {net: waves[net][ramp] for net in BIAS_NETS}), result.cpu_seconds


def held_error(corner, band, period, vctrl, seed, table, name, steps=line.FINE_STEPS):
    """Held line delay less the period (ps) and the run's CPU, with vctrl forced and the bias started from the
    table."""
    error, result = line.held_run(corner, band, period, vctrl, seed, name, steps, HELD_SETTLE_CYCLES * period,
                                  HELD_CYCLES * period, table.initial(vctrl))
    return error, result.cpu_seconds


def next_voltage(tried, errors, period, bracket=line.WINDOW, curvature=0.0):
    """The secant step toward zero held error from the last two (vctrl, error in ps) points, taken on the log of the
    line's frequency; a step that leaves the open bracket (slow side, fast side) gives the bracket's middle instead.
    The starvers run near weak inversion at the window's slow end, where ln f is nearly linear in vctrl, so the
    first step, from the slow end, lands closer than one on f itself. A curvature (second derivative of ln f, per
    square volt) bends the step through the last point onto that parabola; where it has no root there, the straight
    step is taken."""
    rates = [-np.log1p(1e-12 * error / period) for error in errors[-2:]]
    if tried[-1] == tried[-2]:
        raise measure.MeasureError("two held runs at the same vctrl")
    slope = (rates[1] - rates[0]) / (tried[-1] - tried[-2])
    if not slope > 0:
        raise measure.MeasureError(f"the held line does not speed up with vctrl: {list(zip(tried, errors))}")
    step = tried[-1] - rates[1] / slope
    if curvature:
        last = slope + curvature * (tried[-1] - tried[-2]) / 2
        discriminant = last ** 2 - 2 * curvature * rates[1]
        if last > 0 and discriminant >= 0:
            step = tried[-1] - 2 * rates[1] / (last + np.sqrt(discriminant))
    return float(step) if bracket[0] < step < bracket[1] else (bracket[0] + bracket[1]) / 2


def start_band(period):
    """The band that the search tries first: the first whose typical slow end reaches T."""
    return next((band for band, delay in enumerate(TYPICAL_SLOW_END_PS) if delay >= period * 1e12), 3)


def find_band(slow_error, start):
    """The first band from band 0 whose held error at the window's slow end, slow_error(band) in ps, is not negative.
    The band delays rise with the band, so the search runs only from start to the boundary and the band below it.
    Returns (band, {band: error})."""
    ends = {}
    band = start
    while True:
        ends[band] = slow_error(band)
        if ends[band] >= 0:
            if band == 0 or band - 1 in ends:
                return band, ends
            band -= 1
        elif band + 1 in ends:
            return band + 1, ends
        elif band == 3:
            found = ", ".join(f"band {key} {error:+.1f} ps" for key, error in sorted(ends.items()))
            raise measure.MeasureError(f"no band reaches T at the window's slow end ({found})")
        else:
            band += 1


def first_guess(slow_error, period, window=line.WINDOW):
    """vctrl of the first run inside the band, from the held error (ps) at the window's slow end, with ln f taken to
    rise START_GAIN per volt; the window's middle where that lands outside it."""
    volts = window[0] + np.log(1 + 1e-12 * slow_error / period) / START_GAIN
    return float(volts) if window[0] < volts < window[1] else (window[0] + window[1]) / 2


def lock_point(corner, period, seed, table, tag, steps=line.COARSE_STEPS, curvature=0.0, runs=None):
    """The band that the search takes, from band 0, and the seed's own held lock voltage. Each band's slow end is
    run, from the band start_band gives, and a line that loses pulses there counts as slower than T. The chosen
    band's slow end and a first guess (or its fast end and a point 30 mV slower, where the slow end lost pulses)
    start secant steps on the log of the line's frequency, with the given curvature, which fall back to halving the
    bracket. Returns (band, vctrl, held error in ps, [(vctrl, error)], CPU); runs, if given, gets (band, vctrl) of
    every held run."""
    cpu = 0.0
    label = seed_label(seed)

    def held(band, volts, suffix):
        nonlocal cpu
        if runs is not None:
            runs.append((band, volts))
        error, spent = held_error(corner, band, period, volts, seed, table, f"held_{tag}_{label}_b{band}_{suffix}",
                                  steps)
        cpu += spent
        return error

    def slow_end(band):
        try:
            return held(band, line.WINDOW[0], "slow")
        except measure.MeasureError:
            return np.inf

    try:
        band, ends = find_band(slow_end, start_band(period))
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{label}: {error}") from None

    bracket = [line.WINDOW[0], line.WINDOW[1]]
    tried, errors = [], []

    def run(volts, suffix):
        try:
            error = held(band, volts, suffix)
        except measure.MeasureError:
            error = np.inf
        tried.append(volts)
        errors.append(error)
        bracket[int(error < 0)] = volts

    if np.isfinite(ends[band]):
        tried.append(line.WINDOW[0])
        errors.append(ends[band])
        first = first_guess(ends[band], period)
    else:
        run(line.WINDOW[1], "fast")
        if errors[0] > 0:
            raise measure.MeasureError(f"{label}: band {band} is {errors[0]:.1f} ps slow at the window's fast end")
        first = line.WINDOW[1] - START_STEP_V
    for step in range(SECANT_STEPS + 1):
        if abs(errors[-1]) <= LOCK_TOLERANCE_PS:
            break
        finite = [(volts, error) for volts, error in zip(tried, errors) if np.isfinite(error)][-2:]
        if step == 0:
            run(first, "guess")
        elif len(finite) < 2:
            run((bracket[0] + bracket[1]) / 2, step)
        else:
            run(next_voltage(*zip(*finite), period, bracket, curvature), step)
    if abs(errors[-1]) > LOCK_TOLERANCE_PS:
        raise measure.MeasureError(f"{label}: the held error is {errors[-1]:.2f} ps after {SECANT_STEPS} secant steps")
    return band, tried[-1], errors[-1], list(zip(tried, errors)), cpu


def select_sources(schedule, period):
    """PWL sources for the sel_in codes from (time, code) steps, the first at time zero."""
    lines = []
    for bit in range(7):
        points, level = [f"0 {{{int(schedule[0][1] == bit)}*vdd}}"], int(schedule[0][1] == bit)
        for time, code in schedule[1:]:
            new = int(code == bit)
            if new != level:
                points += [f"{time:.6g} {{{level}*vdd}}", f"{time + 10e-12:.6g} {{{new}*vdd}}"]
                level = new
        lines.append(f"vsel_in{bit}_code sel_in{bit}_code 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def transient(name, corner, band, vlock, table, period, seed, cycles, step, schedule=None):
    """One closed-loop run of the deck, started at vlock with the bias from the table; schedule [(time, code)]
    replaces the deck's own code steps."""
    parameters = {"period": period, "band0": band & 1, "band1": band >> 1, "vlock": vlock, "settle": SETTLE_CYCLES,
                  "slot": SLOT_CYCLES, "phase": CHANGE_PHASE, "enable": ENABLE_CYCLE, "tstep": step,
                  "tstop": cycles * period}
    text = sim.deck_text(DECK, parameters)
    if schedule is not None:
        text = re.sub(r"(?im)^vsel_in\d_code .*\n(\+.*\n)*", "", text)
        place = re.search(r"(?im)^xsel_in6_buf", text)
        text = text[:place.start()] + select_sources(schedule, period) + text[place.start():]
    place = re.search(r"(?im)^\.tran\b", text)
    text = text[:place.start()] + table.initial(vlock, "xrutil.") + text[place.start():]
    result = sim.run(name, text, corner, seed, timeout_minutes=120)
    waves = measure.read_wrdata(result.folder / "duty.dat", PROBES)
    half = corner.vdd / 2
    edges = {probe: measure.crossings(waves["time"], waves[probe], half) for probe in PROBES if probe[0] not in "vi"}
    edges["clk_out_fall"] = measure.crossings(waves["time"], waves["clk_out"], half, rising=False)
    return result, edges, waves


def line_start_cycles(period):
    """Whole cycles from a uic start with no bias table until the control bias has charged the gate lines, with a
    margin of as much again."""
    return int(np.ceil(2 * line.settle_time(period) / period))


def settled_interval(boundaries, change):
    """(start, end) of the first period that surely runs the new code: the select is loaded at the start of track,
    so the new tap sets the output two periods after the one in which the code changed."""
    place = int(np.searchsorted(boundaries, change, side="right")) - 1
    if place < 0 or place + 3 >= boundaries.size:
        raise measure.MeasureError(f"the code change at {change * 1e9:.4f} ns has no whole period two periods later")
    return boundaries[place + 2], boundaries[place + 3]


def change_times(period):
    return [(SETTLE_CYCLES + index * SLOT_CYCLES + CHANGE_PHASE) * period for index in range(len(ORDER) - 1)]


def code_windows(boundaries, period):
    """(code, start, end) of the settled period of each code: the last whole period before the first change for
    the first code, then the second period after each change."""
    first = change_times(period)[0]
    place = int(np.searchsorted(boundaries, first, side="right")) - 1
    if place < 1:
        raise measure.MeasureError("no whole period before the first code change")
    windows = [(ORDER[0], boundaries[place - 1], boundaries[place])]
    for code, change in zip(ORDER[1:], change_times(period)):
        windows.append((code, *settled_interval(boundaries, change)))
    return windows


def stepping_cycles():
    """Cycles of the run: the last code's period ends up to 3.4 cycles after the last change, and the taps of a ph0
    edge at its end take one more line delay."""
    return SETTLE_CYCLES + (len(ORDER) - 2) * SLOT_CYCLES + 4.6


def stepping_figures(tag, period, edges, waves, vdd):
    figures = {}
    stop = (stepping_cycles() - 0.1) * period
    boundaries = period_boundaries(edges["rst"], edges["clk_out_fall"], period, ENABLE_CYCLE * period, stop)
    figures[f"bad_periods_{tag}"] = bad_periods(boundaries, edges["clk_out"], edges["clk_out_fall"])
    windows = code_windows(boundaries, period)

    errors = {}
    for code, (duty, error) in duty_errors(edges["clk_out"], edges["clk_out_fall"], period, windows).items():
        figures[f"duty_code{code}_{tag}_pct"] = 100 * duty
        errors[code] = 100 * error
    code, error = worst_code(errors)
    figures[f"err_max_pct_{tag}"] = error
    figures[f"err_max_code_{tag}"] = code

    # vdd feeds the analog top alone, the output buffer's charge into the 20 fF load included, and the code
    # buffers sit on vddc. The fallback bench splits its supplies the same way, so the two modes compare.
    power = code_power(waves, windows, POWER_CODE, vdd)
    figures[f"power_code{POWER_CODE}_{tag}_mw"] = 1e3 * power

    # taps against ph0 with the first and the last code, and the loop's phase error in the last window
    taps = list(range(1, 11))
    delays = {}
    for code, start, end in (windows[0], windows[-1]):
        delays[code] = tap_delays(edges["ph0"], [edges[f"ph{k}"] for k in taps], period, start, end, taps)
        delays[code][0] = tap_delays(edges["ph0"], [edges["hold"]], period, start, end, [0])[0]
    last = delays[ORDER[-1]]
    figures[f"phase_err_{tag}_ps"] = 1e12 * (last[10] - period)
    figures[f"phase_err_drift_{tag}_ps"] = 1e12 * (last[10] - delays[ORDER[0]][10])
    for k in taps:
        figures[f"tap{k}_delay_{tag}_ps"] = 1e12 * last[k]
    figures[f"hold_to_ph0_{tag}_ps"] = 1e12 * last[0]
    cells = {code: np.diff([0.0] + [delays[code][k] for k in taps]) for code in delays}
    figures[f"cell_delay_change_max_{tag}_ps"] = 1e12 * float(np.max(np.abs(cells[ORDER[-1]] - cells[ORDER[0]])))

    starts = track_starts(edges["set"], edges["rst"])
    skews = [skew(starts, edges["rst"], tap(code) * period / 10, start, end) for code, start, end in windows]
    worst = int(np.argmax(np.abs(skews)))
    figures[f"skew_max_{tag}_ps"] = 1e12 * abs(skews[worst])
    figures[f"skew_max_code_{tag}"] = windows[worst][0]
    return figures, last


def changes_run(name, corner, band, vlock, table, period, seed, step):
    """Every ordered code change once, HOLD_CYCLES apart. Returns the failing changes, the bad periods, the settled
    width of each code, the least select margin (old code, new code, seconds) and the CPU."""
    sequence = every_change()
    times = [0.0] + [(SETTLE_CYCLES + index * HOLD_CYCLES + CHANGE_PHASE) * period for index in range(len(sequence) - 1)]
    schedule = list(zip(times, sequence))
    cycles = SETTLE_CYCLES + (len(sequence) - 1) * HOLD_CYCLES + 2.6
    result, edges, waves = transient(name, corner, band, vlock, table, period, seed, cycles, step, schedule)
    rises, falls = edges["clk_out"], edges["clk_out_fall"]
    boundaries = period_boundaries(edges["rst"], falls, period, ENABLE_CYCLE * period, (cycles - 0.1) * period)
    bad = bad_periods(boundaries, rises, falls)

    changes = [(old, new, time) for (_, old), (time, new) in zip(schedule[:-1], schedule[1:])]
    settled = {}
    for _, new, time in changes:
        begin, end = settled_interval(boundaries, time)
        settled.setdefault(new, []).extend(pulse_widths(rises, falls, begin, end)[1])
    widths = {code: float(np.median(values)) for code, values in settled.items()}
    failures = change_failures(rises, falls, period, boundaries, changes, widths)

    half = corner.vdd / 2
    made = {bit: measure.crossings(waves["time"], waves[f"sel{bit}"], half) for bit in range(7)}
    broken = {bit: measure.crossings(waves["time"], waves[f"sel{bit}"], half, rising=False) for bit in range(7)}
    margins = [(old, new, select_margin(made[new], broken[old], edges["rst"], time)) for old, new, time in changes]
    return failures, bad, widths, min(margins, key=lambda item: item[2]), result.cpu_seconds


def changes_case(corner, frequency_ghz, seed, step, held=None):
    """changes_run for one frequency and seed, at held (band, vlock, table) or at a lock point of its own."""
    tag, period = tag_of(frequency_ghz), 1e-9 / frequency_ghz
    if held is None:
        table = bias_table(corner, seed, f"duty_bias_{tag}_{seed_label(seed)}")[0]
        band, vlock = lock_point(corner, period, seed, table, tag)[:2]
    else:
        band, vlock, table = held
    return changes_run(f"duty_changes_{tag}_{seed_label(seed)}", corner, band, vlock, table, period, seed, step)


def changes_report(label, period, outcome):
    """The lines printed for one changes_run outcome."""
    failures, bad, widths, margin, cpu = outcome
    lines = [f"changes_{label}: 42 changes, failed = {len(failures)}, bad_periods = {bad}, cpu_s = {cpu:.4g}",
             f"changes_{label}: settled duty " + ", ".join(f"code{code} {100 * widths[code] / period:.2f} %"
                                                          for code in sorted(widths)),
             f"changes_{label}: least select margin {1e12 * margin[2]:.1f} ps, code {margin[0]} to {margin[1]}"]
    lines += [f"changes_{label}: code {old} to {new} gave a pulse of {100 * share:.2f} %" for old, new, share in failures]
    return lines


def select_margin(made, broken, rst, change):
    """Time from the moment a changed select has settled (the new line up and the old one down, through half
    supply) to the next rst edge."""
    moments = [float(measure.next_after(made, change)), float(measure.next_after(broken, change))]
    settled = max(moments)
    hold = float(measure.next_after(rst, settled))
    if not np.all(np.isfinite(moments)) or not np.isfinite(hold):
        raise measure.MeasureError(f"the select did not settle after the code change at {change * 1e9:.4f} ns")
    return hold - settled


# ---------------------------------------------------------------- main

def frequencies():
    given = os.environ.get("SIGNOFF_FIN")
    return [float(given)] if given else list(FREQUENCIES_GHZ)


def seed_label(seed):
    return "nominal" if seed is None else f"seed{seed}"


def seed_run(corner, tag, period, seed, step):
    """The seed's own bias table, band and held lock voltage, then the closed loop through the codes. Returns
    (figures, tap delays, (band, vlock, table))."""
    label = seed_label(seed)
    table, table_cpu = bias_table(corner, seed, f"duty_bias_{tag}_{label}")
    band, vlock, held, tried, held_cpu = lock_point(corner, period, seed, table, tag)
    result, edges, waves = transient(f"duty_{tag}_{label}", corner, band, vlock, table, period, seed, stepping_cycles(),
                                     step)
    figures, delays = stepping_figures(tag, period, edges, waves, corner.vdd)
    figures = {f"band_{tag}": band, f"vlock_{tag}_mv": 1e3 * vlock, f"held_err_{tag}_ps": held,
               f"held_runs_{tag}": len(tried), **figures,
               f"bias_cpu_{tag}_s": table_cpu, f"held_cpu_{tag}_s": held_cpu, f"transient_cpu_{tag}_s": result.cpu_seconds,
               f"devices_{tag}": result.devices, f"step_{tag}_ps": 1e12 * step}
    figures[f"cpu_s_{tag}"] = table_cpu + held_cpu + result.cpu_seconds
    return figures, delays, (band, vlock, table)


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}", flush=True)


def worst_code_spread(errors):
    """(mean, sigma, mean plus three sigma) of each seed's worst-code error over the seeds, in %; the sigma is the
    sample's (n - 1), and two seeds at least are needed."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"the worst-code spread needs two finite errors at least, not {errors.tolist()}")
    mean, sigma = float(errors.mean()), float(errors.std(ddof=1))
    return mean, sigma, mean + 3 * sigma


def seed_record(tag, seeds, found):
    """Each seed's worst code, the spread of each tap over the seeds, and the totals."""
    worst = []
    for seed in seeds:
        figures, _ = found[seed]
        worst.append(figures[f"err_max_pct_{tag}"])
        print(f"seed{seed}_{tag}: err_max_pct = {figures[f'err_max_pct_{tag}']:.4g}, "
              f"code = {figures[f'err_max_code_{tag}']}, phase_err_ps = {figures[f'phase_err_{tag}_ps']:.4g}, "
              f"bad_periods = {figures[f'bad_periods_{tag}']}, skew_max_ps = {figures[f'skew_max_{tag}_ps']:.4g}, "
              f"band = {figures[f'band_{tag}']}, vlock_mv = {figures[f'vlock_{tag}_mv']:.4g}, "
              f"cpu_s = {figures[f'cpu_s_{tag}']:.4g}")
    for k in range(11):
        spread = np.std([found[seed][1][k] for seed in seeds], ddof=1) * 1e12
        print(f"{'hold' if k == 0 else f'tap{k}'}_delay_sigma_{tag}_ps = {spread:.4g}")
    errors = np.array(worst)
    print(f"err_max_pct_{tag} = {errors.max():.4g}")
    print(f"err_max_seed_{tag} = {seeds[int(np.argmax(errors))]}")
    mean, sigma, bound = worst_code_spread(errors)
    print(f"err_mean_pct_{tag} = {mean:.4g}")
    print(f"err_sigma_pct_{tag} = {sigma:.4g}")
    print(f"err_mean_3sigma_pct_{tag} = {bound:.4g}")
    print(f"bad_periods_{tag} = {sum(found[seed][0][f'bad_periods_{tag}'] for seed in seeds)}")
    print(f"cpu_s_{tag} = {sum(found[seed][0][f'cpu_s_{tag}'] for seed in seeds):.4g}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", help="a range of mismatch seeds, FIRST-LAST, instead of the bench's own seed")
    parser.add_argument("--changes", action="store_true", help="also every ordered code change, nominal and seed 1001")
    parser.add_argument("--step-ps", type=float, help="fixed time step instead of a 200th of the period")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    options = parser.parse_args()
    corner = sim.current_corner()
    seeds = [SEED]
    if options.seeds:
        first, last = (int(part) for part in options.seeds.split("-"))
        seeds = list(range(first, last + 1))

    def step_for(period):
        return options.step_ps * 1e-12 if options.step_ps else line.step_for(period, STEPS_PER_CYCLE)

    # every frequency and seed in its own thread; each runs its ngspice jobs one after another
    fins = frequencies()
    jobs = [(frequency_ghz, seed) for frequency_ghz in fins for seed in seeds]
    with ThreadPoolExecutor(min(options.workers, len(jobs))) as pool:
        runs = {job: pool.submit(seed_run, corner, tag_of(job[0]), 1e-9 / job[0], job[1], step_for(1e-9 / job[0]))
                for job in jobs}
        found, failed = {}, {}
        for job in jobs:
            try:
                found[job] = runs[job].result()
            except (sim.SimulationError, measure.MeasureError, netlist.NetlistError) as error:
                failed[job] = error

    # a failed run is printed as such, and the bench still fails once the others are out
    for frequency_ghz in fins:
        tag = tag_of(frequency_ghz)
        for seed in seeds:
            if (frequency_ghz, seed) in failed:
                print(f"failed_{tag}_{seed_label(seed)}: {failed[frequency_ghz, seed]}", flush=True)
        if options.seeds:
            done = [seed for seed in seeds if (frequency_ghz, seed) in found]
            if len(done) > 1:
                seed_record(tag, done, {seed: found[frequency_ghz, seed][:2] for seed in done})
            continue
        if (frequency_ghz, SEED) not in found:
            continue
        figures = found[frequency_ghz, SEED][0]
        print_figures(figures)
        if len(fins) == 1:
            print(f"err_max_pct = {figures[f'err_max_pct_{tag}']:.4g}")
            print(f"cpu_s = {figures[f'cpu_s_{tag}']:.4g}")

    if options.changes:
        changes = [(frequency_ghz, seed) for frequency_ghz in fins for seed in (None, SEED)]

        def one(job):
            frequency_ghz, seed = job
            held = found[job][2] if job in found else None
            try:
                return job, changes_case(corner, frequency_ghz, seed, step_for(1e-9 / frequency_ghz), held)
            except (sim.SimulationError, measure.MeasureError, netlist.NetlistError) as error:
                return job, error

        with ThreadPoolExecutor(min(options.workers, len(changes))) as pool:
            for (frequency_ghz, seed), outcome in pool.map(one, changes):
                label = f"{tag_of(frequency_ghz)}_{seed_label(seed)}"
                period = 1e-9 / frequency_ghz
                if isinstance(outcome, Exception):
                    print(f"changes_{label}: failed: {outcome}", flush=True)
                    failed[frequency_ghz, f"changes {seed}"] = outcome
                    continue
                print("\n".join(changes_report(label, period, outcome)), flush=True)
    if failed:
        raise next(iter(failed.values()))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"duty: {error}", file=sys.stderr)
        sys.exit(1)
