#!/usr/bin/env python3
"""PFD and charge pump balance: the skew of ph10 against ph0 at which the pump's net charge is zero."""

import argparse
import concurrent.futures
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rutil import decks, measure, sim  # noqa: E402

PERIOD = 1 / 3.2e9
SKEW = 20e-12
SETTLE_CYCLES = 40
CYCLES = 12
SEEDS = range(1001, 1017)


def deck(vctrl, skew):
    """ph0 and ph10 through tap buffers from two sources, fb later than ref by skew; vctrl held by a source."""
    stop = (SETTLE_CYCLES + CYCLES) * PERIOD
    return (decks.supplies() + decks.clock("ref_in", PERIOD, delay=100e-12, name="ref") +
            decks.clock("fb_in", PERIOD, delay=100e-12 + skew, name="fb") +
            decks.codes({"en": 1, "preset": 0, "pdn": 0}) +
            "xtr ref_in ph0 vdd vss rutil_tapbuf\n"
            "xtf fb_in ph10 vdd vss rutil_tapbuf\n"
            "xbias pdn ibcp ibdl rdy vdd vss rutil_bias\n"
            "xpfd ph0 ph10 en up upb dn dnb vdd vss rutil_pfd\n"
            "xvcbias vctrl ibdl pdn vcn vcp ipump vdd vss rutil_vcbias\n"
            "xcp up upb dn dnb en preset ibcp ipump vctrl vdd vss rutil_cp\n"
            f"vhold vctrl 0 {vctrl}\n"
            f".ic v(xcp.vrep)={vctrl}\n"
            f".tran 1p {stop:.6g} uic\n"
            ".control\nrun\nwrdata pump.dat i(vhold) v(up) v(dn)\n.endc\n"), stop


def charge(corner, vctrl, skew, seed, name):
    """Net charge per cycle into vctrl (C, positive raises vctrl) and the widths of up and dn pulses."""
    text, stop = deck(vctrl, skew)
    result = sim.run(name, text, corner, seed)
    waves = measure.read_wrdata(result.folder / "pump.dat", ["current", "up", "dn"])
    time_axis = waves["time"]
    start = stop - CYCLES * PERIOD
    window = time_axis >= start
    into = np.trapezoid(waves["current"][window], time_axis[window]) / CYCLES
    widths = []
    for signal in ("up", "dn"):
        rises = measure.crossings(time_axis, waves[signal], corner.vdd / 2)
        falls = measure.crossings(time_axis, waves[signal], corner.vdd / 2, rising=False)
        widths.append(float(np.mean(measure.duty(rises[rises > start], falls[falls > start], 1.0))))
    return into, widths


def balance(corner, vctrl, seed):
    """Skew at which the net charge is zero, by two runs, and the pump current."""
    tag = "nominal" if seed is None else seed
    aligned, widths = charge(corner, vctrl, 0.0, seed, f"pump_{tag}_aligned")
    skewed, _ = charge(corner, vctrl, SKEW, seed, f"pump_{tag}_skewed")
    current = (skewed - aligned) / SKEW
    if current <= 0:
        raise measure.MeasureError(f"seed {seed}: a later fb did not add up charge ({aligned:.3g}, {skewed:.3g} C)")
    return -aligned / current, current, widths


def seeded(corner, vctrl, seed):
    """balance() for one seed; a pump whose up current no longer responds is a result of the design, kept as nan."""
    try:
        return balance(corner, vctrl, seed)
    except measure.MeasureError as error:
        print(f"pump: {error}", file=sys.stderr)
        return float("nan"), float("nan"), (float("nan"), float("nan"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vctrl", type=float, default=0.32, help="held control voltage, near the 3.2 GHz lock point")
    parser.add_argument("--workers", type=int, default=3)
    options = parser.parse_args()
    corner = sim.current_corner()

    offset, current, (up_width, down_width) = balance(corner, options.vctrl, None)
    print(f"pfd_balance_ps = {offset * 1e12:.4g}")
    print(f"pump_current_ua = {current * 1e6:.4g}")
    print(f"up_width_ps = {up_width * 1e12:.4g}")
    print(f"dn_width_ps = {down_width * 1e12:.4g}")

    with concurrent.futures.ProcessPoolExecutor(options.workers) as pool:
        found = list(pool.map(seeded, [corner] * len(SEEDS), [options.vctrl] * len(SEEDS), SEEDS))
    offsets = np.array([item[0] for item in found]) * 1e12
    for seed, value in zip(SEEDS, offsets):
        print(f"pump_balance_seed{seed}_ps = {value:.4g}")
    working = offsets[np.isfinite(offsets)]
    print(f"pump_dead_seeds = {offsets.size - working.size}")
    if working.size > 1:
        print(f"pump_balance_worst_ps = {np.max(np.abs(working)):.4g}")
        print(f"pump_balance_sigma_ps = {np.std(working, ddof=1):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
