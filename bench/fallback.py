#!/usr/bin/env python3
"""Fallback bench: output duty, delays and supply current of the analog top with the line powered down."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rutil import line, measure, netlist, sim  # noqa: E402

DECK = "bench/fallback.sp"
SEED = 1001
FREQUENCIES_GHZ = (1.6, 3.2)
STEPS_PER_CYCLE = 200

# The select latches in the first input high phase, but the powered-down line takes a while after the uic start to
# come to rest (at ss ph1 rose once at 1.8 ns while the cells' outputs were not yet held in power-down), so the
# output and supply are measured from SETTLE_TIME on, and any edge of ph0, ph1 or hold or any line node between the
# rails in that window fails the bench.
SETTLE_TIME = 2.5e-9
RUN_CYCLES = 7.6
MEASURED_CYCLES = 5
DRIFT_CYCLES = 4

LINE_TAPS = ["ph0", "ph1", "hold"]
LINE_NODES = [f"c{k}" for k in range(1, 11)]
PROBES = ["clk_in", "clk_out", "reff", "trk", "select", *LINE_TAPS, "idd", *LINE_NODES]


def tag_of(frequency_ghz):
    return f"{frequency_ghz:g}".replace(".", "p")


# ---------------------------------------------------------------- measurements

def select_time(time, select, level):
    """Moment at which the output buffer's select rises into fallback; it must not fall again."""
    rises = measure.crossings(time, select, level)
    falls = measure.crossings(time, select, level, rising=False)
    if rises.size == 0:
        stuck = "high" if select[-1] >= level else "low"
        raise measure.MeasureError(f"the fallback select never rose (it ends {stuck})")
    if falls.size and falls[-1] > rises[0]:
        raise measure.MeasureError(f"the fallback select fell again at {falls[-1] * 1e9:.4f} ns")
    return float(rises[0])


def fallback_cycles(in_rises, in_falls, out_rises, out_falls, period, start):
    """Each whole cycle from the first input fall after start: the output rises on the input's fall and falls on
    its next rise, both within a period. Returns (widths, rise delays, fall delays) as arrays in seconds."""
    in_rises, in_falls = np.sort(np.asarray(in_rises, float)), np.sort(np.asarray(in_falls, float))
    out_rises, out_falls = np.sort(np.asarray(out_rises, float)), np.sort(np.asarray(out_falls, float))
    launches = in_falls[in_falls >= start]
    if out_rises[out_rises >= start].size == 0 or out_falls[out_falls >= start].size == 0:
        raise measure.MeasureError("clk_out is stuck: no edge in both directions after the select settled")
    widths, rise_delays, fall_delays = [], [], []
    for fall, following in zip(launches[:-1], launches[1:]):
        moment = f"the input fall at {fall * 1e9:.4f} ns"
        rise = measure.next_after(out_rises, fall)
        if not rise < following:
            raise measure.MeasureError(f"no output rise between {moment} and the next")
        back = measure.next_after(in_rises, fall)
        if not back < following:
            raise measure.MeasureError(f"no input rise after {moment}")
        drop = measure.next_after(out_falls, rise)
        again = measure.next_after(out_rises, rise + 1e-15)
        if not drop <= np.nan_to_num(again, nan=np.inf):
            raise measure.MeasureError(f"the output rise after {moment} has no fall before its next rise")
        if not 0 <= drop - back < period:
            raise measure.MeasureError(f"the output fall after {moment} lies {(drop - back) * 1e12:.1f} ps from "
                                       f"the input rise")
        widths.append(drop - rise)
        rise_delays.append(rise - fall)
        fall_delays.append(drop - back)
    if not widths:
        raise measure.MeasureError("no whole input cycle after the select settled")
    return np.array(widths), np.array(rise_delays), np.array(fall_delays)


def mean_current(time, current, start, end):
    """Mean current drawn from a supply (the source's own current is negative when it delivers)."""
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError("no supply samples in the measured cycles")
    return float(-np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]))


def line_edges(time, waves, start, end, level):
    """Edges of ph0, ph1 and hold, both ways, in [start, end]."""
    return sum(int(np.count_nonzero((edges >= start) & (edges <= end)))
               for net in LINE_TAPS for rising in (True, False)
               for edges in [measure.crossings(time, waves[net], level, rising)])


def floating_nodes(time, waves, start, end, vdd):
    """Line nodes c1 to c10 that lie between 10 % and 90 % of the supply anywhere in [start, end]. A powered-down
    cell drives neither way, so such a node sits where leakage has taken it and the tap buffer on it conducts."""
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise measure.MeasureError("no samples in the measured cycles")
    return sum(int(np.any((waves[node][inside] > 0.1 * vdd) & (waves[node][inside] < 0.9 * vdd)))
               for node in LINE_NODES)


def current_drift(time, current, first, period, cycles):
    """Mean current over the last DRIFT_CYCLES of cycles whole cycles from first, less that over the first
    DRIFT_CYCLES. Both spans hold one divider cycle, so the divider's own pattern cancels."""
    if cycles < DRIFT_CYCLES:
        raise measure.MeasureError(f"{cycles} cycles measured, {DRIFT_CYCLES} needed for the current's drift")
    early = mean_current(time, current, first, first + DRIFT_CYCLES * period)
    late = mean_current(time, current, first + (cycles - DRIFT_CYCLES) * period, first + cycles * period)
    return late - early


def check_settled(found, floating=None):
    """Fails, naming every frequency, where the line moved in the measured window or a line node was left
    between the rails there."""
    moved = {tag: edges for tag, edges in found.items() if edges != 0}
    if moved:
        listed = ", ".join(f"{edges} at {tag}" for tag, edges in moved.items())
        raise measure.MeasureError(f"the powered-down line has edges of ph0, ph1 or hold in the measured window "
                                   f"({listed}), so it has not settled by {SETTLE_TIME * 1e9:g} ns")
    loose = {tag: count for tag, count in (floating or {}).items() if count != 0}
    if loose:
        listed = ", ".join(f"{count} at {tag}" for tag, count in loose.items())
        raise measure.MeasureError(f"line nodes between the rails in the measured window ({listed}): the powered-down "
                                   f"line is not held")


def worst_duty(duties):
    """(key, duty in %) of the duty furthest from 50 %; the first key given wins a tie."""
    if not duties:
        raise measure.MeasureError("no duty to judge")
    key = max(duties, key=lambda name: abs(duties[name] - 50))
    return key, duties[key]


def figures(waves, period, vdd, settle=SETTLE_TIME):
    """Figures of one run from its waveforms, all in the row's units, over the whole cycles from settle on."""
    time, half = waves["time"], vdd / 2
    switched = select_time(time, waves["select"], half)
    in_rises = measure.crossings(time, waves["clk_in"], half)
    in_falls = measure.crossings(time, waves["clk_in"], half, rising=False)
    out_rises = measure.crossings(time, waves["clk_out"], half)
    out_falls = measure.crossings(time, waves["clk_out"], half, rising=False)
    start = max(switched + period, settle)
    widths, rise_delays, fall_delays = fallback_cycles(in_rises, in_falls, out_rises, out_falls, period, start)
    if widths.size < MEASURED_CYCLES:
        raise measure.MeasureError(f"only {widths.size} whole cycles after the select and the line settled, "
                                   f"{MEASURED_CYCLES} needed")
    first = in_falls[in_falls >= start][0]
    end = first + widths.size * period
    current = mean_current(time, waves["idd"], first, end)
    return {
        "duty_pct": 100 * float(np.mean(widths)) / period,
        "duty_spread_pct": 100 * float(np.ptp(widths)) / period,
        "rise_delay_ps": 1e12 * float(np.mean(rise_delays)),
        "fall_delay_ps": 1e12 * float(np.mean(fall_delays)),
        "power_mw": 1e3 * current * vdd,
        "idd_ua": 1e6 * current,
        "idd_drift_ua": 1e6 * current_drift(time, waves["idd"], first, period, widths.size),
        "line_edges": line_edges(time, waves, first, end, half),
        "line_floating": floating_nodes(time, waves, first, end, vdd),
        "window_ns": 1e9 * float(first),
        "select_ns": 1e9 * switched,
        "cycles": int(widths.size),
    }


# ---------------------------------------------------------------- runs

def run(corner, frequency_ghz, step=None):
    """(figures, CPU seconds) of the deck at one frequency, with the bench's seed."""
    period = 1e-9 / frequency_ghz
    step = step or line.step_for(period, STEPS_PER_CYCLE)
    parameters = {"period": period, "tstep": step, "tstop": SETTLE_TIME + RUN_CYCLES * period}
    result = sim.run_deck(f"fallback_{corner.name}_{tag_of(frequency_ghz)}", DECK, corner, parameters, seed=SEED)
    waves = measure.read_wrdata(result.folder / "fallback.dat", PROBES)
    found = figures(waves, period, corner.vdd)
    found |= {"devices": result.devices, "step_ps": 1e12 * step}
    return found, result.cpu_seconds


def frequencies():
    given = os.environ.get("SIGNOFF_FIN")
    return [float(given)] if given else list(FREQUENCIES_GHZ)


def tagged(name, tag):
    """A figure's name with the frequency tag put before its unit."""
    stem, _, unit = name.rpartition("_")
    return f"{stem}_{tag}_{unit}" if unit in ("pct", "ps", "mw", "ua", "ns", "s") else f"{name}_{tag}"


def show(name, value):
    print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-ps", type=float, help="fixed time step instead of a 200th of the period")
    options = parser.parse_args()
    corner = sim.current_corner()
    step = options.step_ps * 1e-12 if options.step_ps else None
    fins = frequencies()

    def one(frequency_ghz):
        try:
            return run(corner, frequency_ghz, step)
        except (sim.SimulationError, measure.MeasureError, netlist.NetlistError) as error:
            return error

    with ThreadPoolExecutor(len(fins)) as pool:
        outcomes = dict(zip(fins, pool.map(one, fins)))

    # a failed frequency is printed as such, and the bench still fails once the others are out
    duties = {}
    for frequency_ghz in fins:
        tag, outcome = tag_of(frequency_ghz), outcomes[frequency_ghz]
        if isinstance(outcome, Exception):
            print(f"failed_{tag}: {outcome}", flush=True)
            continue
        found, seconds = outcome
        duties[frequency_ghz] = found["duty_pct"]
        for name, value in (found | {"cpu_s": seconds}).items():
            if name != "cpu_s" or len(fins) > 1:
                show(name if len(fins) == 1 else tagged(name, tag), value)

    failed = [frequency_ghz for frequency_ghz in fins if isinstance(outcomes[frequency_ghz], Exception)]
    if failed:
        show("cpu_s", sim.spent["cpu_seconds"])
        raise outcomes[failed[0]]
    if len(fins) > 1:
        worst, duty = worst_duty(duties)
        show("duty_pct", duty)
        show("duty_fin_ghz", worst)
        show("power_mw", max(outcomes[frequency_ghz][0]["power_mw"] for frequency_ghz in fins))
    show("cpu_s", sim.spent["cpu_seconds"])
    check_settled({tag_of(frequency_ghz): outcomes[frequency_ghz][0]["line_edges"] for frequency_ghz in fins},
                  {tag_of(frequency_ghz): outcomes[frequency_ghz][0]["line_floating"] for frequency_ghz in fins})


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"fallback: {error}", file=sys.stderr)
        sys.exit(1)
