#!/usr/bin/env python3
"""One case of make duty-seeds' ordered code changes, run alone as bench/duty.py --changes runs it."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import duty  # noqa: E402
from rutil import sim  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("frequency_ghz", type=float)
    parser.add_argument("seed", type=int)
    options = parser.parse_args()
    corner = sim.current_corner()
    tag, period, seed = duty.tag_of(options.frequency_ghz), 1e-9 / options.frequency_ghz, options.seed
    table = duty.bias_table(corner, seed, f"duty_bias_{tag}_{duty.seed_label(seed)}")[0]
    band, vlock = duty.lock_point(corner, period, seed, table, tag)[:2]
    failures, bad, widths, margin, cpu = duty.changes_run(f"duty_changes_{tag}_{duty.seed_label(seed)}", corner, band,
                                                         vlock, table, period, seed,
                                                         duty.line.step_for(period, duty.STEPS_PER_CYCLE))
    label = f"{tag}_{duty.seed_label(seed)}"
    print(f"changes_{label}: 42 changes, failed = {len(failures)}, bad_periods = {bad}, cpu_s = {cpu:.4g}")
    print(f"changes_{label}: settled duty " + ", ".join(f"code{code} {100 * widths[code] / period:.2f} %"
                                                       for code in sorted(widths)))
    print(f"changes_{label}: least select margin {1e12 * margin[2]:.1f} ps, code {margin[0]} to {margin[1]}")
    for old, new, share in failures:
        print(f"changes_{label}: code {old} to {new} gave a pulse of {100 * share:.2f} %")


if __name__ == "__main__":
    main()
