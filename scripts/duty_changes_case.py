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
    period = 1e-9 / options.frequency_ghz
    outcome = duty.changes_case(corner, options.frequency_ghz, options.seed,
                                duty.line.step_for(period, duty.STEPS_PER_CYCLE))
    print("\n".join(duty.changes_report(f"{duty.tag_of(options.frequency_ghz)}_{duty.seed_label(options.seed)}",
                                         period, outcome)))


if __name__ == "__main__":
    main()
