#!/usr/bin/env python3
"""PFD and charge pump: balance point, pump current, pulse widths and saturation margins, and the balance over seeds."""

import argparse
import concurrent.futures
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rutil import line, measure, sim  # noqa: E402

DECK = "bench/pump.sp"
PERIOD = 1 / 3.2e9
CYCLES = 16
AVERAGED = 6
STEPS = 200
SKEW = 20e-12
VCTRL = 0.30
NAMED_SEEDS = range(1001, 1017)
THREE_SIGMA = 0.06

# A pump whose charge moves by less than this share of the nominal current with skew counts as dead.
DEAD_SHARE = 0.2

# First unit of each group: (label, device, drain node, source node). The sources must stay saturated; the
# replica switches, which carry the current between pulses, are switches, so their drop is printed instead.
SOURCES = [("dn_source", "n57", "ns", "vss"), ("up_source", "n67", "vdd", "ps")]
SWITCHES = [("dn_switch", "n65", "vrep", "ns"), ("up_switch", "n75", "ps", "vrep")]
PUMP = Path(__file__).resolve().parents[1] / "spice/rutil_cp.sp"


def units(drain, gate, path=PUMP):
    """Names of the pump's transistors with this drain and gate, in lower case."""
    found = []
    for text in Path(path).read_text().lower().split("\n"):
        words = text.split()
        if len(words) > 3 and words[0].startswith("n") and words[1:3] == [drain, gate]:
            found.append(words[0])
    if not found:
        raise measure.MeasureError(f"pump: no transistor from {drain} gated by {gate} in {path}")
    return found


def stressed_offsets():
    """Offsets that cut the margins: 3 sigma on every unit of the down source, raising its current (delvtrand > 0
    raises the current of both device types), and on every switch unit, weakening it. The servo then raises the
    up current to match, so this case also sets the up source's worst margin; an offset on the up source alone
    only moves its gate."""
    stronger = units("ns", "vbn")
    weaker = [name for drain, gate in (("vctrl", "dn"), ("vrep", "dnb"), ("vctrl", "upb"), ("vrep", "up"))
              for name in units(drain, gate)]
    return {device: THREE_SIGMA for device in stronger} | {device: -THREE_SIGMA for device in weaker}


def stop_time(cycles=CYCLES):
    """Past the last whole cycle by 0.3 of a period, so the run never ends on a clock edge."""
    return cycles * PERIOD + 100.2e-12 + 0.3 * PERIOD


def run(corner, name, vhold, skew, seed=None, steps=STEPS, offsets=None):
    parameters = {"period": PERIOD, "skew": skew, "vhold": vhold, "stop": stop_time(), "step": PERIOD / steps}
    extra = ""
    if offsets:
        extra = ".control\n" + "".join(f"alter @n.xcp.{device}[delvtrand]={value:.4g}\n"
                                       for device, value in offsets.items()) + ".endc\n"
    return sim.run_deck(name, DECK, corner, parameters, seed=seed, extra=extra)


def net_charge(time, current, start, cycles):
    """Charge per cycle into vctrl (C, positive raises it) from start over a whole number of cycles."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.size < 2 or time.shape != current.shape:
        raise measure.MeasureError("charge: time and current need the same length, two samples at least")
    end = start + cycles * PERIOD
    if time[0] > start or time[-1] < end - 1e-15:
        raise measure.MeasureError("charge: the run does not cover the averaged cycles")
    inside = (time >= start) & (time <= end)
    return float(np.trapezoid(current[inside], time[inside])) / cycles


def pulse_width(time, wave, level, start, active_low=False):
    """Mean width (s) of the pulses after start, at level; upb is a low-going pulse."""
    wave = np.asarray(wave, float)
    if active_low:
        wave = 2 * level - wave
    rises = measure.crossings(time, wave, level)
    falls = measure.crossings(time, wave, level, rising=False)
    return float(np.mean(measure.duty(rises[rises > start], falls[falls > start], 1.0)))


class DeadPump(measure.MeasureError):
    """A pump whose current was measured but is too small or of the wrong sign to balance."""

    def __init__(self, text, current):
        super().__init__(text)
        self.current = current


def balance_point(aligned, skewed, skew, reference_current=None, aligned_skew=0.0):
    """(skew at which the net charge is zero, pump current) from the charge at two skews, aligned_skew and skew.
    Fails when a later fb does not add up charge, or adds less than DEAD_SHARE of reference_current."""
    if not skew > aligned_skew:
        raise measure.MeasureError("balance: the second skew must be later than the first")
    current = (skewed - aligned) / (skew - aligned_skew)
    if not np.isfinite(current):
        raise measure.MeasureError(f"balance: no charge figure ({aligned:.3g}, {skewed:.3g} C)")
    if current <= 0:
        raise DeadPump(f"balance: a later fb did not add up charge ({aligned:.3g}, {skewed:.3g} C)", current)
    if reference_current is not None and current < DEAD_SHARE * reference_current:
        raise DeadPump(f"balance: the pump gives {current * 1e6:.3g} uA, under {DEAD_SHARE:.0%} of "
                       f"{reference_current * 1e6:.3g} uA", current)
    return aligned_skew - aligned / current, current


def input_skew(time, ref, fed, level, start):
    """Mean delay (s) of each rising edge of fed after the nearest rising edge of ref, from start on."""
    ref_edges = measure.crossings(time, ref, level)
    fed_edges = measure.crossings(time, fed, level)
    ref_edges, fed_edges = ref_edges[ref_edges > start - PERIOD / 2], fed_edges[fed_edges > start]
    if ref_edges.size == 0 or fed_edges.size == 0:
        raise measure.MeasureError("skew: no rising edge on ph0 or ph10")
    nearest = ref_edges[np.argmin(np.abs(fed_edges[:, None] - ref_edges[None, :]), axis=1)]
    return float(np.mean(fed_edges - nearest))


def spread(balances):
    """(sigma, worst magnitude, dead count) of balance points in ps, where a dead pump is nan."""
    values = np.asarray(balances, float)
    if values.size == 0:
        raise measure.MeasureError("spread: no seed")
    working = values[np.isfinite(values)]
    if working.size < 2:
        raise measure.MeasureError("spread: fewer than two working pumps")
    return float(np.std(working, ddof=1)), float(np.max(np.abs(working))), int(values.size - working.size)


def seed_currents(currents, seeds, what):
    """The pump currents {seed: current} of seeds, in their order, as an array; a seed without a finite current, or
    no seed at all, fails with what in the message."""
    seeds = list(seeds)
    missing = [seed for seed in seeds if seed not in currents or not np.isfinite(currents[seed])]
    if missing or not seeds:
        raise measure.MeasureError(f"{what}: no pump current of seed {missing[0] if missing else 'any'}")
    return np.array([currents[seed] for seed in seeds], float)


def current_spread(currents, seeds):
    """(mean, sigma, sigma in % of the mean) of the pump currents {seed: current} over seeds, in the currents'
    unit. A dead pump counts with the current it gave; a seed without a finite current fails."""
    values = seed_currents(currents, seeds, "current spread")
    if values.size < 2:
        raise measure.MeasureError("current spread: fewer than two seeds")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    if not mean > 0:
        raise measure.MeasureError(f"current spread: mean current {mean:.3g} is not positive")
    return mean, sigma, 100 * sigma / mean


def charge(corner, vhold, skew, seed, name, steps=STEPS):
    """Net charge per cycle over the last cycles, the skew of ph10 after ph0 at the PFD, and the widths of upb and dn."""
    result = run(corner, name, vhold, skew, seed, steps)
    waves = measure.read_wrdata(result.folder / "pump.dat", ["current", "upb", "dn", "ph0", "ph10"])
    start = stop_time() - 0.3 * PERIOD - AVERAGED * PERIOD
    into = net_charge(waves["time"], waves["current"], start, AVERAGED)
    half = corner.vdd / 2
    widths = (pulse_width(waves["time"], waves["upb"], half, start, active_low=True),
              pulse_width(waves["time"], waves["dn"], half, start))
    return into, input_skew(waves["time"], waves["ph0"], waves["ph10"], half, start), widths


# The loop's static phase error is taken from ph0 and ph10 at the tap buffers' outputs, so the balance point is the
# skew there, not at the sources; the tap buffers stay in the bench for their edges and their load.
def balance(corner, vhold, seed, tag, reference_current=None, steps=STEPS):
    aligned, aligned_skew, widths = charge(corner, vhold, 0.0, seed, f"pump_{tag}_aligned", steps)
    skewed, skewed_skew, _ = charge(corner, vhold, SKEW, seed, f"pump_{tag}_skewed", steps)
    offset, current = balance_point(aligned, skewed, skewed_skew, reference_current, aligned_skew)
    return offset, current, widths


def seeded(corner, vhold, seed, reference_current):
    """(balance point, pump current, CPU seconds counted while it ran) of one seed; in a worker process of its own the
    CPU is that of its runs alone. A dead pump is a result of the design: its balance is kept as nan, and its current
    as measured where the runs gave one, else nan."""
    spent = sim.spent["cpu_seconds"]
    try:
        offset, current, _ = balance(corner, vhold, seed, f"{corner.name}_{seed}", reference_current)
    except measure.MeasureError as error:
        print(f"pump: seed {seed}: {error}", file=sys.stderr)
        offset, current = float("nan"), error.current if isinstance(error, DeadPump) else float("nan")
    return offset, current, sim.spent["cpu_seconds"] - spent


def margins(corner, vhold):
    """Headroom and saturation margin (Vds minus vdsat) of the first unit of each source, and the drop of each
    replica switch, with the 3-sigma offsets of stressed_offsets(), at a quiet point just before the last ref edge."""
    offsets = stressed_offsets()
    result = run(corner, f"pump_margin_{corner.name}_{vhold:.3f}", vhold, 0.0, None, STEPS, offsets)
    names = ["vctrl", "vrep", "ns", "ps"] + [f"{device}_vdsat" for device in ("n57", "n65", "n67", "n75")]
    waves = measure.read_wrdata(result.folder / "margins.dat", names)
    moment = stop_time() - 0.3 * PERIOD - 0.05 * PERIOD
    at = {key: float(np.interp(moment, waves["time"], value)) for key, value in waves.items() if key != "time"}
    at |= {"vdd": corner.vdd, "vss": 0.0}
    found = {f"margin_{label}": abs(at[drain] - at[source]) - at[f"{device}_vdsat"]
             for label, device, drain, source in SOURCES}
    found |= {f"headroom_{label}": abs(at[drain] - at[source]) for label, _, drain, source in SOURCES}
    return found | {f"drop_{label}": abs(at[drain] - at[source]) for label, _, drain, source in SWITCHES}


def seed_range(text):
    first, _, last = text.partition("-")
    return range(int(first), int(last or first) + 1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vctrl", type=float, default=VCTRL, help="held control voltage, near the 3.2 GHz lock point")
    parser.add_argument("--seeds", type=seed_range, default=NAMED_SEEDS, help="first-last, for example 3001-3064")
    parser.add_argument("--seeds-only", action="store_true", help="skip the nominal widths, margins and step check")
    parser.add_argument("--workers", type=int, default=2)
    options = parser.parse_args()
    corner = sim.current_corner()

    offset, current, (up_width, down_width) = balance(corner, options.vctrl, None, f"{corner.name}_nominal")
    print(f"pfd_balance_ps = {offset * 1e12:.4g}")
    print(f"pump_current_ua = {current * 1e6:.4g}")
    if not options.seeds_only:
        print(f"up_width_ps = {up_width * 1e12:.4g}")
        print(f"dn_width_ps = {down_width * 1e12:.4g}")
        check, _, _ = balance(corner, options.vctrl, None, f"{corner.name}_nominal_1ps", steps=round(PERIOD / 1e-12))
        print(f"pfd_balance_1ps_step_ps = {check * 1e12:.4g}")
        for end, vhold in zip(("lo", "hi"), line.WINDOW):
            for label, value in margins(corner, vhold).items():
                print(f"{label}_{end}_mv = {value * 1e3:.4g}")

    seeds = list(options.seeds)
    with concurrent.futures.ProcessPoolExecutor(options.workers) as pool:
        found = list(pool.map(seeded, [corner] * len(seeds), [options.vctrl] * len(seeds), seeds,
                              [current] * len(seeds)))
    offsets = np.array([item[0] for item in found]) * 1e12
    currents = np.array([item[1] for item in found]) * 1e6
    for seed, value, amps in zip(seeds, offsets, currents):
        print(f"pump_balance_seed{seed}_ps = {value:.4g}")
        print(f"pump_current_seed{seed}_ua = {amps:.4g}")
    sigma, worst, dead = spread(offsets)
    print(f"pump_dead_seeds = {dead}")
    print(f"pump_balance_mean_ps = {np.nanmean(offsets):.4g}")
    print(f"pump_balance_sigma_ps = {sigma:.4g}")
    print(f"pump_balance_worst_ps = {worst:.4g}")
    mean, sigma, share = current_spread(dict(zip(seeds, currents)), seeds)
    print(f"pump_current_mean_ua = {mean:.4g}")
    print(f"pump_current_sigma_ua = {sigma:.4g}")
    print(f"pump_current_sigma_pct = {share:.4g}")
    print(f"cpu_s = {sim.spent['cpu_seconds'] + sum(item[2] for item in found):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
