#!/usr/bin/env python3
"""Fallback against normal mode at the 50 % setting, every corner and both frequencies, from the records in runs/."""

import argparse
import math
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
FREQUENCIES_GHZ = (1.6, 3.2)
VALUE = re.compile(r"(?m)^([a-z_]\w*) = ([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$")
COMMIT = re.compile(r"commit (\w+)")
STATUS = re.compile(r"exit status (\d+)")

# The jitter bench runs at ss in CI, and at tt and ff by hand; its fallback run is by hand at every corner.
CI_JITTER_CORNERS = ("ss",)
FALLBACK_JITTER_OPTION = "--fallback"

# nets that the fallback run kicks, from the receiver to the output
FALLBACK_PATH = ("inbuf_x", "fx", "reff", "outbuf_x", "outbuf_y1", "outbuf_y2", "outbuf_y3", "clk_out")

NOTES = """\
Every figure comes from the transistor schematic with mismatch seed 1001 and the estimated wire loads (kwire 1).
The normal mode runs the closed loop at duty code 3 (50 % track), and its duty and supply power are taken over
code 3's settled period in the duty bench's transient. The fallback bench holds fb and pdn high with a 50 % input.
Both benches supply the analog top alone from vdd, the output buffer's 20 fF load included, so their powers
compare. In fallback the line and the bias are powered down. The fallback bench measures from 2.5 ns on, where
the powered-down line has come to rest, so its power is the settled figure, and the line edges column counts the
edges of ph0, ph1, hold and the line's nodes in that window. A running line would make four in every input cycle,
and the bench fails on any.

The fallback bench starts from a uic operating point and nothing charges the loop capacitor, so its power column
holds with vctrl discharged (0 V). The control bias keeps drawing a current that rises with vctrl, so with vctrl
held inside the working window, where a search or a lock leaves it, the fallback power is higher. No bench of the
project measures it there.

Both jitter columns give the hold edge's rms from the jitter bench's noise budget, which takes device noise from
10 kHz to fin/2 through simulated kick sensitivities, so each is an estimate and not a measured transient. The
normal jitter comes from the bench's run at the lock point. The fallback jitter comes from its fallback run
(bench/jitter.py --fallback), which holds fb and pdn high and kicks every net that the fallback hold edge crosses
from the receiver to clk_out ({path}). Each net's noise comes from .noise at the moment its edge crosses half
supply. No loop acts in fallback, so no source loses its slow part to the loop as the bias nets do in normal
mode. Where a bench stopped on one of its own checks, which its record names, the table gives no figure but bench
stopped, and the open item stands in the pending list.
"""


class TableError(ValueError):
    pass


def tag_of(frequency_ghz):
    return f"{frequency_ghz:g}".replace(".", "p")


def read_record(path):
    """(figures, run, stopped) of one record: its figures by name, the run that made it with the record's path, and
    whether its bench stopped on an error of its own."""
    if not path.exists():
        raise TableError(f"no record {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise TableError(f"{path.name}: no header line naming the run")
    header = lines[0]
    figures = {name: float(value) for name, value in VALUE.findall("\n".join(lines[1:]))}
    bench = path.name.removeprefix("ci-").split("-")[0]
    status = STATUS.search(header)
    stopped = any(line.startswith(f"{bench}: ") for line in lines[1:]) or bool(status and status.group(1) != "0")
    commit = COMMIT.search(header)
    if "signoff run" in header and commit:
        run = f"CI on {commit.group(1)}"
    elif commit:
        run = f"hand run on {commit.group(1)}"
    else:
        run = "hand run"
    return figures, (run, path), stopped


def figure(record, name):
    figures, (_, path), _ = record
    if name not in figures:
        raise TableError(f"{path}: no figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise TableError(f"{path}: {name} is not a number")
    return value


def fallback_run(path):
    """Fails unless the record's header names the jitter bench's fallback run."""
    lines = path.read_text().splitlines()
    if not lines or FALLBACK_JITTER_OPTION not in lines[0].split():
        raise TableError(f"{path.name}: the header names no {FALLBACK_JITTER_OPTION} run of the jitter bench")


def record_paths(runs, corner, tag):
    jitter = f"ci-jitter-{corner}-{tag}.txt" if corner in CI_JITTER_CORNERS else f"jitter-{corner}-{tag}.txt"
    return {"fallback": runs / f"ci-fallback-{corner}-{tag}.txt", "duty": runs / f"ci-duty-{corner}-{tag}.txt",
            "jitter": runs / jitter, "fallback_jitter": runs / f"jitter-fallback-{corner}-{tag}.txt"}


def entry(runs, corner, frequency_ghz):
    """One row of the table: corner, frequency, the figures of both modes as text, and the runs."""
    tag = tag_of(frequency_ghz)
    records = {bench: read_record(path) for bench, path in record_paths(runs, corner, tag).items()}
    fallback_run(records["fallback_jitter"][1][1])

    def text(bench, value, style=".3g"):
        """A figure, or no figure where its bench stopped; value is a function so that a stopped bench's missing
        figures are never read."""
        return "bench stopped" if records[bench][2] else f"{value():{style}}"

    fallback, duty, jitter = records["fallback"], records["duty"], records["jitter"]
    cells = [corner, f"{frequency_ghz:g}",
             text("fallback", lambda: figure(fallback, "duty_pct"), ".1f"),
             text("duty", lambda: figure(duty, f"duty_code3_{tag}_pct"), ".1f"),
             text("fallback_jitter", lambda: figure(records["fallback_jitter"], f"hold_rms_{tag}_ps")),
             text("jitter", lambda: figure(jitter, f"hold_rms_{tag}_ps")),
             text("fallback", lambda: figure(fallback, "power_mw")),
             text("duty", lambda: figure(duty, f"power_code3_{tag}_mw")),
             text("fallback", lambda: figure(fallback, "line_edges"), ".0f")]
    sources = "; ".join(f"{label}: {records[bench][1][0]}, ``runs/{records[bench][1][1].name}``"
                        for label, bench in (("fallback", "fallback"), ("normal", "duty"), ("jitter", "jitter"),
                                             ("fallback jitter", "fallback_jitter")))
    return cells + [sources]


def restructured(lines, notes=NOTES):
    out = [".. Generated by scripts/mode_table.py from the records in runs/ named in its Runs column; do not edit "
           "by hand. The datasheet includes it under its own heading.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - Corner", "     - Input (GHz)", "     - Fallback duty (%)", "     - Normal duty (%)",
           "     - Fallback jitter (ps rms)", "     - Normal jitter (ps rms)", "     - Fallback power (mW)",
           "     - Normal power (mW)", "     - Line edges in fallback", "     - Runs"]
    for line in lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    paragraphs = notes.format(path=", ".join(FALLBACK_PATH)).split("\n\n")
    out += [""] + ["\n".join(textwrap.wrap(" ".join(paragraph.split()), 115)) + "\n" for paragraph in paragraphs]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "runs")
    parser.add_argument("--rst", type=Path, default=ROOT / "doc/modes.rst")
    options = parser.parse_args()
    lines = [entry(options.runs, corner, frequency_ghz) for corner in CORNERS for frequency_ghz in FREQUENCIES_GHZ]
    options.rst.write_text(restructured(lines))


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        sys.exit(f"mode_table: {error}")
