"""The logic rutil_ctrl in an ngspice deck through d_cosim: its Verilator build, and its outputs read back from the
dac_bridge nodes that a bench probes."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import measure, sim
from .sim import ROOT, SimulationError

WRAPPER = ROOT / "bench/cosim/rutil_ctrl_cosim.sv"
RTL = ROOT / "rtl"
TOP = "rutil_ctrl_cosim"
LIBRARY = "rutil_ctrl_cosim.so"
# ngspice and d_cosim report a library they can't use on the log and then run on with the outputs at zero
LOAD_FAILURE = re.compile(r"(?im)cannot open shared library|failed to load simulation binary|no entry function|"
                          r"unable to find definition of model|unknown model type|event queue overflow")

STATES = {0: "WAIT_RDY", 1: "PRESET", 2: "RELEASE", 3: "DWELL", 4: "CONFIRM", 5: "LOCKED", 6: "HOLD",
          7: "FB_ENTER", 8: "FALLBACK", 9: "POWER_DOWN"}


class CosimError(SimulationError):
    pass


def vlnggen():
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise CosimError("ngspice is not on the PATH")
    script = Path(ngspice).resolve().parents[1] / "share/ngspice/scripts/vlnggen"
    if not script.is_file():
        raise CosimError(f"no vlnggen script at {script}")
    if not shutil.which("verilator"):
        raise CosimError("verilator is not on the PATH")
    return script


def build(folder, timeout_minutes=10):
    """Verilate and compile the wrapper and the RTL into folder/cosim, from an empty folder every time.
    Returns (library path, CPU seconds). vlnggen exits with 0 whatever happens, so the log and the library decide."""
    target = Path(folder) / "cosim"
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    if not (RTL / "rutil_ctrl.sv").is_file():
        raise CosimError(f"no {RTL / 'rutil_ctrl.sv'}")

    # vlnggen names the library after the first argument ending in .v, so from .sv sources alone it writes ".so"
    command = ["ngspice", str(vlnggen()), "--", "--top-module", TOP, "--build-jobs", "1",
               "-y", str(RTL), "+libext+.sv", str(WRAPPER)]
    log_path = target / "build.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=target, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        done = sim.wait(process, timeout_minutes)
    if done is None:
        raise CosimError(f"the logic's build ran over {timeout_minutes} minutes; see {log_path}")
    cpu = done[1]

    text = log_path.read_text(errors="replace")
    errors = [line.strip() for line in text.split("\n") if re.match(r"\s*%(Error|Warning)", line)]
    if process.returncode != 0 or errors:
        raise CosimError(f"the logic's build failed: {errors[0] if errors else 'exit status'}; see {log_path}")
    built = target / ".so"
    if not built.is_file() or built.stat().st_size == 0:
        raise CosimError(f"the logic's build wrote no library; see {log_path}")
    library = built.rename(target / LIBRARY)
    return library, cpu


def check_log(text, name):
    """A d_cosim run that lost its library still runs to the end, so its log is searched as well as its exit."""
    found = LOAD_FAILURE.search(text)
    if found:
        raise CosimError(f"{name}: {found[0]} in the log")


def levels(time_axis, wave, moments, threshold):
    """0 or 1 for each moment, read from a bridge's analog node. A moment outside the run, or one at which the
    node sits between 20 % and 80 % of the swing around the threshold, fails."""
    time_axis, wave, moments = np.asarray(time_axis, float), np.asarray(wave, float), np.asarray(moments, float)
    if moments.size and (moments.min() < time_axis[0] or moments.max() > time_axis[-1]):
        raise measure.MeasureError("a logic sample lies outside the run")
    values = np.interp(moments, time_axis, wave)
    if np.any(np.abs(values - threshold) < 0.6 * threshold):
        raise measure.MeasureError(f"a logic output is mid-swing at {moments[np.argmin(np.abs(values - threshold))]:.4g} s")
    return (values > threshold).astype(int)


def bus(time_axis, waves, moments, threshold):
    """The integer that the listed nodes carry at each moment, the first node being the top bit."""
    value = np.zeros(np.size(moments), dtype=int)
    for wave in waves:
        value = 2 * value + levels(time_axis, wave, moments, threshold)
    return value


def state_runs(moments, codes):
    """(time first seen, state name) for each run of equal state codes, in order. An unknown code fails."""
    runs = []
    for moment, code in zip(moments, codes):
        if int(code) not in STATES:
            raise measure.MeasureError(f"state code {int(code)} at {moment:.4g} s is no state of the sequencer")
        if not runs or runs[-1][1] != STATES[int(code)]:
            runs.append((float(moment), STATES[int(code)]))
    return runs


def release_edge(time_axis, en, ph0, threshold, after, step=0.0):
    """(en's first rise after the moment given, the PFD's release at the first rising ph0 edge after it, or at the
    last one before it where that came less than step ahead). Fails if en is high at that moment or rose before it,
    or never rises after it.

    en reaches the PFD's retimer within a few ps of a ph0 edge, and the bridges from the logic place it up to a time
    step late: at ss with 2.5 ps steps en crossed 0.5 ps after a ph0 edge, and the retimer still let the PFD go on
    that edge. A run gives its largest time step as step."""
    rises = measure.crossings(time_axis, en, threshold)
    if np.any(rises <= after) or np.interp(after, time_axis, en) > threshold:
        raise measure.MeasureError(f"en rose before {after:.4g} s")
    if rises.size == 0:
        raise measure.MeasureError(f"en never rose after {after:.4g} s")
    edges = measure.crossings(time_axis, ph0, threshold)
    ahead = edges[(edges <= rises[0]) & (edges > rises[0] - step)]
    if ahead.size:
        return float(rises[0]), float(ahead[-1])
    edges = edges[edges > rises[0]]
    if edges.size == 0:
        raise measure.MeasureError("no ph0 edge after en rose")
    return float(rises[0]), float(edges[0])


def locked_cycle(time_axis, locked, threshold, release, period):
    """Input cycles from the PFD's release to the first rise of the logic's locked, or None if it did not rise.
    A locked that is already high at the release fails."""
    if np.interp(release, time_axis, locked) > threshold:
        raise measure.MeasureError("locked is high before the PFD is released")
    rises = measure.crossings(time_axis, locked, threshold)
    rises = rises[rises > release]
    return float((rises[0] - release) / period) if rises.size else None


def margin(changes, clock_rises):
    """Smallest distance between any change of the host's bus and any rising edge of the logic clock."""
    changes, clock_rises = np.asarray(changes, float), np.asarray(clock_rises, float)
    if changes.size == 0 or clock_rises.size == 0:
        raise measure.MeasureError("no bus change or no clock edge to compare")
    return float(np.min(np.abs(changes[:, None] - clock_rises[None, :])))
