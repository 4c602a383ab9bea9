#!/usr/bin/env python3
"""Logic bench: the Icarus reset test and the self-checking bench around the model at each corner's parameter set."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
BENCH = "bench/logic_tb.sv"
RESET_BENCH = "bench/logic_reset.sv"
COMPILE_TIMEOUT = 300
RUN_TIMEOUT = 600

FIGURE = re.compile(r"([a-z_]+) = (\d+)")
COUNTS = ("failures", "checks", "listed_misses")
# Logic cycles of the bench's measured cases, and the input cycles of the same spans
CYCLES = ("search_no_good_cycles", "search_worst_cycles", "duty_write_to_load_cycles",
          "duty_write_to_load_input_cycles", "duty_queued_write_to_load_cycles", "duty_queued_write_to_load_input_cycles")
INPUT_CYCLES = {"duty_write_to_load_input_cycles": "duty_write_to_load_cycles",
                "duty_queued_write_to_load_input_cycles": "duty_queued_write_to_load_cycles"}
INPUTS_PER_CYCLE = 4
# Icarus's own line when a bench ends with a plain $finish
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
PARAMETER = re.compile(r"\+[A-Za-z0-9_]+=\S+")


class BenchError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def read_parameters(path):
    """The +name=value lines of a parameter set, as vvp arguments; comments and blank lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"parameter set {path} is missing")
    arguments = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if not PARAMETER.fullmatch(text):
            raise BenchError(f"{path}:{number}: not a +name=value line: {text!r}")
        arguments.append(text)
    if not arguments:
        raise BenchError(f"parameter set {path} holds no parameter")
    return arguments


def read_figures(text, names, allowed_prefixes=()):
    """{name: count} of the 'name = N' lines, each of names exactly once, and the lines that start with an
    allowed prefix; any other line fails."""
    figures = {}
    kept = {prefix: [] for prefix in allowed_prefixes}
    for number, line in enumerate(text.splitlines(), 1):
        if FINISH.fullmatch(line):
            continue
        match = FIGURE.fullmatch(line)
        if match and match.group(1) in names:
            if match.group(1) in figures:
                raise BenchError(f"line {number}: {match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
            continue
        prefix = next((prefix for prefix in allowed_prefixes if line.startswith(prefix)), None)
        if prefix is None:
            raise BenchError(f"line {number}: unparsed: {line!r}")
        kept[prefix].append(line)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return figures, kept


def parse_bench(text):
    """failures, checks, listed misses, the cycle figures and the fail and miss lines of one logic_tb run; the
    lines must number the counts."""
    figures, kept = read_figures(text, COUNTS + CYCLES, ("fail: ", "miss: ", "note: "))
    fails, misses = kept["fail: "], kept["miss: "]
    if len(fails) != figures["failures"]:
        raise BenchError(f"{figures['failures']} failures counted but {len(fails)} fail lines printed")
    if len(misses) != figures["listed_misses"]:
        raise BenchError(f"{figures['listed_misses']} listed misses counted but {len(misses)} miss lines printed")
    if figures["checks"] < 1:
        raise BenchError("no check was made")
    if figures["failures"] + figures["listed_misses"] > figures["checks"]:
        raise BenchError(f"{figures['failures'] + figures['listed_misses']} failed checks of only {figures['checks']}")
    for inputs, logic_cycles in INPUT_CYCLES.items():
        if figures[inputs] != INPUTS_PER_CYCLE * figures[logic_cycles]:
            raise BenchError(f"{inputs} = {figures[inputs]} is not {INPUTS_PER_CYCLE} times "
                             f"{logic_cycles} = {figures[logic_cycles]}")
    if figures["search_worst_cycles"] < figures["search_no_good_cycles"]:
        raise BenchError(f"worst search of {figures['search_worst_cycles']} cycles is shorter than the search "
                         f"with no good sample ({figures['search_no_good_cycles']})")
    result = {name: figures[name] for name in COUNTS + CYCLES}
    result.update({"fails": fails, "misses": misses, "notes": kept["note: "]})
    return result


def parse_reset(text):
    """reset_unknowns of the reset test; its 'unknown:' lines name the bits."""
    figures, _ = read_figures(text, ("reset_unknowns",), ("unknown: ",))
    return figures["reset_unknowns"]


def add_corners(results):
    """Sums of failures, checks and listed misses over the corners' parsed runs."""
    return {name: sum(result[name] for result in results) for name in COUNTS}


def worst_cycles(results):
    """The largest of each cycle figure over the corners' parsed runs."""
    return {name: max(result[name] for result in results) for name in CYCLES}


def sources(bench):
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    model = sorted((ROOT / "model").glob("*.sv"))
    if not rtl:
        raise BenchError("no RTL in rtl/")
    if not model:
        raise BenchError("no model in model/")
    if not (ROOT / bench).is_file():
        raise BenchError(f"{bench} is missing")
    return rtl + model + [ROOT / bench]


def top_module(bench):
    """The bench's module, which must be named after its file."""
    name = Path(bench).stem
    if not re.search(rf"^\s*module\s+{name}\b", (ROOT / bench).read_text(), re.MULTILINE):
        raise BenchError(f"{bench} holds no module {name}")
    return name


def run(command, timeout, what):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=ROOT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} ran out of its {timeout} s")
    except OSError as error:
        raise BenchError(f"{what} could not start: {error}")
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip()[-2000:]
        raise BenchError(f"{what} exited with status {done.returncode}: {tail}")
    return done


def compile_bench(bench, folder):
    top = top_module(bench)
    target = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(target)] + [str(path) for path in sources(bench)]
    run(command, COMPILE_TIMEOUT, f"iverilog of {bench}")
    return target


def run_reset(folder):
    compiled = compile_bench(RESET_BENCH, folder)
    done = run(["vvp", "-n", str(compiled)], RUN_TIMEOUT, "reset test")
    (folder / "logic_reset.log").write_text(done.stdout + done.stderr)
    return parse_reset(done.stdout)


def run_corner(compiled, parameter_file, folder):
    arguments = read_parameters(parameter_file)
    name = Path(parameter_file).stem
    start = time.monotonic()
    done = run(["vvp", "-n", str(compiled)] + arguments, RUN_TIMEOUT, f"logic_tb with {parameter_file}")
    (folder / f"logic_tb-{name}.log").write_text(done.stdout + done.stderr)
    result = parse_bench(done.stdout)
    log(f"logic_tb {name}: {result['failures']} failures of {result['checks']} checks, "
        f"{result['listed_misses']} listed misses, {len(result['notes'])} notes, {time.monotonic() - start:.1f} s")
    for line in result["fails"] + result["misses"]:
        log(f"  {name} {line}")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", nargs="+", metavar="FILE",
                        help="run the bench with these parameter sets instead of model/params/{tt,ss,ff}.txt")
    options = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameter_files = options.params or [ROOT / "model" / "params" / f"{corner}.txt" for corner in CORNERS]
    errors = []
    start = time.monotonic()

    # Reset test
    reset_unknowns = None
    try:
        reset_unknowns = run_reset(folder)
    except BenchError as error:
        errors.append(f"reset test: {error}")

    # The bench once a corner
    results = []
    try:
        compiled = compile_bench(BENCH, folder)
        for parameter_file in parameter_files:
            try:
                results.append(run_corner(compiled, parameter_file, folder))
            except BenchError as error:
                errors.append(f"logic_tb with {parameter_file}: {error}")
    except BenchError as error:
        errors.append(str(error))

    for error in errors:
        log(f"error: {error}")
    log(f"logic bench: {time.monotonic() - start:.1f} s wall")

    if results and len(results) == len(parameter_files):
        totals = add_corners(results)
        for name in COUNTS:
            print(f"{name} = {totals[name]}")
        worst = worst_cycles(results)
        for name in CYCLES:
            print(f"{name} = {worst[name]}")
    if reset_unknowns is not None:
        print(f"reset_unknowns = {reset_unknowns}")

    # Icarus CPU of the compiles and runs, for the CPU table; no ngspice runs here
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.4g}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
