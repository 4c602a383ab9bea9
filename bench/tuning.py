#!/usr/bin/env python3
"""The held line's tuning over vctrl at one corner, and the named seeds' lines at the pump window's ends."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dline  # noqa: E402
import monitors  # noqa: E402
from rutil import line, measure, sim  # noqa: E402

SEED = 1001
WORKERS = 3
# Denser below the window, where the starvers go into weak inversion and the curve bends
SWEEP = (0.21, 0.225, 0.24, 0.255, 0.27, 0.285, 0.30, 0.33, 0.36, 0.39, 0.42, 0.45, 0.48)
MEASURED_EDGES = dline.MEASURED_EDGES
CHECK_VCTRL = line.WINDOW[0]
NAMES = ["ref"] + dline.TAPS

# Run length from the delay expected: the line settles within about two line delays of its first edge, and the
# last measured edge needs its own delay plus the input buffer and the conditioner to reach ph10.
MIN_SETTLE_CYCLES = 2
SETTLE_DELAYS = 2.0
REACH_DELAYS, REACH_PERIODS = 1.1, 0.3
# Each point of a sweep from the top expects the delay of the point above it times this
GROWTH = 1.25
# Delay expected at each end of the window, in input periods: the slow end of band 2 at tt is 1.9 periods
END_PERIODS = {line.WINDOW[1]: 1.0, line.WINDOW[0]: 2.0}
RUNS = 4
# The monitor at the model bench's step: its trips agree with the monitor bench's 0.5 ps to 0.001 mV at tt
VMON_STEP = "2p"


def log(text):
    print(text, file=sys.stderr, flush=True)


def step_for(period):
    return line.step_for(period, line.COARSE_STEPS)


def millivolts(vctrl):
    return f"{round(vctrl * 1e3):d}mv"


# ---------------------------------------------------------------- edges along the line

@dataclass
class Edges:
    rows: np.ndarray
    lost: str = ""
    pending: bool = False


def follow(waves, names, level, period, start, count):
    """Each of the first count rising edges of names[0] after start, followed tap by tap along names[1:]. A tap's
    edge is the first one after the previous tap's; where none comes within half a period, the pulse was lost.
    Edges.rows holds one row of crossing times an edge that got through, Edges.lost says where the first lost
    edge stopped, and Edges.pending is set where the run ended before that could be told."""
    time = waves["time"]
    end = time[-1]
    edges = [measure.crossings(time, waves[name], level) for name in names]
    launches = edges[0][edges[0] > start][:count]
    if launches.size < count:
        raise measure.MeasureError(f"{launches.size} {names[0]} edges after {start * 1e12:.1f} ps, {count} needed")
    rows = []
    for index, launch in enumerate(launches):
        row = [launch]
        for tap, later in enumerate(edges[1:], start=1):
            following = later[later > row[-1]]
            if following.size and following[0] - row[-1] < period / 2:
                row.append(following[0])
                continue
            if not following.size and end - row[-1] < period / 2:
                return Edges(np.array(rows), pending=True)
            where = f"input edge {index + 1} of {count}: {names[tap]}"
            if following.size:
                return Edges(np.array(rows), f"{where} came {(following[0] - row[-1]) * 1e12:.1f} ps after "
                                             f"{names[tap - 1]}, half a period or more")
            return Edges(np.array(rows), f"{where} never came after {names[tap - 1]}")
        rows.append(row)
    return Edges(np.array(rows))


def line_delay(rows):
    """(mean, spread) of the ph0 to ph10 delays of the rows, whose columns are the input, ph0 ... ph10."""
    delays = rows[:, -1] - rows[:, 1]
    if delays.size == 0 or np.any(delays <= 0):
        raise measure.MeasureError("no edge with a positive line delay")
    return float(np.mean(delays)), float(np.ptp(delays))


# ---------------------------------------------------------------- held runs

@dataclass
class Point:
    band: int
    vctrl: float
    period: float
    delay: float = None
    spread: float = 0.0
    lost: str = ""
    settle: int = 0
    stop: float = 0.0
    cpu: float = 0.0

    @property
    def passed(self):
        return self.delay is not None


def held_line(corner, band, vctrl, step, name, seed, settle, stop):
    """(Edges, CPU seconds) of one held run of the line bench's deck at the band's shortest input period."""
    period = dline.FAST_PERIOD[band]
    parameters = {"b0": band & 1, "b1": band >> 1, "vhold": vctrl, "period": period, "delay": dline.CLOCK_DELAY,
                  "step": step, "stop": stop}
    result = sim.run_deck(name, dline.DECK, corner, parameters, seed=seed)
    waves = measure.read_wrdata(result.folder / "dline.dat", dline.PROBES)
    start = dline.CLOCK_DELAY + settle * period
    return follow(waves, NAMES, corner.vdd / 2, period, start, MEASURED_EDGES), result.cpu_seconds


def run_length(period, expected):
    """(settling cycles, stop) for a line whose delay is expected to be near expected."""
    settle = max(MIN_SETTLE_CYCLES, math.ceil(SETTLE_DELAYS * expected / period - 1e-9))
    return settle, run_stop(period, settle, REACH_DELAYS * expected + REACH_PERIODS * period)


def run_stop(period, settle, reach):
    return dline.CLOCK_DELAY + (settle + MEASURED_EDGES - 1) * period + reach


def held_point(corner, band, vctrl, seed, name, expected, step=None, length=None, runner=None):
    """The held line at one vctrl as a Point: its delay, or where it lost a pulse. The first run's (settling cycles,
    stop) is length where given, else sized by the delay expected. A run that ends before its last edge is told is
    repeated for longer; a lost reading, or a delay whose edges still drift, is repeated once with twice the
    settling, so that a start-up transient can't fail a part."""
    runner = runner or held_line
    period = dline.FAST_PERIOD[band]
    step = step or step_for(period)
    settle, stop = length or run_length(period, expected)
    reach = stop - run_stop(period, settle, 0.0)
    cpu, suffix, resettled = 0.0, "", False
    for _ in range(RUNS):
        edges, spent = runner(corner, band, vctrl, step, name + suffix, seed, settle, stop)
        cpu += spent
        point = Point(band, vctrl, period, settle=settle, stop=stop, cpu=cpu)
        if edges.pending:
            log(f"{name}{suffix}: the run ended before the last edge was through, run again for longer")
            reach += max(period, 0.5 * reach)
            stop, suffix = run_stop(period, settle, reach), suffix + "_longer"
            continue
        if edges.lost:
            point.lost = edges.lost
        else:
            point.delay, point.spread = line_delay(edges.rows)
        if resettled or (point.passed and point.spread <= dline.SETTLED_SPREAD):
            break
        log(f"{name}{suffix}: {point.lost or f'edges spread over {point.spread * 1e12:.3f} ps'}, "
            "run again with twice the settling")
        settle, resettled = 2 * settle, True
        stop, suffix = run_stop(period, settle, reach), suffix + "_settled"
    else:
        raise measure.MeasureError(f"{name}: no run told the edges through or lost in {RUNS} runs")
    if point.passed and point.spread > 0.01 * point.delay:
        raise measure.MeasureError(f"{name}: line delay not settled, its edges spread over "
                                   f"{point.spread * 1e12:.1f} ps")
    state = f"{point.delay * 1e12:.2f} ps" if point.passed else f"lost ({point.lost})"
    log(f"{name}: band {band}, vctrl {vctrl} V, period {period * 1e12:.1f} ps: {state} ({cpu:.0f} s)")
    return point


# ---------------------------------------------------------------- tuning sweep

def band_sweep(corner, band, seed, check):
    """The band's points over SWEEP from the top down, each run sized by the delay of the one above it, and where
    check is set, the point at CHECK_VCTRL again at dline.CHECK_STEP with the same settling and length."""
    points, expected = {}, dline.FAST_PERIOD[band]
    for vctrl in sorted(SWEEP, reverse=True):
        point = held_point(corner, band, vctrl, seed, f"tuning_b{band}_{millivolts(vctrl)}", expected)
        points[vctrl] = point
        if point.passed:
            expected = GROWTH * point.delay
    fine = None
    if check:
        coarse = points[CHECK_VCTRL]
        fine = held_point(corner, band, CHECK_VCTRL, seed, f"tuning_b{band}_{millivolts(CHECK_VCTRL)}_fine",
                          expected, dline.CHECK_STEP, (coarse.settle, coarse.stop))
    return [points[vctrl] for vctrl in SWEEP], fine


def point_row(point):
    if point.passed:
        figures = f"{point.delay * 1e12:9.2f} {1e-9 / point.delay:14.4f} {point.spread * 1e12:10.3f}"
        state = "passed"
    else:
        figures, state = f"{'lost':>9} {'lost':>14} {'-':>10}", point.lost
    return (f"point {point.band:5d} {point.vctrl:8.4f} {point.period * 1e12:10.1f} {figures} {point.settle:7d} "
            f"{point.cpu:6.1f}  {state}")


POINT_HEADER = "point  band  vctrl_v  period_ps  delay_ps  frequency_ghz  spread_ps  settle  cpu_s  state"


def passes_from(points):
    """The lowest vctrl from which every point up to the sweep's top passed (nan where the top point lost)."""
    lowest = float("nan")
    for point in sorted(points, key=lambda point: point.vctrl, reverse=True):
        if not point.passed:
            break
        lowest = point.vctrl
    return lowest


def sweep(corner, workers, check):
    # the slowest band's sweep is the longest, so it goes first
    with ThreadPoolExecutor(workers) as pool:
        bands = {band: pool.submit(band_sweep, corner, band, SEED, check and band == 0)
                 for band in sorted(dline.BANDS, reverse=True)}
        trips = pool.submit(monitors.vmon, corner, True, VMON_STEP)
        results = [bands[band].result() for band in dline.BANDS]
        trips = trips.result()

    print(f"corner {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C")
    print(f"seed {SEED}, input at each band's shortest period (dline.FAST_PERIOD, as the line bench's fast ends): "
          + ", ".join(f"band {band} {dline.FAST_PERIOD[band] * 1e12:g} ps" for band in dline.BANDS))
    print(f"steps of {step_for(dline.FAST_PERIOD[0]) * 1e12:g} ps (line.MAX_STEP), {MEASURED_EDGES} measured edges "
          "a point; a point is lost where an input edge did not reach every tap within half a period of the last")
    print(POINT_HEADER)
    points = [point for band_points, _ in results for point in band_points]
    for point in points:
        print(point_row(point))
    print("vctrl monitor trips from bench/monitors.py (vmon, nominal devices, 2 ps steps, ramp up then down)")
    figures = {key: value for key, value in trips.items() if key.startswith("vmon_") and key.endswith("_mv")}
    fine = results[0][1]
    if fine is not None:
        coarse = results[0][0][SWEEP.index(CHECK_VCTRL)]
        print(f"step check: band 0 at {CHECK_VCTRL} V at {dline.CHECK_STEP * 1e12:g} ps steps, with the settling "
              f"and length of the {step_for(coarse.period) * 1e12:g} ps point: "
              + (f"{fine.delay * 1e12:.2f} ps" if fine.passed else f"lost ({fine.lost})"))
        if coarse.passed and fine.passed:
            figures["check_delay_ps"] = fine.delay * 1e12
            figures["check_shift_ps"] = (fine.delay - coarse.delay) * 1e12
        figures["check_cpu_s"] = fine.cpu
    figures["points"] = len(points)
    figures["lost_points"] = sum(not point.passed for point in points)
    for band in dline.BANDS:
        figures[f"band{band}_passes_from_v"] = passes_from([point for point in points if point.band == band])
    figures["cpu_s"] = sim.spent["cpu_seconds"]
    return figures


# ---------------------------------------------------------------- window ends over seeds

def window_end(corner, seed, band, vctrl):
    period = dline.FAST_PERIOD[band]
    name = f"ends_s{seed}_b{band}_{millivolts(vctrl)}"
    return held_point(corner, band, vctrl, seed, name, END_PERIODS[vctrl] * period)


def pass_count(results):
    """Parts whose every run passed, from {seed: {(band, vctrl): Point}}."""
    return sum(all(point.passed for point in runs.values()) for runs in results.values())


def failures(results):
    """{seed: [Point that lost its edges, ...]} in band and vctrl order, for the parts that did."""
    failed = {}
    for seed in sorted(results):
        lost = [results[seed][key] for key in sorted(results[seed]) if not results[seed][key].passed]
        if lost:
            failed[seed] = lost
    return failed


def end_figures(results, seeds, keys):
    """For each (band, vctrl) of keys, the seeds that lost their edges and the longest and shortest line delay (ps)
    of the others."""
    figures = {}
    for band, vctrl in keys:
        tag = f"band{band}_{millivolts(vctrl)}"
        runs = [results[seed][(band, vctrl)] for seed in seeds]
        passed = [point.delay for point in runs if point.passed]
        figures[f"{tag}_lost_seeds"] = len(runs) - len(passed)
        figures[f"{tag}_delay_max_ps"] = max(passed) * 1e12 if passed else float("nan")
        figures[f"{tag}_delay_min_ps"] = min(passed) * 1e12 if passed else float("nan")
    return figures


def window_ends(corner, seeds, workers):
    keys = [(band, vctrl) for band in dline.BANDS for vctrl in line.WINDOW]
    jobs = [(seed, band, vctrl) for seed in seeds for band, vctrl in keys]
    with ThreadPoolExecutor(workers) as pool:
        points = list(pool.map(lambda job: window_end(corner, *job), jobs))
    results = {seed: {} for seed in seeds}
    for (seed, band, vctrl), point in zip(jobs, points):
        results[seed][(band, vctrl)] = point

    print(f"corner {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C")
    print(f"input at each band's shortest period (dline.FAST_PERIOD): "
          + ", ".join(f"band {band} {dline.FAST_PERIOD[band] * 1e12:g} ps" for band in dline.BANDS)
          + f"; steps of {step_for(dline.FAST_PERIOD[0]) * 1e12:g} ps, {MEASURED_EDGES} measured edges a run")
    print("run  seed  band  vctrl_v  period_ps  delay_ps  over_period_ps  settle  cpu_s  state")
    for (seed, band, vctrl), point in zip(jobs, points):
        if point.passed:
            figures = f"{point.delay * 1e12:9.2f} {(point.delay - point.period) * 1e12:15.2f}"
            state = "passed"
        else:
            figures, state = f"{'lost':>9} {'lost':>15}", point.lost
        print(f"run {seed:5d} {band:5d} {vctrl:8.4f} {point.period * 1e12:10.1f} {figures} {point.settle:7d} "
              f"{point.cpu:6.1f}  {state}")
    failed = failures(results)
    for seed in seeds:
        if seed in failed:
            print(f"seed {seed}: " + "; ".join(f"band {point.band} at {point.vctrl:g} V lost ({point.lost})"
                                              for point in failed[seed]))
        else:
            print(f"seed {seed}: every band passes every edge at both ends")
    figures = end_figures(results, seeds, keys)
    figures["window_end_pass_count"] = pass_count(results)
    figures["window_end_seeds"] = len(results)
    figures["cpu_s"] = sim.spent["cpu_seconds"]
    return figures


def seed_range(text):
    try:
        first, last = (int(part) for part in text.split("-"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text}: FIRST-LAST expected") from None
    if last < first:
        raise argparse.ArgumentTypeError(f"{text}: the last seed comes before the first")
    return list(range(first, last + 1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--workers", type=int, default=WORKERS, help="held runs at once")
    commands = parser.add_subparsers(dest="command", required=True)
    tuning = commands.add_parser("sweep", parents=[common], help=f"every band over vctrl with seed {SEED}")
    tuning.add_argument("--check-step", action="store_true",
                        help=f"band 0 at {CHECK_VCTRL} V again at {dline.CHECK_STEP * 1e12:g} ps steps")
    ends = commands.add_parser("window-ends", parents=[common], help="every band at both window ends over seeds")
    ends.add_argument("--seeds", type=seed_range, default=seed_range("1001-1016"), help="FIRST-LAST")
    options = parser.parse_args()
    corner = sim.current_corner()
    if options.command == "sweep":
        figures = sweep(corner, options.workers, options.check_step)
    else:
        figures = window_ends(corner, options.seeds, options.workers)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        log(f"tuning: {error}")
        print(f"error: {error}")
        sys.exit(1)
