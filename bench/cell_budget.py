#!/usr/bin/env python3
"""Mismatch budget of the delay cell at one corner.

At the lock point of 3.2 and 1.6 GHz (the band that the search takes, the held line's delay at T, no mismatch),
each group of alike devices of the delay cell and of the tap buffer gets one threshold offset of sigvt on every
device of the group, in one cell of the line, and the held line's taps are read again. A group of n alike units
that moves the cell's delay by e when all of its units move together moves it by e/n for each unit alone, so its
share of the cell's delay variance is e**2/n. The cell's sigma is the root of the sum over its groups; the tap
buffer's is kept apart, since it moves its own tap only and does not add up along the line.

The offset goes into cells 2, 5 and 8, one group each in a run, so three groups share a held run and each cell's
effect is read on its own taps: a cell's group by the taps after it (ph(c+1) against ph(c-1), its own delay and
what its edge does to the next cell), a tap buffer's group by its own tap (ph(c) against ph(c-1)).

The run uses the line bench's deck (bench/dline.sp) as the range and seed benches do.
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dline  # noqa: E402
from rutil import line, measure, sim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = {"cell": ("spice/rutil_dcell.sp", "rutil_dcell", "xline.xc"),
         "tapbuf": ("spice/rutil_tapbuf.sp", "rutil_tapbuf", "xline.xt")}
GROUP_CELLS = (2, 5, 8)
FREQUENCIES = {"3p2": 3.2e9, "1p6": 1.6e9}
STEPS = 200
WORKERS = 3


@dataclass(frozen=True)
class Group:
    kind: str           # "cell" or "tapbuf"
    devices: tuple      # names of the alike units, as in the subcircuit
    about: str          # the connections and size that the units share

    @property
    def name(self):
        return f"{self.kind}.{self.devices[0]}"


def groups_of(path, subcircuit, kind):
    """Transistors of one subcircuit grouped by identical connections, model and size, in netlist order."""
    found, inside = {}, False
    for raw in Path(path).read_text().splitlines():
        words = raw.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subcircuit
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "Nn":
            if len(words) < 6:
                raise measure.MeasureError(f"{path}: a transistor line too short to read: {raw!r}")
            found.setdefault(" ".join(words[1:]), []).append(words[0])
    if not found:
        raise measure.MeasureError(f"{path}: no transistor in subcircuit {subcircuit}")
    return [Group(kind, tuple(names), about) for about, names in found.items()]


def group_sigma(effect_ps, count):
    """Sigma (ps) that a group of count alike units adds, from the effect of an offset on all of them together."""
    if count < 1 or not math.isfinite(effect_ps):
        raise measure.MeasureError(f"a group needs one unit at least and a finite effect, not {count} and {effect_ps}")
    return abs(effect_ps) / math.sqrt(count)


def budget(effects):
    """(sigma ps, {group: share of the variance}) from {group: (effect ps, units)}."""
    if not effects:
        raise measure.MeasureError("no group to add up")
    variances = {name: group_sigma(effect, count) ** 2 for name, (effect, count) in effects.items()}
    total = sum(variances.values())
    shares = {name: (value / total if total else 0.0) for name, value in variances.items()}
    return math.sqrt(total), shares


def effect_on(kind, cell, nominal, moved):
    """Effect (ps) of a group's offset in the given cell, from the tap rows (s) of the nominal and the moved run."""
    shift = [(after - before) * 1e12 for before, after in zip(nominal, moved)]
    if kind == "cell":
        return shift[cell + 1] - shift[cell - 1]
    return shift[cell] - shift[cell - 1]


def offsets(groups, sigma):
    """The offsets of one run: the k-th group's devices in cell GROUP_CELLS[k]."""
    given = {}
    for cell, group in zip(GROUP_CELLS, groups):
        prefix = f"{CELLS[group.kind][2]}{cell}."
        given.update({(prefix + device).lower(): sigma for device in group.devices})
    return given


def held_taps(corner, band, vctrl, period, name, given):
    rows, _, _, _ = dline.held_run(corner, band, vctrl, period, line.step_for(period, STEPS), name, seed=given)
    if not len(rows):
        raise measure.MeasureError(f"{name}: no edge went through the line")
    return rows[-1]


def frequency_budget(corner, tag, frequency, groups, pool):
    period = 1 / frequency
    band, _ = line.band_for(corner, period, tag=f"_budget{tag}")
    vctrl, error = line.lock_voltage(corner, band, period, tag=f"_budget{tag}", steps=6)
    sigma = corner.param("sigvt")
    chunks = [groups[start:start + len(GROUP_CELLS)] for start in range(0, len(groups), len(GROUP_CELLS))]
    nominal_job = pool.submit(held_taps, corner, band, vctrl, period, f"budget_{tag}_nominal", {})
    jobs = [pool.submit(held_taps, corner, band, vctrl, period, f"budget_{tag}_{index}", offsets(chunk, sigma))
            for index, chunk in enumerate(chunks)]
    nominal = nominal_job.result()
    effects = {}
    for chunk, job in zip(chunks, jobs):
        moved = job.result()
        for cell, group in zip(GROUP_CELLS, chunk):
            effects[group] = (effect_on(group.kind, cell, nominal, moved), len(group.devices))
    cell_delay = period * 1e12 / 10
    figures = {f"band_{tag}": band, f"lock_vctrl_{tag}_v": vctrl, f"lock_error_{tag}_ps": error,
               f"line_delay_{tag}_ps": (nominal[-1] - nominal[0]) * 1e12}
    lines = []
    for kind in CELLS:
        mine = {group: value for group, value in effects.items() if group.kind == kind}
        total, shares = budget(mine)
        for group, (effect, count) in mine.items():
            lines.append(f"{tag} {group.name} x{count} ({group.about}): {effect:+.3f} ps for the whole group, "
                         f"sigma {group_sigma(effect, count):.3f} ps, {100 * shares[group]:.0f} % of the {kind}'s variance")
        figures[f"{kind}_sigma_{tag}_ps"] = total
        figures[f"{kind}_sigma_{tag}_pct"] = 100 * total / cell_delay
    return lines, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    parser.add_argument("--frequency", choices=sorted(FREQUENCIES), help="one lock point instead of both")
    options = parser.parse_args()
    corner = sim.current_corner()
    groups = [group for kind, (path, subcircuit, _) in CELLS.items() for group in groups_of(ROOT / path, subcircuit, kind)]
    wanted = {options.frequency: FREQUENCIES[options.frequency]} if options.frequency else FREQUENCIES
    figures = {}
    with ThreadPoolExecutor(options.workers) as pool:
        for tag, frequency in wanted.items():
            lines, found = frequency_budget(corner, tag, frequency, groups, pool)
            print("\n".join(lines), flush=True)
            figures.update(found)
    figures["cpu_s"] = sim.spent["cpu_seconds"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"cell_budget: {error}", file=sys.stderr)
        sys.exit(1)
