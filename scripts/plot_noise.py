#!/usr/bin/env python3
"""Phase noise of the hold edge by source, from a jitter run's phase_noise.csv."""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# sources drawn one by one; the rest are summed
SHOWN = 6


def main(table, picture, title):
    rows = list(csv.DictReader(Path(table).open()))
    if not rows or "offset_hz" not in rows[0] or "total_dbc_hz" not in rows[0]:
        sys.exit(f"{table} holds no phase noise; run the jitter bench first")
    offset = [float(row["offset_hz"]) for row in rows]
    names = [name for name in rows[0] if name not in ("offset_hz", "total_dbc_hz")]

    def power(name):
        return [10 ** (float(row[name]) / 10) for row in rows]

    ranked = sorted(names, key=lambda name: -sum(power(name)))
    figure, axis = plt.subplots(figsize=(6, 3.8), dpi=100)
    for name in ranked[:SHOWN]:
        axis.semilogx(offset, [float(row[name]) for row in rows], linewidth=1, label=name.removesuffix("_dbc_hz"))
    if len(ranked) > SHOWN:
        rest = [sum(values) for values in zip(*(power(name) for name in ranked[SHOWN:]))]
        axis.semilogx(offset, [10 * math.log10(value) for value in rest], linewidth=1, linestyle=":",
                      label=f"{len(ranked) - SHOWN} others")
    axis.semilogx(offset, [float(row["total_dbc_hz"]) for row in rows], color="black", linewidth=1.6, label="total")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"wrote {picture} from {table}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_noise.py PHASE_NOISE_CSV PICTURE [TITLE]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else
         "Rutil hold edge: phase noise by source, an estimate from device noise and kick sensitivities\n"
         "(transistor schematic, seed 1001)")
