#!/usr/bin/env python3
"""Fallback toggle: the mode select switched both ways at every 10 ps of the period, with the set edge unlocked."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rutil import line, measure, netlist, sim  # noqa: E402

import duty  # noqa: E402

DECK = "bench/fallback_toggle.sp"
SEED = 1001
PERIOD = 1 / 3.2e9
STEPS_PER_CYCLE = 200

# sweep, in input cycles
# Toggles alternate up and down, and each pair moves 10 ps later in the period. Four cycles between toggles
# give the select time to latch and the output a settled cycle before the next toggle.
FIRST_CYCLE = 4
SPACING_CYCLES = 4
PHASE_STEP = 10e-12
TOGGLES = 2 * int(np.ceil(PERIOD / PHASE_STEP))
SKEW = 0.03

# The input's rising edge crosses half supply 100.2 ps plus half of its 37.5 ps ramp after zero. The fb code's
# corners sit GRID_OFFSET off the sources' step grid, because a corner that lands on it can stop the run.
INPUT_EDGE = 100.2e-12 + 37.5e-12 / 2
CODE_RAMP = 10e-12
GRID_OFFSET = 0.15e-12

# A pulse may come out this much shorter than the shorter of the two sources' pulses, both referred to the
# output through their own settled path delays, before it counts as short.
TOLERANCE = 5e-12

PROBES = ["clk_in", "ph2", "rst", "trk", "reff", "fb", "select", "clk_out"]


# ---------------------------------------------------------------- sweep

def schedule(period=PERIOD, count=TOGGLES):
    """(time, level) of each fb change: up, then down at the same phase, the next pair PHASE_STEP later."""
    start = INPUT_EDGE + GRID_OFFSET + FIRST_CYCLE * period
    return [(start + index * SPACING_CYCLES * period + (index // 2) * PHASE_STEP, 1 - index % 2)
            for index in range(count)]


def fb_source(changes):
    """The fb code's PWL source, each change a CODE_RAMP ramp centred on its time."""
    points = ["0 0"]
    level = 0
    for time, new in changes:
        if new == level:
            raise measure.MeasureError(f"fb change at {time * 1e9:.4f} ns does not change the level")
        points.append(f"{time - CODE_RAMP / 2:.9g} {{{level}*vdd}} {time + CODE_RAMP / 2:.9g} {{{new}*vdd}}")
        level = new
    return f"vfb_code fb_code 0 pwl({' '.join(points)})\n"


def stop_time(period=PERIOD, count=TOGGLES):
    return (FIRST_CYCLE + count * SPACING_CYCLES + 1) * period


# ---------------------------------------------------------------- measurements

def pulses(rises, falls):
    """Whole pulses of one waveform as (start, end, level) arrays, level 1 for high. Edges must alternate."""
    rises, falls = np.sort(np.asarray(rises, float)), np.sort(np.asarray(falls, float))
    edges = np.concatenate([rises, falls])
    kinds = np.concatenate([np.ones(rises.size, int), np.zeros(falls.size, int)])
    order = np.argsort(edges, kind="stable")
    edges, kinds = edges[order], kinds[order]
    if edges.size < 2:
        raise measure.MeasureError("fewer than two edges, so no whole pulse")
    if np.any(kinds[1:] == kinds[:-1]):
        place = int(np.nonzero(kinds[1:] == kinds[:-1])[0][0])
        raise measure.MeasureError(f"two {'rises' if kinds[place] else 'falls'} in a row at {edges[place] * 1e9:.4f} ns")
    return edges[:-1], edges[1:], kinds[:-1]


def width_at(rises, falls, moment, level):
    """Width of the waveform's pulse at level that holds moment, or else of the nearest whole pulse at level."""
    starts, ends, levels = pulses(rises, falls)
    chosen = levels == level
    if not np.any(chosen):
        raise measure.MeasureError(f"no whole {'high' if level else 'low'} pulse")
    starts, ends = starts[chosen], ends[chosen]
    distance = np.maximum(starts - moment, 0) + np.maximum(moment - ends, 0)
    place = int(np.argmin(distance))
    return float(ends[place] - starts[place])


def settled_spans(select_rises, select_falls, start, stop, period):
    """(normal, fallback) lists of (begin, end) during which the select has held its level for a period."""
    changes = sorted([(time, 1) for time in select_rises] + [(time, 0) for time in select_falls])
    if not changes:
        raise measure.MeasureError("the select never changed")
    spans = {0: [], 1: []}
    level, since = 1 - changes[0][1], start
    for time, new in changes + [(stop, None)]:
        if time - since > period:
            spans[level].append((since + period, time))
        if new is not None:
            level, since = new, time
    return spans[0], spans[1]


def path_delay(source, output, spans, period):
    """Median time from each source edge to the first output edge of the same direction after it, over the edges
    that lie inside the spans; an output edge half a period or more away is not its own."""
    source, output = np.asarray(source, float), np.asarray(output, float)
    inside = np.zeros(source.size, bool)
    for begin, end in spans:
        inside |= (source >= begin) & (source < end)
    delays = measure.next_after(output, source[inside]) - source[inside]
    delays = delays[np.isfinite(delays) & (delays < period / 2)]
    if delays.size == 0:
        raise measure.MeasureError("no source edge with an output edge inside the settled spans")
    return float(np.median(delays))


def short_pulses(out_rises, out_falls, sources, start, tolerance=TOLERANCE):
    """Whole output pulses from start, each against the shorter of the sources' pulses of its level at its middle.
    sources holds (rises, falls) of each source already moved by its own path delays. Returns a list of
    (start, level, width, limit) for every pulse shorter than that limit less tolerance, and every pulse's
    (width, limit) as two arrays."""
    starts, ends, levels = pulses(out_rises, out_falls)
    keep = starts >= start
    found, widths, limits = [], [], []
    for begin, end, level in zip(starts[keep], ends[keep], levels[keep]):
        middle = (begin + end) / 2
        limit = min(width_at(rises, falls, middle, level) for rises, falls in sources)
        widths.append(end - begin)
        limits.append(limit)
        if end - begin < limit - tolerance:
            found.append((float(begin), int(level), float(end - begin), float(limit)))
    if not widths:
        raise measure.MeasureError("no whole output pulse in the sweep")
    return found, np.array(widths), np.array(limits)


def double_rises(boundaries, rises):
    """Start of every interval between consecutive boundaries that holds more than one rise."""
    boundaries, rises = np.asarray(boundaries, float), np.asarray(rises, float)
    if boundaries.size < 2 or np.any(np.diff(boundaries) <= 0):
        raise measure.MeasureError("fewer than two increasing period boundaries")
    counts = np.histogram(rises, bins=boundaries)[0]
    return [float(boundary) for boundary, count in zip(boundaries[:-1], counts) if count > 1]


def switch_latencies(changes, select_rises, select_falls, stop):
    """Time from each fb change to the select's edge in the same direction before the next change (nan: none)."""
    latencies = []
    for index, (time, level) in enumerate(changes):
        edges = np.asarray(select_rises if level else select_falls, float)
        limit = changes[index + 1][0] if index + 1 < len(changes) else stop
        after = edges[(edges >= time) & (edges < limit)]
        latencies.append(float(after[0] - time) if after.size else float("nan"))
    return np.array(latencies)


def set_phases(changes, set_rises, in_rises, period):
    """Phase of the first set edge after each change, from the input rise before it, in [0, period)."""
    set_rises, in_rises = np.asarray(set_rises, float), np.asarray(in_rises, float)
    phases = []
    for time, _ in changes:
        edge = measure.next_after(set_rises, time)
        place = np.searchsorted(in_rises, edge, side="right") - 1
        if not np.isfinite(edge) or place < 0:
            raise measure.MeasureError(f"no set edge after the fb change at {time * 1e9:.4f} ns")
        phases.append(float((edge - in_rises[place]) % period))
    return np.array(phases)


def largest_gap(phases, period):
    """Largest gap between neighbouring phases around the period."""
    phases = np.sort(np.asarray(phases, float) % period)
    if phases.size == 0:
        raise measure.MeasureError("no phase")
    return float(np.max(np.diff(np.append(phases, phases[0] + period))))


# ---------------------------------------------------------------- run

def switch_windows(changes, latencies, period, stop):
    """(begin, end) around each fb change: from the change to a period and a half after the select followed it, or
    to the next change where it did not."""
    windows = []
    for index, ((time, _), latency) in enumerate(zip(changes, latencies)):
        limit = changes[index + 1][0] if index + 1 < len(changes) else stop
        windows.append((time, min(time + latency + 1.5 * period, limit) if np.isfinite(latency) else limit))
    return windows


def window_of(begin, end, windows):
    """Index of the first window that the interval (begin, end) overlaps, or None."""
    for index, (low, high) in enumerate(windows):
        if end > low and begin < high:
            return index
    return None


def figures(waves, changes, period, vdd):
    time, half = waves["time"], vdd / 2
    edges = {probe: (measure.crossings(time, waves[probe], half), measure.crossings(time, waves[probe], half, False))
             for probe in PROBES}
    stop = float(time[-1])
    start = changes[0][0] - 2 * period
    out_rises, out_falls = edges["clk_out"]
    if out_rises[out_rises > start].size < len(changes) or out_falls[out_falls > start].size < len(changes):
        raise measure.MeasureError("clk_out has fewer edges than toggles in the sweep")

    # switches
    select_rises, select_falls = edges["select"]
    latencies = switch_latencies(changes, select_rises, select_falls, stop)
    if not np.any(np.isfinite(latencies)):
        raise measure.MeasureError("the select followed none of the toggles")
    windows = switch_windows(changes, latencies, period, stop)

    # sources referred to the output through their own settled delays
    normal, fallback = settled_spans(select_rises, select_falls, period, stop, period)
    sources, delays = [], {}
    for name, spans in (("trk", normal), ("reff", fallback)):
        rises, falls = edges[name]
        delays[name] = (path_delay(rises, out_rises, spans, period), path_delay(falls, out_falls, spans, period))
        sources.append((rises + delays[name][0], falls + delays[name][1]))
    found, widths, limits = short_pulses(out_rises, out_falls, sources, start)

    boundaries = duty.period_boundaries(edges["clk_in"][0], out_falls, period, start, stop - period)
    doubled = double_rises(boundaries, out_rises)

    phases = set_phases(changes, edges["ph2"][0], edges["clk_in"][0], period)
    up = np.array([level == 1 for _, level in changes])
    short = [(window_of(begin, begin + width, windows), begin, level, width, limit)
             for begin, level, width, limit in found]
    double = [(window_of(boundary, boundary + period, windows), boundary) for boundary in doubled]
    shortest = int(np.argmin(widths))
    starts = pulses(out_rises, out_falls)[0]
    starts = starts[starts >= start]
    at_switch = [width for begin, width in zip(starts, widths) if window_of(begin, begin + width, windows) is not None]
    values = {
        "toggles": len(changes),
        "toggles_switched": int(np.count_nonzero(np.isfinite(latencies))),
        "switch_latency_max_ps": 1e12 * float(np.nanmax(latencies)),
        "double_rises": sum(index is not None for index, _ in double),
        "short_pulses": sum(index is not None for index, *_ in short),
        "double_rises_steady": sum(index is None for index, _ in double),
        "short_pulses_steady": sum(index is None for index, *_ in short),
        "short_pulses_up": sum(index is not None and changes[index][1] == 1 for index, *_ in short),
        "short_pulses_down": sum(index is not None and changes[index][1] == 0 for index, *_ in short),
        "shortest_pulse_ps": 1e12 * float(widths[shortest]),
        "shortest_pulse_limit_ps": 1e12 * float(limits[shortest]),
        "shortest_switch_pulse_ps": 1e12 * float(min(at_switch)) if at_switch else float("nan"),
        "least_margin_ps": 1e12 * float(np.min(widths - limits)),
        "tolerance_ps": 1e12 * TOLERANCE,
        "set_phase_gap_up_ps": 1e12 * largest_gap(phases[up], period),
        "set_phase_gap_down_ps": 1e12 * largest_gap(phases[~up], period),
    }
    for name, (rise, fall) in delays.items():
        values[f"{name}_rise_delay_ps"] = 1e12 * rise
        values[f"{name}_fall_delay_ps"] = 1e12 * fall

    def where(index, moment):
        if index is None:
            return f"{moment * 1e9:.4f} ns, away from every switch"
        when, level = changes[index]
        return (f"{moment * 1e9:.4f} ns, toggle {index} {'up' if level else 'down'} at "
                f"+{1e12 * ((when - INPUT_EDGE) % period):.0f} ps of the period, set phase {1e12 * phases[index]:.0f} ps")

    notes = [f"short {'high' if level else 'low'} pulse of {1e12 * width:.1f} ps against {1e12 * limit:.1f} ps at "
             f"{where(index, begin)}" for index, begin, level, width, limit in short]
    notes += [f"double rise in the period from {where(index, boundary)}" for index, boundary in double]
    notes += [f"toggle {index} {'up' if changes[index][1] else 'down'} at "
              f"+{1e12 * ((changes[index][0] - INPUT_EDGE) % period):.0f} ps: the select did not follow"
              for index in np.nonzero(~np.isfinite(latencies))[0]]
    return values, notes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--toggles", type=int, default=TOGGLES, help="fb changes, alternately up and down")
    parser.add_argument("--step-ps", type=float, help="fixed time step instead of a 200th of the period")
    options = parser.parse_args()
    corner = sim.current_corner()
    step = options.step_ps * 1e-12 if options.step_ps else line.step_for(PERIOD, STEPS_PER_CYCLE)
    changes = schedule(PERIOD, options.toggles)

    parameters = {"period": PERIOD, "skew": SKEW, "tstep": step, "tstop": stop_time(PERIOD, options.toggles)}
    text = sim.deck_text(DECK, parameters)
    text, replaced = re.subn(r"(?im)^vfb_code .*\n", fb_source(changes), text)
    if replaced != 1:
        raise sim.SimulationError(f"{DECK}: no single vfb_code source to replace")
    result = sim.run(f"fallback_toggle_{corner.name}", text, corner, SEED, timeout_minutes=120)
    waves = measure.read_wrdata(result.folder / "toggle.dat", PROBES)
    values, notes = figures(waves, changes, PERIOD, corner.vdd)

    for note in notes:
        print(note, flush=True)
    values |= {"devices": result.devices, "step_ps": 1e12 * step, "cpu_s": result.cpu_seconds}
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"fallback_toggle: {error}", file=sys.stderr)
        sys.exit(1)
