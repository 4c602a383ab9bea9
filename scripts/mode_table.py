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

# The jitter bench runs at ss in CI, and at tt and ff by hand.
CI_JITTER_CORNERS = ("ss",)

# In fallback the hold edge runs from the receiver through the fallback branch to the output buffer's select and
# its chain. outbuf_x is the select's output, which both modes drive, so it stays in.
FALLBACK_PATH = ("inbuf_x", "outbuf_x", "outbuf_y1", "outbuf_y2", "outbuf_y3", "clk_out")

NOTES = """\
Every figure comes from the transistor schematic with mismatch seed 1001 and the estimated wire loads (kwire 1).
The normal mode runs the closed loop at duty code 3 (50 % track), and its duty and supply power are taken over
code 3's settled period in the duty bench's transient. The fallback bench holds fb and pdn high with a 50 % input.
Both benches supply the analog top alone from vdd, the output buffer's 20 fF load included, so their powers
compare. In fallback the line, the bias and the control bias are powered down. The fallback bench measures from
2.5 ns on, where the powered-down line has come to rest, so its power is the settled figure, and the line edges
column counts the edges of ph0, ph1, hold and the line's nodes in that window. A running line would make four in
every input cycle, and the bench fails on any.

The normal jitter is the hold edge's rms from the jitter bench's noise budget (device noise from 10 kHz to fin/2
over simulated kick sensitivities). The fallback jitter is an estimate from the same normal-mode run. It is the
root sum of squares of the shares of the nets that the fallback edge passes through ({path}). The line, the
conditioning pair, the tap buffers, the muxes and the combiner carry no edge in fallback, so their shares are left out. The
receiver's fallback branch (fx, reff) and the output buffer's fallback input are not kicked in the bench, so their
noise is missing from the estimate and it reads low by their shares. The sensitivities of the nets that are kept
were taken with the normal-mode drive on them. Where a bench stopped on one of its own checks, which its record
names, the table gives no figure but bench stopped, and the open item stands in the pending list.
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


def fallback_jitter(figures, tag, path=FALLBACK_PATH):
    """Root sum of squares, in ps, of the shares of the nets on the fallback path in one jitter run."""
    missing = [label for label in path if f"share_{label}_{tag}_ps" not in figures]
    if missing:
        raise TableError(f"no share of {', '.join(missing)} at {tag}")
    return math.sqrt(sum(figures[f"share_{label}_{tag}_ps"] ** 2 for label in path))


def record_paths(runs, corner, tag):
    jitter = f"ci-jitter-{corner}-{tag}.txt" if corner in CI_JITTER_CORNERS else f"jitter-{corner}-{tag}.txt"
    return {"fallback": runs / f"ci-fallback-{corner}-{tag}.txt", "duty": runs / f"ci-duty-{corner}-{tag}.txt",
            "jitter": runs / jitter}


def entry(runs, corner, frequency_ghz):
    """One row of the table: corner, frequency, the figures of both modes as text, and the runs."""
    tag = tag_of(frequency_ghz)
    records = {bench: read_record(path) for bench, path in record_paths(runs, corner, tag).items()}

    def text(bench, value, style=".3g"):
        """A figure, or no figure where its bench stopped; value is a function so that a stopped bench's missing
        figures are never read."""
        return "bench stopped" if records[bench][2] else f"{value():{style}}"

    fallback, duty, jitter = records["fallback"], records["duty"], records["jitter"]

    def estimate():
        try:
            return fallback_jitter(jitter[0], tag)
        except TableError as error:
            raise TableError(f"{jitter[1][1]}: {error}") from None

    cells = [corner, f"{frequency_ghz:g}",
             text("fallback", lambda: figure(fallback, "duty_pct"), ".1f"),
             text("duty", lambda: figure(duty, f"duty_code3_{tag}_pct"), ".1f"),
             text("jitter", estimate),
             text("jitter", lambda: figure(jitter, f"hold_rms_{tag}_ps")),
             text("fallback", lambda: figure(fallback, "power_mw")),
             text("duty", lambda: figure(duty, f"power_code3_{tag}_mw")),
             text("fallback", lambda: figure(fallback, "line_edges"), ".0f")]
    sources = "; ".join(f"{label}: {records[bench][1][0]}, ``runs/{records[bench][1][1].name}``"
                        for label, bench in (("fallback", "fallback"), ("normal", "duty"), ("jitter", "jitter")))
    return cells + [sources]


def restructured(lines, notes=NOTES):
    out = [".. Generated by scripts/mode_table.py from the records in runs/ named in its Runs column; do not edit "
           "by hand. The datasheet includes it under its own heading.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - Corner", "     - Input (GHz)", "     - Fallback duty (%)", "     - Normal duty (%)",
           "     - Fallback jitter, estimate (ps rms)", "     - Normal jitter (ps rms)", "     - Fallback power (mW)",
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
