#!/usr/bin/env python3
"""Lock-window and harmonic samplers, vctrl monitor, divide-by-4 and clock detector at the current corner."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rutil import decks, measure, sim  # noqa: E402

STEP = "0.5p"
RAMP = decks.EDGE_10_90 / 0.8
SYNC_LOAD = "bufx2_asap7_75t_l"


def log(text):
    print(text, file=sys.stderr)


def loads(nodes):
    return "".join(f"xload_{node} vss vdd {node} {node}_load {SYNC_LOAD}\n" for node in nodes)


def pwl(toggles):
    """Points of a level that starts low and toggles at each time in toggles, with 30 ps edges."""
    points, level = ["0 0"], 0
    for moment in toggles:
        points += [f"{moment:.6g} {{{level}*vdd}}", f"{moment + RAMP:.6g} {{{1 - level}*vdd}}"]
        level = 1 - level
    return f"pwl({' '.join(points)})"


def toggles_source(name, node, toggles):
    return f"v{name} {name}_src 0 {pwl(toggles)}\nr{name} {name}_src {node} 50\n"


def waves(result, names):
    return measure.read_wrdata(result.folder / "waves.txt", names)


def transient(stop, names, step=STEP):
    """ngspice can write one time twice at a rejected step, which read_wrdata refuses, so the run is put on the
    step grid with linearize before it is written."""
    vectors = " ".join(name if "(" in name else f"v({name})" for name in names)
    return f".tran {step} {stop:.6g} uic\n.control\nrun\nlinearize\nwrdata waves.txt {vectors}\n.endc\n"


def level_at(wave, time, moments, vdd):
    return (np.interp(moments, time, wave) > vdd / 2).astype(int)


# lock window and harmonic sampler

def window_run(corner, name, period, offsets, ph3_phases):
    """ph0 is a plain clock. In cycle n, ph10 is shifted by offsets[n] and ph3 rises ph3_phases[n] of a period after
    ph0. Each comes through a tap buffer."""
    start = 4 * period
    rises = [start + n * period for n in range(len(offsets))]
    body = decks.supplies()
    body += decks.clock("s0", period, delay=start, name="p0")
    body += toggles_source("p3", "s3", sorted(rise + (phase - 1) * period + half for rise, phase in zip(rises, ph3_phases)
                                           for half in (0, period / 2)))
    body += toggles_source("p10", "s10", sorted(rise + offset + half for rise, offset in zip(rises, offsets)
                                             for half in (0, period / 2)))
    body += "xt0 s0 ph0 vdd vss rutil_tapbuf\nxt3 s3 ph3 vdd vss rutil_tapbuf\nxt10 s10 ph10 vdd vss rutil_tapbuf\n"
    body += "xwin ph0 ph3 ph10 early late harm vdd vss rutil_window\n"
    body += loads(["early", "late", "harm"])
    names = ["ph0", "ph3", "ph10", "early", "late", "harm"]
    body += transient(rises[-1] + 0.75 * period, names)
    data = waves(sim.run(name, body, corner), names)
    half = corner.vdd / 2
    ph0 = measure.crossings(data["time"], data["ph0"], half)
    ph10 = measure.crossings(data["time"], data["ph10"], half)
    ph0 = ph0[ph0 > start]
    if ph0.size != len(offsets):
        raise measure.MeasureError(f"{name}: {ph0.size} ph0 edges for {len(offsets)} cycles")
    nearest = ph10[np.argmin(np.abs(ph10[None, :] - ph0[:, None]), axis=1)]
    ph3_falls = measure.crossings(data["time"], data["ph3"], half, rising=False)
    ph3_after = measure.next_after(ph3_falls, ph0 - 0.25 * period) - ph0
    read = ph0 + 0.4 * period
    levels = {key: level_at(data[key], data["time"], read, corner.vdd) for key in ("early", "late", "harm")}
    return nearest - ph0, levels, ph3_after


def edge_of(offsets, flags, rising):
    """Offset midway between the last sample on one side of a flag's change and the first on the other."""
    order = np.argsort(offsets)
    offsets, flags = offsets[order], flags[order]
    changes = np.nonzero(np.diff(flags) == (1 if rising else -1))[0]
    if changes.size != 1:
        raise measure.MeasureError(f"{changes.size} changes of a window flag across the sweep")
    index = changes[0]
    return (offsets[index] + offsets[index + 1]) / 2


def window(corner):
    """ph10 swept across the window in 0.5 ps steps at 3.2 GHz, with ph3 placed as in fundamental lock (D = T).
    The sweep reaches 40 ps a side because with doubled wire loads at ss the early side opens past 25 ps."""
    period = 1 / 3.2e9
    sweep = np.arange(-80, 81) * 0.5e-12
    offsets, levels, _ = window_run(corner, f"mon_window_{corner.name}", period, sweep, [0.3] * sweep.size)
    figures = {}
    for spot in (-20, -5, 0, 5, 20):
        index = int(np.argmin(np.abs(sweep - spot * 1e-12)))
        label = f"{'m' if spot < 0 else 'p'}{abs(spot)}"
        figures[f"window_early_{label}"] = levels["early"][index]
        figures[f"window_late_{label}"] = levels["late"][index]
    figures["window_tau_early_ps"] = -edge_of(offsets, levels["early"], rising=False) * 1e12
    figures["window_tau_late_ps"] = edge_of(offsets, levels["late"], rising=True) * 1e12
    figures["harm_high_cycles_1t"] = int(np.count_nonzero(levels["harm"]))
    return figures


def window_edges(corner):
    """window_tau_early_ps and window_tau_late_ps of window(), from a sweep in 4 ps steps that brackets each edge and
    a second one in window()'s 0.5 ps steps across the two brackets."""
    period = 1 / 3.2e9
    sweep = np.arange(-80, 81) * 0.5e-12
    coarse = sweep[::8]
    _, levels, _ = window_run(corner, f"mon_window_coarse_{corner.name}", period, coarse, [0.3] * coarse.size)
    brackets = {"early": bracket(coarse, levels["early"], rising=False),
                "late": bracket(coarse, levels["late"], rising=True)}
    margin = 0.75e-12
    near = {flag: (sweep > low - margin) & (sweep < high + margin) for flag, (low, high) in brackets.items()}
    fine = sweep[near["early"] | near["late"]]
    offsets, levels, _ = window_run(corner, f"mon_window_fine_{corner.name}", period, fine, [0.3] * fine.size)
    edges = {}
    for flag, (low, high) in brackets.items():
        inside = (fine > low - margin) & (fine < high + margin)
        edges[flag] = edge_of(offsets[inside], levels[flag][inside], rising=flag == "late")
    return {"window_tau_early_ps": -edges["early"] * 1e12, "window_tau_late_ps": edges["late"] * 1e12}


def bracket(sweep, flags, rising):
    """(last swept offset before a flag's one change, first after it), for an ascending sweep."""
    changes = np.nonzero(np.diff(flags) == (1 if rising else -1))[0]
    if changes.size != 1 or np.count_nonzero(np.diff(flags)) != 1:
        raise measure.MeasureError(f"{np.count_nonzero(np.diff(flags))} changes of a window flag across the sweep")
    return sweep[changes[0]], sweep[changes[0] + 1]


def harm(corner):
    """ph10 on ph0, and ph3 moved so that its fall comes 0 to 0.1 T after ph0, to find the latest fall that harm still
    reads as low (at D = 2T the fall comes 0.1 T after ph0). Then ph3 placed as at D = 2T and D = 3T."""
    period = 1 / 3.2e9
    steps, cycles = 21, 6
    phases = list(0.5 + np.arange(steps) * 0.005) + [0.6] * cycles + [0.9] * cycles
    _, levels, falls = window_run(corner, f"mon_harm_{corner.name}", period, [0.0] * len(phases), phases)
    at_2t, at_3t = slice(steps, steps + cycles), slice(steps + cycles, None)
    return {"harm_fall_min_ps": edge_of(falls[:steps], levels["harm"][:steps], rising=True) * 1e12,
            "harm_low_cycles_2t": int(np.count_nonzero(levels["harm"][at_2t] == 0)),
            "harm_low_cycles_3t": int(np.count_nonzero(levels["harm"][at_3t] == 0)),
            "window_out_cycles_2t": int(np.count_nonzero((levels["early"] | levels["late"])[at_2t]))}


# vctrl monitor

def trip(time, vctrl, flag, vdd, rising):
    moments = measure.crossings(time, flag, vdd / 2, rising)
    if moments.size != 1:
        raise measure.MeasureError(f"{moments.size} changes of a monitor flag on one ramp")
    return float(np.interp(moments[0], time, vctrl))


def vmon(corner, down=True, step=STEP):
    """vctrl ramped slowly across both thresholds, up and back down (up only without down, which leaves out the
    down trips and the peak supply current). An ideal source drives it, as it sees only gates."""
    low, high, ramp = 0.2, 0.52, 80e-9
    settle = 2e-9
    stop = settle + (2 if down else 1) * ramp
    fall = f" {stop:.6g} {low}" if down else ""
    body = decks.supplies()
    body += f"vctrl vctrl 0 pwl(0 {low} {settle:.6g} {low} {settle + ramp:.6g} {high}{fall})\n"
    body += "vmeter vdd vdd_mon 0\nxmon vctrl vlo vhi vdd_mon vss rutil_vmon\n" + loads(["vlo", "vhi"])
    names = ["vctrl", "vlo", "vhi", "i(vmeter)"]
    body += transient(stop, names, step)
    data = waves(sim.run(f"mon_vmon_{corner.name}" + ("" if down else "_up"), body, corner), names)
    time, vdd = data["time"], corner.vdd
    up = (time >= settle) & (time <= settle + ramp)
    figures = {"vmon_lo_up_mv": 1e3 * trip(time[up], data["vctrl"][up], data["vlo"][up], vdd, rising=False),
               "vmon_hi_up_mv": 1e3 * trip(time[up], data["vctrl"][up], data["vhi"][up], vdd, rising=True),
               "vmon_supply_mid_ua": 1e6 * float(np.interp(0.36, data["vctrl"][up], data["i(vmeter)"][up]))}
    if not down:
        return figures
    back = time > settle + ramp
    return {"vmon_lo_up_mv": figures["vmon_lo_up_mv"],
            "vmon_lo_down_mv": 1e3 * trip(time[back], data["vctrl"][back], data["vlo"][back], vdd, rising=True),
            "vmon_hi_up_mv": figures["vmon_hi_up_mv"],
            "vmon_hi_down_mv": 1e3 * trip(time[back], data["vctrl"][back], data["vhi"][back], vdd, rising=False),
            "vmon_supply_mid_ua": figures["vmon_supply_mid_ua"],
            "vmon_supply_peak_ua": 1e6 * float(np.max(data["i(vmeter)"][time >= settle]))}


# divide-by-4

def buffered_source(name, node, toggles):
    return f"v{name} {name}_code 0 {pwl(toggles)}\nx{name}_buf vss vdd {name}_code {node} {decks.KIT_BUFFER}\n"


def div4_run(corner, frequency):
    """Reset released in a low phase of the clock, so that q first rises at the second edge after it, and asserted
    again one input period into a high phase of q."""
    period = 1 / frequency
    start = 100e-12
    release, assert_again = start + 3.75 * period, start + 26 * period
    body = decks.supplies() + decks.clock("clk_in", period, delay=start)
    body += "xin clk_in ref refh reff refd vdd vss rutil_inbuf\n"
    body += buffered_source("rst", "rstn", [release, assert_again])
    body += "xdiv refd rstn q vdd vss rutil_div4\n" + loads(["q"])
    names = ["refd", "rstn", "q"]
    body += transient(assert_again + 1.5e-9, names)
    tag = f"{frequency / 1e9:.1f}".replace(".", "p")
    data = waves(sim.run(f"mon_div4_{tag}_{corner.name}", body, corner), names)
    time, half = data["time"], corner.vdd / 2
    rstn_rise = measure.crossings(time, data["rstn"], half, True)
    rstn_fall = measure.crossings(time, data["rstn"], half, False)
    if rstn_rise.size != 1 or rstn_fall.size != 1:
        raise measure.MeasureError("rstn does not rise and fall once")
    clock = measure.crossings(time, data["refd"], half, True)
    rises = measure.crossings(time, data["q"], half, True)
    falls = measure.crossings(time, data["q"], half, False)
    running = lambda edges: edges[(edges > rstn_rise[0]) & (edges < rstn_fall[0])]
    rises_on, falls_on = running(rises), running(falls)
    if rises_on.size < 4:
        raise measure.MeasureError(f"q rose {rises_on.size} times out of reset")
    counts = [np.count_nonzero((clock > a) & (clock <= b)) for a, b in zip(rises_on[:-1], rises_on[1:])]
    first_edges = np.count_nonzero((clock > rstn_rise[0]) & (clock <= rises_on[0]))
    if rises_on[-1] < falls_on[-1]:
        raise measure.MeasureError("q is low when reset is asserted")
    stopped = falls[falls > rstn_fall[0]][0] - rstn_fall[0]
    held = ((time > rstn_fall[0] + stopped + 50e-12) | (time < rstn_rise[0])) & (time > 0.3e-9)
    widths = measure.duty(rises_on[:-1], falls_on, period * 4)
    return {f"div4_{tag}_input_edges_per_period_min": min(counts),
            f"div4_{tag}_input_edges_per_period_max": max(counts),
            f"div4_{tag}_period_ps": 1e12 * float(np.mean(np.diff(rises_on))),
            f"div4_{tag}_duty_pct": 100 * float(np.mean(widths)),
            f"div4_{tag}_delay_ps": 1e12 * float(np.mean([rise - clock[clock < rise][-1] for rise in rises_on])),
            f"div4_{tag}_edges_to_first_rise": first_edges,
            f"div4_{tag}_reset_to_low_ps": 1e12 * stopped,
            f"div4_{tag}_q_in_reset_max_mv": 1e3 * float(np.max(data["q"][held]))}


def div4(corner):
    figures = div4_run(corner, 1.6e9)
    figures.update(div4_run(corner, 3.2e9))
    return figures


# clock detector

def clkdet(corner, pauses=2):
    """The input runs at 1.6 GHz, stops low, runs at 3.2 GHz, stops high and runs again at 3.2 GHz. With one pause
    the run ends a nanosecond into the second run, after the low pause alone."""
    slow, fast, run, pause = 1 / 1.6e9, 1 / 3.2e9, 3e-9, 8e-9
    toggles, moment = [], 100e-12
    segments = [(slow, False, run), (fast, True, run), (fast, False, run)]
    if pauses == 1:
        segments = [(slow, False, run), (fast, False, 1e-9)]
    for period, stop_high, length in segments:
        count = int(length / period)
        toggles += [moment + k * period / 2 for k in range(2 * count + (1 if stop_high else 0))]
        moment = toggles[-1] + pause
    body = decks.supplies() + toggles_source("clk", "clk_in", toggles)
    body += "xin clk_in ref refh reff refd vdd vss rutil_inbuf\n"
    body += "xdet refd clk_ok vdd vss rutil_clkdet\n" + loads(["clk_ok"])
    names = ["refd", "clk_ok"]
    body += transient(toggles[-1] + 1e-9, names)
    data = waves(sim.run(f"mon_clkdet_{corner.name}" + ("" if pauses == 2 else "_low"), body, corner), names)
    time, half = data["time"], corner.vdd / 2
    awake = time > 0.3e-9
    time, data = time[awake], {key: value[awake] for key, value in data.items()}
    edges = np.sort(np.concatenate([measure.crossings(time, data["refd"], half, rising) for rising in (True, False)]))
    gaps = np.nonzero(np.diff(edges) > pause / 2)[0]
    ok_fall = measure.crossings(time, data["clk_ok"], half, False)
    ok_rise = measure.crossings(time, data["clk_ok"], half, True)
    if gaps.size != pauses or ok_fall.size != pauses or ok_rise.size != pauses:
        raise measure.MeasureError(f"clk_ok fell {ok_fall.size} and rose {ok_rise.size} times over {gaps.size} pauses")
    figures = {}
    for label, gap, fall, rise in zip(("low", "high"), gaps, ok_fall, ok_rise):
        last, resumed = edges[gap], edges[gap + 1]
        if not last < fall < resumed < rise:
            raise measure.MeasureError(f"clk_ok does not fall inside the {label} pause and rise after it")
        figures[f"clkdet_timeout_{label}_ns"] = 1e9 * (fall - last)
        figures[f"clkdet_recovery_{label}_cycles"] = (rise - resumed) / fast
    return figures


BLOCKS = {"window": window, "harm": harm, "vmon": vmon, "div4": div4, "clkdet": clkdet}


def main():
    corner = sim.current_corner()
    chosen = sys.argv[1:] or list(BLOCKS)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda block: BLOCKS[block](corner), chosen))
    for figures in results:
        for key, value in figures.items():
            print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        log(f"monitors: {error}")
        sys.exit(1)
