#!/usr/bin/env python3
"""Closed loop on transistors at one corner: 80 input cycles at 3.2 GHz, 50 % setting, from 30 ps short of lock."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rutil import decks, line, measure, sim  # noqa: E402

FREQUENCY = 3.2e9
PERIOD = 1 / FREQUENCY
CODE = 3
CYCLES = 80
SETTLE_CYCLES = 10
START_ERROR_PS = -30.0
START_TOLERANCE_PS = 2.0
START_STEPS = 3
LOCK_BAND_PS = 3.0
SEED = 1001
POWER_CYCLES = 20
PROBES = ["ph0", "ph10", "vctrl", "clk_out", "idd"]


def log(text):
    print(text, file=sys.stderr, flush=True)


def choose_band(corner):
    """The first band whose window reaches T at its slow end and the start point at its fast end, as the search does."""
    for band in range(4):
        curve = line.tuning(corner, band, PERIOD, seed=SEED, name=f"loop_tuning_b{band}")
        log(f"band {band}: error {curve.error_ps.min():.1f} to {curve.error_ps.max():.1f} ps over vctrl "
            f"{curve.vctrl.min():.3f} to {curve.vctrl.max():.3f} V")
        if curve.error_ps.min() <= START_ERROR_PS and curve.error_ps.max() >= 0:
            return band, curve
    raise measure.MeasureError("no band reaches both the lock point and the start point inside the window")


def start_voltage(corner, band, curve):
    """vctrl for the start error: interpolated on the curve, then secant steps on held runs (three at most)."""
    tried = [curve.voltage_at(START_ERROR_PS)]
    errors = [line.error_at(corner, band, PERIOD, tried[0], seed=SEED, name="loop_hold0")]
    near = np.argsort(np.abs(curve.vctrl - tried[0]))[:6]
    slope = np.polyfit(curve.vctrl[near], curve.error_ps[near], 1)[0]
    for step in range(1, START_STEPS):
        if abs(errors[-1] - START_ERROR_PS) <= START_TOLERANCE_PS:
            break
        if step > 1:
            slope = (errors[-1] - errors[-2]) / (tried[-1] - tried[-2])
        tried.append(tried[-1] + (START_ERROR_PS - errors[-1]) / slope)
        errors.append(line.error_at(corner, band, PERIOD, tried[-1], seed=SEED, name=f"loop_hold{step}"))
    log("start: " + ", ".join(f"{volts:.4f} V gives {error:.1f} ps" for volts, error in zip(tried, errors)))
    return tried[-1]


def deck(corner, band, vctrl):
    settle = SETTLE_CYCLES * PERIOD
    stop = settle + CYCLES * PERIOD
    select = {f"sel_in{bit}": int(bit == CODE) for bit in range(7)}
    enable = f"0 0 {settle:.6g} 0 {settle + 20e-12:.6g} {{vdd}}"
    levels = {"b0": band & 1, "b1": band >> 1, "preset": 0, "pdn": 0, "fb": 0, "rstn": 1, "en": enable, **select}
    ports = ("clk_in clk_out clk_div4 rstn en preset pdn fb b0 b1 sel_in6 sel_in5 sel_in4 sel_in3 sel_in2 sel_in1 "
             "sel_in0 early late harm vlo vhi clk_ok rdy vdd vss")
    return (decks.supplies() + "vddc vddc 0 {vdd}\n" + decks.clock("clk_in", PERIOD) + decks.codes(levels, "vddc") +
            f"xrutil {ports} rutil_analog\n"
            "cload clk_out 0 20f\n"
            f".ic v(xrutil.vctrl)={vctrl:.6g} v(xrutil.xcp.vrep)={vctrl:.6g}\n"
            f".tran 1p {stop:.6g} uic\n"
            ".control\nrun\n"
            "wrdata loop.dat v(xrutil.ph0) v(xrutil.ph10) v(xrutil.vctrl) v(clk_out) i(vdd)\n"
            ".endc\n"), settle, stop


def figures(corner, waves, settle, stop):
    half = corner.vdd / 2
    time_axis = waves["time"]
    ref = measure.crossings(time_axis, waves["ph0"], half)
    fed = measure.crossings(time_axis, waves["ph10"], half)
    fed = fed[fed > settle + PERIOD / 2]
    ref = ref[ref > settle - PERIOD]
    target = np.array([ref[np.argmin(np.abs(ref - edge))] for edge in fed])
    errors = (fed - target) * 1e12
    if errors.size < CYCLES - 4 or np.any(np.abs(errors) > PERIOD * 1e12 / 2):
        raise measure.MeasureError(f"{errors.size} line edges paired for {CYCLES} cycles, or one lies off by half a period")
    settled, first, final = measure.settling(errors, LOCK_BAND_PS)

    window = time_axis > stop - POWER_CYCLES * PERIOD
    power = -np.trapezoid(waves["idd"][window], time_axis[window]) / (time_axis[window][-1] - time_axis[window][0]) * corner.vdd

    rises = measure.crossings(time_axis, waves["clk_out"], half)
    falls = measure.crossings(time_axis, waves["clk_out"], half, rising=False)
    late = stop - POWER_CYCLES * PERIOD
    duties = measure.duty(rises[rises > late], falls[falls > late], PERIOD)
    vctrl = np.interp(fed, time_axis, waves["vctrl"])
    return {
        "locked": int(settled),
        "lock_cycles": first,
        "static_phase_err_ps": abs(final),
        "power_mw": power * 1e3,
        "start_err_ps": errors[0],
        "output_duty_pct": float(np.mean(duties) * 100),
    }, np.column_stack([np.arange(errors.size), errors, vctrl])


def main():
    corner = sim.current_corner()
    started = time.time()
    band, curve = choose_band(corner)
    vctrl = start_voltage(corner, band, curve)
    tuning_cpu = sim.spent["cpu_seconds"]
    text, settle, stop = deck(corner, band, vctrl)
    result = sim.run("loop", text, corner, seed=SEED, timeout_minutes=80)
    waves = measure.read_wrdata(result.folder / "loop.dat", PROBES)
    values, transient = figures(corner, waves, settle, stop)
    np.savetxt(result.folder / "lock.csv", transient, fmt="%.6g", delimiter=",", header="cycle,error_ps,vctrl_v")
    values |= {"band": band, "start_vctrl_v": vctrl, "devices": result.devices,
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
