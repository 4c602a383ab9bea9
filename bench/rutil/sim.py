"""ngspice runs of flattened decks at one corner, inside signoff or from the limits file alone."""

import os
import re
import subprocess
import tempfile
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import netlist

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
# The kit's schematic netlist: its extracted .sp holds milliohm resistors on attofarad nodes, which stall the
# transient for no change in a static code driver.
KIT_CELLS = PDK_ROOT / "asap7/netlist/asap7sc7p5t_28_L.cdl"
UPPER_LEVELS = [ROOT / "spice/rutil_dline.sp", ROOT / "spice/rutil_analog.sp", ROOT / "spice/rutil.sp"]


def upper_levels():
    return [path for path in UPPER_LEVELS if path.exists()]
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|"
                   r"too (few|many) parameters for subcircuit|singular matrix|gmin stepping failed|source stepping failed")
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)|^(\w+)\s*=\s*failed")
VALUE = re.compile(r"(?m)^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")


STEPPING = re.compile(r"(?i)\b(gmin|source) stepping failed")
RECOVERED = re.compile(r"(?i)transient op finished successfully")


class SimulationError(RuntimeError):
    pass


# CPU seconds of every ngspice run of this process, for the benches' own cost figures
spent = {"cpu_seconds": 0.0}


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    def param(self, key):
        return float(self.params[key])


def limits_corners():
    data = tomllib.loads((ROOT / "signoff/rutil.limits.toml").read_text())
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  dict(entry.get("params", {}))) for entry in data["corner"]}


def current_corner(name=None):
    """The corner that signoff gives through the environment, else the one named here or in RUTIL_CORNER."""
    if name is None and "SIGNOFF_PROCESS" in os.environ:
        known = limits_corners().get(os.environ["SIGNOFF_CORNER"])
        params = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in (known.params if known else {})
                  if f"SIGNOFF_{key.upper()}" in os.environ}
        return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                      float(os.environ["SIGNOFF_TEMP"]), params)
    corners = limits_corners() | crossings()
    name = name or os.environ.get("RUTIL_CORNER", "tt")
    if name not in corners:
        raise SimulationError(f"no corner {name} in the limits file or the crossings")
    corner = corners[name]
    if "RUTIL_KWIRE" in os.environ:
        corner.params["kwire"] = os.environ["RUTIL_KWIRE"]
    return corner


def crossings():
    """Corners that the specification's ranges allow beyond the three of the limits file, run once outside CI:
    slow and cold, fast and hot at the low supply, and the passives against the transistors."""
    slow, fast = limits_corners()["ss"], limits_corners()["ff"]
    return {
        "ss_cold": Corner("ss_cold", "ss", slow.vdd, -40, dict(slow.params)),
        "ff_hot_low": Corner("ff_hot_low", "ff", slow.vdd, 125, dict(fast.params)),
        "ss_passives_low": Corner("ss_passives_low", "ss", slow.vdd, slow.temp, slow.params | {"rfac": 0.8, "cfac": 0.8}),
        "ff_passives_high": Corner("ff_passives_high", "ff", fast.vdd, fast.temp, fast.params | {"rfac": 1.2, "cfac": 1.2}),
    }


def header(corner):
    """signoff's header where it gave one; otherwise the same lines, written from the corner."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given).read_text()
    lines = [f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{corner.process.upper()}.pm", ".option seed=1",
             f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines + [f".param {key}={value}" for key, value in corner.params.items()]) + "\n"


def leaf_library(folder):
    """The leaf cells: signoff's netlist where it gave one, else every leaf file of the project."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given)
    leaves = sorted(path for path in (ROOT / "spice").glob("rutil_*.sp") if path not in UPPER_LEVELS)
    path = Path(folder) / "cells.spice"
    path.write_text("".join(leaf.read_text() + "\n" for leaf in leaves))
    return path


def work_folder(name):
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/run"))
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def spice_environment(folder):
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (Path(folder) / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nosdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def wait(process, timeout_minutes):
    """(exit status, CPU seconds) of a started process, or None once it has run over timeout_minutes and been
    killed. The CPU comes from the process's own rusage, so processes in parallel threads each get their own."""
    deadline = time.monotonic() + timeout_minutes * 60
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            return None
        time.sleep(0.2)


def _ngspice(deck, folder, timeout_minutes, name):
    """(exit status, output, CPU seconds) of one batch run."""
    with tempfile.TemporaryFile(mode="w+", errors="replace") as output:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=spice_environment(folder),
                                   stdout=output, stderr=subprocess.STDOUT, text=True)
        done = wait(process, timeout_minutes)
        if done is None:
            raise SimulationError(f"{name}: ngspice ran over {timeout_minutes} minutes")
        output.seek(0)
        return done[0], output.read(), done[1]


@dataclass
class Result:
    log: str
    values: dict
    folder: Path
    devices: int
    cpu_seconds: float


def run(name, body, corner, seed=None, timeout_minutes=60, keep_failed_measures=(), edit=None,
        recovered_stepping=False):
    """Flatten body (instances of the project's cells plus bench lines) and run it in batch mode; edit, if given,
    takes the flat netlist and returns the one to run. Raises SimulationError on any error in the log, a non-zero
    exit or a failed measure not listed as allowed. With recovered_stepping, a failed gmin or source stepping is
    no error where ngspice then found the operating point by its pseudo-transient and the run exited cleanly."""
    folder = work_folder(name)
    sigma = corner.param("sigvt") if seed is not None else 0.0
    flat, devices = netlist.flatten(body, [leaf_library(folder), *upper_levels()], KIT_CELLS, seed, sigma)
    if edit:
        flat = edit(flat)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name} at {corner.name}\n{header(corner)}{flat}.end\n")
    log_path = folder / f"{name}.log"
    returncode, output, cpu = _ngspice(deck.name, folder, timeout_minutes, name)
    spent["cpu_seconds"] += cpu
    log_path.write_text(output)
    fatal = [line.strip() for line in output.split("\n") if FATAL.search(line) and not FAILED_MEASURE.search(line)]
    if recovered_stepping and returncode == 0 and RECOVERED.search(output):
        fatal = [line for line in fatal if not STEPPING.search(line)]
    if returncode != 0:
        cause = f" after {fatal[0][:160]!r}" if fatal else ""
        raise SimulationError(f"{name}: ngspice exited with {returncode}{cause}; see {log_path}")
    if fatal:
        raise SimulationError(f"{name}: {fatal[0][:160]}; see {log_path}")
    failed = {next(filter(None, match)).lower() for match in FAILED_MEASURE.findall(output)}
    if failed - set(keep_failed_measures):
        raise SimulationError(f"{name}: measure {sorted(failed)[0]} failed; see {log_path}")
    values = {key.lower(): float(value) for key, value in VALUE.findall(output) if key.lower() not in failed}
    return Result(output, values, folder, devices, cpu)


# ---------------------------------------------------------------- bench decks

HAND_RUN = re.compile(r"(?im)^\s*\.include\s+\S*build/bench/\S+\s*$")
PARAMETER = re.compile(r"(?i)([a-z_]\w*)\s*=\s*(\{[^}]*\}|\S+)")


def deck_text(path, parameters=None):
    """A bench deck under bench/ as sim.run takes it: its hand-run includes (corner and cells) dropped, its .end
    dropped, and the named .param values replaced. Every name given must be a .param of the deck."""
    path = ROOT / path if not Path(path).is_absolute() else Path(path)
    text = path.read_text()
    if not HAND_RUN.search(text):
        raise SimulationError(f"{path}: no .include of build/bench, so it is not a bench deck")
    text = HAND_RUN.sub("", text)
    # the title line stays a comment, since sim.run writes its own
    text = "* " + text.lstrip("* ") if not text.startswith("*") else text
    text = re.sub(r"(?im)^\s*\.end\s*$", "", text)
    wanted = {key.lower(): value for key, value in (parameters or {}).items()}
    found = set()

    def replace(line):
        if not line.lower().lstrip().startswith(".param"):
            return line

        def value(match):
            key = match[1].lower()
            if key not in wanted:
                return match[0]
            found.add(key)
            given = wanted[key]
            return f"{match[1]}={given:.9g}" if isinstance(given, (int, float)) else f"{match[1]}={given}"
        return PARAMETER.sub(value, line)

    text = "\n".join(replace(line) for line in text.split("\n"))
    missing = set(wanted) - found
    if missing:
        raise SimulationError(f"{path}: no .param {sorted(missing)[0]}")
    return text


def run_deck(name, path, corner, parameters=None, seed=None, extra="", **options):
    """Run a bench deck with its parameters set; extra lines (sources, .ic) go before its .control block."""
    text = deck_text(path, parameters)
    if extra:
        place = re.search(r"(?im)^\s*\.control\b", text)
        text = text[:place.start()] + extra + text[place.start():] if place else text + extra
    return run(name, text, corner, seed, **options)


def hand_run_files(corner, folder=None):
    """build/bench/corner.inc, cells.inc, .spiceinit and the logic's library cosim/, so that a bench deck runs by
    hand: cd build/bench && ngspice ../../bench/NAME.sp"""
    folder = Path(folder or ROOT / "build/bench")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(f"* {corner.name}\n{header(corner)}")
    leaves = sorted(path for path in (ROOT / "spice").glob("rutil_*.sp") if path not in UPPER_LEVELS)
    kit = netlist.read_subcircuits(KIT_CELLS, kit=True, wanted=[decks_buffer()])
    lines = [f".include {path}" for path in [*leaves, *upper_levels()]]
    for sub in kit.values():
        body = [" ".join(word for word in line.split() if not word.startswith("w=")) for line in sub.body]
        lines += [f".subckt {sub.name} {' '.join(sub.ports)}", *(f"n{line}" if line[0] == "m" else line for line in body), ".ends"]
    (folder / "cells.inc").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n")
    # the closed-loop deck loads the logic from cosim/ beside it
    from . import cosim
    cosim.build(folder)
    return folder


def decks_buffer():
    from .decks import KIT_BUFFER
    return KIT_BUFFER
