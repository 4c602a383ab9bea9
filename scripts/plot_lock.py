#!/usr/bin/env python3
"""Lock transient picture from a loop run's lock.csv and model_step.csv: phase error and vctrl against input cycles,
transistors and model."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(where, picture):
    found = sorted(Path(where).rglob("tt/loop/lock.csv"), key=lambda path: path.stat().st_mtime)
    if not found:
        sys.exit(f"no lock.csv of the typical corner under {where}; run make loop first")
    source = found[-1]
    cycle, error, vctrl = np.loadtxt(source, delimiter=",", unpack=True, ndmin=2)

    model_cycle, model_error = np.loadtxt(source.parent / "model_step.csv", delimiter=",", unpack=True, ndmin=2)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, dpi=100)
    top.plot(cycle, error, marker=".", linewidth=1, label="transistors")
    top.plot(model_cycle, model_error, linewidth=1, linestyle="--", label="model")
    top.legend(fontsize=8)
    top.axhspan(error[-20:].mean() - 3, error[-20:].mean() + 3, color="0.9")
    top.set_ylabel("ph10 - ph0 (ps)")
    top.grid(True, linewidth=0.3)
    bottom.plot(cycle, vctrl * 1e3, linewidth=1)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("input cycle after the PFD's release (3.2 GHz)")
    bottom.grid(True, linewidth=0.3)
    top.set_title("Rutil lock transient, transistor schematic and model, typical corner, seed 1001", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"{picture} from {source}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
