#!/usr/bin/env python3
"""The output during a search (review R43): clk_out on transistors while the line sits at band 0's preset, the PFD in
reset and fb low, at 3.2 GHz with duty code 6, the code with the shortest hold phase."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rutil import line, measure, netlist, sim  # noqa: E402

import duty  # noqa: E402

DECK = "bench/output_at_preset.sp"
PRESET_DECK = "bench/preset.sp"
FREQUENCY = 3.2e9
CODE = 6
STEPS_PER_CYCLE = 200

# The code steps up at CODE_AT cycles, before any set edge, and the retimer takes it through its power-up path; the
# load request the logic sends follows. The bias starts from its table at vpre. In the analog top vctrl does not
# stay at the preset bench's vpre but moves on toward the top's own level (13 mV higher at tt, with a time constant
# of about 6 ns), so the run lasts as long as the logic holds the preset, 16 logic cycles or 64 input cycles at
# 3.2 GHz, and 8 cycles more.
CODE_AT = 2.37
CYCLES = 72
# The line counts as settled from the first period after which every line delay stays within SETTLE_TOLERANCE of
# the mean of the last SETTLE_TAIL, and at least SETTLED_PERIODS whole output periods must follow.
SETTLE_TOLERANCE = 0.5e-12
SETTLE_TAIL = 4
SETTLED_PERIODS = 8
# Code 6's hold phase in lock, a fifth of the period
LOCK_HOLD_SHARE = 0.2
# vctrl of the preset bench must have come this close to vpre
PRESET_REACHED = 0.01

PROBES = (["clk_in"] + [f"ph{k}" for k in range(11)] +
          ["hold", "set", "rst", "trk", "clk_out", "vctrl", "vcn", "vcp", "sel6", "ld", "preset", "vpre"])


def log(text):
    print(text, file=sys.stderr, flush=True)


def label(corner):
    kwire = corner.params.get("kwire")
    return corner.name + ("_2w" if kwire is not None and float(kwire) == 2 else "")


# ---------------------------------------------------------------- measurements

def preset_level(waves, vdd):
    """(vpre, vctrl at the end) of the preset bench: the preset node's last value, which the model takes as the
    preset's target too. The bench's 10 ns of preset are 2 to 4 time constants, so vctrl need not have arrived;
    it must have come from its start toward vpre."""
    rises = measure.crossings(waves["time"], waves["preset"], vdd / 2)
    if rises.size != 1:
        raise measure.MeasureError("preset: the preset does not rise once")
    target, reached = float(waves["vpre"][-1]), float(waves["vctrl"][-1])
    start = float(np.interp(rises[0], waves["time"], waves["vctrl"]))
    if not abs(reached - target) < PRESET_REACHED + abs(start - target) / 2:
        raise measure.MeasureError(f"preset: vctrl ends {1e3 * (reached - target):+.1f} mV from vpre, "
                                   f"{1e3 * (start - target):+.1f} mV at the preset's start")
    return target, reached


def line_delays(ph_edges, limit):
    """(ph0 edge, ph0 to ph10 delay) of every ph0 edge whose edge reaches ph10, each tap's next edge followed in
    turn, so that a line longer than the period still pairs its own edges. A stage slower than limit stops the
    follow."""
    moments = np.asarray(ph_edges[0], float)
    starts = moments.copy()
    for edges in ph_edges[1:]:
        following = measure.next_after(np.sort(np.asarray(edges, float)), moments)
        moments = np.where(following - moments < limit, following, np.nan)
    keep = np.isfinite(moments)
    if not np.any(keep):
        raise measure.MeasureError("no ph0 edge reaches ph10")
    return starts[keep], (moments - starts)[keep]


def settled_from(moments, delays, tolerance=SETTLE_TOLERANCE, tail=SETTLE_TAIL):
    """(time, final delay): the first ph0 edge from which every line delay lies within tolerance of the mean of the
    last tail delays, and that mean; time is None where that holds only for the last tail delays or fewer."""
    delays = np.asarray(delays, float)
    if delays.size < tail + 1:
        raise measure.MeasureError(f"{delays.size} line delays, too few to judge the settling")
    final = float(np.mean(delays[-tail:]))
    outside = np.nonzero(np.abs(delays - final) > tolerance)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    return (float(moments[first]) if first < delays.size - tail else None), final


def phases(rises, falls, start, end):
    """Each hold phase (output low, a fall to the next rise) that starts in [start, end) and the track phase (high,
    that rise to the next fall) after it, as arrays of (fall, hold, track)."""
    rises, falls = np.sort(np.asarray(rises, float)), np.sort(np.asarray(falls, float))
    chosen = falls[(falls >= start) & (falls < end)]
    rise = measure.next_after(rises, chosen)
    fall = measure.next_after(falls, rise)
    keep = np.isfinite(rise) & np.isfinite(fall)
    if not np.any(keep):
        raise measure.MeasureError(f"no whole hold and track between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return chosen[keep], (rise - chosen)[keep], (fall - rise)[keep]


def period_counts(boundaries, rises, falls):
    """(lost, doubled): periods with no rise or no fall, and periods with more than one rise or fall."""
    boundaries = np.asarray(boundaries, float)
    if boundaries.size < 2 or np.any(np.diff(boundaries) <= 0):
        raise measure.MeasureError("fewer than two increasing period boundaries")
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    lost = doubled = 0
    for start, end in zip(boundaries[:-1], boundaries[1:]):
        rose = np.count_nonzero((rises >= start) & (rises < end))
        fell = np.count_nonzero((falls >= start) & (falls < end))
        lost += rose == 0 or fell == 0
        doubled += rose > 1 or fell > 1
    return lost, doubled


def figures(edges, waves, period, vpre, stop):
    """The output's phases and the line at the preset, from the run's edges."""
    values = {}
    loaded = edges["sel6"]
    if loaded.size == 0:
        raise measure.MeasureError(f"the retimer never loaded code {CODE}")
    rises, falls = edges["clk_out"], edges["clk_out_fall"]
    first_rise = rises[rises > loaded[0]]
    if first_rise.size == 0:
        raise measure.MeasureError("no output pulse after the code's load")

    moments, delays = line_delays([edges[f"ph{k}"] for k in range(11)], period / 2)
    settled, final = settled_from(moments, delays)
    boundaries = duty.period_boundaries(edges["rst"], falls, period, float(loaded[0]) - period, stop)
    # every period from the one that the first pulse ends (the output is low from the start until the first set
    # edge, so the period of that edge has no fall), and the whole ones after the line has settled; a line still
    # moving at the end is a finding, and its figures are taken over the last SETTLED_PERIODS periods
    first = int(np.searchsorted(boundaries, first_rise[0]))
    if first >= boundaries.size:
        raise measure.MeasureError("no period boundary after the first output pulse")
    checked = boundaries[first:]
    checked = checked[checked < stop - period]
    after = checked[checked >= settled] if settled is not None else checked[-SETTLED_PERIODS - 1:]
    if after.size < 2:
        raise measure.MeasureError("no whole output period after the line settled")
    lost, doubled = period_counts(checked, rises, falls)
    lost_settled, doubled_settled = period_counts(after, rises, falls)

    # hold and track of the settled periods, the tap against ph0, and vctrl
    _, holds, tracks = phases(rises, falls, after[0], after[-1])
    in_window = (moments >= after[0]) & (moments < after[-1])
    taps = measure.next_after(np.sort(edges["ph2"]), moments[in_window]) - moments[in_window]
    window = (waves["time"] >= after[0]) & (waves["time"] <= after[-1])
    vctrl = waves["vctrl"][window]
    delay_to_fall = measure.next_after(falls, edges["clk_in"]) - edges["clk_in"]
    delay_to_fall = delay_to_fall[np.isfinite(delay_to_fall) & (edges["clk_in"] >= after[0])]

    values["line_settled"] = int(settled is not None and after.size - 1 >= SETTLED_PERIODS)
    values |= {
        "vpre_mv": 1e3 * vpre,
        "line_delay_ps": 1e12 * final,
        "line_delay_share_pct": 100 * final / period,
        "line_delay_first_ps": 1e12 * float(delays[0]),
        "line_delay_spread_settled_ps": 1e12 * float(np.ptp(delays[moments >= after[0]])),
        "tap2_delay_ps": 1e12 * float(np.mean(taps)),
        "line_settled_ns": 1e9 * settled if settled is not None else np.nan,
        "code_loaded_ns": 1e9 * float(loaded[0]),
        "periods_checked": checked.size - 1,
        "periods_settled": after.size - 1,
        "lost_periods": lost,
        "doubled_periods": doubled,
        "lost_periods_settled": lost_settled,
        "doubled_periods_settled": doubled_settled,
        "hold_min_ps": 1e12 * float(np.min(holds)),
        "hold_mean_ps": 1e12 * float(np.mean(holds)),
        "hold_max_ps": 1e12 * float(np.max(holds)),
        "hold_min_pct": 100 * float(np.min(holds)) / period,
        "hold_lock_ps": 1e12 * LOCK_HOLD_SHARE * period,
        "hold_short_of_lock_ps": 1e12 * (LOCK_HOLD_SHARE * period - float(np.min(holds))),
        "track_mean_ps": 1e12 * float(np.mean(tracks)),
        "track_max_ps": 1e12 * float(np.max(tracks)),
        "track_max_pct": 100 * float(np.max(tracks)) / period,
        "vctrl_mean_mv": 1e3 * float(np.mean(vctrl)),
        "vctrl_drift_mv": 1e3 * float(np.ptp(vctrl)),
        "vctrl_end_mv": 1e3 * float(waves["vctrl"][-1]),
        "vpre_node_end_mv": 1e3 * float(waves["vpre"][-1]) if "vpre" in waves else np.nan,
        "clk_in_to_hold_edge_ps": 1e12 * float(np.median(delay_to_fall)) if delay_to_fall.size else np.nan,
    }
    rows = period_rows(checked, rises, falls, moments, delays, waves, settled)
    findings = []
    if not values["line_settled"]:
        findings.append(f"the line had not settled within {SETTLE_TOLERANCE * 1e12:.1f} ps for {SETTLED_PERIODS} "
                        f"periods by the run's end")
    if lost:
        findings.append(f"{lost} periods without a rise or a fall at clk_out")
    if doubled:
        findings.append(f"{doubled} periods with two rises or falls at clk_out")
    return values, findings, rows


def period_rows(boundaries, rises, falls, moments, delays, waves, settled):
    """One line a checked period: its hold edge, the line delay of the last ph0 edge before it, vctrl there, and its
    hold and track phases, or its count of edges where it lacks one rise and one fall."""
    rows = []
    for number, (start, end) in enumerate(zip(boundaries[:-1], boundaries[1:]), start=1):
        fell, rose = falls[(falls >= start) & (falls < end)], rises[(rises >= start) & (rises < end)]
        mark = "settled" if settled is not None and start >= settled else "settling"
        if fell.size != 1 or rose.size != 1:
            rows.append(f"period {number} from {start * 1e9:.4f} ns ({mark}): {rose.size} rises and {fell.size} falls")
            continue
        before = np.nonzero(moments <= fell[0])[0]
        line_delay = f"{delays[before[-1]] * 1e12:.2f} ps" if before.size else "none"
        following = measure.next_after(np.sort(falls), rose[0])
        track = f"{(following - rose[0]) * 1e12:.2f} ps" if np.isfinite(following) else "open"
        vctrl = float(np.interp(fell[0], waves["time"], waves["vctrl"]))
        rows.append(f"period {number} from {start * 1e9:.4f} ns ({mark}): line {line_delay}, vctrl {vctrl * 1e3:.2f} mV, "
                    f"hold {(rose[0] - fell[0]) * 1e12:.2f} ps, track {track}")
    return rows


# ---------------------------------------------------------------- runs

def preset_run(corner, name):
    result = sim.run_deck(name, PRESET_DECK, corner, {})
    waves = measure.read_wrdata(result.folder / "preset.dat", ["preset", "vctrl", "vpre"])
    return preset_level(waves, corner.vdd), result.cpu_seconds


def output_run(corner, name, vpre, vstart, table, period, step, cycles=CYCLES):
    code = {f"s{bit}": int(bit == CODE) for bit in range(7)}
    stop = cycles * period
    parameters = {"period": period, "vpre": vpre, "vstart": vstart, "code_at": CODE_AT, "tstep": step, "tstop": stop,
                  **code}
    result = sim.run_deck(name, DECK, corner, parameters, extra=table.initial(vstart, "xrutil."), timeout_minutes=90)
    waves = measure.read_wrdata(result.folder / "output_at_preset.dat", PROBES)
    if waves["time"][-1] < stop - step:
        raise measure.MeasureError(f"the run ended at {waves['time'][-1] * 1e9:.3f} ns, before its stop")
    half = corner.vdd / 2
    edges = {probe: measure.crossings(waves["time"], waves[probe], half) for probe in PROBES
             if probe not in ("vctrl", "vcn", "vcp", "vpre")}
    edges["clk_out_fall"] = measure.crossings(waves["time"], waves["clk_out"], half, rising=False)
    return result, edges, waves, stop


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vstart-mv", type=float,
                        help="vctrl at the start, from which the preset pulls it to vpre (vpre if not given)")
    parser.add_argument("--cycles", type=int, default=CYCLES, help=f"input cycles of the run ({CYCLES})")
    options = parser.parse_args()
    corner = sim.current_corner()
    tag = label(corner) + (f"_from{options.vstart_mv:.0f}mv" if options.vstart_mv is not None else "")
    period = 1 / FREQUENCY
    step = line.step_for(period, STEPS_PER_CYCLE)

    (vpre, reached), preset_cpu = preset_run(corner, f"r43_preset_{tag}")
    log(f"preset bench: vpre {vpre * 1e3:.1f} mV, vctrl at its end {reached * 1e3:.1f} mV")
    vstart = vpre if options.vstart_mv is None else 1e-3 * options.vstart_mv
    table, table_cpu = duty.bias_table(corner, None, f"r43_bias_{tag}")
    result, edges, waves, stop = output_run(corner, f"r43_output_{tag}", vpre, vstart, table, period, step,
                                            options.cycles)
    values, findings, rows = figures(edges, waves, period, vpre, stop)
    values = {"corner": corner.name, "kwire": corner.params.get("kwire", 1), "frequency_ghz": FREQUENCY / 1e9,
              "code": CODE, "band": 0, "vstart_mv": 1e3 * vstart, **values, "step_ps": step * 1e12,
              "devices": result.devices,
              "cpu_preset_s": preset_cpu, "cpu_bias_table_s": table_cpu, "cpu_run_s": result.cpu_seconds}
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for row in rows:
        print(row)
    for finding in findings:
        print(f"finding: {finding}")
    print(f"findings = {len(findings)}")
    return 1 if findings else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, measure.MeasureError, netlist.NetlistError) as error:
        log(f"output_at_preset: {error}")
        sys.exit(1)
