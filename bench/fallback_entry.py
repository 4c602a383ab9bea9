#!/usr/bin/env python3
"""Fallback entry and exit at 80 % duty and 1.6 GHz on transistors, with the logic in d_cosim."""

import argparse
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rutil import cosim, line, measure, sim  # noqa: E402

DECK = "bench/fallback_entry.sp"
FIN_GHZ = 1.6
CODE = 6
BAND = 3
# The output's edges, not the largest step, set the cost here: 150 steps a cycle saved 11 % of the CPU of 200 and
# moved the output's edges by 1 ps at tt, and 100 stopped trap with a timestep too small at the first input edge.
# At ff 200 stopped it too, 3 ns into the run, so ff takes 400.
STEPS_PER_CYCLE = {"ff": 400}
DEFAULT_STEPS = 200

# Host timing, in input periods from the first input edge. The bus changes half a logic cycle before the logic
# edge that takes it, and the check against the measured clock allows an error of 1.5 periods.
FIRST_EDGE = 100e-12
RESET_RELEASE = 0.25
FIRST_LOGIC_EDGE = 1.1
HOST_SETUP = 2
LOGIC_PERIODS = 4
BUS_EDGE = 20e-12
HOST_MARGIN = 0.5

# Logic edges, counted from clk_div4's first rise after the reset release. DUTY, BAND and CTRL are taken at edges 3
# to 5 and HOLD is entered at edge 8. The reset code 3 is loaded first, so code 6 goes out with sel_load at edges 8
# and 9. The fallback write at edge 11 raises fb at 12 and pdn at 16. The auto write at edge 19 drops pdn at 20,
# and with rdy back within a cycle the sequencer presets band 0 from edge 26.
ACCESS_EDGE = 3
ENTER_EDGE = 11
LEAVE_EDGE = 19
STOP_EDGE = 27
PATH = ["WAIT_RDY", "HOLD", "FB_ENTER", "FALLBACK", "WAIT_RDY", "PRESET"]

# least number of output pulses at code 6 before fb rises
CODE_PULSES = 4
# Runts are pulses shorter than both sources' own pulses by more than the fallback duty tolerance, 3 % of T.
RUNT_TOLERANCE = 0.03
# an output edge follows a source edge if it lies within this of the source edge plus the path's median delay
FOLLOW_TOLERANCE = 10e-12

PROBES = ["clk_in", "clk_out", "clk_div4", "trk", "reff", "m", "fb", "pdn", "preset", "en", "rdy", "ld", "sel6",
          "ph0", "ph2", "ph10", "vctrl", "rdata7", "rdata6", "rdata5", "rdata4", "rdata3", "rdata2", "rdata1", "rdata0"]


def log(text):
    print(text, file=sys.stderr, flush=True)


def fallback_limits():
    """(min, max) of the fallback duty in %, from the limits file."""
    specs = tomllib.loads((sim.ROOT / "signoff/rutil.limits.toml").read_text())["spec"]
    found = [spec for spec in specs if spec["name"] == "fallback_duty"]
    if len(found) != 1:
        raise measure.MeasureError("no single fallback_duty row in the limits file")
    return float(found[0]["min"]), float(found[0]["max"])


# ---------------------------------------------------------------- measurements

def pulses(rises, falls):
    """Closed pulses of one wave as (start, end, level), level 1 for high. Edges must alternate."""
    edges = sorted([(float(moment), 1) for moment in rises] + [(float(moment), 0) for moment in falls])
    for (_, first), (_, second) in zip(edges, edges[1:]):
        if first == second:
            raise measure.MeasureError("two edges in the same direction follow each other")
    return [(start, end, level) for (start, level), (end, _) in zip(edges, edges[1:])]


def period_faults(boundaries, rises, falls):
    """(stuck, double): input periods with no rise or no fall, and periods with more than one rise."""
    boundaries = np.asarray(boundaries, float)
    if boundaries.size < 2 or np.any(np.diff(boundaries) <= 0):
        raise measure.MeasureError("fewer than two increasing period boundaries")
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    stuck = double = 0
    for start, end in zip(boundaries[:-1], boundaries[1:]):
        rose = np.count_nonzero((rises >= start) & (rises < end))
        fell = np.count_nonzero((falls >= start) & (falls < end))
        stuck += rose == 0 or fell == 0
        double += rose > 1
    return stuck, double


def runts(output, sources, period, tolerance=RUNT_TOLERANCE):
    """Output pulses shorter than the shortest pulse of the same level that any source makes within half a period
    of it, less tolerance times the period. A pulse with no source pulse of its level nearby is a runt too.
    Returns [(start, width, level, shortest source width or inf)]."""
    found = []
    for start, end, level in output:
        nearby = [source_end - source_start for pulses_of in sources
                  for source_start, source_end, source_level in pulses_of
                  if source_level == level and source_end > start - period / 2 and source_start < end + period / 2]
        shortest = min(nearby, default=np.inf)
        if end - start < shortest - tolerance * period:
            found.append((start, end - start, level, shortest))
    return found


def path_delay(output_edges, source_edges, start, end):
    """Median time from each source edge to the first output edge after it, over output edges in [start, end)."""
    output_edges, source_edges = np.asarray(output_edges, float), np.asarray(source_edges, float)
    chosen = output_edges[(output_edges >= start) & (output_edges < end)]
    place = np.searchsorted(source_edges, chosen) - 1
    if chosen.size == 0 or np.any(place < 0):
        raise measure.MeasureError("no output edge with a source edge before it")
    return float(np.median(chosen - source_edges[place]))


def first_follow(output, source, delays, end, tolerance=FOLLOW_TOLERANCE):
    """Time of the first output edge from which every output edge up to end matches a source edge of the same
    direction plus that direction's delay, and every such source edge has its output edge. output and source are
    (rises, falls), delays is (rise delay, fall delay). None if the last edge does not follow."""
    last_miss = -np.inf
    for outputs, sources, delay in zip(output, source, delays):
        outputs, sources = np.asarray(outputs, float), np.asarray(sources, float) + delay
        # both sides stop a tolerance short of the end, so an edge pair split by the end is not a miss
        outputs, sources = outputs[outputs < end - tolerance], sources[sources < end - tolerance]
        for edges, others in ((outputs, sources), (sources, outputs)):
            if edges.size == 0:
                continue
            distance = np.min(np.abs(edges[:, None] - others[None, :]), axis=1) if others.size else np.full(edges.size, np.inf)
            missed = edges[distance > tolerance]
            if missed.size:
                last_miss = max(last_miss, float(missed[-1]))
    every = np.sort(np.concatenate([np.asarray(edges, float) for edges in output]))
    every = every[(every > last_miss + tolerance) & (every < end)]
    return float(every[0]) if every.size else None


def high_share(rises, falls, high_at_start, start, end):
    """Share of [start, end) that a wave spends high, from its edges and its level at start."""
    if not end > start:
        raise measure.MeasureError("an empty window")
    edges = sorted([(float(moment), 1) for moment in rises if start < moment < end] +
                   [(float(moment), 0) for moment in falls if start < moment < end])
    level, since, high = int(high_at_start), start, 0.0
    for moment, new in edges:
        if new == level:
            raise measure.MeasureError("two edges in the same direction follow each other")
        high += (moment - since) * level
        level, since = new, moment
    high += (end - since) * level
    return high / (end - start)


def nearest_code(width, period, line_delay):
    """Duty code whose width off lock, T less the tap's delay (8 - code) D/10, lies nearest to width."""
    expected = {code: period - (8 - code) * line_delay / 10 for code in range(7)}
    return min(expected, key=lambda code: abs(expected[code] - width)), expected


def first_after(edges, moment, what):
    edges = np.asarray(edges, float)
    edges = edges[edges > moment]
    if edges.size == 0:
        raise measure.MeasureError(f"{what} after {moment * 1e9:.3f} ns never came")
    return float(edges[0])


# ---------------------------------------------------------------- run

def schedule_for(period):
    cycle = LOGIC_PERIODS * period
    first = FIRST_EDGE + FIRST_LOGIC_EDGE * period

    def edge(number):
        return first + (number - 1) * cycle

    def bus(number):
        return edge(number) - HOST_SETUP * period

    access, enter, leave = bus(ACCESS_EDGE), bus(ENTER_EDGE), bus(LEAVE_EDGE)
    return {"access": access, "enter": enter, "leave": leave, "stop": edge(STOP_EDGE) + 2 * period,
            "changes": [access, access + cycle, access + 2 * cycle, access + 3 * cycle, enter, enter + cycle,
                        leave, leave + cycle],
            "writes": [(access, access + 3 * cycle), (enter, enter + cycle), (leave, leave + cycle)]}


def deck_parameters(period, vctrl, step, schedule):
    return {"period": period, "first_edge": FIRST_EDGE, "release": FIRST_EDGE + RESET_RELEASE * period,
            "access": schedule["access"], "enter": schedule["enter"], "leave": schedule["leave"],
            "stop": schedule["stop"], "step": step, "edge": BUS_EDGE, "d2": CODE >> 2 & 1, "d1": CODE >> 1 & 1,
            "d0": CODE & 1, "b1": BAND >> 1, "b0": BAND & 1, "vstart": vctrl}


def logic_path(corner, period, waves, schedule):
    """Checks the bus against the logic clock and the sequencer's path read from STATUS, and returns STATUS.fb
    at each read."""
    half = corner.vdd / 2
    time_axis = waves["time"]
    clock = measure.crossings(time_axis, waves["clk_div4"], half)
    slack = cosim.margin(np.array(schedule["changes"]) + BUS_EDGE / 2, clock)
    if slack < HOST_MARGIN * period:
        raise measure.MeasureError(f"a host bus change lies {slack * 1e12:.0f} ps from a logic clock edge")

    # STATUS is read a period after each logic edge, outside the writes
    moments = clock + period
    moments = moments[moments < time_axis[-1]]
    for begin, end in schedule["writes"]:
        moments = moments[(moments < begin - BUS_EDGE) | (moments > end + 2 * BUS_EDGE)]
    states = cosim.bus(time_axis, [waves[f"rdata{bit}"] for bit in range(7, 3, -1)], moments, half)
    runs = cosim.state_runs(moments, states)
    log("logic: " + ", ".join(f"{name} from {moment * 1e9:.2f} ns" for moment, name in runs))
    path = [name for _, name in runs]
    if path != PATH:
        raise measure.MeasureError(f"the logic went {' '.join(path)}, not {' '.join(PATH)}")
    return cosim.levels(time_axis, waves["rdata2"], moments, half)


def figures(corner, period, waves, schedule):
    half = corner.vdd / 2
    time_axis = waves["time"]
    cycle = LOGIC_PERIODS * period
    stop = time_axis[-1]

    def edges(name, rising=True):
        return measure.crossings(time_axis, waves[name], half, rising)

    values = {}
    fb_read = logic_path(corner, period, waves, schedule)

    # the line off lock and code 6 on the output
    loaded = first_after(edges("sel6"), 0.0, "the retimer's load of code 6")
    fb_rise = first_after(edges("fb"), schedule["enter"], "fb's rise")
    ph0, ph2, ph10 = edges("ph0"), edges("ph2"), edges("ph10")
    ph0 = ph0[(ph0 > loaded) & (ph0 < fb_rise - period)]
    if ph0.size < 2:
        raise measure.MeasureError("fewer than two ph0 edges between the code's load and fb's rise")
    line_delay = float(np.mean(measure.next_after(ph10, ph0) - ph0))
    tap_delay = float(np.mean(measure.next_after(ph2, ph0) - ph0))
    if not 0 < line_delay < period:
        raise measure.MeasureError(f"the line's delay off lock reads {line_delay * 1e12:.0f} ps")
    rises, falls = edges("clk_out"), edges("clk_out", rising=False)
    coded = [(start, end) for start, end, level in pulses(rises, falls) if level and start > loaded and end < fb_rise]
    if len(coded) < CODE_PULSES:
        raise measure.MeasureError(f"{len(coded)} output pulses between the code's load and fb's rise")
    widths = np.array([end - start for start, end in coded[1:]])
    code, expected = nearest_code(float(np.mean(widths)), period, line_delay)
    if code != CODE:
        raise measure.MeasureError(f"the output ran at code {code}'s width before the entry, not code {CODE}'s")
    values |= {"line_delay_ps": line_delay * 1e12, "tap2_delay_ps": tap_delay * 1e12,
               "code_loaded_ns": loaded * 1e9, "code_high_ps": float(np.mean(widths)) * 1e12,
               "code_high_expected_ps": expected[CODE] * 1e12, "code_pulses": len(coded)}

    # entry and exit
    pdn_rise = first_after(edges("pdn"), schedule["enter"], "pdn's rise")
    pdn_fall = first_after(edges("pdn", rising=False), schedule["leave"], "pdn's fall")
    preset_rise = first_after(edges("preset"), schedule["leave"], "preset's rise")
    fb_falls = edges("fb", rising=False)
    values |= {"enter_write_ns": (schedule["enter"] + HOST_SETUP * period) * 1e9, "fb_rise_ns": fb_rise * 1e9,
               "pdn_rise_ns": pdn_rise * 1e9, "pdn_after_fb_cycles": (pdn_rise - fb_rise) / cycle,
               "exit_write_ns": (schedule["leave"] + HOST_SETUP * period) * 1e9, "pdn_fall_ns": pdn_fall * 1e9,
               "preset_rise_ns": preset_rise * 1e9, "fb_high_at_stop": int(waves["fb"][-1] > half
                                                                             and not np.any(fb_falls > fb_rise)),
               "status_fb_at_stop": int(fb_read[-1])}
    if preset_rise > stop - period:
        raise measure.MeasureError("the run stopped before the new search's preset was under way")

    # the output against the inverted input, whose median delay is taken while the line is down
    trk_rises, trk_falls = edges("trk"), edges("trk", rising=False)
    reff_rises, reff_falls = edges("reff"), edges("reff", rising=False)
    try:
        delays = (path_delay(rises, reff_rises, pdn_rise + period, pdn_fall),
                  path_delay(falls, reff_falls, pdn_rise + period, pdn_fall))
    except measure.MeasureError as error:
        log(f"no path delay from the inverted input to clk_out with the line down: {error}")
        follows = None
    else:
        follows = first_follow((rises, falls), (reff_rises, reff_falls), delays, stop)
        values |= {"reff_to_out_rise_ps": delays[0] * 1e12, "reff_to_out_fall_ps": delays[1] * 1e12}
    selected = edges("m")
    if np.any(selected > schedule["enter"]):
        values["switch_ns"] = first_after(selected, schedule["enter"], "the output buffer's select") * 1e9
    if follows is not None:
        values |= {"follows_ns": follows * 1e9, "follows_before_pdn_ns": (pdn_rise - follows) * 1e9}

    # every period and pulse after the code's load
    boundaries = edges("clk_in")
    boundaries = boundaries[boundaries >= loaded]
    stuck, double = period_faults(boundaries, rises, falls)
    output = [pulse for pulse in pulses(rises, falls) if pulse[0] >= loaded]
    sources = [pulses(trk_rises, trk_falls), pulses(reff_rises, reff_falls)]
    short = runts(output, sources, period)
    for start, width, level, shortest in short:
        log(f"runt: {'high' if level else 'low'} pulse of {width * 1e12:.1f} ps at {start * 1e9:.3f} ns, "
            f"sources' shortest {shortest * 1e12:.1f} ps")
    odd = []
    for start, end in zip(boundaries[:-1], boundaries[1:]):
        count = (np.count_nonzero((rises >= start) & (rises < end)), np.count_nonzero((falls >= start) & (falls < end)))
        if count == (1, 1):
            odd.append(None)
        elif odd and odd[-1] and odd[-1][2] == count:
            odd[-1][1] += 1
        else:
            odd.append([start, 1, count])
    for start, periods, count in filter(None, odd):
        log(f"{periods} periods from {start * 1e9:.3f} ns with {count[0]} rises and {count[1]} falls each")
    highs = [end - start for start, end, level in output if level]
    lows = [end - start for start, end, level in output if not level]

    # duty over whole input periods while the line is down
    inside = boundaries[(boundaries > pdn_rise + period) & (boundaries < pdn_fall)]
    if inside.size < 2:
        raise measure.MeasureError("less than one whole input period with the line down")
    high_at_start = np.interp(inside[0], time_axis, waves["clk_out"]) > half
    share = high_share(rises, falls, high_at_start, inside[0], inside[-1])
    values |= {"periods_checked": boundaries.size - 1, "stuck_periods": stuck, "runts": len(short),
               "double_rises": double, "min_high_ps": min(highs, default=np.nan) * 1e12,
               "min_low_ps": min(lows, default=np.nan) * 1e12, "fallback_duty_pct": share * 100}

    findings = []
    if stuck:
        findings.append(f"{stuck} input periods without a rise or a fall at clk_out")
    if short:
        findings.append(f"{len(short)} runt pulses")
    if double:
        findings.append(f"{double} periods with more than one rise")
    if follows is None or follows > pdn_rise:
        findings.append("clk_out did not follow the inverted input before pdn rose")
    if not values["fb_high_at_stop"]:
        findings.append("fb fell before the new search locked")
    low, high = fallback_limits()
    if not low <= share * 100 <= high:
        findings.append(f"fallback duty {share * 100:.1f} % outside {low:g} to {high:g} %")
    return values, findings


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--steps", type=int, help="largest time step as steps a period (200, and 400 at ff)")
    options = parser.parse_args()
    corner = sim.current_corner()
    period = 1e-9 / FIN_GHZ
    step = period / (options.steps or STEPS_PER_CYCLE.get(corner.process, DEFAULT_STEPS))
    # Band 3 at the window's fast end is about 250 ps (tt) to 100 ps (ss) shorter than T, so the taps are well off lock.
    vctrl = line.WINDOW[1]
    started = time.time()

    _, build_cpu = cosim.build(sim.work_folder("fallback_entry"))
    schedule = schedule_for(period)
    parameters = deck_parameters(period, vctrl, step, schedule)
    result = sim.run_deck("fallback_entry", DECK, corner, parameters, timeout_minutes=90)
    cosim.check_log(result.log, "fallback_entry")
    waves = measure.read_wrdata(result.folder / "fallback_entry.dat", PROBES)
    if waves["time"][-1] < schedule["stop"] - step:
        raise measure.MeasureError(f"the run ended at {waves['time'][-1] * 1e9:.3f} ns, before its stop")
    values, findings = figures(corner, period, waves, schedule)
    values |= {"start_vctrl_v": vctrl, "band": BAND, "code": CODE, "step_ps": step * 1e12, "devices": result.devices,
               "cpu_logic_build_s": build_cpu, "cpu_run_s": result.cpu_seconds}
    log(f"build and run took {time.time() - started:.0f} s of wall time")

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for finding in findings:
        print(f"finding: {finding}")
    print(f"findings = {len(findings)}")
    return 1 if findings else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, measure.MeasureError) as error:
        log(f"fallback_entry: {error}")
        sys.exit(1)
