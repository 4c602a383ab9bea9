#!/usr/bin/env python3
"""Delay-line range at one corner: each band's line delay held at the two edges of the pump window."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rutil import line, measure, sim  # noqa: E402

DECK = "bench/dline.sp"
BANDS = range(4)
WORKERS = 3
STEPS = 50
CHECK_STEP = 1e-12
MEASURED_EDGES = 3
TAPS = [f"ph{k}" for k in range(11)]
# the line's own nodes ahead of the tap buffers: c0 from the line's conditioner, c1 to c10 from the cells
NODES = [f"c{k}" for k in range(11)]
PROBES = TAPS + ["ref", "refh", "hold", "clk_in", "reff"] + NODES
CLOCK_DELAY = 100.2e-12

# Input edges launched before the measured ones, and cycles from the last measured launch to the end of the run
# (input buffer and line delay). After a uic start the cells' supply nodes take about two line delays to settle.
# A slow end has a line of up to 1.7 periods, so it waits longer and reaches further.
FAST_SETTLE_CYCLES, FAST_REACH = 2, 1.25
SLOW_SETTLE_CYCLES, SLOW_REACH = 3, 2.0
# A run whose measured edges spread wider than this is repeated with twice the settling.
SETTLED_SPREAD = 0.1e-12


@dataclass(frozen=True)
class Settling:
    """Settling cycles and reach of each end's held run, and the edges measured in it."""
    fast_cycles: int
    fast_reach: float
    slow_cycles: int
    slow_reach: float
    edges: int = MEASURED_EDGES


BENCH_SETTLING = Settling(FAST_SETTLE_CYCLES, FAST_REACH, SLOW_SETTLE_CYCLES, SLOW_REACH)

# Input period of each band's fast-end run, near its delay at tt. A slow end runs at twice its fast end's delay,
# which puts the input period near the delay there too, as in lock.
FAST_PERIOD = {0: 312.5e-12, 1: 400e-12, 2: 500e-12, 3: 650e-12}
SLOW_RATIO = 2.0
# where a slow end loses its pulses, the next vctrl tried
SLOW_END_STEP = 0.03
FAST_RETRIES = 2


def log(text):
    print(text, file=sys.stderr, flush=True)


def held_run(corner, band, vctrl, period, step, name, seed=None, settle_cycles=SLOW_SETTLE_CYCLES, reach=SLOW_REACH,
             edges=MEASURED_EDGES):
    """(tap edge rows, waves, result, start) of the held line: one row (ph0 to ph10) for each input edge launched
    from start on, after settle_cycles edges that let the bias and the cells settle. The run ends reach periods
    after the last of the edges to be measured is launched."""
    start = CLOCK_DELAY + settle_cycles * period
    stop = start + (edges - 1 + reach) * period
    parameters = {"b0": band & 1, "b1": band >> 1, "vhold": vctrl, "period": period, "delay": CLOCK_DELAY,
                  "step": step, "stop": stop}
    result = sim.run_deck(name, DECK, corner, parameters, seed=seed)
    waves = measure.read_wrdata(result.folder / "dline.dat", PROBES)
    rows = line.tap_edges(waves["time"], [waves[tap] for tap in TAPS], corner.vdd / 2, period, start)
    return rows, waves, result, start


def fast_end(corner, band, step, name, seed=None, kept=None, settling=BENCH_SETTLING):
    """(delay, devices) of the band's fast end. A line far slower than its band's FAST_PERIOD loses the pulses of
    that input, so the run is repeated at twice the period, up to FAST_RETRIES times: the delay is still read
    with the input period near it, as in lock."""
    period = FAST_PERIOD[band]
    for attempt in range(FAST_RETRIES + 1):
        try:
            return held_delay(corner, band, line.WINDOW[1], period, step(period), name, seed,
                              settling.fast_cycles, settling.fast_reach, kept, settling.edges)
        except measure.MeasureError as error:
            if attempt == FAST_RETRIES:
                raise
            log(f"{name}: at a {period * 1e12:.1f} ps input {error}")
            period, name = 2 * period, f"{name}_slower"


def slow_end(corner, band, period, step, name, seed=None, settling=BENCH_SETTLING):
    """(delay, devices, vctrl) of the band's slow end: the window's low edge, or, where the line loses its pulses
    there, the first SLOW_END_STEP above it that carries them. A loop cannot lock where pulses are lost, so the
    band's lockable range ends there."""
    vctrl = line.WINDOW[0]
    while True:
        try:
            return (*held_delay(corner, band, round(vctrl, 4), period, step, name, seed, settling.slow_cycles,
                                settling.slow_reach, None, settling.edges), vctrl)
        except measure.MeasureError as error:
            log(f"{name}: at {vctrl:.3f} V {error}")
            vctrl += SLOW_END_STEP
            if vctrl >= line.WINDOW[1]:
                raise measure.MeasureError(f"band {band} loses its pulses over the whole window") from error
            name = f"{name}_up"


def held_delay(corner, band, vctrl, period, step, name, seed=None, settle_cycles=SLOW_SETTLE_CYCLES,
               reach=SLOW_REACH, kept=None, edges=MEASURED_EDGES):
    """(line delay in s, devices) with vctrl held, from the last edges measured, two at least. A run that ends
    before they are through the line is repeated with a reach for the delay of the edges that did get through, and
    one whose edges still drift with twice the settling. kept, where given, gets {band: (waves, start of the
    measured edges, period)} of the run used."""
    if edges < 2:
        raise measure.MeasureError(f"{name}: {edges} measured edge, two at least to see a drift")
    rows, waves, result, start = held_run(corner, band, vctrl, period, step, name, seed, settle_cycles, reach, edges)
    cpu = result.cpu_seconds
    if len(rows) < edges:
        log(f"{name}: {len(rows)} edges through the line, run again for longer")
        reach = max(reach + 0.5, (rows[-1, -1] - rows[-1, 0]) / period + 0.75)
        rows, waves, result, start = held_run(corner, band, vctrl, period, step, f"{name}_longer", seed,
                                              settle_cycles, reach, edges)
        cpu += result.cpu_seconds
    if drift(rows, edges) > SETTLED_SPREAD:
        log(f"{name}: the last edges spread over {drift(rows, edges) * 1e12:.3f} ps, run again with longer settling")
        rows, waves, result, start = held_run(corner, band, vctrl, period, step, f"{name}_settled", seed,
                                              2 * settle_cycles, reach, edges)
        cpu += result.cpu_seconds
    delay = line.settled_delay(rows, edges)
    if kept is not None:
        kept[band] = (waves, start, period)
    log(f"{name}: band {band}, vctrl {vctrl} V, period {period * 1e12:.1f} ps: {delay * 1e12:.2f} ps ({cpu:.0f} s)")
    return delay, result.devices


def drift(rows, count=MEASURED_EDGES):
    """Spread (s) of the line delays of the last count rows."""
    delays = rows[-count:, -1] - rows[-count:, 0]
    return float(np.ptp(delays)) if delays.size else 0.0


def band_ends(corner, pool, seed=None, tag="dline", kept=None, settling=BENCH_SETTLING):
    """Each band's held fast end {band: (delay, devices)} and slow end {band: (delay, devices, vctrl)}; kept, where
    given, gets the fast ends' runs as held_delay keeps them."""
    step = lambda period: line.step_for(period, STEPS)
    fast = dict(zip(BANDS, pool.map(lambda band: fast_end(corner, band, step, f"{tag}_b{band}_fast", seed, kept,
                                                          settling), BANDS)))
    slow_period = {band: SLOW_RATIO * fast[band][0] for band in BANDS}
    jobs = [pool.submit(slow_end, corner, band, slow_period[band], step(slow_period[band]), f"{tag}_b{band}_slow", seed,
                        settling) for band in BANDS]
    return fast, {band: job.result() for band, job in zip(BANDS, jobs)}


# Crossings that the specification's ranges allow, run once outside signoff
CROSSINGS = {
    "ss_cold": sim.Corner("ss_cold", "ss", 0.665, -40, {"rfac": 1.2, "cfac": 1.2, "kwire": 1, "sigvt": 0.02}),
    "ff_hot_low": sim.Corner("ff_hot_low", "ff", 0.665, 125, {"rfac": 0.8, "cfac": 0.8, "kwire": 1, "sigvt": 0.02}),
    "ss_passives_low": sim.Corner("ss_passives_low", "ss", 0.665, 125, {"rfac": 0.8, "cfac": 0.8, "kwire": 1, "sigvt": 0.02}),
    "ff_passives_high": sim.Corner("ff_passives_high", "ff", 0.735, -40, {"rfac": 1.2, "cfac": 1.2, "kwire": 1, "sigvt": 0.02}),
}


def corner_from(options):
    corner = CROSSINGS[options.crossing] if options.crossing else sim.current_corner()
    if options.kwire is not None:
        corner.params["kwire"] = options.kwire
    return corner


# ---------------------------------------------------------------- mismatch over seeds

SEED_FREQUENCIES = {"3p2": 3.2e9, "1p6": 1.6e9}
SEED_STEPS = 200
SEED_LOCK_STEPS = 10
SEED_LOCK_TOLERANCE_PS = 2.0


def seed_delays(corner, band, vctrl, period, seed, name):
    """Cell delays ph(k-1) to ph(k), tap 5 (ph0 to ph5), the line delay, the conditioning pair's skew (ref to ph0
    less refh to hold), the cells' own delays c(k-1) to c(k) and the tap buffers' delays c(k) to ph(k) of one run,
    in ps, from the last edge through the line."""
    rows, waves, _, _ = held_run(corner, band, vctrl, period, line.step_for(period, SEED_STEPS), name, seed)
    row = rows[-1]
    half = corner.vdd / 2
    ref = measure.crossings(waves["time"], waves["ref"], half)
    refh = measure.crossings(waves["time"], waves["refh"], half)
    hold = measure.crossings(waves["time"], waves["hold"], half)
    launch = ref[ref <= row[0]][-1]
    launch_h = refh[np.argmin(np.abs(refh - launch))]
    held = measure.next_after(hold, [launch_h])[0]
    cells, buffers = buffered_delays(row, [measure.crossings(waves["time"], waves[node], half) for node in NODES])
    return np.diff(row) * 1e12, (row[5] - row[0]) * 1e12, (row[-1] - row[0]) * 1e12, \
        ((row[0] - launch) - (held - launch_h)) * 1e12, cells * 1e12, buffers * 1e12


def buffered_delays(taps, nodes):
    """(cell delays, buffer delays) in s from one edge's tap times taps (ph0 to ph10) and each line node's rising
    edges nodes (c0 to c10): node k's edge is its last one before tap k's, and it must lie within a cell delay of
    it. Cell delays run node to node, buffer delays node to tap."""
    taps = np.asarray(taps, float)
    if len(nodes) != taps.size or taps.size < 2:
        raise measure.MeasureError(f"{len(nodes)} line nodes for {taps.size} taps")
    found = []
    for tap, edges in zip(taps, nodes):
        edges = np.asarray(edges, float)
        before = edges[edges <= tap]
        if before.size == 0:
            raise measure.MeasureError(f"no line node edge ahead of the tap edge at {tap * 1e9:.4f} ns")
        found.append(before[-1])
    found = np.array(found)
    cells, buffers = np.diff(found), taps - found
    if np.any(cells <= 0) or np.any(buffers >= np.min(np.diff(taps))):
        raise measure.MeasureError("a line node's edge does not lie between its taps' edges")
    return cells, buffers


def seed_lock(corner, band, period, vctrl, slope, seed, tag):
    """(band, vctrl, seed_delays) at the seed's own lock point, by secant steps on the line delay from the nominal
    lock voltage inside the pump window; the first step takes the nominal slope (ps/V). A band that cannot reach T
    inside the window hands the seed to the next one, as the search does, and a line that loses pulses steps up
    30 mV."""
    low, high = line.WINDOW
    target = period * 1e12
    tried = []
    for attempt in range(SEED_LOCK_STEPS):
        try:
            result = seed_delays(corner, band, vctrl, period, seed, f"dline_seed{seed}_{tag}_{attempt}")
        except measure.MeasureError as error:
            log(f"seed {seed} at {vctrl:.4f} V: {error}")
            vctrl = min(vctrl + 0.03, high)
            continue
        error = result[2] - target
        if abs(error) <= SEED_LOCK_TOLERANCE_PS:
            return band, vctrl, result
        if (vctrl <= low and error < 0) or (vctrl >= high and error > 0):
            band += 1 if error < 0 else -1
            if not 0 <= band <= 3:
                break
            log(f"seed {seed}: band {band} from here")
            tried, vctrl = [], (low + high) / 2
            continue
        tried.append((vctrl, result[2]))
        if len(tried) > 1 and tried[-1][1] != tried[-2][1]:
            slope = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
        vctrl = float(np.clip(vctrl - error / slope, low, high))
    raise measure.MeasureError(f"seed {seed}: no lock within {SEED_LOCK_STEPS} held runs, last band {band} at {vctrl:.4f} V")


def cell_spread(cells, period):
    """(sigma in ps, sigma in % of the cell's delay) of a cell's delay over seeds: cells holds one row of ten cell
    delays (ps) a seed, each line scaled to the period, so a cell's delay is a tenth of it. The sigma is the root
    mean of the ten cells' sample variances."""
    cells = np.asarray(cells, dtype=float)
    if cells.ndim != 2 or cells.shape[1] != 10 or cells.shape[0] < 2 or not np.all(np.isfinite(cells)):
        raise measure.MeasureError(f"cell delays of two seeds or more, ten cells each, are needed, not {cells.shape}")
    sigma = float(np.sqrt(np.mean(np.var(cells, axis=0, ddof=1))))
    return sigma, 100 * sigma / (period * 1e12 / 10)


def seeds(corner, first, count, workers=WORKERS):
    """The line at each seed's own lock voltage at each frequency, over seeds first to first + count - 1."""
    figures = {}
    for tag, frequency in SEED_FREQUENCIES.items():
        period = 1 / frequency
        band, _ = line.band_for(corner, period, tag=f"_seeds{tag}")
        # band 2 at 1.6 GHz and tt takes six secant steps to come within 0.5 ps
        vctrl, error = line.lock_voltage(corner, band, period, tag=f"_seeds{tag}", steps=6)
        near = seed_delays(corner, band, vctrl + 0.01, period, None, f"dline_slope_{tag}")[2]
        slope = (near - (period * 1e12 + error)) / 0.01
        log(f"{tag}: band {band}, lock voltage {vctrl:.4f} V ({error:+.2f} ps), {slope:.0f} ps/V")
        def one(seed):
            try:
                return seed_lock(corner, band, period, vctrl, slope, seed, tag)
            except measure.MeasureError as error:
                log(f"{tag}: {error}")
                return None

        with ThreadPoolExecutor(workers) as pool:
            every = list(pool.map(one, range(first, first + count)))
        locked = [entry for entry in every if entry is not None]
        figures[f"seeds_unlocked_{tag}"] = len(every) - len(locked)
        if len(locked) < 2:
            raise measure.MeasureError(f"{tag}: fewer than two seeds locked")
        voltages = np.array([volts for _, volts, _ in locked])
        results = [result for _, _, result in locked]
        figures[f"seeds_off_band_{tag}"] = sum(seed_band != band for seed_band, _, _ in locked)

        # what is left of each seed's error against T after the secant is taken out by scaling to T
        line_delay = np.array([result[2] for result in results])
        scale = period * 1e12 / line_delay
        cells = np.array([result[0] for result in results]) * scale[:, None]
        tap5 = np.array([result[1] for result in results]) * scale
        hold_skew = np.array([result[3] for result in results])
        node_cells = np.array([result[4] for result in results]) * scale[:, None]
        buffers = np.array([result[5] for result in results])
        figures.update({f"band_{tag}": band, f"lock_vctrl_{tag}_v": vctrl, f"k_dl_{tag}_ps_per_v": slope,
                        f"seed_lock_vctrl_sigma_{tag}_mv": np.std(voltages, ddof=1) * 1e3})
        for k in range(10):
            figures[f"cell{k + 1}_sigma_{tag}_ps"] = np.std(cells[:, k], ddof=1)
        figures[f"cell_sigma_{tag}_ps"], figures[f"cell_sigma_{tag}_pct"] = cell_spread(cells, period)
        figures[f"tap5_sigma_{tag}_ps"] = np.std(tap5, ddof=1)
        figures[f"tap5_worst_{tag}_ps"] = float(np.max(np.abs(tap5 - np.mean(tap5))))
        figures[f"hold_skew_sigma_{tag}_ps"] = np.std(hold_skew, ddof=1)
        figures[f"node_cell_sigma_{tag}_ps"], figures[f"node_cell_sigma_{tag}_pct"] = cell_spread(node_cells, period)
        figures[f"tapbuf_sigma_{tag}_ps"] = float(np.sqrt(np.mean(np.var(buffers, axis=0, ddof=1))))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kwire", type=float, help="wire-load multiplier, for runs outside signoff")
    parser.add_argument("--crossing", choices=sorted(CROSSINGS), help="one of the corner crossings instead")
    parser.add_argument("--seeds", help="FIRST-LAST: cell and tap-5 delay sigma at the lock voltage instead")
    parser.add_argument("--check-1ps", action="store_true", help="also band 0's fast end at 1 ps steps, for the record")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    options = parser.parse_args()
    corner = corner_from(options)
    if options.seeds:
        first, last = (int(part) for part in options.seeds.split("-"))
        figures = seeds(corner, first, last - first + 1, options.workers)
        figures["cpu_s"] = sim.spent["cpu_seconds"]
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return
    fast_v = line.WINDOW[1]
    with ThreadPoolExecutor(options.workers) as pool:
        check = options.check_1ps and pool.submit(held_delay, corner, 0, fast_v, FAST_PERIOD[0], CHECK_STEP,
                                                  "dline_b0_fast_1ps", None, FAST_SETTLE_CYCLES, FAST_REACH)
        fast, slow = band_ends(corner, pool)

    ends = {band: (fast[band][0], slow[band][0]) for band in BANDS}
    points = sim.work_folder("dline") / "tuning_points.csv"
    points.write_text("band,vctrl_v,delay_ps\n" + "".join(
        f"{band},{volts:.4g},{delay * 1e12:.3f}\n" for band in BANDS
        for volts, delay in zip((fast_v, slow[band][2]), ends[band])))
    figures = line.band_figures(ends)
    for band in BANDS:
        figures[f"band{band}_fast_ps"] = ends[band][0] * 1e12
        figures[f"band{band}_slow_ps"] = ends[band][1] * 1e12
        figures[f"band{band}_slow_vctrl_v"] = slow[band][2]
    if check:
        fine, _ = check.result()
        figures["check_1ps_band0_fast_ps"] = fine * 1e12
        figures["check_1ps_shift_ps"] = (fine - ends[0][0]) * 1e12
    figures["kwire"] = corner.param("kwire")
    figures["devices"] = fast[0][1]
    figures["cpu_s"] = sim.spent["cpu_seconds"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        log(f"dline: {error}")
        sys.exit(1)
