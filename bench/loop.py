#!/usr/bin/env python3
"""Closed loop on transistors at one corner: 80 input cycles (3.2 GHz unless --fin), 50 % setting, from 30 ps short of lock."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rutil import line, measure, sim  # noqa: E402

CODE = 3
CYCLES = 80
SETTLE_CYCLES = 10
START_ERROR_PS = -30.0
START_TOLERANCE_PS = 2.0
LOCK_BAND_PS = 3.0
# half-width of the window sampler's lock window, about 10 ps
LOCK_WINDOW_PS = 10.0
SEED = 1001
POWER_CYCLES = 20
STEPS_PER_CYCLE = 200
PROBES = ["ph0", "ph10", "vctrl", "clk_out", "idd"]


def log(text):
    print(text, file=sys.stderr, flush=True)


def choose_band(corner, period):
    """The first band, from band 0, whose held line reaches the start error at the window's fast end and T at its
    slow end, as the search takes it; only the bands tried are run. A line that loses its pulses at the slow end
    is slower than T there."""
    for band in range(4):
        fast = line.error_at(corner, band, period, line.WINDOW[1], SEED, f"loop_b{band}_fast", line.COARSE_STEPS)
        try:
            slow = line.error_at(corner, band, period, line.WINDOW[0], SEED, f"loop_b{band}_slow", line.COARSE_STEPS)
        except measure.MeasureError as error:
            log(f"band {band}: at {line.WINDOW[0]} V {error}")
            slow = np.inf
        log(f"band {band}: held error {fast:+.1f} ps at {line.WINDOW[1]} V, {slow:+.1f} ps at {line.WINDOW[0]} V")
        if fast <= START_ERROR_PS and slow >= 0:
            return band, {line.WINDOW[1]: fast, line.WINDOW[0]: slow}
    raise measure.MeasureError("no band reaches both the start point and T inside the window")


def start_voltage(corner, band, period, ends, steps=4):
    """vctrl at which the held line is START_ERROR_PS from T: first interpolated between the band's two held ends
    (or a second point near the fast end, if the slow end lost its pulses), then secant steps on held runs."""
    if np.isfinite(ends[line.WINDOW[0]]):
        tried, errors = list(ends), list(ends.values())
    else:
        tried = [line.WINDOW[1], line.WINDOW[1] - 0.03]
        errors = [ends[line.WINDOW[1]], line.error_at(corner, band, period, tried[1], SEED, "loop_start")]
    for step in range(steps):
        slope = (errors[-1] - errors[-2]) / (tried[-1] - tried[-2])
        if not slope < 0:
            raise measure.MeasureError(f"the held error does not fall with vctrl: {errors}")
        tried.append(float(np.clip(tried[-1] + (START_ERROR_PS - errors[-1]) / slope, line.WINDOW[0], line.WINDOW[1])))
        errors.append(line.error_at(corner, band, period, tried[-1], SEED, f"loop_start{step}"))
        if abs(errors[-1] - START_ERROR_PS) <= START_TOLERANCE_PS:
            break
    log("start: " + ", ".join(f"{volts:.4f} V gives {error:+.1f} ps" for volts, error in zip(tried, errors)))
    if abs(errors[-1] - START_ERROR_PS) > START_TOLERANCE_PS:
        raise measure.MeasureError(f"the start search ended {errors[-1] - START_ERROR_PS:+.1f} ps from its target")
    return tried[-1]


def deck_parameters(period, band, vctrl, step):
    settle = SETTLE_CYCLES * period
    stop = settle + CYCLES * period
    return {"period": period, "settle": settle, "stop": stop, "step": step, "b0": band & 1, "b1": band >> 1,
            "vstart": vctrl}, settle, stop


def figures(corner, period, waves, settle, stop):
    half = corner.vdd / 2
    time_axis = waves["time"]
    ref = measure.crossings(time_axis, waves["ph0"], half)
    fed = measure.crossings(time_axis, waves["ph10"], half)
    fed = fed[fed > settle + period / 2]
    ref = ref[ref > settle - period]
    target = np.array([ref[np.argmin(np.abs(ref - edge))] for edge in fed])
    errors = (fed - target) * 1e12
    if errors.size < CYCLES - 4 or np.any(np.abs(errors) > period * 1e12 / 2):
        raise measure.MeasureError(f"{errors.size} line edges paired for {CYCLES} cycles, or one lies off by half a period")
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
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fin", type=float, default=3.2, help="input frequency, GHz")
    parser.add_argument("--step", type=float, help="largest time step, ps (default: a 200th of the period)")
    options = parser.parse_args()
    corner = sim.current_corner()
    period = 1e-9 / options.fin
    step = options.step * 1e-12 if options.step else period / STEPS_PER_CYCLE
    started = time.time()

    band, ends = choose_band(corner, period)
    vctrl = start_voltage(corner, band, period, ends)
    tuning_cpu = sim.spent["cpu_seconds"]

    parameters, settle, stop = deck_parameters(period, band, vctrl, step)
    result = sim.run_deck("loop", "bench/loop.sp", corner, parameters, seed=SEED, timeout_minutes=80)
    waves = measure.read_wrdata(result.folder / "loop.dat", PROBES)
    values, transient = figures(corner, period, waves, settle, stop)
    np.savetxt(result.folder / "lock.csv", transient, fmt="%.6g", delimiter=",", header="cycle,error_ps,vctrl_v")
    values |= {"band": band, "start_vctrl_v": vctrl, "devices": result.devices, "step_ps": step * 1e12,
               "cpu_tuning_s": tuning_cpu, "cpu_loop_s": result.cpu_seconds}
    log(f"tuning and loop took {time.time() - started:.0f} s of wall time")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        log(f"loop: {error}")
        sys.exit(1)
