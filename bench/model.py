#!/usr/bin/env python3
"""Real-number model at one corner: its parameters from the block benches, then its cold start at 1.6 GHz, or
with --alpha its loop gain at the band ends and lock points over the named seeds' pump currents."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rutil import line, measure, sim  # noqa: E402
import dline  # noqa: E402
import logic  # noqa: E402
import monitors  # noqa: E402
import pump  # noqa: E402

WORKERS = 3
COLD_FIN_GHZ = 1.6
COLD_LIMIT_US = 10

# pump on its own loop capacitor: ph10 this far either side of ph0, over the first cycles after enable
CHARGE_DECK = "bench/charge.sp"
CHARGE_PERIOD = pump.PERIOD
CHARGE_SKEW = 20e-12
# The pump's servo creeps for tens of cycles after a uic start, and at ss its balance point still moves by 0.01 ps
# between 10 and 16 cycles of settling. Six cycles move it by at most 0.007 ps against ten.
CHARGE_SETTLE_CYCLES = 6
CHARGE_CYCLES = 2
CHARGE_STEPS = 200
PUMP_VOLTS = (line.WINDOW[0], sum(line.WINDOW) / 2, line.WINDOW[1])

# Held runs of the line tables, shorter than the line bench's. A fast end reads within 0.005 ps of its settled
# delay from the second input edge on. A slow end's line holds more than one edge, and at tt the two edges after
# the slow first one still read up to 0.3 ps off, so it keeps three cycles of settling. Two edges are measured, so
# that a line still drifting is seen and run again.
LINE_SETTLING = dline.Settling(fast_cycles=1, fast_reach=dline.FAST_REACH, slow_cycles=3, slow_reach=dline.SLOW_REACH,
                               edges=2)

# loop gain at the lock points of these input frequencies, and the review's aim for it
ALPHA_FREQUENCIES = {"1p6": 1.6e9, "3p2": 3.2e9}
ALPHA_AIM = (0.1, 0.5)

# a healthy bias is up within a nanosecond of the release at 1 ns; only a slow one is run again, for 3 us
BIAS_RUNS = ((5e-9, 10e-12), (3e-6, 100e-12))
# the vctrl monitor's trips move by less than 0.3 uV from this step to a quarter of it
VMON_STEP = "2p"
TIMING_PROBES = ["ph0", "hold", "clk_in", "reff"]
OUTPATH_PROBES = ["ph5", "hold", "reff", "clk_out"]
OUTPATH_PERIOD = 625e-12


def log(text):
    print(text, file=sys.stderr, flush=True)


# ---------------------------------------------------------------- pump on the loop capacitor

def quiet_levels(time, vctrl, ph0, level, start, count):
    """vctrl a quarter period before each of count ph0 rising edges from start on, when the pump is idle."""
    edges = measure.crossings(time, ph0, level)
    edges = edges[edges > start][:count]
    if edges.size < count:
        raise measure.MeasureError(f"charge: {edges.size} ph0 edges after the pump's enable, {count} needed")
    return np.interp(edges - CHARGE_PERIOD / 4, time, vctrl)


def charge_step(corner, vstart, skew, seed, name):
    """(vctrl change per cycle in V, skew at ph0 and ph10 in s, up width, down width, mean vctrl) over the first
    whole cycles after the pump is enabled."""
    settle = CHARGE_SETTLE_CYCLES * CHARGE_PERIOD + 0.2e-12
    stop = settle + (CHARGE_CYCLES + 2.5) * CHARGE_PERIOD
    parameters = {"period": CHARGE_PERIOD, "skew": skew, "vstart": vstart, "settle": settle, "stop": stop,
                  "step": CHARGE_PERIOD / CHARGE_STEPS}
    result = sim.run_deck(name, CHARGE_DECK, corner, parameters, seed=seed)
    waves = measure.read_wrdata(result.folder / "charge.dat", ["vctrl", "ph0", "ph10", "upb", "dn"])
    time, half = waves["time"], corner.vdd / 2
    start = settle + CHARGE_PERIOD
    levels = quiet_levels(time, waves["vctrl"], waves["ph0"], half, start, CHARGE_CYCLES + 1)
    widths = (pump.pulse_width(time, waves["upb"], half, start, active_low=True),
              pump.pulse_width(time, waves["dn"], half, start))
    measured = pump.input_skew(time, waves["ph0"], waves["ph10"], half, start)
    return float(np.mean(np.diff(levels))), measured, widths[0], widths[1], float(np.mean(levels))


def pump_gain(early, late):
    """(gain in mV/ps, balance point in ps, reset width in ps, vctrl) from charge_step() with ph10 early and late:
    the vctrl change per ps of skew, the skew at which it is zero, and the pulse width both pulses share."""
    (step_early, skew_early, up_early, _, v_early), (step_late, skew_late, _, down_late, v_late) = early, late
    if not skew_late > skew_early:
        raise measure.MeasureError("pump gain: the late run's skew is not later than the early run's")
    gain = (step_late - step_early) / (skew_late - skew_early)
    if not gain > 0:
        raise measure.MeasureError(f"pump gain: a later ph10 does not raise vctrl ({step_early:.3g}, {step_late:.3g} V)")
    balance = skew_early - step_early / gain
    return gain * 1e-9, balance * 1e12, 0.5 * (up_early + down_late) * 1e12, 0.5 * (v_early + v_late)


def pump_point(corner, vstart, seed, tag):
    runs = [charge_step(corner, vstart, skew, seed, f"{tag}_{label}")
            for label, skew in (("early", -CHARGE_SKEW), ("late", CHARGE_SKEW))]
    return pump_gain(*runs)


# ---------------------------------------------------------------- line, bias, output path, monitors

def line_tables(corner, pool, seed, tag="model", kept=None):
    """{band: [(vctrl, delay in ps), ...]} ascending in vctrl, from each band's held ends."""
    fast, slow = dline.band_ends(corner, pool, seed, tag, kept, LINE_SETTLING)
    return {band: [(slow[band][2], slow[band][0] * 1e12), (line.WINDOW[1], fast[band][0] * 1e12)]
            for band in dline.BANDS}


def first_after(edges, moments):
    found = measure.next_after(edges, moments)
    return np.asarray(found, float)


def input_timing(corner, seed, held=None):
    """(clk_in to ph0, clk_in to the hold tap, clk_in falling to reff rising) in ps, from band 0's held fast end:
    held, its (waves, start of the measured edges, period) where the bench has run it already, else a run of its
    own."""
    period = dline.FAST_PERIOD[0]
    if held is None or held[2] != period:
        _, waves, _, start = dline.held_run(corner, 0, line.WINDOW[1], period, line.step_for(period, dline.STEPS),
                                            "model_timing", seed, dline.FAST_SETTLE_CYCLES, dline.FAST_REACH)
    else:
        waves, start, _ = held
    time, half = waves["time"], corner.vdd / 2
    rises = measure.crossings(time, waves["clk_in"], half)
    falls = measure.crossings(time, waves["clk_in"], half, rising=False)
    launch = rises[rises > start][:2]
    to_ph0 = first_after(measure.crossings(time, waves["ph0"], half), launch) - launch
    to_hold = first_after(measure.crossings(time, waves["hold"], half), launch) - launch
    dropped = falls[falls > start][:2]
    to_reff = first_after(measure.crossings(time, waves["reff"], half), dropped) - dropped
    return tuple(float(np.mean(value)) * 1e12 for value in (to_ph0, to_hold, to_reff))


def fallback_delay(rises, sources):
    """reff to clk_out rise; a mode latch that never opened leaves the output on trk, half a period after reff."""
    delay = first_after(rises, sources) - sources
    if not delay.size or not np.all(np.isfinite(delay)):
        raise measure.MeasureError("no clk_out rise after a fallback source edge")
    if np.max(delay) > OUTPATH_PERIOD / 4:
        raise measure.MeasureError(f"clk_out rises {1e12 * np.max(delay):.0f} ps after reff: the output buffer did "
                                   "not switch to the fallback source")
    return delay


def output_path(corner, seed):
    """(tap to output rise, hold tap to output fall, fallback source to output rise) in ps."""
    result = sim.run_deck("model_outpath", "bench/outpath.sp", corner, {"period": OUTPATH_PERIOD}, seed=seed)
    waves = measure.read_wrdata(result.folder / "outpath.dat", OUTPATH_PROBES)
    time, half = waves["time"], corner.vdd / 2
    switch = 5.1e-9
    edge = {name: measure.crossings(time, waves[name], half) for name in OUTPATH_PROBES}
    falls = measure.crossings(time, waves["clk_out"], half, rising=False)
    taps = edge["ph5"][(edge["ph5"] > 1e-9) & (edge["ph5"] < switch - 0.7e-9)]
    holds = edge["hold"][(edge["hold"] > 1e-9) & (edge["hold"] < switch - 0.7e-9)]
    sources = edge["reff"][edge["reff"] > switch + 1.5e-9]
    set_delay = first_after(edge["clk_out"], taps) - taps
    rst_delay = first_after(falls, holds) - holds
    fb_delay = fallback_delay(edge["clk_out"], sources)
    return tuple(float(np.mean(value)) * 1e12 for value in (set_delay, rst_delay, fb_delay))


def bias_release(corner, seed):
    """(pdn falling to rdy rising in ps, True), or for a bias that is not up when the last run ends (the run's length
    after the release in ps, a lower bound, False)."""
    for stop, step in BIAS_RUNS:
        result = sim.run_deck(f"model_bias_{stop * 1e9:.0f}ns", "bench/bias.sp", corner, {"stop": stop, "step": step}, seed=seed)
        waves = measure.read_wrdata(result.folder / "bias.dat", ["pdn", "rdy"])
        time, half = waves["time"], corner.vdd / 2
        released = measure.crossings(time, waves["pdn"], half, rising=False)
        if released.size != 1:
            raise measure.MeasureError("bias: pdn does not fall once")
        ready = measure.crossings(time, waves["rdy"], half)
        ready = ready[ready > released[0]]
        if ready.size:
            return (ready[0] - released[0]) * 1e12, True
    return (time[-1] - released[0]) * 1e12, False


def bias_startup(corner, seed):
    """pdn falling to rdy rising, in ps. A bias that is not up when the run ends has taken longer than the run, so
    the run's length after the release is returned then, a lower bound, and said in the log."""
    delay, started = bias_release(corner, seed)
    if not started:
        log(f"model: rdy has not risen {delay / 1e3:.0f} ns after pdn fell; t_rdy_ps is that time, a lower bound")
    return delay


def preset_pull(corner, seed):
    """(preset target in V, time constant of the preset on the loop capacitor in ps)."""
    result = sim.run_deck("model_preset", "bench/preset.sp", corner, {}, seed=seed)
    waves = measure.read_wrdata(result.folder / "preset.dat", ["preset", "vctrl", "vpre"])
    time, half = waves["time"], corner.vdd / 2
    preset = measure.crossings(time, waves["preset"], half)
    if preset.size != 1:
        raise measure.MeasureError("preset: the preset does not rise once")
    target = float(waves["vpre"][-1])
    start = float(np.interp(preset[0], time, waves["vctrl"]))
    reached = measure.crossings(time, waves["vctrl"], start + (1 - np.exp(-1)) * (target - start))
    reached = reached[reached > preset[0]]
    if reached.size == 0:
        raise measure.MeasureError("preset: vctrl does not come 63 % of the way to its target")
    return target, (reached[0] - preset[0]) * 1e12


def divider_delay(corner):
    """Input buffer's refd to clk_div4 rising, in ps, at 1.6 GHz."""
    return monitors.div4_run(corner, 1.6e9)["div4_1p6_delay_ps"]


def block_jobs(pool, corner, seed, pump_volts, tag, bias=True):
    """Every block bench but the line and the input timing, submitted to pool, the bias start-up only if asked."""
    jobs = {
        "pump": [pool.submit(pump_point, corner, volts, seed, f"{tag}_pump{index}") for index, volts in enumerate(pump_volts)],
        "out": pool.submit(output_path, corner, seed),
        "preset": pool.submit(preset_pull, corner, seed),
        "window": pool.submit(monitors.window_edges, corner),
        "vmon": pool.submit(monitors.vmon, corner, False, VMON_STEP),
        "clkdet": pool.submit(monitors.clkdet, corner, 1),
        "div4": pool.submit(divider_delay, corner),
    }
    if bias:
        jobs["bias"] = pool.submit(bias_startup, corner, seed)
    return jobs


def finished(jobs):
    """{name: result} of block_jobs' futures, a list of results where a name has several."""
    return {key: ([job.result() for job in value] if isinstance(value, list) else value.result())
            for key, value in jobs.items()}


def block_parameters(corner, seed=None, bias_ps=None, workers=WORKERS):
    """Every parameter of the model at this corner, from the block benches, as {name: value}. The input timing
    comes from band 0's fast end of the line tables. A bias start-up time already measured is taken as given."""
    kept = {}
    with ThreadPoolExecutor(workers) as pool:
        jobs = block_jobs(pool, corner, seed, PUMP_VOLTS, "model", bias=bias_ps is None)
        tables = line_tables(corner, pool, seed, kept=kept)
        found = finished(jobs)
    if bias_ps is not None:
        found["bias"] = bias_ps
    found["timing"] = input_timing(corner, seed, kept.get(0))
    return assemble(corner.name, tables, found)


def assemble(corner_name, tables, found):
    """The parameter set from the measured pieces; names and units as the model reads them."""
    pumps = sorted(found["pump"], key=lambda point: point[3])
    to_ph0, to_hold, to_reff = found["timing"]
    set_delay, rst_delay, fb_path = found["out"]
    vpre, tpre = found["preset"]
    params = {"corner": corner_name, "t_rdy_ps": found["bias"], "t_ph0_ps": to_ph0}
    params |= line_parameters(tables) | gain_parameters(pumps)
    middle = pumps[len(pumps) // 2]
    params |= {"cp_offset_ps": middle[1], "pfd_reset_ps": middle[2], "cp_vpre": vpre, "cp_tpre_ps": tpre,
               "win_early_ps": found["window"]["window_tau_early_ps"], "win_late_ps": found["window"]["window_tau_late_ps"],
               "vmon_lo": found["vmon"]["vmon_lo_up_mv"] / 1e3, "vmon_hi": found["vmon"]["vmon_hi_up_mv"] / 1e3,
               "div_delay_ps": to_reff + found["div4"], "clkdet_timeout_ps": found["clkdet"]["clkdet_timeout_low_ns"] * 1e3,
               "set_delay_ps": set_delay, "hold_delay_ps": to_hold + rst_delay, "fb_delay_ps": to_reff + fb_path}
    return params


def line_parameters(tables):
    params = {}
    for band, points in sorted(tables.items()):
        params[f"line_b{band}_n"] = len(points)
        for index, (volts, delay) in enumerate(points):
            params[f"line_b{band}_v{index}"] = volts
            params[f"line_b{band}_d{index}"] = delay
    return params


def gain_parameters(pumps):
    """The pump gain table from pump_gain() results sorted by their vctrl."""
    params = {"cp_n": len(pumps)}
    for index, (gain, _, _, volts) in enumerate(pumps):
        params[f"cp_v{index}"] = volts
        params[f"cp_gain{index}"] = gain
    return params


# ---------------------------------------------------------------- loop gain of the model

def model_table(params, count, abscissa, ordinate):
    """[(x, y)] of one of the model's tables, read by the names the model reads; a missing name fails."""
    try:
        points = int(params[count])
        return [(float(params[abscissa.format(index)]), float(params[ordinate.format(index)])) for index in range(points)]
    except KeyError as error:
        raise measure.MeasureError(f"loop gain: no parameter {error.args[0]}") from None


def gain_at(params, volts):
    """Pump gain in mV/ps at vctrl, as model_pfd_pump interpolates it: linear between the table's points and held
    at its ends."""
    table = model_table(params, "cp_n", "cp_v{}", "cp_gain{}")
    if not table:
        raise measure.MeasureError("loop gain: the pump gain table is empty")
    if any(not later[0] > earlier[0] for earlier, later in zip(table, table[1:])):
        raise measure.MeasureError("loop gain: the pump gain table's vctrl does not rise")
    if len(table) == 1 or volts <= table[0][0]:
        return table[0][1]
    if volts >= table[-1][0]:
        return table[-1][1]
    index = next(index for index in range(len(table) - 1) if volts <= table[index + 1][0])
    (v0, g0), (v1, g1) = table[index], table[index + 1]
    return g0 + (g1 - g0) * (volts - v0) / (v1 - v0)


def line_table(params, band):
    table = model_table(params, f"line_b{band}_n", f"line_b{band}_v{{}}", f"line_b{band}_d{{}}")
    if len(table) < 2:
        raise measure.MeasureError(f"loop gain: band {band} has {len(table)} line points, two at least")
    for (v0, d0), (v1, d1) in zip(table, table[1:]):
        if not (v1 > v0 and d1 < d0 and d1 > 0):
            raise measure.MeasureError(f"loop gain: band {band}'s line delay does not fall as vctrl rises: {table}")
    return table


def line_segment(table, volts):
    """The segment of the table that model_delay_line reads at vctrl: the first whose upper end is at or above it,
    the end segments extended beyond the table."""
    index = 0
    while index < len(table) - 2 and volts > table[index + 1][0]:
        index += 1
    return table[index], table[index + 1]


def line_slope(params, band, volts):
    """(line delay in ps, its slope in ps/mV) at vctrl. The model's line frequency 1/D is linear in vctrl between
    table points, so dD/dv = -D^2 d(1/D)/dv."""
    (v0, d0), (v1, d1) = line_segment(line_table(params, band), volts)
    rate = (1 / d1 - 1 / d0) / (v1 - v0)
    frequency = 1 / d0 + rate * (volts - v0)
    if not frequency > 0:
        raise measure.MeasureError(f"loop gain: band {band} passes no edge at {volts:.4f} V")
    delay = 1 / frequency
    return delay, -delay * delay * rate / 1000


def loop_gain(params, band, volts):
    """Share of the phase error that one cycle corrects at vctrl: the pump's mV per ps of error times the line's
    ps less delay per mV."""
    return gain_at(params, volts) * -line_slope(params, band, volts)[1]


def lock_point(params, period_ps):
    """(band, vctrl) at which the model locks to the period: the first band from band 0 whose table spans it, at
    the voltage model_delay_line gives for that delay."""
    for band in dline.BANDS:
        table = line_table(params, band)
        if table[-1][1] <= period_ps <= table[0][1]:
            index = 0
            while index < len(table) - 2 and 1 / period_ps > 1 / table[index + 1][1]:
                index += 1
            (v0, d0), (v1, d1) = table[index], table[index + 1]
            return band, v0 + (1 / period_ps - 1 / d0) * (v1 - v0) / (1 / d1 - 1 / d0)
    raise measure.MeasureError(f"loop gain: no band's table spans {period_ps:.1f} ps")


def current_extremes(currents, seeds):
    """((seed, current) of the lowest, (seed, current) of the highest) pump current over seeds; a seed without a
    finite current fails."""
    seeds = list(seeds)
    pump.seed_currents(currents, seeds, "loop gain")
    lowest = min(seeds, key=lambda seed: currents[seed])
    highest = max(seeds, key=lambda seed: currents[seed])
    return (lowest, currents[lowest]), (highest, currents[highest])


def alpha_figures(params, nominal_current, currents, seeds):
    """Loop gain at every band end and at the lock point of each ALPHA_FREQUENCIES input, with the model's own pump
    and with its gain scaled to the lowest and the highest seed current. nominal_current is the current behind the
    model's pump gain, measured as the seeds' are."""
    if not nominal_current > 0:
        raise measure.MeasureError(f"loop gain: nominal pump current {nominal_current:.3g} is not positive")
    (low_seed, low), (high_seed, high) = current_extremes(currents, seeds)
    figures = {"pump_current_nominal_ua": nominal_current * 1e6,
               "pump_current_lowest_ua": low * 1e6, "pump_current_lowest_seed": low_seed,
               "pump_current_highest_ua": high * 1e6, "pump_current_highest_seed": high_seed}
    points = {}
    for band in dline.BANDS:
        table = line_table(params, band)
        points[f"b{band}_slow"], points[f"b{band}_fast"] = (band, table[0][0]), (band, table[-1][0])
    for tag, frequency in ALPHA_FREQUENCIES.items():
        band, volts = lock_point(params, 1e12 / frequency)
        figures |= {f"lock_band_{tag}": band, f"lock_vctrl_{tag}_v": volts}
        points[f"lock_{tag}"] = (band, volts)
    every = []
    for name, (band, volts) in points.items():
        alpha = loop_gain(params, band, volts)
        scaled = {"": alpha, "_lowest": alpha * low / nominal_current, "_highest": alpha * high / nominal_current}
        figures |= {f"alpha_{name}{label}": value for label, value in scaled.items()}
        every += scaled.values()
    figures |= {"alpha_min": min(every), "alpha_max": max(every),
                "alpha_outside_aim": sum(not ALPHA_AIM[0] <= value <= ALPHA_AIM[1] for value in every)}
    return figures


def loop_gains(corner, workers=WORKERS):
    """alpha_figures() at this corner from the mode's own runs: the pump on its loop capacitor and the line tables
    as the parameter set takes them, and the pump bench's current of the nominal pump and of each named seed."""
    with ThreadPoolExecutor(workers) as pool:
        pumps = [pool.submit(pump_point, corner, volts, None, f"alpha_pump{index}") for index, volts in enumerate(PUMP_VOLTS)]
        nominal = pool.submit(pump.balance, corner, pump.VCTRL, None, f"{corner.name}_alpha_nominal").result()[1]
        seeds = {seed: pool.submit(pump.seeded, corner, pump.VCTRL, seed, nominal) for seed in pump.NAMED_SEEDS}
        tables = line_tables(corner, pool, None, tag="alpha")
        params = line_parameters(tables) | gain_parameters(sorted((job.result() for job in pumps),
                                                                  key=lambda point: point[3]))
        currents = {seed: job.result()[1] for seed, job in seeds.items()}
    figures = alpha_figures(params, nominal, currents, pump.NAMED_SEEDS)
    for seed in pump.NAMED_SEEDS:
        figures[f"pump_current_seed{seed}_ua"] = currents[seed] * 1e6
    figures["cp_gain_at_pump_vctrl_mv_per_ps"] = gain_at(params, pump.VCTRL)
    # the loop capacitance that the nominal current and the model's gain imply, a check that the two belong together
    figures["loop_capacitance_ff"] = nominal / (gain_at(params, pump.VCTRL) * 1e9) * 1e15
    for band in dline.BANDS:
        (slow_v, slow_ps), (fast_v, fast_ps) = tables[band][0], tables[band][-1]
        figures |= {f"line_b{band}_fast_ps": fast_ps, f"line_b{band}_slow_ps": slow_ps,
                    f"line_b{band}_slow_vctrl_v": slow_v}
    for index in range(params["cp_n"]):
        figures |= {f"cp_v{index}": params[f"cp_v{index}"], f"cp_gain{index}": params[f"cp_gain{index}"]}
    figures["cpu_s"] = sim.spent["cpu_seconds"]
    return figures


# ---------------------------------------------------------------- parameter files and model runs

def write_parameters(path, params, origin):
    lines = [f"# {origin}"]
    for name, value in params.items():
        lines.append(f"+{name}={value}" if isinstance(value, (str, int)) else f"+{name}={value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def model_sources():
    sources = sorted((sim.ROOT / "rtl").glob("*.sv")) + sorted((sim.ROOT / "model").glob("*.sv"))
    if not any(path.name == "rutil_model_top.sv" for path in sources) or not any(path.parent.name == "rtl" for path in sources):
        raise sim.SimulationError("the model's top or the logic's RTL is missing")
    return sources


def compile_model(folder):
    target = (Path(folder) / "model.vvp").resolve()
    command = ["iverilog", "-g2012", "-s", "rutil_model_top", "-o", str(target)] + [str(path) for path in model_sources()]
    done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise sim.SimulationError(f"iverilog failed: {done.stderr.strip()[-2000:]}")
    return target


def parse_figures(text):
    """{name: value} of the 'name = number' lines a model run prints; a name printed twice fails."""
    figures = {}
    for name, value in sim.VALUE.findall(text):
        if name in figures:
            raise measure.MeasureError(f"model: {name} printed twice")
        figures[name] = float(value)
    return figures


def run_model(compiled, parameter_file, arguments, folder, timeout=600):
    """(exit status, figures) of one model run; its whole output is kept in the folder as model.log."""
    try:
        parameters = logic.read_parameters(parameter_file)
    except logic.BenchError as error:
        raise measure.MeasureError(str(error)) from error
    command = ["vvp", "-n", str(compiled)] + parameters + arguments
    done = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=folder)
    (Path(folder) / "model.log").write_text(done.stdout + done.stderr)
    return done.returncode, parse_figures(done.stdout), (done.stdout + done.stderr).strip()[-1500:]


def cold_start(compiled, parameter_file, folder):
    """The model's cold start figures. A model that has not locked when the run ends has taken longer than the run,
    so cold_start_us is then the run's length, a lower bound, with cold_start_locked = 0."""
    status, figures, tail = run_model(compiled, parameter_file,
                                      ["+mode=cold", f"+fin_ghz={COLD_FIN_GHZ}", f"+limit_us={COLD_LIMIT_US}"], folder)
    if figures.get("locked") == 0 and "cold_start_us" not in figures:
        log(f"model: no lock within {COLD_LIMIT_US} us at {COLD_FIN_GHZ} GHz; cold_start_us is the run's length")
        return {"cold_start_locked": 0, "cold_start_us": COLD_LIMIT_US}
    if status != 0 or figures.get("locked") != 1 or "cold_start_us" not in figures:
        raise sim.SimulationError(f"the model's cold start failed (exit status {status}): {tail}")
    return figures | {"cold_start_locked": 1}


# ---------------------------------------------------------------- the closed loop's step, model against transistors

def held_table(period, held):
    """[(vctrl, line delay in ps)] ascending in vctrl from the loop's held runs {vctrl: error against T in ps}; the
    delay must fall as vctrl rises."""
    table = sorted((float(volts), period * 1e12 + float(error)) for volts, error in held.items() if np.isfinite(error))
    if len(table) < 2:
        raise measure.MeasureError("loop model: fewer than two held points of the loop's band")
    if any(not later[0] > earlier[0] or not later[1] < earlier[1] for earlier, later in zip(table, table[1:])):
        raise measure.MeasureError(f"loop model: the held line delay does not fall as vctrl rises: {table}")
    return table


def loop_parameters(corner, period, band, held, start, seed, fast_end=None):
    """The model's parameters for the closed loop's step: the loop's band from the loop's own held runs, the pump on
    its loop capacitor at the start and at the lock voltage, the input timing from the loop's held run of band 0's
    fast end where it ran one at the period input_timing reads, every other block from its bench. The other bands
    are not measured here, and the model stops if one is selected."""
    table = held_table(period, held)
    volts, delays = zip(*table)
    lock = float(np.interp(period * 1e12, delays[::-1], volts[::-1]))
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = block_jobs(pool, corner, seed, (lock, start), "loop") | {"timing": pool.submit(input_timing, corner,
                                                                                              seed, fast_end)}
        found = finished(jobs)
    return assemble(corner.name, {other: table if other == band else [] for other in dline.BANDS}, found)


def model_error_pct(model, transistors, step_ps):
    """Largest cycle-by-cycle difference of two phase-error sequences (ps), over the cycles both have, as a
    percentage of the step."""
    model, transistors = np.asarray(model, float), np.asarray(transistors, float)
    count = min(model.size, transistors.size)
    if count < 10 or not np.all(np.isfinite(model[:count])) or not np.all(np.isfinite(transistors[:count])):
        raise measure.MeasureError(f"loop model: {count} cycles to compare, 10 at least and finite")
    return float(np.max(np.abs(model[:count] - transistors[:count])) / abs(step_ps) * 100)


def read_step(path):
    """(cycles, errors in ps, vctrl) of the model's step file, one 'cycle error vctrl' line a cycle from 0."""
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 3 or rows.shape[0] < 2 or not np.array_equal(rows[:, 0], np.arange(rows.shape[0])):
        raise measure.MeasureError(f"{path}: not a model step file of numbered cycles")
    return rows[:, 0], rows[:, 1], rows[:, 2]


def loop_comparison(corner, period, band, held, start, errors, step_ps, cycles, seed, folder, fast_end=None):
    """(model_err_pct, figures of the model's run, the model's errors) for the transistor loop's phase errors, the
    loop started at vctrl start. fast_end: band 0's held fast end for the input timing, as loop_parameters takes it."""
    params = loop_parameters(corner, period, band, held, start, seed, fast_end)
    parameter_file = Path(folder) / "loop_params.txt"
    write_parameters(parameter_file, params, f"Generated by bench/loop.py at corner {corner.name}, seed {seed}")
    output = (Path(folder) / "model_step.txt").resolve()
    status, figures, tail = run_model(compile_model(folder), parameter_file,
                                      ["+mode=step", f"+fin_ghz={1e-9 / period:.6g}", f"+band={band}",
                                       f"+start_err_ps={errors[0]:.6g}", f"+cycles={cycles}", f"+out={output}"], folder)
    if status != 0:
        raise sim.SimulationError(f"the model's step run failed (exit status {status}): {tail}")
    _, model_errors, _ = read_step(output)
    return model_error_pct(model_errors, errors, step_ps), figures, model_errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", help="also keep the parameter set at this path (model/params/CORNER.txt)")
    parser.add_argument("--alpha", action="store_true", help="the model's loop gain instead, over the named seeds")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    options = parser.parse_args()
    corner = sim.current_corner()
    if options.alpha:
        for name, value in loop_gains(corner, options.workers).items():
            print(f"{name} = {value:.6g}")
        return
    folder = sim.work_folder("model")

    # A bias that never starts leaves no part to model. The last bias run is longer than the row's limit, so its
    # length stands as the cold start's lower bound and the block benches are not run.
    rdy_ps, started = bias_release(corner, None)
    if not started:
        log(f"model: rdy has not risen {rdy_ps / 1e3:.0f} ns after pdn fell, so the cold start takes longer than that; "
            "the block benches and the model's cold start are not run")
        for name, value in {"cold_start_locked": 0, "cold_start_us": rdy_ps / 1e6, "param_t_rdy_ps": rdy_ps,
                            "cpu_s": sim.spent["cpu_seconds"]}.items():
            print(f"{name} = {value:.6g}")
        return

    params = block_parameters(corner, bias_ps=rdy_ps, workers=options.workers)
    parameter_file = folder / "params.txt"
    origin = (f"Generated by bench/model.py from the block benches at corner {corner.name} (transistor schematic, "
              f"nominal, kwire {corner.param('kwire'):g}); do not edit.")
    write_parameters(parameter_file, params, origin)
    if options.write:
        write_parameters(options.write, params, origin)
    blocks_cpu = sim.spent["cpu_seconds"]

    figures = cold_start(compile_model(folder), parameter_file, folder)
    names = ["cold_start_locked", "cold_start_us"]
    if figures["cold_start_locked"]:
        names += ["band", "rdy_cycles", "search_cycles", "confirm_cycles", "failed_bands"]
    for name in names:
        if name not in figures:
            raise measure.MeasureError(f"the model's cold start printed no {name}")
        print(f"{name} = {figures[name]:.6g}")
    for name in ("t_rdy_ps", "cp_gain1", "cp_offset_ps", "cp_tpre_ps", "cp_vpre", "vmon_lo", "vmon_hi"):
        print(f"param_{name} = {params[name]:.6g}")
    print(f"cpu_blocks_s = {blocks_cpu:.6g}")
    print(f"cpu_s = {sim.spent['cpu_seconds']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, subprocess.TimeoutExpired, OSError) as error:
        log(f"model: {error}")
        sys.exit(1)
