#!/usr/bin/env python3
"""Random duty budget from the seed records, and the cell sigma that it leaves."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

CODES = range(7)
LIMIT_SHARE = 0.02
TAGS = {"1p6": 1.6e9, "3p2": 3.2e9}
FIGURE = re.compile(r"^([A-Za-z0-9_]+) = (\S+)$")
SEED_LINE = re.compile(r"^seed(\d+)_(\w+): (.*)$")
CHANGES_LINE = re.compile(r"^changes_\w+: ")
FAILED_LINE = re.compile(r"^failed_(\w+)_seed(\d+): ")


class BudgetError(ValueError):
    pass


def tap_of(code):
    return 8 - code


def read_record(path):
    """Figures and per-seed fields of one record; every line but the header must parse."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such record")
    figures, seeds = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#") or CHANGES_LINE.match(line):
            continue
        failed = FAILED_LINE.match(line)
        if failed:
            seeds.setdefault((int(failed.group(2)), failed.group(1)), {})["failed"] = line.split(": ", 1)[1]
            continue
        seed = SEED_LINE.match(line)
        if seed:
            fields = dict(part.split(" = ") for part in seed.group(3).split(", "))
            seeds.setdefault((int(seed.group(1)), seed.group(2)), {}).update(fields)
            continue
        found = FIGURE.match(line)
        if not found:
            raise BudgetError(f"{path}:{number}: unparsed line {line!r}")
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            figures[found.group(1)] = found.group(2)
    return figures, seeds


def need(figures, name, path):
    value = figures.get(name)
    if not isinstance(value, float) or not math.isfinite(value):
        raise BudgetError(f"{path}: no figure {name}")
    return value


def static_sigma(seeds, tag, path):
    errors = [float(fields["phase_err_ps"]) for (seed, seed_tag), fields in seeds.items()
              if seed_tag == tag and "failed" not in fields]
    if len(errors) < 2:
        raise BudgetError(f"{path}: fewer than two seeds at {tag}")
    return statistics.stdev(errors)


def variance(code, terms):
    """Tap k's duty variance in ps^2: the loop fixes the line's total, so k/10 of ph0's and ph10's buffers and of
    the static error reach tap k, the cells' part is a bridge k(10 - k)/10, and the stages (their own tap buffers
    included) and the pair's skew add in full."""
    k = tap_of(code)
    share = k / 10
    return {"cells": terms["cell"] ** 2 * k * (10 - k) / 10,
            "loop_buffers": 2 * share ** 2 * terms["tapbuf"] ** 2,
            "static": share ** 2 * terms["static"] ** 2,
            "stages": terms["stages"] ** 2,
            "pair": terms["pair"] ** 2}


def budget(terms, means, period_ps):
    """Per code sigma and mean plus three sigma, and the largest cell sigma that keeps every code within the limit."""
    limit = LIMIT_SHARE * period_ps
    rows, aim = {}, math.inf
    for code in CODES:
        parts = variance(code, terms)
        sigma = math.sqrt(sum(parts.values()))
        rows[code] = (means[code], sigma, abs(means[code]) + 3 * sigma, parts)
        rest = sum(value for name, value in parts.items() if name != "cells")
        room = ((limit - abs(means[code])) / 3) ** 2 - rest if limit > abs(means[code]) else -1.0
        k = tap_of(code)
        aim = min(aim, math.sqrt(room / (k * (10 - k) / 10)) if room > 0 else 0.0)
    return rows, aim


def corner_budget(corner, tag, runs):
    period_ps = 1e12 / TAGS[tag]
    line_path, seeds_path = runs / f"line-seeds-{corner}.txt", runs / f"duty-seeds-{corner}.txt"
    stage_path, codes_path = runs / f"duty-path-stages-{corner}.txt", runs / f"duty-path-codes-{corner}.txt"
    line, _ = read_record(line_path)
    _, seeds = read_record(seeds_path)
    stages, _ = read_record(stage_path)
    codes, _ = read_record(codes_path)
    failed = sorted(seed for (seed, seed_tag), fields in seeds.items() if seed_tag == tag and "failed" in fields)
    terms = {"cell": need(line, f"node_cell_sigma_{tag}_ps", line_path),
             "tapbuf": need(line, f"tapbuf_sigma_{tag}_ps", line_path),
             "pair": need(line, f"hold_skew_sigma_{tag}_ps", line_path),
             "static": static_sigma(seeds, tag, seeds_path),
             "stages": need(stages, f"stage_duty_sigma_{tag}_ps", stage_path)}
    means = {code: (need(codes, f"duty_code{code}_{tag}_pct", codes_path) - 10 * (10 - tap_of(code))) / 100 * period_ps
             for code in CODES}
    return terms, means, period_ps, failed


def report(corner, tag, terms, means, period_ps, failed=()):
    rows, aim = budget(terms, means, period_ps)
    worst = max(CODES, key=lambda code: rows[code][2])
    cell_delay = period_ps / 10
    lines = [f"{name}_sigma_{corner}_{tag}_ps = {value:.4g}" for name, value in terms.items()]
    lines.append(f"static_failed_seeds_{corner}_{tag} = {len(failed)}")
    lines += [f"static_failed_{corner}_{tag}_seed{seed}: left out of the static error's sigma" for seed in failed]
    for code in CODES:
        mean, sigma, reach, _ = rows[code]
        lines.append(f"code{code}_{corner}_{tag}: mean_ps = {mean:.3g}, sigma_ps = {sigma:.3g}, "
                     f"mean_3sigma_pct = {100 * reach / period_ps:.3g}")
    parts = rows[worst][3]
    total = sum(parts.values())
    lines += [f"worst_code_{corner}_{tag} = {worst}",
              f"worst_mean_3sigma_{corner}_{tag}_pct = {100 * rows[worst][2] / period_ps:.4g}",
              *(f"share_{name}_{corner}_{tag}_pct = {100 * value / total:.3g}" for name, value in parts.items()),
              f"cell_aim_{corner}_{tag}_ps = {aim:.4g}",
              f"cell_aim_{corner}_{tag}_pct = {100 * aim / cell_delay:.4g}",
              f"cell_now_{corner}_{tag}_pct = {100 * terms['cell'] / cell_delay:.4g}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=Path("runs"))
    parser.add_argument("--corners", default="tt,ss")
    options = parser.parse_args(argv)
    try:
        for corner in options.corners.split(","):
            for tag in TAGS:
                print("\n".join(report(corner, tag, *corner_budget(corner, tag, options.runs))))
    except BudgetError as error:
        print(f"duty budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
