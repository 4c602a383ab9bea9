#!/usr/bin/env python3
"""Hold-edge jitter from charge-kick sensitivities of the analog top, at its lock point or in fallback, and the noise
of its stages."""

import argparse
import dataclasses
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
# A fast net's window runs from 1.5 transitions and 10 ps ahead of its crossing to 4 ps past the next net's, 30 to
# 47 ps at ss on the conditioning pair, whose stages are strong at both lock points. Its kicks go one step apart but
# at least KICK_SPACING, the step at 1.6 GHz (two steps, 3.125 ps, at 3.2 GHz), and a window shorter than FAST_KICKS
# is widened to that; each kick is a run, so the count sets the hold path's CPU.
FAST_KICKS = 14
KICK_SPACING = 2.5e-12
OFF_PATH_KICKS = 4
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

# Off the hold path a kick moves the edge by a femtosecond or less, near what the transient resolves. Each restart
# there carries a kick of a thousandth of the charge, whose shift is the edge's numerical noise (its linear part is
# subtracted), and the largest of these in a run is its resolution floor.
FLOOR_MULTIPLE = 1e-3

# vctrl's kick is cut to exactly zero beyond this many sigmas. It starts a gap after the hold edge ahead of it,
# and the restart starts a lead before that edge, so all three runs are one circuit up to the kick. With a full
# Gaussian the tail reached back to the restart's first steps at tt and 1.6 GHz, where the zero-charge run cut a
# step to an eighth and the kicked runs did not, and the later edges of the two then differed by 54 fs on time
# points a third of a picosecond apart.
PUMP_SIGMAS = 4
PUMP_GAP = 10e-12
PUMP_LEAD = 25e-12
# After the kick a run now and then still cuts a step to an eighth where the others do not (the twice-charge run at
# 596 ps into the restart at tt and 1.6 GHz, for 40 fs on every later edge), and raising itl4 to 100 did not stop
# it, nor did a kick a step later. vctrl's three runs therefore count only where they took the same time points (to
# a thousandth of the step); else they run again from a restart a step earlier, which sets every run's time points
# on another phase of the cycle, up to PUMP_TRIES times. At tt and 1.6 GHz the third try's runs agreed. The
# restarts shared by the nets off the hold path met the same (vcp's shift read 8 fs against a 0.018 fs floor at tt
# and 3.2 GHz), so they and their checks take the same treatment.
PUMP_TRIES = 4
GRID_TOLERANCE = 1e-3

# checks
LINEARITY_TOLERANCE = 0.1
# A ratio of two shifts that each carry up to one floor of noise moves by up to 3 floors over the single shift less
# one, so it is only read against the tolerance from this many floors up.
RESOLVED_FLOORS = 1 + 3 / (2 * LINEARITY_TOLERANCE)
WINDOW_END_SHARE = 0.15
LARGEST_SHIFT = 1.5e-12
MINOR_SHARE_PCT = 1.0
STEP_CHECK_NODES = ("cond_x", "rst", "clk_out")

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
    net that keeps its charge a while. charge: kick charge in C. path: the instances that its restarts simulate, where
    they are neither the hold path's nor the bias path's."""
    label: str
    net: str
    kind: str
    charge: float
    rising: bool = True
    until: str = ""
    lead: float = 0.0
    path: tuple = ()

    @property
    def windowed(self):
        return self.kind in ("fast", "cycle")

    @property
    def edges(self):
        """Hold edges measured in each restart; vctrl's runs also measure the one ahead of the kick."""
        return {"cycle": 2, "pump": 2 + PLATEAU_LAGS}.get(self.kind, 1)

    @property
    def cells(self):
        """Instances that the node's runs simulate."""
        if self.path:
            return self.path
        return HOLD_PATH if self.kind == "fast" else BIAS_PATH


# Kick charges give a tenth to half a picosecond at the most sensitive moment at ss on the hold path, small enough
# that twice the charge gives twice the shift within the tolerance at tt, ss and ff. At 0.027 fC inbuf_x gave 2.36
# times at ff and 1.6 GHz, and 0.05 fC on comb_rpp 2.44 times (a shift of 32 fs, where a quarter of the charge
# read within 8 % of the small-signal figure); the nets whose ratio strayed 0.1 or more from 2 at a corner take
# about half their charge or less. hold keeps 40 % of its sensitivity past rst's crossing at 3.2 GHz, so its window
# runs on to rpn's, as rst's does.
#
# Nothing starved lies on the hold path, so the nets off it reach the hold edge through two weak ways: the load of
# the dummy cell on ch, and the line's falling edge into set, which meets rst's rise at the combiner at the 50 %
# code. At ss and 1.6 GHz, 0.12 fC on vcp anywhere from 140 to 420 ps ahead of the hold edge moved it by about 1 fs
# (and set's fall by about 2 ps), so these nets are kicked across the whole cycle. That way saturates within a few
# picoseconds of set's shift: twice 0.12 fC on vcp gave 1.75 times the shift, twice 0.02 fC on pb 1.67 times, twice
# 0.05 fC on ibdl 1.79 times and twice 0.5 fC on vctrl 1.73 times, 300 ps ahead. The charges below gave 1.9 to 2
# times there (vcn at 95 ps ahead, on the dummy cell's load), for shifts of 0.01 to 1 fs. vctrl at 0.1 fC gave up
# to 2.22 times at ff, vcp at 0.03 fC 1.80 times at ss and 3.2 GHz (0.18 fs, far above the floor), and vctrl at
# 0.05 fC 1.73 times at ff and 3.2 GHz on every edge of its plateau (0.048 fs, the runs on the same time points).
NODES = [
    Node("inbuf_x", "xrutil.xinbuf.x", "fast", 0.007e-15, rising=False),
    Node("refh", "xrutil.refh", "fast", 0.01e-15),
    Node("cond_x", "xrutil.xline.xcondh.x", "fast", 0.015e-15, rising=False),
    Node("cond_out", "xrutil.xline.ch", "fast", 0.02e-15),
    Node("tapbuf_mid", "xrutil.xline.xth.mid", "fast", 0.015e-15, rising=False),
    Node("hold", "xrutil.hold", "fast", 0.015e-15, until="comb_rpn"),
    Node("rst", "xrutil.rst", "fast", 0.013e-15, until="comb_rpn"),
    Node("comb_rpn", "xrutil.xcomb.rpn", "fast", 0.0145e-15, rising=False, until="comb_ltb"),
    Node("comb_rpp", "xrutil.xcomb.rpp", "fast", 0.0125e-15),
    Node("comb_ltb", "xrutil.xcomb.ltb", "fast", 0.025e-15, until="trk"),
    Node("comb_lt", "xrutil.xcomb.lt", "fast", 0.03e-15, rising=False),
    Node("trk", "xrutil.trk", "fast", 0.1e-15, rising=False),
    Node("outbuf_x", "xrutil.xoutbuf.x", "fast", 0.03e-15, rising=False),
    Node("outbuf_y1", "xrutil.xoutbuf.y1", "fast", 0.03e-15),
    Node("outbuf_y2", "xrutil.xoutbuf.y2", "fast", 0.035e-15, rising=False),
    Node("outbuf_y3", "xrutil.xoutbuf.y3", "fast", 0.12e-15),
    Node("clk_out", "clk_out", "fast", 0.15e-15, rising=False, lead=50e-12),
    Node("vcn", "xrutil.vcn", "cycle", 0.1e-15),
    Node("vcp", "xrutil.vcp", "cycle", 0.015e-15),
    Node("bias_nb", "xrutil.xbias.nb", "cycle", 0.0015e-15),
    Node("bias_pb", "xrutil.xbias.pb", "cycle", 0.005e-15),
    Node("ibdl", "xrutil.ibdl", "cycle", 0.01e-15),
    Node("vctrl", "xrutil.vctrl", "pump", 0.025e-15),
]
BY_LABEL = {node.label: node for node in NODES}

# every net but vctrl, whose plateau plan has no kick count
KICKED = [node.label for node in NODES if node.kind != "pump"]
# Nets off the hold path share their restarts, OFF_PATH_KICKS kicks a net across the cycle, and enter the budget at
# their largest sensitivity over every kick and edge (or at RESOLVED_FLOORS floors where they lie below that), held
# over the whole cycle on every edge at once. At ss their shares read under 0.001 %, so the bound costs nothing,
# while their own sweeps took about half of the bench's CPU. Their restarts run from a kick through two hold edges
# on the bias path, about 20 s of CPU a nanosecond at ss. Two kicks a net, half a period apart, would halve them,
# but at ss the peak kicks of ibdl and bias_nb there gave 1.53 and 1.77 times the shift for twice the charge, and
# the bounds fell by a third (design notes, CPU of the jitter bench), so each net keeps four.
OFF_PATH = [node.label for node in NODES if node.kind == "cycle"]


def plan_kicks(nodes=NODES):
    """The fewest kicks of each fast net's window and the kicks of each net off the hold path."""
    return {node.label: FAST_KICKS if node.kind == "fast" else OFF_PATH_KICKS for node in nodes if node.kind != "pump"}
BOUNDED = OFF_PATH + [node.label for node in NODES if node.kind == "pump"]


# ---------------------------------------------------------------- fallback

# In fallback the output buffer's select passes reff, so clk_out is the inverted input and falls (the hold edge) on
# the input's rising edge: the receiver's first stage falls, fx rises, reff falls and pulls x down through the
# select's transmission gates, and y1, y2, y3 and clk_out follow. The line, bias, control bias and pump are down and
# carry no edge, so the restarts simulate the receiver and the output buffer, with every device on a net that they
# drive, and there is no lock to search.
FALLBACK_PATH = ("xrutil.xinbuf.", "xrutil.xoutbuf.")
# reff and x are one net through the transmission gates, so fx's window runs on to x's crossing and reff's to y1's.
FALLBACK_NODES = [
    Node("inbuf_x", "xrutil.xinbuf.x", "fast", 0.007e-15, rising=False, path=FALLBACK_PATH),
    Node("fx", "xrutil.xinbuf.fx", "fast", 0.01e-15, until="outbuf_x", path=FALLBACK_PATH),
    Node("reff", "xrutil.reff", "fast", 0.01e-15, rising=False, until="outbuf_y1", path=FALLBACK_PATH),
    Node("outbuf_x", "xrutil.xoutbuf.x", "fast", 0.015e-15, rising=False, path=FALLBACK_PATH),
    Node("outbuf_y1", "xrutil.xoutbuf.y1", "fast", 0.03e-15, path=FALLBACK_PATH),
    Node("outbuf_y2", "xrutil.xoutbuf.y2", "fast", 0.035e-15, rising=False, path=FALLBACK_PATH),
    Node("outbuf_y3", "xrutil.xoutbuf.y3", "fast", 0.12e-15, path=FALLBACK_PATH),
    Node("clk_out", "clk_out", "fast", 0.15e-15, rising=False, lead=50e-12, path=FALLBACK_PATH),
]
# band and vctrl as the deck starts them; neither reaches the fallback path
FALLBACK_BAND = 0
FALLBACK_VCTRL = 0.31
# The powered-down line comes to rest by 2.5 ns after the start (fallback bench, ss), so the reference run settles
# that long before its last two cycles.
FALLBACK_SETTLE = 2.5e-9
FALLBACK_STEP_CHECK = ("reff", "clk_out")
# The fallback path's edges are fast, and the line's 2.5 ps step does not resolve their kicks: at ff and 1.6 GHz,
# reff's squared sensitivity grew 134 % at half that step, and the figure read 0.096 ps against 0.145 ps at 3.2 GHz.
# At 1.25 ps both frequencies read 0.146 ps, and half the step moved every net's squared sensitivity by 1 to 11 %
# and the figure by 0.8 %.
FALLBACK_MAX_STEP = 1.25e-12
# Nothing corrects the edge in fallback, so no source is common and the budget's loop corner is zero.
NO_LOOP = 0.0
# Largest difference of a kick's shift on the restarts cut to the fallback path from the whole top's, in % of the
# whole top's largest shift.
WHOLE_TOP_TOLERANCE_PCT = 1.0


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


def kick_window(edge, until, step, lead=0.0, margin=4e-12, least=FAST_KICKS, most=MOST_KICKS, apart=KICK_SPACING):
    """(times before the hold edge of the kick centres, spacing) across a net's edge: from 1.5 transitions and
    10 ps ahead of its crossing (more by lead) to margin past the crossing of the net that ends it, on the step
    grid, one step apart, or as many steps as keep them at least apart and the count at most. A window narrower
    than least kicks is widened on both sides. Times are counted back from the hold edge at zero."""
    start = edge.crossing - 1.5 * edge.transition - 10e-12 - lead
    end = max(until, edge.crossing) + margin
    first, last = int(np.floor(start / step + 1e-6)), int(np.ceil(end / step - 1e-6))
    spacing = max(1, int(np.ceil(apart / step - 1e-6)), int(np.ceil((last - first + 1) / most)))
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


def window_groups(before, spacing, step, after=0.0, runs_per_kick=1, extra_runs=1):
    """The kicks split into restarts of consecutive leads, each begun just ahead of its earliest kick and run on
    after the hold edge for the given time: the split with the fewest time points, counting ngspice's first steps,
    runs_per_kick runs a lead and extra_runs more in each (a zero-charge run)."""
    order = np.sort(np.asarray(before, float))[::-1]
    best = None
    for count in range(1, order.size + 1):
        parts = np.array_split(order, count)
        points = sum((runs_per_kick * part.size + extra_runs) *
                     ((part[0] + restart_lead(spacing) + after) / step + STARTUP_POINTS) for part in parts)
        if best is None or points < best[0] - 1e-9:
            best = (points, parts)
    return best[1]


def restart_lead(spacing):
    return 3 * PULSE_WIDTH * spacing + START_MARGIN


def window_source(node, spacing):
    """One pulse of the node's charge times v(kick_q), centred at v(kick_t) in ns; the runs set both by alter.
    vctrl's pulse is exactly zero beyond PUMP_SIGMAS sigmas (its charge is short by erfc(4), 2e-8)."""
    sigma = PULSE_WIDTH * spacing
    height = node.charge / (sigma * np.sqrt(np.pi))
    cut = f"*(abs(time-1e-9*v(kick_t)) < {PUMP_SIGMAS * sigma:.6g})" if node.kind == "pump" else ""
    return ("vkick_q kick_q 0 0\nvkick_t kick_t 0 0\n"
            f"bkick 0 {node.net} i={height:.6g}*v(kick_q)*exp(-((time-1e-9*v(kick_t))/{sigma:.6g})^2){cut}\n")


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
    larger of the window's end sensitivities as a share of the largest. A net whose check shift lies within
    RESOLVED_FLOORS floors is not resolved, and its linearity is not read."""
    response: np.ndarray
    weight: np.ndarray
    plateau: float
    linearity: float
    peak: float
    ends: float = 0.0
    resolved: bool = True
    ahead: float = 0.0
    tries: int = 1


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
    shift must be twice the kick's; the first column is the edge ahead of the kick, whose largest move goes to
    ahead."""
    edges = np.asarray(edges, float)
    if edges.ndim != 2 or edges.shape[0] != 3 or edges.shape[1] < 3:
        raise measure.MeasureError(f"{node.label}: {edges.shape} hold edges, not 3 runs of 3 or more")
    ahead = float(np.max(np.abs(edges[1:, 0] - edges[0, 0])))
    edges = edges[:, 1:]
    single, double = edges[1] - edges[0], edges[2] - edges[0]
    lasting = float(np.mean(single[1:]))
    if lasting == 0:
        raise measure.MeasureError(f"{node.label}: the kick left no lasting shift")
    return Response(single[None, :] / node.charge, np.array([period]), lasting / node.charge,
                    float(np.mean(double[1:])) / lasting, float(np.max(np.abs(single))), ahead=ahead)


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
    fallback: bool = False

    @property
    def nodes(self):
        return FALLBACK_NODES if self.fallback else NODES


def deck_parameters(setup, step, stop):
    """The deck's parameters: the lock point, or fb and pdn high in fallback."""
    parameters = {"period": setup.period, "band0": setup.band & 1, "band1": setup.band >> 1, "vlock": setup.vlock,
                  "tstep": step, "tstop": stop}
    if setup.fallback:
        parameters |= {"fb": 1, "pdn": 1}
    return parameters


def deck_text(setup, cycles, step=None):
    """The bench deck at the lock point, started from the bias table; in fallback, with no bias table."""
    step = step or setup.step
    text = sim.deck_text(DECK, deck_parameters(setup, step, (cycles + 0.5) * setup.period))
    if setup.fallback:
        return text
    place = re.search(r"(?im)^\.tran\b", text)
    return text[:place.start()] + setup.table.initial(setup.vlock, "xrutil.") + text[place.start():]


def restart_text(setup, index, stop, extra, control, step=None, options="", behavioural=False):
    """The bench deck restarted at sample index of the reference run, with extra lines (kicks) and a control block
    in place of its own. Every node of the circuit is held at its level there for the operating point and let go
    at the start, and the input goes on as a PWL from the same point. The kit's internal device nodes (named with #)
    take no .ic, so the operating point sets them, which uic could not. A restart ahead of the input's edge gave the
    reference run's hold edge within 0.2 fs; later ones land up to 35 fs off on other time steps, so every restart
    carries a zero-charge run of its own. options go on the deck's .options line. A behavioural input sets no
    breakpoints: after the PWL's corner at 358.75 ps (tt, 1.6 GHz) one kick's run cut a step to an eighth where the
    zero-charge run did not, and its hold edge moved 9.4 fs against 0.06 fs or less for the other kicks."""
    step = step or setup.step
    waves = setup.reference.waves
    moment = waves["time"][index]
    text = re.sub(r"(?im)^\.ic\b.*\n", "", sim.deck_text(DECK, deck_parameters(setup, step, stop)))
    source = input_source(moment, stop, setup.period, setup.corner.vdd)
    if behavioural:
        # a behavioural PWL runs on along its last segment, so it takes corners up to a period past the stop
        source = input_source(moment, stop + setup.period, setup.period, setup.corner.vdd)
        source = "v=pwl(time, " + ", ".join(source[4:-1].split()) + ")"
    text, count = re.subn(r"(?im)^vclk(\s+clk_src\s+0\s+)pulse\(.*\)\s*$",
                          rf"{'bclk' if behavioural else 'vclk'}\g<1>{source}", text)
    if count != 1:
        raise measure.MeasureError(f"{DECK}: no pulse source vclk to restart")
    held = "".join(f".ic v({name})={waves[name][index]:.9g}\n" for name in waves if name != "time" and "#" not in name)
    place = re.search(r"(?im)^\.tran\b", text).start()
    # KLU orders the matrix in milliseconds, where the default solver takes 0.4 s for every transient
    return text[:place] + held + extra + f".options klu {options}".rstrip() + "\n" + control


def reference_cycles(setup):
    """Cycles of the reference run: in fallback, enough for the powered-down line to come to rest first."""
    if setup.fallback:
        return int(np.ceil(FALLBACK_SETTLE / setup.period - 1e-9)) + 2
    return SETTLE_CYCLES + 2


def reference_run(setup, name):
    cycles = reference_cycles(setup)
    text = re.sub(r"(?im)^run\s*$", "run\nwrite jitter_ref.raw", deck_text(setup, cycles), count=1)
    result = sim.run(name, text, setup.corner, SEED, timeout_minutes=30)
    waves = read_raw(result.folder / "jitter_ref.raw")
    vdd = setup.corner.vdd
    falls = measure.crossings(waves["time"], waves["clk_out"], vdd / 2, rising=False)
    if falls.size < 2:
        raise measure.MeasureError(f"{name}: fewer than two hold edges")
    last = falls[-1]
    edges = {}
    for node in setup.nodes:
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


def kick_edges(setup, group, result, count, times=None):
    """Hold-edge times (runs by edges) of a restart's count runs, each run's time points going on times if given."""
    found = []
    for index in range(count):
        waves = measure.read_wrdata(result.folder / f"kick{index}.dat", ["clk_out"])
        if times is not None:
            times.append(waves["time"])
        found.append(hold_edges(waves["time"], waves["clk_out"], setup.corner.vdd, group.hold, setup.period,
                                range(group.edges)))
    return np.array(found)


def group_run(setup, group, kicks, name, step=None, times=None, whole=False):
    """Hold-edge times (runs by edges, from the restart) of one restart's runs [(charge multiple, lead)], and the
    CPU; each run's time points go on the list times if one is given. whole runs the whole top, not the node's
    cells."""
    step = step or setup.step
    text = restart_text(setup, group.index, group.stop, window_source(group.node, group.spacing),
                        window_control(step, group.stop, [(multiple, group.hold - lead) for multiple, lead in kicks]),
                        step, *(("",) if group.node.kind == "fast" else (FINE_OPTIONS, True)))
    def edit(flat):
        return hold_path_deck(flat, group.node.cells, setup.reference.waves, group.index, group.stop, setup.period)

    result = sim.run(name, text, setup.corner, SEED, timeout_minutes=60, edit=None if whole else edit)
    return kick_edges(setup, group, result, len(kicks), times), result.cpu_seconds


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
        fast = [other for other in setup.nodes if other.kind == "fast"]
        edge = reference.edges[node.label]
        if node.until:
            until = node.until
        else:
            place = fast.index(node)
            until = fast[place + 1].label if place + 1 < len(fast) else node.label
        relative = Edge(edge.crossing - reference.last_edge, edge.transition)
        # a fast net's kicks go one step apart (KICK_SPACING at least) up to MOST_KICKS, since 20 kicks 10 ps apart
        # on a starved cell's slow stage gave 7 % less of its squared sensitivity than 33 kicks 5 ps apart
        most = MOST_KICKS if node.kind == "fast" and count == FAST_KICKS else count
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
    return pump_run, setup, node, name


def same_grid(times, step):
    """Whether every run took the time points of the first, to GRID_TOLERANCE steps."""
    first = np.asarray(times[0], float)
    return all(np.shape(other) == first.shape and
               np.max(np.abs(np.asarray(other, float) - first)) <= GRID_TOLERANCE * step for other in times[1:])


def pump_run(setup, node, name):
    """vctrl's three runs (hold edges, runs by edges) from the first try whose runs took the same time points, the
    CPU of every try and the number of tries."""
    cpu = 0.0
    for attempt in range(PUMP_TRIES):
        group, kicks = pump_plan(setup, node, attempt)
        times = []
        edges, spent = group_run(setup, group, kicks, f"{name}_{attempt}" if attempt else name, times=times)
        cpu += spent
        if len(times) != len(kicks):
            raise measure.MeasureError(f"{node.label}: {len(times)} time grids for {len(kicks)} runs")
        if same_grid(times, setup.step):
            return edges, cpu, attempt + 1
        log(f"{name}: the runs took different time points, so they start again a step earlier")
    raise measure.MeasureError(f"{node.label}: the runs took different time points in each of {PUMP_TRIES} tries")


def pump_plan(setup, node, attempt=0):
    """(restart, runs) of a zero-charge run, a kick on vctrl just after a hold edge and one of twice the charge,
    each from PUMP_LEAD ahead of that edge (attempt steps more on a retry) on through PLATEAU_LAGS + 1 more hold
    edges. The kick's leads are counted back from the first measured edge, so they are negative."""
    spacing = setup.period / FULL_KICKS
    reference = setup.reference
    ahead = reference.last_edge - setup.period
    index = restart_point(reference.waves["time"], ahead - PUMP_LEAD - attempt * setup.step)
    hold = ahead - reference.waves["time"][index]
    group = Group(node, index, hold, hold + (node.edges - 1) * setup.period + END_MARGIN, spacing, node.edges)
    lead = -(PUMP_GAP + PUMP_SIGMAS * PULSE_WIDTH * spacing)
    return group, [(0, 0.0), (1, lead), (2, lead)]


def ahead_reasons(responses, floor):
    """A reason for each vctrl run whose hold edge ahead of the kick moved by more than the floor: its runs were not
    one circuit up to the kick."""
    resolved(0.0, floor)
    return [f"{label}: the hold edge ahead of the kick moved by {1e15 * found.ahead:.3g} fs, over the "
            f"{1e15 * floor:.3g} fs floor" for label, found in responses.items()
            if not found.ahead <= floor]


# ---------------------------------------------------------------- nets off the hold path

@dataclass
class OffPath:
    """The off-path nets' kicks: leads before the hold edge (s), their spacing, the restarts with the leads of their
    kicks, and each restart's zero-charge hold edge once run."""
    nodes: list
    before: np.ndarray
    spacing: float
    groups: list
    zeros: list = None
    zero_rows: list = None
    grids: list = None


def off_path_plan(setup, labels=tuple(OFF_PATH)):
    nodes = [BY_LABEL[label] for label in labels]
    before, spacing = cycle_kicks(setup.period, OFF_PATH_KICKS)
    parts = window_groups(before, spacing, setup.step, setup.period, len(nodes), 2)
    return OffPath(nodes, before, spacing, [(make_group(setup, nodes[0], part[0], spacing, 2), part) for part in parts])


def off_path_sources(nodes, spacing):
    """A pulse source a net, each of its net's charge times v(kick_qN), all centred at v(kick_t) in ns."""
    sigma = PULSE_WIDTH * spacing
    lines = ["vkick_t kick_t 0 0"]
    for index, node in enumerate(nodes):
        height = node.charge / (sigma * np.sqrt(np.pi))
        lines += [f"vkick_q{index} kick_q{index} 0 0",
                  f"bkick{index} 0 {node.net} i={height:.6g}*v(kick_q{index})*exp(-((time-1e-9*v(kick_t))/"
                  f"{sigma:.6g})^2)"]
    return "\n".join(lines) + "\n"


def off_path_control(step, stop, runs, count):
    """A transient a run [(kicked net's index or None, charge multiple, centre in s)] of count nets."""
    lines = [".control"]
    for index, (which, multiple, centre) in enumerate(runs):
        lines += [f"alter vkick_q{net} = {multiple if net == which else 0:g}" for net in range(count)]
        lines += [f"alter vkick_t = {centre * 1e9:.9f}", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                  f"wrdata kick{index}.dat v(clk_out)", "destroy all"]
    return "\n".join(lines + [".endc"]) + "\n"


def off_path_run(setup, group, nodes, runs, name, times=None):
    """Hold-edge times (runs by edges, from the restart) of one shared restart's runs [(index, multiple, lead)],
    and the CPU; each run's time points go on the list times if one is given."""
    control = off_path_control(setup.step, group.stop, [(which, multiple, group.hold - lead)
                                                        for which, multiple, lead in runs], len(nodes))
    text = restart_text(setup, group.index, group.stop, off_path_sources(nodes, group.spacing), control,
                        options=FINE_OPTIONS, behavioural=True)

    def edit(flat):
        return hold_path_deck(flat, BIAS_PATH, setup.reference.waves, group.index, group.stop, setup.period)

    result = sim.run(name, text, setup.corner, SEED, timeout_minutes=60, edit=edit)
    return kick_edges(setup, group, result, len(runs), times), result.cpu_seconds


def off_path_runs(plan, number, leads):
    """A restart's runs: the zero-charge run, the floor's kick on one net in turn at its first lead, then each net's
    kick at each lead."""
    return ([(None, 0, 0.0), (number % len(plan.nodes), FLOOR_MULTIPLE, leads[0])] +
            [(index, 1, lead) for index in range(len(plan.nodes)) for lead in leads])


def earlier_group(setup, group, attempt):
    """The restart moved back by attempt steps, on to the same time after its hold edge."""
    if attempt == 0:
        return group
    time = setup.reference.waves["time"]
    index = restart_point(time, time[group.index] - attempt * setup.step)
    moved = time[group.index] - time[index]
    return Group(group.node, index, group.hold + moved, group.stop + moved, group.spacing, group.edges)


def agreeing_run(setup, group, nodes, runs, name):
    """A shared restart's runs from the first try whose runs took the same time points, each retry from a restart a
    step earlier: (hold edges as off_path_run gives them, CPU of every try, the restart, the number of tries, the
    first run's time points)."""
    cpu = 0.0
    for attempt in range(PUMP_TRIES):
        moved = earlier_group(setup, group, attempt)
        times = []
        edges, spent = off_path_run(setup, moved, nodes, runs, f"{name}_{attempt}" if attempt else name, times)
        cpu += spent
        if len(times) != len(runs):
            raise measure.MeasureError(f"{name}: {len(times)} time grids for {len(runs)} runs")
        if same_grid(times, setup.step):
            return edges, cpu, moved, attempt + 1, np.asarray(times[0], float)
        log(f"{name}: the runs took different time points, so they start again a step earlier")
    raise measure.MeasureError(f"{name}: the runs took different time points in each of {PUMP_TRIES} tries")


def off_path_calls(setup, plan, name):
    return [(agreeing_run, setup, group, plan.nodes, off_path_runs(plan, number, leads), f"{name}_{number}")
            for number, (group, leads) in enumerate(plan.groups)]


def off_path_shifts(plan, results):
    """({label: shifts (s, kicks in the order of plan.before by edges)}, resolution floor in s) from the restarts'
    results; keeps each restart's zero-charge edge in the plan, and the restart that ran where a result names one. A
    restart's floor sample is its small kick's shift less a thousandth of the same net's full kick at that lead, at
    the larger of its edges."""
    if len(results) != len(plan.groups) or not results:
        raise measure.MeasureError(f"{len(results)} results for {len(plan.groups)} restarts off the hold path")
    shifts = {node.label: {} for node in plan.nodes}
    plan.zeros, plan.zero_rows, plan.grids, samples = [], [], [], []
    for number, ((_, leads), result) in enumerate(zip(plan.groups, results)):
        edges = result[0]
        if len(result) > 2:
            plan.groups[number] = (result[2], leads)
        runs = off_path_runs(plan, number, leads)
        if edges.shape[0] != len(runs):
            raise measure.MeasureError(f"restart {number} off the hold path: {edges.shape[0]} runs of {len(runs)}")
        plan.zeros.append(edges[0, 0])
        plan.zero_rows.append(np.array(edges[0]))
        plan.grids.append(result[4] if len(result) > 4 else None)
        for row, (which, _, lead) in enumerate(runs[2:], start=2):
            shifts[plan.nodes[which].label][lead] = edges[row] - edges[0]
        which, _, lead = runs[1]
        single = shifts[plan.nodes[which].label][lead]
        samples.append(float(np.max(np.abs(edges[1] - edges[0] - FLOOR_MULTIPLE * single))))
    return {label: np.array([found[lead] for lead in plan.before]) for label, found in shifts.items()}, max(samples)


# A restart's deck gives the same runs bit for bit whatever runs follow or precede them in its control block (its
# zero-charge run and a single kick, run again with the check's runs: same files), so an off-path check reruns the
# sweep's zero-charge run, to show that it is the same restart, and adds each net's twice-charge kick at its most
# sensitive lead; the single kick is the sweep's. Where the zero-charge run moved or the twice-charge runs took
# other time points, the check runs its own single kicks instead, from a restart that agrees.
REPEAT_TOLERANCE = 1e-21


def off_path_check_calls(setup, plan, responses, name):
    """One check call a restart that holds a net's most sensitive kick, and the (net, restart) order of its pairs."""
    wanted = {}
    for index, node in enumerate(plan.nodes):
        lead = plan.before[peak_kick(responses[node.label])]
        number = next(number for number, (_, leads) in enumerate(plan.groups) if np.any(leads == lead))
        wanted.setdefault(number, []).append((index, lead))
    calls = [(check_run, setup, plan, number, pairs, f"{name}_{number}") for number, pairs in wanted.items()]
    order = [(plan.nodes[index].label, number) for number, pairs in wanted.items() for index, _ in pairs]
    return calls, order


def check_run(setup, plan, number, pairs, name):
    """(hold edges, CPU, singles): the restart's zero-charge run and a twice-charge kick for each (net index, lead)
    of pairs, with singles None where the sweep's single kicks stand; or, where the zero-charge run does not repeat
    the sweep's or the runs took other time points, a zero-charge run, then the single and twice the charge for each
    pair from a restart whose runs agree, with singles True."""
    group = plan.groups[number][0]
    times = []
    runs = [(None, 0, 0.0)] + [(index, 2, lead) for index, lead in pairs]
    edges, cpu = off_path_run(setup, group, plan.nodes, runs, name, times)
    grid = plan.grids[number]
    if (grid is not None and len(times) == len(runs) and same_grid([grid] + times, setup.step) and
            np.max(np.abs(edges[0] - plan.zero_rows[number])) <= REPEAT_TOLERANCE):
        return edges, cpu, None
    log(f"{name}: the check did not repeat the sweep's restart, so it runs its own single kicks")
    runs = [(None, 0, 0.0)] + [(index, multiple, lead) for index, lead in pairs for multiple in (1, 2)]
    edges, spent = agreeing_run(setup, group, plan.nodes, runs, f"{name}_own")[:2]
    return edges, cpu + spent, True


def off_path_checked(plan, responses, order, results):
    """Each net's twice-charge shift over its single shift, both against the same zero-charge run, into its
    response's linearity: the sweep's single where the check repeated the sweep's restart, else the check's own."""
    numbers = list(dict.fromkeys(number for _, number in order))
    if len(results) != len(numbers):
        raise measure.MeasureError(f"{len(results)} check results for {len(numbers)} restarts off the hold path")
    charges = {node.label: node.charge for node in plan.nodes}
    for number, (edges, _, own) in zip(numbers, results):
        labels = [label for label, at in order if at == number]
        if edges.shape[0] != 1 + (2 if own else 1) * len(labels):
            raise measure.MeasureError(f"restart {number} off the hold path: {edges.shape[0]} check runs for "
                                       f"{len(labels)} nets")
        for pair, label in enumerate(labels):
            if own:
                single, double = edges[1 + 2 * pair, 0] - edges[0, 0], edges[2 + 2 * pair, 0] - edges[0, 0]
            else:
                found = responses[label]
                single = found.response[peak_kick(found), 0] * charges[label]
                double = edges[1 + pair, 0] - edges[0, 0]
            responses[label].linearity = double / single if single else np.nan


def resolved(shift, floor):
    """Whether a shift (s) lies at or above RESOLVED_FLOORS floors; a floor that is not a number fails."""
    if not isinstance(floor, (int, float, np.floating)) or not np.isfinite(floor) or floor < 0:
        raise measure.MeasureError(f"no resolution floor for the nets off the hold path: {floor!r}")
    return abs(shift) >= RESOLVED_FLOORS * floor


def cycle_bound(node, found, floor, period):
    """A net off the hold path as it enters the budget: its largest sensitivity over every kick and edge, or
    RESOLVED_FLOORS floors if larger where its check shift is not resolved, on each of OFF_PATH_KICKS kicks over the
    cycle and on every edge at once, gathered onto the first edge."""
    single = found.response[peak_kick(found), 0] * node.charge
    found.resolved = resolved(single, floor)
    level = float(np.max(np.abs(found.response)))
    if not found.resolved:
        level = max(level, RESOLVED_FLOORS * floor / node.charge)
    edges = found.response.shape[1]
    return Response(np.full((OFF_PATH_KICKS, 1), edges * level), np.full(OFF_PATH_KICKS, period / OFF_PATH_KICKS),
                    0.0, found.linearity, found.peak, 0.0, found.resolved)


def pump_bound(node, found, floor):
    """vctrl as it enters the budget: as measured where its lasting shift is resolved, else every edge and the
    plateau at RESOLVED_FLOORS floors or its largest shift, whichever is larger."""
    found.resolved = resolved(found.plateau * node.charge, floor)
    if found.resolved:
        return found
    level = max(float(np.max(np.abs(found.response))), RESOLVED_FLOORS * floor / node.charge)
    return Response(np.full_like(found.response, level), found.weight, level, found.linearity, found.peak, 0.0,
                    False)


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


def device_noise(corner, reference, period, tag, nodes=NODES, name="jitter"):
    """{label: (frequency, density)} and the CPU. Every net but the probe's stage is held where the reference run
    has it, so only the stage's own devices add noise: for a fast node at the moment its edge crosses half supply,
    where its devices carry the edge's current, and for a bias node at its mean over the cycle. For vctrl the
    pump's sources are steered into it, and the pump's own bias nets stay free."""
    folder = sim.work_folder(f"{name}_nets_{tag}")
    circuits = {PATH_NOISE: noise_circuit(PATH_NOISE, folder), BIAS_NOISE: noise_circuit(BIAS_NOISE, folder)}
    span = (reference.last_edge - period, reference.last_edge)
    found, cpu = {}, 0.0
    for node in nodes:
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
        frequency, density, spent = noise_run(corner, deck, parameters, probe, held,
                                              f"{name}_noise_{tag}_{node.label}")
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
    """Reasons against the kicks: a non-linear kick (or a check that did not run) where its shift is resolved, a
    shift beyond the small-signal range and a window that cuts the sensitivity off."""
    reasons = []
    for label, found in responses.items():
        if found.resolved and not abs(found.linearity / 2 - 1) <= LINEARITY_TOLERANCE:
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


def bounded_net_reasons(shares, labels, limit=MINOR_SHARE_PCT):
    """A reason for each net that enters the budget at its bound and whose share (%) is at or above the limit."""
    return [f"{label}: {share:.2f} % of the variance at its bound, which needs its full sweep"
            for label, share in known_shares(shares, labels).items() if share >= limit]


def half_step_figures(label, tag, coarse, fine):
    """The change (%) of a net's integral of Gamma and of Gamma squared at half the step."""
    coarse_sum, coarse_square = integrals(coarse)
    fine_sum, fine_square = integrals(fine)
    return {f"half_step_{label}_{tag}_integral_pct": 100 * (fine_sum / coarse_sum - 1),
            f"half_step_{label}_{tag}_square_pct": 100 * (fine_square / coarse_square - 1)}


def share_figures(parts, tag):
    """Each source's rms (ps) and share of the variance (%) as figures."""
    figures = {}
    for label, (rms, share) in parts.items():
        figures[f"share_{label}_{tag}_ps"] = 1e12 * rms
        figures[f"share_{label}_{tag}_pct"] = share
    return figures


def print_figures(figures):
    """Each figure as 'name = value': a number, or a net's label for the leading source."""
    for key, value in figures.items():
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating, str)):
            raise measure.MeasureError(f"figure {key} is not a number: {value!r}")
        print(f"{key} = {value:.4g}" if isinstance(value, (float, np.floating)) else f"{key} = {value}", flush=True)


def kick_pass(setup, nodes, prefix="jitter"):
    """Calls for the kicks on the given hold-path nodes and vctrl, and a reader of their results into (responses,
    windows, {stage: CPU})."""
    tag = setup.tag
    windows = [window_plan(setup, node) for node in nodes if node.windowed]
    pumps = [node for node in nodes if node.kind == "pump"]
    calls = [pump_call(setup, node, f"{prefix}_{node.label}_{tag}") for node in pumps]
    for window in windows:
        calls += sweep_calls(setup, window, f"{prefix}_{window.node.label}_{tag}")

    def read(results):
        stages = {"hold_path": 0.0, "bias_nets": 0.0}
        responses = {}
        for node, (edges, spent, tries) in zip(pumps, results):
            responses[node.label] = pump_response(node, edges, setup.period)
            responses[node.label].tries = tries
            stages["bias_nets"] += spent
        results = results[len(pumps):]
        for window in windows:
            count = len(window.groups)
            stages["hold_path" if window.node.kind == "fast" else "bias_nets"] += sum(result[1]
                                                                                  for result in results[:count])
            responses[window.node.label] = window_response(window.node, window.before, window.spacing,
                                                           sweep_shifts(window, results[:count]))
            results = results[count:]
        return responses, {window.node.label: window for window in windows}, stages

    return calls, read


def frequency_run(corner, frequency_ghz, step_check, workers=WORKERS):
    """(figures, hold_rms in ps, reasons against the kicks, lines on the nets off the hold path) at one input
    frequency."""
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
    setup = Setup(corner, tag, period, band, vlock, table, step, plan_kicks(), workers)

    # edges and device noise
    setup.reference = reference_run(setup, f"jitter_reference_{tag}")
    densities, spent = device_noise(corner, setup.reference, period, tag)
    stages["reference_noise"] = setup.reference.cpu + spent

    # sensitivities: the hold path and vctrl, and the nets off it from shared restarts
    calls, read = kick_pass(setup, [node for node in NODES if node.kind != "cycle"])
    plan = off_path_plan(setup)
    shared = off_path_calls(setup, plan, f"jitter_off_path_{tag}")
    log(f"{tag}: {len(calls) + len(shared)} restarts, {len(shared)} of them shared by {', '.join(OFF_PATH)}")
    results = parallel(calls + shared, workers)
    responses, windows, spent = read(results[:len(calls)])
    stages |= spent
    stages["bias_nets"] += sum(result[1] for result in results[len(calls):])
    shifts, floor = off_path_shifts(plan, results[len(calls):])
    for node in plan.nodes:
        responses[node.label] = window_response(node, plan.before, plan.spacing, shifts[node.label])

    # checks at each node's most sensitive moment
    calls = [window_check_call(setup, window, responses[label], f"jitter_check_{label}_{tag}")
             for label, window in windows.items()]
    shared, order = off_path_check_calls(setup, plan, responses, f"jitter_check_off_path_{tag}")
    results = parallel(calls + shared, workers)
    stages["checks"] = sum(result[1] for result in results)
    for (label, window), (edges, _) in zip(windows.items(), results):
        window_checked(window, responses[label], edges)
    off_path_checked(plan, responses, order, results[len(calls):])

    # bounds off the hold path
    measured = dict(responses)
    for node in NODES:
        if node.kind == "cycle":
            responses[node.label] = cycle_bound(node, responses[node.label], floor, period)
        elif node.kind == "pump":
            responses[node.label] = pump_bound(node, responses[node.label], floor)

    # budget
    frequency, spectra, variances = noise.budget(sources(corner, period, responses, densities), frequency_ghz * 1e9,
                                                 ALPHA[corner.name])
    noise.write_phase_noise(sim.work_folder(f"jitter_{tag}") / "phase_noise.csv", frequency, spectra,
                            frequency_ghz * 1e9)
    parts, total = noise.shares(variances)

    # figures
    figures = {f"band_{tag}": band, f"vlock_{tag}_mv": 1e3 * vlock, f"held_runs_{tag}": len(held_runs),
               f"hold_rms_{tag}_ps": 1e12 * total, f"leading_source_{tag}": noise.leading(variances)}
    figures |= share_figures(parts, tag)
    for node in NODES:
        found = measured[node.label]
        figures[f"kick_{node.label}_fc"] = 1e15 * node.charge
        if node.kind != "pump":
            figures[f"kicks_{node.label}_{tag}"] = found.response.shape[0]
        figures[f"peak_shift_{node.label}_{tag}_ps"] = 1e12 * found.peak
        figures[f"linearity_{node.label}_{tag}"] = found.linearity
        if node.kind == "fast":
            figures[f"window_end_{node.label}_{tag}_pct"] = 100 * found.ends
        else:
            if node.kind == "pump":
                figures[f"ahead_{node.label}_{tag}_fs"] = 1e15 * found.ahead
                figures[f"tries_{node.label}_{tag}"] = found.tries
            figures[f"resolved_{node.label}_{tag}"] = int(responses[node.label].resolved)
    figures[f"floor_{tag}_fs"] = 1e15 * floor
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
            figures |= half_step_figures(label, tag, responses[label], fine)
    figures[f"cpu_s_{tag}"] = sum(stages.values())
    figures |= {f"cpu_{stage}_{tag}_s": value for stage, value in stages.items()}

    shares = {label: share for label, (_, share) in parts.items()}
    reasons = (check_kicks(responses) + bounded_net_reasons(shares, BOUNDED) +
               ahead_reasons({node.label: measured[node.label] for node in NODES if node.kind == "pump"}, floor))
    return figures, 1e12 * total, reasons, off_path_notes(tag, floor, responses)


def off_path_notes(tag, floor, responses):
    """Lines on the nets that enter the budget at a bound and on those whose shift lies within RESOLVED_FLOORS
    floors."""
    notes = [f"{tag}: {', '.join(OFF_PATH)} had {OFF_PATH_KICKS} kicks each from shared restarts and enter the "
             f"budget, with vctrl, at their bound; the transient's floor read {1e15 * floor:.3g} fs"]
    low = [label for label in BOUNDED if not responses[label].resolved]
    if low:
        notes.append(f"{tag}: " + ", ".join(low) + f" moved the hold edge by less than {RESOLVED_FLOORS:g} floors, "
                     "so their linearity was not read and they enter at that level")
    return notes


# ---------------------------------------------------------------- fallback run

def fallback_edge(waves, last_edge, period, vdd):
    """The hold edge's delay (s) from the input's rising edge in fallback. The output buffer's select (m) must stay
    high over the last period, and the last input edge ahead of the hold edge must be a rise, less than half a
    period ahead."""
    for net in ("time", "clk_in", "xrutil.xoutbuf.m"):
        if net not in waves:
            raise measure.MeasureError(f"no node {net} in the fallback reference run")
    time = waves["time"]
    last = (time >= last_edge - period) & (time <= last_edge)
    if not np.any(last) or np.min(waves["xrutil.xoutbuf.m"][last]) < vdd / 2:
        raise measure.MeasureError("the output buffer's select is not in fallback over the last period")
    rises = measure.crossings(time, waves["clk_in"], vdd / 2, rising=True)
    falls = measure.crossings(time, waves["clk_in"], vdd / 2, rising=False)
    rises, falls = rises[rises < last_edge], falls[falls < last_edge]
    if rises.size == 0:
        raise measure.MeasureError("no input rise ahead of the fallback hold edge")
    if falls.size and falls[-1] > rises[-1]:
        raise measure.MeasureError(f"the fallback hold edge at {last_edge * 1e9:.4f} ns follows the input's fall, "
                                   "not its rise")
    delay = last_edge - rises[-1]
    if not delay < period / 2:
        raise measure.MeasureError(f"the fallback hold edge lies {delay * 1e12:.1f} ps after the input's rise, over "
                                   "half a period")
    return float(delay)


def fallback_sources(responses, densities, nodes=FALLBACK_NODES):
    """A source a net of the fallback path, none of them common: no loop takes out their slow part."""
    missing = [node.label for node in nodes if node.label not in responses or node.label not in densities]
    if missing:
        raise measure.MeasureError(f"no sensitivity or noise for {', '.join(missing)} in fallback")
    return [noise.Source(node.label, responses[node.label].response, responses[node.label].weight,
                         *densities[node.label], common=False) for node in nodes]


def whole_calls(setup, window, name):
    """The node's sweep again, each restart on the whole top."""
    return [(group_run, setup, group, [(0, 0.0)] + [(1, lead) for lead in leads], f"{name}_{index}", None, None, True)
            for index, (group, leads) in enumerate(window.groups)]


def whole_top_figures(label, tag, cut, whole):
    """The cut restarts' shifts against the whole top's: the largest difference in fs and in % of the whole top's
    largest shift, and the change of the squared sensitivity's integral in %."""
    cut, whole = np.asarray(cut, float).reshape(-1), np.asarray(whole, float).reshape(-1)
    if cut.shape != whole.shape or cut.size == 0 or not np.all(np.isfinite(cut)) or not np.all(np.isfinite(whole)):
        raise measure.MeasureError(f"{label}: {cut.size} cut shifts against {whole.size} on the whole top")
    largest = float(np.max(np.abs(whole)))
    if largest == 0:
        raise measure.MeasureError(f"{label}: no kick moved the hold edge on the whole top")
    difference = float(np.max(np.abs(cut - whole)))
    return {f"whole_top_{label}_{tag}_max_fs": 1e15 * difference,
            f"whole_top_{label}_{tag}_max_pct": 100 * difference / largest,
            f"whole_top_{label}_{tag}_square_pct": 100 * (float(np.sum(cut ** 2) / np.sum(whole ** 2)) - 1)}


def fallback_run(corner, frequency_ghz, step_check, workers=WORKERS, whole=()):
    """(figures, hold_rms in ps, reasons against the kicks, notes) in fallback at one input frequency. whole names
    nets whose sweeps run again on the whole top, to compare with the restarts cut to the fallback path."""
    tag, period = tag_of(frequency_ghz), 1e-9 / frequency_ghz
    step = min(line.step_for(period, STEPS_PER_CYCLE), FALLBACK_MAX_STEP)
    setup = Setup(corner, tag, period, FALLBACK_BAND, FALLBACK_VCTRL, None, step, plan_kicks(FALLBACK_NODES), workers,
                  fallback=True)
    log(f"{tag}: fallback with fb and pdn high, band {FALLBACK_BAND} and vctrl {FALLBACK_VCTRL:g} V as the deck "
        "starts them, no lock search")

    # reference and device noise
    setup.reference = reference_run(setup, f"jitter_fallback_reference_{tag}")
    reference = setup.reference
    delay = fallback_edge(reference.waves, reference.last_edge, period, corner.vdd)
    densities, spent = device_noise(corner, reference, period, tag, FALLBACK_NODES, "jitter_fallback")
    stages = {"reference_noise": reference.cpu + spent}

    # sensitivities on the fallback path
    calls, read = kick_pass(setup, FALLBACK_NODES, "jitter_fallback")
    log(f"{tag}: {len(calls)} restarts on {', '.join(FALLBACK_PATH)} and the devices they drive")
    responses, windows, spent = read(parallel(calls, workers))
    stages["fallback_path"] = spent["hold_path"]

    # checks at each node's most sensitive moment
    calls = [window_check_call(setup, window, responses[label], f"jitter_fallback_check_{label}_{tag}")
             for label, window in windows.items()]
    results = parallel(calls, workers)
    stages["checks"] = sum(result[1] for result in results)
    for (label, window), (edges, _) in zip(windows.items(), results):
        window_checked(window, responses[label], edges)

    # budget
    frequency, spectra, variances = noise.budget(fallback_sources(responses, densities), frequency_ghz * 1e9,
                                                 NO_LOOP)
    noise.write_phase_noise(sim.work_folder(f"jitter_fallback_{tag}") / "phase_noise.csv", frequency, spectra,
                            frequency_ghz * 1e9)
    parts, total = noise.shares(variances)

    # figures
    figures = {f"band_{tag}": FALLBACK_BAND, f"vctrl_{tag}_mv": 1e3 * FALLBACK_VCTRL,
               f"vctrl_end_{tag}_mv": 1e3 * level(reference.waves, "vctrl", reference.last_edge),
               f"hold_delay_{tag}_ps": 1e12 * delay, f"hold_rms_{tag}_ps": 1e12 * total,
               f"leading_source_{tag}": noise.leading(variances)}
    figures |= share_figures(parts, tag)
    for node in FALLBACK_NODES:
        found = responses[node.label]
        figures[f"kick_{node.label}_fc"] = 1e15 * node.charge
        figures[f"kicks_{node.label}_{tag}"] = found.response.shape[0]
        figures[f"peak_shift_{node.label}_{tag}_ps"] = 1e12 * found.peak
        figures[f"linearity_{node.label}_{tag}"] = found.linearity
        figures[f"window_end_{node.label}_{tag}_pct"] = 100 * found.ends
    figures[f"step_{tag}_ps"] = 1e12 * step
    reasons = check_kicks(responses)

    # the same kicks on the whole top
    if whole:
        stages["whole_top"] = 0.0
    for label in whole:
        window = windows[label]
        results = parallel(whole_calls(setup, window, f"jitter_fallback_whole_{label}_{tag}"), workers)
        stages["whole_top"] += sum(result[1] for result in results)
        shifts = sweep_shifts(dataclasses.replace(window), results)
        compared = whole_top_figures(label, tag, responses[label].response[:, 0] * window.node.charge, shifts[:, 0])
        figures |= compared
        if compared[f"whole_top_{label}_{tag}_max_pct"] > WHOLE_TOP_TOLERANCE_PCT:
            reasons.append(f"{label}: a kick's shift on the cut restarts lies "
                           f"{compared[f'whole_top_{label}_{tag}_max_pct']:.2f} % of the peak from the whole top's")

    # the same kicks at half the step
    if step_check:
        stages["half_step"] = 0.0
        for label in FALLBACK_STEP_CHECK:
            window = windows[label]
            results = parallel(sweep_calls(setup, window, f"jitter_fallback_half_step_{label}_{tag}", step / 2),
                               workers)
            stages["half_step"] += sum(result[1] for result in results)
            fine = window_response(window.node, window.before, window.spacing,
                                   sweep_shifts(dataclasses.replace(window), results))
            figures |= half_step_figures(label, tag, responses[label], fine)
    figures[f"cpu_s_{tag}"] = sum(stages.values())
    figures |= {f"cpu_{stage}_{tag}_s": value for stage, value in stages.items()}

    labels = [node.label for node in FALLBACK_NODES]
    notes = [f"{tag}: fallback's hold edge is clk_out's fall, {1e12 * delay:.1f} ps after the input's rising edge, "
             f"through {', '.join(labels)}; every source enters the budget unfiltered, since no loop acts in fallback"]
    return figures, 1e12 * total, reasons, notes


def run_frequencies(run, options, kind=""):
    """Each input frequency's run(frequency_ghz, step_check) printed, then the worst hold_rms and the CPU; fails on
    any run's reasons."""
    totals, reasons, cpu = {}, [], 0.0
    for frequency_ghz in frequencies():
        tag = tag_of(frequency_ghz)
        figures, totals[tag], found, notes = run(frequency_ghz,
                                                 options.step_check and frequency_ghz == max(frequencies()))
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
    print(f"hold_rms_ps and every share are {kind}estimates from device noise and simulated sensitivities, not "
          "from a noiseless transient")
    if reasons:
        raise measure.MeasureError("; ".join(reasons))


def frequencies():
    given = os.environ.get("SIGNOFF_FIN")
    return [float(given)] if given else list(FREQUENCIES_GHZ)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-check", action="store_true",
                        help=f"also kick {', '.join(STEP_CHECK_NODES)} (in fallback {', '.join(FALLBACK_STEP_CHECK)}) "
                        "at half the step at the highest frequency, and print the change")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    parser.add_argument("--fallback", action="store_true",
                        help="run with fb and pdn high and kick the fallback path's nets, with no lock search")
    parser.add_argument("--whole-top", action="append", default=[], metavar="NET",
                        help="in fallback, kick this net's window again on the whole top and print the difference")
    options = parser.parse_args()
    if options.whole_top and not options.fallback:
        parser.error("--whole-top needs --fallback")
    unknown = sorted(set(options.whole_top) - {node.label for node in FALLBACK_NODES})
    if unknown:
        parser.error(f"no net {unknown[0]} on the fallback path")
    corner = sim.current_corner()
    if options.fallback:
        run_frequencies(lambda frequency_ghz, check: fallback_run(corner, frequency_ghz, check, options.workers,
                                                                  options.whole_top), options, "fallback ")
    else:
        run_frequencies(lambda frequency_ghz, check: frequency_run(corner, frequency_ghz, check, options.workers),
                        options)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
