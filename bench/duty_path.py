#!/usr/bin/env python3
"""Duty path at forced lock voltage, and its set and hold stages alone over mismatch seeds."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rutil import decks, measure, netlist, sim  # noqa: E402

import duty  # noqa: E402

FREQUENCIES = {"1p6": 1.6e9, "3p2": 3.2e9}
CODES = range(7)
WORKERS = 2
STEPS_PER_CYCLE = 200

# code schedule, in input cycles
# Code 0 lands while no select is held, so the retimer has to load it without a trk edge. It is measured once
# the line has settled, at least SETTLE_CYCLES and twice the control bias's settling time after the start.
SETTLE_CYCLES = 8
FIRST_CODE_CYCLE = 2
CHANGE_PHASE = 0.37

# load request as the logic sends it: sel moves, ld rises one logic cycle later for two, and sel then stays for one
# more, so a code lasts four logic cycles
LOGIC_CYCLE = 4
LOAD_DELAY = LOGIC_CYCLE
LOAD_CYCLES = 2 * LOGIC_CYCLE
CYCLES_PER_CODE = 4 * LOGIC_CYCLE

# Codes 0 to 6 in turn, then the widest tap steps between codes 0 and 6, and code 0 to 1 again, which lost a pulse
# while the retimer loaded in every hold.
# Each change after the first moves its sel_in edge a tenth of a period later, so the ten sweep one whole period.
SEQUENCE = (0, 1, 2, 3, 4, 5, 6, 0, 6, 0, 1)
SWEEP_STEPS = 10
SHORT_RUN_CYCLES = 14
CLOCK_DELAY = 100.2e-12

TOP = ("xrutil clk_in clk_out clk_div4 rstn en preset pdn fb b0 b1 sel_in6 sel_in5 sel_in4 sel_in3 sel_in2 sel_in1 "
       "sel_in0 ld early late harm vlo vhi clk_ok rdy vdd vss rutil_analog\n")
PROBES = [f"ph{k}" for k in range(11)] + ["hold", "set", "rst", "trk", "clk_out"] + [f"sel{bit}" for bit in CODES]


def settle_cycles(period):
    return max(SETTLE_CYCLES, duty.line_start_cycles(period))


def change_cycles(period):
    """Time of each sel_in change in input cycles, its phase included."""
    start = settle_cycles(period) + 2
    later = [start + CYCLES_PER_CODE * index + index / SWEEP_STEPS for index in range(len(SEQUENCE) - 1)]
    return [FIRST_CODE_CYCLE + CHANGE_PHASE] + later


def schedule_of(period):
    return list(zip(change_cycles(period), SEQUENCE))


def select_levels(schedule, period, load=True):
    """PWL text for each sel_in bit from (cycle, code) steps, every bit low before the first. With load, ld pulses
    after each step as the logic drives it, else it stays high and the retimer loads in every hold."""
    levels = {}
    for bit in CODES:
        points, level = ["0 0"], 0
        for cycle, code in schedule:
            new = int(code == bit)
            when = cycle * period
            points += [f"{when:.6g} {{{level}*vdd}}", f"{when + 10e-12:.6g} {{{new}*vdd}}"]
            level = new
        levels[f"sel_in{bit}"] = " ".join(points)
    if not load:
        levels["ld"] = 1
        return levels
    points = ["0 0"]
    for cycle, _ in schedule:
        for start, low, high in ((cycle + LOAD_DELAY, 0, 1), (cycle + LOAD_DELAY + LOAD_CYCLES, 1, 0)):
            points += [f"{start * period:.6g} {{{low}*vdd}}", f"{start * period + 10e-12:.6g} {{{high}*vdd}}"]
    levels["ld"] = " ".join(points)
    return levels


# ---------------------------------------------------------------- whole path at forced lock voltage

def deck(band, vctrl, period, input_duty, schedule, stop, load):
    levels = {"b0": band & 1, "b1": band >> 1, "pdn": 0, "en": 0, "preset": 0, "fb": 0, "rstn": 1}
    levels.update(select_levels(schedule, period, load))
    step = period / STEPS_PER_CYCLE
    probes = " ".join("v(clk_out)" if probe == "clk_out" else f"v(xrutil.{probe})" for probe in PROBES)
    return (decks.supplies() + "vddc vddc 0 {vdd}\n" +
            decks.clock("clk_in", period, delay=CLOCK_DELAY, duty=input_duty) + decks.codes(levels, "vddc") +
            TOP + "cload clk_out 0 20f\n" + f"vforce xrutil.vctrl 0 {vctrl:.6g}\n" +
            f".tran {step:.4g} {stop:.6g} 0 {step:.4g} uic\n.control\nrun\nwrdata path.dat {probes}\n.endc\n")


def transient(name, corner, band, vctrl, period, input_duty, schedule, cycles, load):
    result = sim.run(name, deck(band, vctrl, period, input_duty, schedule, cycles * period, load), corner)
    waves = measure.read_wrdata(result.folder / "path.dat", PROBES)
    half = corner.vdd / 2
    edges = {probe: measure.crossings(waves["time"], waves[probe], half) for probe in PROBES}
    edges["clk_out_fall"] = measure.crossings(waves["time"], waves["clk_out"], half, rising=False)
    edges["sel_falls"] = {bit: measure.crossings(waves["time"], waves[f"sel{bit}"], half, rising=False) for bit in CODES}
    return result, edges


def code_windows(boundaries, period):
    """(code, start, end) of the third period after each load request rises, the first code's after the settling.
    An ld that rises late in a short track is only taken in the next one, and the select loaded in the hold after
    it sets the pulse after that."""
    first = (settle_cycles(period) - 2 + CHANGE_PHASE) * period
    return [(code, *duty.settled_interval(boundaries, max((cycle + LOAD_DELAY + 1) * period, first if index == 0 else 0)))
            for index, (cycle, code) in enumerate(schedule_of(period))]


def select_margin(edges, period):
    """Least time from a settled select to the next rst edge over the code changes: (margin, old code, new code)."""
    margins = [(duty.select_margin(edges[f"sel{new}"], edges["sel_falls"][old], edges["rst"], cycle * period), old, new)
               for old, new, cycle in zip(SEQUENCE[:-1], SEQUENCE[1:], change_cycles(period)[1:])]
    return min(margins)


def span_failures(boundaries, rises, falls, start, end, low, high):
    """Over the periods from the one holding start to the one ending at end: the number without exactly one rise
    and one fall, and every pulse rising in them whose width lies outside [low, high] (nan for a pulse with no
    fall before the next rise)."""
    boundaries = np.asarray(boundaries, float)
    first = int(np.searchsorted(boundaries, start, side="right")) - 1
    last = int(np.searchsorted(boundaries, end - 1e-15))
    if first < 0 or last >= boundaries.size or last <= first:
        raise measure.MeasureError(f"the span {start * 1e9:.4f} to {end * 1e9:.4f} ns lies outside the checked periods")
    span = boundaries[first:last + 1]
    bad = duty.bad_periods(span, rises, falls)
    rises, falls = np.sort(np.asarray(rises, float)), np.sort(np.asarray(falls, float))
    chosen = rises[(rises >= span[0]) & (rises < span[-1])]
    following = measure.next_after(falls, chosen)
    later = measure.next_after(rises, chosen + 1e-15)
    widths = np.where(following < np.nan_to_num(later, nan=np.inf), following - chosen, np.nan)
    return bad, [float(width) for width in widths if not low <= width <= high]


def sweep_figures(tag, period, edges, boundaries, windows):
    """Each change from its sel_in edge to the new code's settled period: bad periods and pulses outside the two
    codes' settled widths, widened by the duty bench's tolerance."""
    rises, falls = edges["clk_out"], edges["clk_out_fall"]
    settled = {}
    for code, start, end in windows:
        settled.setdefault(code, []).extend(duty.pulse_widths(rises, falls, start, end)[1])
    widths = {code: float(np.median(values)) for code, values in settled.items()}
    tolerance = duty.WIDTH_TOLERANCE * period

    figures, bad_total, outside_total = {}, 0, 0
    changes = zip(SEQUENCE[:-1], SEQUENCE[1:], change_cycles(period)[1:], windows[1:])
    for index, (old, new, cycle, (_, _, end)) in enumerate(changes):
        low = min(widths[old], widths[new]) - tolerance
        high = max(widths[old], widths[new]) + tolerance
        bad, outside = span_failures(boundaries, rises, falls, cycle * period, end, low, high)
        shares = ", ".join("no fall" if np.isnan(width) else f"{100 * width / period:.2f} %" for width in outside)
        figures[f"sweep_{tag}_change{index + 1}"] = (f"code {old} to {new}, sel_in phase {cycle % 1:.1f} T, "
                                                    f"bad periods {bad}, pulses out of range {len(outside)}"
                                                    + (f" ({shares})" if outside else ""))
        bad_total += bad
        outside_total += len(outside)
    figures[f"sweep_bad_periods_{tag}"] = bad_total
    figures[f"sweep_pulses_out_of_range_{tag}"] = outside_total
    return figures


def stepping_cycles(period):
    return change_cycles(period)[-1] + LOAD_DELAY + 5.2


def stepping_figures(tag, period, edges):
    figures = {}
    stop = (stepping_cycles(period) - 0.2) * period
    boundaries = duty.period_boundaries(edges["rst"], edges["clk_out_fall"], period, settle_cycles(period) * period / 2,
                                        stop)
    figures[f"bad_periods_{tag}"] = duty.bad_periods(boundaries, edges["clk_out"], edges["clk_out_fall"])
    every = code_windows(boundaries, period)
    windows = every[:len(CODES)]

    errors = {}
    for code, (value, error) in duty.duty_errors(edges["clk_out"], edges["clk_out_fall"], period, windows).items():
        figures[f"duty_code{code}_{tag}_pct"] = 100 * value
        errors[code] = 100 * error
    figures[f"duty_err_max_{tag}_pct"] = max(errors.values())

    taps = list(range(1, 11))
    cells = {}
    for code in (0, 6):
        _, start, end = windows[code]
        delays = duty.tap_delays(edges["ph0"], [edges[f"ph{k}"] for k in taps], period, start, end, taps)
        cells[code] = np.diff([0.0] + [delays[k] for k in taps])
        for cell, value in enumerate(cells[code], start=1):
            figures[f"cell{cell}_delay_code{code}_{tag}_ps"] = 1e12 * value
    figures[f"cell_delay_change_max_{tag}_ps"] = 1e12 * float(np.max(np.abs(cells[6] - cells[0])))
    figures[f"line_error_{tag}_ps"] = 1e12 * (delays[10] - period)

    skews = []
    for code, start, end in windows:
        value = duty.skew(edges["set"], edges["rst"], duty.tap(code) * period / 10, start, end)
        figures[f"skew_code{code}_{tag}_ps"] = 1e12 * value
        skews.append(abs(value))
    figures[f"skew_max_{tag}_ps"] = 1e12 * max(skews)

    margin, old, new = select_margin(edges, period)
    figures[f"select_margin_{tag}_ps"] = 1e12 * margin
    figures[f"select_margin_change_{tag}"] = f"{old} to {new}"
    figures.update(sweep_figures(tag, period, edges, boundaries, every))
    return figures


def short_figures(name, period, edges):
    boundaries = duty.period_boundaries(edges["rst"], edges["clk_out_fall"], period, settle_cycles(period) * period,
                                        (settle_cycles(period) + SHORT_RUN_CYCLES - 1) * period)
    return {name: duty.bad_periods(boundaries, edges["clk_out"], edges["clk_out_fall"])}


def forced(corner):
    figures = {}
    table, _ = duty.bias_table(corner, None, "path_bias")
    with ThreadPoolExecutor(duty.WORKERS) as pool:
        locks = {tag: pool.submit(duty.lock_point, corner, 1 / frequency, None, table, tag)
                 for tag, frequency in FREQUENCIES.items()}
        locks = {tag: job.result()[:3] for tag, job in locks.items()}

    runs = []
    for tag in FREQUENCIES:
        period = 1 / FREQUENCIES[tag]
        band, vctrl, check = locks[tag]
        figures[f"band_{tag}"] = band
        figures[f"lock_vctrl_{tag}_mv"] = 1e3 * vctrl
        figures[f"lock_error_{tag}_ps"] = check
        runs.insert(0, (f"path_steps_{tag}", tag, 0.5, schedule_of(period), stepping_cycles(period), True))
        for input_duty in (0.48, 0.52):
            runs.append((f"path_code3_{round(100 * input_duty)}_{tag}", tag, input_duty, [(CHANGE_PHASE, 3)],
                         settle_cycles(period) + SHORT_RUN_CYCLES, False))

    # the long stepping runs go first
    def one(run):
        name, tag, input_duty, schedule, cycles, load = run
        band, vctrl, _ = locks[tag]
        return run, transient(name, corner, band, vctrl, 1 / FREQUENCIES[tag], input_duty, schedule, cycles, load)

    with ThreadPoolExecutor(duty.WORKERS) as pool:
        for (name, tag, input_duty, _, _, _), (result, edges) in pool.map(one, runs):
            period = 1 / FREQUENCIES[tag]
            if name.startswith("path_steps"):
                figures.update(stepping_figures(tag, period, edges))
                figures[f"transient_cpu_{tag}_s"] = result.cpu_seconds
                figures[f"transient_devices_{tag}"] = result.devices
            else:
                figures.update(short_figures(f"bad_periods_code3_duty{round(100 * input_duty)}_{tag}", period, edges))
    figures["cpu_s"] = sim.spent["cpu_seconds"]
    return figures


# ---------------------------------------------------------------- set and hold stages over seeds

# The taps and the hold edge come from clock sources through tap buffers, so only the mux, dummy mux, combiner
# and output buffer stand between the measured edges. Instance names are the analog top's, so each device gets
# the offset it has there.
STAGE_PERIOD = 1 / 3.2e9
STAGE_SETTLE = 3
STAGE_CYCLES_PER_CODE = 3
STAGE_PROBES = [f"ph{k}" for k in range(2, 9)] + ["hold", "set", "rst", "clk_out"]


def stage_deck(stop):
    period = STAGE_PERIOD
    step = period / STEPS_PER_CYCLE
    schedule = [(STAGE_SETTLE - 1 + STAGE_CYCLES_PER_CODE * index + CHANGE_PHASE, code)
                for index, code in enumerate(CODES)]
    levels = select_levels(schedule, period, load=False)
    lines = [decks.supplies(), "vddc vddc 0 {vdd}\n", decks.codes({**levels, "fb": 0}, "vddc")]
    for k in range(2, 9):
        lines.append(decks.clock(f"tap{k}", period, delay=CLOCK_DELAY + k * period / 10, name=f"tap{k}"))
        lines.append(f"xdrive{k} tap{k} ph{k} vdd vss rutil_tapbuf\n")
    lines.append(decks.clock("holdsrc", period, delay=CLOCK_DELAY, name="hold"))
    lines.append("xdrivehold holdsrc hold vdd vss rutil_tapbuf\n")
    lines.append(decks.clock("reffsrc", period, delay=CLOCK_DELAY, name="reff"))
    lines.append("xselsync sel_in6 sel_in5 sel_in4 sel_in3 sel_in2 sel_in1 sel_in0 ld trk sel6 sel5 sel4 sel3 sel2 sel1 sel0 vdd vss rutil_selsync\n"
                 "xtapmux ph2 ph3 ph4 ph5 ph6 ph7 ph8 sel6 sel5 sel4 sel3 sel2 sel1 sel0 set vdd vss rutil_tapmux\n"
                 "xdummymux hold rst vdd vss rutil_dummymux\n"
                 "xcomb set rst trk vdd vss rutil_comb\n"
                 "xoutbuf trk reffsrc fb clk_out vdd vss rutil_outbuf\n"
                 "cload clk_out 0 20f\n")
    lines.append(f".tran {step:.4g} {stop:.6g} 0 {step:.4g} uic\n.control\nrun\n"
                 f"wrdata stages.dat {' '.join(f'v({probe})' for probe in STAGE_PROBES)}\n.endc\n")
    return "".join(lines), schedule


def stage_figures(corner, seed):
    """Per code: the duty error that the stages alone add (rst-to-fall less tap-to-rise) and the skew they add at
    the combiner inputs (tap-to-set less hold-to-rst), both in seconds."""
    period = STAGE_PERIOD
    cycles = STAGE_SETTLE + STAGE_CYCLES_PER_CODE * len(CODES)
    text, schedule = stage_deck(cycles * period)
    label = "nominal" if seed is None else seed
    result = sim.run(f"stages_{label}", text, corner, seed)
    waves = measure.read_wrdata(result.folder / "stages.dat", STAGE_PROBES)
    half = corner.vdd / 2
    edges = {probe: measure.crossings(waves["time"], waves[probe], half) for probe in STAGE_PROBES}
    falls = measure.crossings(waves["time"], waves["clk_out"], half, rising=False)
    boundaries = duty.period_boundaries(edges["rst"], falls, period, period, cycles * period)
    first, _ = duty.settled_interval(boundaries, schedule[0][0] * period)
    checked = boundaries[boundaries >= first]
    found = {"bad_periods": duty.bad_periods(checked, edges["clk_out"], falls), "cpu": result.cpu_seconds}
    for cycle, code in schedule:
        start, end = duty.settled_interval(boundaries, cycle * period)
        rises, widths = duty.pulse_widths(edges["clk_out"], falls, start, end)
        tap = edges[f"ph{duty.tap(code)}"]
        launched = tap[np.searchsorted(tap, rises[0]) - 1]
        hold = measure.next_after(edges["hold"], launched)
        set_delay = rises[0] - launched
        rst_delay = rises[0] + widths[0] - measure.next_after(edges["hold"], rises[0])
        set_edge = measure.next_after(edges["set"], launched)
        rst_edge = measure.next_after(edges["rst"], hold)
        found[code] = (float(rst_delay - set_delay), float((set_edge - launched) - (rst_edge - hold)))
    return found


def stages(corner, seeds):
    nominal = stage_figures(corner, None)
    with ThreadPoolExecutor(duty.WORKERS) as pool:
        found = dict(zip(seeds, pool.map(lambda seed: stage_figures(corner, seed), seeds)))
    figures = {"stage_bad_periods": sum(found[seed]["bad_periods"] for seed in seeds) + nominal["bad_periods"]}
    for code in CODES:
        figures[f"stage_duty_nominal_code{code}_ps"] = 1e12 * nominal[code][0]
        figures[f"stage_skew_nominal_code{code}_ps"] = 1e12 * nominal[code][1]
    errors = np.array([[found[seed][code][0] - nominal[code][0] for code in CODES] for seed in seeds]) * 1e12
    skews = np.array([[found[seed][code][1] for code in CODES] for seed in seeds]) * 1e12
    for index, seed in enumerate(seeds):
        figures[f"stage_duty_seed{seed}_worst_ps"] = float(errors[index][np.argmax(np.abs(errors[index]))])
    figures["stage_duty_sigma_ps"] = float(np.std(errors, ddof=1))
    figures["stage_duty_worst_ps"] = float(np.max(np.abs(errors)))
    figures["stage_skew_sigma_ps"] = float(np.std(skews, ddof=1))
    figures["stage_cpu_s"] = nominal["cpu"] + sum(found[seed]["cpu"] for seed in seeds)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stages", metavar="FIRST-LAST", help="the set and hold stages alone over these seeds")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    options = parser.parse_args()
    duty.WORKERS = options.workers
    corner = sim.current_corner()
    if options.stages:
        first, last = (int(part) for part in options.stages.split("-"))
        figures = stages(corner, list(range(first, last + 1)))
    else:
        figures = forced(corner)
    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"duty_path: {error}", file=sys.stderr)
        sys.exit(1)
