#!/usr/bin/env python3
"""Hold-edge jitter from charge-kick sensitivities of the analog top at its lock point and the noise of its stages."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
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

# Kicks are smooth pulses from behavioural sources. A PWL source sets a breakpoint at each corner, and the time
# steps that restart after it moved the hold edge by up to 150 fs at 1.6 GHz with no charge in the pulse.
PULSE_WIDTH = 0.7

# run plan, in cycles
SETTLE_CYCLES = 3
REFERENCE_EVERY = 10
TAIL_CYCLES = 2
CHECK_GAP = 3
PLATEAU_LAGS = 3
LEAST_KICKS = 20
MOST_KICKS = 50

# checks
LINEARITY_TOLERANCE = 0.1
WINDOW_END_SHARE = 0.15
LARGEST_SHIFT = 1.5e-12
STEP_CHECK_NODES = ("replica_mid", "rst", "clk_out", "vcn")


@dataclass
class Node:
    """A kicked net of the transient deck. fast: a net of the hold path, kicked across its own edge; common: a bias
    net that moves the line and the replica alike, kicked across the whole cycle; pump: vctrl. rising: the
    direction of the net's edge on the way to the hold edge. until: the net whose edge ends the kick window, the
    next one by default. lead: extra window ahead of the edge for a net that a weak driver restores slowly.
    charge: kick charge in C."""
    label: str
    net: str
    kind: str
    charge: float
    rising: bool = True
    until: str = ""
    lead: float = 0.0


# Kick charges give a quarter to one picosecond at the most sensitive moment at ss.
NODES = [
    Node("inbuf_x", "xrutil.xinbuf.x", "fast", 0.027e-15, rising=False),
    Node("refh", "xrutil.refh", "fast", 0.02e-15),
    Node("replica_mid", "xrutil.xline.xch.mid", "fast", 0.009e-15, rising=False, lead=10e-12),
    Node("replica_out", "xrutil.xline.ch", "fast", 0.025e-15),
    Node("tapbuf_mid", "xrutil.xline.xth.mid", "fast", 0.015e-15, rising=False),
    Node("hold", "xrutil.hold", "fast", 0.045e-15),
    Node("rst", "xrutil.rst", "fast", 0.026e-15, until="comb_rpn"),
    Node("comb_rpn", "xrutil.xcomb.rpn", "fast", 0.029e-15, rising=False, until="comb_ltb"),
    Node("comb_rpp", "xrutil.xcomb.rpp", "fast", 0.05e-15),
    Node("comb_ltb", "xrutil.xcomb.ltb", "fast", 0.05e-15, until="trk"),
    Node("comb_lt", "xrutil.xcomb.lt", "fast", 0.066e-15, rising=False),
    Node("trk", "xrutil.trk", "fast", 0.1e-15, rising=False),
    Node("outbuf_x", "xrutil.xoutbuf.x", "fast", 0.06e-15, rising=False),
    Node("outbuf_y1", "xrutil.xoutbuf.y1", "fast", 0.06e-15),
    Node("outbuf_y2", "xrutil.xoutbuf.y2", "fast", 0.07e-15, rising=False),
    Node("outbuf_y3", "xrutil.xoutbuf.y3", "fast", 0.12e-15),
    Node("clk_out", "clk_out", "fast", 0.15e-15, rising=False, lead=50e-12),
    Node("bias_nb", "xrutil.xbias.nb", "common", 0.3e-15),
    Node("bias_pb", "xrutil.xbias.pb", "common", 0.12e-15),
    Node("ibdl", "xrutil.ibdl", "common", 0.2e-15),
    Node("vcn", "xrutil.vcn", "common", 0.1e-15),
    Node("vcp", "xrutil.vcp", "common", 0.12e-15),
    Node("vctrl", "xrutil.vctrl", "pump", 1e-15),
]
BY_LABEL = {node.label: node for node in NODES}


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


def kick_window(edge, until, step, lead=0.0, margin=4e-12, least=LEAST_KICKS, most=MOST_KICKS):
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


def cycle_kicks(period, step, least=LEAST_KICKS):
    """(times before the hold edge, spacing) of least kicks or more, spread evenly over exactly one period on the
    step grid."""
    steps = int(round(period / step))
    spacing = max(divisor for divisor in range(1, max(steps // least, 1) + 1) if steps % divisor == 0)
    return (np.arange(steps // spacing) + 0.5) * spacing * step, spacing * step


# ---------------------------------------------------------------- kick plan

@dataclass
class Slot:
    """One cycle of a kick run: a kick (node, time before the hold edge, charge, kick spacing), a reference
    cycle with no kick in reach, or a cycle that carries a kick's later response."""
    kind: str
    node: str = ""
    before: float = 0.0
    charge: float = 0.0
    width: float = 0.0
    group: str = ""


def fast_slots(node, before, spacing, check_at):
    """A reference cycle, the node's kicks with a reference cycle after every REFERENCE_EVERY of them, and the
    twice-charge kick at check_at."""
    slots = [Slot("reference")]
    for index, moment in enumerate(before):
        if index and index % REFERENCE_EVERY == 0:
            slots.append(Slot("reference"))
        slots.append(Slot("kick", node.label, moment, node.charge, spacing, "sweep"))
    return slots + [Slot("kick", node.label, check_at, 2 * node.charge, spacing, "double")]


def common_slots(node, before, spacing, check_at):
    """A reference cycle, kicks in consecutive cycles across the whole period, then cycles for the last kick's
    later response. The twice-charge kick and a single kick at the same moment follow, each with free cycles after
    it, because the bias core rings on for a cycle or two."""
    slots = [Slot("reference")]
    slots += [Slot("kick", node.label, moment, node.charge, spacing, "sweep") for moment in before]
    slots += [Slot("tail", node.label, group="sweep") for _ in range(TAIL_CYCLES)]
    gap = [Slot("tail", node.label) for _ in range(CHECK_GAP)]
    return (slots + [Slot("kick", node.label, check_at, 2 * node.charge, spacing, "double")] + gap +
            [Slot("kick", node.label, check_at, node.charge, spacing, "single")] + gap)


def pump_slots(node, before, spacing):
    """A kick on vctrl and the edges after it, then one of twice the charge. Its shift stays, so this comes last."""
    slots = [Slot("reference"), Slot("kick", node.label, before, node.charge, spacing, "single")]
    slots += [Slot("tail", node.label, group="single") for _ in range(PLATEAU_LAGS)]
    slots += [Slot("kick", node.label, before, 2 * node.charge, spacing, "double")]
    return slots + [Slot("tail", node.label, group="double") for _ in range(PLATEAU_LAGS)]


def split(plans):
    """Two runs of about equal length from the nodes' slot lists, keeping each node whole. A run ends on a
    reference cycle, or on the pump's plan, whose shift stays."""
    pump = [plan for plan in plans if plan[0] == "pump"]
    rest = sorted((plan for plan in plans if plan[0] != "pump"), key=lambda plan: -len(plan[1]))
    runs = [[], []]
    for plan in rest:
        runs[min((0, 1), key=lambda index: sum(len(slots) for _, slots in runs[index]))].append(plan)
    ordered = [[slot for _, slots in run for slot in slots] + [Slot("reference")] for run in runs if run] or [[]]
    shortest = min(ordered, key=len)
    shortest += [slot for _, slots in pump for slot in slots]
    return [run for run in ordered if run]


def kick_sources(slots, first_edge, period):
    """Behavioural current sources, one a node, with a Gaussian pulse of the slot's charge in each kicked cycle,
    its sigma PULSE_WIDTH of the kick spacing, so that the pulses of a sweep add up to a flat current."""
    terms = {}
    for cycle, slot in enumerate(slots, start=SETTLE_CYCLES):
        if slot.kind != "kick":
            continue
        centre = first_edge + cycle * period - slot.before
        sigma = PULSE_WIDTH * slot.width
        terms.setdefault(slot.node, []).append(
            f"{slot.charge / (sigma * np.sqrt(np.pi)):.6g}*exp(-((time-{centre:.12g})/{sigma:.6g})^2)")
    return "".join(f"bkick_{label} 0 {BY_LABEL[label].net} i={'+'.join(parts)}\n" for label, parts in terms.items())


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


def shifts(edges, slots, first_edge, period):
    """Each slot's hold-edge shift against the reference cycles, which are interpolated linearly over the run to
    take out a slow drift of the held loop."""
    phase = edges - first_edge - (np.arange(len(slots)) + SETTLE_CYCLES) * period
    reference = np.array([index for index, slot in enumerate(slots) if slot.kind == "reference"])
    if reference.size < 2:
        raise measure.MeasureError("fewer than two reference cycles in a kick run")
    return phase - np.interp(np.arange(len(slots)), reference, phase[reference]), np.ptp(phase[reference])


@dataclass
class Response:
    """What the kicks on one node gave: the sensitivities (s/C, kicks by edges), the time each kick stands for (s),
    the lasting shift (s/C), the twice-charge kick's shift against a single kick's, the largest shift (s), and
    the larger of the window's end sensitivities as a share of the largest."""
    response: np.ndarray
    weight: np.ndarray
    plateau: float
    linearity: float
    peak: float
    ends: float = 0.0


def pump_response(node, own, period):
    """vctrl keeps a kick's charge, so its edges settle to a lasting shift: the mean of the edges after the first.
    A second kick of twice the charge must add twice that."""
    single = np.array([value for slot, value in own if slot.group == "single"])
    double = np.array([value for slot, value in own if slot.group == "double"])
    if single.size < 2 or double.size < 2:
        raise measure.MeasureError(f"{node.label}: the plan lacks the edges after its kicks")
    lasting = float(np.mean(single[1:]))
    if lasting == 0:
        raise measure.MeasureError(f"{node.label}: the kick left no lasting shift")
    added = float(np.mean(double[1:])) - lasting
    return Response(single[None, :] / node.charge, np.array([period]), lasting / node.charge, added / lasting,
                    float(np.max(np.abs(single))))


def node_response(node, slots, shift, period):
    """The node's sensitivities from its slots and the shifts measured in them."""
    own = [(slot, value) for slot, value in zip(slots, shift) if slot.node == node.label]
    if node.kind == "pump":
        return pump_response(node, own, period)
    sweep = [(slot, value) for slot, value in own if slot.group == "sweep" and slot.kind == "kick"]
    double = [(slot, value) for slot, value in own if slot.group == "double"]
    if len(sweep) < LEAST_KICKS or len(double) != 1:
        raise measure.MeasureError(f"{node.label}: {len(sweep)} kicks and {len(double)} twice-charge kicks")
    values = np.array([value for _, value in sweep]) / node.charge
    weight = np.array([slot.width for slot, _ in sweep])
    if node.kind == "common":
        # the last kick's later edges; every earlier kick's later edge falls in the next kick's cycle
        tail = [value / node.charge for slot, value in own if slot.group == "sweep" and slot.kind == "tail"]
        response = np.zeros((values.size, 1 + len(tail)))
        response[:, 0], response[-1, 1:] = values, tail
        single = [value for slot, value in own if slot.group == "single" and slot.kind == "kick"]
        ends = 0.0
    else:
        response = values[:, None]
        single = [value * node.charge for (slot, _), value in zip(sweep, values) if slot.before == double[0][0].before]
        ends = float(max(abs(values[0]), abs(values[-1])) / np.max(np.abs(values)))
    if len(single) != 1 or single[0] == 0:
        raise measure.MeasureError(f"{node.label}: no single kick to set the twice-charge kick against")
    return Response(response, weight, 0.0, double[0][1] / single[0], float(np.max(np.abs(values)) * node.charge), ends)


# ---------------------------------------------------------------- runs

def deck_text(period, band, vlock, table, step, cycles, first_edge=0.0, extra=""):
    """The bench deck at the lock point, started from the bias table, with extra lines (kicks) before .tran."""
    stop = first_edge + (cycles + 0.5) * period
    parameters = {"period": period, "band0": band & 1, "band1": band >> 1, "vlock": vlock, "tstep": step,
                  "tstop": stop}
    text = sim.deck_text(DECK, parameters)
    place = re.search(r"(?im)^\.tran\b", text)
    return text[:place.start()] + table.initial(vlock, "xrutil.") + extra + text[place.start():]


@dataclass
class Reference:
    """The kick-free run: every node voltage, the hold edge of cycle 0 (first_edge, the hold edge of cycle c lies
    at first_edge + c T), and the fast nodes' edges before the last hold edge."""
    waves: dict
    first_edge: float
    last_edge: float
    edges: dict
    cpu: float


def reference_run(corner, period, band, vlock, table, step, name):
    cycles = SETTLE_CYCLES + 2
    text = deck_text(period, band, vlock, table, step, cycles)
    text = re.sub(r"(?im)^run\s*$", "run\nwrite jitter_ref.raw", text, count=1)
    result = sim.run(name, text, corner, SEED, timeout_minutes=30)
    waves = read_raw(result.folder / "jitter_ref.raw")
    vdd = corner.vdd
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
    return Reference(waves, float(last % period), float(last), edges, result.cpu_seconds)


def kick_plan(reference, period, step):
    """Every node's slots, [(kind, slots)], from the reference run's edges."""
    plans = []
    fast = [node for node in NODES if node.kind == "fast"]
    for index, node in enumerate(fast):
        edge = reference.edges[node.label]
        until = node.until or (fast[index + 1].label if index + 1 < len(fast) else node.label)
        relative = Edge(edge.crossing - reference.last_edge, edge.transition)
        before, spacing = kick_window(relative, reference.edges[until].crossing - reference.last_edge, step, node.lead)
        target = -(relative.crossing - 0.3 * relative.transition)
        plans.append(("fast", fast_slots(node, before, spacing, before[np.argmin(np.abs(before - target))])))
    before, spacing = cycle_kicks(period, step)
    for node in NODES:
        if node.kind == "common":
            plans.append(("common", common_slots(node, before, spacing, before[len(before) // 2])))
        elif node.kind == "pump":
            plans.append(("pump", pump_slots(node, before[-1], spacing)))
    return plans


def kick_run(corner, period, band, vlock, table, step, slots, first_edge, name):
    """Each slot's hold-edge shift, the reference cycles' spread and the run's CPU."""
    text = deck_text(period, band, vlock, table, step, SETTLE_CYCLES + len(slots), first_edge,
                     kick_sources(slots, first_edge, period))
    result = sim.run(name, text, corner, SEED, timeout_minutes=180)
    waves = measure.read_wrdata(result.folder / "jitter.dat", ["clk_out", "hold", "rst", "trk", "vctrl"])
    cycles = np.arange(len(slots)) + SETTLE_CYCLES
    edges = hold_edges(waves["time"], waves["clk_out"], corner.vdd, first_edge, period, cycles)
    found, spread = shifts(edges, slots, first_edge, period)
    return found, spread, result.cpu_seconds


def kicks(corner, period, band, vlock, table, step, runs, first_edge, name):
    """The runs side by side; {label: Response}, the largest reference spread and the CPU."""
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(kick_run, corner, period, band, vlock, table, step, slots, first_edge, f"{name}_{index}")
                for index, slots in enumerate(runs)]
        done = [job.result() for job in jobs]
    responses = {}
    for slots, (found, _, _) in zip(runs, done):
        for label in dict.fromkeys(slot.node for slot in slots if slot.node):
            responses[label] = node_response(BY_LABEL[label], slots, found, period)
    return responses, max(spread for _, spread, _ in done), sum(cpu for _, _, cpu in done)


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
        for line in flat.lower().split("\n"):
            words = line.split()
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
    lines = []
    for line in text.split("\n"):
        if not re.match(r"(?i)^vhold_", line):
            lines.append(line)
    place = next(index for index, line in enumerate(lines) if re.match(r"(?i)^vfeed\b", line))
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


def noise_run(corner, deck, parameters, probe, held, name):
    """(frequency, A^2/Hz, CPU) of the noise current into the probed net."""
    result = sim.run(name, probe_text(deck, parameters, probe, held), corner, SEED, timeout_minutes=20)
    frequency, density = noise.read_density(result.folder / "noise.dat", name)
    return frequency, density, result.cpu_seconds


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
        probe = node.net.removeprefix("xrutil.")
        deck = PATH_NOISE if node.kind == "fast" else BIAS_NOISE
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
    return float(response.weight @ response.response.sum(axis=1)), float(response.weight @ (response.response ** 2).sum(axis=1))


def check_kicks(responses):
    """Reasons against the kicks: a non-linear kick, a shift beyond the small-signal range, or a window that cuts
    the sensitivity off."""
    reasons = []
    for label, found in responses.items():
        if abs(found.linearity / 2 - 1) > LINEARITY_TOLERANCE:
            reasons.append(f"{label}: twice the charge gave {found.linearity:.3f} times the shift")
        if found.peak > LARGEST_SHIFT:
            reasons.append(f"{label}: a kick moved the edge by {found.peak * 1e12:.2f} ps")
        if found.ends > WINDOW_END_SHARE:
            reasons.append(f"{label}: the window's end kicks keep {100 * found.ends:.0f} % of the peak sensitivity")
    return reasons


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}", flush=True)


def frequency_run(corner, frequency_ghz, step_check):
    """(figures, hold_rms in ps, reasons against the kicks) at one input frequency."""
    tag, period = tag_of(frequency_ghz), 1e-9 / frequency_ghz
    if corner.name not in ALPHA:
        raise measure.MeasureError(f"no loop gain figure for corner {corner.name}")
    step = line.step_for(period, STEPS_PER_CYCLE)

    # lock point
    table, cpu = duty.bias_table(corner, SEED, f"jitter_bias_{tag}")
    band, vlock, held, _, spent = duty.lock_point(corner, period, SEED, table, f"jitter{tag}")
    cpu += spent
    log(f"{tag}: band {band}, lock at {vlock:.4f} V ({held:+.2f} ps held)")

    # edges and device noise
    reference = reference_run(corner, period, band, vlock, table, step, f"jitter_reference_{tag}")
    densities, spent = device_noise(corner, reference, period, tag)
    cpu += reference.cpu + spent

    # sensitivities
    plans = kick_plan(reference, period, step)
    runs = split(plans)
    log(f"{tag}: {sum(len(run) for run in runs)} kick cycles in {len(runs)} runs")
    responses, spread, spent = kicks(corner, period, band, vlock, table, step, runs, reference.first_edge,
                                     f"jitter_kicks_{tag}")
    cpu += spent

    # budget
    frequency, spectra, variances = noise.budget(sources(corner, period, responses, densities), frequency_ghz * 1e9,
                                                 ALPHA[corner.name])
    noise.write_phase_noise(sim.work_folder(f"jitter_{tag}") / "phase_noise.csv", frequency, spectra,
                            frequency_ghz * 1e9)
    parts, total = noise.shares(variances)

    # figures
    figures = {f"band_{tag}": band, f"vlock_{tag}_mv": 1e3 * vlock, f"hold_rms_{tag}_ps": 1e12 * total,
               f"leading_source_{tag}": noise.leading(variances)}
    for label, (rms, share) in parts.items():
        figures[f"share_{label}_{tag}_ps"] = 1e12 * rms
        figures[f"share_{label}_{tag}_pct"] = share
    for label, found in responses.items():
        figures[f"kick_{label}_fc"] = 1e15 * BY_LABEL[label].charge
        figures[f"peak_shift_{label}_{tag}_ps"] = 1e12 * found.peak
        figures[f"linearity_{label}_{tag}"] = found.linearity
    figures[f"reference_spread_{tag}_fs"] = 1e15 * spread
    figures[f"step_{tag}_ps"] = 1e12 * step

    # the same kicks at half the step
    if step_check:
        fine, _, spent = kicks(corner, period, band, vlock, table, step / 2, runs_for(plans, STEP_CHECK_NODES),
                               reference.first_edge, f"jitter_half_step_{tag}")
        cpu += spent
        for label in STEP_CHECK_NODES:
            (coarse_sum, coarse_square), (fine_sum, fine_square) = integrals(responses[label]), integrals(fine[label])
            figures[f"half_step_{label}_{tag}_integral_pct"] = 100 * (fine_sum / coarse_sum - 1)
            figures[f"half_step_{label}_{tag}_square_pct"] = 100 * (fine_square / coarse_square - 1)
    figures[f"cpu_s_{tag}"] = cpu
    return figures, 1e12 * total, check_kicks(responses)


def runs_for(plans, labels):
    """The plans of the named nodes, in two runs."""
    chosen = [(kind, slots) for kind, slots in plans if any(slot.node in labels for slot in slots)]
    return split(chosen)


def frequencies():
    given = os.environ.get("SIGNOFF_FIN")
    return [float(given)] if given else list(FREQUENCIES_GHZ)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-check", action="store_true",
                        help=f"also kick {', '.join(STEP_CHECK_NODES)} at half the step at the highest frequency, "
                        "and print the change")
    options = parser.parse_args()
    corner = sim.current_corner()
    totals, reasons, cpu = {}, [], 0.0
    for frequency_ghz in frequencies():
        tag = tag_of(frequency_ghz)
        check = options.step_check and frequency_ghz == max(frequencies())
        figures, totals[tag], found = frequency_run(corner, frequency_ghz, check)
        print_figures(figures)
        reasons += [f"{tag}: {reason}" for reason in found]
        cpu += figures[f"cpu_s_{tag}"]
    tag, worst = noise.worst(totals)
    print(f"hold_rms_ps = {worst:.4g}")
    if len(totals) > 1:
        print(f"hold_rms_worst_frequency = {tag}")
    print(f"cpu_s = {cpu:.4g}")
    print("hold_rms_ps is an estimate from device noise and simulated sensitivities, not from a noiseless transient")
    if reasons:
        raise measure.MeasureError("; ".join(reasons))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
