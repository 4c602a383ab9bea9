#!/usr/bin/env python3
"""Copy what each bench printed in a CI run into runs/ci-BENCH-CASE.txt, with a header naming the run."""

import argparse
import sys
from pathlib import Path

SOURCES = {
    "loop": "transistor schematic and model, seed 1001",
    "dline": "transistor schematic, nominal",
    "duty": "transistor schematic, seed 1001",
    "fallback": "transistor schematic, seed 1001",
    "jitter": "estimate from device noise (.noise) and simulated sensitivities, transistor schematic, seed 1001",
    "model": "model, parameters from the transistor block benches, nominal",
    "logic": "the logic's benches, Icarus",
    "flow": "the logic's OpenROAD flow, the kit's slow and fast libraries",
}


def tag(case):
    return case.replace("_fin_", "-").replace(".", "p").replace("_kwire_2", "-2w")


def write_record(record, header, log):
    text = log.read_text()
    record.write_text(f"# {header}\n" + text + ("" if text.endswith("\n") else "\n"))
    print(record)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="signoff's spec folder of the run, e.g. CLONE/build/signoff/rutil/spec")
    parser.add_argument("commit", help="the commit that the CI run checked out")
    parser.add_argument("--faults", type=Path, help="signoff's faults folder of the run, e.g. CLONE/build/signoff/rutil/faults")
    parser.add_argument("--out", type=Path, default=Path("runs"))
    options = parser.parse_args()

    logs = sorted(options.spec.glob("*/*/command.log"))
    if not logs:
        sys.exit(f"ci_records: no command.log under {options.spec}")
    for log in logs:
        bench, case = log.parts[-3:-1]
        if bench not in SOURCES:
            sys.exit(f"ci_records: no source named for bench {bench}")
        write_record(options.out / f"ci-{bench}-{tag(case)}.txt",
                     f"{bench} bench at {tag(case)}, as printed in signoff run signoff/rutil.toml in .ci/run on a clean "
                     f"clone of commit {options.commit} ({SOURCES[bench]})", log)

    # each fault's rerun of its row's bench, in the fault's own copy
    if options.faults:
        logs = sorted(options.faults.glob("*/run/spec/*/*/command.log"))
        if not logs:
            sys.exit(f"ci_records: no fault run under {options.faults}")
        for log in logs:
            fault, bench, case = log.parts[-6], log.parts[-3], log.parts[-2]
            write_record(options.out / f"ci-fault-{fault.replace('-', '_')}-{bench}-{tag(case)}.txt",
                         f"{bench} bench at {tag(case)} under the planted fault {fault}, as printed in signoff run "
                         f"signoff/rutil.toml in .ci/run on a clean clone of commit {options.commit}", log)


if __name__ == "__main__":
    main()
