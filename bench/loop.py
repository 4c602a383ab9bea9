#!/usr/bin/env python3
"""Closed loop on transistors at one corner under the logic rutil_ctrl (d_cosim): 80 input cycles from the PFD's
release (3.2 GHz unless --fin), 50 % setting, from 30 ps short of lock.

The band and the start voltage come from held runs of the line, each started from a table of the seed's settled
bias. The logic is taken to that start through its register port, as a host would do it: rst_n is released, BAND
is written with the band, and CTRL is written to manual mode with hold, so the PFD stays off, no preset is made and
vctrl keeps its .ic. At the settle time CTRL is written to manual mode without hold, and the logic releases the PFD
and runs its lock detection itself. The logic has no input, register or mode that exists only for benches.
"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rutil import cosim, line, measure, sim  # noqa: E402
import duty  # noqa: E402
import model  # noqa: E402

CODE = 3
CYCLES = 80
START_ERROR_PS = -30.0
START_TOLERANCE_PS = 2.0
# The model's line table gets a held point this near the lock, so that the model's gain from the start to the lock
# is measured there and not taken across the steep slow end of the window.
LOCK_POINT_TOLERANCE_PS = 3.0
LOCK_BAND_PS = 3.0
# half-width of the window sampler's lock window, about 10 ps
LOCK_WINDOW_PS = 10.0
SEED = 1001
POWER_CYCLES = 20
# 156 steps a cycle (2 ps at 3.2 GHz). At ff, where the pump's pulses are 6 ps wide, a run at 1 ps reads the static
# error 0.010 ps above the one at 2 ps, well under a tenth of the row's margin.
STEPS_PER_CYCLE = 156
# held runs: two cycles to settle from the bias table, then three whole edges through the line
HELD_SETTLE_CYCLES = 2
HELD_CYCLES = 6
PROBES = ["ph0", "ph10", "vctrl", "clk_out", "idd", "clk_div4", "rst_n", "en", "preset", "b1", "b0", "locked",
          "rdata7", "rdata6", "rdata5", "rdata4", "rdata3", "rdata2", "rdata1", "rdata0"]
FLAGS = ["early", "late", "harm", "vlo", "vhi"]
# the held line's nodes besides ph0 from which the model takes its input timing
TIMING_NODES = ("clk_in", "hold", "reff")

# Host timing, in input periods from the first input edge (the deck's first_edge). clk_div4 first rose 1.16
# periods after it at tt; the check of the bus against the measured clock allows an error of 1.5 periods.
FIRST_EDGE = 100e-12
RESET_RELEASE = 0.25
FIRST_LOGIC_EDGE = 1.2
# The bus changes half a logic cycle before the logic edge that takes it.
HOST_SETUP = 2
# Logic edges are counted from clk_div4's first rise after the reset release. The reset synchroniser lets go at
# edge 2, so BAND is taken at edge 3 and CTRL at edge 4. With rdy up before edge 3, HOLD is entered at edge 8; the
# release write is taken at edge 9, one edge late, so that a slower rdy still finds the logic in HOLD. The
# sequencer then passes RELEASE and drives en at edge 11.
BAND_WRITE_EDGE = 3
RELEASE_WRITE_EDGE = 9
RELEASE_EDGES = 2
LOGIC_PERIODS = 4
BUS_EDGE = 20e-12
# least distance of a bus change from a logic clock edge, in input periods
HOST_MARGIN = 0.5


def log(text):
    print(text, file=sys.stderr, flush=True)


class HeldLine:
    """Held runs of the line at one corner and seed, at the loop's step, the bias started from the seed's table."""

    def __init__(self, corner, period, seed):
        self.corner, self.period, self.seed = corner, period, seed
        self.table = duty.bias_table(corner, seed, "loop_bias")[0]
        self.runs = 0
        self.fast_end = None

    def error(self, band, vctrl):
        """Held line delay less the period, ps. Band 0's fast end also writes the input timing's nodes and is kept
        for the model as (waves, start of the measured edges, period)."""
        self.runs += 1
        fast_end = band == 0 and vctrl == line.WINDOW[1]
        settle = HELD_SETTLE_CYCLES * self.period
        error, result = line.held_run(self.corner, band, self.period, vctrl, self.seed, f"loop_held{self.runs}",
                                      STEPS_PER_CYCLE, settle, HELD_CYCLES * self.period, self.table.initial(vctrl),
                                      TIMING_NODES if fast_end else ())
        if fast_end:
            probes = [f"ph{tap}" for tap in range(11)] + list(TIMING_NODES)
            self.fast_end = (measure.read_wrdata(result.folder / "line.dat", probes), settle, self.period)
        return error

    def error_or_slow(self, band, vctrl):
        """The held error, or inf for a line that loses its pulses, which is slower than T."""
        try:
            return self.error(band, vctrl)
        except measure.MeasureError as error:
            log(f"band {band}: at {vctrl:.4f} V {error}")
            return np.inf


def choose_band(held):
    """The first band, from band 0, whose held line reaches the start error at the window's fast end and T at its
    slow end, as the search takes it; only the bands tried are run."""
    for band in range(4):
        fast = held.error(band, line.WINDOW[1])
        slow = held.error_or_slow(band, line.WINDOW[0])
        log(f"band {band}: held error {fast:+.1f} ps at {line.WINDOW[1]} V, {slow:+.1f} ps at {line.WINDOW[0]} V")
        if fast <= START_ERROR_PS and slow >= 0:
            return band, {line.WINDOW[1]: fast, line.WINDOW[0]: slow}
    raise measure.MeasureError("no band reaches both the start point and T inside the window")


def start_voltage(held, band, ends):
    """(vctrl at which the held line is within START_TOLERANCE_PS of START_ERROR_PS from T, every held point
    {vctrl: error in ps}), by a bracketing search from the band's two ends, then a held point near the lock."""
    points = dict(ends)
    try:
        vctrl = line.search_voltage(lambda volts: held.error_or_slow(band, volts), points, START_ERROR_PS,
                                    held.period, START_TOLERANCE_PS)
    finally:
        log("start: " + ", ".join(f"{volts:.4f} V gives {error:+.1f} ps" for volts, error in points.items()))
    near = line.search_voltage(lambda volts: held.error_or_slow(band, volts), points, 0.0, held.period,
                               LOCK_POINT_TOLERANCE_PS)
    log(f"near lock: {near:.4f} V gives {points[near]:+.1f} ps")
    return vctrl, points


def deck_parameters(period, band, vctrl, step, cycles):
    """Deck parameters and the host's schedule: the bus changes and the logic edge expected to drive en."""
    cycle = LOGIC_PERIODS * period
    first_logic_edge = FIRST_EDGE + FIRST_LOGIC_EDGE * period
    access = first_logic_edge + (BAND_WRITE_EDGE - 1) * cycle - HOST_SETUP * period
    settle = first_logic_edge + (RELEASE_WRITE_EDGE - 1) * cycle - HOST_SETUP * period
    enable = first_logic_edge + (RELEASE_WRITE_EDGE - 1 + RELEASE_EDGES) * cycle
    stop = enable + cycles * period
    schedule = {"access": access, "settle": settle, "enable": enable, "stop": stop,
                "changes": [access, access + cycle, access + 2 * cycle, settle, settle + cycle],
                "writes": [(access, access + 2 * cycle), (settle, settle + cycle)]}
    return {"period": period, "first_edge": FIRST_EDGE, "release": FIRST_EDGE + RESET_RELEASE * period,
            "access": access, "settle": settle, "stop": stop, "step": step, "edge": BUS_EDGE, "b0": band & 1,
            "b1": band >> 1, "vstart": vctrl}, schedule


def logic_figures(corner, period, band, waves, schedule, step):
    """Checks that the logic took the host's writes and reached the start as planned, and its own lock flag.
    Returns the figures and the time at which en rose."""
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

    enabled, released = cosim.release_edge(time_axis, waves["en"], waves["ph0"], half, schedule["settle"], step)
    path = [name for moment, name in runs if moment < enabled]
    if path != ["WAIT_RDY", "HOLD", "RELEASE"]:
        raise measure.MeasureError(f"the logic went {' '.join(path)} before it released the PFD, not WAIT_RDY HOLD RELEASE")
    if np.max(waves["preset"][time_axis < enabled]) > half:
        raise measure.MeasureError("preset rose before the PFD was released")
    used = int(cosim.bus(time_axis, [waves["b1"], waves["b0"]], [released], half)[0])
    if used != band:
        raise measure.MeasureError(f"the logic released the PFD in band {used}, not {band}")
    if abs(enabled - schedule["enable"]) > LOGIC_PERIODS * period / 2:
        raise measure.MeasureError(f"en rose at {enabled * 1e9:.3f} ns, not near the planned {schedule['enable'] * 1e9:.3f} ns")

    # analog flags after the release, for the log
    after = time_axis > released
    for flag in FLAGS:
        high = time_axis[after][waves[flag][after] > half]
        seen = f"last high {(high[-1] - released) / period:.1f} cycles after the release" if high.size else "low"
        log(f"{flag}: {seen}")

    values = {}
    rose = cosim.locked_cycle(time_axis, waves["locked"], half, released, period)
    values["logic_locked"] = int(rose is not None and waves["locked"][-1] > half)
    if rose is not None:
        values["logic_locked_cycle"] = rose
    return values, released


def figures(corner, period, waves, released, stop, cycles):
    half = corner.vdd / 2
    time_axis = waves["time"]
    ref = measure.crossings(time_axis, waves["ph0"], half)
    fed = measure.crossings(time_axis, waves["ph10"], half)
    # the first ph10 edge that the PFD compares is the one launched by the ph0 edge that released it
    fed = fed[fed > released]
    ref = ref[ref > released - period]
    target = np.array([ref[np.argmin(np.abs(ref - edge))] for edge in fed])
    errors = (fed - target) * 1e12
    if errors.size < cycles - 4 or np.any(np.abs(errors) > period * 1e12 / 2):
        raise measure.MeasureError(f"{errors.size} line edges paired for {cycles} cycles, or one lies off by half a period")
    verdict = measure.lock_verdict(errors, LOCK_BAND_PS, LOCK_WINDOW_PS)

    window = time_axis > stop - POWER_CYCLES * period
    power = -np.trapezoid(waves["idd"][window], time_axis[window]) / (time_axis[window][-1] - time_axis[window][0]) * corner.vdd

    rises = measure.crossings(time_axis, waves["clk_out"], half)
    falls = measure.crossings(time_axis, waves["clk_out"], half, rising=False)
    late = stop - POWER_CYCLES * period
    duties = measure.duty(rises[rises > late], falls[falls > late], period)
    vctrl = np.interp(fed, time_axis, waves["vctrl"])
    return {
        "locked": int(verdict["locked"]),
        "lock_cycles": verdict["lock_cycles"],
        "static_phase_err_ps": abs(verdict["final"]),
        "static_phase_err_signed_ps": verdict["final"],
        "settled_err_fit_ps": verdict["fitted"],
        "alpha": verdict["alpha"],
        "power_mw": power * 1e3,
        "start_err_ps": errors[0],
        "output_duty_pct": float(np.mean(duties) * 100),
    }, np.column_stack([np.arange(errors.size), errors, vctrl])


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--fin", type=float, default=3.2, help="input frequency, GHz")
    parser.add_argument("--step", type=float, help=f"largest time step, ps (default: a {STEPS_PER_CYCLE}th of the "
                        f"period, {line.MAX_STEP * 1e12:g} ps at most)")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="input cycles after the PFD's release")
    parser.add_argument("--seed", type=int, default=SEED, help="mismatch seed")
    parser.add_argument("--start-only", action="store_true", help="find the band and the start voltage, then stop")
    options = parser.parse_args()
    corner = sim.current_corner()
    period = 1e-9 / options.fin
    step = options.step * 1e-12 if options.step else line.step_for(period, STEPS_PER_CYCLE)
    started = time.time()

    held_line = HeldLine(corner, period, options.seed)
    band, ends = choose_band(held_line)
    vctrl, held = start_voltage(held_line, band, ends)
    tuning_cpu = sim.spent["cpu_seconds"]
    if options.start_only:
        for name, value in {"band": band, "start_vctrl_v": vctrl, "start_held_err_ps": held[vctrl],
                            "held_runs": held_line.runs, "cpu_s": tuning_cpu}.items():
            print(f"{name} = {value:.6g}")
        return

    _, build_cpu = cosim.build(sim.work_folder("loop"))
    parameters, schedule = deck_parameters(period, band, vctrl, step, options.cycles)
    result = sim.run_deck("loop", "bench/loop.sp", corner, parameters, seed=options.seed, timeout_minutes=80)
    cosim.check_log(result.log, "loop")
    waves = measure.read_wrdata(result.folder / "loop.dat", PROBES + FLAGS)
    logic, released = logic_figures(corner, period, band, waves, schedule, step)
    values, transient = figures(corner, period, waves, released, schedule["stop"], options.cycles)
    np.savetxt(result.folder / "lock.csv", transient, fmt="%.6g", delimiter=",", header="cycle,error_ps,vctrl_v")
    values |= logic
    loop_cpu = sim.spent["cpu_seconds"]

    # the model on the same step, with parameters from this corner's block benches and the loop's own held runs
    errors = transient[:, 1]
    values["model_err_pct"], model_figures, model_errors = model.loop_comparison(
        corner, period, band, held, vctrl, errors, START_ERROR_PS, options.cycles, options.seed, result.folder,
        held_line.fast_end)
    np.savetxt(result.folder / "model_step.csv", np.column_stack([np.arange(model_errors.size), model_errors]),
               fmt="%.6g", delimiter=",", header="cycle,error_ps")
    if "logic_locked_cycle" in model_figures:
        values["model_logic_locked_cycle"] = model_figures["logic_locked_cycle"]
    values |= {"band": band, "start_vctrl_v": vctrl, "devices": result.devices, "step_ps": step * 1e12,
               "cpu_tuning_s": tuning_cpu, "cpu_logic_build_s": build_cpu, "cpu_loop_s": result.cpu_seconds,
               "cpu_model_s": sim.spent["cpu_seconds"] - loop_cpu, "cpu_s": sim.spent["cpu_seconds"] + build_cpu}
    log(f"tuning, build and loop took {time.time() - started:.0f} s of wall time")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        log(f"loop: {error}")
        sys.exit(1)
