#!/usr/bin/env python3
"""Hold-edge jitter from charge-kick sensitivities of the analog top at its lock point and the noise of its stages."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rutil import line, measure, netlist, noise, sim  # noqa: E402
import duty  # noqa: E402

DECK = "bench/jitter.sp"
PATH_NOISE = "bench/jitter_noise_path.sp"
BIAS_NOISE = "bench/jitter_noise_bias.sp"
SEED = 1001
FREQUENCIES_GHZ = (1.6, 3.2)
STEPS_PER_CYCLE = 200
WORKERS = 2

# Loop gain a cycle from the closed-loop bench (bench loop, seed 1001, 3.2 GHz, CI run on commit cd45861).
# alpha rises with the line's gain, so at 1.6 GHz it is higher (0.77 against 0.35 at ff). The 3.2 GHz figure is
# used at both frequencies: a lower corner passes more of the common noise and lifts the pump's low-pass, so the
# 1.6 GHz figure errs high.
ALPHA = {"tt": 0.318, "ss": 0.176, "ff": 0.350}
# Up and down pulse width in lock, the reset overlap (make pump: 8.5 ps tt, 12.1 ps ss, 6.2 ps ff). The pump's
# sources reach vctrl only for that share of each cycle.
PUMP_WIDTH = {"tt": 8.5e-12, "ss": 12.1e-12, "ff": 6.2e-12}

# ln f bends by about -30 per square volt of vctrl between the window's slow end and the lock at ss (seed 1001, -31
# in band 2 at 1.6 GHz and -30 in band 0 at 3.2 GHz) as the starvers leave weak inversion. With this curvature the
# secant step after the first guess lands within the lock tolerance, which saves one held run at each frequency. It
# only steers the search, and the lock is still a held run within the tolerance.
LOCK_CURVATURE = {"ss": -30.0}

# Kicks are smooth pulses from behavioural sources. A PWL source sets a breakpoint at each corner, and the time
# steps that restart after it moved the hold edge by up to 150 fs at 1.6 GHz with no charge in the pulse.
PULSE_WIDTH = 0.7

# input pulse of the deck (vclk)
CLOCK_DELAY = 100.2e-12
CLOCK_EDGE = 37.5e-12

# run plan
SETTLE_CYCLES = 3
PLATEAU_LAGS = 3
FULL_KICKS = 20
MOST_KICKS = 50
FEW_KICKS = 8
# A restart begins this far ahead of its earliest pulse (3 sigma), since ngspice's first ten steps take 3 ps, and
# runs this far past the hold edge.
START_MARGIN = 5e-12
END_MARGIN = 5e-12
STARTUP_POINTS = 12
# Nets off the hold path move the hold edge by a femtosecond or less a kick. On the same time points, Newton's
# default tolerance now and then leaves two runs' hold edges 0.22 fs apart, with a kick of 2.5e-6 fC as with none.
# Their restarts converge 100 times tighter, with trtol raised as much so that the time steps stay where they were:
# vcp then gave -1.07 to -1.11 fs per 0.12 fC from 1.2e-4 to 0.06 fC.
FINE_OPTIONS = "reltol=1e-5 trtol=700"

# checks
LINEARITY_TOLERANCE = 0.1
WINDOW_END_SHARE = 0.15
LARGEST_SHIFT = 1.5e-12
MINOR_SHARE_PCT = 1.0
# FEW_KICKS kicks read a net's share up to a quarter low (outbuf_y1 0.42 against 0.55 % at 1.6 GHz), so a net
# keeps them only under half the limit.
SCREEN_GUARD_PCT = 0.5
STEP_CHECK_NODES = ("cond_x", "rst", "clk_out", "vcn")

# A kick on the hold path reaches the hold edge through these cells alone: the line and the select retimer take
# part through the tap mux's set and the load on trk. Its restarts simulate them and every device on a net that
# they drive, and hold each other net of those devices at its reference waveform. That leaves 908 of the top's
# 1503 transistors and about two thirds of the CPU; on six nets at ss and 1.6 GHz every kick's shift stayed within
# 0.3 % (1.3 fs) of the whole top's.
HOLD_PATH = ("xrutil.xinbuf.", "xrutil.xline.", "xrutil.xtapmux.", "xrutil.xselsync.", "xrutil.xdummymux.",
             "xrutil.xcomb.", "xrutil.xoutbuf.")
# vcn, vcp, the bias core and vctrl add the bias, the control bias and the pump with its capacitor, and the divider
# and clock detector, whose four-cycle states a net held with the reference run's last period would miss (4 fs off
# over a run of many cycles). The PFD, the window sampler, the vctrl monitor and the code buffers stay held.
BIAS_PATH = HOLD_PATH + ("xrutil.xbias.", "xrutil.xvcbias.", "xrutil.xcp.", "xrutil.xdiv4.", "xrutil.xclkdet.")
# a held net that moves less than this over the run is held at a constant level
QUIET_VOLTS = 20e-6


@dataclass
class Node:
    """A kicked net of the transient deck. fast: a net of the hold path, kicked across its own edge; cycle: a net off
    the hold path, kicked across the whole cycle from restarts that run on through the next hold edge; pump: vctrl,
    whose kick stays on the loop capacitor. rising: the direction of the net's edge on the way to the hold edge.
    until: the net whose edge ends the window, the next one by default. lead: extra window ahead of the edge for a
    net that keeps its charge a while. charge: kick charge in C."""
    label: str
    net: str
    kind: str
    charge: float
    rising: bool = True
    until: str = ""
    lead: float = 0.0

    @property
    def windowed(self):
        return self.kind in ("fast", "cycle")

    @property
    def edges(self):
        """Hold edges measured in each restart."""
        return {"cycle": 2, "pump": 1 + PLATEAU_LAGS}.get(self.kind, 1)

    @property
    def cells(self):
        """Instances that the node's runs simulate."""
        return HOLD_PATH if self.kind == "fast" else BIAS_PATH


# Kick charges give a quarter to one picosecond at the most sensitive moment at ss on the hold path, where the
# combiner's latch node lt takes a smaller one (2.2 times the shift for twice the charge at 0.066 fC). hold keeps
# 40 % of its sensitivity past rst's crossing at 3.2 GHz, so its window runs on to rpn's, as rst's does.
#
# Nothing starved lies on the hold path, so the nets off it reach the hold edge through two weak ways: the load of
# the dummy cell on ch, and the line's falling edge into set, which meets rst's rise at the combiner at the 50 %
# code. At ss and 1.6 GHz, 0.12 fC on vcp anywhere from 140 to 420 ps ahead of the hold edge moved it by about 1 fs
# (and set's fall by about 2 ps), so these nets are kicked across the whole cycle. That way saturates within a few
# picoseconds of set's shift: twice 0.12 fC on vcp gave 1.75 times the shift, twice 0.02 fC on pb 1.67 times, twice
# 0.05 fC on ibdl 1.79 times and twice 0.5 fC on vctrl 1.73 times, 300 ps ahead. The charges below gave 1.9 to 2
# times there (vcn at 95 ps ahead, on the dummy cell's load), for shifts of 0.01 to 1 fs.
NODES = [
    Node("inbuf_x", "xrutil.xinbuf.x", "fast", 0.027e-15, rising=False),
    Node("refh", "xrutil.refh", "fast", 0.02e-15),
    Node("cond_x", "xrutil.xline.xcondh.x", "fast", 0.03e-15, rising=False),
    Node("cond_out", "xrutil.xline.ch", "fast", 0.04e-15),
    Node("tapbuf_mid", "xrutil.xline.xth.mid", "fast", 0.015e-15, rising=False),
    Node("hold", "xrutil.hold", "fast", 0.045e-15, until="comb_rpn"),
    Node("rst", "xrutil.rst", "fast", 0.026e-15, until="comb_rpn"),
    Node("comb_rpn", "xrutil.xcomb.rpn", "fast", 0.029e-15, rising=False, until="comb_ltb"),
    Node("comb_rpp", "xrutil.xcomb.rpp", "fast", 0.05e-15),
    Node("comb_ltb", "xrutil.xcomb.ltb", "fast", 0.05e-15, until="trk"),
    Node("comb_lt", "xrutil.xcomb.lt", "fast", 0.03e-15, rising=False),
    Node("trk", "xrutil.trk", "fast", 0.1e-15, rising=False),
    Node("outbuf_x", "xrutil.xoutbuf.x", "fast", 0.06e-15, rising=False),
    Node("outbuf_y1", "xrutil.xoutbuf.y1", "fast", 0.06e-15),
    Node("outbuf_y2", "xrutil.xoutbuf.y2", "fast", 0.07e-15, rising=False),
    Node("outbuf_y3", "xrutil.xoutbuf.y3", "fast", 0.12e-15),
    Node("clk_out", "clk_out", "fast", 0.15e-15, rising=False, lead=50e-12),
    Node("vcn", "xrutil.vcn", "cycle", 0.1e-15),
    Node("vcp", "xrutil.vcp", "cycle", 0.03e-15),
    Node("bias_nb", "xrutil.xbias.nb", "cycle", 0.0015e-15),
    Node("bias_pb", "xrutil.xbias.pb", "cycle", 0.005e-15),
    Node("ibdl", "xrutil.ibdl", "cycle", 0.01e-15),
    Node("vctrl", "xrutil.vctrl", "pump", 0.1e-15),
]
BY_LABEL = {node.label: node for node in NODES}

# every net but vctrl, whose plateau plan has no kick count
KICKED = [node.label for node in NODES if node.kind != "pump"]
# A net kicked across the whole cycle runs every restart on through the next hold edge, so its full sweep is dear
# (bias_nb at 1.6 GHz cost 120 s more than with FEW_KICKS kicks). Such a net gets FEW_KICKS kicks first, and its
# full sweep only where its share from those reaches SCREEN_GUARD_PCT. The same screen on every net cost 1816 s
# against 1444 s for full kicks everywhere, since most nets come out above the guard and their screen is lost.
SCREENED = [node.label for node in NODES if node.kind == "cycle"]


def log(text):
    print(text, file=sys.stderr, flush=True)


def tag_of(frequency_ghz):
    return f"{frequency_ghz:g}".replace(".", "p")


# ---------------------------------------------------------------- ngspice raw files

def read_raw(path):
    """Node voltages of an ngspice binary raw file of one real plot, as {node: array} with 'time'; a node is named
    as in the deck, in lower case."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise measure.MeasureError(f"can't read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasureError(f"{path}: no binary data")
    header = data[:marker].decode(errors="replace")
    count, points = (re.search(rf"(?m)^No\. {key}:\s*(\d+)\s*$", header) for key in ("Variables", "Points"))
    if not count or not points or "Flags: real" not in header:
        raise measure.MeasureError(f"{path}: not the header of a real plot")
    count, points = int(count[1]), int(points[1])
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", header.split("Variables:", 1)[-1])
    body = data[marker + len("Binary:\n"):]
    values = np.frombuffer(body[:len(body) - len(body) % 8], dtype="<f8")
    if len(names) != count or len(body) != 8 * count * points or points < 2:
        raise measure.MeasureError(f"{path}: {len(names)} names and {values.size} values for {count} variables "
                                   f"of {points} points")
    table = values.reshape(points, count)
    if names[0] != "time" or np.any(np.diff(table[:, 0]) < 0) or not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path}: time is not the first, rising column, or a value is not a number")
    found = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name.lower())
        if name == "time" or match:
            found["time" if name == "time" else match[1]] = table[:, index]
    return found


# ---------------------------------------------------------------- edges of the reference run

@dataclass
class Edge:
    """A net's edge on the way to one hold edge: its half-supply crossing and its 20 to 80 % time."""
    crossing: float
    transition: float


def edge_before(time, value, vdd, rising, before):
    """The net's last edge in the given direction before the moment."""
    crossings = measure.crossings(time, value, vdd / 2, rising)
    crossings = crossings[crossings < before]
    if crossings.size == 0:
        raise measure.MeasureError(f"no {'rising' if rising else 'falling'} edge before {before * 1e9:.4f} ns")
    crossing = crossings[-1]
    low, high = (measure.crossings(time, value, share * vdd, rising) for share in (0.2, 0.8))
    low, high = low[np.abs(low - crossing) < 100e-12], high[np.abs(high - crossing) < 100e-12]
    if low.size == 0 or high.size == 0:
        raise measure.MeasureError(f"the edge at {crossing * 1e9:.4f} ns has no 20 or 80 % crossing near it")
    return Edge(crossing, abs(high[np.argmin(np.abs(high - crossing))] - low[np.argmin(np.abs(low - crossing))]))


def kick_window(edge, until, step, lead=0.0, margin=4e-12, least=FULL_KICKS, most=MOST_KICKS):
    """(times before the hold edge of the kick centres, spacing) across a net's edge: from 1.5 transitions and
    10 ps ahead of its crossing (more by lead) to margin past the crossing of the net that ends it, on the step
    grid, one step apart, or as many steps as keep the count at most. A window narrower than least kicks is widened
    on both sides. Times are counted back from the hold edge at zero."""
    start = edge.crossing - 1.5 * edge.transition - 10e-12 - lead
    end = max(until, edge.crossing) + margin
    first, last = int(np.floor(start / step + 1e-6)), int(np.ceil(end / step - 1e-6))
    spacing = max(1, int(np.ceil((last - first + 1) / most)))
    count = (last - first) // spacing + 1
    if count < least:
        first -= (least - count) * spacing // 2
        count = least
    return -(first + spacing * np.arange(count)) * step, spacing * step


def cycle_kicks(period, count=FULL_KICKS):
    """(times before the hold edge, spacing) of count kicks spread evenly over exactly one period."""
    spacing = period / count
    return (np.arange(count) + 0.5) * spacing, spacing


# ---------------------------------------------------------------- restarts from the reference run

def input_source(moment, stop, period, vdd):
    """The deck's input pulse as a PWL from the given moment of a run that started at zero, over stop seconds: the
    same corners, so the same breakpoints, from any point of its cycle, an edge included."""
    def value(time):
        phase = (time - CLOCK_DELAY) % period
        if phase < CLOCK_EDGE:
            return vdd * phase / CLOCK_EDGE
        if phase < period / 2:
            return vdd
        if phase < period / 2 + CLOCK_EDGE:
            return vdd * (1 - (phase - period / 2) / CLOCK_EDGE)
        return 0.0

    first = np.floor((moment - CLOCK_DELAY) / period)
    corners = [CLOCK_DELAY + cycle * period + offset for cycle in np.arange(first, first + stop / period + 2)
               for offset in (0, CLOCK_EDGE, period / 2, period / 2 + CLOCK_EDGE)]
    corners = [corner - moment for corner in corners if moment < corner < moment + stop]
    points = [(0.0, value(moment))] + [(corner, value(corner + moment)) for corner in corners]
    return "pwl(" + " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points) + ")"


def flat_elements(flat):
    """(line index, name, terminal nets, channel nets) of every element of a flat deck outside its control block:
    transistors (drain, gate, source, bulk; channel drain to source) and two-terminal elements (both ends)."""
    found, control = [], False
    for index, text in enumerate(flat.split("\n")):
        words = text.lower().split()
        if not words or words[0].startswith(("*", "+")):
            continue
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        if control or words[0].startswith("."):
            continue
        if words[0].startswith("n.") and len(words) > 5:
            found.append((index, words[0], words[1:5], (words[1], words[3])))
        elif words[0][0] in "rclvib" and len(words) > 3:
            found.append((index, words[0], words[1:3], tuple(words[1:3])))
        else:
            raise measure.MeasureError(f"can't read the flat deck's element line: {text[:80]}")
    return found


def held_waveform(time, value, moment, stop, period):
    """(times from the restart, volts) of a reference net from the moment over stop seconds, continued past the
    reference run's end with its last period."""
    inside = time >= moment
    times, volts = list(time[inside] - moment), list(value[inside])
    last = time > time[-1] - period * (1 - 1e-9)
    shift = 0.0
    while times[-1] < stop:
        shift += period
        times += list(time[last] - moment + shift)
        volts += list(value[last])
    times, first = np.unique(np.array(times), return_index=True)
    return times, np.array(volts)[first]


def held_sources(nets, waves, moment, stop, period):
    """A source a net, holding it at the reference run's waveform from the moment over stop seconds: a constant
    for a quiet net, else a behavioural PWL, which sets no breakpoints."""
    sources = []
    for number, net in enumerate(nets):
        if net not in waves:
            raise measure.MeasureError(f"no node {net} in the reference run to hold")
        times, volts = held_waveform(waves["time"], waves[net], moment, stop, period)
        if np.ptp(volts) < QUIET_VOLTS:
            sources.append(f"vheld{number} {net} 0 {volts[0]:.9g}")
            continue
        pairs = [f"{at:.9g},{level:.6g}" for at, level in zip(times, volts)]
        rows = [", ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
        sources.append(f"bheld{number} {net} 0 v=pwl(time, " + ",\n+ ".join(rows) + ")")
    return sources


def without_idle_sources(lines):
    """The lines less every voltage or current source whose net no other line names, and its .ic: KLU stops on
    them ('out of memory'), as on the codes of removed buffers."""
    def named(net, own):
        pattern = re.compile(rf"(?i)(?<![\w.#]){re.escape(net)}(?![\w.#])")
        return any(pattern.search(text) for number, text in enumerate(lines)
                   if number != own and not re.match(r"(?i)^\.ic\b", text))

    idle = set()
    for number, text in enumerate(lines):
        words = text.lower().split()
        if not re.match(r"(?i)^[vi]\w*\s", text) or len(words) < 3:
            continue
        nets = [net for net in words[1:3] if net not in netlist.SUPPLIES]
        if nets and not all(named(net, number) for net in nets):
            idle.add(number)
            idle |= {other for other, line_text in enumerate(lines)
                     if re.match(rf"(?i)^\.ic\s+v\(({'|'.join(map(re.escape, nets))})\)", line_text)}
    return [text for number, text in enumerate(lines) if number not in idle]


def hold_path_deck(flat, cells, waves, index, stop, period):
    """The flat restart deck cut down to the devices of the given instances, every device on a net that they
    drive, and the deck's own top-level lines. Every other net of the kept devices follows the reference run from
    sample index on. A capacitor of those instances counts as driving both its ends, so a net that it couples to is
    solved with its own driver."""
    elements = flat_elements(flat)
    core = {element[0] for element in elements if element[1][2:].startswith(cells)}
    if not core:
        raise measure.MeasureError(f"no device of {', '.join(cells)} in the flat deck")
    driven = {net for element in elements if element[0] in core for net in element[3]} - netlist.SUPPLIES
    top = {net for element in elements if "." not in element[1] for net in element[2]}

    def loads(element):
        terminals = element[2][:3] if element[1].startswith("n.") else element[2]
        return bool(driven & set(terminals))

    kept = [element for element in elements if "." not in element[1] or element[0] in core or loads(element)]
    nets = {net for element in kept for net in element[2]} - netlist.SUPPLIES
    held = sorted(nets - driven - top)
    solved = nets - set(held)
    cut = {element[0] for element in elements} - {element[0] for element in kept}

    lines = []
    for number, text in enumerate(flat.split("\n")):
        initial = re.match(r"(?i)^\.ic\s+v\(([^)]+)\)", text)
        if number not in cut and not (initial and initial[1].lower() not in solved):
            lines.append(text)
    lines = without_idle_sources(lines)
    place = next(number for number, text in enumerate(lines) if re.match(r"(?i)^\s*\.control\b", text))
    sources = held_sources(held, waves, waves["time"][index], stop, period)
    return "\n".join(lines[:place] + sources + lines[place:])


def restart_point(time, moment):
    """Index of the last sample at or before the moment."""
    index = int(np.searchsorted(time, moment, side="right")) - 1
    if index < 0:
        raise measure.MeasureError(f"the reference run starts after {moment * 1e9:.4f} ns")
    return index


def window_groups(before, spacing, step, after=0.0):
    """The kicks split into restarts of consecutive leads, each begun just ahead of its earliest kick and run on
    after the hold edge for the given time: the split with the fewest time points, counting ngspice's first steps
    and a zero-charge run in each."""
    order = np.sort(np.asarray(before, float))[::-1]
    best = None
    for count in range(1, order.size + 1):
        parts = np.array_split(order, count)
        points = sum((part.size + 1) * ((part[0] + restart_lead(spacing) + after) / step + STARTUP_POINTS)
                     for part in parts)
        if best is None or points < best[0] - 1e-9:
            best = (points, parts)
    return best[1]


def restart_lead(spacing):
    return 3 * PULSE_WIDTH * spacing + START_MARGIN


def window_source(node, spacing):
    """One pulse of the node's charge times v(kick_q), centred at v(kick_t) in ns; the runs set both by alter."""
    sigma = PULSE_WIDTH * spacing
    height = node.charge / (sigma * np.sqrt(np.pi))
    return ("vkick_q kick_q 0 0\nvkick_t kick_t 0 0\n"
            f"bkick 0 {node.net} i={height:.6g}*v(kick_q)*exp(-((time-1e-9*v(kick_t))/{sigma:.6g})^2)\n")


def window_control(step, stop, kicks):
    """A transient a kick [(charge multiple, centre in s)], each writing clk_out to kickN.dat."""
    lines = [".control"]
    for index, (multiple, centre) in enumerate(kicks):
        lines += [f"alter vkick_q = {multiple:g}", f"alter vkick_t = {centre * 1e9:.9f}",
                  f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", f"wrdata kick{index}.dat v(clk_out)", "destroy all"]
    return "\n".join(lines + [".endc"]) + "\n"


# ---------------------------------------------------------------- shifts

def hold_edges(time, clk_out, vdd, first_edge, period, cycles):
    """The hold edge (clk_out's fall) of each cycle, within half a period of first_edge + cycle * period; a cycle
    without exactly one fails."""
    falls = measure.crossings(time, clk_out, vdd / 2, rising=False)
    found = []
    for cycle in cycles:
        middle = first_edge + cycle * period
        near = falls[np.abs(falls - middle) < period / 2]
        if near.size != 1:
            raise measure.MeasureError(f"cycle {cycle}: {near.size} hold edges within half a period of "
                                       f"{middle * 1e9:.4f} ns")
        found.append(near[0])
    return np.array(found)


@dataclass
class Response:
    """What the kicks on one node gave: the sensitivities (s/C, kicks by edges), the time each kick stands for (s),
    the lasting shift (s/C), the twice-charge kick's shift against a single kick's, the largest shift (s), and the
    larger of the window's end sensitivities as a share of the largest."""
    response: np.ndarray
    weight: np.ndarray
    plateau: float
    linearity: float
    peak: float
    ends: float = 0.0


def window_response(node, before, spacing, shift):
    """A windowed node's sensitivities from its kicks' shifts (s, kicks by edges or one edge), in the order of
    before; linearity comes later. A node kicked across the whole cycle has no window ends."""
    values = np.asarray(shift, float) / node.charge
    values = values[:, None] if values.ndim == 1 else values
    if values.shape[0] < 2 or values.shape[0] != np.size(before):
        raise measure.MeasureError(f"{node.label}: {values.shape[0]} shifts for {np.size(before)} kicks")
    largest = float(np.max(np.abs(values[:, 0])))
    if largest == 0:
        raise measure.MeasureError(f"{node.label}: no kick moved the hold edge")
    ends = 0.0 if node.kind == "cycle" else float(max(abs(values[0, 0]), abs(values[-1, 0])) / largest)
    return Response(values, np.full(values.shape[0], spacing), 0.0, np.nan, largest * node.charge, ends)


def pump_response(node, edges, period):
    """vctrl keeps a kick's charge, so its edges settle to a lasting shift: the mean of the edges after the first.
    edges: the hold edges (runs by edges) of a zero-charge run, a kick and one of twice the charge, whose lasting
    shift must be twice the kick's."""
    edges = np.asarray(edges, float)
    if edges.ndim != 2 or edges.shape[0] != 3 or edges.shape[1] < 2:
        raise measure.MeasureError(f"{node.label}: {edges.shape} hold edges, not 3 runs of 2 or more")
    single, double = edges[1] - edges[0], edges[2] - edges[0]
    lasting = float(np.mean(single[1:]))
    if lasting == 0:
        raise measure.MeasureError(f"{node.label}: the kick left no lasting shift")
    return Response(single[None, :] / node.charge, np.array([period]), lasting / node.charge,
                    float(np.mean(double[1:])) / lasting, float(np.max(np.abs(single))))


def peak_kick(response):
    """Index of the kick with the largest shift on its own edge."""
    return int(np.argmax(np.abs(response.response[:, 0])))


# ---------------------------------------------------------------- runs

@dataclass
class Reference:
    """The kick-free run: every node voltage, the hold edge of cycle 0 (first_edge, the hold edge of cycle c lies
    at first_edge + c T), and the fast nodes' edges before the last hold edge."""
    waves: dict
    first_edge: float
    last_edge: float
    edges: dict
    cpu: float


@dataclass
class Setup:
    """One frequency's lock point and reference run."""
    corner: sim.Corner
    tag: str
    period: float
    band: int
    vlock: float
    table: duty.BiasTable
    step: float
    kicks: dict
    workers: int = WORKERS
    reference: Reference = None


def deck_text(setup, cycles, step=None):
    """The bench deck at the lock point, started from the bias table."""
    step = step or setup.step
    parameters = {"period": setup.period, "band0": setup.band & 1, "band1": setup.band >> 1, "vlock": setup.vlock,
                  "tstep": step, "tstop": (cycles + 0.5) * setup.period}
    text = sim.deck_text(DECK, parameters)
    place = re.search(r"(?im)^\.tran\b", text)
    return text[:place.start()] + setup.table.initial(setup.vlock, "xrutil.") + text[place.start():]


def restart_text(setup, index, stop, extra, control, step=None, options=""):
    """The bench deck restarted at sample index of the reference run, with extra lines (kicks) and a control block
    in place of its own. Every node of the circuit is held at its level there for the operating point and let go
    at the start, and the input goes on as a PWL from the same point. The kit's internal device nodes (named with #)
    take no .ic, so the operating point sets them, which uic could not. A restart ahead of the input's edge gave the
    reference run's hold edge within 0.2 fs; later ones land up to 35 fs off on other time steps, so every restart
    carries a zero-charge run of its own. options go on the deck's .options line."""
    step = step or setup.step
    waves = setup.reference.waves
    moment = waves["time"][index]
    parameters = {"period": setup.period, "band0": setup.band & 1, "band1": setup.band >> 1, "vlock": setup.vlock,
                  "tstep": step, "tstop": stop}
    text = re.sub(r"(?im)^\.ic\b.*\n", "", sim.deck_text(DECK, parameters))
    source = input_source(moment, stop, setup.period, setup.corner.vdd)
    text, count = re.subn(r"(?im)^(vclk\s+clk_src\s+0\s+)pulse\(.*\)\s*$", rf"\g<1>{source}", text)
    if count != 1:
        raise measure.MeasureError(f"{DECK}: no pulse source vclk to restart")
    held = "".join(f".ic v({name})={waves[name][index]:.9g}\n" for name in waves if name != "time" and "#" not in name)
    place = re.search(r"(?im)^\.tran\b", text).start()
    # KLU orders the matrix in milliseconds, where the default solver takes 0.4 s for every transient
    return text[:place] + held + extra + f".options klu {options}".rstrip() + "\n" + control


def reference_run(setup, name):
    cycles = SETTLE_CYCLES + 2
    text = re.sub(r"(?im)^run\s*$", "run\nwrite jitter_ref.raw", deck_text(setup, cycles), count=1)
    result = sim.run(name, text, setup.corner, SEED, timeout_minutes=30)
    waves = read_raw(result.folder / "jitter_ref.raw")
    vdd = setup.corner.vdd
    falls = measure.crossings(waves["time"], waves["clk_out"], vdd / 2, rising=False)
    if falls.size < 2:
        raise measure.MeasureError(f"{name}: fewer than two hold edges")
    last = falls[-1]
    edges = {}
    for node in NODES:
        if node.kind == "fast":
            if node.net not in waves:
                raise measure.MeasureError(f"{name}: no node {node.net} in the reference run")
            edges[node.label] = edge_before(waves["time"], waves[node.net], vdd, node.rising, last + 1e-15)
    return Reference(waves, float(last % setup.period), float(last), edges, result.cpu_seconds)


@dataclass
class Group:
    """Kicks of one windowed node from one restart: the reference sample it starts at, the time of the hold edge
    there, the stop time, the kick spacing and the hold edges measured a run."""
    node: Node
    index: int
    hold: float
    stop: float
    spacing: float
    edges: int = 1


def make_group(setup, node, lead, spacing, edges=1):
    """A restart far enough ahead of a kick lead (s before the last hold edge) for its pulse."""
    reference = setup.reference
    index = restart_point(reference.waves["time"], reference.last_edge - lead - restart_lead(spacing))
    hold = reference.last_edge - reference.waves["time"][index]
    return Group(node, index, hold, hold + (edges - 1) * setup.period + END_MARGIN, spacing, edges)


def group_run(setup, group, kicks, name, step=None):
    """Hold-edge times (runs by edges, from the restart) of one restart's runs [(charge multiple, lead)], and the
    CPU."""
    step = step or setup.step
    text = restart_text(setup, group.index, group.stop, window_source(group.node, group.spacing),
                        window_control(step, group.stop, [(multiple, group.hold - lead) for multiple, lead in kicks]),
                        step, "" if group.node.kind == "fast" else FINE_OPTIONS)
    def edit(flat):
        return hold_path_deck(flat, group.node.cells, setup.reference.waves, group.index, group.stop, setup.period)

    result = sim.run(name, text, setup.corner, SEED, timeout_minutes=60, edit=edit)
    found = []
    for index in range(len(kicks)):
        waves = measure.read_wrdata(result.folder / f"kick{index}.dat", ["clk_out"])
        found.append(hold_edges(waves["time"], waves["clk_out"], setup.corner.vdd, group.hold, setup.period,
                                range(group.edges)))
    return np.array(found), result.cpu_seconds


@dataclass
class Window:
    """A windowed node's kicks: leads before the hold edge (s), their spacing, its restarts with the leads of their
    kicks, and each restart's zero-charge hold edge once run."""
    node: Node
    before: np.ndarray
    spacing: float
    groups: list
    zeros: list = None


def window_plan(setup, node, step=None):
    step = step or setup.step
    reference = setup.reference
    count = setup.kicks[node.label]
    if node.kind == "cycle":
        before, spacing = cycle_kicks(setup.period, count)
    else:
        fast = [other for other in NODES if other.kind == "fast"]
        edge = reference.edges[node.label]
        if node.until:
            until = node.until
        else:
            place = fast.index(node)
            until = fast[place + 1].label if place + 1 < len(fast) else node.label
        relative = Edge(edge.crossing - reference.last_edge, edge.transition)
        # a fast net's kicks go one step apart up to MOST_KICKS, since 20 kicks 10 ps apart on a starved cell's
        # slow stage gave 7 % less of its squared sensitivity than 33 kicks 5 ps apart
        most = MOST_KICKS if node.kind == "fast" and count == FULL_KICKS else count
        before, spacing = kick_window(relative, reference.edges[until].crossing - reference.last_edge, step,
                                      node.lead, least=count, most=most)
    after = (node.edges - 1) * setup.period
    groups = [(make_group(setup, node, part[0], spacing, node.edges), part)
              for part in window_groups(before, spacing, step, after)]
    return Window(node, before, spacing, groups)


def sweep_calls(setup, window, name, step=None):
    """One call a restart: a zero-charge run, then a run a kick."""
    return [(group_run, setup, group, [(0, 0.0)] + [(1, lead) for lead in leads], f"{name}_{index}", step)
            for index, (group, leads) in enumerate(window.groups)]


def sweep_shifts(window, results):
    """Every kick's hold-edge shifts (s, kicks in the order of window.before by edges) from the restarts' results;
    keeps each restart's zero-charge edge in the window."""
    shift = {}
    window.zeros = []
    for (group, leads), (edges, _) in zip(window.groups, results):
        window.zeros.append(edges[0, 0])
        shift.update(zip(leads, edges[1:] - edges[0]))
    return np.array([shift[lead] for lead in window.before])


def group_of(window, lead):
    """Index of the restart that holds the kick at lead."""
    return next(index for index, (_, leads) in enumerate(window.groups) if np.any(leads == lead))


def window_check_call(setup, window, response, name):
    """The twice-charge kick at the most sensitive moment. It comes from the restart that holds the single kick
    there, so that both land on the same time steps."""
    lead = window.before[peak_kick(response)]
    return group_run, setup, window.groups[group_of(window, lead)][0], [(2, lead)], name


def window_checked(window, response, edges):
    """The check run's edges into the response's linearity."""
    peak = peak_kick(response)
    single = response.response[peak, 0] * window.node.charge
    zero = window.zeros[group_of(window, window.before[peak])]
    response.linearity = (edges[0, 0] - zero) / single if single else np.nan


def pump_call(setup, node, name):
    """A zero-charge run, a kick on vctrl just after a hold edge and one of twice the charge, each run on through
    PLATEAU_LAGS more hold edges."""
    before, spacing = cycle_kicks(setup.period)
    group = make_group(setup, node, before[-1], spacing, node.edges)
    return group_run, setup, group, [(0, 0.0), (1, before[-1]), (2, before[-1])], name


def parallel(calls, workers=WORKERS):
    """Results of (function, *arguments) calls, workers at a time, in order."""
    with ThreadPoolExecutor(workers) as pool:
        jobs = [pool.submit(call[0], *call[1:]) for call in calls]
        return [job.result() for job in jobs]


# ---------------------------------------------------------------- device noise

ANALOG = Path(__file__).resolve().parents[1] / "spice/rutil_analog.sp"


def analog_ports():
    return netlist.read_subcircuits(ANALOG)["rutil_analog"].ports


def transient_name(net):
    """A net of the noise decks, which use the analog top's own net names, as the transient deck calls it."""
    return net if net in analog_ports() else f"xrutil.{net}"


class Circuit:
    """The nets of a flat deck: every net that a transistor, resistor or capacitor touches, the gate nets, and the
    channels (transistor drain to source, resistor ends) between nets."""

    def __init__(self, flat):
        self.nets, self.gates, self.channels = set(), set(), {}
        for text in flat.lower().split("\n"):
            words = text.split()
            if len(words) > 5 and words[0].startswith("n."):
                ends = (words[1], words[3])
                self.gates.add(words[2])
                self.nets.update(words[1:4])
            elif len(words) > 3 and words[0][:2] in ("r.", "c."):
                ends = (words[1], words[2]) if words[0].startswith("r.") else ()
                self.nets.update(words[1:3])
            else:
                continue
            if ends:
                self.channels.setdefault(ends[0], set()).add(ends[1])
                self.channels.setdefault(ends[1], set()).add(ends[0])
        self.nets -= netlist.SUPPLIES
        self.gates -= netlist.SUPPLIES

    def stage(self, probe):
        """The probe and the nets joined to it through channels by way of nets that drive no gate: the devices of
        these nets are the ones whose noise current reaches the probe."""
        if probe not in self.nets:
            raise measure.MeasureError(f"no net {probe} in the noise deck")
        found, queue = {probe}, [probe]
        while queue:
            for other in self.channels.get(queue.pop(), ()):
                if other not in found and other not in netlist.SUPPLIES and other not in self.gates:
                    found.add(other)
                    queue.append(other)
        return found


def noise_circuit(deck, folder):
    flat, _ = netlist.flatten(sim.deck_text(deck), [sim.leaf_library(folder), *sim.upper_levels()], sim.KIT_CELLS)
    return Circuit(flat)


def probe_text(deck, parameters, probe, held):
    """The noise deck probing one net with the given nets held at the given levels, in place of the deck's own
    held sources."""
    text = sim.deck_text(deck, parameters)
    default = re.search(r"(?im)^itest\s+0\s+(\S+)", text)
    if not default:
        raise measure.MeasureError(f"{deck}: no test source itest")
    old = re.escape(default[1])
    text = re.sub(rf"(?im)^(lfeed\s+feed\s+|itest\s+0\s+){old}(?=\s)", rf"\g<1>{probe}", text)
    text = re.sub(rf"(?im)^(\.noise\s+v\(){old}\)", rf"\g<1>{probe})", text)
    lines = [text_line for text_line in text.split("\n") if not re.match(r"(?i)^vhold_", text_line)]
    place = next(index for index, text_line in enumerate(lines) if re.match(r"(?i)^vfeed\b", text_line))
    sources = [f"vheld_{index} {net} 0 {volts:.6g}" for index, (net, volts) in enumerate(sorted(held.items()))]
    return "\n".join(lines[:place] + sources + lines[place:])


def level(waves, net, moment=None, span=None):
    """A net's voltage in the reference run, at a moment if one is given, else as its mean over the span."""
    name = transient_name(net)
    if name not in waves:
        raise measure.MeasureError(f"no node {name} in the reference run")
    if moment is not None:
        return float(np.interp(moment, waves["time"], waves[name]))
    inside = (waves["time"] >= span[0]) & (waves["time"] <= span[1])
    return float(np.mean(waves[name][inside]))


# Ways to the operating point, tried in turn where the one before found none: the deck as written (source
# stepping, then the pseudo-transient); Newton's first try, then the pseudo-transient; and the pseudo-transient
# alone, which found nb's point at the 1.6 GHz lock. A run whose failed stepping ngspice recovered by the
# pseudo-transient is taken as it is. On a hold replica of strapped units the first way failed on its middle node
# and the second found it, while the third hit a singular matrix there and hung for 20 minutes on vcp and inbuf_x;
# a noise run takes seconds, so one over NOISE_MINUTES is taken as no point found.
OPERATING_POINT = (("", ""), ("_newton", " srcsteps=0"), ("_optran", " srcsteps=0 noopiter"))
NO_OPERATING_POINT = re.compile(r"(?i)stepping failed|singular matrix|timestep too small|ran over")
NOISE_MINUTES = 4


def noise_run(corner, deck, parameters, probe, held, name):
    """(frequency, A^2/Hz, CPU) of the noise current into the probed net. A run that finds no operating point runs
    again the next way of OPERATING_POINT; any other failure, or the last way's, stops the bench."""
    written = probe_text(deck, parameters, probe, held)
    for attempt, (suffix, options) in enumerate(OPERATING_POINT):
        text, count = re.subn(r"(?im)^(\.option\s+gminsteps=0)\s*$", rf"\g<1>{options}", written)
        if count != 1:
            raise measure.MeasureError(f"{deck}: no line '.option gminsteps=0' to set the operating point's options")
        try:
            result = sim.run(f"{name}{suffix}", text, corner, SEED, timeout_minutes=NOISE_MINUTES,
                                recovered_stepping=True)
            break
        except sim.SimulationError as error:
            if not NO_OPERATING_POINT.search(str(error)) or attempt == len(OPERATING_POINT) - 1:
                raise
            log(f"{name}{suffix}: {error}; again with options{OPERATING_POINT[attempt + 1][1]}")
    frequency, density = noise.read_density(result.folder / "noise.dat", name)
    return frequency, density, result.cpu_seconds


def noise_probe(node):
    """(noise deck, probed net) of a kicked node."""
    return PATH_NOISE if node.kind == "fast" else BIAS_NOISE, node.net.removeprefix("xrutil.")


def device_noise(corner, reference, period, tag):
    """{label: (frequency, density)} and the CPU. Every net but the probe's stage is held where the reference run
    has it, so only the stage's own devices add noise: for a fast node at the moment its edge crosses half supply,
    where its devices carry the edge's current, and for a bias node at its mean over the cycle. For vctrl the
    pump's sources are steered into it, and the pump's own bias nets stay free."""
    folder = sim.work_folder(f"jitter_nets_{tag}")
    circuits = {PATH_NOISE: noise_circuit(PATH_NOISE, folder), BIAS_NOISE: noise_circuit(BIAS_NOISE, folder)}
    span = (reference.last_edge - period, reference.last_edge)
    found, cpu = {}, 0.0
    for node in NODES:
        deck, probe = noise_probe(node)
        circuit = circuits[deck]
        free = circuit.stage(probe)
        moment = reference.edges[node.label].crossing if node.kind == "fast" else None
        parameters = {"vprobe": corner.vdd / 2 if node.kind == "fast" else level(reference.waves, probe, span=span)}
        if node.kind == "pump":
            free |= {net for net in circuit.nets if net.startswith("xcp.")} | {"ipump"}
            free -= {"xcp.vrep"}
            parameters |= {"pump": 1, "vctrl": parameters["vprobe"]}
        held = {net: level(reference.waves, net, moment, span) for net in circuit.nets - free}
        if node.kind == "pump":
            held |= {"en": corner.vdd, "up": corner.vdd, "upb": 0.0, "dn": corner.vdd, "dnb": 0.0}
        frequency, density, spent = noise_run(corner, deck, parameters, probe, held, f"jitter_noise_{tag}_{node.label}")
        if frequency[-1] < 1 / (2 * period):
            raise measure.MeasureError(f"{node.label}: the noise table stops at {frequency[-1]:.3g} Hz, below fin/2")
        found[node.label] = (frequency, density)
        cpu += spent
    return found, cpu


# ---------------------------------------------------------------- budget and figures

def sources(corner, period, responses, densities):
    width = PUMP_WIDTH[corner.name]
    return [noise.Source(node.label, responses[node.label].response, responses[node.label].weight,
                         *densities[node.label], common=node.kind != "fast", plateau=responses[node.label].plateau,
                         duty=width / period if node.kind == "pump" else 1.0) for node in NODES]


def integrals(response):
    """(integral of Gamma, integral of Gamma squared) over every kick and edge."""
    return (float(response.weight @ response.response.sum(axis=1)),
            float(response.weight @ (response.response ** 2).sum(axis=1)))


def check_kicks(responses):
    """Reasons against the kicks: a non-linear kick (or a check that did not run), a shift beyond the small-signal
    range and a window that cuts the sensitivity off."""
    reasons = []
    for label, found in responses.items():
        if not abs(found.linearity / 2 - 1) <= LINEARITY_TOLERANCE:
            reasons.append(f"{label}: twice the charge gave {found.linearity:.3f} times the shift")
        if found.peak > LARGEST_SHIFT:
            reasons.append(f"{label}: a kick moved the edge by {found.peak * 1e12:.2f} ps")
        if found.ends > WINDOW_END_SHARE:
            reasons.append(f"{label}: the window's end kicks keep {100 * found.ends:.0f} % of the peak sensitivity")
    return reasons


def known_shares(shares, labels):
    missing = [label for label in labels
               if not isinstance(shares.get(label), (int, float, np.floating)) or not np.isfinite(shares[label])]
    if missing:
        raise measure.MeasureError(f"no share of the variance for {', '.join(missing)}")
    return {label: shares[label] for label in labels}


def full_kick_nets(shares, labels, guard=SCREEN_GUARD_PCT):
    """The nets, in the order of labels, whose share of the variance (%) in the screen is at or above the guard."""
    return [label for label, share in known_shares(shares, labels).items() if share >= guard]


def light_net_reasons(shares, light, limit=MINOR_SHARE_PCT):
    """A reason for each net left at FEW_KICKS kicks whose share (%) in the full budget is at or above the limit."""
    return [f"{label}: {share:.2f} % of the variance from {FEW_KICKS} kicks, which needs {FULL_KICKS}"
            for label, share in known_shares(shares, light).items() if share >= limit]


def print_figures(figures):
    """Each figure as 'name = value': a number, or a net's label for the leading source."""
    for key, value in figures.items():
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating, str)):
            raise measure.MeasureError(f"figure {key} is not a number: {value!r}")
        print(f"{key} = {value:.4g}" if isinstance(value, (float, np.floating)) else f"{key} = {value}", flush=True)


def kick_pass(setup, nodes, prefix="jitter"):
    """(responses, windows, {stage: CPU}) of the kicks on the given nodes at setup.kicks, every node from restarts."""
    tag = setup.tag
    windows = [window_plan(setup, node) for node in nodes if node.windowed]
    pumps = [node for node in nodes if node.kind == "pump"]
    calls = [pump_call(setup, node, f"{prefix}_{node.label}_{tag}") for node in pumps]
    for window in windows:
        calls += sweep_calls(setup, window, f"{prefix}_{window.node.label}_{tag}")
    log(f"{tag}: {sum(len(window.before) for window in windows)} kicks in "
        f"{sum(len(window.groups) for window in windows)} restarts and {len(pumps)} on vctrl")
    results = parallel(calls, setup.workers)
    stages = {"hold_path": 0.0, "bias_nets": 0.0}
    responses = {}
    for node, (edges, spent) in zip(pumps, results):
        responses[node.label] = pump_response(node, edges, setup.period)
        stages["bias_nets"] += spent
    results = results[len(pumps):]
    for window in windows:
        count = len(window.groups)
        stages["hold_path" if window.node.kind == "fast" else "bias_nets"] += sum(result[1] for result in results[:count])
        responses[window.node.label] = window_response(window.node, window.before, window.spacing,
                                                       sweep_shifts(window, results[:count]))
        results = results[count:]
    return responses, {window.node.label: window for window in windows}, stages


def budget_shares(corner, period, frequency_ghz, responses, densities):
    """{label: share of the variance in %} of the noise budget."""
    _, _, variances = noise.budget(sources(corner, period, responses, densities), frequency_ghz * 1e9,
                                   ALPHA[corner.name])
    parts, _ = noise.shares(variances)
    return {label: share for label, (_, share) in parts.items()}


def frequency_run(corner, frequency_ghz, step_check, full_kicks=False, workers=WORKERS):
    """(figures, hold_rms in ps, reasons against the kicks, lines on the screened nets) at one input frequency."""
    tag, period = tag_of(frequency_ghz), 1e-9 / frequency_ghz
    if corner.name not in ALPHA:
        raise measure.MeasureError(f"no loop gain figure for corner {corner.name}")
    step = line.step_for(period, STEPS_PER_CYCLE)

    # lock point
    table, spent = duty.bias_table(corner, SEED, f"jitter_bias_{tag}")
    held_runs = []
    band, vlock, held, _, searched = duty.lock_point(corner, period, SEED, table, f"jitter{tag}",
                                                     curvature=LOCK_CURVATURE.get(corner.name, 0.0), runs=held_runs)
    stages = {"lock": spent + searched}
    log(f"{tag}: band {band}, lock at {vlock:.4f} V ({held:+.2f} ps held) from {len(held_runs)} held runs")
    kicks = {label: FEW_KICKS if label in SCREENED and not full_kicks else FULL_KICKS for label in KICKED}
    setup = Setup(corner, tag, period, band, vlock, table, step, kicks, workers)

    # edges and device noise
    setup.reference = reference_run(setup, f"jitter_reference_{tag}")
    densities, spent = device_noise(corner, setup.reference, period, tag)
    stages["reference_noise"] = setup.reference.cpu + spent

    # sensitivities, then the full sweep of each screened net whose share reaches the guard
    responses, windows, spent = kick_pass(setup, NODES)
    stages |= spent
    light = [label for label in KICKED if setup.kicks[label] == FEW_KICKS]
    screened = budget_shares(corner, period, frequency_ghz, responses, densities) if light else {}
    full = full_kick_nets(screened, light)
    if full:
        setup.kicks |= dict.fromkeys(full, FULL_KICKS)
        again, more, spent = kick_pass(setup, [BY_LABEL[label] for label in full], "jitter_full")
        responses |= again
        windows |= more
        stages = {stage: value + spent.get(stage, 0.0) for stage, value in stages.items()}
        light = [label for label in light if label not in full]

    # checks at each node's most sensitive moment
    calls = [window_check_call(setup, window, responses[label], f"jitter_check_{label}_{tag}")
             for label, window in windows.items()]
    results = parallel(calls, workers)
    stages["checks"] = sum(result[1] for result in results)
    for (label, window), (edges, _) in zip(windows.items(), results):
        window_checked(window, responses[label], edges)

    # budget
    frequency, spectra, variances = noise.budget(sources(corner, period, responses, densities), frequency_ghz * 1e9,
                                                 ALPHA[corner.name])
    noise.write_phase_noise(sim.work_folder(f"jitter_{tag}") / "phase_noise.csv", frequency, spectra,
                            frequency_ghz * 1e9)
    parts, total = noise.shares(variances)

    # figures
    figures = {f"band_{tag}": band, f"vlock_{tag}_mv": 1e3 * vlock, f"held_runs_{tag}": len(held_runs),
               f"hold_rms_{tag}_ps": 1e12 * total, f"leading_source_{tag}": noise.leading(variances)}
    for label, (rms, share) in parts.items():
        figures[f"share_{label}_{tag}_ps"] = 1e12 * rms
        figures[f"share_{label}_{tag}_pct"] = share
    for node in NODES:
        found = responses[node.label]
        figures[f"kick_{node.label}_fc"] = 1e15 * node.charge
        if node.kind != "pump":
            figures[f"kicks_{node.label}_{tag}"] = found.response.shape[0]
        figures[f"peak_shift_{node.label}_{tag}_ps"] = 1e12 * found.peak
        figures[f"linearity_{node.label}_{tag}"] = found.linearity
        if node.kind == "fast":
            figures[f"window_end_{node.label}_{tag}_pct"] = 100 * found.ends
    figures[f"step_{tag}_ps"] = 1e12 * step

    # the same kicks at half the step
    if step_check:
        stages["half_step"] = 0.0
        for label, window in windows.items():
            if label not in STEP_CHECK_NODES:
                continue
            results = parallel(sweep_calls(setup, window, f"jitter_half_step_{label}_{tag}", step / 2), workers)
            stages["half_step"] += sum(result[1] for result in results)
            fine = window_response(window.node, window.before, window.spacing, sweep_shifts(window, results))
            coarse_sum, coarse_square = integrals(responses[label])
            fine_sum, fine_square = integrals(fine)
            figures[f"half_step_{label}_{tag}_integral_pct"] = 100 * (fine_sum / coarse_sum - 1)
            figures[f"half_step_{label}_{tag}_square_pct"] = 100 * (fine_square / coarse_square - 1)
    figures[f"cpu_s_{tag}"] = sum(stages.values())
    figures |= {f"cpu_{stage}_{tag}_s": value for stage, value in stages.items()}

    shares = {label: share for label, (_, share) in parts.items()}
    reasons = check_kicks(responses) + light_net_reasons(shares, light)
    return figures, 1e12 * total, reasons, kick_notes(tag, {label: screened[label] for label in light + full}, light)


def kick_notes(tag, screened, light):
    """Lines on the nets that were screened with FEW_KICKS kicks, {label: share in %}, and on those that kept them."""
    if not screened:
        return [f"{tag}: every net had {FULL_KICKS} to {MOST_KICKS} kicks, none {FEW_KICKS}"]
    notes = []
    if light:
        notes.append(f"{tag}: " + ", ".join(f"{label} ({screened[label]:.3g} %)" for label in light) +
                     f" had {FEW_KICKS} kicks, since its share from them in this run lies under the "
                     f"{SCREEN_GUARD_PCT:g} % guard; every other net had {FULL_KICKS} to {MOST_KICKS}")
    full = [label for label in screened if label not in light]
    if full:
        notes.append(f"{tag}: " + ", ".join(f"{label} ({screened[label]:.3g} %)" for label in full) +
                     f" came out at or above the {SCREEN_GUARD_PCT:g} % guard from {FEW_KICKS} kicks and had its "
                     f"full sweep")
    return notes


def frequencies():
    given = os.environ.get("SIGNOFF_FIN")
    return [float(given)] if given else list(FREQUENCIES_GHZ)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-check", action="store_true",
                        help=f"also kick {', '.join(STEP_CHECK_NODES)} at half the step at the highest frequency, "
                        "and print the change")
    parser.add_argument("--full-kicks", action="store_true",
                        help=f"kick every net in full, {', '.join(SCREENED)} with no screen of {FEW_KICKS} kicks")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    options = parser.parse_args()
    corner = sim.current_corner()
    totals, reasons, cpu = {}, [], 0.0
    for frequency_ghz in frequencies():
        tag = tag_of(frequency_ghz)
        check = options.step_check and frequency_ghz == max(frequencies())
        figures, totals[tag], found, notes = frequency_run(corner, frequency_ghz, check, options.full_kicks,
                                                           options.workers)
        print_figures(figures)
        for note in notes:
            print(note, flush=True)
        reasons += [f"{tag}: {reason}" for reason in found]
        cpu += figures[f"cpu_s_{tag}"]
    tag, worst = noise.worst(totals)
    print(f"hold_rms_ps = {worst:.4g}")
    if len(totals) > 1:
        print(f"hold_rms_worst_frequency = {tag}")
    print(f"cpu_s = {cpu:.4g}")
    print("hold_rms_ps and every share are estimates from device noise and simulated sensitivities, not from a "
          "noiseless transient")
    if reasons:
        raise measure.MeasureError("; ".join(reasons))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
