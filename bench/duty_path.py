#!/usr/bin/env python3
"""Duty path at forced lock voltage, its line's systematic terms, a duty write's time from the load request to the
output, and its set and hold stages alone over mismatch seeds."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rutil import decks, line, measure, netlist, sim  # noqa: E402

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

# codes alone, in input cycles
# The bias starts from the bias table, so the line settles in a few cycles. Code 0 is held from the start, and each
# later code for CODE_CYCLES; a code counts from the second period after its change, and its last period is left
# out because the next change lands in it.
CODES_SETTLE_CYCLES = 6
CODE_CYCLES = 4

TOP = ("xrutil clk_in clk_out clk_div4 rstn en preset pdn fb b0 b1 sel_in6 sel_in5 sel_in4 sel_in3 sel_in2 sel_in1 "
       "sel_in0 ld early late harm vlo vhi clk_ok rdy vdd vss rutil_analog\n")
LINE_NODES = [f"c{k}" for k in range(11)] + ["ch"]
PROBES = ([f"ph{k}" for k in range(11)] + ["hold", "set", "rst", "trk", "clk_out"] + [f"sel{bit}" for bit in CODES] +
          LINE_NODES)

# tap buffers whose delay enters the duty, by output and input
TAP_BUFFERS = {"ph0": "c0", "ph2": "c2", "ph10": "c10", "hold": "ch"}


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

def probe_path(probe):
    if probe in ("clk_in", "clk_out", "ld"):
        return f"v({probe})"
    return f"v(xrutil.xline.{probe})" if probe in LINE_NODES else f"v(xrutil.{probe})"


def deck(band, vctrl, period, input_duty, schedule, stop, load, initial="", probes=PROBES):
    levels = {"b0": band & 1, "b1": band >> 1, "pdn": 0, "en": 0, "preset": 0, "fb": 0, "rstn": 1}
    levels.update(select_levels(schedule, period, load))
    # Capped at 2.5 ps as in the other benches: at T/200, 3.125 ps at 1.6 GHz, the run at ff stopped with a
    # timestep too small on clk_in.
    step = line.step_for(period, STEPS_PER_CYCLE)
    probes = " ".join(probe_path(probe) for probe in probes)
    return (decks.supplies() + "vddc vddc 0 {vdd}\n" +
            decks.clock("clk_in", period, delay=CLOCK_DELAY, duty=input_duty) + decks.codes(levels, "vddc") +
            TOP + "cload clk_out 0 20f\n" + f"vforce xrutil.vctrl 0 {vctrl:.6g}\n" + initial +
            f".tran {step:.4g} {stop:.6g} 0 {step:.4g} uic\n.control\nrun\nwrdata path.dat {probes}\n.endc\n")


def transient(name, corner, band, vctrl, period, input_duty, schedule, cycles, load, initial="", probes=PROBES):
    result = sim.run(name, deck(band, vctrl, period, input_duty, schedule, cycles * period, load, initial, probes),
                     corner)
    waves = measure.read_wrdata(result.folder / "path.dat", probes)
    half = corner.vdd / 2
    edges = {probe: measure.crossings(waves["time"], waves[probe], half) for probe in probes}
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


def chain_delays(chain, start, end, limit):
    """Mean delay of each stage of a chain, given as the rising edges of its nodes in order: every edge of the first
    node in [start, end) is followed to the next edge of each node in turn, which must come within limit."""
    first = np.asarray(chain[0], float)
    moments = first[(first >= start) & (first < end)]
    if moments.size == 0:
        raise measure.MeasureError(f"no edge of the chain's input between {start * 1e9:.4f} and {end * 1e9:.4f} ns")
    delays = []
    for stage, edges in enumerate(chain[1:], start=1):
        following = measure.next_after(np.sort(np.asarray(edges, float)), moments)
        delay = following - moments
        if not np.all((delay > 0) & (delay < limit)):
            raise measure.MeasureError(f"stage {stage} of the chain has an edge with no output edge within "
                                       f"{limit * 1e12:.1f} ps")
        delays.append(float(np.mean(delay)))
        moments = following
    return delays


def line_systematics(edges, period, start, end):
    """The line's systematic terms in seconds, from the rising edges in [start, end): delta, cell 1's delay (c0 to
    c1) less the mean of cells 2 to 9, each tap buffer's delay, and their differences."""
    cells = chain_delays([edges[f"c{k}"] for k in range(11)], start, end, period / 5)
    found = {"cell1_delay": cells[0], "cell_delay_mean": float(np.mean(cells[1:9]))}
    found["delta"] = found["cell1_delay"] - found["cell_delay_mean"]
    for output, node in TAP_BUFFERS.items():
        found[f"tapbuf_{output}"] = chain_delays([edges[node], edges[output]], start, end, period / 5)[0]

    # dtb as the design review defines it, then the two pairs with matched loads, which set the duty
    found["dtb"] = found["tapbuf_ph2"] - found["tapbuf_ph0"]
    found["dtb_pfd"] = found["tapbuf_ph10"] - found["tapbuf_ph0"]
    found["dtb_mux"] = found["tapbuf_ph2"] - found["tapbuf_hold"]
    return found


def code_figures(tag, period, edges, windows):
    """Each code's mean duty, the worst error against the nominal duty and its code, and each code's set against
    rst skew, over the (code, start, end) windows. The systematic terms are taken over the span of the windows."""
    figures, errors = {}, {}
    for code, (value, error) in duty.duty_errors(edges["clk_out"], edges["clk_out_fall"], period, windows).items():
        figures[f"duty_code{code}_{tag}_pct"] = 100 * value
        errors[code] = error
    code, error = duty.worst_code(errors)
    figures[f"duty_err_max_{tag}_pct"] = 100 * error
    figures[f"duty_err_max_{tag}_ps"] = 1e12 * error * period
    figures[f"duty_err_max_code_{tag}"] = code

    start, end = min(window[1] for window in windows), max(window[2] for window in windows)
    for name, value in line_systematics(edges, period, start, end).items():
        figures[f"{name}_{tag}_ps"] = 1e12 * value

    skews = []
    for code, start, end in windows:
        value = duty.skew(edges["set"], edges["rst"], duty.tap(code) * period / 10, start, end)
        figures[f"skew_code{code}_{tag}_ps"] = 1e12 * value
        skews.append(abs(value))
    figures[f"skew_max_{tag}_ps"] = 1e12 * max(skews)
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
    figures.update(code_figures(tag, period, edges, windows))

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

    margin, old, new = select_margin(edges, period)
    figures[f"select_margin_{tag}_ps"] = 1e12 * margin
    figures[f"select_margin_change_{tag}"] = f"{old} to {new}"
    figures.update(sweep_figures(tag, period, edges, boundaries, every))
    return figures


def short_figures(name, period, edges):
    boundaries = duty.period_boundaries(edges["rst"], edges["clk_out_fall"], period, settle_cycles(period) * period,
                                        (settle_cycles(period) + SHORT_RUN_CYCLES - 1) * period)
    return {name: duty.bad_periods(boundaries, edges["clk_out"], edges["clk_out_fall"])}


def code_changes():
    """Cycle from which each code counts as changed; code 0 is loaded from the start."""
    return [CODES_SETTLE_CYCLES + CODE_CYCLES * index + CHANGE_PHASE for index in range(len(CODES))]


def codes_schedule():
    return [(CHANGE_PHASE, CODES[0])] + list(zip(code_changes()[1:], CODES[1:]))


def codes_cycles():
    return code_changes()[-1] + CODE_CYCLES + 2


def codes_windows(boundaries, period):
    """(code, start, end) of each code's settled periods: from the second after its change up to the one before
    the next change lands."""
    boundaries = np.asarray(boundaries, float)
    windows = []
    for code, cycle in zip(CODES, code_changes()):
        place = int(np.searchsorted(boundaries, cycle * period, side="right")) - 1
        if place < 0 or place + CODE_CYCLES >= boundaries.size:
            raise measure.MeasureError(f"code {code} has no {CODE_CYCLES - 1} whole periods after its change")
        windows.append((code, boundaries[place + 2], boundaries[place + CODE_CYCLES]))
    return windows


def codes_figures(tag, period, edges):
    boundaries = duty.period_boundaries(edges["rst"], edges["clk_out_fall"], period, 2 * period,
                                        (codes_cycles() - 0.2) * period)
    windows = codes_windows(boundaries, period)
    # With ld held high the retimer loads in every hold, which can drop a pulse at a change (a case the logic's
    # load request removes, and the full mode sweeps), so the periods are judged inside each code's window and the
    # changes are only counted.
    boundaries = np.asarray(boundaries, float)
    inside = sum(duty.bad_periods(boundaries[(boundaries >= start) & (boundaries <= end)], edges["clk_out"],
                                  edges["clk_out_fall"]) for _, start, end in windows)
    checked = boundaries[boundaries >= windows[0][1]]
    figures = {f"bad_periods_{tag}": inside,
               f"change_bad_periods_{tag}": duty.bad_periods(checked, edges["clk_out"], edges["clk_out_fall"]) - inside}
    figures.update(code_figures(tag, period, edges, windows))
    return figures


def lock_points(corner, figures):
    """The bias table and each frequency's (band, vctrl, held error in ps), with their figures."""
    table, _ = duty.bias_table(corner, None, "path_bias")
    with ThreadPoolExecutor(duty.WORKERS) as pool:
        locks = {tag: pool.submit(duty.lock_point, corner, 1 / frequency, None, table, tag)
                 for tag, frequency in FREQUENCIES.items()}
        locks = {tag: job.result()[:3] for tag, job in locks.items()}
    for tag, (band, vctrl, check) in locks.items():
        figures[f"band_{tag}"] = band
        figures[f"lock_vctrl_{tag}_mv"] = 1e3 * vctrl
        figures[f"lock_error_{tag}_ps"] = check
    return table, locks


def codes_only(corner):
    """One run a frequency that holds each code for a few periods, with the retimer loading in every hold."""
    figures = {}
    table, locks = lock_points(corner, figures)

    def one(tag):
        band, vctrl, _ = locks[tag]
        return tag, transient(f"path_codes_{tag}", corner, band, vctrl, 1 / FREQUENCIES[tag], 0.5, codes_schedule(),
                              codes_cycles(), False, table.initial(vctrl, "xrutil."))

    with ThreadPoolExecutor(duty.WORKERS) as pool:
        for tag, (result, edges) in pool.map(one, FREQUENCIES):
            figures.update(codes_figures(tag, 1 / FREQUENCIES[tag], edges))
            figures[f"transient_cpu_{tag}_s"] = result.cpu_seconds
            figures[f"transient_devices_{tag}"] = result.devices
    figures["cpu_s"] = sim.spent["cpu_seconds"]
    return figures


def forced(corner):
    figures = {}
    _, locks = lock_points(corner, figures)

    runs = []
    for tag in FREQUENCIES:
        period = 1 / FREQUENCIES[tag]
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


# ---------------------------------------------------------------- a duty write's time to the output (review R42)

# Two chains of code changes at 3.2 GHz and forced lock voltage, each change followed by its load request as the
# logic sends it (select_levels). Change i of a chain has its sel_in edge (i // 2) / 4 + (i % 2) / 8 of a period
# past its whole cycle, so each of the chain's two ordered changes comes at four phases a quarter period apart, and
# the load request lands in the old code's track as well as in its hold. The bias starts from its table, and the
# first code's load request is over before the first change.
WRITE_TAG = "3p2"
WRITE_CHAINS = {"wide": (6, 0, 6, 0, 6, 0, 6, 0, 6), "middle": (3, 4, 3, 4, 3, 4, 3, 4, 3)}
# A chain run on request only: 6 to 0 and 0 to 6 with the load request in the last 60 ps of the old code's track,
# where the retimer's load latch closes (about 255 to 300 ps after the hold edge at tt, 3.2 GHz, code 0's track
# included), with its own sel_in phases.
WRITE_EXTRA_CHAINS = {"late": (6, 0, 6, 0, 6, 0, 6, 0, 6)}
WRITE_OFFSETS = {"late": (0.40, 0.40, 0.448, 0.448, 0.496, 0.496, 0.544, 0.544)}
WRITE_START_CYCLE = 19
WRITE_TAIL_CYCLES = 14
WRITE_PROBES = ["clk_in", "ph0", "hold", "set", "rst", "trk", "clk_out", "ld"] + [f"sel{bit}" for bit in CODES]
# A code's settled width is the median of its pulses from WRITE_SETTLED_AFTER periods after its load request up to
# the next change. A period carries the new duty once its pulse lies within the duty bench's tolerance of the new
# code's settled width, and so do the WRITE_CONFIRM periods after it.
WRITE_SETTLED_AFTER = 6
WRITE_CONFIRM = 2
WRITE_LOOK = 8


def write_offset(index):
    return (index // 2) / 4 + (index % 2) / 8


def write_schedule(chain, offsets=None):
    """(cycle, code) steps of a chain: its first code as the forced mode loads it, then each change, at the given
    phase offsets in periods or else at write_offset's."""
    if offsets is not None and len(offsets) != len(chain) - 1:
        raise ValueError("one offset a change")
    return [(FIRST_CODE_CYCLE + CHANGE_PHASE, chain[0])] + [
        (WRITE_START_CYCLE + CYCLES_PER_CODE * index + (write_offset(index) if offsets is None else offsets[index]),
         code) for index, code in enumerate(chain[1:])]


def write_cycles(chain, offsets=None):
    return write_schedule(chain, offsets)[-1][0] + LOAD_DELAY + WRITE_TAIL_CYCLES


def settled_widths(schedule, period, edges, stop):
    """{code: median pulse width} over each code's settled periods: from WRITE_SETTLED_AFTER periods after its load
    request to its next change, or to the run's last whole period."""
    loads = np.sort(np.asarray(edges["ld"], float))
    found = {}
    for index, (cycle, code) in enumerate(schedule):
        request = measure.next_after(loads, cycle * period)
        if not np.isfinite(request):
            raise measure.MeasureError(f"no load request after the change to code {code} at {cycle:.2f} cycles")
        end = schedule[index + 1][0] * period if index + 1 < len(schedule) else stop - 2 * period
        _, widths = duty.pulse_widths(edges["clk_out"], edges["clk_out_fall"], request + WRITE_SETTLED_AFTER * period,
                                      end)
        found.setdefault(code, []).extend(widths)
    return {code: float(np.median(widths)) for code, widths in found.items()}


def write_latency(edges, period, change, old, new, widths, tolerance):
    """The output after one code change whose sel_in moved at change (s). Period 0 is the one in progress when the
    load request ld rises, from the last hold edge (output fall) before it; period n starts at the n-th hold edge
    after it, and holds that hold phase and the track pulse that the next hold edge ends. Returns a dict with the
    first period n that carries the new code's width and keeps it, the times from ld's rise to that period's hold
    edge, its set edge and the end of its pulse, ld's place in the old code's period, the new select's rise after
    ld, and the periods before it that carry neither code's width or lack their one rise."""
    loads = np.sort(np.asarray(edges["ld"], float))
    rises, falls = np.sort(np.asarray(edges["clk_out"], float)), np.sort(np.asarray(edges["clk_out_fall"], float))
    request = float(measure.next_after(loads, change))
    if not np.isfinite(request):
        raise measure.MeasureError(f"no load request after the change at {change * 1e9:.4f} ns")
    start = int(np.searchsorted(falls, request, side="right")) - 1
    if start < 0 or start + WRITE_LOOK + 1 >= falls.size:
        raise measure.MeasureError(f"the load request at {request * 1e9:.4f} ns has no whole periods around it")
    kinds = []
    for place in range(start, start + WRITE_LOOK):
        inside = rises[(rises > falls[place]) & (rises < falls[place + 1])]
        if inside.size != 1:
            kinds.append(("bad", np.nan, np.nan))
            continue
        width = falls[place + 1] - inside[0]
        kind = "new" if abs(width - widths[new]) <= tolerance else "old" if abs(width - widths[old]) <= tolerance else "other"
        kinds.append((kind, float(inside[0]), float(width)))
    first = next((n for n in range(len(kinds) - WRITE_CONFIRM)
                  if all(kind == "new" for kind, _, _ in kinds[n:n + WRITE_CONFIRM + 1])), None)
    if first is None:
        raise measure.MeasureError(f"code {old} to {new}: no period within {WRITE_LOOK} of the load request carries "
                                   f"the new width and keeps it")
    since = request - falls[start]
    high = bool(np.any((rises > falls[start]) & (rises <= request)))
    selects = np.sort(np.asarray(edges[f"sel{new}"], float))
    moved = float(measure.next_after(selects, request))
    return {"period": first, "to_hold_edge": float(falls[start + first] - request),
            "to_set_edge": float(kinds[first][1] - request), "to_pulse_end": float(falls[start + first + 1] - request),
            "ld_after_hold_edge": float(since), "ld_in": "track" if high else "hold",
            "select_after_ld": moved - request if np.isfinite(moved) else np.nan,
            "stray": sum(kind in ("bad", "other") for kind, _, _ in kinds[:first]),
            "widths": [width for _, _, width in kinds[:first + 1]]}


def write_figures(name, period, schedule, edges, stop):
    widths = settled_widths(schedule, period, edges, stop)
    tolerance = duty.WIDTH_TOLERANCE * period
    figures = {f"write_{name}_code{code}_pct": 100 * width / period for code, width in sorted(widths.items())}
    found = []
    for index, ((_, old), (cycle, new)) in enumerate(zip(schedule[:-1], schedule[1:])):
        result = write_latency(edges, period, cycle * period, old, new, widths, tolerance)
        found.append((old, new, result))
        shares = ", ".join("none" if np.isnan(width) else f"{100 * width / period:.1f}" for width in result["widths"])
        figures[f"write_{name}_change{index + 1}"] = (
            f"code {old} to {new}: ld {1e12 * result['ld_after_hold_edge']:.1f} ps after the hold edge (in "
            f"{result['ld_in']}), new duty first in full in period {result['period']}: its hold edge "
            f"+{1e12 * result['to_hold_edge']:.1f} ps, set edge +{1e12 * result['to_set_edge']:.1f} ps, pulse end "
            f"+{1e12 * result['to_pulse_end']:.1f} ps ({result['to_pulse_end'] / period:.2f} T); sel{new} up "
            f"+{1e12 * result['select_after_ld']:.1f} ps; stray periods {result['stray']}; pulses from period 0 "
            f"{shares} %")
    figures[f"write_{name}_period_min"] = min(result["period"] for _, _, result in found)
    figures[f"write_{name}_period_max"] = max(result["period"] for _, _, result in found)
    figures[f"write_{name}_to_pulse_end_max_ps"] = 1e12 * max(result["to_pulse_end"] for _, _, result in found)
    figures[f"write_{name}_stray_periods"] = sum(result["stray"] for _, _, result in found)
    boundaries = duty.period_boundaries(edges["rst"], edges["clk_out_fall"], period, schedule[1][0] * period - period,
                                        stop - period)
    figures[f"write_{name}_bad_periods"] = duty.bad_periods(boundaries, edges["clk_out"], edges["clk_out_fall"])
    return figures


def writes(corner, names=tuple(WRITE_CHAINS)):
    """The named chains of code changes at 3.2 GHz from the held lock point (wide and middle unless told), each
    with the times from the load request to the first period at the new duty."""
    chains = WRITE_CHAINS | WRITE_EXTRA_CHAINS
    unknown = [name for name in names if name not in chains]
    if unknown:
        raise measure.MeasureError(f"no write chain {unknown[0]}")
    figures = {}
    period = 1 / FREQUENCIES[WRITE_TAG]
    table, _ = duty.bias_table(corner, None, "write_bias")
    band, vctrl, check = duty.lock_point(corner, period, None, table, f"{WRITE_TAG}_write")[:3]
    figures |= {f"band_{WRITE_TAG}": band, f"lock_vctrl_{WRITE_TAG}_mv": 1e3 * vctrl,
                f"lock_error_{WRITE_TAG}_ps": check}

    def one(name):
        chain, offsets = chains[name], WRITE_OFFSETS.get(name)
        schedule = write_schedule(chain, offsets)
        return name, schedule, transient(f"path_writes_{name}", corner, band, vctrl, period, 0.5, schedule,
                                         write_cycles(chain, offsets), True, table.initial(vctrl, "xrutil."),
                                         WRITE_PROBES)

    with ThreadPoolExecutor(duty.WORKERS) as pool:
        for name, schedule, (result, edges) in pool.map(one, names):
            stop = write_cycles(chains[name], WRITE_OFFSETS.get(name)) * period
            figures.update(write_figures(name, period, schedule, edges, stop))
            figures[f"transient_cpu_{name}_s"] = result.cpu_seconds
            figures[f"transient_devices_{name}"] = result.devices
    figures["cpu_s"] = sim.spent["cpu_seconds"]
    return figures


# ---------------------------------------------------------------- set and hold stages over seeds

# The taps and the hold edge come from clock sources through tap buffers, so only the mux, dummy mux, combiner
# and output buffer stand between the measured edges. Instance names are the analog top's, so each device gets
# the offset it has there.
STAGE_SETTLE = 3
STAGE_CYCLES_PER_CODE = 3
# The 3.2 GHz step at both frequencies: at 1.6 GHz a step of T/200 moved the figures by up to 0.25 ps.
STAGE_STEP = 1 / 3.2e9 / STEPS_PER_CYCLE
STAGE_PROBES = [f"ph{k}" for k in range(2, 9)] + ["hold", "set", "rst", "clk_out"]
# A code that is neither measured nor checked comes first. The select retimer takes the first code through its
# power-up path, which loaded nothing with seeds 9003 (1.6 GHz), 9004 and 9015, so every measured code is loaded
# on a trk edge instead.
STAGE_FIRST_CODE = 3


def stage_schedule(codes=CODES):
    return [(STAGE_SETTLE - 1 + STAGE_CYCLES_PER_CODE * index + CHANGE_PHASE, code)
            for index, code in enumerate([STAGE_FIRST_CODE, *codes])]


def stage_cycles(codes=CODES):
    return STAGE_SETTLE + STAGE_CYCLES_PER_CODE * (len(codes) + 1)


def stage_deck(period, codes=CODES):
    step = STAGE_STEP
    levels = select_levels(stage_schedule(codes), period, load=False)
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
    lines.append(f".tran {step:.4g} {stage_cycles(codes) * period:.6g} 0 {step:.4g} uic\n.control\nrun\n"
                 f"wrdata stages.dat {' '.join(f'v({probe})' for probe in STAGE_PROBES)}\n.endc\n")
    return "".join(lines)


def nearest(edges, moment, within):
    edges = np.asarray(edges, float)
    if edges.size == 0 or np.min(np.abs(edges - moment)) > within:
        raise measure.MeasureError(f"no edge within {within * 1e12:.1f} ps of {moment * 1e9:.4f} ns")
    return edges[np.argmin(np.abs(edges - moment))]


def stage_measure(edges, falls, period, codes=CODES):
    """Per code: the duty error that the stages alone add (hold-to-fall less tap-to-rise) and the skew they add at
    the combiner inputs (tap-to-set less hold-to-rst), both in seconds, and the periods without exactly one rise
    and one fall. The hold edge of a pulse is the one that ends its tap's track, (10 - k) T/10 after the tap edge,
    so a path slower than the track still pairs its own edges."""
    schedule = stage_schedule(codes)
    boundaries = duty.period_boundaries(edges["rst"], falls, period, period, stage_cycles(codes) * period)
    first, _ = duty.settled_interval(boundaries, schedule[1][0] * period)
    found = {"bad_periods": duty.bad_periods(boundaries[boundaries >= first], edges["clk_out"], falls)}
    for cycle, code in schedule[1:]:
        start, end = duty.settled_interval(boundaries, cycle * period)
        rises, widths = duty.pulse_widths(edges["clk_out"], falls, start, end)
        tap = np.asarray(edges[f"ph{duty.tap(code)}"], float)
        if not np.any(tap < rises[0]):
            raise measure.MeasureError(f"code {code}: no tap edge before the rise at {rises[0] * 1e9:.4f} ns")
        launched = tap[tap < rises[0]][-1]
        hold = nearest(edges["hold"], launched + duty.nominal_duty(code) * period, period / 20)
        set_delay, rst_delay = rises[0] - launched, rises[0] + widths[0] - hold
        set_edge, rst_edge = measure.next_after(edges["set"], launched), measure.next_after(edges["rst"], hold)
        delays = (set_delay, rst_delay, set_edge - launched, rst_edge - hold)
        if not all(0 < delay < period / 2 for delay in delays):
            raise measure.MeasureError(f"code {code}: a stage delay lies outside 0 to T/2, so the edges do not pair")
        found[code] = (float(rst_delay - set_delay), float((set_edge - launched) - (rst_edge - hold)))
    return found


def stage_figures(corner, seed, period, codes=CODES):
    label = "nominal" if seed is None else seed
    result = sim.run(f"stages_{duty.tag_of(1e-9 / period)}_{label}", stage_deck(period, codes), corner, seed)
    waves = measure.read_wrdata(result.folder / "stages.dat", STAGE_PROBES)
    half = corner.vdd / 2
    edges = {probe: measure.crossings(waves["time"], waves[probe], half) for probe in STAGE_PROBES}
    falls = measure.crossings(waves["time"], waves["clk_out"], half, rising=False)
    return {**stage_measure(edges, falls, period, codes), "cpu": result.cpu_seconds}


def signed_worst(values):
    values = np.asarray(values, float)
    return float(values[np.argmax(np.abs(values))])


def stage_nominal(corner):
    """The stages' own duty error and skew without mismatch, every code at both frequencies."""
    with ThreadPoolExecutor(duty.WORKERS) as pool:
        found = dict(zip(FREQUENCIES, pool.map(lambda tag: stage_figures(corner, None, 1 / FREQUENCIES[tag]),
                                                FREQUENCIES)))
    figures = {"kwire": corner.param("kwire"),
               "stage_bad_periods": sum(found[tag]["bad_periods"] for tag in FREQUENCIES)}
    for tag in FREQUENCIES:
        for code in CODES:
            figures[f"stage_duty_{tag}_code{code}_ps"] = 1e12 * found[tag][code][0]
            figures[f"stage_skew_{tag}_code{code}_ps"] = 1e12 * found[tag][code][1]
        figures[f"stage_duty_worst_{tag}_ps"] = 1e12 * signed_worst([found[tag][code][0] for code in CODES])
    figures["stage_duty_worst_ps"] = signed_worst([figures[f"stage_duty_worst_{tag}_ps"] for tag in FREQUENCIES])
    figures["stage_cpu_s"] = sum(found[tag]["cpu"] for tag in FREQUENCIES)
    return figures


def stage_runs(corner, seeds, period):
    """Each seed's stage figures, or the error that stopped its run."""
    def one(seed):
        try:
            return seed, stage_figures(corner, seed, period)
        except (sim.SimulationError, measure.MeasureError) as error:
            return seed, error

    with ThreadPoolExecutor(duty.WORKERS) as pool:
        return dict(pool.map(one, seeds))


def stages(corner, seeds):
    """The seeds' spread of the stages' duty error about the nominal; a seed whose run fails is named, left out
    of the spread and counted in stage_failed_runs."""
    figures, bad, cpu, failures = {}, 0, 0.0, 0
    for tag, frequency in FREQUENCIES.items():
        period = 1 / frequency
        nominal = stage_figures(corner, None, period)
        found = stage_runs(corner, seeds, period)
        for seed in seeds:
            if isinstance(found[seed], Exception):
                figures[f"stage_failed_{tag}_seed{seed}"] = str(found[seed])
        seeds_run = [seed for seed in seeds if not isinstance(found[seed], Exception)]
        failures += len(seeds) - len(seeds_run)
        if len(seeds_run) < 2:
            raise measure.MeasureError(f"fewer than two seeds ran at {tag}")
        bad += sum(found[seed]["bad_periods"] for seed in seeds_run) + nominal["bad_periods"]
        cpu += nominal["cpu"] + sum(found[seed]["cpu"] for seed in seeds_run)
        for code in CODES:
            figures[f"stage_duty_nominal_{tag}_code{code}_ps"] = 1e12 * nominal[code][0]
            figures[f"stage_skew_nominal_{tag}_code{code}_ps"] = 1e12 * nominal[code][1]
        errors = np.array([[found[seed][code][0] - nominal[code][0] for code in CODES] for seed in seeds_run]) * 1e12
        skews = np.array([[found[seed][code][1] for code in CODES] for seed in seeds_run]) * 1e12
        for index, seed in enumerate(seeds_run):
            figures[f"stage_duty_seed{seed}_{tag}_worst_ps"] = signed_worst(errors[index])
            if found[seed]["bad_periods"]:
                figures[f"stage_bad_periods_{tag}_seed{seed}"] = found[seed]["bad_periods"]
        figures[f"stage_duty_sigma_{tag}_ps"] = float(np.std(errors, ddof=1))
        figures[f"stage_duty_worst_{tag}_ps"] = float(np.max(np.abs(errors)))
        figures[f"stage_skew_sigma_{tag}_ps"] = float(np.std(skews, ddof=1))
    figures["stage_bad_periods"] = bad
    figures["stage_failed_runs"] = failures
    figures["stage_cpu_s"] = cpu
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stages", metavar="FIRST-LAST", help="the set and hold stages alone over these seeds")
    parser.add_argument("--stages-nominal", action="store_true", help="the set and hold stages alone, no mismatch")
    parser.add_argument("--codes", action="store_true", help="each code held at forced lock voltage, no sweep")
    parser.add_argument("--writes", action="store_true",
                        help="code changes at 3.2 GHz, each timed from its load request to the first period at the new duty")
    parser.add_argument("--write-chain", action="append", metavar="NAME",
                        help="with --writes, run this chain (wide, middle, late); wide and middle if not given")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    options = parser.parse_args()
    duty.WORKERS = options.workers
    corner = sim.current_corner()
    if options.stages:
        first, last = (int(part) for part in options.stages.split("-"))
        figures = stages(corner, list(range(first, last + 1)))
    elif options.stages_nominal:
        figures = stage_nominal(corner)
    elif options.codes:
        figures = codes_only(corner)
    elif options.writes:
        figures = writes(corner, tuple(options.write_chain or WRITE_CHAINS))
    else:
        figures = forced(corner)
    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    if figures.get("stage_failed_runs") or figures.get("stage_bad_periods"):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"duty_path: {error}", file=sys.stderr)
        sys.exit(1)
