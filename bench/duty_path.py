#!/usr/bin/env python3
"""Duty path on the real line at forced lock voltage, all seven codes in one transient a frequency."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from rutil import decks, line, measure, sim

FREQUENCIES = {"1p6": 1.6e9, "3p2": 3.2e9}
CODES = range(7)
WORKERS = 3

# code schedule, in input cycles
# Code 0 lands while no select is held, so the retimer has to load it without a trk edge.
SETTLE_CYCLES = 8
FIRST_CODE_CYCLE = 2
CYCLES_PER_CODE = 4
SKIPPED_CYCLES = 2
CHANGE_PHASE = 0.37
SHORT_RUN_CYCLES = 14

# The clock's corners are kept off the 0.5 ps step grid, because ngspice stopped with a timestep too small
# where a falling edge of the 1.6 GHz run landed on it.
CLOCK_DELAY = 100.2e-12

PROBES = [f"ph{k}" for k in range(11)] + ["hold", "set", "rst", "trk", "clk_out"]


def tap(code):
    return 8 - code


def change_cycles():
    later = [SETTLE_CYCLES + 2 + CYCLES_PER_CODE * index for index in range(len(CODES) - 1)]
    return [FIRST_CODE_CYCLE] + later


# ---------------------------------------------------------------- lock voltage

def lock_voltage(corner, period, tag):
    """The first band whose curve crosses zero inside the pump window, and its vctrl after two secant steps.
    Returns (band, vctrl, held phase error in ps)."""
    for band in range(4):
        curve = line.tuning(corner, band, period, name=f"duty_tuning_{tag}_b{band}")
        try:
            first = curve.voltage_at(0.0)
        except measure.MeasureError as error:
            print(f"{tag}: {error}", file=sys.stderr)
            continue
        if not line.WINDOW[0] <= first <= line.WINDOW[1]:
            print(f"{tag}: band {band} reaches T at {first:.4f} V, outside the window", file=sys.stderr)
            continue

        # The swept curve lags the held line by 10 to 15 ps, so the first step takes the curve's slope and the
        # second the slope between the two held points.
        first_error = line.error_at(corner, band, period, first, name=f"duty_hold_{tag}_b{band}_1")
        second = first - first_error / curve_slope(curve, first)
        second_error = line.error_at(corner, band, period, second, name=f"duty_hold_{tag}_b{band}_2")
        if second_error == first_error:
            raise measure.MeasureError(f"{tag}: the held error does not move with vctrl")
        vctrl = second - second_error * (second - first) / (second_error - first_error)
        check = line.error_at(corner, band, period, vctrl, name=f"duty_hold_{tag}_b{band}_3")
        print(f"{tag}: band {band}: {first:.5f} V {first_error:+.3f} ps, {second:.5f} V {second_error:+.3f} ps, "
              f"{vctrl:.5f} V {check:+.3f} ps", file=sys.stderr)
        return band, vctrl, check
    raise measure.MeasureError(f"{tag}: no band reaches T inside the window")


def curve_slope(curve, vctrl, points=6):
    """Phase error per volt near vctrl, from a straight line through the closest points of the curve."""
    nearest = np.argsort(np.abs(curve.vctrl - vctrl))[:points]
    slope = np.polyfit(curve.vctrl[nearest], curve.error_ps[nearest], 1)[0]
    if not np.isfinite(slope) or slope == 0:
        raise measure.MeasureError("the tuning curve is flat near the lock point")
    return slope


# ---------------------------------------------------------------- deck

def select_levels(schedule, period):
    """PWL text for each sel_in bit from (cycle, code) steps, every bit low before the first."""
    levels = {}
    for bit in CODES:
        points, level = ["0 0"], 0
        for cycle, code in schedule:
            new = int(code == bit)
            when = (cycle + CHANGE_PHASE) * period
            points += [f"{when:.6g} {{{level}*vdd}}", f"{when + 10e-12:.6g} {{{new}*vdd}}"]
            level = new
        levels[f"sel_in{bit}"] = " ".join(points)
    return levels


def deck(band, vctrl, period, duty, schedule, stop):
    levels = {"b0": band & 1, "b1": band >> 1, "pdn": 0, "en": 0, "preset": 0, "fb": 0}
    levels.update(select_levels(schedule, period))
    return (decks.supplies() + decks.clock("clk_in", period, delay=CLOCK_DELAY, duty=duty) + decks.codes(levels) +
            f"vforce vctrl 0 {vctrl:.6g}\n" + decks.open_line() +
            "xselsync sel_in6 sel_in5 sel_in4 sel_in3 sel_in2 sel_in1 sel_in0 trk sel6 sel5 sel4 sel3 sel2 sel1 sel0 vdd vss rutil_selsync\n"
            "xtapmux ph2 ph3 ph4 ph5 ph6 ph7 ph8 sel6 sel5 sel4 sel3 sel2 sel1 sel0 set vdd vss rutil_tapmux\n"
            "xdummymux hold rst vdd vss rutil_dummymux\n"
            "xcomb set rst trk vdd vss rutil_comb\n"
            "xoutbuf trk reff fb clk_out vdd vss rutil_outbuf\n"
            "cload clk_out 0 20f\n"
            f".tran 0.5p {stop:.6g} uic\n.control\nrun\nwrdata duty.dat {' '.join(f'v({p})' for p in PROBES)}\n.endc\n")


def transient(name, corner, band, vctrl, period, duty, schedule, cycles):
    result = sim.run(name, deck(band, vctrl, period, duty, schedule, cycles * period), corner)
    waves = measure.read_wrdata(result.folder / "duty.dat", PROBES)
    half = corner.vdd / 2
    edges = {probe: measure.crossings(waves["time"], waves[probe], half) for probe in PROBES}
    edges["clk_out_fall"] = measure.crossings(waves["time"], waves["clk_out"], half, rising=False)
    return result, edges


# ---------------------------------------------------------------- measurements

def bad_periods(boundaries, rises, falls):
    """Periods, between consecutive boundary edges, that hold other than exactly one rise and one fall."""
    boundaries = np.asarray(boundaries, float)
    if boundaries.size < 2:
        raise measure.MeasureError("fewer than two period boundaries")
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    bad = 0
    for start, end in zip(boundaries[:-1], boundaries[1:]):
        inside = (np.count_nonzero((rises >= start) & (rises < end)), np.count_nonzero((falls >= start) & (falls < end)))
        bad += inside != (1, 1)
    return bad


def within(edges, start, end):
    edges = np.asarray(edges, float)
    return edges[(edges >= start) & (edges < end)]


def mean_duty(rises, falls, period, start, end):
    """Mean duty of the pulses that rise in [start, end), as a share of the period."""
    chosen = within(rises, start, end)
    if chosen.size == 0:
        raise measure.MeasureError("no rising edge in the window")
    return float(np.mean(measure.duty(chosen, falls, period)))


def mean_delay(starts, stops, start, end):
    """Mean time from each start edge in [start, end) to the next stop edge."""
    chosen = within(starts, start, end)
    delays = measure.next_after(stops, chosen) - chosen
    if chosen.size == 0 or not np.all(np.isfinite(delays)):
        raise measure.MeasureError("a start edge has no stop edge after it")
    return float(np.mean(delays))


def mean_skew(set_edges, rst_edges, ideal, start, end):
    """Mean of each set edge in [start, end) minus the last rst edge before it, less the ideal spacing."""
    chosen = within(set_edges, start, end)
    rst_edges = np.asarray(rst_edges, float)
    place = np.searchsorted(rst_edges, chosen) - 1
    if chosen.size == 0 or np.any(place < 0):
        raise measure.MeasureError("a set edge has no rst edge before it")
    return float(np.mean(chosen - rst_edges[place] - ideal))


def line_error(ref_edges, line_edges, period, start):
    """Mean of each last-tap edge after start minus the nearest first-tap edge."""
    ref_edges = np.asarray(ref_edges, float)
    chosen = within(line_edges, start, np.inf)
    if chosen.size == 0 or ref_edges.size == 0:
        raise measure.MeasureError("no line edge to compare")
    nearest = ref_edges[np.argmin(np.abs(ref_edges[None, :] - chosen[:, None]), axis=1)]
    errors = chosen - nearest
    if np.any(np.abs(errors) > period / 4):
        raise measure.MeasureError("the last tap is far from the first, so the line is not near lock")
    return float(np.mean(errors))


# ---------------------------------------------------------------- figures

def code_windows(period):
    """(code, start, end) of the settled part of each code in the stepping run."""
    starts = change_cycles()
    ends = starts[1:] + [starts[-1] + CYCLES_PER_CODE]
    windows = []
    for code, first, last in zip(CODES, starts, ends):
        begin = max(first + SKIPPED_CYCLES, SETTLE_CYCLES)
        windows.append((code, (begin + CHANGE_PHASE) * period, (last + CHANGE_PHASE) * period))
    return windows


def stepping_figures(tag, period, edges):
    figures = {}
    windows = code_windows(period)
    stop = windows[-1][2]
    boundaries = within(edges["rst"], SETTLE_CYCLES * period, stop)
    figures[f"bad_periods_{tag}"] = bad_periods(boundaries, edges["clk_out"], edges["clk_out_fall"])

    errors = []
    for code, start, end in windows:
        duty = mean_duty(edges["clk_out"], edges["clk_out_fall"], period, start, end)
        figures[f"duty_code{code}_{tag}_pct"] = 100 * duty
        errors.append(abs(100 * duty - 10 * (10 - tap(code))))
    figures[f"duty_err_max_{tag}_pct"] = max(errors)

    delays = {}
    for code in (0, 6):
        _, start, end = windows[code]
        for cell in range(10):
            delay = mean_delay(edges[f"ph{cell}"], edges[f"ph{cell + 1}"], start, end)
            delays[code, cell] = delay
            figures[f"cell{cell}_delay_code{code}_{tag}_ps"] = 1e12 * delay
    figures[f"cell_delay_change_max_{tag}_ps"] = 1e12 * max(abs(delays[6, cell] - delays[0, cell]) for cell in range(10))

    skews = []
    for code, start, end in windows:
        skew = mean_skew(edges["set"], edges["rst"], tap(code) * period / 10, start, end)
        figures[f"skew_code{code}_{tag}_ps"] = 1e12 * skew
        skews.append(abs(skew))
    figures[f"skew_max_{tag}_ps"] = 1e12 * max(skews)
    figures[f"line_error_{tag}_ps"] = 1e12 * line_error(edges["ph0"], edges["ph10"], period, SETTLE_CYCLES * period)
    return figures


def short_figures(name, period, edges):
    boundaries = within(edges["rst"], SETTLE_CYCLES * period, (SHORT_RUN_CYCLES - 1) * period)
    return {name: bad_periods(boundaries, edges["clk_out"], edges["clk_out_fall"])}


def main():
    corner = sim.current_corner()
    figures = {}

    with ThreadPoolExecutor(len(FREQUENCIES)) as pool:
        locks = {tag: pool.submit(lock_voltage, corner, 1 / frequency, tag) for tag, frequency in FREQUENCIES.items()}
        locks = {tag: job.result() for tag, job in locks.items()}

    runs = []
    stepping = [(cycle, code) for cycle, code in zip(change_cycles(), CODES)]
    stepping_stop = change_cycles()[-1] + CYCLES_PER_CODE + 1
    for tag, frequency in FREQUENCIES.items():
        band, vctrl, check = locks[tag]
        figures[f"band_{tag}"] = band
        figures[f"lock_vctrl_{tag}_mv"] = 1e3 * vctrl
        figures[f"lock_error_{tag}_ps"] = check
        runs.append((f"duty_steps_{tag}", tag, 0.5, stepping, stepping_stop))
        for duty in (0.48, 0.52):
            runs.append((f"duty_code3_{round(100 * duty)}_{tag}", tag, duty, [(0, 3)], SHORT_RUN_CYCLES))

    def one(run):
        name, tag, duty, schedule, cycles = run
        band, vctrl, _ = locks[tag]
        return run, transient(name, corner, band, vctrl, 1 / FREQUENCIES[tag], duty, schedule, cycles)

    with ThreadPoolExecutor(WORKERS) as pool:
        for (name, tag, duty, _, _), (result, edges) in pool.map(one, runs):
            period = 1 / FREQUENCIES[tag]
            if name.startswith("duty_steps"):
                figures.update(stepping_figures(tag, period, edges))
                figures[f"transient_cpu_{tag}_s"] = result.cpu_seconds
                figures[f"transient_devices_{tag}"] = result.devices
            else:
                figures.update(short_figures(f"bad_periods_code3_duty{round(100 * duty)}_{tag}", period, edges))

    for key in sorted(figures):
        value = figures[key]
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"duty_path: {error}", file=sys.stderr)
        sys.exit(1)
