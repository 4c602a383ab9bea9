#!/usr/bin/env python3
"""Tuning curves from a dline run's held points: lock frequency against vctrl for each band."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(points, picture):
    rows = list(csv.DictReader(Path(points).open()))
    if not rows:
        sys.exit(f"{points} holds no held points; run make dline CORNER=tt first")
    bands = sorted({int(row["band"]) for row in rows})

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for band in bands:
        held = sorted((float(row["vctrl_v"]), float(row["delay_ps"])) for row in rows if int(row["band"]) == band)
        volts = [point[0] * 1e3 for point in held]
        frequency = [1e3 / point[1] for point in held]
        axis.plot(volts, frequency, marker="o", linestyle=":", label=f"band {band}")
    axis.axhspan(1.6, 3.2, color="0.92", label="1.6 to 3.2 GHz")
    axis.set_xlabel("held vctrl (mV)")
    axis.set_ylabel("1 / line delay (GHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Rutil line tuning: held runs at the pump window's edges (dotted lines only join them),\n"
                   "transistor schematic, typical corner", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"wrote {picture} from {points}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py TUNING_POINTS_CSV PICTURE")
    main(sys.argv[1], sys.argv[2])
