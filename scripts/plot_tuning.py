#!/usr/bin/env python3
"""Tuning curves from the tuning bench's records: 1 / line delay against held vctrl, one panel a corner."""

import re
import sys
from pathlib import Path

BANDS = range(4)
MIN_POINTS = 12
TRIPS = ("vmon_lo_up_mv", "vmon_hi_up_mv", "vmon_lo_down_mv", "vmon_hi_down_mv")
WINDOW_MV = (270, 420)
RANGE_GHZ = (1.6, 3.2)
# lost points are marked near the axis, one row a band
LOST_MARK_GHZ, LOST_MARK_STEP_GHZ = 0.15, 0.12
MAX_BYTES = 100_000

POINT = re.compile(r"point\s+(\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\d+)\s+(\d+\.\d+)\s+(\S.*)")
FIGURE = re.compile(r"([a-z_]\w*) = (\S+)")
CORNER = re.compile(r"corner (\w+): (\w+), (\S+) V, (\S+) C")


class RecordError(ValueError):
    pass


def read_record(path):
    """{"corner", "title", "points": {band: [(vctrl V, delay ps or None), ...]}, "trips": {name: mV}} from one
    record of bench/tuning.py sweep. A failed run, a garbled row or a missing figure fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("# ") or not lines[0].endswith("exit status 0"):
        raise RecordError(f"{path}: not the record of a run that exited with status 0")
    corner, points, trips, seen = None, {band: [] for band in BANDS}, {}, set()
    for number, text in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        if text.startswith("corner "):
            match = CORNER.fullmatch(text)
            if not match:
                raise RecordError(f"{where}: unreadable corner line")
            corner = match.groups()
        elif text.startswith("point ") and not text.split()[1] == "band":
            points_row(POINT.fullmatch(text), where, points, seen)
        elif FIGURE.fullmatch(text) and FIGURE.fullmatch(text)[1] in TRIPS:
            name, value = FIGURE.fullmatch(text).groups()
            trips[name] = number_of(value, where)
        elif text.startswith("error"):
            raise RecordError(f"{where}: {text}")
    if corner is None:
        raise RecordError(f"{path}: no corner line")
    missing = [name for name in TRIPS if name not in trips]
    if missing:
        raise RecordError(f"{path}: no {missing[0]}")
    for band in BANDS:
        if len(points[band]) < MIN_POINTS:
            raise RecordError(f"{path}: band {band} has {len(points[band])} points, {MIN_POINTS} needed")
        points[band].sort()
    name, process, vdd, temp = corner
    return {"corner": name, "title": f"{name}: {process}, {vdd} V, {temp} °C", "points": points, "trips": trips}


def number_of(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {text} is not a number") from None
    if value != value:
        raise RecordError(f"{where}: a figure is not a number")
    return value


def points_row(match, where, points, seen):
    if not match:
        raise RecordError(f"{where}: unreadable point row")
    band, vctrl = int(match[1]), float(match[2])
    delay, frequency, state = match[4], match[5], match[9]
    if band not in points or (band, vctrl) in seen:
        raise RecordError(f"{where}: band {band} at {vctrl} V is not a new point of bands 0 to 3")
    seen.add((band, vctrl))
    if delay == "lost" and frequency == "lost" and state != "passed":
        points[band].append((vctrl, None))
        return
    if state != "passed":
        raise RecordError(f"{where}: a point with a delay must have passed")
    delay_ps, frequency_ghz = number_of(delay, where), number_of(frequency, where)
    if delay_ps <= 0 or abs(frequency_ghz * delay_ps / 1e3 - 1) > 1e-3:
        raise RecordError(f"{where}: {frequency_ghz} GHz is not 1 / {delay_ps} ps")
    points[band].append((vctrl, delay_ps))


def plot(records, picture):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(records), figsize=(10, 3.9), dpi=90, sharey=True, squeeze=False)
    colors = ["C0", "C1", "C2", "C3"]
    top = max(1e3 / delay for record in records for band in BANDS for _, delay in record["points"][band] if delay)
    for axis, record in zip(axes[0], records):
        axis.axvspan(*WINDOW_MV, color="tab:blue", alpha=0.12, linewidth=0)
        axis.axhspan(*RANGE_GHZ, color="0.88", linewidth=0)
        trips = record["trips"]
        for name, style in (("up", "-"), ("down", ":")):
            for side in ("lo", "hi"):
                axis.axvline(trips[f"vmon_{side}_{name}_mv"], color="0.3", linestyle=style, linewidth=0.8)
        for band in BANDS:
            volts = [vctrl * 1e3 for vctrl, _ in record["points"][band]]
            rates = [1e3 / delay if delay else float("nan") for _, delay in record["points"][band]]
            axis.plot(volts, rates, marker="o", markersize=2.5, linewidth=1, color=colors[band], label=f"band {band}")
            lost = [vctrl * 1e3 for vctrl, delay in record["points"][band] if delay is None]
            if lost:
                axis.plot(lost, [LOST_MARK_GHZ + LOST_MARK_STEP_GHZ * band] * len(lost), linestyle="none",
                          marker="x", markersize=4, color=colors[band])
        axis.set_title(record["title"], fontsize=9)
        axis.set_xlabel("held vctrl (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
        axis.set_ylim(0, 1.05 * max(top, RANGE_GHZ[1]))
    axes[0][0].set_ylabel("1 / line delay (GHz)", fontsize=8)
    axes[0][0].plot([], [], linestyle="none", marker="x", color="0.3", label="edges lost")
    axes[0][0].plot([], [], color="0.3", linewidth=0.8, label="monitor trips")
    axes[0][0].legend(fontsize=7, loc="upper left")
    figure.text(0.5, 0.01, "Held line, transistor schematic, seed 1001, input at each band's shortest period. "
                "Shaded: pump window (270 to 420 mV) and 1.6 to 3.2 GHz.\nVertical lines: vctrl monitor trips "
                "from the monitor bench at each corner (nominal devices), rising vctrl solid, falling dotted. "
                "x: an input edge lost in the line.", ha="center", va="bottom", fontsize=7)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(picture)
    size = Path(picture).stat().st_size
    if size > MAX_BYTES:
        raise RecordError(f"{picture}: {size} bytes, more than {MAX_BYTES}")
    return size


def main(paths, picture):
    try:
        records = [read_record(path) for path in paths]
        size = plot(records, picture)
    except RecordError as error:
        sys.exit(f"plot_tuning: {error}")
    print(f"wrote {picture} ({size} bytes) from {', '.join(paths)}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_tuning.py TUNING_RECORD... PICTURE")
    main(sys.argv[1:-1], sys.argv[-1])
